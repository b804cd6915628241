Vsup vdd 0 PWL(0 0 1n {vdd})
Vhyst hyst 0 PWL(0 0 1n {vdd})
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Rcp inp src 1.5
Rcn src inn 1.5
Xafe inp inn itrimp itrimn hyst out outb vdd 0 rx_afe
Xdac c5 c4 c3 c2 c1 c0 itrimp itrimn vdd 0 rx_trim_dac
.option rshunt=1e12
.tran 10p 100n 0 50p uic
.control
run
meas tran rail_20n find v(xafe.vr) at=20n
meas tran rail_100n find v(xafe.vr) at=100n
meas tran gate_20n find v(xafe.hg) at=20n
meas tran gate_100n find v(xafe.hg) at=100n
meas tran gate_swing pp v(xafe.hg) from=80n to=100n
meas tran error_100n find v(xafe.s1) at=100n
.endc
