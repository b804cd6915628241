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
* Compensated dividers from vdd lift each load node by 0.1 to 0.14 V, flat in frequency. The high
* taps pass 0.828 of the signal and the low taps 0.776, so at rest a high tap sits below its low
* partner by 0.052 of (vdd - load). The load node sits lower on the limited rail at the fast hot
* corner, which raises the threshold there. The positive detector compares the b side's high tap
* with the a side's low tap, the negative detector the other two.
XR2ha itrimp cc vss rppd w=0.5u l=9u ; 4.8 kohm
XR1ha cc mha vdd rppd w=0.5u l=31.24u ; 16.4 kohm, the low tap's leg less the switch
XR1ma mha vdd vdd rppd w=0.5u l=12.75u ; 6.7 kohm, with the leg above a high tap of 0.828
XC2ha itrimp cc cap_cmim w=5.8u l=5.8u ; 51 fF, matches the high tap with its upper leg
XR2la itrimp cb vss rppd w=0.5u l=9u ; 4.8 kohm
XR1la cb vdd vdd rppd w=0.5u l=31.64u ; 16.6 kohm, low tap 0.776
XC2la itrimp cb cap_cmim w=4.3u l=4.3u ; 28 fF, matches the low tap with its upper leg
XR2hb itrimn ca vss rppd w=0.5u l=9u ; same as the a side
XR1hb ca mhb vdd rppd w=0.5u l=31.24u ; same as the a side
XR1mb mhb vdd vdd rppd w=0.5u l=12.75u ; same as the a side
XC2hb itrimn ca cap_cmim w=5.8u l=5.8u ; same as the a side
XR2lb itrimn cd vss rppd w=0.5u l=9u ; same as the a side
XR1lb cd vdd vdd rppd w=0.5u l=31.64u ; same as the a side
XC2lb itrimn cd cap_cmim w=4.3u l=4.3u ; same as the a side

* With hysteresis off a switch at the supply end shorts the top of each high tap's upper leg,
* which brings that tap to the low ratio, so each detector trips at its own balance. The
* switch sits away from the taps, so it adds no capacitance there. Both sides switch, so the
* stage currents stay equal.
XMha mha hyst_en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; about 200 ohm, taken off the leg below
XMhb mhb hyst_en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; same as the a side

* DETECTOR BIAS
XRdb vdd db vss rppd w=0.5u l=45.94u ; 24 kohm, about 30 uA at tt
XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; tail reference

* PULSE DETECTORS
* Each sign has five nmos pairs with a short zero (3 kohm bypassed by 38 fF), so the gain is
* nearly flat from DC to the lobe and the taps' ratio still sets the threshold. The chain
* limits: at rest it sits hard on the no-detection side. The converter's output sits on a pmos
* current source of half its tail, so it swings near rail to rail without a mirror's pole.
XMp1a p1m ca p1s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers, taps compensated for this gate
XMp1b p1n cb p1r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers, taps compensated for this gate
XMp1t p1s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMp1u p1r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRp1m vdd p1m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp1n vdd p1n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp1s p1s p1r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCp1s p1s p1r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMp2a p2m p1n p2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp2b p2n p1m p2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp2t p2s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMp2u p2r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRp2m vdd p2m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp2n vdd p2n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp2s p2s p2r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCp2s p2s p2r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMp3a p3m p2n p3s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp3b p3n p2m p3r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp3t p3s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMp3u p3r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRp3m vdd p3m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp3n vdd p3n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp3s p3s p3r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCp3s p3s p3r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMp4a p4m p3n p4s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp4b p4n p3m p4r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp4t p4s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMp4u p4r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRp4m vdd p4m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp4n vdd p4n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp4s p4s p4r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCp4s p4s p4r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMp5a p5m p4n p5s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp5b p5n p4m p5r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMp5t p5s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMp5u p5r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRp5m vdd p5m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp5n vdd p5n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp5s p5s p5r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCp5s p5s p5r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMpa vdd p5n pt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter pair, dumps to vdd
XMpb po p5m pt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter pair, drives the output
XMpt pt db vss vss sg13_lv_nmos w=16.0u l=0.26u ng=4 ; converter tail
XMpm po hl vdd nw sg13_lv_pmos w=4u l=0.13u ng=2 ; half the tail, no mirror pole
XMn1a n1m cc n1s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers, taps compensated for this gate
XMn1b n1n cd n1r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; two fingers, taps compensated for this gate
XMn1t n1s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMn1u n1r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRn1m vdd n1m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn1n vdd n1n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn1s n1s n1r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCn1s n1s n1r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMn2a n2m n1n n2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn2b n2n n1m n2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn2t n2s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMn2u n2r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRn2m vdd n2m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn2n vdd n2n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn2s n2s n2r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCn2s n2s n2r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMn3a n3m n2n n3s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn3b n3n n2m n3r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn3t n3s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMn3u n3r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRn3m vdd n3m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn3n vdd n3n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn3s n3s n3r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCn3s n3s n3r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMn4a n4m n3n n4s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn4b n4n n3m n4r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn4t n4s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMn4u n4r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRn4m vdd n4m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn4n vdd n4n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn4s n4s n4r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCn4s n4s n4r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMn5a n5m n4n n5s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn5b n5n n4m n5r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; as the first pair
XMn5t n5s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XMn5u n5r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; about 60 uA a side at tt
XRn5m vdd n5m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn5n vdd n5n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn5s n5s n5r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain about 1.5
XCn5s n5s n5r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 114 ps
XMna vdd n5n nt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter pair, dumps to vdd
XMnb no n5m nt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter pair, drives the output
XMnt nt db vss vss sg13_lv_nmos w=16.0u l=0.26u ng=4 ; converter tail
XMnm no hl vdd nw sg13_lv_pmos w=4u l=0.13u ng=2 ; half the tail, no mirror pole
XMhl hl hl vdd nw sg13_lv_pmos w=4u l=0.13u ng=2 ; source bias diode
XMhr hl db vss vss sg13_lv_nmos w=8.0u l=0.26u ng=2 ; half the converter tail

* RESTORING STAGES
* The pmos sit on the well bias nw, which lifts them at ss_cold.
XMi00p q1 po vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=1 ; first inverter, on the well bias
XMi00n q1 po vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; first inverter, on the well bias
XMi01p q2 q1 vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=1 ; strong pmos, trips early
XMi01n q2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; strong pmos, trips early
XMi02p p1 q2 vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=1 ; restores to a rail
XMi02n p1 q2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; restores to a rail
XMi03p detp p1 vdd nw sg13_lv_pmos w=3.0u l=0.13u ng=1 ; drives nand and blanking
XMi03n detp p1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives nand and blanking
XMi10p m1 no vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=1 ; first inverter, on the well bias
XMi10n m1 no vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; first inverter, on the well bias
XMi11p m2 m1 vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=1 ; strong pmos, trips early
XMi11n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; strong pmos, trips early
XMi12p n1 m2 vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=1 ; restores to a rail
XMi12n n1 m2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; restores to a rail
XMi13p detn n1 vdd nw sg13_lv_pmos w=3.0u l=0.13u ng=1 ; drives nand and blanking
XMi13n detn n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; drives nand and blanking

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
