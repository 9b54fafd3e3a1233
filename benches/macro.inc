* macro under test with its pin loads, shared by the macro benches

* KLU solves the whole macro about a quarter faster than the default solver,
* but not the small cell bench, which stays on the default. Bypass skips the
* idle devices of the array and decoder, which saves 15 to 30 per cent and moved
* no figure by more than a millivolt or a bit (compared in the design failures).
.option klu bypass=1

.include ../spice/clire.spice
.include ../spice/clire_decoder.spice
.include ../spice/clire_array.spice
.include ../spice/clire_logic.spice

xdut CLK RST_N CE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ TRIM_FORCE TV0 TV1 TV2 TV3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ READY TC0 TC1 TC2 TC3 vdd 0 clire

.include loads.inc
