CLIRE array retention: a word and its inverse written in rows 5 and 4, 10 us hold, one develop of row 5

* the hold leaks picoamperes, so gmin, abstol and chgtol sit far below their defaults
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 reltol=1e-4

.param tedge=100p twrite5=2n tpulse=4n tflip=8n twrite4=10n trelease=16n
.param thold=10u tread={twrite5+tpulse+thold} tprecharge={tread-1n}
* develop of the read access bench at ff_hot (0.704 ns, macro with the extracted array)
.param tdevelop=0.70n
.param tend={tread+tdevelop+2n}
* each read line carries the macro's loads outside the array, a half three times a data line's

vsupply vdd 0 {vdd}

xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ twwl twl
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ r0wbl r1wbl r0bl r1bl twbl tbl pch_n vdd 0 clire_array

* write pulses on rows 5 and 4, then the read of row 5
vwwl5 wwl5_s 0 pwl(0 0 {twrite5} 0 {twrite5+tedge} {vdd} {twrite5+tpulse} {vdd} {twrite5+tpulse+tedge} 0)
rwwl5 wwl5_s wwl5 1k
vwwl4 wwl4_s 0 pwl(0 0 {twrite4} 0 {twrite4+tedge} {vdd} {twrite4+tpulse} {vdd} {twrite4+tpulse+tedge} 0)
rwwl4 wwl4_s wwl4 1k
vrwl5 rwl5_s 0 pwl(0 0 {tread} 0 {tread+tedge} {vdd} {tread+tdevelop} {vdd} {tread+tdevelop+tedge} 0)
rrwl5 rwl5_s rwl5 1k
vpch pch_s 0 pwl(0 0 {tprecharge} 0 {tprecharge+tedge} {vdd})
rpch pch_s pch_n 1k

* idle wordlines and timing column
rwwl0 wwl0 0 1k
rwwl1 wwl1 0 1k
rwwl2 wwl2 0 1k
rwwl3 wwl3 0 1k
rwwl6 wwl6 0 1k
rwwl7 wwl7 0 1k
rwwl8 wwl8 0 1k
rwwl9 wwl9 0 1k
rwwl10 wwl10 0 1k
rwwl11 wwl11 0 1k
rwwl12 wwl12 0 1k
rwwl13 wwl13 0 1k
rwwl14 wwl14 0 1k
rwwl15 wwl15 0 1k
rrwl0 rwl0 0 1k
rrwl1 rwl1 0 1k
rrwl2 rwl2 0 1k
rrwl3 rwl3 0 1k
rrwl4 rwl4 0 1k
rrwl6 rwl6 0 1k
rrwl7 rwl7 0 1k
rrwl8 rwl8 0 1k
rrwl9 rwl9 0 1k
rrwl10 rwl10 0 1k
rrwl11 rwl11 0 1k
rrwl12 rwl12 0 1k
rrwl13 rwl13 0 1k
rrwl14 rwl14 0 1k
rrwl15 rwl15 0 1k
rtwwl twwl 0 1k
rtwl twl 0 1k
rtwbl twbl 0 1k

* write data 0xA53C for row 5, its inverse for row 4 from tflip on, so that every write
* bitline holds the level opposite to row 5's bit through the hold
vwbl0 wbl0_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl0 wbl0_s wbl0 1k
vwbl1 wbl1_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl1 wbl1_s wbl1 1k
vwbl2 wbl2_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl2 wbl2_s wbl2 1k
vwbl3 wbl3_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl3 wbl3_s wbl3 1k
vwbl4 wbl4_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl4 wbl4_s wbl4 1k
vwbl5 wbl5_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl5 wbl5_s wbl5 1k
vwbl6 wbl6_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl6 wbl6_s wbl6 1k
vwbl7 wbl7_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl7 wbl7_s wbl7 1k
vwbl8 wbl8_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl8 wbl8_s wbl8 1k
vwbl9 wbl9_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl9 wbl9_s wbl9 1k
vwbl10 wbl10_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl10 wbl10_s wbl10 1k
vwbl11 wbl11_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl11 wbl11_s wbl11 1k
vwbl12 wbl12_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl12 wbl12_s wbl12 1k
vwbl13 wbl13_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl13 wbl13_s wbl13 1k
vwbl14 wbl14_s 0 pwl(0 0 {tflip} 0 {tflip+tedge} {vdd})
rwbl14 wbl14_s wbl14 1k
vwbl15 wbl15_s 0 pwl(0 {vdd} {tflip} {vdd} {tflip+tedge} 0)
rwbl15 wbl15_s wbl15 1k

* replicas: R0 cells take 0 and R1 cells 1, each write bitline opposite during the hold
vr0wbl r0wbl_s 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})
rr0wbl r0wbl_s r0wbl 1k
vr1wbl r1wbl_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
rr1wbl r1wbl_s r1wbl 1k

* loads outside the array: an input device for the sense amplifier, the matching load and the develop load
xin_rbl0 0 rbl0 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl0 0 rbl0 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl0_1 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl0_2 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl0 rbl0 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl1 0 rbl1 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl1 0 rbl1 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl1_1 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl1_2 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl1 rbl1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl2 0 rbl2 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl2 0 rbl2 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl2_1 rbl2 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl2_2 rbl2 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl2 rbl2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl3 0 rbl3 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl3 0 rbl3 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl3_1 rbl3 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl3_2 rbl3 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl3 rbl3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl4 0 rbl4 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl4 0 rbl4 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl4_1 rbl4 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl4_2 rbl4 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl4 rbl4 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl5 0 rbl5 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl5 0 rbl5 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl5_1 rbl5 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl5_2 rbl5 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl5 rbl5 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl6 0 rbl6 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl6 0 rbl6 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl6_1 rbl6 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl6_2 rbl6 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl6 rbl6 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl7 0 rbl7 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl7 0 rbl7 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl7_1 rbl7 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl7_2 rbl7 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl7 rbl7 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl8 0 rbl8 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl8 0 rbl8 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl8_1 rbl8 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl8_2 rbl8 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl8 rbl8 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl9 0 rbl9 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl9 0 rbl9 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl9_1 rbl9 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl9_2 rbl9 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl9 rbl9 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl10 0 rbl10 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl10 0 rbl10 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl10_1 rbl10 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl10_2 rbl10 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl10 rbl10 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl11 0 rbl11 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl11 0 rbl11 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl11_1 rbl11 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl11_2 rbl11 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl11 rbl11 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl12 0 rbl12 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl12 0 rbl12 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl12_1 rbl12 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl12_2 rbl12 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl12 rbl12 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl13 0 rbl13 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl13 0 rbl13 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl13_1 rbl13 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl13_2 rbl13 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl13 rbl13 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl14 0 rbl14 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl14 0 rbl14 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl14_1 rbl14 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl14_2 rbl14 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl14 rbl14 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_rbl15 0 rbl15 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_rbl15 0 rbl15 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_rbl15_1 rbl15 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_rbl15_2 rbl15 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_rbl15 rbl15 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_tbl 0 tbl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_tbl 0 tbl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_tbl_1 tbl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_tbl_2 tbl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_tbl tbl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_r0bl_0 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_r0bl_0 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_r0bl_0_1 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_r0bl_0_2 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_r0bl_0 r0bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_r0bl_1 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_r0bl_1 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_r0bl_1_1 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_r0bl_1_2 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_r0bl_1 r0bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_r0bl_2 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_r0bl_2 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_r0bl_2_1 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_r0bl_2_2 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_r0bl_2 r0bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_r1bl_0 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_r1bl_0 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_r1bl_0_1 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_r1bl_0_2 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_r1bl_0 r1bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_r1bl_1 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_r1bl_1 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_r1bl_1_1 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_r1bl_1_2 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_r1bl_1 r1bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xin_r1bl_2 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=1
xmatch_r1bl_2 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_r1bl_2_1 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_r1bl_2_2 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_r1bl_2 r1bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1

.tran 10p {tend} 0 50n

.control
set num_threads=1
save v(wwl5) v(rwl5) v(r0bl) v(r1bl) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7)
+ v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(rbl0) v(rbl1) v(rbl2)
+ v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13)
+ v(rbl14) v(rbl15)
run
* analysis time and peak size, for the cost records
rusage
set wr_singlescale
set wr_vecnames
wrdata array.dat v(wwl5) v(rwl5) v(r0bl) v(r1bl) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5)
+ v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(rbl0)
+ v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11)
+ v(rbl12) v(rbl13) v(rbl14) v(rbl15)
echo gmin = 1e-15
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
