CLIRE retention with writes: row 5 held for 500 cycles while row 4 takes the opposite data in every cycle

* the hold leaks picoamperes, so gmin is set a thousand times below its default
.option gmin=1e-15

.include ../build/spice/clire_array_writes.spice

.param tperiod=20n thigh=10n tfirst=10n tedge=100p
* clock to the logic's registered outputs in the macro (bridges, cosim and inverter)
.param tlogic=0.3n
.param holdcycles=500
.param tswap={tfirst+tperiod+tlogic} tread={tfirst+(holdcycles+1)*tperiod}
* develop_ns of the read access bench at ff_hot and 1.98 V, RWL rise to fall at vdd/2 (signoff sim
* signoff/clire.toml read_access --corner ff_hot --samples 0, macro schematic with the extracted
* array). The macro's develop at 1.62 V was not run, so this one serves both supplies.
.param tdevelop=0.704n
* the wordline driver stretches its input pulse by 32 to 36 ps at ff_hot, so REN is that much shorter
.param tstretch=34p
.param tren={tread+thigh+tlogic}
.param tend={tren+tdevelop+3n}

vsupply vdd 0 {vdd}

* clock buffer and write pulse
vclk clk_s 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {thigh-tedge} {tperiod})
rclk clk_s clk 1k
xclock clk ckb ckn pch_n vdd 0 clire_clkbuf
xpulse ckb ckn wr wen twen win win_n vdd 0 clire_wpulse

* every cycle writes until the read
vwr wr_s 0 pwl(0 {vdd} {tread+tlogic} {vdd} {tread+tlogic+tedge} 0)
rwr wr_s wr 1k

* row selects: row 5 in the first cycle and the read, row 4 in between
vsel5 sel5_s 0 pwl(0 {vdd} {tswap} {vdd} {tswap+tedge} 0 {tread+tlogic} 0 {tread+tlogic+tedge} {vdd})
rsel5 sel5_s sel5 1k
vsel4 sel4_s 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vdd} {tread+tlogic} {vdd} {tread+tlogic+tedge} 0)
rsel4 sel4_s sel4 1k
vren ren_s 0 pwl(0 0 {tren} 0 {tren+tedge} {vdd} {tren+tdevelop-tstretch} {vdd} {tren+tdevelop-tstretch+tedge} 0)
rren ren_s ren 1k

* wordline drivers
xwwl5 sel5 vdd wen wwl5 vdd 0 clire_wwldrv
xwwl4 sel4 vdd wen wwl4 vdd 0 clire_wwldrv
xrwl5 sel5 vdd ren rwl5 vdd 0 clire_wldrv
xrwl4 sel4 vdd ren rwl4 vdd 0 clire_wldrv

* write data: row 5 takes 1 in column 0 and 0 in column 1, row 4 the opposite
vd0 d0_s 0 pwl(0 {vdd} {tswap} {vdd} {tswap+tedge} 0)
rd0 d0_s d0 1k
vd1 d1_s 0 pwl(0 0 {tswap} 0 {tswap+tedge} {vdd})
rd1 d1_s d1 1k
xwrite0 d0 ckb ckn wbl0 vdd 0 clire_wdriver
xwrite1 d1 ckb ckn wbl1 vdd 0 clire_wdriver

* replica drivers: every write puts 0 in R0 and 1 in R1
vrep0 rep0_s 0 0
rrep0 rep0_s rep0 1k
vrep1 rep1_s 0 {vdd}
rrep1 rep1_s rep1 1k
xreplica0 rep0 vdd win win_n r0wbl vdd 0 clire_repdrv
xreplica1 rep1 0 win win_n r1wbl vdd 0 clire_repdrv

xarray wwl4 wwl5 rwl4 rwl5 wbl0 wbl1 rbl0 rbl1 r0wbl r1wbl r0bl r1bl pch_n vdd 0 clire_array_writes

* gates of the blocks left out: 14 data drivers, 14 write wordline drivers, 15 precharge devices
xckb_n 0 ckb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=14
xckb_p vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=14
xckn_n 0 ckn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=14
xckn_p vdd ckn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=14
xwen_n 0 wen 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1 m=14
xwen_p vdd wen vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=14
xpch_p vdd pch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=15

* estimated control wires, as in the macro
.param wire_control=20f
cw_pch_n pch_n 0 {wire_control}
cw_ckb ckb 0 {wire_control}
cw_ckn ckn 0 {wire_control}
cw_wen wen 0 {wire_control}

* read bitline loads of the macro: matching load, develop capacitor and one sense
* amplifier input on a data line, three of each on a replica line
.param cinput=3f
xmatch0 0 rbl0 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv0_1 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv0_2 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop0 rbl0 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
cinput0 rbl0 0 {cinput}
xmatch1 0 rbl1 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv1_1 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv1_2 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop1 rbl1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
cinput1 rbl1 0 {cinput}
xmatchr0 0 r0bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=3
xmatchvr0_1 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr0_2 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr0_3 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr0_4 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr0_5 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr0_6 r0bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelopr0_0 r0bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopr0_1 r0bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopr0_2 r0bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
cinputr0 r0bl 0 {3*cinput}
xmatchr1 0 r1bl 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=3
xmatchvr1_1 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr1_2 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr1_3 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr1_4 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr1_5 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchvr1_6 r1bl 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelopr1_0 r1bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopr1_1 r1bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xdevelopr1_2 r1bl 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
cinputr1 r1bl 0 {3*cinput}

.tran 100p {tend} 0 1n

.control
set num_threads=1
echo gmin = 1e-15
save v(wwl5) v(wwl4) v(rwl5) v(wbl0) v(wbl1) v(r0wbl) v(r1wbl) v(rbl0) v(rbl1) v(r0bl) v(r1bl)
run
set wr_singlescale
set wr_vecnames
wrdata retention_writes.dat v(wwl5) v(wwl4) v(rwl5) v(wbl0) v(wbl1) v(r0wbl) v(r1wbl) v(rbl0) v(rbl1)
+ v(r0bl) v(r1bl)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
