* rx_lane: one receive chain, used for data and for clock
.subckt rx_lane inp inn hyst_en t5 t4 t3 t2 t1 t0 d5 d4 d3 d2 d1 d0 nrz out outb vdd vss
xafe inp inn itrimp itrimn hyst_en nrz nrzb vdd vss rx_afe
xtrim t5 t4 t3 t2 t1 t0 itrimp itrimn hyst_en vdd vss rx_trim_dac
xdelay nrz d5 d4 d3 d2 d1 d0 out outb vdd vss rx_delay
Cw_nrz nrz vss 5f ; latch to delay cell, about 30 um
Cw_nrzb nrzb vss 2f ; unused complement, short stub
Cw_itrimp itrimp vss 2f ; trim DAC to front end
Cw_itrimn itrimn vss 2f ; trim DAC to front end
.ends rx_lane
