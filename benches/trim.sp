CLIRE trim: the start-up search, two reads at the searched code, one read at every forced code
.include slice.inc
.include ../build/stim/trim.spice

* Reads at one held code scatter by 1 to 5 mV at the default relative tolerance of 1e-3, about the
* error it allows on a node near vdd. At 1e-4 without device bypass the sweep, the calibration reads
* and d agree within 0.2 mV between trapezoidal and Gear integration (design failures).
.option bypass=0 reltol=1e-4
.tran 100p {stimulus_end} 0 1n

.control
set num_threads=1
* the reads sit on the isolation kick, so the XSPICE default tolerance is kept
set xtrtol=1
* At this tolerance the operating point fails gmin and source stepping at sf_cold, and the default
* transient operating point of 10 us at 100 ns steps then runs for longer than the bench, so it is
* held to 100 ns at 1 ns steps. The two reset cycles follow it.
optran 1 1 1 1n 100n 0
save v(ready) v(tc0) v(tc1) v(tc2) v(tc3) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl5) v(xdut.share_n)
+ v(xdut.iso) v(xdut.sae) v(xdut.ref_a) v(xdut.ref_b) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2)
+ v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9)
+ v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
+ v(xdut.xsense0.gp) v(xdut.xsense0.gn) v(xdut.xsense1.gp) v(xdut.xsense1.gn) v(xdut.xsense2.gp)
+ v(xdut.xsense2.gn) v(xdut.xsense3.gp) v(xdut.xsense3.gn) v(xdut.xsense4.gp) v(xdut.xsense4.gn)
+ v(xdut.xsense5.gp) v(xdut.xsense5.gn) v(xdut.xsense6.gp) v(xdut.xsense6.gn) v(xdut.xsense7.gp)
+ v(xdut.xsense7.gn) v(xdut.xsense8.gp) v(xdut.xsense8.gn) v(xdut.xsense9.gp) v(xdut.xsense9.gn)
+ v(xdut.xsense10.gp) v(xdut.xsense10.gn) v(xdut.xsense11.gp) v(xdut.xsense11.gn)
+ v(xdut.xsense12.gp) v(xdut.xsense12.gn) v(xdut.xsense13.gp) v(xdut.xsense13.gn)
+ v(xdut.xsense14.gp) v(xdut.xsense14.gn) v(xdut.xsense15.gp) v(xdut.xsense15.gn) v(dout0) v(dout1)
+ v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
run
* analysis time and peak size, for the cost records
rusage
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(ready) v(tc0) v(tc1) v(tc2) v(tc3) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl5)
+ v(xdut.share_n) v(xdut.iso) v(xdut.sae) v(xdut.ref_a) v(xdut.ref_b) v(xdut.rbl0) v(xdut.rbl1)
+ v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8)
+ v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
+ v(xdut.xsense0.gp) v(xdut.xsense0.gn) v(xdut.xsense1.gp) v(xdut.xsense1.gn) v(xdut.xsense2.gp)
+ v(xdut.xsense2.gn) v(xdut.xsense3.gp) v(xdut.xsense3.gn) v(xdut.xsense4.gp) v(xdut.xsense4.gn)
+ v(xdut.xsense5.gp) v(xdut.xsense5.gn) v(xdut.xsense6.gp) v(xdut.xsense6.gn) v(xdut.xsense7.gp)
+ v(xdut.xsense7.gn) v(xdut.xsense8.gp) v(xdut.xsense8.gn) v(xdut.xsense9.gp) v(xdut.xsense9.gn)
+ v(xdut.xsense10.gp) v(xdut.xsense10.gn) v(xdut.xsense11.gp) v(xdut.xsense11.gn)
+ v(xdut.xsense12.gp) v(xdut.xsense12.gn) v(xdut.xsense13.gp) v(xdut.xsense13.gn)
+ v(xdut.xsense14.gp) v(xdut.xsense14.gn) v(xdut.xsense15.gp) v(xdut.xsense15.gn) v(dout0) v(dout1)
+ v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
+ v(dout12) v(dout13) v(dout14) v(dout15)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
