.subckt decision ca cb cc cd hyst_en out outb vdd vss

* CONSTANT-GM REFERENCE
* The core devices have the stages' geometry, so that the stages' gm follows the core's. A pmos
* copy feeds a wider diode from which every tail is taken.
XMb1 nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one unit, a stage device
XMb2 nk nb ns vss sg13_lv_nmos w=8u l=0.13u ng=8 ; four units
XRb ns vss vss rppd w=0.5u l=6u ; 3.3 kohm
XMb3 nb nk vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ; 1:1 mirror
XMb4 nk nk vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ; 1:1 mirror
XMb5 nt nk vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 ; copy for the tails
XMb6 nt nt vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail diode, one unit
XCb nt vss cap_cmim w=2u l=2u ; 6 fF, holds the tails' gate
XMu1 su vss vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ; weak, always on
XMu2 su nb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; off once the reference runs
XMu3 nk su vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; start-up pull

* POSITIVE PEAKING PAIR
XMppa p1m ca psa vss sg13_lv_nmos w=2u l=0.13u ng=2 ; route A's tap load, one unit
XMppb p1n cb psb vss sg13_lv_nmos w=2u l=0.13u ng=2 ; route A's tap load, one unit
XMpta psa nt vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail, one unit, wide for the little headroom
XMptb psb nt vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail, one unit, wide for the little headroom
XRps psa psb vss rppd w=0.5u l=22.6u ; 12 kohm, DC gain below one
XCps psa psb cap_cmim w=2.8u l=2.8u ; 12 fF, with the tails' drains aimed at a zero near 200 ps
XRpla vdd p1m vss rppd w=0.5u l=15u ; 8 kohm
XRplb vdd p1n vss rppd w=0.5u l=15u ; 8 kohm

* POSITIVE GAIN PAIR
XMpga p2m p1m pgs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one unit each
XMpgb p2n p1n pgs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one unit each
XMpgt pgs nt vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, two units
XRpra vdd p2m vss rppd w=0.5u l=15u ; 8 kohm
XRprb vdd p2n vss rppd w=0.5u l=15u ; 8 kohm

* POSITIVE COMPARATOR
* A pmos latch whose cross-coupled devices are 1.1 times its diodes changes state when one
* side's current is 1.1 times the other's. A sink of 0.05 of the tail on the detecting side
* puts that ratio at the balance of the pair at every corner, since both are ratios of like
* devices.
XMpca poa p2m pcs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comparator pair
XMpcb pob p2n pcs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comparator pair
XMpct pcs nt vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, two units
XMpco poa nt vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 ; offset sink, 0.1 unit, 0.05 of the tail
XMpda poa poa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; latch diode
XMpdb pob pob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; latch diode
XMpxa poa pob vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ; cross-coupled, 1.1 of the diode
XMpxb pob poa vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ; cross-coupled, 1.1 of the diode
XMpia pw poa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; on while the latch detects
XMpib pw nt vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; half a unit
XMpic pv pob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; dummy, equal load on pob
XMpid pv nt vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; dummy
XMpja pj pw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restoring inverter
XMpjb pj pw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restoring inverter
XMpka detp pj vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; detection driver
XMpkb detp pj vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; detection driver

* NEGATIVE PEAKING PAIR
XMnpa n1m cc nsa vss sg13_lv_nmos w=2u l=0.13u ng=2 ; route A's tap load, one unit
XMnpb n1n cd nsb vss sg13_lv_nmos w=2u l=0.13u ng=2 ; route A's tap load, one unit
XMnta nsa nt vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail, one unit, wide for the little headroom
XMntb nsb nt vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ; tail, one unit, wide for the little headroom
XRns nsa nsb vss rppd w=0.5u l=22.6u ; 12 kohm, DC gain below one
XCns nsa nsb cap_cmim w=2.8u l=2.8u ; 12 fF, with the tails' drains aimed at a zero near 200 ps
XRnla vdd n1m vss rppd w=0.5u l=15u ; 8 kohm
XRnlb vdd n1n vss rppd w=0.5u l=15u ; 8 kohm

* NEGATIVE GAIN PAIR
XMnga n2m n1m ngs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one unit each
XMngb n2n n1n ngs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; one unit each
XMngt ngs nt vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, two units
XRnra vdd n2m vss rppd w=0.5u l=15u ; 8 kohm
XRnrb vdd n2n vss rppd w=0.5u l=15u ; 8 kohm

* NEGATIVE COMPARATOR
XMnca noa n2m ncs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comparator pair
XMncb nob n2n ncs vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comparator pair
XMnct ncs nt vss vss sg13_lv_nmos w=8u l=0.26u ng=4 ; tail, two units
XMnco noa nt vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 ; offset sink, 0.1 unit
XMnda noa noa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; latch diode
XMndb nob nob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; latch diode
XMnxa noa nob vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ; cross-coupled, 1.1 of the diode
XMnxb nob noa vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ; cross-coupled, 1.1 of the diode
XMnia nw noa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; on while the latch detects
XMnib nw nt vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; half a unit
XMnic nv nob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; dummy, equal load on nob
XMnid nv nt vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; dummy
XMnja nj nw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restoring inverter
XMnjb nj nw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restoring inverter
XMnka detn nj vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; detection driver
XMnkb detn nj vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; detection driver

* BLANKING
* Each detection that its own gate lets through empties an RC node at once, which recovers
* through an rppd when the detection ends. The other sign stays blanked until the node
* passes the trip of an inverter with a strong pmos. This is route A's timer.
XMbs1 rs detp bsx vss sg13_lv_nmos w=2u l=0.13u ng=1 ; empties the RC node
XMbs2 bsx br vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; only for an accepted set
XRbs vdd rs vss rppd w=0.5u l=24.75u ; 13 kohm recovery
XCbs rs vss cap_cmim w=2u l=2u ; 6 fF
XMbr1 rr detn brx vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the set side
XMbr2 brx bs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; only for an accepted reset
XRbr vdd rr vss rppd w=0.5u l=24.75u ; as the set side
XCbr rr vss cap_cmim w=2u l=2u ; as the set side
XMkn1p blkn rs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; strong, trip a pmos threshold below vdd
XMkn1n blkn rs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak
XMkn2p bs blkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; open for a reset unless blanked
XMkn2n bs blkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; open for a reset unless blanked
XMkp1p blkp rr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as the set side
XMkp1n blkp rr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as the set side
XMkp2p br blkp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as the set side
XMkp2n br blkp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as the set side

* RESET SOURCE
* With hysteresis off the reset is the complement of the positive detection.
XMhbp hb hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static level
XMhbn hb hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level
XMxnn detn hyst_en re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxnp detn hb re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the negative detection
XMxpn pj hb re vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the inverted positive detection
XMxpp pj hyst_en re vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; passes the inverted positive detection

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

.ends decision
