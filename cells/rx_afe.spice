.subckt rx_afe inp inn itrimp itrimn hyst_en out outb vdd vss

* BIAS AND TERMINATION
* The replica sits at the trip point of the gain inverters and sets the common mode of
* the coil, so the first stage starts where its gain is highest.
XMbp vm vm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; replica of half a gain inverter
XMbn vm vm vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; replica of half a gain inverter
XCb vm vss cap_cmim w=12u l=12u ; 220 fF, holds vm against the coil's common-mode kick
XRtp inp vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination
XRtn inn vm vss rppd w=2u l=0.5u ; 100 ohm, half the 200 ohm termination

* FIRST GAIN PAIR
* A transconductance inverter into an inverter with a feedback resistor. The feedback
* stage's low input impedance keeps the first node fast, which gives twice the
* gain-bandwidth of diode-loaded stages at the same current. The feedback stage's inputs
* are the trim inputs, so the input-referred trim step is the trim current over the
* first inverter's transconductance. Each half of every gain pair is drawn as two
* fingers, common-centroid with the other half between shorted dummies that LVS drops.
XMg1ap itrimp inp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; 1.8 mS with the nmos at 94 uA
XMg1an itrimp inp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; p to n 2 as in the replica
XMg1bp itrimn inn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; same as the a side
XMg1bn itrimn inn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same as the a side
XMf2ap s2a itrimp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; feedback stage, same size
XMf2an s2a itrimp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; feedback stage, same size
XMf2bp s2b itrimn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; same as the a side
XMf2bn s2b itrimn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same as the a side
XRf2a itrimp s2a vss rppd w=0.5u l=4.5u ; 2.4 kohm, pair gain 3.2 at 3 GHz
XRf2b itrimn s2b vss rppd w=0.5u l=4.5u ; 2.4 kohm, pair gain 3.2 at 3 GHz

* SECOND GAIN PAIR
XMg3ap s3a s2a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as the first pair
XMg3an s3a s2a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the first pair
XMg3bp s3b s2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as the first pair
XMg3bn s3b s2b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the first pair
XMf4ap ca s3a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as the first pair
XMf4an ca s3a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the first pair
XMf4bp cb s3b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; as the first pair
XMf4bn cb s3b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the first pair
XRf4a s3a ca vss rppd w=0.5u l=4.5u ; 2.4 kohm, chain gain 10 at 3 GHz
XRf4b s3b cb vss rppd w=0.5u l=4.5u ; 2.4 kohm, chain gain 10 at 3 GHz

* PULSE DETECTORS
* One detector for each sign. The mirror output is 0.6 of the diode side, so a detector
* fires only once its own side carries most of the tail current, about 5 mV at the
* input at tt. The threshold is a current ratio, so it follows the transconductance of
* the same kind of stage.
XMpa pd ca pt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; input pair, 94 uA a side at balance
XMpb po cb pt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; input pair, 94 uA a side at balance
XMpt pt vm vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; tail, mirror of the replica, fast output slew
XMpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; mirror diode, pole near 10 GHz
XMpm po pd vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ; 0.65 of the diode sets the threshold
XMna nd cb nt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as the positive detector
XMnb no ca nt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as the positive detector
XMnt nt vm vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; as the positive detector
XMnd nd nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the positive detector
XMnm no nd vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ; as the positive detector

* RESTORING STAGES
* The detector output rests near 0.2 V and swings to about 0.9 V for 100 ps. A first
* inverter with a strong nmos trips near 0.4 V, so short detections still reach a rail.
* The second positive stage is a nand with the trim comparator's complement, which stays
* high in operation and sets the latch with hyst_en low.
XMp1p p1 po vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; weak pull-up, low trip point
XMp1n p1 po vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, low trip point
XMn1p n1 no vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; as the positive side
XMn1n n1 no vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive side
XMp2p detp p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives one gate of the set nand
XMp2n detp p1 p2s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one gate of the set nand
XMp2c detp cob vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; sets with hyst_en low, small
XMp2e p2s cob vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; on in operation, wide so a detection ends quickly
XMn2p detn n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMn2n detn n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side

* BLANKING
* An accepted detection of one sign blocks the other sign, for 246 ps after a set and
* 280 ps after a reset at tt (afe bench), which covers the trailing lobe. Blanking starts from the detection itself, never from a
* change of the output, so a pulse that leaves the latch as it was still blanks its own
* trailing lobe. Each blanking node is active low and named for the detector it blocks
* (blknb after a set, blkpb after a reset). It falls at once and recovers through a weak pmos.
XMsa sa setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted set, active high
XMsan sa setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted set, active high
XMra ra resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted reset, active high
XMran ra resetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted reset, active high
XMbsn blknb sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; starts the blanking within one gate
XMbsp blknb sa vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 ; weak recovery sets the blanking time
XCbs blknb vss cap_cmim w=2.6u l=2.6u ; 10 fF, with the weak pmos the blanking after a set
XMbrn blkpb ra vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XMbrp blkpb ra vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 ; as the set side
XCbr blkpb vss cap_cmim w=2.6u l=2.6u ; as the set side

* TRIM COMPARATOR
* With hyst_en low the latch follows a comparator of po against no, whose complement cob
* drives the set through the second positive stage and the reset through the reset source.
* Both detectors keep their mirrors, so the two outputs are equal exactly where the two
* detections are equally far from firing, which is the centre of the thresholds in
* operation, and the mismatch of either detector reaches the search. The comparator has
* no current in operation, and its pair sees the detector outputs through pass devices,
* so they carry only junctions.
XMgp po hb gp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; passes po, at rest 0.2 to 0.3 V
XMgn no hb gn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; passes no, at rest 0.2 to 0.3 V
XMhp gp hb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; pair off in operation
XMhn gn hb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; pair off in operation
XMbi bn vm vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; reference from the replica, 6 uA at tt
XMbs pbias hb bn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; on while hysteresis is off
XMbd pbias pbias vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ; bias diode
XMbu pbias hb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; bias off in operation
XMct ct pbias vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ; tail, the reference current
XMca cd gp ct vdd sg13_lv_pmos w=2u l=1u ng=1 ; pmos pair for inputs of 0.2 to 0.3 V, 1.6 mV sigma each
XMcb co gn ct vdd sg13_lv_pmos w=2u l=1u ng=1 ; pmos pair for inputs of 0.2 to 0.3 V, 1.6 mV sigma each
XMcd cd cd vss vss sg13_lv_nmos w=2u l=4u ng=1 ; mirror diode, 1.3 mV sigma
XMcm co cd vss vss sg13_lv_nmos w=2u l=4u ng=1 ; mirror, 1.3 mV sigma
XMcz co hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds co low in operation
XMc1n cob co vss vss sg13_lv_nmos w=2u l=4u ng=1 ; as the mirror, so it trips with co at cd
XMc1p cob pbias vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ; half the tail, the current of one side of the pair
XMc1h cob hb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; holds cob high in operation

* RESET SOURCE
* The negative detection in operation, the comparator's complement with hyst_en low.
XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMxnn detn hyst_en re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxcn cob hb re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the comparator's complement
XMxcp cob hyst_en re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the comparator's complement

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
