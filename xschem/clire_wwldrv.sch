v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row gate: three-high stack} 80 40 0 0 0.2 0.2 {}
T {driver: one write wordline of 24 cell gates and its wire, about 45 fF} 560 -100 0 0 0.2 0.2 {}
T {weak pull-down: the wordline falls in about 1 ns at ff, slowly against the write
device's channel, whose charge then drains to wbl rather than into a stored 0} 560 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p31 lab=A}
C {devices/ipin.sym} -300 -170 0 0 {name=p32 lab=B}
C {devices/ipin.sym} -300 -140 0 0 {name=p33 lab=C}
C {devices/opin.sym} -200 -200 0 0 {name=p34 lab=WL}
C {devices/iopin.sym} -120 -200 0 0 {name=p35 lab=VDD}
C {devices/iopin.sym} -60 -200 0 0 {name=p36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l39 lab=N}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -60 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l41 lab=B}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l43 lab=N}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 -60 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l45 lab=C}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l47 lab=N}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l49 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l50 lab=N}
C {devices/lab_pin.sym} 20 90 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 20 60 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l53 lab=B}
C {devices/lab_pin.sym} 20 130 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l55 lab=n2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNC L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l57 lab=C}
C {devices/lab_pin.sym} 20 230 0 0 {name=l58 lab=n2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MPD L=0.15 W=2.0 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l61 lab=N}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l63 lab=WL}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MND L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 60 0 0 {name=l65 lab=N}
C {devices/lab_pin.sym} 520 30 0 0 {name=l66 lab=WL}
C {devices/lab_pin.sym} 520 90 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 60 0 0 {name=l68 lab=VSS}
