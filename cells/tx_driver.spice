.subckt tx_driver d en coilp coiln vdd vss

* DATA SPLIT AND ENABLE
XMI0P db d vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ; drives one nand input, fanout 1.4
XMI0N db d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; p to n 2.5 for equal rise and fall
XMTP dp vss d vdd sg13_lv_pmos w=5u l=0.13u ng=1 ; always on, delay matched to the inverter
XMTN dp vdd d vss sg13_lv_nmos w=2u l=0.13u ng=1 ; always on, same as the inverter nmos
XMAP1 gp1 dp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; rise set to match the series fall, legs within 11 ps
XMAP2 gp1 en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; same as the data input
XMAN1 gp1 dp ap vss sg13_lv_nmos w=4u l=0.13u ng=1 ; two in series, fanout 2.2 into the next stage
XMAN2 ap en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; series with the data input
XMBP1 gn1 db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; matches the p-leg nand
XMBP2 gn1 en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ; matches the p-leg nand
XMBN1 gn1 db bn vss sg13_lv_nmos w=4u l=0.13u ng=1 ; matches the p-leg nand
XMBN2 bn en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; matches the p-leg nand

* P-LEG PREDRIVER
XMP2P gp2 gp1 vdd vdd sg13_lv_pmos w=15.6u l=0.13u ng=2 ; fanout 3.5 into the last stage
XMP2N gp2 gp1 vss vss sg13_lv_nmos w=6.2u l=0.13u ng=1 ; p to n 2.5 for equal rise and fall
XMP3P gp3 gp2 vdd vdd sg13_lv_pmos w=52.4u l=0.13u ng=5 ; fanout 3.4 into the bridge, 46 ps bridge edge at ss_hot
XMP3N gp3 gp2 vss vss sg13_lv_nmos w=21u l=0.13u ng=2 ; p to n 2.5 for equal rise and fall

* N-LEG PREDRIVER
XMN2P gn2 gn1 vdd vdd sg13_lv_pmos w=15.6u l=0.13u ng=2 ; same as the p leg
XMN2N gn2 gn1 vss vss sg13_lv_nmos w=6.2u l=0.13u ng=1 ; same as the p leg
XMN3P gn3 gn2 vdd vdd sg13_lv_pmos w=52.4u l=0.13u ng=5 ; same as the p leg
XMN3N gn3 gn2 vss vss sg13_lv_nmos w=21u l=0.13u ng=2 ; same as the p leg

* H-BRIDGE
XMHPP sidep gp3 vdd vdd sg13_lv_pmos w=163u l=0.13u ng=16 ; 12.9 ohm on at tt, 19.9 ohm with the nmos against 20 allowed
XMHPN sidep gp3 vss vss sg13_lv_nmos w=88.5u l=0.13u ng=10 ; 7.0 ohm on at tt, p to n 1.84 for least gate charge per ohm
XMHNP siden gn3 vdd vdd sg13_lv_pmos w=163u l=0.13u ng=16 ; same as the p leg
XMHNN siden gn3 vss vss sg13_lv_nmos w=88.5u l=0.13u ng=10 ; same as the p leg

* SERIES CAPACITORS AND RESISTORS
* The 2 pF series capacitor is split into 4 pF on each coil end, so that the coil's common mode
* stays at vss while the bridge flips. A single capacitor left the coil and its 226 fF to
* substrate swinging with siden, which cost 0.18 pJ a transition.
* The coil ends swing about 0.9 V either side of vss (ff_cold), so no junction may sit on them.
* The rppd segments are at the minimum length, so the contact heads carry a third of their
* resistance. The heads neither follow the sheet corner nor rise with temperature, which keeps
* the loop within 20 percent of typical at ss_hot, where the bridge is up by 55 percent.
XCP mid sidep cap_cmim w=51.6u l=51.6u ; 4.0 pF, bottom plate on the driven side
XCN midn siden cap_cmim w=51.6u l=51.6u ; 4.0 pF, 2.0 pF in series with the p side
XRP1 mid rp vss rppd w=12.7u l=0.5u ; 15.7 ohm, 1.8 mA/um at the 23 mA peak of ff_cold
XRP2 rp coilp vss rppd w=12.7u l=0.5u ; 15.7 ohm, loop 88 ohm with the bridge
XRN1 midn rn vss rppd w=12.7u l=0.5u ; half the series resistance on each coil end
XRN2 rn coiln vss rppd w=12.7u l=0.5u ; same as the p side
XRB coiln vss vss rppd w=0.5u l=40u ; about 20 kohm, holds the coil at vss, 160 ns with 8 pF

* WIRES
Cwgp3 gp3 vss 15f ; estimated wire
Cwgn3 gn3 vss 15f ; estimated wire
Cwsp sidep vss 15f ; estimated wire
Cwsn siden vss 15f ; estimated wire
Cwcp coilp vss 20f ; estimated wire to the coil
Cwcn coiln vss 20f ; estimated wire to the coil
.ends tx_driver
