v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -340 -600 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} -280 -600 0 0 {name=p3 lab=ISO}
C {devices/ipin.sym} -220 -600 0 0 {name=p4 lab=SAE}
C {devices/opin.sym} -160 -600 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -100 -600 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -40 -600 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 20 -600 0 0 {name=p8 lab=VSS}
T {matched input isolation, opened before sae so that the latch kick stays on the gates.
minimum size: every 0.42 um of switch adds about 1.1 ff of input, which the half ratio cannot take.
the gates come from a local buffer, so that both switches open within a few tens of ps.
with the slow global iso edge they stayed on while eight switches dumped charge on the ref half,
and each ref input followed its half up by 10 to 20 mV more than its bitline input} -400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MIP L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l9 lab=ISOL}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l11 lab=RBL}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MIN L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l13 lab=ISOL}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l15 lab=REF}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l16 lab=VDD}
T {input pair 1.0 x 0.59: the same area as 1.68 x 0.35 for the same offset,
with less gate overlap, so less input load and less drag from x1 and x2} -400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=M1 L=0.59 W=1.0 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l17 lab=GP}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l18 lab=X1}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -250 0 0 {name=M2 L=0.59 W=1.0 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l21 lab=GN}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l22 lab=X2}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l24 lab=VSS}
T {tail, sized for sae to q under 1 ns at ss cold} -400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -120 0 0 {name=MT L=0.15 W=1.68 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l25 lab=SAE}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l26 lab=TAIL}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l28 lab=VSS}
T {regeneration: nmos 1.26 wide to keep its offset small against the input pair,
pmos at minimum because a wider one loads the outputs before they part} 100 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -400 0 0 {name=M3 L=0.15 W=1.26 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l30 lab=OUTN}
C {devices/lab_pin.sym} 170 -370 0 0 {name=l31 lab=X1}
C {devices/lab_pin.sym} 170 -400 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 -400 0 0 {name=M4 L=0.15 W=1.26 ad=0.3654 pd=3.1 as=0.3654 ps=3.1 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 370 -430 0 0 {name=l34 lab=OUTP}
C {devices/lab_pin.sym} 370 -370 0 0 {name=l35 lab=X2}
C {devices/lab_pin.sym} 370 -400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -250 0 0 {name=M5 L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 130 -250 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 170 -220 0 0 {name=l38 lab=OUTN}
C {devices/lab_pin.sym} 170 -280 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 170 -250 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 350 -250 0 0 {name=M6 L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 330 -250 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 370 -220 0 0 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 370 -280 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 370 -250 0 0 {name=l44 lab=VDD}
T {reset of both outputs and both internal nodes while sae is low} 100 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=MR1 L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l45 lab=SAE}
C {devices/lab_pin.sym} 170 -70 0 0 {name=l46 lab=OUTN}
C {devices/lab_pin.sym} 170 -130 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 170 -100 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 350 -100 0 0 {name=MR2 L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l49 lab=SAE}
C {devices/lab_pin.sym} 370 -70 0 0 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 370 -130 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 50 0 0 {name=MR3 L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 130 50 0 0 {name=l53 lab=SAE}
C {devices/lab_pin.sym} 170 80 0 0 {name=l54 lab=X1}
C {devices/lab_pin.sym} 170 20 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 170 50 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 350 50 0 0 {name=MR4 L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 330 50 0 0 {name=l57 lab=SAE}
C {devices/lab_pin.sym} 370 80 0 0 {name=l58 lab=X2}
C {devices/lab_pin.sym} 370 20 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 370 50 0 0 {name=l60 lab=VDD}
T {nand sr latch holds q from one read to the next, outp low sets q
outp and outn drive the grounded nmos and a minimum pmos of each nand.
the load that they see then does not follow the held q, which would bias the next decision} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -400 0 0 {name=MP0A L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 670 -370 0 0 {name=l62 lab=Q}
C {devices/lab_pin.sym} 670 -430 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 670 -400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MP0B L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l65 lab=QB}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -250 0 0 {name=MN0A L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 630 -250 0 0 {name=l69 lab=QB}
C {devices/lab_pin.sym} 670 -280 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 670 -220 0 0 {name=l71 lab=n0}
C {devices/lab_pin.sym} 670 -250 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -150 0 0 {name=MN0B L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 630 -150 0 0 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 670 -180 0 0 {name=l74 lab=n0}
C {devices/lab_pin.sym} 670 -120 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 670 -150 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -400 0 0 {name=MP1A L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1070 -370 0 0 {name=l78 lab=QB}
C {devices/lab_pin.sym} 1070 -430 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1070 -400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP1B L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l81 lab=Q}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -250 0 0 {name=MN1A L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -250 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1070 -280 0 0 {name=l86 lab=QB}
C {devices/lab_pin.sym} 1070 -220 0 0 {name=l87 lab=n1}
C {devices/lab_pin.sym} 1070 -250 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -150 0 0 {name=MN1B L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -150 0 0 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 1070 -180 0 0 {name=l90 lab=n1}
C {devices/lab_pin.sym} 1070 -120 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1070 -150 0 0 {name=l92 lab=VSS}
T {local isolation buffer: a weak first stage keeps the iso load near one gate,
the second drives only the two switch gates} -400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 250 0 0 {name=MB1P L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -320 250 0 0 {name=l200 lab=ISO}
C {devices/lab_pin.sym} -280 280 0 0 {name=l201 lab=ISOB}
C {devices/lab_pin.sym} -280 220 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} -280 250 0 0 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 370 0 0 {name=MB1N L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -320 370 0 0 {name=l204 lab=ISO}
C {devices/lab_pin.sym} -280 340 0 0 {name=l205 lab=ISOB}
C {devices/lab_pin.sym} -280 400 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} -280 370 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 250 0 0 {name=MB2P L=0.15 W=0.84 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 model=pfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -160 250 0 0 {name=l208 lab=ISOB}
C {devices/lab_pin.sym} -120 280 0 0 {name=l209 lab=ISOL}
C {devices/lab_pin.sym} -120 220 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} -120 250 0 0 {name=l211 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -140 370 0 0 {name=MB2N L=0.15 W=0.42 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 nf=1 mult=1 nrd=0 nrs=0 sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -160 370 0 0 {name=l212 lab=ISOB}
C {devices/lab_pin.sym} -120 340 0 0 {name=l213 lab=ISOL}
C {devices/lab_pin.sym} -120 400 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} -120 370 0 0 {name=l215 lab=VSS}
T {sae boost: 0.39 ff from sae to each isolated gate, two kit vpp units in series.
when the tail falls the floating gates lose their overdrive; at 1.2 V and ss_cold the first cut
never decided. the rising sae lifts both gates alike, for 0.4 ff more input load.
the node between each pair floats, which leaves the series value linear} -400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/vpp_cap.sym} -300 600 0 0 {name=CBP1 model=cap_vpp_01p8x01p8_m1m2_noshield spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 570 0 0 {name=l216 lab=SAE}
C {devices/lab_pin.sym} -300 630 0 0 {name=l217 lab=BP}
C {devices/lab_pin.sym} -320 610 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/vpp_cap.sym} -300 720 0 0 {name=CBP2 model=cap_vpp_01p8x01p8_m1m2_noshield spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 690 0 0 {name=l219 lab=BP}
C {devices/lab_pin.sym} -300 750 0 0 {name=l220 lab=GP}
C {devices/lab_pin.sym} -320 730 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/vpp_cap.sym} -140 600 0 0 {name=CBN1 model=cap_vpp_01p8x01p8_m1m2_noshield spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 570 0 0 {name=l222 lab=SAE}
C {devices/lab_pin.sym} -140 630 0 0 {name=l223 lab=BN}
C {devices/lab_pin.sym} -160 610 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/vpp_cap.sym} -140 720 0 0 {name=CBN2 model=cap_vpp_01p8x01p8_m1m2_noshield spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 690 0 0 {name=l225 lab=BN}
C {devices/lab_pin.sym} -140 750 0 0 {name=l226 lab=GN}
C {devices/lab_pin.sym} -160 730 0 0 {name=l227 lab=VSS}
