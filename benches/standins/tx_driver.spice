.subckt tx_driver d en coilp coiln vdd vss

* BRIDGE
* 10 ohm is half the cell's loop through one pmos and one nmos at tt. The capacitor at each
* side sets the edge, and 1.4 pF brings the received lobe to the cell's at tt.
Bp sp vss V = v(vdd, vss) * (v(en, vss) > 0.5 * v(vdd, vss)) * (0.5 + 0.5 * tanh(30 * (v(d, vss) - 0.5 * v(vdd, vss))))
Bn sn vss V = v(vdd, vss) * (v(en, vss) > 0.5 * v(vdd, vss)) * (0.5 - 0.5 * tanh(30 * (v(d, vss) - 0.5 * v(vdd, vss))))
Rbp sp sidep 10
Rbn sn siden 10
Csp sidep vss 1.4p
Csn siden vss 1.4p

* SERIES CAPACITORS AND RESISTORS
* As in the cell, a capacitor at each coil end keeps the coil's common mode at vss.
Cp sidep mid 4p
Cn siden midn 4p
Rp mid coilp 31.4
Rn midn coiln 31.4
Rb coiln vss 20k
.ends tx_driver
