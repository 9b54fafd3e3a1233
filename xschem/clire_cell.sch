v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.63 x 0.3: the written 1 follows this device's threshold, and at ss 1.62 v 0 c its sigma
falls from 33 mv at 0.42 x 0.2 to 13 mv, with 0.85 v written. the slow wwl fall of clire_wwldrv
returns its larger channel charge to wbl, so a written 0 stays near -0.08 v} 60 -250 0 0 0.2 0.2 {}
T {0.65 x 1.55 gate: sn near 5.5 ff, so the wwl fall leaves a 0 near -0.09 v (-0.18 v at 2.5 ff)
and its recovery at ff hot stays under 100 mv in 10 us. w/l 0.42 keeps the read current of 0.42 x 1.0} 260 50 0 0 0.2 0.2 {}
T {narrow device keeps the rbl junction small, the 0.5 length
degenerates the stack at the fast corners more than at ss cold} 260 -150 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 -380 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -100 -380 0 0 {name=p2 lab=WBL}
C {devices/ipin.sym} -40 -380 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} 20 -380 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} 80 -380 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MW
L=0.3
W=0.63
nf=1
mult=1
ad=0.1827
pd=1.84
as=0.1827
ps=1.84
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=WWL}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l2 lab=WBL}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=SN}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MR
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l5 lab=RWL}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MS
L=1.55
W=0.65
nf=1
mult=1
ad=0.1885
pd=1.88
as=0.1885
ps=1.88
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 100 0 0 {name=l9 lab=SN}
C {devices/lab_pin.sym} 220 70 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l12 lab=VSS}
