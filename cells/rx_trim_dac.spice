.subckt rx_trim_dac code5 code4 code3 code2 code1 code0 itrimp itrimn hyst_en vdd vss

* REPLICA BIAS
* A half-size copy of the front end's first inverter sits at its own trip point. A pmos
* of 0.35u length at that gate voltage gives a current that follows the first stage's
* transconductance within 10% over the corners. A 0.13u device would follow the
* inverter's own current, whose ratio to the transconductance halves at ss_cold, and a
* long one gains on the transconductance at the cold corners.
XMrp bias bias vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; half the first inverter, same finger width
XMrn bias bias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the first inverter, same finger width
XCr bias vss cap_cmim w=5u l=5u ; 38 fF, keeps switching kicks off the bias
XMc nb bias vdd vdd sg13_lv_pmos w=3.6u l=0.35u ng=1 ; 21 uA at tt, the length sets the tracking
XMd nb nb vss vss sg13_lv_nmos w=12u l=2.6u ng=10 ; ten nmos units, so one unit is 2.1 uA at tt
XMm pb nb vss vss sg13_lv_nmos w=12u l=2.6u ng=10 ; copies the bias to the pmos side
XMpd pb pb vdd vdd sg13_lv_pmos w=36u l=1.3u ng=10 ; ten pmos units

* BINARY UNITS
* Every code sinks its current from one trim input and sources the same into the other.
* With the mismatch of a fast corner a later stage on one side can sit near a rail, where
* a current on that side alone no longer reaches the latch. The other side then still
* carries the correction. One unit on each side gives a step of 2.5 mV at tt. The long
* channels keep the unit mismatch low, and every unit stays in saturation at full scale.
XMu0 u0 nb vss vss sg13_lv_nmos w=1.2u l=2.6u ng=1 ; one unit
XMu1 u1 nb vss vss sg13_lv_nmos w=2.4u l=2.6u ng=2 ; two units
XMu2 u2 nb vss vss sg13_lv_nmos w=4.8u l=2.6u ng=4 ; four units
XMu3 u3 nb vss vss sg13_lv_nmos w=9.6u l=2.6u ng=8 ; eight units
XMu4 u4 nb vss vss sg13_lv_nmos w=19.2u l=2.6u ng=16 ; sixteen units
XMv0 v0 pb vdd vdd sg13_lv_pmos w=3.6u l=1.3u ng=1 ; one unit
XMv1 v1 pb vdd vdd sg13_lv_pmos w=7.2u l=1.3u ng=2 ; two units
XMv2 v2 pb vdd vdd sg13_lv_pmos w=14.4u l=1.3u ng=4 ; four units
XMv3 v3 pb vdd vdd sg13_lv_pmos w=28.8u l=1.3u ng=8 ; eight units
XMv4 v4 pb vdd vdd sg13_lv_pmos w=57.6u l=1.3u ng=16 ; sixteen units

* BIT SWITCHES
* Two fingers put the drain on the shared diffusion, which halves the capacitance of the
* sum nodes. A sum node loads a first-stage output through its steering switch.
XMw0 nsum code0 u0 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ; smallest fingers
XMw1 nsum code1 u1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ; scaled with its bit
XMw2 nsum code2 u2 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 ; scaled with its bit
XMw3 nsum code3 u3 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; scaled with its bit
XMw4 nsum code4 u4 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ; under 50 mV drop at full scale
XMx0 psum codeb0 v0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 ; smallest fingers
XMx1 psum codeb1 v1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 ; scaled with its bit
XMx2 psum codeb2 v2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 ; scaled with its bit
XMx3 psum codeb3 v3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; scaled with its bit
XMx4 psum codeb4 v4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; under 80 mV drop at full scale
XMi0p codeb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMi0n codeb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMi1p codeb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMi1n codeb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMi2p codeb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMi2n codeb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMi3p codeb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMi3n codeb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMi4p codeb4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMi4n codeb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small

* SIGN
* Code5 high sinks from itrimn and sources into itrimp, which lowers the output of a
* receiver whose offset held it high. The steering switches are as small as the units'
* headroom at ff_hot allows, because each trim input carries them. The DAC then loads
* each first-stage output with 10 to 13 fF.
XMsi signb code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMsin signb code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMsn itrimn code5 nsum vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; 0.2 V drop at full scale
XMsp itrimp signb nsum vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ; 0.2 V drop at full scale
XMtn itrimn code5 psum vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ; 0.2 V drop at full scale
XMtp itrimp signb psum vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 ; 0.2 V drop at full scale
Cw_nsum nsum vss 3f ; estimated wire
Cw_psum psum vss 3f ; estimated wire

* SEARCH HALF STEP
* hyst_en, the one port beyond the architecture's list, is low exactly while offset_cal
* searches. Half a unit on each side then flows against the sign bit. The search keeps a
* bit while the latch holds its sign, so it now keeps one up to half a step past the trip
* point and ends on the nearest code. In operation the half units are off, and so are the
* switches that touch the trim inputs, which then carry only their drains.
* Two units in series make the nmos half, because a narrow device gives 0.44 of a unit
* at ss_cold. The pmos half is a unit of half the width, which gives 0.52 to 0.53 and
* makes up the stack's 0.45 to 0.50, so the pair is within 0.48 to 0.51 at every corner.
XMhn1 hn nb hm vss sg13_lv_nmos w=1.2u l=2.6u ng=1 ; a unit, upper of the stack
XMhn2 hm nb vss vss sg13_lv_nmos w=1.2u l=2.6u ng=1 ; a unit, lower of the stack
XMhp hp pb vdd vdd sg13_lv_pmos w=1.8u l=1.3u ng=1 ; half the unit's width
XMhip search hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMhin search hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMhnp hnp code5 hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; against the sign, smallest
XMhnn hnn signb hn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; against the sign, smallest
XMhpn hpn signb hp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; against the sign, smallest
XMhpp hpp code5 hp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; against the sign, smallest
XMenp itrimp search hnp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; search only, smallest
XMenn itrimn search hnn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; search only, smallest
XMepn itrimn hyst_en hpn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; search only, smallest
XMepp itrimp hyst_en hpp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; search only, smallest
.ends rx_trim_dac
