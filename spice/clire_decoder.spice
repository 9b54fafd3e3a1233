* clire_decoder: two 2-to-4 predecoders and a NAND3 driver per wordline

.subckt clire_decoder ROW0 ROW1 ROW2 ROW3 WEN REN TWEN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ TWWL TWL KILL VDD VSS

* address complements
xn0 ROW0 ROW0_N VDD VSS clire_inv
xn1 ROW1 ROW1_N VDD VSS clire_inv
xn2 ROW2 ROW2_N VDD VSS clire_inv
xn3 ROW3 ROW3_N VDD VSS clire_inv

* low predecoder, rows r with r mod 4 = j
xpa0 ROW0_N ROW1_N PA0_N VDD VSS clire_nand2
xpa1 ROW0 ROW1_N PA1_N VDD VSS clire_nand2
xpa2 ROW0_N ROW1 PA2_N VDD VSS clire_nand2
xpa3 ROW0 ROW1 PA3_N VDD VSS clire_nand2
xba0 PA0_N PA0 VDD VSS clire_inv4
xba1 PA1_N PA1 VDD VSS clire_inv4
xba2 PA2_N PA2 VDD VSS clire_inv4
xba3 PA3_N PA3 VDD VSS clire_inv4

* high predecoder, rows r with r div 4 = j
xpb0 ROW2_N ROW3_N PB0_N VDD VSS clire_nand2
xpb1 ROW2 ROW3_N PB1_N VDD VSS clire_nand2
xpb2 ROW2_N ROW3 PB2_N VDD VSS clire_nand2
xpb3 ROW2 ROW3 PB3_N VDD VSS clire_nand2
xbb0 PB0_N PB0 VDD VSS clire_inv4
xbb1 PB1_N PB1 VDD VSS clire_inv4
xbb2 PB2_N PB2 VDD VSS clire_inv4
xbb3 PB3_N PB3 VDD VSS clire_inv4

* write wordlines
xw0 PA0 PB0 WEN WWL0 VDD VSS clire_wwldrv
xw1 PA1 PB0 WEN WWL1 VDD VSS clire_wwldrv
xw2 PA2 PB0 WEN WWL2 VDD VSS clire_wwldrv
xw3 PA3 PB0 WEN WWL3 VDD VSS clire_wwldrv
xw4 PA0 PB1 WEN WWL4 VDD VSS clire_wwldrv
xw5 PA1 PB1 WEN WWL5 VDD VSS clire_wwldrv
xw6 PA2 PB1 WEN WWL6 VDD VSS clire_wwldrv
xw7 PA3 PB1 WEN WWL7 VDD VSS clire_wwldrv
xw8 PA0 PB2 WEN WWL8 VDD VSS clire_wwldrv
xw9 PA1 PB2 WEN WWL9 VDD VSS clire_wwldrv
xw10 PA2 PB2 WEN WWL10 VDD VSS clire_wwldrv
xw11 PA3 PB2 WEN WWL11 VDD VSS clire_wwldrv
xw12 PA0 PB3 WEN WWL12 VDD VSS clire_wwldrv
xw13 PA1 PB3 WEN WWL13 VDD VSS clire_wwldrv
xw14 PA2 PB3 WEN WWL14 VDD VSS clire_wwldrv
xw15 PA3 PB3 WEN WWL15 VDD VSS clire_wwldrv

* read wordlines
xr0 PA0 PB0 REN RWL0 VDD VSS clire_wldrv
xr1 PA1 PB0 REN RWL1 VDD VSS clire_wldrv
xr2 PA2 PB0 REN RWL2 VDD VSS clire_wldrv
xr3 PA3 PB0 REN RWL3 VDD VSS clire_wldrv
xr4 PA0 PB1 REN RWL4 VDD VSS clire_wldrv
xr5 PA1 PB1 REN RWL5 VDD VSS clire_wldrv
xr6 PA2 PB1 REN RWL6 VDD VSS clire_wldrv
xr7 PA3 PB1 REN RWL7 VDD VSS clire_wldrv
xr8 PA0 PB2 REN RWL8 VDD VSS clire_wldrv
xr9 PA1 PB2 REN RWL9 VDD VSS clire_wldrv
xr10 PA2 PB2 REN RWL10 VDD VSS clire_wldrv
xr11 PA3 PB2 REN RWL11 VDD VSS clire_wldrv
xr12 PA0 PB3 REN RWL12 VDD VSS clire_wldrv
xr13 PA1 PB3 REN RWL13 VDD VSS clire_wldrv
xr14 PA2 PB3 REN RWL14 VDD VSS clire_wldrv
xr15 PA3 PB3 REN RWL15 VDD VSS clire_wldrv

* timing column copies, so TWWL and TWL move with a row's wordlines
xtw VDD VDD TWEN TWWL VDD VSS clire_wwldrv
xtr VDD VDD REN TWL VDD VSS clire_wldrv

* read wordline kill: KILL pulls every read wordline down as soon as the timing
* column trips, so the develop does not run on through the wordline drivers' path.
* 2 um outpulls the driver's 2 um pfet until REN falls
xkill0 RWL0 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill1 RWL1 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill2 RWL2 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill3 RWL3 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill4 RWL4 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill5 RWL5 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill6 RWL6 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill7 RWL7 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill8 RWL8 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill9 RWL9 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill10 RWL10 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill11 RWL11 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill12 RWL12 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill13 RWL13 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill14 RWL14 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkill15 RWL15 KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
xkillt TWL KILL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1

.ends clire_decoder
