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
* the same kind of stage. With hyst_en low part of each diode is switched out, and the
* positive detector alone trips at the centre of the two thresholds.
XMpa pd ca pt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; input pair, 94 uA a side at balance
XMpb po cb pt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; input pair, 94 uA a side at balance
XMpt pt vm vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; tail, mirror of the replica, fast output slew
XMpd pd pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; mirror diode, pole near 10 GHz
XMpm po pd vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ; 0.65 of the diode sets the threshold
XMpe po pd pe vdd sg13_lv_pmos w=2.65u l=0.13u ng=1 ; with it the mirror is 1.3:1, trim trip at the thresholds centre
XMps pe hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; on while hysteresis is off
XMna nd cb nt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as the positive detector
XMnb no ca nt vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as the positive detector
XMnt nt vm vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; as the positive detector
XMnd nd nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the positive detector
XMnm no nd vdd vdd sg13_lv_pmos w=2.45u l=0.13u ng=1 ; as the positive detector
XMne no nd ne vdd sg13_lv_pmos w=2.65u l=0.13u ng=1 ; as the positive detector
XMns ne hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive detector

* RESTORING STAGES
* The detector output rests near 0.2 V and swings to about 0.9 V for 100 ps. A first
* inverter with a strong nmos trips near 0.4 V, so short detections still reach a rail.
XMp1p p1 po vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; weak pull-up, low trip point
XMp1n p1 po vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, low trip point
XMn1p n1 no vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; as the positive side
XMn1n n1 no vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive side
XMp2p detp p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives one gate of the set nand
XMp2n detp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one gate of the set nand
XMn2p detn n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive side
XMn2n detn n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive side

* BLANKING
* An accepted detection of one sign blocks the other sign for about 250 ps at tt, which
* covers the trailing lobe. Blanking starts from the detection itself, never from a
* change of the output, so a pulse that leaves the latch as it was still blanks its own
* trailing lobe. Each blanking node is active low and named for the detector it blocks
* (blknb after a set, blkpb after a reset). It falls at once and recovers through a weak pmos.
XMsa sa setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted set, active high
XMsan sa setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted set, active high
XMra ra resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted reset, active high
XMran ra resetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted reset, active high
XMbsn blknb sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; starts the blanking within one gate
XMbsp blknb sa vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 ; weak recovery sets the blanking time
XCbs blknb vss cap_cmim w=2.6u l=2.6u ; 10 fF, with the weak pmos 250 ps at tt
XMbrn blkpb ra vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XMbrp blkpb ra vdd vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 ; as the set side
XCbr blkpb vss cap_cmim w=2.6u l=2.6u ; as the set side

* RESET SOURCE
* With hysteresis off the reset is taken as the complement of the positive detection,
* so the latch follows the sign of the offset with no dead band between the detectors.
XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level, small
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMxnn detn hyst_en re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxpn p1 hb re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the inverted positive detection
XMxpp p1 hyst_en re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the inverted positive detection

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
