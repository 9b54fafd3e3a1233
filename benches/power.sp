CLIRE power: start-up at the forced reset code, then alternating writes and reads
.include macro.inc
.include ../build/stim/power.spice

.tran 100p {stimulus_end} 0 1n

* bits, edges and supply charge only: a relative tolerance of 2e-3 saves a quarter of the run and
* read every bit of the pattern at fs_hot, as 1e-3 did (compared in the design failures)
.option reltol=2e-3

.control
set num_threads=1
save v(ready) i(vsupply)
run
* analysis time and peak size, for the cost records
rusage
set wr_singlescale
set wr_vecnames
wrdata power.dat v(ready) i(vsupply)
* batch mode would run the analysis a second time after the control section
quit
.endc
.end
