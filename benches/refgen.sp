CLIRE reference generator, trim sweep, half step and share at three levels

* read timing, mirrored by clire_meas/refgen.py
.param period=10n tedge=100p tdone=8n
.param swing=0.4

vsupply vdd 0 {vdd}

* clock buffer and sense timing of the macro
vclk clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
rclk clk_s clk 1k
xclock clk ckb ckn pch_n vdd 0 clire_clkbuf
vdone done_s 0 pulse({vdd} 0 {tdone} {tedge} {tedge} {period/2-tedge} {period})
rdone done_s done_a 1k
xdone done_a done vdd 0 clire_inv
xtiming done ckn share share_n iso sae vdd 0 clire_sensegen

* code, calibration and develop, typed by python3 -m clire_meas.refgen --pwl and inverted by their drivers
vt0 t0_s 0 pwl(
+ 0n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 51n 0
+ 51.1n {vdd} 61n {vdd} 61.1n 0 71n 0 71.1n {vdd} 81n {vdd} 81.1n 0 91n 0
+ 91.1n {vdd} 101n {vdd} 101.1n 0 111n 0 111.1n {vdd} 121n {vdd} 121.1n 0 131n 0
+ 131.1n {vdd} 141n {vdd} 141.1n 0 151n 0 151.1n {vdd} 161n {vdd} 161.1n 0 171n 0
+ 171.1n {vdd}
+ )
vt1 t1_s 0 pwl(
+ 0n {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0 91n 0
+ 91.1n {vdd} 111n {vdd} 111.1n 0 131n 0 131.1n {vdd} 151n {vdd} 151.1n 0 171n 0
+ 171.1n {vdd}
+ )
vt2 t2_s 0 pwl(
+ 0n {vdd} 51n {vdd} 51.1n 0 91n 0 91.1n {vdd} 131n {vdd} 131.1n 0 171n 0
+ 171.1n {vdd}
+ )
vt3 t3_s 0 pwl(
+ 0n {vdd} 91n {vdd} 91.1n 0
+ )
vcal cal_s 0 pwl(
+ 0n {vdd} 171n {vdd} 171.1n 0 181n 0 181.1n {vdd}
+ )
vdevelop_a develop_a_s 0 pwl(
+ 0n 0 195.3n 0 195.4n {vdd} 197.5n {vdd} 197.6n 0
+ )
vdevelop_b develop_b_s 0 pwl(
+ 0n 0 15.3n 0 15.4n {vdd} 17.5n {vdd} 17.6n 0 25.3n 0 25.4n {vdd} 27.5n {vdd}
+ 27.6n 0 35.3n 0 35.4n {vdd} 37.5n {vdd} 37.6n 0 45.3n 0 45.4n {vdd} 47.5n {vdd}
+ 47.6n 0 55.3n 0 55.4n {vdd} 57.5n {vdd} 57.6n 0 65.3n 0 65.4n {vdd} 67.5n {vdd}
+ 67.6n 0 75.3n 0 75.4n {vdd} 77.5n {vdd} 77.6n 0 85.3n 0 85.4n {vdd} 87.5n {vdd}
+ 87.6n 0 95.3n 0 95.4n {vdd} 97.5n {vdd} 97.6n 0 105.3n 0 105.4n {vdd} 107.5n {vdd}
+ 107.6n 0 115.3n 0 115.4n {vdd} 117.5n {vdd} 117.6n 0 125.3n 0 125.4n {vdd} 127.5n {vdd}
+ 127.6n 0 135.3n 0 135.4n {vdd} 137.5n {vdd} 137.6n 0 145.3n 0 145.4n {vdd} 147.5n {vdd}
+ 147.6n 0 155.3n 0 155.4n {vdd} 157.5n {vdd} 157.6n 0 165.3n 0 165.4n {vdd} 167.5n {vdd}
+ 167.6n 0 175.3n 0 175.4n {vdd} 177.5n {vdd} 177.6n 0 195.3n 0 195.4n {vdd} 197.5n {vdd}
+ 197.6n 0
+ )
rt0 t0_s t0_a 1k
xt0 t0_a t0 vdd 0 clire_inv
rt1 t1_s t1_a 1k
xt1 t1_a t1 vdd 0 clire_inv
rt2 t2_s t2_a 1k
xt2 t2_a t2 vdd 0 clire_inv
rt3 t3_s t3_a 1k
xt3 t3_a t3 vdd 0 clire_inv
rcal cal_s cal_a 1k
xcal cal_a cal vdd 0 clire_inv
rdevelop_a develop_a_s develop_a 1k
xdevelop_a develop_a develop_a_n vdd 0 clire_inv
xdevelop_a_p develop_a_n develop_a_p vdd 0 clire_inv
rdevelop_b develop_b_s develop_b 1k
xdevelop_b develop_b develop_b_n vdd 0 clire_inv
xdevelop_b_p develop_b_n develop_b_p vdd 0 clire_inv

xdut ref_a ref_b share share_n t0 t1 t2 t3 cal ckb vdd 0 clire_refgen

* halves: the replicas' three precharge pfets as one, a transmission gate that develops the half to
* swing below vdd, a mim capacitor for the rest of a 65 fF half (replica columns, amplifier inputs,
* wire) and the three develop loads that the macro puts on each half. The gate's two devices cancel
* most of each other's kick when it opens.
vlow_a low_a_s 0 {vdd-swing}
rlow_a low_a_s low_a 1k
vlow_b low_b_s 0 {vdd-swing}
rlow_b low_b_s low_b 1k
xprecharge_a ref_a pch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1
xdevelop_pa ref_a develop_a_n low_a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xdevelop_na ref_a develop_a_p low_a 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xload_a ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1
xdevelopa0 ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa1 ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa2 ref_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xprecharge_b ref_b pch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 mult=1
xdevelop_pb ref_b develop_b_n low_b vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xdevelop_nb ref_b develop_b_p low_b 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xload_b ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1
xdevelopb0 ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb1 ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopb2 ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1

.control
set num_threads=1
save v(ref_a) v(ref_b) v(share_n) v(done)
+ v(xdut.n0_0) v(xdut.n1_0) v(xdut.n1_1) v(xdut.n2_0) v(xdut.n2_1) v(xdut.n2_2) v(xdut.n2_3)
+ v(xdut.n3_0) v(xdut.n3_1) v(xdut.n3_2) v(xdut.n3_3) v(xdut.n3_4) v(xdut.n3_5) v(xdut.n3_6) v(xdut.n3_7) v(xdut.nh)
tran 10p 200n 0 20p
set wr_singlescale
set wr_vecnames
wrdata refgen.dat v(ref_a) v(ref_b) v(share_n) v(done)
+ v(xdut.n0_0) v(xdut.n1_0) v(xdut.n1_1) v(xdut.n2_0) v(xdut.n2_1) v(xdut.n2_2) v(xdut.n2_3)
+ v(xdut.n3_0) v(xdut.n3_1) v(xdut.n3_2) v(xdut.n3_3) v(xdut.n3_4) v(xdut.n3_5) v(xdut.n3_6) v(xdut.n3_7) v(xdut.nh)
quit
.endc
.end
