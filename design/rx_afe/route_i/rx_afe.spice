.subckt rx_afe inp inn itrimp itrimn hyst_en out outb vdd vss

* WELL BIAS
* The analog pmos wells sit a diode pmos's source-gate voltage below the rail, so the forward
* bias is largest at the slow cold corner and smallest where the well junctions leak.
XMwd nw nw va va sg13_lv_pmos w=4u l=0.13u ng=1 ; wide and starved, near its threshold
XRwd nw vss vss rppd w=0.5u l=285.9u ; 150 kohm, about 4 uA
XCw nw va cap_cmim w=5u l=5u ; 38 fF, holds the well against the stage's kicks

* SUPPLY RAIL
* The gain stage, its replica and the wells hang from a rail behind a wide pmos header that
* mirrors an rppd reference. At tt and the fast corners the header limits the stage's current,
* which holds the chain to its budget and slows it towards ss_cold. At ss_cold the reference is
* smallest but the stage wants far less, so the header sits near triode and drops about 40 mV.
XMhr hg hg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; reference diode, one header finger
XRhr hg vss vss rppd w=0.5u l=118.2u ; 62 kohm, about 11 uA at tt
XMh va hg vdd vdd sg13_lv_pmos w=124u l=0.13u ng=31 ; 62 diodes, about 0.5 mA at tt
XCa va vss cap_cmim w=20u l=20u ; 0.6 pF, rail held over a lobe

* BIAS AND TERMINATION
* The replica is half a load inverter on the rail, so the coil's common mode sits at the
* load's trip point and every stage starts at the same current density.
XMbp vm vm va nw sg13_lv_pmos w=2u l=0.13u ng=1 ; half a load inverter
XMbn vm vm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; half a load inverter
XCb vm vss cap_cmim w=12u l=12u ; 220 fF, holds vm against the coil's common-mode kick
XRtp inp vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XRtn inn vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XCin inp inn cap_cmim w=5.6u l=5.6u ; 49 fF, with the wider input gates as route A's input

* GAIN STAGE
* Each input inverter drives a diode-connected inverter of a third of its size, so the gain is a
* ratio of like devices and the load sets the one dominant pole. Twice route A's widths: at
* ss_cold the taps and the trim node are a fixed load that the wider stage drives faster.
XMgap itrimp inp va nw sg13_lv_pmos w=24u l=0.13u ng=6 ; input inverter, three load-size fingers
XMgan itrimp inp vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; p to n 2 as in the replica
XMgbp itrimn inn va nw sg13_lv_pmos w=24u l=0.13u ng=6 ; same as the a side
XMgbn itrimn inn vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; same as the a side
XMlap itrimp itrimp va nw sg13_lv_pmos w=8u l=0.13u ng=2 ; diode load, a third of the input inverter
XMlan itrimp itrimp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; diode load, a third of the input inverter
XMlbp itrimn itrimn va nw sg13_lv_pmos w=8u l=0.13u ng=2 ; same as the a side
XMlbn itrimn itrimn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same as the a side

* LEVEL SHIFT AND THRESHOLDS
* Each load node reaches its two taps through a cap_cmim, which passes about 0.8 of the lobe,
* while an rppd divider to vdd sets the tap's level near 0.95 V and passes 0.32 at DC. The taps
* therefore peak the lobe about 2.5 times over the DC path, with a zero near 330 ps. At DC the
* high taps lift less than the low taps, so at rest a high tap sits below its low partner, a
* threshold set by the resistor ratio. The positive detector compares the b side's high tap
* with the a side's low tap, the negative detector the other two.
XR2ha itrimp cc vss rppd w=0.5u l=38.2u ; 20.4 kohm, lower leg
XR1ha cc mha vss rppd w=0.5u l=1.6u ; upper leg less the switch
XR1ma mha vdd vss rppd w=0.5u l=17.4u ; 9.3 kohm
XC2ha itrimp cc cap_cmim w=3.3u l=3.3u ; 16 fF, passes the lobe
XC1ha cc vss cap_cmim w=1.2u l=1.2u ; 2 fF, with the pair's gate the tap's own load
XR2la itrimp cb vss rppd w=0.5u l=38.2u ; 20.4 kohm, lower leg
XR1la cb vdd vss rppd w=0.5u l=17.4u ; 9.3 kohm, low tap
XC2la itrimp cb cap_cmim w=3.3u l=3.3u ; as the high tap
XC1la cb vss cap_cmim w=1.2u l=1.2u ; as the high tap
XR2hb itrimn ca vss rppd w=0.5u l=38.2u ; same as the a side
XR1hb ca mhb vss rppd w=0.5u l=1.6u ; same as the a side
XR1mb mhb vdd vss rppd w=0.5u l=17.4u ; same as the a side
XC2hb itrimn ca cap_cmim w=3.3u l=3.3u ; same as the a side
XC1hb ca vss cap_cmim w=1.2u l=1.2u ; same as the a side
XR2lb itrimn cd vss rppd w=0.5u l=38.2u ; same as the a side
XR1lb cd vdd vss rppd w=0.5u l=17.4u ; same as the a side
XC2lb itrimn cd cap_cmim w=3.3u l=3.3u ; same as the a side
XC1lb cd vss cap_cmim w=1.2u l=1.2u ; same as the a side

* With hysteresis off a switch shorts the extra piece of each high tap's upper leg, which brings
* that tap to the low ratio, so each detector trips at its own balance.
XMha mha hyst_en cc vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; shorts the extra leg
XMhb mhb hyst_en ca vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same as the a side

* DETECTOR BIAS
XRdb vdd db vss rppd w=0.5u l=9.5u ; 5 kohm, about 100 uA
XMdb db db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; tail reference

* PULSE DETECTORS
* Three resistor-loaded nmos pairs for each sign, at 0.9 to 1 V where their tails stay
* saturated at every corner, and a pair into a pmos mirror that turns the last pair's swing
* into logic. The pairs sit at the balance by symmetry, so the threshold stays in the taps.
XMp1a p1m ca p1t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; first pair
XMp1b p1n cb p1t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; first pair
XMp1t p1t db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; tail, one reference
XRp1m vdd p1m vss rppd w=0.5u l=8.4u ; 4.5 kohm
XRp1n vdd p1n vss rppd w=0.5u l=8.4u ; 4.5 kohm
XMp2a p2m p1n p2t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; second pair
XMp2b p2n p1m p2t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; second pair
XMp2t p2t db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; tail, one reference
XRp2m vdd p2m vss rppd w=0.5u l=8.4u ; 4.5 kohm
XRp2n vdd p2n vss rppd w=0.5u l=8.4u ; 4.5 kohm
XMp3a p3m p2n p3t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; third pair
XMp3b p3n p2m p3t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; third pair
XMp3t p3t db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; tail, one reference
XRp3m vdd p3m vss rppd w=0.5u l=8.4u ; 4.5 kohm
XRp3n vdd p3n vss rppd w=0.5u l=8.4u ; 4.5 kohm
XMpa pd p3n pt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; converter pair
XMpb po p3m pt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; converter pair
XMpt pt db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; tail, one reference
XMpd pd pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror diode
XMpm po pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror output
XMn1a n1m cc n1t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMn1b n1n cd n1t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMn1t n1t db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; as the positive detector
XRn1m vdd n1m vss rppd w=0.5u l=8.4u ; as the positive detector
XRn1n vdd n1n vss rppd w=0.5u l=8.4u ; as the positive detector
XMn2a n2m n1n n2t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMn2b n2n n1m n2t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMn2t n2t db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; as the positive detector
XRn2m vdd n2m vss rppd w=0.5u l=8.4u ; as the positive detector
XRn2n vdd n2n vss rppd w=0.5u l=8.4u ; as the positive detector
XMn3a n3m n2n n3t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMn3b n3n n2m n3t vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMn3t n3t db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; as the positive detector
XRn3m vdd n3m vss rppd w=0.5u l=8.4u ; as the positive detector
XRn3n vdd n3n vss rppd w=0.5u l=8.4u ; as the positive detector
XMna nd n3n nt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMnb no n3m nt vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive detector
XMnt nt db vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ; as the positive detector
XMnd nd nd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector
XMnm no nd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector

* RESTORING STAGES
XMr1p p1 po vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, trips below the mirror's balance, which lowers the threshold
XMr1n p1 po vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, trips below the mirror's balance
XMq1p n1 no vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as the positive side
XMq1n n1 no vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive side
XMr2p detp p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives one gate of the set nand
XMr2n detp p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives one gate of the set nand
XMq2p detn n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMq2n detn n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive side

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
