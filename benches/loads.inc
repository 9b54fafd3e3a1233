* supply and pin loads of the macro benches

vsupply vdd 0 {vdd}

* output pins each drive a 10 fF load
cout0 DOUT0 0 10f
cout1 DOUT1 0 10f
cout2 DOUT2 0 10f
cout3 DOUT3 0 10f
cout4 DOUT4 0 10f
cout5 DOUT5 0 10f
cout6 DOUT6 0 10f
cout7 DOUT7 0 10f
cout8 DOUT8 0 10f
cout9 DOUT9 0 10f
cout10 DOUT10 0 10f
cout11 DOUT11 0 10f
cout12 DOUT12 0 10f
cout13 DOUT13 0 10f
cout14 DOUT14 0 10f
cout15 DOUT15 0 10f
cready READY 0 10f
ctc0 TC0 0 10f
ctc1 TC1 0 10f
ctc2 TC2 0 10f
ctc3 TC3 0 10f
