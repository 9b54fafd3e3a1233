v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p64 lab=DONE}
C {devices/ipin.sym} -300 -270 0 0 {name=p65 lab=CKN}
C {devices/opin.sym} -200 -300 0 0 {name=p66 lab=SHARE}
C {devices/opin.sym} -200 -270 0 0 {name=p67 lab=SHARE_N}
C {devices/opin.sym} -200 -240 0 0 {name=p68 lab=ISO}
C {devices/opin.sym} -200 -210 0 0 {name=p69 lab=SAE}
C {devices/iopin.sym} -120 -300 0 0 {name=p70 lab=VDD}
C {devices/iopin.sym} -60 -300 0 0 {name=p71 lab=VSS}
T {share delay: covers the wordline fall plus about 200 ps} -20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPD1 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l72 lab=DONE}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MND1 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 20 0 0 {name=l76 lab=DONE}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l77 lab=s1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 20 20 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MPD2 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l80 lab=s1}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l82 lab=s2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 0 {name=MND2 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 20 0 0 {name=l84 lab=s1}
C {devices/lab_pin.sym} 180 -10 0 0 {name=l85 lab=s2}
C {devices/lab_pin.sym} 180 50 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 180 20 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -100 0 0 {name=MPD3 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l88 lab=s2}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l90 lab=s3}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=MND3 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 0 {name=l92 lab=s2}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l93 lab=s3}
C {devices/lab_pin.sym} 340 50 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 340 20 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=MPD4 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l96 lab=s3}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l98 lab=SHP}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 20 0 0 {name=MND4 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 20 0 0 {name=l100 lab=s3}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l101 lab=SHP}
C {devices/lab_pin.sym} 500 50 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 500 20 0 0 {name=l103 lab=VSS}
T {cleared by the rising edge} 620 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -100 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l104 lab=SHP}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 660 -70 0 0 {name=l106 lab=SHARE_N}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l108 lab=CKN}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l110 lab=SHARE_N}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 20 0 0 {name=MNS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l112 lab=SHP}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l113 lab=SHARE_N}
C {devices/lab_pin.sym} 660 50 0 0 {name=l114 lab=s5}
C {devices/lab_pin.sym} 660 20 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=MNS2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l116 lab=CKN}
C {devices/lab_pin.sym} 660 90 0 0 {name=l117 lab=s5}
C {devices/lab_pin.sym} 660 150 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 660 120 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 -100 0 0 {name=MPS3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l120 lab=SHARE_N}
C {devices/lab_pin.sym} 980 -130 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 980 -70 0 0 {name=l122 lab=SHARE}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 20 0 0 {name=MNS3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 20 0 0 {name=l124 lab=SHARE_N}
C {devices/lab_pin.sym} 980 -10 0 0 {name=l125 lab=SHARE}
C {devices/lab_pin.sym} 980 50 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 980 20 0 0 {name=l127 lab=VSS}
T {isolation: 32 switch gates} 1100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -100 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l128 lab=x2}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l130 lab=ISO_N}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 20 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l132 lab=x2}
C {devices/lab_pin.sym} 1140 -10 0 0 {name=l133 lab=ISO_N}
C {devices/lab_pin.sym} 1140 50 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -100 0 0 {name=MPI2 L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 pd=7.3 as=0.9744 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l136 lab=ISO_N}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l138 lab=ISO}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 20 0 0 {name=MNI2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 20 0 0 {name=l140 lab=ISO_N}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l141 lab=ISO}
C {devices/lab_pin.sym} 1300 50 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l143 lab=VSS}
T {enable: after the inputs are isolated, low at the rising edge} -20 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l144 lab=ISO}
C {devices/lab_pin.sym} 20 270 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l146 lab=e1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 420 0 0 {name=l148 lab=ISO}
C {devices/lab_pin.sym} 20 390 0 0 {name=l149 lab=e1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 300 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 300 0 0 {name=l152 lab=e1}
C {devices/lab_pin.sym} 180 270 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 180 330 0 0 {name=l154 lab=ISOD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 420 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 420 0 0 {name=l156 lab=e1}
C {devices/lab_pin.sym} 180 390 0 0 {name=l157 lab=ISOD}
C {devices/lab_pin.sym} 180 450 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 180 420 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 300 0 0 {name=MPE3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 300 0 0 {name=l160 lab=ISOD}
C {devices/lab_pin.sym} 340 270 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 340 330 0 0 {name=l162 lab=SAEB}
C {devices/lab_pin.sym} 340 300 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=MPE4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 300 0 0 {name=l164 lab=CKN}
C {devices/lab_pin.sym} 500 270 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 500 330 0 0 {name=l166 lab=SAEB}
C {devices/lab_pin.sym} 500 300 0 0 {name=l167 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 420 0 0 {name=MNE3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 420 0 0 {name=l168 lab=ISOD}
C {devices/lab_pin.sym} 340 390 0 0 {name=l169 lab=SAEB}
C {devices/lab_pin.sym} 340 450 0 0 {name=l170 lab=e2}
C {devices/lab_pin.sym} 340 420 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MNE4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 520 0 0 {name=l172 lab=CKN}
C {devices/lab_pin.sym} 340 490 0 0 {name=l173 lab=e2}
C {devices/lab_pin.sym} 340 550 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 340 520 0 0 {name=l175 lab=VSS}
T {16 latch tails} 620 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MPE5 L=0.15 W=5.04 nf=1 mult=1 ad=1.4616 pd=10.66 as=1.4616 ps=10.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 300 0 0 {name=l176 lab=SAEB}
C {devices/lab_pin.sym} 660 270 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 660 330 0 0 {name=l178 lab=SAE}
C {devices/lab_pin.sym} 660 300 0 0 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 420 0 0 {name=MNE5 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l180 lab=SAEB}
C {devices/lab_pin.sym} 660 390 0 0 {name=l181 lab=SAE}
C {devices/lab_pin.sym} 660 450 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 660 420 0 0 {name=l183 lab=VSS}
T {settle: two long stages hold the isolation off until the halves have shared} 1100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 500 0 0 {name=MPX1 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 500 0 0 {name=lxMPX11 lab=SHARE}
C {devices/lab_pin.sym} 1140 470 0 0 {name=lxMPX12 lab=VDD}
C {devices/lab_pin.sym} 1140 530 0 0 {name=lxMPX13 lab=x1}
C {devices/lab_pin.sym} 1140 500 0 0 {name=lxMPX14 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=MNX1 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 620 0 0 {name=lxMNX11 lab=SHARE}
C {devices/lab_pin.sym} 1140 590 0 0 {name=lxMNX12 lab=x1}
C {devices/lab_pin.sym} 1140 650 0 0 {name=lxMNX13 lab=VSS}
C {devices/lab_pin.sym} 1140 620 0 0 {name=lxMNX14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 500 0 0 {name=MPX2 L=0.45 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 500 0 0 {name=lxMPX21 lab=x1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=lxMPX22 lab=VDD}
C {devices/lab_pin.sym} 1300 530 0 0 {name=lxMPX23 lab=x2}
C {devices/lab_pin.sym} 1300 500 0 0 {name=lxMPX24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 620 0 0 {name=MNX2 L=0.45 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 620 0 0 {name=lxMNX21 lab=x1}
C {devices/lab_pin.sym} 1300 590 0 0 {name=lxMNX22 lab=x2}
C {devices/lab_pin.sym} 1300 650 0 0 {name=lxMNX23 lab=VSS}
C {devices/lab_pin.sym} 1300 620 0 0 {name=lxMNX24 lab=VSS}
