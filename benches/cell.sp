CLIRE cell: write, 20 us hold and read current on the schematic slice of the array
.include ../build/spice/clire_array_slice.spice

* retention leaks picoamperes, so gmin, abstol and chgtol sit far below their defaults.
* reltol is tightened because the hold takes 50 ns steps, and the steps of the write
* and of the probe ramp are then left to the truncation error alone.
.option gmin=1e-15 abstol=1e-15 chgtol=1e-17 reltol=1e-4

.param tedge=100p
.param tdata=3n tfall=10n trise=20n tflip=20.3n thold=25n
.param tstep_rbl=11n
.param wire_control=20f

vsupply vdd 0 {vdd}

* clock, stopped high for the hold
vclk clk_s 0 pwl(0 {vdd} {tfall} {vdd} {tfall+tedge} 0 {trise} 0 {trise+tedge} {vdd})
rclk clk_s clk 1k
xclock clk ckb ckn pch_n vdd 0 clire_clkbuf

* write pulse on row 0 from the macro's own pulse generator, write selected in this cycle only
vwr wr_s 0 pwl(0 {vdd} {trise} {vdd} {trise+tedge} 0)
rwr wr_s wr 1k
xpulse ckb ckn wr wen twen win win_n vdd 0 clire_wpulse
xwl0 vdd vdd wen wwl0 vdd 0 clire_wwldrv
cw_twen twen 0 {wire_control}
cw_win win 0 {wire_control}
cw_win_n win_n 0 {wire_control}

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

* array slice as the macro wires the array, rows 0, 1 and 5 drawn as cells
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ twwl twl
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ r0wbl r1wbl ref_a ref_b vdd tbl pch_n vdd 0 clire_array_slice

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

* control wires, the array's own wiring is extracted
cw_pch_n pch_n 0 {wire_control}
cw_ckb ckb 0 {wire_control}
cw_ckn ckn 0 {wire_control}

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

.tran 10p {thold+20u+10n} 0 50n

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

* write
.meas tran stored1_v find v(xarray.xdata_0_0.sn) at={trise-0.5n}
.meas tran stored0_v find v(xarray.xdata_0_1.sn) at={trise-0.5n}

* hold, each write bitline at the opposite level
.meas tran hold1_0 find v(xarray.xdata_0_0.sn) at={thold}
.meas tran hold1_10 find v(xarray.xdata_0_0.sn) at={thold+10u}
.meas tran hold1_20 find v(xarray.xdata_0_0.sn) at={thold+20u}
.meas tran hold0_0 find v(xarray.xdata_0_1.sn) at={thold}
.meas tran hold0_10 find v(xarray.xdata_0_1.sn) at={thold+10u}
.meas tran hold0_20 find v(xarray.xdata_0_1.sn) at={thold+20u}
.meas tran droop1_10us_mv param='(hold1_0-hold1_10)*1000'
.meas tran droop1_20us_mv param='(hold1_0-hold1_20)*1000'
.meas tran droop0_10us_mv param='(hold0_10-hold0_0)*1000'
.meas tran droop0_20us_mv param='(hold0_20-hold0_0)*1000'

* storage node
.meas tran sn_q integ i(vprobe) from={tstep_rbl-0.2n} to={tstep_rbl+6n}
.meas tran sn_v0 find v(xprobe.sn) at={tstep_rbl-0.2n}
.meas tran sn_v1 find v(xprobe.sn) at={tstep_rbl+6n}
.meas tran sn_cap_ff param='-sn_q/(sn_v1-sn_v0)*1e15'

* read current
.meas tran iread_a find i(vread_bl) at={tstep_rbl}
.meas tran iread1_ua param='-iread_a*1e6'

.control
set num_threads=1
save v(wwl0) v(wbl0)
+ v(xarray.xdata_0_0.sn) v(xarray.xdata_0_1.sn) v(xprobe.sn)
+ i(vprobe) i(vread_bl)
run
* analysis time and peak size, for the cost records
rusage
echo gmin = 1e-15
quit
.endc

.end
