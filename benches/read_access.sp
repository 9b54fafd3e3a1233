CLIRE read access: zeros, ones, zeros and a single one written to the far row and read
.include macro.inc
.include ../build/stim/read_access.spice

.tran 50p {stimulus_end} 0 1n

* bits, edges and supply charge only: a relative tolerance of 2e-3 saves a quarter of the run and
* read every bit of the pattern at fs_hot, as 1e-3 did (compared in the design failures)
.option reltol=2e-3

.control
set num_threads=1
save v(ready) v(xdut.rwl15) v(xdut.s15) v(xdut.sb15) v(xdut.share_n) v(xdut.iso) v(xdut.sae) v(xdut.ref_a)
+ v(xdut.ref_b) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5)
+ v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12)
+ v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14)
+ v(dout15)
run
* analysis time and peak size, for the cost records
rusage
set wr_singlescale
set wr_vecnames
wrdata read_access.dat v(ready) v(xdut.rwl15) v(xdut.s15) v(xdut.sb15) v(xdut.share_n) v(xdut.iso) v(xdut.sae)
+ v(xdut.ref_a) v(xdut.ref_b) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4)
+ v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11)
+ v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
+ v(dout14) v(dout15)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
