v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=CKN}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=RD}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=TBL}
C {devices/opin.sym} -200 -300 0 0 {name=p4 lab=REN}
C {devices/opin.sym} -200 -270 0 0 {name=p5 lab=DONE}
C {devices/opin.sym} -200 -240 0 0 {name=p8 lab=KILL}
C {devices/iopin.sym} -120 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -60 -300 0 0 {name=p7 lab=VSS}
T {detector: the wide pfet drives the wordline kill directly, so the develop ends one stage after TBL trips; the nfet only resets it} -20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPS L=0.15 W=4.0 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=TBL}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l10 lab=KILL}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 20 0 0 {name=l12 lab=TBL}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l13 lab=KILL}
C {devices/lab_pin.sym} 20 50 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MPI L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l16 lab=KILL}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l18 lab=DET_N}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 0 {name=MNI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 20 0 0 {name=l20 lab=KILL}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l21 lab=DET_N}
C {devices/lab_pin.sym} 180 50 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 180 20 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -100 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l24 lab=DET_N}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l26 lab=DONE}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 0 {name=l28 lab=DET_N}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l29 lab=DONE}
C {devices/lab_pin.sym} 340 50 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 340 20 0 0 {name=l31 lab=VSS}
T {read phase: low clock, read cycle, until the detector fires} 460 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l32 lab=CKN}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l34 lab=RENB}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l36 lab=RD}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l38 lab=RENB}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l40 lab=DET_N}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l42 lab=RENB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 20 0 0 {name=MNR1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 20 0 0 {name=l44 lab=CKN}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l45 lab=RENB}
C {devices/lab_pin.sym} 500 50 0 0 {name=l46 lab=r1}
C {devices/lab_pin.sym} 500 20 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 120 0 0 {name=MNR2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 120 0 0 {name=l48 lab=RD}
C {devices/lab_pin.sym} 500 90 0 0 {name=l49 lab=r1}
C {devices/lab_pin.sym} 500 150 0 0 {name=l50 lab=r2}
C {devices/lab_pin.sym} 500 120 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MNR3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 220 0 0 {name=l52 lab=DET_N}
C {devices/lab_pin.sym} 500 190 0 0 {name=l53 lab=r2}
C {devices/lab_pin.sym} 500 250 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 500 220 0 0 {name=l55 lab=VSS}
T {drives 16 row gates and the timing copy} 940 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=MPR4 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l56 lab=RENB}
C {devices/lab_pin.sym} 980 -130 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l58 lab=REN}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 20 0 0 {name=MNR4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 20 0 0 {name=l60 lab=RENB}
C {devices/lab_pin.sym} 980 -10 0 0 {name=l61 lab=REN}
C {devices/lab_pin.sym} 980 50 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 980 20 0 0 {name=l63 lab=VSS}
