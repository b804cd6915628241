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
XCin inp inn cap_cmim w=6.6u l=6.6u ; 68 fF, with the input gates 81 to 91 fF across the input

* GAIN STAGE
* Each input inverter drives a diode-connected inverter of a third of its size, so the gain is a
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
XR1ha cc mha vdd rppd w=0.5u l=30.8u ; 16.2 kohm, the low tap's leg less the switch
XR1ma mha vdd vdd rppd w=0.5u l=12.75u ; 6.7 kohm, with the leg above a high tap of 0.827
XC2ha itrimp cc cap_cmim w=5.8u l=5.8u ; 51 fF, matches the high tap with its upper leg
XR2la itrimp cb vss rppd w=0.5u l=9u ; 4.8 kohm
XR1la cb vdd vdd rppd w=0.5u l=31.2u ; 16.4 kohm, low tap 0.773
XC2la itrimp cb cap_cmim w=4.3u l=4.3u ; 28 fF, matches the low tap with its upper leg
XR2hb itrimn ca vss rppd w=0.5u l=9u ; same as the a side
XR1hb ca mhb vdd rppd w=0.5u l=30.8u ; same as the a side
XR1mb mhb vdd vdd rppd w=0.5u l=12.75u ; same as the a side
XC2hb itrimn ca cap_cmim w=5.8u l=5.8u ; same as the a side
XR2lb itrimn cd vss rppd w=0.5u l=9u ; same as the a side
XR1lb cd vdd vdd rppd w=0.5u l=31.2u ; same as the a side
XC2lb itrimn cd cap_cmim w=4.3u l=4.3u ; same as the a side

* With hysteresis off a switch at the supply end shorts the top of each high tap's upper leg,
* which brings that tap to the low ratio, so each detector trips at its own balance. The
* switch sits away from the taps, so it adds no capacitance there. Both sides switch, so the
* stage currents stay equal.
XMha mha hyst_en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; about 200 ohm, taken off the leg below
XMhb mhb hyst_en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; same as the a side

* DETECTOR BIAS
XRdb vdd db vss rppd w=0.5u l=46u ; 24 kohm, about 30 uA at tt
XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; tail reference

* PULSE DETECTORS
* A tailed pair for each sign into a 1:1 mirror. The mirror output drives an inverter with
* a feedback resistor, which holds that node at the inverter's trip whatever the pair's
* imbalance, so a detection has no deep rest state to leave. The pair's balance is the
* threshold, and the next inverter trips where the first one sits.
XMpa pd ca pt vss sg13_lv_nmos w=4u l=0.13u ng=2 ; comparator pair
XMpb po cb pt vss sg13_lv_nmos w=4u l=0.13u ng=2 ; comparator pair
XMpt pt db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, four times the reference
XMpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; mirror diode
XMpm po pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; mirror output, 1:1
XMna nd cc nt vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive detector
XMnb no cd nt vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive detector
XMnt nt db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; as the positive detector
XMnd nd nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as the positive detector
XMnm no nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as the positive detector

* RESTORING STAGES
XMt1p p1 po vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; feedback inverter, p to n 2 as in the replica
XMt1n p1 po vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; feedback inverter, p to n 2 as in the replica
XRt1 po p1 vss rppd w=0.5u l=15u ; 8 kohm, about 0.1 V of rest margin at p1
XMt2p p2 p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same trip as the feedback inverter
XMt2n p2 p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same trip as the feedback inverter
XMt3p p3 p2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; restores to a rail
XMt3n p3 p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; restores to a rail
XMt4p detp p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one gate of the set nand
XMt4n detp p3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one gate of the set nand
XMu1p n1 no vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMu1n n1 no vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side
XRu1 no n1 vss rppd w=0.5u l=15u ; as the positive side
XMu2p n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMu2n n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side
XMu3p n3 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMu3n n3 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side
XMu4p detn n3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMu4n detn n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive side

* BLANKING
* An accepted detection of one sign discharges an RC node, which recovers through an rppd
* once the detection ends. The other sign stays blanked until the node passes the trip of an
* inverter with a strong pmos, which sits a pmos threshold below vdd. That trip is a lower
* share of the supply at the slow corners, where the rppd and cap_cmim are largest, so it
* takes back part of their spread.
XMsa sa setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted set, active high
XMsan sa setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted set, active high
XMra ra resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted reset, active high
XMran ra resetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted reset, active high
XMbsn rs sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the RC node within the detection
XRbs vdd rs vss rppd w=0.5u l=24.75u ; 13 kohm recovery
XCbs rs vss cap_cmim w=2u l=2u ; 6 fF, with the inverter gate and the rppd about 340 ps to the trip at tt
XMbrn rr ra vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XRbr vdd rr vss rppd w=0.5u l=24.75u ; as the set side
XCbr rr vss cap_cmim w=2u l=2u ; as the set side
XMkn1p blkn rs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; strong, trip a pmos threshold below vdd
XMkn1n blkn rs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak, trip a pmos threshold below vdd
XMkn2p bs blkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; open for a reset unless blanked
XMkn2n bs blkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; open for a reset unless blanked
XMkp1p blkp rr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the set side
XMkp1n blkp rr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the set side
XMkp2p br blkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side
XMkp2n br blkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the set side

* RESET SOURCE
* With hysteresis off the reset is taken as the complement of the positive detection,
* so the latch follows the sign of the input with no dead band between the detectors.
XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMxnn detn hyst_en re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxpn p3 hb re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the inverted positive detection
XMxpp p3 hyst_en re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the inverted positive detection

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
