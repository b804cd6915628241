.subckt rx_afe inp inn itrimp itrimn hyst_en out outb vdd vss

* RAIL AND WELLS
* The header feeds the gain stages' rail, and the gain servo below sets its gate. At ss_cold
* the servo opens the header fully and the stages take what the supply gives, so they are
* sized for that corner.
XMh vr hg vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30 ; drops under 50 mV at ss_cold
XCvr vr vss cap_cmim w=20u l=20u ; 600 fF rail decoupling
XRw1 vdd vw vss rppd w=0.5u l=40u ; well bias at two thirds of vdd
XRw2 vw vss vss rppd w=0.5u l=80u ; forward-biases the rail pmos wells at ss_cold

* GAIN SERVO
* A half-size copy of the first stage sees a step of vdd/30 across its pair and must answer
* with a fixed fraction of vdd, so its gain, and the first stage's, is a ratio of rppd
* resistors. The servo adjusts the rail current until the two differences agree.
XRgqa vm ga vss rppd w=0.5u l=1.8u ; 1 kohm
XRhqa ga vdd vss rppd w=0.5u l=55u ; 29 kohm, step vdd/30
XRhqb vss gb vss rppd w=0.5u l=55u ; 29 kohm
XRgqb gb vm vss rppd w=0.5u l=1.8u ; 1 kohm
XMqap oa ga vr vw sg13_lv_pmos w=8u l=0.13u ng=2 ; half a first-stage inverter
XMqan oa ga vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half a first-stage inverter
XMqbp ob gb vr vw sg13_lv_pmos w=8u l=0.13u ng=2 ; half a first-stage inverter
XMqbn ob gb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half a first-stage inverter
XRqa oa vm vss rppd w=0.5u l=4.3u ; twice R1
XRqb ob vm vss rppd w=0.5u l=4.3u ; twice R1
XRda oa vdd vss rppd w=0.5u l=57.6u ; the detector dividers' load, doubled for the half-size copy
XRdb ob vdd vss rppd w=0.5u l=57.6u ; the detector dividers' load, doubled
XRgra vm ra vss rppd w=0.5u l=2.7u ; 1.5 kohm
XRhra ra vdd vss rppd w=0.5u l=54u ; 28 kohm, target gain 1.5 with the loads
XRhrb vss rb vss rppd w=0.5u l=54u ; 28 kohm
XRgrb rb vm vss rppd w=0.5u l=2.7u ; 1.5 kohm
XRsa ob s1 vss rppd w=0.5u l=38u ; 20 kohm, sums ob and rb
XRsb rb s1 vss rppd w=0.5u l=38u ; 20 kohm
XRsc oa s2 vss rppd w=0.5u l=38u ; 20 kohm, sums oa and ra
XRsd ra s2 vss rppd w=0.5u l=38u ; 20 kohm
XMea ed s2 vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ; error pair, long for gain and matching
XMeb ex s1 vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ; error pair
XMec ed ed vss vss sg13_lv_nmos w=2u l=4u ng=1 ; mirror diode
XMed ex ed vss vss sg13_lv_nmos w=2u l=4u ng=1 ; mirror output
XMef hg ex vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; second stage, the diode's W/L, short for a fast servo
XMeg hg vm vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ; load, the pair's W/L
XCc ex hg cap_cmim w=5u l=5u ; 40 fF Miller compensation

* COMMON-MODE REPLICA
XMvp vm vm vr vw sg13_lv_pmos w=8u l=0.13u ng=2 ; half a first-stage inverter
XMvn vm vm vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; half a first-stage inverter
XCvm vm vss cap_cmim w=12u l=12u ; 220 fF, holds vm against the coil's common-mode kick

* TERMINATION
XRtp inp vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XRtn inn vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XCin inp inn cap_cmim w=6u l=6u ; 55 fF, with the gates about 100 fF across the input

* FIRST STAGE
* A transconductance inverter into an rppd load to vm on each side. The gain is gm1 R1 with
* gm1 set by the gain servo, and the trim current goes in at the outputs.
XM1ap xa inp vr vw sg13_lv_pmos w=16u l=0.13u ng=4 ; gm1 about 1.3 mS, reachable at ss_cold
XM1an xa inp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; p to n 2 as in the replica
XM1bp xb inn vr vw sg13_lv_pmos w=16u l=0.13u ng=4 ; same as the a side
XM1bn xb inn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; same as the a side
XR1a xa vm vss rppd w=1u l=4.3u ; 1.15 kohm, pole about 50 ps with the node's 45 fF, shortened by the divider's zero
XR1b xb vm vss rppd w=1u l=4.3u ; 1.15 kohm
XTa itrimp xa vss rppd w=2u l=0.5u ; 100 ohm, trim injection
XTb itrimn xb vss rppd w=2u l=0.5u ; 100 ohm, trim injection

* LEVEL SHIFT AND THRESHOLDS
* Each detector gate hangs from a first-stage output through Rg, bypassed by Cg, and from
* vdd through Rk1 and Rk2. The divider lifts the gates to about 0.8 V for the nmos pairs and
* keeps 0.6 of the DC, while Cg passes the pulse nearly whole, so the pulse gain is close to
* the DC gain. Each pair has one gate pulled up and one down through Rv at the Rk midpoint,
* so it sees a fixed fraction of the supply across it. The pull switches open with hyst_en
* low, so both detectors then trip at zero.
XMhb hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; hyst_en inverted
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; hyst_en inverted
XRgpa xb ca vss rppd w=0.5u l=11.4u ; Rg, 6 kohm
XCgpa xb ca cap_cmim w=6u l=6u ; 55 fF, passes the pulse
XRkpa ca mpa vss rppd w=0.5u l=11.4u ; Rk1, 6 kohm
XRjpa mpa vdd vss rppd w=0.5u l=5.6u ; Rk2, 3 kohm
XRvpa mpa hpa vss rppd w=0.5u l=170u ; Rv, 88 kohm, 18 mV at the input at tt
XMwpa hpa hyst_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch, under 1% of Rv
XRgpb xa cb vss rppd w=0.5u l=11.4u ; Rg
XCgpb xa cb cap_cmim w=6u l=6u ; 55 fF
XRkpb cb mpb vss rppd w=0.5u l=11.4u ; Rk1
XRjpb mpb vdd vss rppd w=0.5u l=5.6u ; Rk2
XRvpb mpb hpb vss rppd w=0.5u l=170u ; Rv
XMwpb hpb hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch, under 1% of Rv
XRgna xa cn vss rppd w=0.5u l=11.4u ; Rg
XCgna xa cn cap_cmim w=6u l=6u ; 55 fF
XRkna cn mna vss rppd w=0.5u l=11.4u ; Rk1
XRjna mna vdd vss rppd w=0.5u l=5.6u ; Rk2
XRvna mna hna vss rppd w=0.5u l=170u ; Rv
XMwna hna hyst_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch
XRgnb xb dn vss rppd w=0.5u l=11.4u ; Rg
XCgnb xb dn cap_cmim w=6u l=6u ; 55 fF
XRknb dn mnb vss rppd w=0.5u l=11.4u ; Rk1
XRjnb mnb vdd vss rppd w=0.5u l=5.6u ; Rk2
XRvnb mnb hnb vss rppd w=0.5u l=170u ; Rv
XMwnb hnb hb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch

* DETECTOR BIAS
XNtb tb tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; bias branch of the detector tails
XRtb vdd tb vss rppd w=0.5u l=27u ; 14 kohm, about 45 uA, each tail copies it

* POSITIVE DETECTOR
* Three resistor-loaded nmos pairs, each degenerated by Rs and bypassed by Cs so that its DC
* gain stays near its pulse gain, then a pair into a pmos mirror. The divider lifts the gates
* to about 0.8 V, so the tails keep their headroom at every corner. The stage behind the
* mirror copies the mirror pmos against half the tail current, so it switches exactly where
* the pair balances, and the threshold is the pulls' alone.
XN1pa p1a ca ps1a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; pair, pulls p1a down as ca rises
XN1pb p1b cb ps1b vss sg13_lv_nmos w=2u l=0.13u ng=1 ; pair
XN1pta ps1a tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail of one side
XN1ptb ps1b tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail of the other side
XRs1p ps1a ps1b vss rppd w=0.5u l=3.7u ; degeneration, DC gain near the pulse gain
XCs1p ps1a ps1b cap_cmim w=6u l=6u ; bypass, zero near the first pole
XR1pa vdd p1a vss rppd w=0.5u l=11.4u ; load
XR1pb vdd p1b vss rppd w=0.5u l=11.4u ; load
XN2pa p2a p1b ps2a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; second pair, same as the first
XN2pb p2b p1a ps2b vss sg13_lv_nmos w=2u l=0.13u ng=1 ; second pair
XN2pta ps2a tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail of one side
XN2ptb ps2b tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail of the other side
XRs2p ps2a ps2b vss rppd w=0.5u l=3.7u ; degeneration, DC gain near the pulse gain
XCs2p ps2a ps2b cap_cmim w=6u l=6u ; bypass, zero near the first pole
XR2pa vdd p2a vss rppd w=0.5u l=11.4u ; load
XR2pb vdd p2b vss rppd w=0.5u l=11.4u ; load
XN6pa p4a p2b ps4a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; third pair, same as the first
XN6pb p4b p2a ps4b vss sg13_lv_nmos w=2u l=0.13u ng=1 ; third pair
XN6pta ps4a tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail of one side
XN6ptb ps4b tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; tail of the other side
XRs6p ps4a ps4b vss rppd w=0.5u l=3.7u ; degeneration
XCs6p ps4a ps4b cap_cmim w=6u l=6u ; bypass
XR6pa vdd p4a vss rppd w=0.5u l=11.4u ; load
XR6pb vdd p4b vss rppd w=0.5u l=11.4u ; load
XN3pa mp p4b ps3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; comparator pair, diode side
XN3pb op p4a ps3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; comparator pair, output side
XN3pt ps3 tb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; tail
XP3pd mp mp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror diode
XP3pm op mp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror output
XM4pp fpb op vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; copy of the mirror pmos, balanced exactly where the pair is
XM4pn fpb tb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; sinks half the comparator tail
XM5pp gp fpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restoring inverter
XM5pn gp fpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restoring inverter
XM6pp hp gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; more gain, so no operating point leaves the detection half way
XM6pn hp gp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; more gain
XM7pp detp hp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; drives set, reset source and timer
XM7pn detp hp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives set, reset source and timer

* NEGATIVE DETECTOR
XN1na n1a cn ns1a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN1nb n1b dn ns1b vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN1nta ns1a tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as the positive detector
XN1ntb ns1b tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as the positive detector
XRs1n ns1a ns1b vss rppd w=0.5u l=3.7u ; as the positive detector
XCs1n ns1a ns1b cap_cmim w=6u l=6u ; as the positive detector
XR1na vdd n1a vss rppd w=0.5u l=11.4u ; as the positive detector
XR1nb vdd n1b vss rppd w=0.5u l=11.4u ; as the positive detector
XN2na n2a n1b ns2a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN2nb n2b n1a ns2b vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN2nta ns2a tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as the positive detector
XN2ntb ns2b tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as the positive detector
XRs2n ns2a ns2b vss rppd w=0.5u l=3.7u ; as the positive detector
XCs2n ns2a ns2b cap_cmim w=6u l=6u ; as the positive detector
XR2na vdd n2a vss rppd w=0.5u l=11.4u ; as the positive detector
XR2nb vdd n2b vss rppd w=0.5u l=11.4u ; as the positive detector
XN6na n4a n2b ns4a vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN6nb n4b n2a ns4b vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN6nta ns4a tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as the positive detector
XN6ntb ns4b tb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as the positive detector
XRs6n ns4a ns4b vss rppd w=0.5u l=3.7u ; as the positive detector
XCs6n ns4a ns4b cap_cmim w=6u l=6u ; as the positive detector
XR6na vdd n4a vss rppd w=0.5u l=11.4u ; as the positive detector
XR6nb vdd n4b vss rppd w=0.5u l=11.4u ; as the positive detector
XN3na mn n4b ns3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN3nb on n4a ns3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XN3nt ns3 tb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; as the positive detector
XP3nd mn mn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XP3nm on mn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XM4np fnb on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the positive detector
XM4nn fnb tb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ; as the positive detector
XM5np gn fnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive detector
XM5nn gn fnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive detector
XM6np hn gn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive detector
XM6nn hn gn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive detector
XM7np detn hn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the positive detector
XM7nn detn hn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector

* BLANKING TIMERS
* A detection empties its timer capacitor, which then charges through rppd; the other sign
* stays blanked until the timer crosses an inverter's trip near half the supply. The
* discharge is open while hyst_en is low, so trim never sees blanking.
XMtpd tp detp tps vss sg13_lv_nmos w=4u l=0.13u ng=1 ; empties the timer within a detection, lets go sharply
XMtpe tps hyst_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; timer off for trim
XRtp2 vdd tp vss rppd w=0.5u l=12.2u ; 6.4 kohm
XCtp tp vss cap_cmim w=5.5u l=5.5u ; 45 fF, with 6.4 kohm and the trip about 335 ps at tt
XMbnp blkn tp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; trip near half the supply, wide for a sharp edge
XMbnn blkn tp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; trip near half the supply
XMtnd tn detn tns vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as the positive timer
XMtne tns hyst_en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as the positive timer
XRtn2 vdd tn vss rppd w=0.5u l=12.2u ; as the positive timer
XCtn tn vss cap_cmim w=5.5u l=5.5u ; as the positive timer
XMbpp blkp tn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the positive timer
XMbpn blkp tn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive timer
XMopp opnp blkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; set open while not blanked
XMopn opnp blkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set open while not blanked
XMonp opnn blkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset open while not blanked
XMonn opnn blkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; reset open while not blanked

* RESET SOURCE
* With hysteresis off the reset is the complement of the positive detection, so the latch
* follows the positive detector alone.
XMdbp detpb detp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; positive detection inverted
XMdbn detpb detp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; positive detection inverted
XMxnn detn hyst_en re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxpn detpb hb re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the inverted positive detection
XMxpp detpb hyst_en re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the inverted positive detection

* GATED SET AND RESET
XMs1n setb detp sg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand
XMs2n sg opnp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand
XMs1p setb detp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand
XMs2p setb opnp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand
XMr1n resetb re rg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand
XMr2n rg opnn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand
XMr1p resetb re vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand
XMr2p resetb opnn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand

* NRZ LATCH
XMq1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; set pull-up
XMq2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; hold pull-up
XMq3 q setb qs vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stack of two, doubled
XMq4 qs qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stack of two, doubled
XMqb1 qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset pull-up
XMqb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; hold pull-up
XMqb3 qb resetb qr vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stack of two, doubled
XMqb4 qr q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stack of two, doubled

* OUTPUTS
XMop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the delay cell input
XMon out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the delay cell input
XMobp outb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same load as out
XMobn outb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same load as out

.ends rx_afe
