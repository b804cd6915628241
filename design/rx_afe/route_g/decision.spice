.subckt decision ca cb cc cd hyst_en out outb vdd vss

* REFERENCE
XRref vdd rb vss rppd w=0.5u l=23u ; 12 kohm, about 45 uA at ss_cold
XMref rb rb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; long for the mirrors at low drain voltage
XCref rb vss cap_cmim w=5u l=5u ; 38 fF, holds the tails against kicks

* PEAKING PAIRS
* Split tails from the reference stay saturated on taps at 0.75 V (ss_cold) because they run
* at low density. The rppd between the sources sets the dc gain, the cap_cmim lifts the lobe.
XMpa ua ca spa vss sg13_lv_nmos w=4u l=0.13u ng=2 ; wide for gm at low density
XMpb ub cb spb vss sg13_lv_nmos w=4u l=0.13u ng=2 ; wide for gm at low density
XMpta spa rb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; split tail, one reference
XMptb spb rb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; split tail, one reference
XRdp spa spb vss rppd w=0.5u l=11.3u ; 6 kohm, dc gain about 0.7
XCdp spa spb cap_cmim w=4u l=4u ; 24 fF, zero near 150 ps
XRua vdd ua vss rppd w=0.5u l=5.6u ; 3 kohm load
XRub vdd ub vss rppd w=0.5u l=5.6u ; 3 kohm load
XMqa va cc sqa vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive sign
XMqb vb cd sqb vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive sign
XMqta sqa rb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; as the positive sign
XMqtb sqb rb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; as the positive sign
XRdq sqa sqb vss rppd w=0.5u l=11.3u ; as the positive sign
XCdq sqa sqb cap_cmim w=4u l=4u ; as the positive sign
XRva vdd va vss rppd w=0.5u l=5.6u ; as the positive sign
XRvb vdd vb vss rppd w=0.5u l=5.6u ; as the positive sign

* CML LATCHES
* la falls and lb rises while ca > cb; the clear pulls lb down again after a detection.
* Without the trip sink the cross pair holds the latch off until ca - cb is 16 mV over the
* balance at ss_cold; the sink takes the place of that input current.
XMia la ub tip vss sg13_lv_nmos w=2u l=0.13u ng=1 ; input pair
XMib lb ua tip vss sg13_lv_nmos w=2u l=0.13u ng=1 ; input pair
XMit tip rb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; tail, twice the reference
XMxa la lb txp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; cross pair
XMxb lb la txp vss sg13_lv_nmos w=4u l=0.13u ng=2 ; cross pair
XMxt txp rb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; tail, twice the reference, loop gain about 2
XMclp lb detp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; clear
XMop la rb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; trip sink, an eighth of the reference
XRla vdd la vss rppd w=0.5u l=3.8u ; 2 kohm load
XRlb vdd lb vss rppd w=0.5u l=3.8u ; 2 kohm load
XMja ka vb tin vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive sign
XMjb kb va tin vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive sign
XMjt tin rb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; as the positive sign
XMya ka kb txn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive sign
XMyb kb ka txn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; as the positive sign
XMyt txn rb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; as the positive sign
XMcln kb detn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the positive sign
XMon ka rb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; as the positive sign
XRka vdd ka vss rppd w=0.5u l=3.8u ; as the positive sign
XRkb vdd kb vss rppd w=0.5u l=3.8u ; as the positive sign

* LOGIC CONVERSION
XMca cd_p la tcp vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pair on the latch swing
XMcb p1 lb tcp vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pair on the latch swing
XMct tcp rb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; tail, twice the reference
XMcd cd_p cd_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror diode
XMcm p1 cd_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; mirror output
XMda cd_n ka tcn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive sign
XMdb n1 kb tcn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as the positive sign
XMdt tcn rb vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; as the positive sign
XMdd cd_n cd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive sign
XMdm n1 cd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as the positive sign
XMr2p detp p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the nand and the clear
XMr2n detp p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the nand and the clear
XMq2p detn n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the positive side
XMq2n detn n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the positive side

* BLANKING
* Route A's timer and gating, unchanged: an accepted detection empties an RC node, and the
* other sign stays blanked until the node recovers past a high inverter trip.
XMsa sa setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted set, active high
XMsan sa setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted set, active high
XMra ra resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; accepted reset, active high
XMran ra resetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; accepted reset, active high
XMbsn rs sa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the RC node within the detection
XRbs vdd rs vss rppd w=0.5u l=24.75u ; 13 kohm recovery
XCbs rs vss cap_cmim w=2u l=2u ; 6 fF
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
* With hysteresis off the reset is taken as the complement of the positive detection.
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
XMoutp out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives the delay cell input
XMoutn out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the delay cell input
XMobp outb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; same load as out
XMobn outb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same load as out

.ends decision
