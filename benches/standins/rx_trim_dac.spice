.subckt rx_trim_dac code5 code4 code3 code2 code1 code0 itrimp itrimn hyst_en vdd vss
Rp itrimp vss 1g
Rn itrimn vss 1g
.ends rx_trim_dac
