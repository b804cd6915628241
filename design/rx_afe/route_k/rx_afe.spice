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
XRdb vdd db vss rppd w=0.5u l=45.94u ; 24 kohm, about 45 uA at tt
XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; tail reference diode

* PULSE DETECTORS
* Each converter's pair drains into two pmos diodes. One diode is copied to the output, the other
* is turned by a pmos copy into an nmos diode and sunk from the output, so the output current is
* twice the difference of the pair's drain currents and the trip is set by ratios of like devices
* near the fourth stage's balance, not by a share of the tail. The turning copy runs at a lower
* Vds than its diode, so the sink is a little weak and the output trips slightly before balance;
* the slow corners need that (a sink 10% wider loses them).
XMp1a p1m ca p1s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; first pair, taps direct
XMp1b p1n cb p1r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; first pair, taps direct
XMp1t p1s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMp1u p1r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRp1m vdd p1m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp1n vdd p1n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp1s p1s p1r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCp1s p1s p1r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMp2a p2m p1n p2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMp2b p2n p1m p2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMp2t p2s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMp2u p2r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRp2m vdd p2m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp2n vdd p2n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp2s p2s p2r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCp2s p2s p2r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMp3a p3m p2n p3s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMp3b p3n p2m p3r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMp3t p3s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMp3u p3r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRp3m vdd p3m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp3n vdd p3n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp3s p3s p3r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCp3s p3s p3r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMp4a p4m p3n p4s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMp4b p4n p3m p4r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMp4t p4s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMp4u p4r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRp4m vdd p4m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp4n vdd p4n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRp4s p4s p4r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCp4s p4s p4r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMpa pda p4n pt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter, as before
XMpb pdb p4m pt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter, as before
XMpt pt db vss vss sg13_lv_nmos w=16u l=0.26u ng=4 ; 16u tail, current sets the slew
XMpda pda pda vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=2 ; small diode, fast node
XMpdb pdb pdb vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=2 ; small diode, fast node
XMpm po pda vdd nw sg13_lv_pmos w=2u l=0.13u ng=2 ; output source, twice the diode
XMpe pe pdb vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=2 ; turns the other side
XMpf pe pe vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ; nmos diode
XMpg po pe vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; output sink, twice the diode
XMn1a n1m cc n1s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; first pair, taps direct
XMn1b n1n cd n1r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; first pair, taps direct
XMn1t n1s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMn1u n1r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRn1m vdd n1m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn1n vdd n1n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn1s n1s n1r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCn1s n1s n1r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMn2a n2m n1n n2s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMn2b n2n n1m n2r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMn2t n2s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMn2u n2r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRn2m vdd n2m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn2n vdd n2n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn2s n2s n2r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCn2s n2s n2r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMn3a n3m n2n n3s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMn3b n3n n2m n3r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMn3t n3s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMn3u n3r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRn3m vdd n3m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn3n vdd n3n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn3s n3s n3r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCn3s n3s n3r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMn4a n4m n3n n4s vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMn4b n4n n3m n4r vss sg13_lv_nmos w=2u l=0.13u ng=2 ; pair, crossed from the stage before
XMn4t n4s db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XMn4u n4r db vss vss sg13_lv_nmos w=6u l=0.26u ng=3 ; split tail, three diode widths
XRn4m vdd n4m vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn4n vdd n4n vss rppd w=0.5u l=9.40u ; 5 kohm load
XRn4s n4s n4r vss rppd w=0.5u l=5.56u ; 3 kohm, DC gain near one
XCn4s n4s n4r cap_cmim w=5.0u l=5.0u ; 38 fF, zero near 110 ps
XMna nda n4n nt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter, as before
XMnb ndb n4m nt vss sg13_lv_nmos w=2u l=0.13u ng=2 ; converter, as before
XMnt nt db vss vss sg13_lv_nmos w=16u l=0.26u ng=4 ; 16u tail, current sets the slew
XMnda nda nda vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=2 ; small diode, fast node
XMndb ndb ndb vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=2 ; small diode, fast node
XMnm no nda vdd nw sg13_lv_pmos w=2u l=0.13u ng=2 ; output source, twice the diode
XMne ne ndb vdd nw sg13_lv_pmos w=1.0u l=0.13u ng=2 ; turns the other side
XMnf ne ne vss vss sg13_lv_nmos w=1u l=0.13u ng=2 ; nmos diode
XMng no ne vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; output sink, twice the diode

* RESTORING STAGES AND EDGE PULSES
* Two inverters only, so a 190-ps gap between a trailing crossing and the own lobe survives.
* The output rests within 0.11 V of vss at every corner, so the first inverter can trip low
* and still pass the 0.69 to 0.8 V peaks at the slow corners.
* The nand of the level and its slow-delayed complement is meant to cut a pulse from each rising
* edge, but at tt the complement stays above vdd/2 and the detection follows the level. The delay
* inverters recover fast on the fall so the next edge 80 ps later is seen.
XMp1p q1 po vdd nw sg13_lv_pmos w=0.3u l=0.13u ng=1 ; weak pmos, trip near the nmos threshold
XMp1n q1 po vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; weak pmos, trip near the nmos threshold
XMp2p q2 q1 vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; restores to a rail
XMp2n q2 q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; restores to a rail
XMp3p q3 q2 vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMp3n q3 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMp4p q4 q3 vdd nw sg13_lv_pmos w=0.3u l=0.13u ng=1 ; delay, slow rise, fast recovery
XMp4n q4 q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; delay, slow rise, fast recovery
XMp5p q5 q4 vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMp5n q5 q4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMp6a pb q2 p6x vss sg13_lv_nmos w=2u l=0.13u ng=1 ; edge nand, 2u for ss_hot
XMp6b p6x q5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; edge nand, 2u for ss_hot
XMp6c pb q2 vdd nw sg13_lv_pmos w=1u l=0.13u ng=1 ; edge nand pull-up
XMp6d pb q5 vdd nw sg13_lv_pmos w=1u l=0.13u ng=1 ; edge nand pull-up
XMp7p detp pb vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; drives set nand and timer stack
XMp7n detp pb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives set nand and timer stack
XMn1p m1 no vdd nw sg13_lv_pmos w=0.3u l=0.13u ng=1 ; weak pmos, trip near the nmos threshold
XMn1n m1 no vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ; weak pmos, trip near the nmos threshold
XMn2p m2 m1 vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; restores to a rail
XMn2n m2 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; restores to a rail
XMn3p m3 m2 vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMn3n m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMn4p m4 m3 vdd nw sg13_lv_pmos w=0.3u l=0.13u ng=1 ; delay, slow rise, fast recovery
XMn4n m4 m3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; delay, slow rise, fast recovery
XMn5p m5 m4 vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMn5n m5 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; delay, slow fall, fast recovery
XMn6a nb m2 n6x vss sg13_lv_nmos w=2u l=0.13u ng=1 ; edge nand, 2u for ss_hot
XMn6b n6x m5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; edge nand, 2u for ss_hot
XMn6c nb m2 vdd nw sg13_lv_pmos w=1u l=0.13u ng=1 ; edge nand pull-up
XMn6d nb m5 vdd nw sg13_lv_pmos w=1u l=0.13u ng=1 ; edge nand pull-up
XMn7p detn nb vdd nw sg13_lv_pmos w=2u l=0.13u ng=1 ; drives set nand and timer stack
XMn7n detn nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives set nand and timer stack

* BLANKING
* An accepted detection (stacked with the other sign's blanking off) empties an RC node, which
* blanks the other sign until it recovers past a trip a pmos threshold below vdd. A blanked
* detection discharges nothing, so it neither sets the latch nor restarts the blanking.
XMdpa xp detp xps vss sg13_lv_nmos w=4u l=0.13u ng=1 ; timer discharge, detection
XMdpb xps blkpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; only if this sign is accepted
XRpt vdd xp vss rppd w=0.5u l=8.25u ; 4.4 kohm recovery
XCpt xp vss cap_cmim w=3u l=3u ; 14 fF timer cap
XMptp tp xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; strong pmos, trip a threshold below vdd
XMptn tp xp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; strong pmos, trip a threshold below vdd
XMpop blknb tp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; blanking of the other sign, active low
XMpon blknb tp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; blanking of the other sign, active low
XMdna xn detn xns vss sg13_lv_nmos w=4u l=0.13u ng=1 ; timer discharge, detection
XMdnb xns blknb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; only if this sign is accepted
XRnt vdd xn vss rppd w=0.5u l=8.25u ; 4.4 kohm recovery
XCnt xn vss cap_cmim w=3u l=3u ; 14 fF timer cap
XMntp tn xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; strong pmos, trip a threshold below vdd
XMntn tn xn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; strong pmos, trip a threshold below vdd
XMnop blkpb tn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; blanking of the other sign, active low
XMnon blkpb tn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; blanking of the other sign, active low

* RESET SOURCE
* With hysteresis off the reset is the inverted level q3, so the latch follows the input's sign.
XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMxnn detn hyst_en re vss sg13_lv_nmos w=2u l=0.13u ng=1 ; reset source pass gate
XMxnp detn hb re vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; reset source pass gate
XMxpn q3 hb re vss sg13_lv_nmos w=2u l=0.13u ng=1 ; reset source pass gate
XMxpp q3 hyst_en re vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; reset source pass gate

* GATED SET AND RESET
XMs1 setb detp sg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand, detection
XMs2 sg blkpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; nand, open unless a reset blanks it
XMs3 setb detp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand pull-up
XMs4 setb blkpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; nand pull-up
XMr1 resetb re rg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XMr2 rg blknb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; open unless a set blanks it
XMr3 resetb re vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side
XMr4 resetb blknb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side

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
