CLIRE pattern: start-up trim, then checkerboard and inverse written and read over all words
.include macro.inc
.include ../build/stim/pattern.spice

.tran 100p {stimulus_end} 0 1n

* bits, edges and supply charge only: a relative tolerance of 2e-3 saves a quarter of the run and
* read every bit of the pattern at fs_hot, as 1e-3 did (compared in the design failures)
.option reltol=2e-3

.control
set num_threads=1
save v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wwl0) v(xdut.wwl1)
+ v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8)
+ v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5) v(xdut.wbl6)
+ v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12) v(xdut.wbl13)
+ v(xdut.wbl14) v(xdut.wbl15) v(xdut.r0wbl) v(xdut.r1wbl) v(xdut.share_n) v(xdut.iso) v(xdut.sae)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6)
+ v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13)
+ v(xdut.rwl14) v(xdut.rwl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4)
+ v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11)
+ v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.ref_a) v(xdut.ref_b)
+ v(tc0) v(tc1) v(tc2) v(tc3)
run
* analysis time and peak size, for the cost records
rusage
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wwl0)
+ v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14)
+ v(xdut.wwl15) v(xdut.wbl0) v(xdut.wbl1) v(xdut.wbl2) v(xdut.wbl3) v(xdut.wbl4) v(xdut.wbl5)
+ v(xdut.wbl6) v(xdut.wbl7) v(xdut.wbl8) v(xdut.wbl9) v(xdut.wbl10) v(xdut.wbl11) v(xdut.wbl12)
+ v(xdut.wbl13) v(xdut.wbl14) v(xdut.wbl15) v(xdut.r0wbl) v(xdut.r1wbl) v(xdut.share_n) v(xdut.iso)
+ v(xdut.sae) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5)
+ v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12)
+ v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3)
+ v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10)
+ v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.ref_a) v(xdut.ref_b)
+ v(tc0) v(tc1) v(tc2) v(tc3)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
