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
* Each sign has four nmos pairs in cascade, each pair with a tail per side and its sources tied
* by an rppd bypassed by a cap_cmim. The rppd holds each stage's DC gain near one, so the rest
* offset below the threshold does not grow, and the cap_cmim lifts the gain to about two over
* the lobe. A pair into a 1:1 mirror compares the last stage's outputs. Four stages give about
* 13 over the lobe against one at DC, which also lifts the trailing lobe and the stages' own
* recovery; the blanking must catch them (see the blanking stacks).
XMp1a p1m ca p1s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers as route A's pair, the tap dividers are compensated for this gate
XMp1b p1n cb p1r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers as route A's pair, the tap dividers are compensated for this gate
XMp1t p1s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA at tt, its own tail so the rppd alone sets the degeneration
XMp1u p1r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA at tt, its own tail so the rppd alone sets the degeneration
XRp1s p1s p1r vss rppd w=0.5u l=11.5u ; 6 kohm, gm times half of it near 1.7, DC gain near one
XCp1s p1s p1r cap_cmim w=8u l=8u ; 97 fF, zero near 580 ps so the degeneration is gone over the lobe
XRp1m vdd p1m vss rppd w=0.5u l=9.4u ; 5 kohm, gm times load near 2.8 with a pole near 25 ps
XRp1n vdd p1n vss rppd w=0.5u l=9.4u ; 5 kohm, gm times load near 2.8 with a pole near 25 ps
XMp2a p2m p1n p2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first stage
XMp2b p2n p1m p2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first stage
XMp2t p2s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the first stage
XMp2u p2r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the first stage
XRp2s p2s p2r vss rppd w=0.5u l=11.5u ; as the first stage
XCp2s p2s p2r cap_cmim w=8u l=8u ; as the first stage
XRp2m vdd p2m vss rppd w=0.5u l=9.4u ; as the first stage
XRp2n vdd p2n vss rppd w=0.5u l=9.4u ; as the first stage
XMp3a p3m p2n p3s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first stage
XMp3b p3n p2m p3r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first stage
XMp3t p3s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the first stage
XMp3u p3r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the first stage
XRp3s p3s p3r vss rppd w=0.5u l=11.5u ; as the first stage
XCp3s p3s p3r cap_cmim w=8u l=8u ; as the first stage
XRp3m vdd p3m vss rppd w=0.5u l=9.4u ; as the first stage
XRp3n vdd p3n vss rppd w=0.5u l=9.4u ; as the first stage
XMp4a p4m p3n p4s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first stage
XMp4b p4n p3m p4r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first stage
XMp4t p4s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the first stage
XMp4u p4r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the first stage
XRp4s p4s p4r vss rppd w=0.5u l=11.5u ; as the first stage
XCp4s p4s p4r cap_cmim w=8u l=8u ; as the first stage
XRp4m vdd p4m vss rppd w=0.5u l=9.4u ; as the first stage
XRp4n vdd p4n vss rppd w=0.5u l=9.4u ; as the first stage
XMpa pd p4n pt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comparator pair, small to keep the last stage's pole fast
XMpb po p4m pt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comparator pair, small to keep the last stage's pole fast
XMpt pt db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; about 95 uA at tt, four times the reference
XMpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; mirror diode
XMpm po pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; mirror output, 1:1
XMn1a n1m cc n1s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn1b n1n cd n1r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn1t n1s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XMn1u n1r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XRn1s n1s n1r vss rppd w=0.5u l=11.5u ; as the positive detector
XCn1s n1s n1r cap_cmim w=8u l=8u ; as the positive detector
XRn1m vdd n1m vss rppd w=0.5u l=9.4u ; as the positive detector
XRn1n vdd n1n vss rppd w=0.5u l=9.4u ; as the positive detector
XMn2a n2m n1n n2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn2b n2n n1m n2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn2t n2s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XMn2u n2r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XRn2s n2s n2r vss rppd w=0.5u l=11.5u ; as the positive detector
XCn2s n2s n2r cap_cmim w=8u l=8u ; as the positive detector
XRn2m vdd n2m vss rppd w=0.5u l=9.4u ; as the positive detector
XRn2n vdd n2n vss rppd w=0.5u l=9.4u ; as the positive detector
XMn3a n3m n2n n3s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn3b n3n n2m n3r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn3t n3s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XMn3u n3r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XRn3s n3s n3r vss rppd w=0.5u l=11.5u ; as the positive detector
XCn3s n3s n3r cap_cmim w=8u l=8u ; as the positive detector
XRn3m vdd n3m vss rppd w=0.5u l=9.4u ; as the positive detector
XRn3n vdd n3n vss rppd w=0.5u l=9.4u ; as the positive detector
XMn4a n4m n3n n4s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn4b n4n n3m n4r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMn4t n4s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XMn4u n4r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; as the positive detector
XRn4s n4s n4r vss rppd w=0.5u l=11.5u ; as the positive detector
XCn4s n4s n4r cap_cmim w=8u l=8u ; as the positive detector
XRn4m vdd n4m vss rppd w=0.5u l=9.4u ; as the positive detector
XRn4n vdd n4n vss rppd w=0.5u l=9.4u ; as the positive detector
XMna nd n4n nt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMnb no n4m nt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive detector
XMnt nt db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; as the positive detector
XMnd nd nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as the positive detector
XMnm no nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; as the positive detector

* TRIP REPLICAS AND COMPARATOR LOADS
* Each mirror output is loaded by an rppd to its own copy of the first restoring inverter, so
* it sits at that inverter's trip at the pair's balance. The copies carry no cap and only their
* own load's current, which is zero at the balance, so the threshold does not move with the
* other sign's rest level.
XMvp vt vt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; two fingers of the first restoring inverter, so the same trip
XMvn vt vt vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers of the first restoring inverter, so the same trip
XMwp wt wt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; as the positive side
XMwn wt wt vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive side
XRlp po vt vss rppd w=0.5u l=18.8u ; 10 kohm, DC gain about two from the last stage
XRln no wt vss rppd w=0.5u l=18.8u ; as the positive side

* RESTORING STAGES
XMt1p q1 po vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; first inverter, n to p of one for a fast fall
XMt1n q1 po vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; first inverter, n to p of one for a fast fall
XMt2p q2 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; strong pmos, trips early on a partial fall of q1
XMt2n q2 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak nmos, trips early on a partial fall of q1
XMr1p p1 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restores to a rail, also the reset source's input
XMr1n p1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores to a rail, also the reset source's input
XMr2p detp p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the set nand and the blanking stack
XMr2n detp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the set nand and the blanking stack
XMu1p m1 no vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMu1n m1 no vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side
XMu2p m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMu2n m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the positive side
XMq1p n1 m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMq1n n1 m2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive side
XMq2p detn n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMq2n detn n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side

* BLANKING
* A detection of one sign that the other sign's blanking lets through discharges an RC node
* through a stack on the nand's own condition, two gates sooner than from the accepted set,
* and the node recovers through an rppd once the detection ends. The negative side takes
* detn, not the reset source, so the stack gate does not load re. The other sign stays blanked until the node passes the trip of an
* inverter with a strong pmos, which sits a pmos threshold below vdd. That trip is a lower
* share of the supply at the slow corners, where the rppd and cap_cmim are largest, so it
* takes back part of their spread.
XMbsn rs detp bsx vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the RC node while the set is let through
XMbsm bsx br vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked, so a blanked detection does not restart the blanking
XRbs vdd rs vss rppd w=0.5u l=24.75u ; 13 kohm recovery
XCbs rs vss cap_cmim w=2u l=2u ; 6 fF, with the inverter gate and the rppd 235 to 345 ps to the trip
XMbrn rr detn brx vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XMbrm brx bs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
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
XMxnn detn hyst_en re vss sg13_lv_nmos w=2u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the negative detection
XMxpn p1 hb re vss sg13_lv_nmos w=2u l=0.13u ng=1 ; passes the inverted positive detection
XMxpp p1 hyst_en re vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the inverted positive detection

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
