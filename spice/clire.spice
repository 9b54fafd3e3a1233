* clire: 16-word by 16-bit gain-cell eDRAM macro

.subckt clire CLK RST_N CE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM_FORCE TV0 TV1 TV2 TV3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY TC0 TC1 TC2 TC3 VDD VSS

* control logic
xlogic CLK RST_N CE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM_FORCE TV0 TV1 TV2 TV3
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ ROW0 ROW1 ROW2 ROW3 WR RD CAL
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ REP0 REP1 T0 T1 T2 T3 READY TC0 TC1 TC2 TC3 VDD VSS clire_logic

* timing
xclock CLK CKB CKN PCH_N VDD VSS clire_clkbuf
xpulse CKB CKN WR WEN TWEN WIN WIN_N VDD VSS clire_wpulse
xphase CKN RD TBL REN DONE KILL VDD VSS clire_rphase
xsense_timing DONE CKN SHARE SHARE_N ISO SAE VDD VSS clire_sensegen

* decoder
xdecoder ROW0 ROW1 ROW2 ROW3 WEN REN TWEN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ TWWL TWL KILL VDD VSS clire_decoder

* array, timing cells written at vdd
xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ TWWL TWL
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ R0WBL R1WBL REF_A REF_B VDD TBL PCH_N VDD VSS clire_array

* write drivers
xwrite0 D0 CKB CKN WBL0 VDD VSS clire_wdriver
xwrite1 D1 CKB CKN WBL1 VDD VSS clire_wdriver
xwrite2 D2 CKB CKN WBL2 VDD VSS clire_wdriver
xwrite3 D3 CKB CKN WBL3 VDD VSS clire_wdriver
xwrite4 D4 CKB CKN WBL4 VDD VSS clire_wdriver
xwrite5 D5 CKB CKN WBL5 VDD VSS clire_wdriver
xwrite6 D6 CKB CKN WBL6 VDD VSS clire_wdriver
xwrite7 D7 CKB CKN WBL7 VDD VSS clire_wdriver
xwrite8 D8 CKB CKN WBL8 VDD VSS clire_wdriver
xwrite9 D9 CKB CKN WBL9 VDD VSS clire_wdriver
xwrite10 D10 CKB CKN WBL10 VDD VSS clire_wdriver
xwrite11 D11 CKB CKN WBL11 VDD VSS clire_wdriver
xwrite12 D12 CKB CKN WBL12 VDD VSS clire_wdriver
xwrite13 D13 CKB CKN WBL13 VDD VSS clire_wdriver
xwrite14 D14 CKB CKN WBL14 VDD VSS clire_wdriver
xwrite15 D15 CKB CKN WBL15 VDD VSS clire_wdriver
xreplica0 REP0 VDD WIN WIN_N R0WBL VDD VSS clire_repdrv
xreplica1 REP1 VSS WIN WIN_N R1WBL VDD VSS clire_repdrv

* reference, RST resets the trim units in the high phase
xreference REF_A REF_B SHARE SHARE_N T0 T1 T2 T3 CAL CKB VDD VSS clire_refgen

* sense amplifiers, 0 to 7 on REF_A and 8 to 15 on REF_B
xsense0 RBL0 REF_A ISO SAE S0 SB0 VDD VSS clire_sense
xsense1 RBL1 REF_A ISO SAE S1 SB1 VDD VSS clire_sense
xsense2 RBL2 REF_A ISO SAE S2 SB2 VDD VSS clire_sense
xsense3 RBL3 REF_A ISO SAE S3 SB3 VDD VSS clire_sense
xsense4 RBL4 REF_A ISO SAE S4 SB4 VDD VSS clire_sense
xsense5 RBL5 REF_A ISO SAE S5 SB5 VDD VSS clire_sense
xsense6 RBL6 REF_A ISO SAE S6 SB6 VDD VSS clire_sense
xsense7 RBL7 REF_A ISO SAE S7 SB7 VDD VSS clire_sense
xsense8 RBL8 REF_B ISO SAE S8 SB8 VDD VSS clire_sense
xsense9 RBL9 REF_B ISO SAE S9 SB9 VDD VSS clire_sense
xsense10 RBL10 REF_B ISO SAE S10 SB10 VDD VSS clire_sense
xsense11 RBL11 REF_B ISO SAE S11 SB11 VDD VSS clire_sense
xsense12 RBL12 REF_B ISO SAE S12 SB12 VDD VSS clire_sense
xsense13 RBL13 REF_B ISO SAE S13 SB13 VDD VSS clire_sense
xsense14 RBL14 REF_B ISO SAE S14 SB14 VDD VSS clire_sense
xsense15 RBL15 REF_B ISO SAE S15 SB15 VDD VSS clire_sense

* output buffers, from QB so that Q and QB see equal loads
xout0 SB0 DOUT0 VDD VSS clire_inv
xout1 SB1 DOUT1 VDD VSS clire_inv
xout2 SB2 DOUT2 VDD VSS clire_inv
xout3 SB3 DOUT3 VDD VSS clire_inv
xout4 SB4 DOUT4 VDD VSS clire_inv
xout5 SB5 DOUT5 VDD VSS clire_inv
xout6 SB6 DOUT6 VDD VSS clire_inv
xout7 SB7 DOUT7 VDD VSS clire_inv
xout8 SB8 DOUT8 VDD VSS clire_inv
xout9 SB9 DOUT9 VDD VSS clire_inv
xout10 SB10 DOUT10 VDD VSS clire_inv
xout11 SB11 DOUT11 VDD VSS clire_inv
xout12 SB12 DOUT12 VDD VSS clire_inv
xout13 SB13 DOUT13 VDD VSS clire_inv
xout14 SB14 DOUT14 VDD VSS clire_inv
xout15 SB15 DOUT15 VDD VSS clire_inv

* matching loads: each data RBL and TBL is brought to a third of a REF half.
* The excess of a half is mostly amplifier input and junction capacitance, so most
* of the load is an nfet gate that follows process like it. Two kit capacitors stand
* for a third of the trim capacitors on a half, which move with the capacitor corner.
xmatch0 VSS RBL0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv0_1 RBL0 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv0_2 RBL0 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch1 VSS RBL1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv1_1 RBL1 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv1_2 RBL1 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch2 VSS RBL2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv2_1 RBL2 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv2_2 RBL2 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch3 VSS RBL3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv3_1 RBL3 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv3_2 RBL3 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch4 VSS RBL4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv4_1 RBL4 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv4_2 RBL4 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch5 VSS RBL5 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv5_1 RBL5 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv5_2 RBL5 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch6 VSS RBL6 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv6_1 RBL6 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv6_2 RBL6 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch7 VSS RBL7 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv7_1 RBL7 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv7_2 RBL7 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch8 VSS RBL8 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv8_1 RBL8 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv8_2 RBL8 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch9 VSS RBL9 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv9_1 RBL9 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv9_2 RBL9 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch10 VSS RBL10 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv10_1 RBL10 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv10_2 RBL10 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch11 VSS RBL11 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv11_1 RBL11 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv11_2 RBL11 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch12 VSS RBL12 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv12_1 RBL12 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv12_2 RBL12 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch13 VSS RBL13 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv13_1 RBL13 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv13_2 RBL13 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch14 VSS RBL14 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv14_1 RBL14 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv14_2 RBL14 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch15 VSS RBL15 VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv15_1 RBL15 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv15_2 RBL15 VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatcht VSS TBL VSS VSS sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchvt_1 TBL VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvt_2 TBL VSS VSS sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

* develop loads, one for each data or timing column and three on each half.
* Each doubles its line, so the develop is long against the timing loop's delay
* and the fresh-1 swing varies less across corners. A data line's is 3.7 um and a
* half's 3.2 um, because the reference generator's trim, share switch and
* compensation already load each half with about 22 fF.
xdevelop0 RBL0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop1 RBL1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop2 RBL2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop3 RBL3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop4 RBL4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop5 RBL5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop6 RBL6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop7 RBL7 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop8 RBL8 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop9 RBL9 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop10 RBL10 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop11 RBL11 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop12 RBL12 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop13 RBL13 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop14 RBL14 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop15 RBL15 VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopt TBL VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopa0 REF_A VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa1 REF_A VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa2 REF_A VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb0 REF_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb1 REF_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb2 REF_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1

* estimated control wires, the array's own wiring is extracted
.param wire_control=20f
cw_PCH_N PCH_N VSS {wire_control}
cw_SAE SAE VSS {wire_control}
cw_ISO ISO VSS {wire_control}
cw_CKB CKB VSS {wire_control}
cw_CKN CKN VSS {wire_control}
cw_WEN WEN VSS {wire_control}
cw_REN REN VSS {wire_control}
cw_KILL KILL VSS {wire_control}
.ends clire
