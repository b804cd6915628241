.subckt rx_trim_dac code5 code4 code3 code2 code1 code0 itrimp itrimn vdd vss

* BIAS
* The front end's first-stage transconductance is held by its gain servo, so the unit current
* is set by an rppd resistor from vdd into a diode of four units rather than by a replica of
* the inverter, whose current spreads fifteen times over the corners. The input-referred step
* then moves only with vdd less one gate voltage.
XRb vdd bias vss rppd w=0.5u l=96u ; 50 kohm, about 13 uA into the diode at tt
XMrn bias bias vss vss sg13_lv_nmos w=1.2u l=1.3u ng=4 ; four units, so a unit carries a quarter
XCr bias vss cap_cmim w=5u l=5u ; 38 fF, keeps switching kicks off the bias

* BINARY SINKS
* One unit is 0.3u by 1.3u, about 3.3 uA at tt, a step of about 2.5 mV against the first
* stage's 1.35 mS. The long channel keeps narrow-width effects and mismatch out of the unit.
* Bit k has 2^k units as fingers.
XMu0 u0 bias vss vss sg13_lv_nmos w=0.3u l=1.3u ng=1 ; one unit
XMu1 u1 bias vss vss sg13_lv_nmos w=0.6u l=1.3u ng=2 ; two units
XMu2 u2 bias vss vss sg13_lv_nmos w=1.2u l=1.3u ng=4 ; four units
XMu3 u3 bias vss vss sg13_lv_nmos w=2.4u l=1.3u ng=8 ; eight units
XMu4 u4 bias vss vss sg13_lv_nmos w=4.8u l=1.3u ng=16 ; sixteen units
XMw0 sum code0 u0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; switch, small drop at one unit
XMw1 sum code1 u1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; switch, scaled with its bit
XMw2 sum code2 u2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; switch, scaled with its bit
XMw3 sum code3 u3 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; switch, scaled with its bit
XMw4 sum code4 u4 vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ; switch, scaled with its bit

* SIGN
* Code5 high pulls the sum from the complement side, which lowers the output of a
* receiver whose offset held it high.
XMsi signb code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMsin signb code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMsn itrimn code5 sum vss sg13_lv_nmos w=5u l=0.13u ng=2 ; steering, under 20 mV drop at full scale
XMsp itrimp signb sum vss sg13_lv_nmos w=5u l=0.13u ng=2 ; steering, under 20 mV drop at full scale
Cw_sum sum vss 3f ; estimated wire
.ends rx_trim_dac
