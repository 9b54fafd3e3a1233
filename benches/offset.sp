CLIRE sense amplifier offset, eight amplifiers on one REF half with the macro's loads, at three common levels

* slot timing, mirrored by clire_meas/offset.py
.param period=4n slots=19
* common levels: the top, where the search's calibration reads decide, a fresh 1 on a read bitline,
* and the lowest fresh 1 of any corner
.param level_vdd={vdd} level_fresh={vdd-0.35} level_low=1.2
* ISO and SAE pins of one amplifier, from the charge of a full step at tt
.param c_iso_pin=1.1f c_sae_pin=5.5f c_sae_wire=20f
* wiring of a data read line (RBL0 to RBL7) and of the replica-0 line (R0BL), summed over every
* capacitor on the net in build/layout/clire_array_ext.spice as scripts/gen_array.py does for the slices
.param c_wire_line=8.19f c_wire_half=26.26f
* second run: each line on its own fine staircase, from startKLEVEL (volts) that the first run sets
.param fine=0
.param start0fresh=0 start1fresh=0 start2fresh=0 start3fresh=0 start4fresh=0 start5fresh=0 start6fresh=0 start7fresh=0
.param start0vdd=0 start1vdd=0 start2vdd=0 start3vdd=0 start4vdd=0 start5vdd=0 start6vdd=0 start7vdd=0
.param start0low=0 start1low=0 start2low=0 start3low=0 start4low=0 start5low=0 start6low=0 start7low=0

vsupply vdd 0 {vdd}

* sources typed by python3 -m clire_meas.offset --pwl: the coarse staircase of the first run on every line,
* REF, and the fine staircase of each line in the second run
vrbl rbl_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.068} 12n {level_fresh-0.068} 12.1n {level_fresh-0.060} 16n {level_fresh-0.060} 16.1n {level_fresh-0.052} 20n {level_fresh-0.052}
+ 20.1n {level_fresh-0.044} 24n {level_fresh-0.044} 24.1n {level_fresh-0.036} 28n {level_fresh-0.036} 28.1n {level_fresh-0.028} 32n {level_fresh-0.028}
+ 32.1n {level_fresh-0.020} 36n {level_fresh-0.020} 36.1n {level_fresh-0.012} 40n {level_fresh-0.012} 40.1n {level_fresh-0.004} 44n {level_fresh-0.004}
+ 44.1n {level_fresh+0.004} 48n {level_fresh+0.004} 48.1n {level_fresh+0.012} 52n {level_fresh+0.012} 52.1n {level_fresh+0.020} 56n {level_fresh+0.020}
+ 56.1n {level_fresh+0.028} 60n {level_fresh+0.028} 60.1n {level_fresh+0.036} 64n {level_fresh+0.036} 64.1n {level_fresh+0.044} 68n {level_fresh+0.044}
+ 68.1n {level_fresh+0.052} 72n {level_fresh+0.052} 72.1n {level_fresh+0.060} 76n {level_fresh+0.060} 76.1n {level_fresh+0.068} 80n {level_fresh+0.068}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.068} 88n {level_vdd-0.068} 88.1n {level_vdd-0.060} 92n {level_vdd-0.060}
+ 92.1n {level_vdd-0.052} 96n {level_vdd-0.052} 96.1n {level_vdd-0.044} 100n {level_vdd-0.044} 100.1n {level_vdd-0.036} 104n {level_vdd-0.036}
+ 104.1n {level_vdd-0.028} 108n {level_vdd-0.028} 108.1n {level_vdd-0.020} 112n {level_vdd-0.020} 112.1n {level_vdd-0.012} 116n {level_vdd-0.012}
+ 116.1n {level_vdd-0.004} 120n {level_vdd-0.004} 120.1n {level_vdd+0.004} 124n {level_vdd+0.004} 124.1n {level_vdd+0.012} 128n {level_vdd+0.012}
+ 128.1n {level_vdd+0.020} 132n {level_vdd+0.020} 132.1n {level_vdd+0.028} 136n {level_vdd+0.028} 136.1n {level_vdd+0.036} 140n {level_vdd+0.036}
+ 140.1n {level_vdd+0.044} 144n {level_vdd+0.044} 144.1n {level_vdd+0.052} 148n {level_vdd+0.052} 148.1n {level_vdd+0.060} 152n {level_vdd+0.060}
+ 152.1n {level_vdd+0.068} 156n {level_vdd+0.068} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.068} 164n {level_low-0.068}
+ 164.1n {level_low-0.060} 168n {level_low-0.060} 168.1n {level_low-0.052} 172n {level_low-0.052} 172.1n {level_low-0.044} 176n {level_low-0.044}
+ 176.1n {level_low-0.036} 180n {level_low-0.036} 180.1n {level_low-0.028} 184n {level_low-0.028} 184.1n {level_low-0.020} 188n {level_low-0.020}
+ 188.1n {level_low-0.012} 192n {level_low-0.012} 192.1n {level_low-0.004} 196n {level_low-0.004} 196.1n {level_low+0.004} 200n {level_low+0.004}
+ 200.1n {level_low+0.012} 204n {level_low+0.012} 204.1n {level_low+0.020} 208n {level_low+0.020} 208.1n {level_low+0.028} 212n {level_low+0.028}
+ 212.1n {level_low+0.036} 216n {level_low+0.036} 216.1n {level_low+0.044} 220n {level_low+0.044} 220.1n {level_low+0.052} 224n {level_low+0.052}
+ 224.1n {level_low+0.060} 228n {level_low+0.060} 228.1n {level_low+0.068}
+ )
vref ref_s 0 pwl(
+ 0n {level_vdd} 4n {level_vdd} 4.1n {level_fresh} 80n {level_fresh} 80.1n {level_vdd} 156n {level_vdd}
+ 156.1n {level_low}
+ )
vfine0 fine0_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start0fresh+0.000} 20n {level_fresh+start0fresh+0.000}
+ 20.1n {level_fresh+start0fresh+0.001} 24n {level_fresh+start0fresh+0.001} 24.1n {level_fresh+start0fresh+0.002} 28n {level_fresh+start0fresh+0.002} 28.1n {level_fresh+start0fresh+0.003} 32n {level_fresh+start0fresh+0.003}
+ 32.1n {level_fresh+start0fresh+0.004} 36n {level_fresh+start0fresh+0.004} 36.1n {level_fresh+start0fresh+0.005} 40n {level_fresh+start0fresh+0.005} 40.1n {level_fresh+start0fresh+0.006} 44n {level_fresh+start0fresh+0.006}
+ 44.1n {level_fresh+start0fresh+0.007} 48n {level_fresh+start0fresh+0.007} 48.1n {level_fresh+start0fresh+0.008} 52n {level_fresh+start0fresh+0.008} 52.1n {level_fresh+start0fresh+0.009} 56n {level_fresh+start0fresh+0.009}
+ 56.1n {level_fresh+start0fresh+0.010} 60n {level_fresh+start0fresh+0.010} 60.1n {level_fresh+start0fresh+0.011} 64n {level_fresh+start0fresh+0.011} 64.1n {level_fresh+start0fresh+0.012} 68n {level_fresh+start0fresh+0.012}
+ 68.1n {level_fresh+start0fresh+0.013} 72n {level_fresh+start0fresh+0.013} 72.1n {level_fresh+start0fresh+0.014} 76n {level_fresh+start0fresh+0.014} 76.1n {level_fresh+start0fresh+0.015} 80n {level_fresh+start0fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start0vdd+0.000} 96n {level_vdd+start0vdd+0.000} 96.1n {level_vdd+start0vdd+0.001} 100n {level_vdd+start0vdd+0.001} 100.1n {level_vdd+start0vdd+0.002} 104n {level_vdd+start0vdd+0.002}
+ 104.1n {level_vdd+start0vdd+0.003} 108n {level_vdd+start0vdd+0.003} 108.1n {level_vdd+start0vdd+0.004} 112n {level_vdd+start0vdd+0.004} 112.1n {level_vdd+start0vdd+0.005} 116n {level_vdd+start0vdd+0.005}
+ 116.1n {level_vdd+start0vdd+0.006} 120n {level_vdd+start0vdd+0.006} 120.1n {level_vdd+start0vdd+0.007} 124n {level_vdd+start0vdd+0.007} 124.1n {level_vdd+start0vdd+0.008} 128n {level_vdd+start0vdd+0.008}
+ 128.1n {level_vdd+start0vdd+0.009} 132n {level_vdd+start0vdd+0.009} 132.1n {level_vdd+start0vdd+0.010} 136n {level_vdd+start0vdd+0.010} 136.1n {level_vdd+start0vdd+0.011} 140n {level_vdd+start0vdd+0.011}
+ 140.1n {level_vdd+start0vdd+0.012} 144n {level_vdd+start0vdd+0.012} 144.1n {level_vdd+start0vdd+0.013} 148n {level_vdd+start0vdd+0.013} 148.1n {level_vdd+start0vdd+0.014} 152n {level_vdd+start0vdd+0.014}
+ 152.1n {level_vdd+start0vdd+0.015} 156n {level_vdd+start0vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start0low+0.000} 172n {level_low+start0low+0.000} 172.1n {level_low+start0low+0.001} 176n {level_low+start0low+0.001}
+ 176.1n {level_low+start0low+0.002} 180n {level_low+start0low+0.002} 180.1n {level_low+start0low+0.003} 184n {level_low+start0low+0.003} 184.1n {level_low+start0low+0.004} 188n {level_low+start0low+0.004}
+ 188.1n {level_low+start0low+0.005} 192n {level_low+start0low+0.005} 192.1n {level_low+start0low+0.006} 196n {level_low+start0low+0.006} 196.1n {level_low+start0low+0.007} 200n {level_low+start0low+0.007}
+ 200.1n {level_low+start0low+0.008} 204n {level_low+start0low+0.008} 204.1n {level_low+start0low+0.009} 208n {level_low+start0low+0.009} 208.1n {level_low+start0low+0.010} 212n {level_low+start0low+0.010}
+ 212.1n {level_low+start0low+0.011} 216n {level_low+start0low+0.011} 216.1n {level_low+start0low+0.012} 220n {level_low+start0low+0.012} 220.1n {level_low+start0low+0.013} 224n {level_low+start0low+0.013}
+ 224.1n {level_low+start0low+0.014} 228n {level_low+start0low+0.014} 228.1n {level_low+start0low+0.015}
+ )
vfine1 fine1_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start1fresh+0.000} 20n {level_fresh+start1fresh+0.000}
+ 20.1n {level_fresh+start1fresh+0.001} 24n {level_fresh+start1fresh+0.001} 24.1n {level_fresh+start1fresh+0.002} 28n {level_fresh+start1fresh+0.002} 28.1n {level_fresh+start1fresh+0.003} 32n {level_fresh+start1fresh+0.003}
+ 32.1n {level_fresh+start1fresh+0.004} 36n {level_fresh+start1fresh+0.004} 36.1n {level_fresh+start1fresh+0.005} 40n {level_fresh+start1fresh+0.005} 40.1n {level_fresh+start1fresh+0.006} 44n {level_fresh+start1fresh+0.006}
+ 44.1n {level_fresh+start1fresh+0.007} 48n {level_fresh+start1fresh+0.007} 48.1n {level_fresh+start1fresh+0.008} 52n {level_fresh+start1fresh+0.008} 52.1n {level_fresh+start1fresh+0.009} 56n {level_fresh+start1fresh+0.009}
+ 56.1n {level_fresh+start1fresh+0.010} 60n {level_fresh+start1fresh+0.010} 60.1n {level_fresh+start1fresh+0.011} 64n {level_fresh+start1fresh+0.011} 64.1n {level_fresh+start1fresh+0.012} 68n {level_fresh+start1fresh+0.012}
+ 68.1n {level_fresh+start1fresh+0.013} 72n {level_fresh+start1fresh+0.013} 72.1n {level_fresh+start1fresh+0.014} 76n {level_fresh+start1fresh+0.014} 76.1n {level_fresh+start1fresh+0.015} 80n {level_fresh+start1fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start1vdd+0.000} 96n {level_vdd+start1vdd+0.000} 96.1n {level_vdd+start1vdd+0.001} 100n {level_vdd+start1vdd+0.001} 100.1n {level_vdd+start1vdd+0.002} 104n {level_vdd+start1vdd+0.002}
+ 104.1n {level_vdd+start1vdd+0.003} 108n {level_vdd+start1vdd+0.003} 108.1n {level_vdd+start1vdd+0.004} 112n {level_vdd+start1vdd+0.004} 112.1n {level_vdd+start1vdd+0.005} 116n {level_vdd+start1vdd+0.005}
+ 116.1n {level_vdd+start1vdd+0.006} 120n {level_vdd+start1vdd+0.006} 120.1n {level_vdd+start1vdd+0.007} 124n {level_vdd+start1vdd+0.007} 124.1n {level_vdd+start1vdd+0.008} 128n {level_vdd+start1vdd+0.008}
+ 128.1n {level_vdd+start1vdd+0.009} 132n {level_vdd+start1vdd+0.009} 132.1n {level_vdd+start1vdd+0.010} 136n {level_vdd+start1vdd+0.010} 136.1n {level_vdd+start1vdd+0.011} 140n {level_vdd+start1vdd+0.011}
+ 140.1n {level_vdd+start1vdd+0.012} 144n {level_vdd+start1vdd+0.012} 144.1n {level_vdd+start1vdd+0.013} 148n {level_vdd+start1vdd+0.013} 148.1n {level_vdd+start1vdd+0.014} 152n {level_vdd+start1vdd+0.014}
+ 152.1n {level_vdd+start1vdd+0.015} 156n {level_vdd+start1vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start1low+0.000} 172n {level_low+start1low+0.000} 172.1n {level_low+start1low+0.001} 176n {level_low+start1low+0.001}
+ 176.1n {level_low+start1low+0.002} 180n {level_low+start1low+0.002} 180.1n {level_low+start1low+0.003} 184n {level_low+start1low+0.003} 184.1n {level_low+start1low+0.004} 188n {level_low+start1low+0.004}
+ 188.1n {level_low+start1low+0.005} 192n {level_low+start1low+0.005} 192.1n {level_low+start1low+0.006} 196n {level_low+start1low+0.006} 196.1n {level_low+start1low+0.007} 200n {level_low+start1low+0.007}
+ 200.1n {level_low+start1low+0.008} 204n {level_low+start1low+0.008} 204.1n {level_low+start1low+0.009} 208n {level_low+start1low+0.009} 208.1n {level_low+start1low+0.010} 212n {level_low+start1low+0.010}
+ 212.1n {level_low+start1low+0.011} 216n {level_low+start1low+0.011} 216.1n {level_low+start1low+0.012} 220n {level_low+start1low+0.012} 220.1n {level_low+start1low+0.013} 224n {level_low+start1low+0.013}
+ 224.1n {level_low+start1low+0.014} 228n {level_low+start1low+0.014} 228.1n {level_low+start1low+0.015}
+ )
vfine2 fine2_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start2fresh+0.000} 20n {level_fresh+start2fresh+0.000}
+ 20.1n {level_fresh+start2fresh+0.001} 24n {level_fresh+start2fresh+0.001} 24.1n {level_fresh+start2fresh+0.002} 28n {level_fresh+start2fresh+0.002} 28.1n {level_fresh+start2fresh+0.003} 32n {level_fresh+start2fresh+0.003}
+ 32.1n {level_fresh+start2fresh+0.004} 36n {level_fresh+start2fresh+0.004} 36.1n {level_fresh+start2fresh+0.005} 40n {level_fresh+start2fresh+0.005} 40.1n {level_fresh+start2fresh+0.006} 44n {level_fresh+start2fresh+0.006}
+ 44.1n {level_fresh+start2fresh+0.007} 48n {level_fresh+start2fresh+0.007} 48.1n {level_fresh+start2fresh+0.008} 52n {level_fresh+start2fresh+0.008} 52.1n {level_fresh+start2fresh+0.009} 56n {level_fresh+start2fresh+0.009}
+ 56.1n {level_fresh+start2fresh+0.010} 60n {level_fresh+start2fresh+0.010} 60.1n {level_fresh+start2fresh+0.011} 64n {level_fresh+start2fresh+0.011} 64.1n {level_fresh+start2fresh+0.012} 68n {level_fresh+start2fresh+0.012}
+ 68.1n {level_fresh+start2fresh+0.013} 72n {level_fresh+start2fresh+0.013} 72.1n {level_fresh+start2fresh+0.014} 76n {level_fresh+start2fresh+0.014} 76.1n {level_fresh+start2fresh+0.015} 80n {level_fresh+start2fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start2vdd+0.000} 96n {level_vdd+start2vdd+0.000} 96.1n {level_vdd+start2vdd+0.001} 100n {level_vdd+start2vdd+0.001} 100.1n {level_vdd+start2vdd+0.002} 104n {level_vdd+start2vdd+0.002}
+ 104.1n {level_vdd+start2vdd+0.003} 108n {level_vdd+start2vdd+0.003} 108.1n {level_vdd+start2vdd+0.004} 112n {level_vdd+start2vdd+0.004} 112.1n {level_vdd+start2vdd+0.005} 116n {level_vdd+start2vdd+0.005}
+ 116.1n {level_vdd+start2vdd+0.006} 120n {level_vdd+start2vdd+0.006} 120.1n {level_vdd+start2vdd+0.007} 124n {level_vdd+start2vdd+0.007} 124.1n {level_vdd+start2vdd+0.008} 128n {level_vdd+start2vdd+0.008}
+ 128.1n {level_vdd+start2vdd+0.009} 132n {level_vdd+start2vdd+0.009} 132.1n {level_vdd+start2vdd+0.010} 136n {level_vdd+start2vdd+0.010} 136.1n {level_vdd+start2vdd+0.011} 140n {level_vdd+start2vdd+0.011}
+ 140.1n {level_vdd+start2vdd+0.012} 144n {level_vdd+start2vdd+0.012} 144.1n {level_vdd+start2vdd+0.013} 148n {level_vdd+start2vdd+0.013} 148.1n {level_vdd+start2vdd+0.014} 152n {level_vdd+start2vdd+0.014}
+ 152.1n {level_vdd+start2vdd+0.015} 156n {level_vdd+start2vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start2low+0.000} 172n {level_low+start2low+0.000} 172.1n {level_low+start2low+0.001} 176n {level_low+start2low+0.001}
+ 176.1n {level_low+start2low+0.002} 180n {level_low+start2low+0.002} 180.1n {level_low+start2low+0.003} 184n {level_low+start2low+0.003} 184.1n {level_low+start2low+0.004} 188n {level_low+start2low+0.004}
+ 188.1n {level_low+start2low+0.005} 192n {level_low+start2low+0.005} 192.1n {level_low+start2low+0.006} 196n {level_low+start2low+0.006} 196.1n {level_low+start2low+0.007} 200n {level_low+start2low+0.007}
+ 200.1n {level_low+start2low+0.008} 204n {level_low+start2low+0.008} 204.1n {level_low+start2low+0.009} 208n {level_low+start2low+0.009} 208.1n {level_low+start2low+0.010} 212n {level_low+start2low+0.010}
+ 212.1n {level_low+start2low+0.011} 216n {level_low+start2low+0.011} 216.1n {level_low+start2low+0.012} 220n {level_low+start2low+0.012} 220.1n {level_low+start2low+0.013} 224n {level_low+start2low+0.013}
+ 224.1n {level_low+start2low+0.014} 228n {level_low+start2low+0.014} 228.1n {level_low+start2low+0.015}
+ )
vfine3 fine3_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start3fresh+0.000} 20n {level_fresh+start3fresh+0.000}
+ 20.1n {level_fresh+start3fresh+0.001} 24n {level_fresh+start3fresh+0.001} 24.1n {level_fresh+start3fresh+0.002} 28n {level_fresh+start3fresh+0.002} 28.1n {level_fresh+start3fresh+0.003} 32n {level_fresh+start3fresh+0.003}
+ 32.1n {level_fresh+start3fresh+0.004} 36n {level_fresh+start3fresh+0.004} 36.1n {level_fresh+start3fresh+0.005} 40n {level_fresh+start3fresh+0.005} 40.1n {level_fresh+start3fresh+0.006} 44n {level_fresh+start3fresh+0.006}
+ 44.1n {level_fresh+start3fresh+0.007} 48n {level_fresh+start3fresh+0.007} 48.1n {level_fresh+start3fresh+0.008} 52n {level_fresh+start3fresh+0.008} 52.1n {level_fresh+start3fresh+0.009} 56n {level_fresh+start3fresh+0.009}
+ 56.1n {level_fresh+start3fresh+0.010} 60n {level_fresh+start3fresh+0.010} 60.1n {level_fresh+start3fresh+0.011} 64n {level_fresh+start3fresh+0.011} 64.1n {level_fresh+start3fresh+0.012} 68n {level_fresh+start3fresh+0.012}
+ 68.1n {level_fresh+start3fresh+0.013} 72n {level_fresh+start3fresh+0.013} 72.1n {level_fresh+start3fresh+0.014} 76n {level_fresh+start3fresh+0.014} 76.1n {level_fresh+start3fresh+0.015} 80n {level_fresh+start3fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start3vdd+0.000} 96n {level_vdd+start3vdd+0.000} 96.1n {level_vdd+start3vdd+0.001} 100n {level_vdd+start3vdd+0.001} 100.1n {level_vdd+start3vdd+0.002} 104n {level_vdd+start3vdd+0.002}
+ 104.1n {level_vdd+start3vdd+0.003} 108n {level_vdd+start3vdd+0.003} 108.1n {level_vdd+start3vdd+0.004} 112n {level_vdd+start3vdd+0.004} 112.1n {level_vdd+start3vdd+0.005} 116n {level_vdd+start3vdd+0.005}
+ 116.1n {level_vdd+start3vdd+0.006} 120n {level_vdd+start3vdd+0.006} 120.1n {level_vdd+start3vdd+0.007} 124n {level_vdd+start3vdd+0.007} 124.1n {level_vdd+start3vdd+0.008} 128n {level_vdd+start3vdd+0.008}
+ 128.1n {level_vdd+start3vdd+0.009} 132n {level_vdd+start3vdd+0.009} 132.1n {level_vdd+start3vdd+0.010} 136n {level_vdd+start3vdd+0.010} 136.1n {level_vdd+start3vdd+0.011} 140n {level_vdd+start3vdd+0.011}
+ 140.1n {level_vdd+start3vdd+0.012} 144n {level_vdd+start3vdd+0.012} 144.1n {level_vdd+start3vdd+0.013} 148n {level_vdd+start3vdd+0.013} 148.1n {level_vdd+start3vdd+0.014} 152n {level_vdd+start3vdd+0.014}
+ 152.1n {level_vdd+start3vdd+0.015} 156n {level_vdd+start3vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start3low+0.000} 172n {level_low+start3low+0.000} 172.1n {level_low+start3low+0.001} 176n {level_low+start3low+0.001}
+ 176.1n {level_low+start3low+0.002} 180n {level_low+start3low+0.002} 180.1n {level_low+start3low+0.003} 184n {level_low+start3low+0.003} 184.1n {level_low+start3low+0.004} 188n {level_low+start3low+0.004}
+ 188.1n {level_low+start3low+0.005} 192n {level_low+start3low+0.005} 192.1n {level_low+start3low+0.006} 196n {level_low+start3low+0.006} 196.1n {level_low+start3low+0.007} 200n {level_low+start3low+0.007}
+ 200.1n {level_low+start3low+0.008} 204n {level_low+start3low+0.008} 204.1n {level_low+start3low+0.009} 208n {level_low+start3low+0.009} 208.1n {level_low+start3low+0.010} 212n {level_low+start3low+0.010}
+ 212.1n {level_low+start3low+0.011} 216n {level_low+start3low+0.011} 216.1n {level_low+start3low+0.012} 220n {level_low+start3low+0.012} 220.1n {level_low+start3low+0.013} 224n {level_low+start3low+0.013}
+ 224.1n {level_low+start3low+0.014} 228n {level_low+start3low+0.014} 228.1n {level_low+start3low+0.015}
+ )
vfine4 fine4_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start4fresh+0.000} 20n {level_fresh+start4fresh+0.000}
+ 20.1n {level_fresh+start4fresh+0.001} 24n {level_fresh+start4fresh+0.001} 24.1n {level_fresh+start4fresh+0.002} 28n {level_fresh+start4fresh+0.002} 28.1n {level_fresh+start4fresh+0.003} 32n {level_fresh+start4fresh+0.003}
+ 32.1n {level_fresh+start4fresh+0.004} 36n {level_fresh+start4fresh+0.004} 36.1n {level_fresh+start4fresh+0.005} 40n {level_fresh+start4fresh+0.005} 40.1n {level_fresh+start4fresh+0.006} 44n {level_fresh+start4fresh+0.006}
+ 44.1n {level_fresh+start4fresh+0.007} 48n {level_fresh+start4fresh+0.007} 48.1n {level_fresh+start4fresh+0.008} 52n {level_fresh+start4fresh+0.008} 52.1n {level_fresh+start4fresh+0.009} 56n {level_fresh+start4fresh+0.009}
+ 56.1n {level_fresh+start4fresh+0.010} 60n {level_fresh+start4fresh+0.010} 60.1n {level_fresh+start4fresh+0.011} 64n {level_fresh+start4fresh+0.011} 64.1n {level_fresh+start4fresh+0.012} 68n {level_fresh+start4fresh+0.012}
+ 68.1n {level_fresh+start4fresh+0.013} 72n {level_fresh+start4fresh+0.013} 72.1n {level_fresh+start4fresh+0.014} 76n {level_fresh+start4fresh+0.014} 76.1n {level_fresh+start4fresh+0.015} 80n {level_fresh+start4fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start4vdd+0.000} 96n {level_vdd+start4vdd+0.000} 96.1n {level_vdd+start4vdd+0.001} 100n {level_vdd+start4vdd+0.001} 100.1n {level_vdd+start4vdd+0.002} 104n {level_vdd+start4vdd+0.002}
+ 104.1n {level_vdd+start4vdd+0.003} 108n {level_vdd+start4vdd+0.003} 108.1n {level_vdd+start4vdd+0.004} 112n {level_vdd+start4vdd+0.004} 112.1n {level_vdd+start4vdd+0.005} 116n {level_vdd+start4vdd+0.005}
+ 116.1n {level_vdd+start4vdd+0.006} 120n {level_vdd+start4vdd+0.006} 120.1n {level_vdd+start4vdd+0.007} 124n {level_vdd+start4vdd+0.007} 124.1n {level_vdd+start4vdd+0.008} 128n {level_vdd+start4vdd+0.008}
+ 128.1n {level_vdd+start4vdd+0.009} 132n {level_vdd+start4vdd+0.009} 132.1n {level_vdd+start4vdd+0.010} 136n {level_vdd+start4vdd+0.010} 136.1n {level_vdd+start4vdd+0.011} 140n {level_vdd+start4vdd+0.011}
+ 140.1n {level_vdd+start4vdd+0.012} 144n {level_vdd+start4vdd+0.012} 144.1n {level_vdd+start4vdd+0.013} 148n {level_vdd+start4vdd+0.013} 148.1n {level_vdd+start4vdd+0.014} 152n {level_vdd+start4vdd+0.014}
+ 152.1n {level_vdd+start4vdd+0.015} 156n {level_vdd+start4vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start4low+0.000} 172n {level_low+start4low+0.000} 172.1n {level_low+start4low+0.001} 176n {level_low+start4low+0.001}
+ 176.1n {level_low+start4low+0.002} 180n {level_low+start4low+0.002} 180.1n {level_low+start4low+0.003} 184n {level_low+start4low+0.003} 184.1n {level_low+start4low+0.004} 188n {level_low+start4low+0.004}
+ 188.1n {level_low+start4low+0.005} 192n {level_low+start4low+0.005} 192.1n {level_low+start4low+0.006} 196n {level_low+start4low+0.006} 196.1n {level_low+start4low+0.007} 200n {level_low+start4low+0.007}
+ 200.1n {level_low+start4low+0.008} 204n {level_low+start4low+0.008} 204.1n {level_low+start4low+0.009} 208n {level_low+start4low+0.009} 208.1n {level_low+start4low+0.010} 212n {level_low+start4low+0.010}
+ 212.1n {level_low+start4low+0.011} 216n {level_low+start4low+0.011} 216.1n {level_low+start4low+0.012} 220n {level_low+start4low+0.012} 220.1n {level_low+start4low+0.013} 224n {level_low+start4low+0.013}
+ 224.1n {level_low+start4low+0.014} 228n {level_low+start4low+0.014} 228.1n {level_low+start4low+0.015}
+ )
vfine5 fine5_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start5fresh+0.000} 20n {level_fresh+start5fresh+0.000}
+ 20.1n {level_fresh+start5fresh+0.001} 24n {level_fresh+start5fresh+0.001} 24.1n {level_fresh+start5fresh+0.002} 28n {level_fresh+start5fresh+0.002} 28.1n {level_fresh+start5fresh+0.003} 32n {level_fresh+start5fresh+0.003}
+ 32.1n {level_fresh+start5fresh+0.004} 36n {level_fresh+start5fresh+0.004} 36.1n {level_fresh+start5fresh+0.005} 40n {level_fresh+start5fresh+0.005} 40.1n {level_fresh+start5fresh+0.006} 44n {level_fresh+start5fresh+0.006}
+ 44.1n {level_fresh+start5fresh+0.007} 48n {level_fresh+start5fresh+0.007} 48.1n {level_fresh+start5fresh+0.008} 52n {level_fresh+start5fresh+0.008} 52.1n {level_fresh+start5fresh+0.009} 56n {level_fresh+start5fresh+0.009}
+ 56.1n {level_fresh+start5fresh+0.010} 60n {level_fresh+start5fresh+0.010} 60.1n {level_fresh+start5fresh+0.011} 64n {level_fresh+start5fresh+0.011} 64.1n {level_fresh+start5fresh+0.012} 68n {level_fresh+start5fresh+0.012}
+ 68.1n {level_fresh+start5fresh+0.013} 72n {level_fresh+start5fresh+0.013} 72.1n {level_fresh+start5fresh+0.014} 76n {level_fresh+start5fresh+0.014} 76.1n {level_fresh+start5fresh+0.015} 80n {level_fresh+start5fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start5vdd+0.000} 96n {level_vdd+start5vdd+0.000} 96.1n {level_vdd+start5vdd+0.001} 100n {level_vdd+start5vdd+0.001} 100.1n {level_vdd+start5vdd+0.002} 104n {level_vdd+start5vdd+0.002}
+ 104.1n {level_vdd+start5vdd+0.003} 108n {level_vdd+start5vdd+0.003} 108.1n {level_vdd+start5vdd+0.004} 112n {level_vdd+start5vdd+0.004} 112.1n {level_vdd+start5vdd+0.005} 116n {level_vdd+start5vdd+0.005}
+ 116.1n {level_vdd+start5vdd+0.006} 120n {level_vdd+start5vdd+0.006} 120.1n {level_vdd+start5vdd+0.007} 124n {level_vdd+start5vdd+0.007} 124.1n {level_vdd+start5vdd+0.008} 128n {level_vdd+start5vdd+0.008}
+ 128.1n {level_vdd+start5vdd+0.009} 132n {level_vdd+start5vdd+0.009} 132.1n {level_vdd+start5vdd+0.010} 136n {level_vdd+start5vdd+0.010} 136.1n {level_vdd+start5vdd+0.011} 140n {level_vdd+start5vdd+0.011}
+ 140.1n {level_vdd+start5vdd+0.012} 144n {level_vdd+start5vdd+0.012} 144.1n {level_vdd+start5vdd+0.013} 148n {level_vdd+start5vdd+0.013} 148.1n {level_vdd+start5vdd+0.014} 152n {level_vdd+start5vdd+0.014}
+ 152.1n {level_vdd+start5vdd+0.015} 156n {level_vdd+start5vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start5low+0.000} 172n {level_low+start5low+0.000} 172.1n {level_low+start5low+0.001} 176n {level_low+start5low+0.001}
+ 176.1n {level_low+start5low+0.002} 180n {level_low+start5low+0.002} 180.1n {level_low+start5low+0.003} 184n {level_low+start5low+0.003} 184.1n {level_low+start5low+0.004} 188n {level_low+start5low+0.004}
+ 188.1n {level_low+start5low+0.005} 192n {level_low+start5low+0.005} 192.1n {level_low+start5low+0.006} 196n {level_low+start5low+0.006} 196.1n {level_low+start5low+0.007} 200n {level_low+start5low+0.007}
+ 200.1n {level_low+start5low+0.008} 204n {level_low+start5low+0.008} 204.1n {level_low+start5low+0.009} 208n {level_low+start5low+0.009} 208.1n {level_low+start5low+0.010} 212n {level_low+start5low+0.010}
+ 212.1n {level_low+start5low+0.011} 216n {level_low+start5low+0.011} 216.1n {level_low+start5low+0.012} 220n {level_low+start5low+0.012} 220.1n {level_low+start5low+0.013} 224n {level_low+start5low+0.013}
+ 224.1n {level_low+start5low+0.014} 228n {level_low+start5low+0.014} 228.1n {level_low+start5low+0.015}
+ )
vfine6 fine6_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start6fresh+0.000} 20n {level_fresh+start6fresh+0.000}
+ 20.1n {level_fresh+start6fresh+0.001} 24n {level_fresh+start6fresh+0.001} 24.1n {level_fresh+start6fresh+0.002} 28n {level_fresh+start6fresh+0.002} 28.1n {level_fresh+start6fresh+0.003} 32n {level_fresh+start6fresh+0.003}
+ 32.1n {level_fresh+start6fresh+0.004} 36n {level_fresh+start6fresh+0.004} 36.1n {level_fresh+start6fresh+0.005} 40n {level_fresh+start6fresh+0.005} 40.1n {level_fresh+start6fresh+0.006} 44n {level_fresh+start6fresh+0.006}
+ 44.1n {level_fresh+start6fresh+0.007} 48n {level_fresh+start6fresh+0.007} 48.1n {level_fresh+start6fresh+0.008} 52n {level_fresh+start6fresh+0.008} 52.1n {level_fresh+start6fresh+0.009} 56n {level_fresh+start6fresh+0.009}
+ 56.1n {level_fresh+start6fresh+0.010} 60n {level_fresh+start6fresh+0.010} 60.1n {level_fresh+start6fresh+0.011} 64n {level_fresh+start6fresh+0.011} 64.1n {level_fresh+start6fresh+0.012} 68n {level_fresh+start6fresh+0.012}
+ 68.1n {level_fresh+start6fresh+0.013} 72n {level_fresh+start6fresh+0.013} 72.1n {level_fresh+start6fresh+0.014} 76n {level_fresh+start6fresh+0.014} 76.1n {level_fresh+start6fresh+0.015} 80n {level_fresh+start6fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start6vdd+0.000} 96n {level_vdd+start6vdd+0.000} 96.1n {level_vdd+start6vdd+0.001} 100n {level_vdd+start6vdd+0.001} 100.1n {level_vdd+start6vdd+0.002} 104n {level_vdd+start6vdd+0.002}
+ 104.1n {level_vdd+start6vdd+0.003} 108n {level_vdd+start6vdd+0.003} 108.1n {level_vdd+start6vdd+0.004} 112n {level_vdd+start6vdd+0.004} 112.1n {level_vdd+start6vdd+0.005} 116n {level_vdd+start6vdd+0.005}
+ 116.1n {level_vdd+start6vdd+0.006} 120n {level_vdd+start6vdd+0.006} 120.1n {level_vdd+start6vdd+0.007} 124n {level_vdd+start6vdd+0.007} 124.1n {level_vdd+start6vdd+0.008} 128n {level_vdd+start6vdd+0.008}
+ 128.1n {level_vdd+start6vdd+0.009} 132n {level_vdd+start6vdd+0.009} 132.1n {level_vdd+start6vdd+0.010} 136n {level_vdd+start6vdd+0.010} 136.1n {level_vdd+start6vdd+0.011} 140n {level_vdd+start6vdd+0.011}
+ 140.1n {level_vdd+start6vdd+0.012} 144n {level_vdd+start6vdd+0.012} 144.1n {level_vdd+start6vdd+0.013} 148n {level_vdd+start6vdd+0.013} 148.1n {level_vdd+start6vdd+0.014} 152n {level_vdd+start6vdd+0.014}
+ 152.1n {level_vdd+start6vdd+0.015} 156n {level_vdd+start6vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start6low+0.000} 172n {level_low+start6low+0.000} 172.1n {level_low+start6low+0.001} 176n {level_low+start6low+0.001}
+ 176.1n {level_low+start6low+0.002} 180n {level_low+start6low+0.002} 180.1n {level_low+start6low+0.003} 184n {level_low+start6low+0.003} 184.1n {level_low+start6low+0.004} 188n {level_low+start6low+0.004}
+ 188.1n {level_low+start6low+0.005} 192n {level_low+start6low+0.005} 192.1n {level_low+start6low+0.006} 196n {level_low+start6low+0.006} 196.1n {level_low+start6low+0.007} 200n {level_low+start6low+0.007}
+ 200.1n {level_low+start6low+0.008} 204n {level_low+start6low+0.008} 204.1n {level_low+start6low+0.009} 208n {level_low+start6low+0.009} 208.1n {level_low+start6low+0.010} 212n {level_low+start6low+0.010}
+ 212.1n {level_low+start6low+0.011} 216n {level_low+start6low+0.011} 216.1n {level_low+start6low+0.012} 220n {level_low+start6low+0.012} 220.1n {level_low+start6low+0.013} 224n {level_low+start6low+0.013}
+ 224.1n {level_low+start6low+0.014} 228n {level_low+start6low+0.014} 228.1n {level_low+start6low+0.015}
+ )
vfine7 fine7_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 4n {level_vdd+0.000} 4.1n {level_fresh+0.100} 8n {level_fresh+0.100}
+ 8.1n {level_fresh-0.005} 12n {level_fresh-0.005} 12.1n {level_fresh+0.005} 16n {level_fresh+0.005} 16.1n {level_fresh+start7fresh+0.000} 20n {level_fresh+start7fresh+0.000}
+ 20.1n {level_fresh+start7fresh+0.001} 24n {level_fresh+start7fresh+0.001} 24.1n {level_fresh+start7fresh+0.002} 28n {level_fresh+start7fresh+0.002} 28.1n {level_fresh+start7fresh+0.003} 32n {level_fresh+start7fresh+0.003}
+ 32.1n {level_fresh+start7fresh+0.004} 36n {level_fresh+start7fresh+0.004} 36.1n {level_fresh+start7fresh+0.005} 40n {level_fresh+start7fresh+0.005} 40.1n {level_fresh+start7fresh+0.006} 44n {level_fresh+start7fresh+0.006}
+ 44.1n {level_fresh+start7fresh+0.007} 48n {level_fresh+start7fresh+0.007} 48.1n {level_fresh+start7fresh+0.008} 52n {level_fresh+start7fresh+0.008} 52.1n {level_fresh+start7fresh+0.009} 56n {level_fresh+start7fresh+0.009}
+ 56.1n {level_fresh+start7fresh+0.010} 60n {level_fresh+start7fresh+0.010} 60.1n {level_fresh+start7fresh+0.011} 64n {level_fresh+start7fresh+0.011} 64.1n {level_fresh+start7fresh+0.012} 68n {level_fresh+start7fresh+0.012}
+ 68.1n {level_fresh+start7fresh+0.013} 72n {level_fresh+start7fresh+0.013} 72.1n {level_fresh+start7fresh+0.014} 76n {level_fresh+start7fresh+0.014} 76.1n {level_fresh+start7fresh+0.015} 80n {level_fresh+start7fresh+0.015}
+ 80.1n {level_vdd+0.100} 84n {level_vdd+0.100} 84.1n {level_vdd-0.005} 88n {level_vdd-0.005} 88.1n {level_vdd+0.005} 92n {level_vdd+0.005}
+ 92.1n {level_vdd+start7vdd+0.000} 96n {level_vdd+start7vdd+0.000} 96.1n {level_vdd+start7vdd+0.001} 100n {level_vdd+start7vdd+0.001} 100.1n {level_vdd+start7vdd+0.002} 104n {level_vdd+start7vdd+0.002}
+ 104.1n {level_vdd+start7vdd+0.003} 108n {level_vdd+start7vdd+0.003} 108.1n {level_vdd+start7vdd+0.004} 112n {level_vdd+start7vdd+0.004} 112.1n {level_vdd+start7vdd+0.005} 116n {level_vdd+start7vdd+0.005}
+ 116.1n {level_vdd+start7vdd+0.006} 120n {level_vdd+start7vdd+0.006} 120.1n {level_vdd+start7vdd+0.007} 124n {level_vdd+start7vdd+0.007} 124.1n {level_vdd+start7vdd+0.008} 128n {level_vdd+start7vdd+0.008}
+ 128.1n {level_vdd+start7vdd+0.009} 132n {level_vdd+start7vdd+0.009} 132.1n {level_vdd+start7vdd+0.010} 136n {level_vdd+start7vdd+0.010} 136.1n {level_vdd+start7vdd+0.011} 140n {level_vdd+start7vdd+0.011}
+ 140.1n {level_vdd+start7vdd+0.012} 144n {level_vdd+start7vdd+0.012} 144.1n {level_vdd+start7vdd+0.013} 148n {level_vdd+start7vdd+0.013} 148.1n {level_vdd+start7vdd+0.014} 152n {level_vdd+start7vdd+0.014}
+ 152.1n {level_vdd+start7vdd+0.015} 156n {level_vdd+start7vdd+0.015} 156.1n {level_low+0.100} 160n {level_low+0.100} 160.1n {level_low-0.005} 164n {level_low-0.005}
+ 164.1n {level_low+0.005} 168n {level_low+0.005} 168.1n {level_low+start7low+0.000} 172n {level_low+start7low+0.000} 172.1n {level_low+start7low+0.001} 176n {level_low+start7low+0.001}
+ 176.1n {level_low+start7low+0.002} 180n {level_low+start7low+0.002} 180.1n {level_low+start7low+0.003} 184n {level_low+start7low+0.003} 184.1n {level_low+start7low+0.004} 188n {level_low+start7low+0.004}
+ 188.1n {level_low+start7low+0.005} 192n {level_low+start7low+0.005} 192.1n {level_low+start7low+0.006} 196n {level_low+start7low+0.006} 196.1n {level_low+start7low+0.007} 200n {level_low+start7low+0.007}
+ 200.1n {level_low+start7low+0.008} 204n {level_low+start7low+0.008} 204.1n {level_low+start7low+0.009} 208n {level_low+start7low+0.009} 208.1n {level_low+start7low+0.010} 212n {level_low+start7low+0.010}
+ 212.1n {level_low+start7low+0.011} 216n {level_low+start7low+0.011} 216.1n {level_low+start7low+0.012} 220n {level_low+start7low+0.012} 220.1n {level_low+start7low+0.013} 224n {level_low+start7low+0.013}
+ 224.1n {level_low+start7low+0.014} 228n {level_low+start7low+0.014} 228.1n {level_low+start7low+0.015}
+ )

* The array leaves the lines floating from the end of the develop to the next precharge, so each
* drive is a conductance that falls to zero before isolation and returns after SAE. REF carries
* eight inputs and three times a line's load, so its drive is eight times as strong.
vdrive drive 0 pwl(0 1 0.85n 1 1.05n 0 3.85n 0 3.95n 1 {period} 1) td={period} r=0
brbl0 rbl0 0 i=(v(rbl0)-{fine}*v(fine0_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl1 rbl1 0 i=(v(rbl1)-{fine}*v(fine1_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl2 rbl2 0 i=(v(rbl2)-{fine}*v(fine2_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl3 rbl3 0 i=(v(rbl3)-{fine}*v(fine3_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl4 rbl4 0 i=(v(rbl4)-{fine}*v(fine4_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl5 rbl5 0 i=(v(rbl5)-{fine}*v(fine5_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl6 rbl6 0 i=(v(rbl6)-{fine}*v(fine6_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
brbl7 rbl7 0 i=(v(rbl7)-{fine}*v(fine7_s)-(1-{fine})*v(rbl_s))*v(drive)/1k
bref ref 0 i=v(ref,ref_s)*v(drive)/125

* data lines as the macro loads them: matching load, develop load, the sixteen read devices and
* the precharge device as drawn in the array, all off, and the extracted wiring
xmatch0 0 rbl0 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv0_1 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv0_2 rbl0 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop0 rbl0 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells0 rbl0 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge0 rbl0 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire0 rbl0 0 {c_wire_line}
xmatch1 0 rbl1 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv1_1 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv1_2 rbl1 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop1 rbl1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells1 rbl1 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge1 rbl1 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire1 rbl1 0 {c_wire_line}
xmatch2 0 rbl2 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv2_1 rbl2 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv2_2 rbl2 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop2 rbl2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells2 rbl2 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge2 rbl2 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire2 rbl2 0 {c_wire_line}
xmatch3 0 rbl3 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv3_1 rbl3 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv3_2 rbl3 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop3 rbl3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells3 rbl3 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge3 rbl3 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire3 rbl3 0 {c_wire_line}
xmatch4 0 rbl4 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv4_1 rbl4 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv4_2 rbl4 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop4 rbl4 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells4 rbl4 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge4 rbl4 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire4 rbl4 0 {c_wire_line}
xmatch5 0 rbl5 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv5_1 rbl5 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv5_2 rbl5 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop5 rbl5 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells5 rbl5 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge5 rbl5 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire5 rbl5 0 {c_wire_line}
xmatch6 0 rbl6 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv6_1 rbl6 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv6_2 rbl6 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop6 rbl6 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells6 rbl6 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge6 rbl6 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire6 rbl6 0 {c_wire_line}
xmatch7 0 rbl7 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
xmatchv7_1 rbl7 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xmatchv7_2 rbl7 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
xdevelop7 rbl7 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1
xcells7 rbl7 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=16
xprecharge7 rbl7 vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1
cwire7 rbl7 0 {c_wire_line}
* amplifier 0's input current over the 100 mV step up to vdd in slot 0, with ISO low, for its input
* capacitance, which is largest at the top level
vinput rbl0 rbl0_pin 0

* REF_A: three develop loads, the 48 replica read devices and three precharge devices of R0BL as
* drawn, the extracted wiring, and the reference generator at code 8 in a calibration read.
* The share switch is held open, because both halves stand at one level in a calibration read and
* the closed switch carries no charge between them, and its half-size dummy is then on, so the
* half keeps its share of the switch's channel. The other half stands behind it at the same level.
xdevelopa0 ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa1 ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xdevelopa2 ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1
xreplicas ref 0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.0588 as=0.097 pd=0.7 ps=0.975 mult=1 m=48
xprecharge_half ref vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 mult=1 m=3
cwire_half ref 0 {c_wire_half}
xreference ref ref_b 0 vdd 0 0 0 vdd vdd ckb vdd 0 clire_refgen
bref_b ref_b 0 i=v(ref_b,ref_s)*v(drive)/125

* share, isolation and enable from the macro's own timing, first decision in slot 1
vckn ckn_s 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 3.4n 0 3.5n {vdd} {period} {vdd}) td={period} r=0
rckn ckn_s ckn_a 1k
xckn ckn_a ckn vdd 0 clire_inv
xckb ckn ckb vdd 0 clire_inv
vdone done_s 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 3.45n 0 3.55n {vdd} {period} {vdd}) td={period} r=0
rdone done_s done_a 1k
xdone done_a done vdd 0 clire_inv
xtiming done ckn share share_n iso sae vdd 0 clire_sensegen
* the other half's eight amplifiers and the SAE wire of the macro
ciso iso 0 {8*c_iso_pin}
csae sae 0 {8*c_sae_pin+c_sae_wire}

* the eight amplifiers of REF_A
xsense0 rbl0_pin ref iso sae q0 qb0 vdd 0 clire_sense
xsense1 rbl1 ref iso sae q1 qb1 vdd 0 clire_sense
xsense2 rbl2 ref iso sae q2 qb2 vdd 0 clire_sense
xsense3 rbl3 ref iso sae q3 qb3 vdd 0 clire_sense
xsense4 rbl4 ref iso sae q4 qb4 vdd 0 clire_sense
xsense5 rbl5 ref iso sae q5 qb5 vdd 0 clire_sense
xsense6 rbl6 ref iso sae q6 qb6 vdd 0 clire_sense
xsense7 rbl7 ref iso sae q7 qb7 vdd 0 clire_sense

* next stages: dout driver on QB, logic input on Q, with local wire
xout0 qb0 dout0 vdd 0 clire_inv
xlogic0 q0 q0_b vdd 0 clire_inv
cwq0 q0 0 2f
cwqb0 qb0 0 2f
xout1 qb1 dout1 vdd 0 clire_inv
xlogic1 q1 q1_b vdd 0 clire_inv
cwq1 q1 0 2f
cwqb1 qb1 0 2f
xout2 qb2 dout2 vdd 0 clire_inv
xlogic2 q2 q2_b vdd 0 clire_inv
cwq2 q2 0 2f
cwqb2 qb2 0 2f
xout3 qb3 dout3 vdd 0 clire_inv
xlogic3 q3 q3_b vdd 0 clire_inv
cwq3 q3 0 2f
cwqb3 qb3 0 2f
xout4 qb4 dout4 vdd 0 clire_inv
xlogic4 q4 q4_b vdd 0 clire_inv
cwq4 q4 0 2f
cwqb4 qb4 0 2f
xout5 qb5 dout5 vdd 0 clire_inv
xlogic5 q5 q5_b vdd 0 clire_inv
cwq5 q5 0 2f
cwqb5 qb5 0 2f
xout6 qb6 dout6 vdd 0 clire_inv
xlogic6 q6 q6_b vdd 0 clire_inv
cwq6 q6 0 2f
cwqb6 qb6 0 2f
xout7 qb7 dout7 vdd 0 clire_inv
xlogic7 q7 q7_b vdd 0 clire_inv
cwq7 q7 0 2f
cwqb7 qb7 0 2f

* A mismatch sample runs the fresh and calibration levels alone, which is all that the sampled
* rows take from it, and the post script reads the flag to know which levels ran.
vsampled sampled 0 {MC_MM_SWITCH}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each run stops just after the last read, before the next slot's SAE would rise
if @vsampled[dc] > 0.5
  let levels = 2
  let stop = 157.9e-9
else
  let levels = 3
  let stop = 233.9e-9
end
let half = @vsupply[dc] / 2
save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(ref) v(iso) v(sae) v(q0) v(qb0) v(q1)
+ v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(sampled)
+ v(xsense0.gp) v(xsense0.gn) i(vinput)

* First run, the coarse staircase on every line after a check at +100 mV, so that every step
* follows a decision as in the second run. It only places the fine staircases, which start 12 mV
* below each line's first Q = 0, so it runs at a step ceiling of 50 ps with a charge tolerance of
* 1e-16 C, which moves a threshold by under 1 mV and costs about a third less.
option chgtol=1e-16
tran 10p $&stop 0 50p
rusage
wrdata offset_coarse.dat v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(ref) v(iso) v(sae)
+ v(q0) v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7)
+ v(sampled)

* place each line's fine staircase, mirrored by fine_start_mv in clire_meas/offset.py
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let index = 0
foreach level fresh vdd low
  if index < levels
    foreach amplifier 0 1 2 3 4 5 6 7
      let first = 18
      let step = 17
      while step >= 0
        let sample = floor((((1 + index * 19 + 1 + step + 1) * 4 + 1.2) * 1e-9) / 10e-12 + 0.5)
        let bit = v(q$amplifier)[sample]
        if bit < half
          let first = step
        end
        let step = step - 1
      end
      let start = (-68 + 8 * first - 12) / 1000
      alterparam start$amplifier$level = $&start
    end
  end
  let index = index + 1
end

* second run, each line on its fine staircase, at the kit's default charge tolerance
alterparam fine = 1
reset
option chgtol=1e-14
save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(ref) v(iso) v(sae) v(q0) v(qb0) v(q1)
+ v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(sampled)
+ v(xsense0.gp) v(xsense0.gn) i(vinput)
tran 10p $&stop
* analysis time and peak size, for the cost records
rusage
wrdata offset.dat v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(ref) v(iso) v(sae) v(q0)
+ v(qb0) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(sampled)
+ v(xsense0.gp) v(xsense0.gn) i(vinput)
quit
.endc
.end
