CLIRE reference: the start-up search, two reads at the searched code, then one at the reset code
.include slice.inc
.include ../build/stim/reference.spice

.tran 100p {stimulus_end} 0 1n

.control
set num_threads=1
* The sampled inputs follow the isolation kick within picoseconds, and at xtrtol 3 the sixteen
* identical amplifiers of one run spread over 25 mV, so the XSPICE default of 1 is kept here.
set xtrtol=1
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
wrdata reference.dat v(ready) v(tc0) v(tc1) v(tc2) v(tc3) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl5)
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
