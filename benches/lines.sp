CLIRE read lines: capacitance of a data read bitline and of each reference half, extracted array
.include ../spice/clire_array.spice

* the ramps take 1 ns, so a 100 ps step ceiling and the default reltol keep the charge integrals within 0.1%
.option reltol=1e-3

.param tedge=100p
.param tdata=3n tfall=10n twen=10.3n tpulse=4n trise=20n tflip=20.3n thold=25n
.param tstep_rbl=11n tstep_ref_a=15.2n tstep_ref_b=17.5n tstep_back=21n dstep=0.3 tramp=1n
.param wire_control=20f

vsupply vdd 0 {vdd}

* clock, stopped high for the hold
vclk clk_s 0 pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0 {trise} 0 {trise+tedge} {vdd})
rclk clk_s clk 1k
xclock clk ckb ckn pch_n vdd 0 clire_clkbuf

* write pulse on row 0
vwen wen_s 0 pwl(0 0 {twen} 0 {twen+tedge} {vdd} {twen+tpulse} {vdd} {twen+tpulse+tedge} 0)
rwen wen_s wen 1k
xwl0 vdd vdd wen wwl0 vdd 0 clire_wwldrv

* idle wordlines
xwl1 vdd wwl1 vdd 0 clire_inv
xwl2 vdd wwl2 vdd 0 clire_inv
xwl3 vdd wwl3 vdd 0 clire_inv
xwl4 vdd wwl4 vdd 0 clire_inv
xwl5 vdd wwl5 vdd 0 clire_inv
xwl6 vdd wwl6 vdd 0 clire_inv
xwl7 vdd wwl7 vdd 0 clire_inv
xwl8 vdd wwl8 vdd 0 clire_inv
xwl9 vdd wwl9 vdd 0 clire_inv
xwl10 vdd wwl10 vdd 0 clire_inv
xwl11 vdd wwl11 vdd 0 clire_inv
xwl12 vdd wwl12 vdd 0 clire_inv
xwl13 vdd wwl13 vdd 0 clire_inv
xwl14 vdd wwl14 vdd 0 clire_inv
xwl15 vdd wwl15 vdd 0 clire_inv
xrl0 vdd rwl0 vdd 0 clire_inv
xrl1 vdd rwl1 vdd 0 clire_inv
xrl2 vdd rwl2 vdd 0 clire_inv
xrl3 vdd rwl3 vdd 0 clire_inv
xrl4 vdd rwl4 vdd 0 clire_inv
xrl5 vdd rwl5 vdd 0 clire_inv
xrl6 vdd rwl6 vdd 0 clire_inv
xrl7 vdd rwl7 vdd 0 clire_inv
xrl8 vdd rwl8 vdd 0 clire_inv
xrl9 vdd rwl9 vdd 0 clire_inv
xrl10 vdd rwl10 vdd 0 clire_inv
xrl11 vdd rwl11 vdd 0 clire_inv
xrl12 vdd rwl12 vdd 0 clire_inv
xrl13 vdd rwl13 vdd 0 clire_inv
xrl14 vdd rwl14 vdd 0 clire_inv
xrl15 vdd rwl15 vdd 0 clire_inv
xtwl vdd twwl vdd 0 clire_inv
xtrl vdd twl vdd 0 clire_inv

* array as the macro wires it
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ twwl twl
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ r0wbl r1wbl ref_a ref_b vdd tbl pch_n vdd 0 clire_array

* write data: column 0 takes a 1 and column 1 a 0, each bitline opposite before and after
vd0 d0_s 0 pwl(0 0 {tdata} 0 {tdata+tedge} {vdd} {tflip} {vdd} {tflip+tedge} 0)
rd0 d0_s d0 1k
vd1 d1_s 0 pwl(0 {vdd} {tdata} {vdd} {tdata+tedge} 0 {tflip} 0 {tflip+tedge} {vdd})
rd1 d1_s d1 1k
xwrite0 d0 ckb ckn wbl0 vdd 0 clire_wdriver
xwrite1 d1 ckb ckn wbl1 vdd 0 clire_wdriver
xwrite2 vdd ckb ckn wbl2 vdd 0 clire_wdriver
xwrite3 0 ckb ckn wbl3 vdd 0 clire_wdriver
xwrite4 vdd ckb ckn wbl4 vdd 0 clire_wdriver
xwrite5 0 ckb ckn wbl5 vdd 0 clire_wdriver
xwrite6 vdd ckb ckn wbl6 vdd 0 clire_wdriver
xwrite7 0 ckb ckn wbl7 vdd 0 clire_wdriver
xwrite8 vdd ckb ckn wbl8 vdd 0 clire_wdriver
xwrite9 0 ckb ckn wbl9 vdd 0 clire_wdriver
xwrite10 vdd ckb ckn wbl10 vdd 0 clire_wdriver
xwrite11 0 ckb ckn wbl11 vdd 0 clire_wdriver
xwrite12 vdd ckb ckn wbl12 vdd 0 clire_wdriver
xwrite13 0 ckb ckn wbl13 vdd 0 clire_wdriver
xwrite14 vdd ckb ckn wbl14 vdd 0 clire_wdriver
xwrite15 0 ckb ckn wbl15 vdd 0 clire_wdriver
xreplica0 0 vdd 0 vdd r0wbl vdd 0 clire_repdrv
xreplica1 vdd 0 0 vdd r1wbl vdd 0 clire_repdrv

* reference at code 8, before the share
xreference ref_a ref_b 0 vdd 0 0 0 vdd 0 ckb vdd 0 clire_refgen

* sense amplifiers before isolation, 0 to 7 on ref_a and 8 to 15 on ref_b
xsense0 rbl0 ref_a 0 0 s0 sb0 vdd 0 clire_sense
xsense1 rbl1 ref_a 0 0 s1 sb1 vdd 0 clire_sense
xsense2 rbl2 ref_a 0 0 s2 sb2 vdd 0 clire_sense
xsense3 rbl3 ref_a 0 0 s3 sb3 vdd 0 clire_sense
xsense4 rbl4 ref_a 0 0 s4 sb4 vdd 0 clire_sense
xsense5 rbl5 ref_a 0 0 s5 sb5 vdd 0 clire_sense
xsense6 rbl6 ref_a 0 0 s6 sb6 vdd 0 clire_sense
xsense7 rbl7 ref_a 0 0 s7 sb7 vdd 0 clire_sense
xsense8 rbl8 ref_b 0 0 s8 sb8 vdd 0 clire_sense
xsense9 rbl9 ref_b 0 0 s9 sb9 vdd 0 clire_sense
xsense10 rbl10 ref_b 0 0 s10 sb10 vdd 0 clire_sense
xsense11 rbl11 ref_b 0 0 s11 sb11 vdd 0 clire_sense
xsense12 rbl12 ref_b 0 0 s12 sb12 vdd 0 clire_sense
xsense13 rbl13 ref_b 0 0 s13 sb13 vdd 0 clire_sense
xsense14 rbl14 ref_b 0 0 s14 sb14 vdd 0 clire_sense
xsense15 rbl15 ref_b 0 0 s15 sb15 vdd 0 clire_sense
xout0 sb0 dout0 vdd 0 clire_inv
xout1 sb1 dout1 vdd 0 clire_inv
xout2 sb2 dout2 vdd 0 clire_inv
xout3 sb3 dout3 vdd 0 clire_inv
xout4 sb4 dout4 vdd 0 clire_inv
xout5 sb5 dout5 vdd 0 clire_inv
xout6 sb6 dout6 vdd 0 clire_inv
xout7 sb7 dout7 vdd 0 clire_inv
xout8 sb8 dout8 vdd 0 clire_inv
xout9 sb9 dout9 vdd 0 clire_inv
xout10 sb10 dout10 vdd 0 clire_inv
xout11 sb11 dout11 vdd 0 clire_inv
xout12 sb12 dout12 vdd 0 clire_inv
xout13 sb13 dout13 vdd 0 clire_inv
xout14 sb14 dout14 vdd 0 clire_inv
xout15 sb15 dout15 vdd 0 clire_inv

* matching loads, as in the macro top
xmatch0 0 rbl0 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv0_1 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv0_2 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch1 0 rbl1 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv1_1 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv1_2 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch2 0 rbl2 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv2_1 rbl2 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv2_2 rbl2 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch3 0 rbl3 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv3_1 rbl3 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv3_2 rbl3 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch4 0 rbl4 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv4_1 rbl4 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv4_2 rbl4 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch5 0 rbl5 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv5_1 rbl5 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv5_2 rbl5 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch6 0 rbl6 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv6_1 rbl6 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv6_2 rbl6 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch7 0 rbl7 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv7_1 rbl7 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv7_2 rbl7 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch8 0 rbl8 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv8_1 rbl8 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv8_2 rbl8 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch9 0 rbl9 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv9_1 rbl9 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv9_2 rbl9 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch10 0 rbl10 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv10_1 rbl10 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv10_2 rbl10 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch11 0 rbl11 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv11_1 rbl11 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv11_2 rbl11 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch12 0 rbl12 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv12_1 rbl12 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv12_2 rbl12 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch13 0 rbl13 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv13_1 rbl13 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv13_2 rbl13 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch14 0 rbl14 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv14_1 rbl14 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv14_2 rbl14 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatch15 0 rbl15 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv15_1 rbl15 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv15_2 rbl15 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatcht 0 tbl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchvt_1 tbl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvt_2 tbl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

* develop loads, as in the macro top
xdevelop0 rbl0 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop1 rbl1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop2 rbl2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop3 rbl3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop4 rbl4 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop5 rbl5 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop6 rbl6 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop7 rbl7 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop8 rbl8 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop9 rbl9 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop10 rbl10 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop11 rbl11 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop12 rbl12 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop13 rbl13 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop14 rbl14 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelop15 rbl15 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopt tbl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopa0 ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa1 ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa2 ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb0 ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb1 ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb2 ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1

* control wires, the array's own wiring is extracted
cw_pch_n pch_n 0 {wire_control}
cw_ckb ckb 0 {wire_control}
cw_ckn ckn 0 {wire_control}

* capacitance steps, each line ramped 0.3 V below vdd in turn while the precharge is off,
* away from the wordline edges, and released once the precharge is back
vrbl rbl_s 0 pwl(0 {vdd} {tstep_rbl} {vdd} {tstep_rbl+tramp} {vdd-dstep} {tstep_back} {vdd-dstep} {tstep_back+tramp} {vdd})
rrbl rbl_s rbl2 1k
vref_a ref_a_s 0 pwl(0 {vdd} {tstep_ref_a} {vdd} {tstep_ref_a+tramp} {vdd-dstep} {tstep_back} {vdd-dstep} {tstep_back+tramp} {vdd})
rref_a ref_a_s ref_a 1k
vref_b ref_b_s 0 pwl(0 {vdd} {tstep_ref_b} {vdd} {tstep_ref_b+tramp} {vdd-dstep} {tstep_back} {vdd-dstep} {tstep_back+tramp} {vdd})
rref_b ref_b_s ref_b 1k

* lone sense input and matching load, stepped like a bitline
xsense_probe sense_in vdd 0 0 sense_q sense_qb vdd 0 clire_sense
xout_probe sense_qb sense_out vdd 0 clire_inv
vsense sense_s 0 pwl(0 {vdd} {tstep_rbl} {vdd} {tstep_rbl+tramp} {vdd-dstep} {tstep_back} {vdd-dstep} {tstep_back+tramp} {vdd})
rsense sense_s sense_in 1k
xmatch_probe 0 match_in 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv_probe_1 match_in 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv_probe_2 match_in 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop_probe develop_in 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
vdevelop develop_s 0 pwl(0 {vdd} {tstep_rbl} {vdd} {tstep_rbl+tramp} {vdd-dstep} {tstep_back} {vdd-dstep} {tstep_back+tramp} {vdd})
rdevelop develop_s develop_in 1k
vmatch match_s 0 pwl(0 {vdd} {tstep_rbl} {vdd} {tstep_rbl+tramp} {vdd-dstep} {tstep_back} {vdd-dstep} {tstep_back+tramp} {vdd})
rmatch match_s match_in 1k

* lone cell in its hold bias, its storage node ramped from 0 to 1 V
xprobe 0 0 0 vdd 0 clire_cell
vprobe probe_s 0 pwl(0 0 {tstep_rbl} 0 {tstep_rbl+5n} 1.0)
rprobe probe_s xprobe.sn 10k

* lone cell read with its storage node at 0.8 V, the stored 1 that the write must leave at ss_cold
xread 0 0 vdd read_bl 0 clire_cell
vread_sn read_sn_s 0 0.8
rread_sn read_sn_s xread.sn 10k
vread_bl read_bl_s 0 {vdd}
rread_bl read_bl_s read_bl 1k

.tran 10p {thold} 0 100p

* write timing
.meas tran wwl_rise when v(wwl0)={vdd/2} rise=1
.meas tran wwl_fall when v(wwl0)={vdd/2} fall=1
.meas tran wwl_pulse_ns param='(wwl_fall-wwl_rise)*1e9'
.meas tran wwl_on when v(wwl0)=0.2 rise=1
.meas tran wwl_off when v(wwl0)=0.2 fall=1
.meas tran wbl_settled when v(wbl0)={0.99*vdd} rise=1
.meas tran wbl_setup_ns param='(wwl_on-wbl_settled)*1e9'
.meas tran wbl_move when v(wbl0)={0.9*vdd} fall=1
.meas tran wbl_hold_ns param='(wbl_move-wwl_off)*1e9'

* read bitline and reference halves
.meas tran rbl_q integ i(vrbl) from={tstep_rbl-0.2n} to={tstep_rbl+2n}
.meas tran rbl_v0 find v(rbl2) at={tstep_rbl-0.2n}
.meas tran rbl_v1 find v(rbl2) at={tstep_rbl+2n}
.meas tran rbl_total_ff param='rbl_q/(rbl_v0-rbl_v1)*1e15'
.meas tran sense_q integ i(vsense) from={tstep_rbl-0.2n} to={tstep_rbl+2n}
.meas tran sense_v0 find v(sense_in) at={tstep_rbl-0.2n}
.meas tran sense_v1 find v(sense_in) at={tstep_rbl+2n}
.meas tran sense_input_ff param='sense_q/(sense_v0-sense_v1)*1e15'
.meas tran match_q integ i(vmatch) from={tstep_rbl-0.2n} to={tstep_rbl+2n}
.meas tran match_v0 find v(match_in) at={tstep_rbl-0.2n}
.meas tran match_v1 find v(match_in) at={tstep_rbl+2n}
.meas tran match_cap_ff param='match_q/(match_v0-match_v1)*1e15'
.meas tran develop_q integ i(vdevelop) from={tstep_rbl-0.2n} to={tstep_rbl+2n}
.meas tran develop_v0 find v(develop_in) at={tstep_rbl-0.2n}
.meas tran develop_v1 find v(develop_in) at={tstep_rbl+2n}
.meas tran develop_cap_ff param='develop_q/(develop_v0-develop_v1)*1e15'
* every column of the macro is loaded, so the bare column is the loaded one less the three probes
.meas tran rbl_cap_ff param='rbl_total_ff-sense_input_ff-match_cap_ff-develop_cap_ff'
.meas tran ref_a_q integ i(vref_a) from={tstep_ref_a-0.2n} to={tstep_ref_a+2n}
.meas tran ref_a_v0 find v(ref_a) at={tstep_ref_a-0.2n}
.meas tran ref_a_v1 find v(ref_a) at={tstep_ref_a+2n}
.meas tran ref_a_ff param='ref_a_q/(ref_a_v0-ref_a_v1)*1e15'
.meas tran ref_b_q integ i(vref_b) from={tstep_ref_b-0.2n} to={tstep_ref_b+2n}
.meas tran ref_b_v0 find v(ref_b) at={tstep_ref_b-0.2n}
.meas tran ref_b_v1 find v(ref_b) at={tstep_ref_b+2n}
.meas tran ref_b_ff param='ref_b_q/(ref_b_v0-ref_b_v1)*1e15'
.meas tran half_ratio param='ref_a_ff/rbl_total_ff'
.meas tran half_ratio_b param='ref_b_ff/rbl_total_ff'

.control
set num_threads=1
save v(wwl0) v(wbl0) v(rbl2) v(ref_a) v(ref_b) v(sense_in) v(match_in) v(develop_in)
+ i(vrbl) i(vref_a) i(vref_b) i(vsense) i(vmatch) i(vdevelop) i(vprobe) i(vread_bl)
run
* analysis time and peak size, for the cost records
rusage
quit
.endc

.end
