* slice of the macro: rows 0, 1 and 5 drawn as cells, the others standing in
* by their idle devices (build/spice, made by make from the array script)

.option klu bypass=1

.include ../build/spice/clire_slice.spice
.include ../spice/clire_decoder.spice
.include ../build/spice/clire_array_slice.spice
.include ../spice/clire_logic.spice

xdut CLK RST_N CE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM_FORCE TV0 TV1 TV2 TV3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY TC0 TC1 TC2 TC3 vdd 0 clire_slice

.include loads.inc
