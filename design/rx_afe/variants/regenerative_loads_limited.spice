.subckt rx_afe inp inn itrimp itrimn hyst_en out outb vdd vss

* WELL BIAS
* The analog pmos wells sit about 0.4 V below vdd. The forward bias lowers their threshold,
* which lifts the gain stage's speed at ss_cold, and leaks only nanoamperes at 125 C.
XRw1 vdd nw vss rppd w=0.5u l=30.5u ; 16 kohm, a third of the divider
XRw2 nw vss vss rppd w=0.5u l=61u ; 32 kohm, 25 uA in the divider at tt
XCw nw vdd cap_cmim w=5u l=5u ; 38 fF, holds the well against the stage's kicks

* BIAS AND TERMINATION
* The replica is one load inverter, so the coil's common mode sits at the load's trip point
* and every stage starts at the same current density.
XMbp vm vm vdd nw sg13_lv_pmos w=4u l=0.13u ng=1 ; copy of a load inverter
XMbn vm vm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; copy of a load inverter
XCb vm vss cap_cmim w=12u l=12u ; 220 fF, holds vm against the coil's common-mode kick
XRtp inp vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XRtn inn vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XCin inp inn cap_cmim w=6.6u l=6.6u ; 68 fF, with the input gates about 100 fF across the input

* GAIN STAGE
* Each input inverter drives a diode-connected inverter of half its size, so the gain is a
* ratio of like devices and the load sets the one dominant pole. The load nodes are the
* trim nodes.
XMgap itrimp inp vdd nw sg13_lv_pmos w=12u l=0.13u ng=3 ; input inverter, three load-size fingers
XMgan itrimp inp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; p to n 2 as in the replica
XMgbp itrimn inn vdd nw sg13_lv_pmos w=12u l=0.13u ng=3 ; same as the a side
XMgbn itrimn inn vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; same as the a side
XMlap itrimp itrimp vdd nw sg13_lv_pmos w=4u l=0.13u ng=1 ; diode load, a third of the input inverter
XMlan itrimp itrimp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; diode load, a third of the input inverter
XMlbp itrimn itrimn vdd nw sg13_lv_pmos w=4u l=0.13u ng=1 ; same as the a side
XMlbn itrimn itrimn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as the a side

* LEVEL SHIFT AND THRESHOLDS
* Compensated dividers lift each load node by about 0.12 V, flat in frequency. The high taps
* pass 0.827 of the signal and the low taps 0.773, so at rest a high tap sits below its low
* partner by 0.054 of (vdd - vm), a threshold that follows the stage's gain because both are
* set by the same devices. The positive detector compares the b side's high tap with the a
* side's low tap, the negative detector the other two.
XR2ha itrimp cc vss rppd w=0.5u l=9u ; 4.8 kohm
XR1ha cc vdd vdd rppd w=0.5u l=43.8u ; 22.9 kohm, high tap 0.827
XC2ha itrimp cc cap_cmim w=3.6u l=3.6u ; 20 fF, compensates the tap's own capacitance
XR2la itrimp cb vss rppd w=0.5u l=9u ; 4.8 kohm
XR1la cb vdd vdd rppd w=0.5u l=31.2u ; 16.4 kohm, low tap 0.773
XC2la itrimp cb cap_cmim w=3.6u l=3.6u ; 20 fF, compensates the tap's own capacitance
XR2hb itrimn ca vss rppd w=0.5u l=9u ; same as the a side
XR1hb ca vdd vdd rppd w=0.5u l=43.8u ; same as the a side
XC2hb itrimn ca cap_cmim w=3.6u l=3.6u ; same as the a side
XR2lb itrimn cd vss rppd w=0.5u l=9u ; same as the a side
XR1lb cd vdd vdd rppd w=0.5u l=31.2u ; same as the a side
XC2lb itrimn cd cap_cmim w=3.6u l=3.6u ; same as the a side

* With hysteresis off a resistor in parallel with each high tap's upper leg brings that tap to
* the low ratio, so each detector trips at its own balance. Both sides switch, so the stage
* currents stay equal.
XMha sha hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch at the supply end, full gate drive
XRha sha cc vdd rppd w=0.5u l=110u ; 57 kohm, 22.9 kohm becomes 16.4 kohm
XMhb shb hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same as the a side
XRhb shb ca vdd rppd w=0.5u l=110u ; same as the a side

* DETECTOR BIAS
XRdb vdd db vss rppd w=0.5u l=46u ; 24 kohm, about 30 uA at tt
XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; tail reference

* PULSE DETECTORS
* A tailed nmos pair for each sign with diode and cross-coupled pmos loads. The cross-coupled
* pair is 1.3 times the diode, so the loads regenerate once the pair's inputs cross and the
* detection completes within the pulse however small its overdrive. With hysteresis off an
* extra diode on each side brings the loop gain under one.
XMpa la ca pt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; input pair
XMpb lb cb pt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; input pair
XMpt pt db vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail, twice the reference
XMpda la la vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; diode load
XMpdb lb lb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; diode load
XMpxa la lb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ; cross-coupled load, 1.6 times the diode
XMpxb lb la vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ; cross-coupled load, 1.6 times the diode
XMpea la la pea vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; extra diode with hysteresis off
XMpeb lb lb peb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; extra diode with hysteresis off
XMpsa pea hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch at the supply end
XMpsb peb hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; switch at the supply end
XRlab la lb vss rppd w=0.5u l=47.8u ; limits the latched swing
XRmab ma mb vss rppd w=0.5u l=47.8u ; limits the latched swing
XMpo po la vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; on while the a side leads
XMpq pq lb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; copy of the b side's load
XMpqd pq pq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; turns the b copy round
XMpk po pq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; output high while the a side leads
XMna ma cc nt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMnb mb cd nt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMnt nt db vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; as the positive detector
XMnda ma ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMndb mb mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMnxa ma mb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ; as the positive detector
XMnxb mb ma vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ; as the positive detector
XMnea ma ma nea vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMneb mb mb neb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMnsa nea hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMnsb neb hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMno no ma vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMnq nq mb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMnqd nq nq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive detector
XMnk no nq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive detector

* RESTORING STAGES
XMp1p p1 po vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; inverted positive detection
XMp1n p1 po vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; inverted positive detection
XMn1p n1 no vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMn1n n1 no vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive side
XMp2p detp p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives one gate of the set nand
XMp2n detp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one gate of the set nand
XMn2p detn n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMn2n detn n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side

* BLANKING
* An accepted detection of one sign discharges an RC node, which recovers through an rppd
* once the detection ends. The other sign stays blanked until the node passes the trip of a
* plain inverter, about half the supply, so the time is 0.7 RC and follows the passives only.
XMsa sa setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted set, active high
XMsan sa setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted set, active high
XMra ra resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted reset, active high
XMran ra resetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted reset, active high
XMbsn rs sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the RC node within the detection
XRbs vdd rs vss rppd w=0.5u l=38u ; 20 kohm recovery
XCbs rs vss cap_cmim w=3.8u l=3.8u ; 22 fF, 0.7 RC about 310 ps
XMbrn rr ra vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XRbr vdd rr vss rppd w=0.5u l=38u ; as the set side
XCbr rr vss cap_cmim w=3.8u l=3.8u ; as the set side
XMkn1p blkn rs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; trip near half the supply
XMkn1n blkn rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; trip near half the supply
XMkn2p bs blkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; open for a reset unless blanked
XMkn2n bs blkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; open for a reset unless blanked
XMkp1p blkp rr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side
XMkp1n blkp rr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the set side
XMkp2p br blkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side
XMkp2n br blkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the set side

* RESET SOURCE
* With hysteresis off the reset is taken as the complement of the positive detection,
* so the latch follows the sign of the input with no dead band between the detectors.
XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMxnn detn hyst_en re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxpn p1 hb re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the inverted positive detection
XMxpp p1 hyst_en re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the inverted positive detection

* GATED SET AND RESET
XMs1 setb detp sg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand, detection
XMs2 sg br vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand, open unless a reset blanks it
XMs3 setb detp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand pull-up
XMs4 setb br vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand pull-up
XMr1 resetb re rg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XMr2 rg bs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; open unless a set blanks it
XMr3 resetb re vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side
XMr4 resetb bs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side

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
