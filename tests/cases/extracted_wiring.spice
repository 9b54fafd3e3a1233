* extracted netlist shape as written by ext2spice, for the wiring sum
.subckt clire_array RBL0 R0BL VSS
X0 RBL0 RWL0 a_1# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
C0 RBL0 R0BL 0.5f
C1 RBL0 VSS 2.25f
C2 R0BL VSS 1.5e-15
.ends
