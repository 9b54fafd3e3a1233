CLIRE sense amplifier offset, staircases of 1 mV steps on RBL against REF at three common levels

* slot timing, mirrored by clire_meas/offset.py
.param period=5n slots=84
* common levels: the top, a fresh 1 on a read bitline, and the lowest fresh 1 of any corner
.param level_vdd={vdd} level_fresh={vdd-0.35} level_low=1.2
* A data bitline and a REF half with their amplifier inputs, 21.1 fF and 62.7 fF in the cell
* bench at tt. Eight amplifiers share a half and their switches open together, so this
* amplifier's REF input sees an eighth of the half.
.param c_bitline=21f c_half=63f c_input=2.9f
* ISO and SAE pins of one amplifier, from the charge of a full step at tt
.param c_iso_pin=1.1f c_sae_pin=5.5f c_sae_wire=20f

vsupply vdd 0 {vdd}

* read bitline and reference, pwl typed by python3 -m clire_meas.offset --pwl
vrbl rbl_s 0 pwl(
+ 0n {level_vdd-0.100} 1n {level_vdd-0.100} 1.1n {level_vdd+0.000} 5n {level_vdd+0.000} 5.1n {level_fresh+0.100} 10n {level_fresh+0.100}
+ 10.1n {level_fresh-0.005} 15n {level_fresh-0.005} 15.1n {level_fresh+0.005} 20n {level_fresh+0.005} 20.1n {level_fresh-0.040} 25n {level_fresh-0.040}
+ 25.1n {level_fresh-0.039} 30n {level_fresh-0.039} 30.1n {level_fresh-0.038} 35n {level_fresh-0.038} 35.1n {level_fresh-0.037} 40n {level_fresh-0.037}
+ 40.1n {level_fresh-0.036} 45n {level_fresh-0.036} 45.1n {level_fresh-0.035} 50n {level_fresh-0.035} 50.1n {level_fresh-0.034} 55n {level_fresh-0.034}
+ 55.1n {level_fresh-0.033} 60n {level_fresh-0.033} 60.1n {level_fresh-0.032} 65n {level_fresh-0.032} 65.1n {level_fresh-0.031} 70n {level_fresh-0.031}
+ 70.1n {level_fresh-0.030} 75n {level_fresh-0.030} 75.1n {level_fresh-0.029} 80n {level_fresh-0.029} 80.1n {level_fresh-0.028} 85n {level_fresh-0.028}
+ 85.1n {level_fresh-0.027} 90n {level_fresh-0.027} 90.1n {level_fresh-0.026} 95n {level_fresh-0.026} 95.1n {level_fresh-0.025} 100n {level_fresh-0.025}
+ 100.1n {level_fresh-0.024} 105n {level_fresh-0.024} 105.1n {level_fresh-0.023} 110n {level_fresh-0.023} 110.1n {level_fresh-0.022} 115n {level_fresh-0.022}
+ 115.1n {level_fresh-0.021} 120n {level_fresh-0.021} 120.1n {level_fresh-0.020} 125n {level_fresh-0.020} 125.1n {level_fresh-0.019} 130n {level_fresh-0.019}
+ 130.1n {level_fresh-0.018} 135n {level_fresh-0.018} 135.1n {level_fresh-0.017} 140n {level_fresh-0.017} 140.1n {level_fresh-0.016} 145n {level_fresh-0.016}
+ 145.1n {level_fresh-0.015} 150n {level_fresh-0.015} 150.1n {level_fresh-0.014} 155n {level_fresh-0.014} 155.1n {level_fresh-0.013} 160n {level_fresh-0.013}
+ 160.1n {level_fresh-0.012} 165n {level_fresh-0.012} 165.1n {level_fresh-0.011} 170n {level_fresh-0.011} 170.1n {level_fresh-0.010} 175n {level_fresh-0.010}
+ 175.1n {level_fresh-0.009} 180n {level_fresh-0.009} 180.1n {level_fresh-0.008} 185n {level_fresh-0.008} 185.1n {level_fresh-0.007} 190n {level_fresh-0.007}
+ 190.1n {level_fresh-0.006} 195n {level_fresh-0.006} 195.1n {level_fresh-0.005} 200n {level_fresh-0.005} 200.1n {level_fresh-0.004} 205n {level_fresh-0.004}
+ 205.1n {level_fresh-0.003} 210n {level_fresh-0.003} 210.1n {level_fresh-0.002} 215n {level_fresh-0.002} 215.1n {level_fresh-0.001} 220n {level_fresh-0.001}
+ 220.1n {level_fresh+0.000} 225n {level_fresh+0.000} 225.1n {level_fresh+0.001} 230n {level_fresh+0.001} 230.1n {level_fresh+0.002} 235n {level_fresh+0.002}
+ 235.1n {level_fresh+0.003} 240n {level_fresh+0.003} 240.1n {level_fresh+0.004} 245n {level_fresh+0.004} 245.1n {level_fresh+0.005} 250n {level_fresh+0.005}
+ 250.1n {level_fresh+0.006} 255n {level_fresh+0.006} 255.1n {level_fresh+0.007} 260n {level_fresh+0.007} 260.1n {level_fresh+0.008} 265n {level_fresh+0.008}
+ 265.1n {level_fresh+0.009} 270n {level_fresh+0.009} 270.1n {level_fresh+0.010} 275n {level_fresh+0.010} 275.1n {level_fresh+0.011} 280n {level_fresh+0.011}
+ 280.1n {level_fresh+0.012} 285n {level_fresh+0.012} 285.1n {level_fresh+0.013} 290n {level_fresh+0.013} 290.1n {level_fresh+0.014} 295n {level_fresh+0.014}
+ 295.1n {level_fresh+0.015} 300n {level_fresh+0.015} 300.1n {level_fresh+0.016} 305n {level_fresh+0.016} 305.1n {level_fresh+0.017} 310n {level_fresh+0.017}
+ 310.1n {level_fresh+0.018} 315n {level_fresh+0.018} 315.1n {level_fresh+0.019} 320n {level_fresh+0.019} 320.1n {level_fresh+0.020} 325n {level_fresh+0.020}
+ 325.1n {level_fresh+0.021} 330n {level_fresh+0.021} 330.1n {level_fresh+0.022} 335n {level_fresh+0.022} 335.1n {level_fresh+0.023} 340n {level_fresh+0.023}
+ 340.1n {level_fresh+0.024} 345n {level_fresh+0.024} 345.1n {level_fresh+0.025} 350n {level_fresh+0.025} 350.1n {level_fresh+0.026} 355n {level_fresh+0.026}
+ 355.1n {level_fresh+0.027} 360n {level_fresh+0.027} 360.1n {level_fresh+0.028} 365n {level_fresh+0.028} 365.1n {level_fresh+0.029} 370n {level_fresh+0.029}
+ 370.1n {level_fresh+0.030} 375n {level_fresh+0.030} 375.1n {level_fresh+0.031} 380n {level_fresh+0.031} 380.1n {level_fresh+0.032} 385n {level_fresh+0.032}
+ 385.1n {level_fresh+0.033} 390n {level_fresh+0.033} 390.1n {level_fresh+0.034} 395n {level_fresh+0.034} 395.1n {level_fresh+0.035} 400n {level_fresh+0.035}
+ 400.1n {level_fresh+0.036} 405n {level_fresh+0.036} 405.1n {level_fresh+0.037} 410n {level_fresh+0.037} 410.1n {level_fresh+0.038} 415n {level_fresh+0.038}
+ 415.1n {level_fresh+0.039} 420n {level_fresh+0.039} 420.1n {level_fresh+0.040} 425n {level_fresh+0.040} 425.1n {level_vdd+0.100} 430n {level_vdd+0.100}
+ 430.1n {level_vdd-0.005} 435n {level_vdd-0.005} 435.1n {level_vdd+0.005} 440n {level_vdd+0.005} 440.1n {level_vdd-0.040} 445n {level_vdd-0.040}
+ 445.1n {level_vdd-0.039} 450n {level_vdd-0.039} 450.1n {level_vdd-0.038} 455n {level_vdd-0.038} 455.1n {level_vdd-0.037} 460n {level_vdd-0.037}
+ 460.1n {level_vdd-0.036} 465n {level_vdd-0.036} 465.1n {level_vdd-0.035} 470n {level_vdd-0.035} 470.1n {level_vdd-0.034} 475n {level_vdd-0.034}
+ 475.1n {level_vdd-0.033} 480n {level_vdd-0.033} 480.1n {level_vdd-0.032} 485n {level_vdd-0.032} 485.1n {level_vdd-0.031} 490n {level_vdd-0.031}
+ 490.1n {level_vdd-0.030} 495n {level_vdd-0.030} 495.1n {level_vdd-0.029} 500n {level_vdd-0.029} 500.1n {level_vdd-0.028} 505n {level_vdd-0.028}
+ 505.1n {level_vdd-0.027} 510n {level_vdd-0.027} 510.1n {level_vdd-0.026} 515n {level_vdd-0.026} 515.1n {level_vdd-0.025} 520n {level_vdd-0.025}
+ 520.1n {level_vdd-0.024} 525n {level_vdd-0.024} 525.1n {level_vdd-0.023} 530n {level_vdd-0.023} 530.1n {level_vdd-0.022} 535n {level_vdd-0.022}
+ 535.1n {level_vdd-0.021} 540n {level_vdd-0.021} 540.1n {level_vdd-0.020} 545n {level_vdd-0.020} 545.1n {level_vdd-0.019} 550n {level_vdd-0.019}
+ 550.1n {level_vdd-0.018} 555n {level_vdd-0.018} 555.1n {level_vdd-0.017} 560n {level_vdd-0.017} 560.1n {level_vdd-0.016} 565n {level_vdd-0.016}
+ 565.1n {level_vdd-0.015} 570n {level_vdd-0.015} 570.1n {level_vdd-0.014} 575n {level_vdd-0.014} 575.1n {level_vdd-0.013} 580n {level_vdd-0.013}
+ 580.1n {level_vdd-0.012} 585n {level_vdd-0.012} 585.1n {level_vdd-0.011} 590n {level_vdd-0.011} 590.1n {level_vdd-0.010} 595n {level_vdd-0.010}
+ 595.1n {level_vdd-0.009} 600n {level_vdd-0.009} 600.1n {level_vdd-0.008} 605n {level_vdd-0.008} 605.1n {level_vdd-0.007} 610n {level_vdd-0.007}
+ 610.1n {level_vdd-0.006} 615n {level_vdd-0.006} 615.1n {level_vdd-0.005} 620n {level_vdd-0.005} 620.1n {level_vdd-0.004} 625n {level_vdd-0.004}
+ 625.1n {level_vdd-0.003} 630n {level_vdd-0.003} 630.1n {level_vdd-0.002} 635n {level_vdd-0.002} 635.1n {level_vdd-0.001} 640n {level_vdd-0.001}
+ 640.1n {level_vdd+0.000} 645n {level_vdd+0.000} 645.1n {level_vdd+0.001} 650n {level_vdd+0.001} 650.1n {level_vdd+0.002} 655n {level_vdd+0.002}
+ 655.1n {level_vdd+0.003} 660n {level_vdd+0.003} 660.1n {level_vdd+0.004} 665n {level_vdd+0.004} 665.1n {level_vdd+0.005} 670n {level_vdd+0.005}
+ 670.1n {level_vdd+0.006} 675n {level_vdd+0.006} 675.1n {level_vdd+0.007} 680n {level_vdd+0.007} 680.1n {level_vdd+0.008} 685n {level_vdd+0.008}
+ 685.1n {level_vdd+0.009} 690n {level_vdd+0.009} 690.1n {level_vdd+0.010} 695n {level_vdd+0.010} 695.1n {level_vdd+0.011} 700n {level_vdd+0.011}
+ 700.1n {level_vdd+0.012} 705n {level_vdd+0.012} 705.1n {level_vdd+0.013} 710n {level_vdd+0.013} 710.1n {level_vdd+0.014} 715n {level_vdd+0.014}
+ 715.1n {level_vdd+0.015} 720n {level_vdd+0.015} 720.1n {level_vdd+0.016} 725n {level_vdd+0.016} 725.1n {level_vdd+0.017} 730n {level_vdd+0.017}
+ 730.1n {level_vdd+0.018} 735n {level_vdd+0.018} 735.1n {level_vdd+0.019} 740n {level_vdd+0.019} 740.1n {level_vdd+0.020} 745n {level_vdd+0.020}
+ 745.1n {level_vdd+0.021} 750n {level_vdd+0.021} 750.1n {level_vdd+0.022} 755n {level_vdd+0.022} 755.1n {level_vdd+0.023} 760n {level_vdd+0.023}
+ 760.1n {level_vdd+0.024} 765n {level_vdd+0.024} 765.1n {level_vdd+0.025} 770n {level_vdd+0.025} 770.1n {level_vdd+0.026} 775n {level_vdd+0.026}
+ 775.1n {level_vdd+0.027} 780n {level_vdd+0.027} 780.1n {level_vdd+0.028} 785n {level_vdd+0.028} 785.1n {level_vdd+0.029} 790n {level_vdd+0.029}
+ 790.1n {level_vdd+0.030} 795n {level_vdd+0.030} 795.1n {level_vdd+0.031} 800n {level_vdd+0.031} 800.1n {level_vdd+0.032} 805n {level_vdd+0.032}
+ 805.1n {level_vdd+0.033} 810n {level_vdd+0.033} 810.1n {level_vdd+0.034} 815n {level_vdd+0.034} 815.1n {level_vdd+0.035} 820n {level_vdd+0.035}
+ 820.1n {level_vdd+0.036} 825n {level_vdd+0.036} 825.1n {level_vdd+0.037} 830n {level_vdd+0.037} 830.1n {level_vdd+0.038} 835n {level_vdd+0.038}
+ 835.1n {level_vdd+0.039} 840n {level_vdd+0.039} 840.1n {level_vdd+0.040} 845n {level_vdd+0.040} 845.1n {level_low+0.100} 850n {level_low+0.100}
+ 850.1n {level_low-0.005} 855n {level_low-0.005} 855.1n {level_low+0.005} 860n {level_low+0.005} 860.1n {level_low-0.040} 865n {level_low-0.040}
+ 865.1n {level_low-0.039} 870n {level_low-0.039} 870.1n {level_low-0.038} 875n {level_low-0.038} 875.1n {level_low-0.037} 880n {level_low-0.037}
+ 880.1n {level_low-0.036} 885n {level_low-0.036} 885.1n {level_low-0.035} 890n {level_low-0.035} 890.1n {level_low-0.034} 895n {level_low-0.034}
+ 895.1n {level_low-0.033} 900n {level_low-0.033} 900.1n {level_low-0.032} 905n {level_low-0.032} 905.1n {level_low-0.031} 910n {level_low-0.031}
+ 910.1n {level_low-0.030} 915n {level_low-0.030} 915.1n {level_low-0.029} 920n {level_low-0.029} 920.1n {level_low-0.028} 925n {level_low-0.028}
+ 925.1n {level_low-0.027} 930n {level_low-0.027} 930.1n {level_low-0.026} 935n {level_low-0.026} 935.1n {level_low-0.025} 940n {level_low-0.025}
+ 940.1n {level_low-0.024} 945n {level_low-0.024} 945.1n {level_low-0.023} 950n {level_low-0.023} 950.1n {level_low-0.022} 955n {level_low-0.022}
+ 955.1n {level_low-0.021} 960n {level_low-0.021} 960.1n {level_low-0.020} 965n {level_low-0.020} 965.1n {level_low-0.019} 970n {level_low-0.019}
+ 970.1n {level_low-0.018} 975n {level_low-0.018} 975.1n {level_low-0.017} 980n {level_low-0.017} 980.1n {level_low-0.016} 985n {level_low-0.016}
+ 985.1n {level_low-0.015} 990n {level_low-0.015} 990.1n {level_low-0.014} 995n {level_low-0.014} 995.1n {level_low-0.013} 1000n {level_low-0.013}
+ 1000.1n {level_low-0.012} 1005n {level_low-0.012} 1005.1n {level_low-0.011} 1010n {level_low-0.011} 1010.1n {level_low-0.010} 1015n {level_low-0.010}
+ 1015.1n {level_low-0.009} 1020n {level_low-0.009} 1020.1n {level_low-0.008} 1025n {level_low-0.008} 1025.1n {level_low-0.007} 1030n {level_low-0.007}
+ 1030.1n {level_low-0.006} 1035n {level_low-0.006} 1035.1n {level_low-0.005} 1040n {level_low-0.005} 1040.1n {level_low-0.004} 1045n {level_low-0.004}
+ 1045.1n {level_low-0.003} 1050n {level_low-0.003} 1050.1n {level_low-0.002} 1055n {level_low-0.002} 1055.1n {level_low-0.001} 1060n {level_low-0.001}
+ 1060.1n {level_low+0.000} 1065n {level_low+0.000} 1065.1n {level_low+0.001} 1070n {level_low+0.001} 1070.1n {level_low+0.002} 1075n {level_low+0.002}
+ 1075.1n {level_low+0.003} 1080n {level_low+0.003} 1080.1n {level_low+0.004} 1085n {level_low+0.004} 1085.1n {level_low+0.005} 1090n {level_low+0.005}
+ 1090.1n {level_low+0.006} 1095n {level_low+0.006} 1095.1n {level_low+0.007} 1100n {level_low+0.007} 1100.1n {level_low+0.008} 1105n {level_low+0.008}
+ 1105.1n {level_low+0.009} 1110n {level_low+0.009} 1110.1n {level_low+0.010} 1115n {level_low+0.010} 1115.1n {level_low+0.011} 1120n {level_low+0.011}
+ 1120.1n {level_low+0.012} 1125n {level_low+0.012} 1125.1n {level_low+0.013} 1130n {level_low+0.013} 1130.1n {level_low+0.014} 1135n {level_low+0.014}
+ 1135.1n {level_low+0.015} 1140n {level_low+0.015} 1140.1n {level_low+0.016} 1145n {level_low+0.016} 1145.1n {level_low+0.017} 1150n {level_low+0.017}
+ 1150.1n {level_low+0.018} 1155n {level_low+0.018} 1155.1n {level_low+0.019} 1160n {level_low+0.019} 1160.1n {level_low+0.020} 1165n {level_low+0.020}
+ 1165.1n {level_low+0.021} 1170n {level_low+0.021} 1170.1n {level_low+0.022} 1175n {level_low+0.022} 1175.1n {level_low+0.023} 1180n {level_low+0.023}
+ 1180.1n {level_low+0.024} 1185n {level_low+0.024} 1185.1n {level_low+0.025} 1190n {level_low+0.025} 1190.1n {level_low+0.026} 1195n {level_low+0.026}
+ 1195.1n {level_low+0.027} 1200n {level_low+0.027} 1200.1n {level_low+0.028} 1205n {level_low+0.028} 1205.1n {level_low+0.029} 1210n {level_low+0.029}
+ 1210.1n {level_low+0.030} 1215n {level_low+0.030} 1215.1n {level_low+0.031} 1220n {level_low+0.031} 1220.1n {level_low+0.032} 1225n {level_low+0.032}
+ 1225.1n {level_low+0.033} 1230n {level_low+0.033} 1230.1n {level_low+0.034} 1235n {level_low+0.034} 1235.1n {level_low+0.035} 1240n {level_low+0.035}
+ 1240.1n {level_low+0.036} 1245n {level_low+0.036} 1245.1n {level_low+0.037} 1250n {level_low+0.037} 1250.1n {level_low+0.038} 1255n {level_low+0.038}
+ 1255.1n {level_low+0.039} 1260n {level_low+0.039} 1260.1n {level_low+0.040}
+ )
vref ref_s 0 pwl(
+ 0n {level_vdd} 5n {level_vdd} 5.1n {level_fresh} 425n {level_fresh} 425.1n {level_vdd} 845n {level_vdd}
+ 845.1n {level_low}
+ )

* The array leaves both lines floating from the end of the develop to the next precharge, so
* the drive is a conductance that falls to zero before isolation and returns after SAE.
vdrive drive 0 pwl(0 1 1.85n 1 2.05n 0 4.85n 0 4.95n 1 {period} 1) r=0
vmeter rbl_s rbl_m 0
brbl rbl_m rbl i=v(rbl_m,rbl)*v(drive)/1k
crbl rbl 0 {c_bitline-c_input}
bref ref_s ref i=v(ref_s,ref)*v(drive)/1k
cref ref 0 {c_half/8-c_input}

* share, isolation and enable from the macro's own timing, first decision in slot 1
vckn ckn_s 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 4.4n 0 4.5n {vdd} {period} {vdd}) td={period} r=0
rckn ckn_s ckn_a 1k
xckn ckn_a ckn vdd 0 clire_inv
vdone done_s 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0 4.45n 0 4.55n {vdd} {period} {vdd}) td={period} r=0
rdone done_s done_a 1k
xdone done_a done vdd 0 clire_inv
xtiming done ckn share share_n iso sae vdd 0 clire_sensegen
* the other fifteen amplifiers and the SAE wire of the macro
ciso iso 0 {15*c_iso_pin}
csae sae 0 {15*c_sae_pin+c_sae_wire}

xdut rbl ref iso sae q qb vdd 0 clire_sense

* next stages: dout driver on QB, logic input on Q, with local wire
xout qb dout vdd 0 clire_inv
xlogic q q_b vdd 0 clire_inv
cwq q 0 2f
cwqb qb 0 2f

* input capacitance from the charge of a 100 mV step up to vdd on RBL in slot 0, with ISO low.
* The load is largest at the top level.
.meas tran cap_v0 find v(rbl) at=0.9n
.meas tran cap_v1 find v(rbl) at=1.8n
.meas tran cap_charge integ i(vmeter) from=0.9n to=1.8n
.meas tran input_cap_ff param='1e15*(cap_charge/(cap_v1-cap_v0)-c_bitline+c_input)'

* A mismatch sample runs the fresh level alone, which is all that the latch offset row
* takes from it, and the post script reads the flag to know which levels ran. The run
* stops just after the last read, before the next slot's SAE would rise.
vsampled sampled 0 {MC_MM_SWITCH}
.param offset_stop={MC_MM_SWITCH > 0.5 ? 427e-9 : 1267e-9}
.tran 10p {offset_stop}

.control
set num_threads=1
save v(rbl) v(ref) v(iso) v(sae) v(q) v(qb) v(xdut.gp) v(xdut.gn) v(sampled) i(vmeter)
run
* analysis time and peak size, for the cost records
rusage
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(rbl) v(ref) v(iso) v(sae) v(q) v(qb) v(xdut.gp) v(xdut.gn) v(sampled)
quit
.endc
.end
