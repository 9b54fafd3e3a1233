v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p39 lab=CKB}
C {devices/ipin.sym} -400 -370 0 0 {name=p40 lab=CKN}
C {devices/ipin.sym} -400 -340 0 0 {name=p41 lab=WR}
C {devices/opin.sym} -300 -400 0 0 {name=p42 lab=WEN}
C {devices/opin.sym} -300 -370 0 0 {name=p43 lab=TWEN}
C {devices/opin.sym} -300 -340 0 0 {name=p44 lab=WIN}
C {devices/opin.sym} -300 -310 0 0 {name=p45 lab=WIN_N}
C {devices/iopin.sym} -200 -400 0 0 {name=p46 lab=VDD}
C {devices/iopin.sym} -140 -400 0 0 {name=p47 lab=VSS}
T {delay chain: long channel stages of about 0.45 ns at tt, eight of them set the pulse width} -20 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPD1 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l48 lab=CKB}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l50 lab=d1}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MND1 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l52 lab=CKB}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPD2 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l56 lab=d1}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l58 lab=d2}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -80 0 0 {name=MND2 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l60 lab=d1}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l61 lab=d2}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 0 {name=MPD3 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l64 lab=d2}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l66 lab=d3}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 -80 0 0 {name=MND3 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l68 lab=d2}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l69 lab=d3}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MPD4 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l72 lab=d3}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l74 lab=d4}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -80 0 0 {name=MND4 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l76 lab=d3}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l77 lab=d4}
C {devices/lab_pin.sym} 500 -50 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MPD5 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l80 lab=d4}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l82 lab=d5}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=MND5 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l84 lab=d4}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l85 lab=d5}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPD6 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l88 lab=d5}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l90 lab=d6}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MND6 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l92 lab=d5}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l93 lab=d6}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MPD7 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l96 lab=d6}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l98 lab=d7}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 -80 0 0 {name=MND7 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l100 lab=d6}
C {devices/lab_pin.sym} 980 -110 0 0 {name=l101 lab=d7}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 0 {name=MPD8 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l104 lab=d7}
C {devices/lab_pin.sym} 1140 -230 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l106 lab=CKD}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -80 0 0 {name=MND8 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l108 lab=d7}
C {devices/lab_pin.sym} 1140 -110 0 0 {name=l109 lab=CKD}
C {devices/lab_pin.sym} 1140 -50 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 0 {name=MPD9 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l112 lab=CKD}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l114 lab=d9}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -80 0 0 {name=MND9 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l116 lab=CKD}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l117 lab=d9}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=MPD10 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l120 lab=d9}
C {devices/lab_pin.sym} 1460 -230 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1460 -170 0 0 {name=l122 lab=d10}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -80 0 0 {name=MND10 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l124 lab=d9}
C {devices/lab_pin.sym} 1460 -110 0 0 {name=l125 lab=d10}
C {devices/lab_pin.sym} 1460 -50 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1460 -80 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPD11 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l400 lab=d10}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l402 lab=d11}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l403 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=MND11 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l404 lab=d10}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l405 lab=d11}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=MPD12 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l410 lab=d11}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l412 lab=d12}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l413 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -80 0 0 {name=MND12 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -80 0 0 {name=l414 lab=d11}
C {devices/lab_pin.sym} 1780 -110 0 0 {name=l415 lab=d12}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l416 lab=VSS}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l417 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -200 0 0 {name=MPD13 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l420 lab=d12}
C {devices/lab_pin.sym} 1940 -230 0 0 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 1940 -170 0 0 {name=l422 lab=d13}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l423 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -80 0 0 {name=MND13 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -80 0 0 {name=l424 lab=d12}
C {devices/lab_pin.sym} 1940 -110 0 0 {name=l425 lab=d13}
C {devices/lab_pin.sym} 1940 -50 0 0 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 1940 -80 0 0 {name=l427 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -200 0 0 {name=MPD14 L=1.0 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -200 0 0 {name=l430 lab=d13}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l432 lab=CKD2}
C {devices/lab_pin.sym} 2100 -200 0 0 {name=l433 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -80 0 0 {name=MND14 L=1.0 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -80 0 0 {name=l434 lab=d13}
C {devices/lab_pin.sym} 2100 -110 0 0 {name=l435 lab=CKD2}
C {devices/lab_pin.sym} 2100 -50 0 0 {name=l436 lab=VSS}
C {devices/lab_pin.sym} 2100 -80 0 0 {name=l437 lab=VSS}
T {write pulse: from the falling edge for the chain delay, only on writes} 0 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPW1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l128 lab=CKN}
C {devices/lab_pin.sym} 20 70 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 20 130 0 0 {name=l130 lab=WENB}
C {devices/lab_pin.sym} 20 100 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=MPW2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 100 0 0 {name=l132 lab=CKD}
C {devices/lab_pin.sym} 180 70 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 180 130 0 0 {name=l134 lab=WENB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l135 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=MPW3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 100 0 0 {name=l136 lab=WR}
C {devices/lab_pin.sym} 340 70 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 340 130 0 0 {name=l138 lab=WENB}
C {devices/lab_pin.sym} 340 100 0 0 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNW1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l140 lab=CKN}
C {devices/lab_pin.sym} 20 190 0 0 {name=l141 lab=WENB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l142 lab=w1}
C {devices/lab_pin.sym} 20 220 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNW2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l144 lab=CKD}
C {devices/lab_pin.sym} 20 290 0 0 {name=l145 lab=w1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l146 lab=w2}
C {devices/lab_pin.sym} 20 320 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MNW3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 420 0 0 {name=l148 lab=WR}
C {devices/lab_pin.sym} 20 390 0 0 {name=l149 lab=w2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l151 lab=VSS}
T {drives 16 row gates} 460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=MPW4 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 100 0 0 {name=l152 lab=WENB}
C {devices/lab_pin.sym} 500 70 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 500 130 0 0 {name=l154 lab=WEN}
C {devices/lab_pin.sym} 500 100 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MNW4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 220 0 0 {name=l156 lab=WENB}
C {devices/lab_pin.sym} 500 190 0 0 {name=l157 lab=WEN}
C {devices/lab_pin.sym} 500 250 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 500 220 0 0 {name=l159 lab=VSS}
T {timing cell write: same width, in the high phase} 700 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MPT0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 0 {name=l160 lab=CKD}
C {devices/lab_pin.sym} 740 70 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 740 130 0 0 {name=l162 lab=CKDN}
C {devices/lab_pin.sym} 740 100 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MNT0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 220 0 0 {name=l164 lab=CKD}
C {devices/lab_pin.sym} 740 190 0 0 {name=l165 lab=CKDN}
C {devices/lab_pin.sym} 740 250 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 740 220 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MPT1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 100 0 0 {name=l168 lab=CKB}
C {devices/lab_pin.sym} 900 70 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 900 130 0 0 {name=l170 lab=TWENB}
C {devices/lab_pin.sym} 900 100 0 0 {name=l171 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MPT2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l172 lab=CKDN}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l174 lab=TWENB}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 220 0 0 {name=MNT1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 220 0 0 {name=l176 lab=CKB}
C {devices/lab_pin.sym} 900 190 0 0 {name=l177 lab=TWENB}
C {devices/lab_pin.sym} 900 250 0 0 {name=l178 lab=t1}
C {devices/lab_pin.sym} 900 220 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=MNT2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 320 0 0 {name=l180 lab=CKDN}
C {devices/lab_pin.sym} 900 290 0 0 {name=l181 lab=t1}
C {devices/lab_pin.sym} 900 350 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 900 320 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPT3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l184 lab=TWENB}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l186 lab=TWEN}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l187 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l188 lab=TWENB}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l189 lab=TWEN}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l191 lab=VSS}
T {replica write window: opens one stage after the pulse and closes six stages after it, so the bitlines hold until the slow fall of the write wordline is over. Each replica cell is first set to the idle level of its bitline and then written, so a replica 1 always starts from 0, as a fresh data 1 does, and the bitlines return after the wordline is off} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 580 0 0 {name=l192 lab=d1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 20 610 0 0 {name=l194 lab=WIN_N}
C {devices/lab_pin.sym} 20 580 0 0 {name=l195 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 580 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 580 0 0 {name=l196 lab=CKD2}
C {devices/lab_pin.sym} 180 550 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 180 610 0 0 {name=l198 lab=WIN_N}
C {devices/lab_pin.sym} 180 580 0 0 {name=l199 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 580 0 0 {name=MPR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 580 0 0 {name=l200 lab=WR}
C {devices/lab_pin.sym} 340 550 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 340 610 0 0 {name=l202 lab=WIN_N}
C {devices/lab_pin.sym} 340 580 0 0 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNR1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l204 lab=d1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l205 lab=WIN_N}
C {devices/lab_pin.sym} 20 730 0 0 {name=l206 lab=r1}
C {devices/lab_pin.sym} 20 700 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNR2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l208 lab=CKD2}
C {devices/lab_pin.sym} 20 770 0 0 {name=l209 lab=r1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l210 lab=r2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNR3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l212 lab=WR}
C {devices/lab_pin.sym} 20 870 0 0 {name=l213 lab=r2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 580 0 0 {name=MPR4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 580 0 0 {name=l216 lab=WIN_N}
C {devices/lab_pin.sym} 500 550 0 0 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 500 610 0 0 {name=l218 lab=WIN}
C {devices/lab_pin.sym} 500 580 0 0 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 700 0 0 {name=MNR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 700 0 0 {name=l220 lab=WIN_N}
C {devices/lab_pin.sym} 500 670 0 0 {name=l221 lab=WIN}
C {devices/lab_pin.sym} 500 730 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 500 700 0 0 {name=l223 lab=VSS}
