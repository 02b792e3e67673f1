* Stand-in for the offset search: an amplifier with a known input offset and a 6-bit trim
* os5 subtracts the magnitude os4..os0 (LSB lsb) from the offset, as the offset DAC does.
.param vdd=1.8 offset=0 lsb=2m
Vos5 os5 0 DC 0
Vos4 os4 0 DC 0
Vos3 os3 0 DC 0
Vos2 os2 0 DC 0
Vos1 os1 0 DC 0
Vos0 os0 0 DC 0
Bin in 0 V = offset + (v(os5) > vdd/2 ? -lsb : lsb) * ((v(os4) > vdd/2 ? 16 : 0)
+ + (v(os3) > vdd/2 ? 8 : 0) + (v(os2) > vdd/2 ? 4 : 0) + (v(os1) > vdd/2 ? 2 : 0) + (v(os0) > vdd/2 ? 1 : 0))
Blo lo_p 0 V = 0.2 * tanh(31 * v(in) / 0.2)
Vlon lo_n 0 DC 0
Rin in 0 1meg
Rlo lo_p 0 1meg

* gain latch and hold reset as the search reads them
Vglow g_low 0 DC 0
Vhrst hold_rst 0 DC 0
