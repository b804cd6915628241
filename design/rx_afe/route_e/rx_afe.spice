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
XRdb vdd db vss rppd w=0.5u l=22.7u ; 12 kohm, about 55 uA at tt
XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; tail reference
XMkr kb db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; one unit into the keeper reference
XMkd kb kb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ; keeper reference

* PREAMPLIFIERS
* A flat pair on the taps, then a pair whose sources are tied by an rppd bypassed by
* cap_cmim. The second pair has the headroom for saturated tails, so its degeneration holds
* the rest offset near a gain of 0.7 while the lobe gets about two. Its peaking returns each
* lobe as a short excursion of the other sign about 100 ps later, which the blanking covers.
XMp1a p1m ca p1t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; route A's first pair, the taps are compensated for it
XMp1b p1n cb p1t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; route A's first pair, the taps are compensated for it
XMp1t p1t db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, four units
XRp1m vdd p1m vss rppd w=0.5u l=5.55u ; 3 kohm, pole near 25 ps
XRp1n vdd p1n vss rppd w=0.5u l=5.55u ; 3 kohm, pole near 25 ps
XMp2a p2m p1n p2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; peaking pair
XMp2b p2n p1m p2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; peaking pair
XMp2t p2s db vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail per side, two units
XMp2u p2r db vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail per side, two units
XRp2s p2s p2r vss rppd w=0.5u l=11.34u ; 6 kohm, DC gain near 0.7
XCp2s p2s p2r cap_cmim w=5.13u l=5.13u ; 40 fF, zero near 240 ps
XRp2m vdd p2m vss rppd w=0.5u l=5.55u ; 3 kohm
XRp2n vdd p2n vss rppd w=0.5u l=5.55u ; 3 kohm
XMp3a p3m p2n p3t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; flat pair, lifts the swing for the capture pair
XMp3b p3n p2m p3t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; flat pair, lifts the swing for the capture pair
XMp3t p3t db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, four units
XRp3m vdd p3m vss rppd w=0.5u l=5.55u ; 3 kohm
XRp3n vdd p3n vss rppd w=0.5u l=5.55u ; 3 kohm
XMn1a n1m cc n1t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive sign
XMn1b n1n cd n1t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive sign
XMn1t n1t db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; as the positive sign
XRn1m vdd n1m vss rppd w=0.5u l=5.55u ; as the positive sign
XRn1n vdd n1n vss rppd w=0.5u l=5.55u ; as the positive sign
XMn2a n2m n1n n2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive sign
XMn2b n2n n1m n2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive sign
XMn2t n2s db vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; as the positive sign
XMn2u n2r db vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; as the positive sign
XRn2s n2s n2r vss rppd w=0.5u l=11.34u ; as the positive sign
XCn2s n2s n2r cap_cmim w=5.13u l=5.13u ; as the positive sign
XRn2m vdd n2m vss rppd w=0.5u l=5.55u ; as the positive sign
XRn2n vdd n2n vss rppd w=0.5u l=5.55u ; as the positive sign
XMn3a n3m n2n n3t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive sign
XMn3b n3n n2m n3t vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the positive sign
XMn3t n3t db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; as the positive sign
XRn3m vdd n3m vss rppd w=0.5u l=5.55u ; as the positive sign
XRn3n vdd n3n vss rppd w=0.5u l=5.55u ; as the positive sign

* CAPTURE LATCHES
* The capture pair's current is compared with a keeper of about half its tail at a diode,
* which holds the capture node low in impedance while the keeper wins. A mirror of twice the
* diode holds the latch node low against a pmos on the capture node, so the latch node rises
* once the pair takes about the keeper's current. Its own inverter and a pmos then hold it high
* until the clear. The trip is set by that pmos against the nmos mirror, so it moves with the
* corner (about 19 to 58 mV below the last pair's balance).
XMca xp p3n ct vss sg13_lv_nmos w=4u l=0.13u ng=2 ; capture pair, twice the preamplifier's width
XMcb xq p3m ct vss sg13_lv_nmos w=4u l=0.13u ng=2 ; capture pair
XMct ct db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, four units
XMck xp kb vdd vdd sg13_lv_pmos w=3.6u l=0.26u ng=2 ; keeper, 1.8 units, half the tail as the tail runs at its lower drain voltage
XMcd xp xp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; takes the keeper's excess
XMcq xq xq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; diode from vdd, near the capture node's voltage
XMcm zp xp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; mirror of the excess, 2:1
XMcu zp xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; pull-up, turns on as the capture node falls
XMci p1 zp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; latch inverter, trips low
XMcj p1 zp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; latch inverter, trips low
XMcf cf p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds a detection
XMcg zp clrp cf vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; lets go while clearing
XMcc zp clrp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clears on the accepted set and while either sign is blanked
XMco detp p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the set nand
XMcn detp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the set nand
XMda xn n3n dt vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive sign
XMdb2 xr n3m dt vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive sign
XMdt dt db vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; as the positive sign
XMdk xn kb vdd vdd sg13_lv_pmos w=3.6u l=0.26u ng=2 ; as the positive sign
XMdd xn xn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive sign
XMdq xr xr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive sign
XMdm zn xn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive sign
XMdu zn xn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive sign
XMdi n1 zn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive sign
XMdj n1 zn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as the positive sign
XMdf df n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive sign
XMdg zn clrm df vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive sign
XMdc zn clrm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive sign
XMdo detn n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive sign
XMdn detn n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive sign

* CLEAR
* Each capture latch is cleared by its own accepted detection, so the detection lasts a few
* gates, and stays cleared while either sign is blanked.
XMl1 clp sa cl1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; nor of the accepted set and both blankings
XMl2 cl1 blkp cl2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; nor of the accepted set and both blankings
XMl3 cl2 blkn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; nor of the accepted set and both blankings
XMl4 clp sa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nor of the accepted set and both blankings
XMl5 clp blkp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nor of the accepted set and both blankings
XMl6 clp blkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; nor of the accepted set and both blankings
XMl7 clrp clp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clear of the positive latch, active high
XMl8 clrp clp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clear of the positive latch, active high
XMm1 cln ra cm1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as the positive sign, with the accepted reset
XMm2 cm1 blkp cm2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as the positive sign
XMm3 cm2 blkn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; as the positive sign
XMm4 cln ra vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the positive sign
XMm5 cln blkp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the positive sign
XMm6 cln blkn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the positive sign
XMm7 clrm cln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clear of the negative latch, active high
XMm8 clrm cln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; clear of the negative latch, active high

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
