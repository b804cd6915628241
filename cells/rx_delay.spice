.subckt rx_delay in code5 code4 code3 code2 code1 code0 out outb vdd vss

* CODE BUFFERS
* Each bit is buffered here into a true and a complement line for the pass gates, so
* a code input carries two gates and the pass-gate lines hold against the clock kick
* through the overlap capacitance.
XMcb5p cb5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static level, small
XMcb5n cb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMcs5p cs5 cb5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives 32 pass gates
XMcs5n cs5 cb5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives 32 pass gates
XMcb4p cb4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static level, small
XMcb4n cb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMcs4p cs4 cb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives 16 pass gates
XMcs4n cs4 cb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives 16 pass gates
XMcb3p cb3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static level, small
XMcb3n cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMcs3p cs3 cb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives 8 pass gates
XMcs3n cs3 cb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives 8 pass gates
XMcb2p cb2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static level, small
XMcb2n cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMcs2p cs2 cb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives 4 pass gates
XMcs2n cs2 cb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives 4 pass gates
XMcb1p cb1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static level, small
XMcb1n cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMcs1p cs1 cb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives 2 pass gates
XMcs1n cs1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives 2 pass gates
XMcb0p cb0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; static level, small
XMcb0n cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static level, small
XMcs0p cs0 cb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives 2 pass gates
XMcs0n cs0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives 2 pass gates
Cw_cs5 cs5 vss 20f ; estimated wire
Cw_cb5 cb5 vss 20f ; estimated wire
Cw_cs4 cs4 vss 10f ; estimated wire
Cw_cb4 cb4 vss 10f ; estimated wire
Cw_cs3 cs3 vss 5f ; estimated wire
Cw_cb3 cb3 vss 5f ; estimated wire
Cw_cs2 cs2 vss 3f ; estimated wire
Cw_cb2 cb2 vss 3f ; estimated wire
Cw_cs1 cs1 vss 2f ; estimated wire
Cw_cb1 cb1 vss 2f ; estimated wire
Cw_cs0 cs0 vss 2f ; estimated wire
Cw_cb0 cb0 vss 2f ; estimated wire

* INPUT
XMinp a0 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; small load on the input
XMinn a0 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small load on the input
Cw_a0 a0 vss 1f ; estimated wire

* CHAIN
* Each stage drives its node through a poly resistor. The inverter is strong against
* the resistor, so the resistor sets most of the node time constant and the step
* spreads about 1.5 times from the slow to the fast corner, against 1.8 times for the
* inverter alone.
* A unit cell is a pass gate and a MOS capacitor. The pmos of the pass gate is twice
* the nmos, so the capacitor follows a rising node as closely as a falling one.
* Bit 5 has one cell on each of nodes 1 to 32. Bits 4 to 1 fill nodes 1 to 30 once,
* and bit 0 is a pair of half cells on nodes 31 and 32. So at codes 31 and 32 nodes 1
* to 30 carry one cell each, and bit 5 takes over from the lower bits cell for cell.
* Every bit has as many cells on odd nodes as on even ones, so the rise and the fall
* of an edge see the same added delay.
* A cell next to an unloaded node adds less delay than one inside a loaded run, so the
* first and last capacitors of each bit are sized to bring its weight to its binary
* share. A capacitor adds more to a falling node than to a rising one, so the one on
* the even node weighs more on a rising input edge and the one on the odd node on a
* falling one.
XMs1p d1 a0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs1n d1 a0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR1 d1 n1 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn1b5 n1 cs5 m1b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp1b5 n1 cb5 m1b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc1b5 vss m1b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn1b4 n1 cs4 m1b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp1b4 n1 cb4 m1b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc1b4 vss m1b4 vss vss sg13_lv_nmos w=0.79u l=0.5u ng=1 ; first capacitor of bit 4, sized for its weight
Cw_n1 n1 vss 1f ; estimated wire
XMs2p d2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs2n d2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR2 d2 n2 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn2b5 n2 cs5 m2b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp2b5 n2 cb5 m2b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc2b5 vss m2b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn2b4 n2 cs4 m2b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp2b4 n2 cb4 m2b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc2b4 vss m2b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n2 n2 vss 1f ; estimated wire
XMs3p d3 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs3n d3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR3 d3 n3 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn3b5 n3 cs5 m3b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp3b5 n3 cb5 m3b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc3b5 vss m3b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn3b4 n3 cs4 m3b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp3b4 n3 cb4 m3b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc3b4 vss m3b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n3 n3 vss 1f ; estimated wire
XMs4p d4 n3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs4n d4 n3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR4 d4 n4 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn4b5 n4 cs5 m4b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp4b5 n4 cb5 m4b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc4b5 vss m4b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn4b4 n4 cs4 m4b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp4b4 n4 cb4 m4b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc4b4 vss m4b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n4 n4 vss 1f ; estimated wire
XMs5p d5 n4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs5n d5 n4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR5 d5 n5 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn5b5 n5 cs5 m5b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp5b5 n5 cb5 m5b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc5b5 vss m5b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn5b4 n5 cs4 m5b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp5b4 n5 cb4 m5b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc5b4 vss m5b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n5 n5 vss 1f ; estimated wire
XMs6p d6 n5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs6n d6 n5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR6 d6 n6 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn6b5 n6 cs5 m6b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp6b5 n6 cb5 m6b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc6b5 vss m6b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn6b4 n6 cs4 m6b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp6b4 n6 cb4 m6b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc6b4 vss m6b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n6 n6 vss 1f ; estimated wire
XMs7p d7 n6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs7n d7 n6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR7 d7 n7 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn7b5 n7 cs5 m7b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp7b5 n7 cb5 m7b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc7b5 vss m7b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn7b4 n7 cs4 m7b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp7b4 n7 cb4 m7b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc7b4 vss m7b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n7 n7 vss 1f ; estimated wire
XMs8p d8 n7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs8n d8 n7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR8 d8 n8 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn8b5 n8 cs5 m8b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp8b5 n8 cb5 m8b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc8b5 vss m8b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn8b4 n8 cs4 m8b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp8b4 n8 cb4 m8b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc8b4 vss m8b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n8 n8 vss 1f ; estimated wire
XMs9p d9 n8 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs9n d9 n8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR9 d9 n9 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn9b5 n9 cs5 m9b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp9b5 n9 cb5 m9b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc9b5 vss m9b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn9b4 n9 cs4 m9b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp9b4 n9 cb4 m9b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc9b4 vss m9b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n9 n9 vss 1f ; estimated wire
XMs10p d10 n9 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs10n d10 n9 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR10 d10 n10 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn10b5 n10 cs5 m10b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp10b5 n10 cb5 m10b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc10b5 vss m10b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn10b4 n10 cs4 m10b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp10b4 n10 cb4 m10b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc10b4 vss m10b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n10 n10 vss 1f ; estimated wire
XMs11p d11 n10 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs11n d11 n10 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR11 d11 n11 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn11b5 n11 cs5 m11b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp11b5 n11 cb5 m11b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc11b5 vss m11b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn11b4 n11 cs4 m11b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp11b4 n11 cb4 m11b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc11b4 vss m11b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n11 n11 vss 1f ; estimated wire
XMs12p d12 n11 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs12n d12 n11 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR12 d12 n12 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn12b5 n12 cs5 m12b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp12b5 n12 cb5 m12b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc12b5 vss m12b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn12b4 n12 cs4 m12b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp12b4 n12 cb4 m12b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc12b4 vss m12b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n12 n12 vss 1f ; estimated wire
XMs13p d13 n12 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs13n d13 n12 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR13 d13 n13 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn13b5 n13 cs5 m13b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp13b5 n13 cb5 m13b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc13b5 vss m13b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn13b4 n13 cs4 m13b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp13b4 n13 cb4 m13b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc13b4 vss m13b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n13 n13 vss 1f ; estimated wire
XMs14p d14 n13 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs14n d14 n13 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR14 d14 n14 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn14b5 n14 cs5 m14b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp14b5 n14 cb5 m14b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc14b5 vss m14b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn14b4 n14 cs4 m14b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp14b4 n14 cb4 m14b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc14b4 vss m14b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n14 n14 vss 1f ; estimated wire
XMs15p d15 n14 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs15n d15 n14 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR15 d15 n15 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn15b5 n15 cs5 m15b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp15b5 n15 cb5 m15b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc15b5 vss m15b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn15b4 n15 cs4 m15b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp15b4 n15 cb4 m15b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc15b4 vss m15b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n15 n15 vss 1f ; estimated wire
XMs16p d16 n15 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs16n d16 n15 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR16 d16 n16 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn16b5 n16 cs5 m16b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp16b5 n16 cb5 m16b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc16b5 vss m16b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn16b4 n16 cs4 m16b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMp16b4 n16 cb4 m16b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 4
XMc16b4 vss m16b4 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n16 n16 vss 1f ; estimated wire
XMs17p d17 n16 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs17n d17 n16 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR17 d17 n17 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn17b5 n17 cs5 m17b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp17b5 n17 cb5 m17b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc17b5 vss m17b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn17b3 n17 cs3 m17b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp17b3 n17 cb3 m17b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc17b3 vss m17b3 vss vss sg13_lv_nmos w=0.79u l=0.5u ng=1 ; first capacitor of bit 3, sized for its weight
Cw_n17 n17 vss 1f ; estimated wire
XMs18p d18 n17 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs18n d18 n17 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR18 d18 n18 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn18b5 n18 cs5 m18b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp18b5 n18 cb5 m18b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc18b5 vss m18b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn18b3 n18 cs3 m18b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp18b3 n18 cb3 m18b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc18b3 vss m18b3 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n18 n18 vss 1f ; estimated wire
XMs19p d19 n18 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs19n d19 n18 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR19 d19 n19 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn19b5 n19 cs5 m19b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp19b5 n19 cb5 m19b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc19b5 vss m19b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn19b3 n19 cs3 m19b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp19b3 n19 cb3 m19b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc19b3 vss m19b3 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n19 n19 vss 1f ; estimated wire
XMs20p d20 n19 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs20n d20 n19 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR20 d20 n20 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn20b5 n20 cs5 m20b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp20b5 n20 cb5 m20b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc20b5 vss m20b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn20b3 n20 cs3 m20b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp20b3 n20 cb3 m20b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc20b3 vss m20b3 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n20 n20 vss 1f ; estimated wire
XMs21p d21 n20 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs21n d21 n20 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR21 d21 n21 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn21b5 n21 cs5 m21b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp21b5 n21 cb5 m21b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc21b5 vss m21b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn21b3 n21 cs3 m21b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp21b3 n21 cb3 m21b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc21b3 vss m21b3 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n21 n21 vss 1f ; estimated wire
XMs22p d22 n21 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs22n d22 n21 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR22 d22 n22 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn22b5 n22 cs5 m22b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp22b5 n22 cb5 m22b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc22b5 vss m22b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn22b3 n22 cs3 m22b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp22b3 n22 cb3 m22b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc22b3 vss m22b3 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n22 n22 vss 1f ; estimated wire
XMs23p d23 n22 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs23n d23 n22 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR23 d23 n23 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn23b5 n23 cs5 m23b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp23b5 n23 cb5 m23b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc23b5 vss m23b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn23b3 n23 cs3 m23b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp23b3 n23 cb3 m23b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc23b3 vss m23b3 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n23 n23 vss 1f ; estimated wire
XMs24p d24 n23 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs24n d24 n23 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR24 d24 n24 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn24b5 n24 cs5 m24b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp24b5 n24 cb5 m24b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc24b5 vss m24b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn24b3 n24 cs3 m24b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMp24b3 n24 cb3 m24b3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 3
XMc24b3 vss m24b3 vss vss sg13_lv_nmos w=0.72u l=0.5u ng=1 ; last capacitor of bit 3, sized for its weight
Cw_n24 n24 vss 1f ; estimated wire
XMs25p d25 n24 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs25n d25 n24 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR25 d25 n25 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn25b5 n25 cs5 m25b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp25b5 n25 cb5 m25b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc25b5 vss m25b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn25b2 n25 cs2 m25b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMp25b2 n25 cb2 m25b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMc25b2 vss m25b2 vss vss sg13_lv_nmos w=0.76u l=0.5u ng=1 ; first capacitor of bit 2, sized for its weight
Cw_n25 n25 vss 1f ; estimated wire
XMs26p d26 n25 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs26n d26 n25 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR26 d26 n26 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn26b5 n26 cs5 m26b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp26b5 n26 cb5 m26b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc26b5 vss m26b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn26b2 n26 cs2 m26b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMp26b2 n26 cb2 m26b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMc26b2 vss m26b2 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n26 n26 vss 1f ; estimated wire
XMs27p d27 n26 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs27n d27 n26 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR27 d27 n27 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn27b5 n27 cs5 m27b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp27b5 n27 cb5 m27b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc27b5 vss m27b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn27b2 n27 cs2 m27b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMp27b2 n27 cb2 m27b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMc27b2 vss m27b2 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
Cw_n27 n27 vss 1f ; estimated wire
XMs28p d28 n27 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs28n d28 n27 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR28 d28 n28 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn28b5 n28 cs5 m28b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp28b5 n28 cb5 m28b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc28b5 vss m28b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn28b2 n28 cs2 m28b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMp28b2 n28 cb2 m28b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 2
XMc28b2 vss m28b2 vss vss sg13_lv_nmos w=0.82u l=0.5u ng=1 ; last capacitor of bit 2, sized for its weight
Cw_n28 n28 vss 1f ; estimated wire
XMs29p d29 n28 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs29n d29 n28 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR29 d29 n29 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn29b5 n29 cs5 m29b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp29b5 n29 cb5 m29b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc29b5 vss m29b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn29b1 n29 cs1 m29b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 1
XMp29b1 n29 cb1 m29b1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 1
XMc29b1 vss m29b1 vss vss sg13_lv_nmos w=0.88u l=0.5u ng=1 ; first capacitor of bit 1, sized for its weight
Cw_n29 n29 vss 1f ; estimated wire
XMs30p d30 n29 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs30n d30 n29 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR30 d30 n30 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn30b5 n30 cs5 m30b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp30b5 n30 cb5 m30b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc30b5 vss m30b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn30b1 n30 cs1 m30b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 1
XMp30b1 n30 cb1 m30b1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 1
XMc30b1 vss m30b1 vss vss sg13_lv_nmos w=0.76u l=0.5u ng=1 ; last capacitor of bit 1, sized for its weight
Cw_n30 n30 vss 1f ; estimated wire
XMs31p d31 n30 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs31n d31 n30 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR31 d31 n31 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn31b5 n31 cs5 m31b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp31b5 n31 cb5 m31b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc31b5 vss m31b5 vss vss sg13_lv_nmos w=0.74u l=0.5u ng=1 ; capacitor, sets the unit step
XMn31b0 n31 cs0 m31b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half-size pass gate of bit 0
XMp31b0 n31 cb0 m31b0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; half-size pass gate of bit 0
XMc31b0 vss m31b0 vss vss sg13_lv_nmos w=0.41u l=0.5u ng=1 ; half cell of bit 0, sized for its weight
Cw_n31 n31 vss 1f ; estimated wire
XMs32p d32 n31 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs32n d32 n31 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR32 d32 n32 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMn32b5 n32 cs5 m32b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMp32b5 n32 cb5 m32b5 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; pass gate, one unit cell of bit 5
XMc32b5 vss m32b5 vss vss sg13_lv_nmos w=0.82u l=0.5u ng=1 ; last capacitor of bit 5, sized for its weight
XMn32b0 n32 cs0 m32b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half-size pass gate of bit 0
XMp32b0 n32 cb0 m32b0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; half-size pass gate of bit 0
XMc32b0 vss m32b0 vss vss sg13_lv_nmos w=0.41u l=0.5u ng=1 ; half cell of bit 0, sized for its weight
Cw_n32 n32 vss 1f ; estimated wire
* The last two stages carry pass gates held off, so the last loaded node sees the
* same next stage as every other node and the stages still come in pairs.
XMs33p d33 n32 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as a chain stage
XMs33n d33 n32 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as a chain stage
XR33 d33 n33 vss rppd w=0.5u l=4u ; as a chain stage
XMn33a n33 vss m33a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; dummy pass gate, off
XMp33a n33 vdd m33a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; dummy pass gate, off
XMn33b n33 vss m33b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; dummy pass gate, off
XMp33b n33 vdd m33b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; dummy pass gate, off
Cw_n33 n33 vss 1f ; estimated wire
XMs34p d34 n33 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as a chain stage
XMs34n d34 n33 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as a chain stage
XR34 d34 n34 vss rppd w=0.5u l=4u ; as a chain stage
XMn34a n34 vss m34a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; dummy pass gate, off
XMp34a n34 vdd m34a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; dummy pass gate, off
XMn34b n34 vss m34b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; dummy pass gate, off
XMp34b n34 vdd m34b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; dummy pass gate, off
Cw_n34 n34 vss 1f ; estimated wire

* OUTPUT SPLITTER
* The true side has two inverters and the complement a pass gate and one inverter,
* with a weak cross-coupled pair that makes ya and yb cross together.
XMyp y n34 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restores the slow chain edge
XMyn y n34 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; restores the slow chain edge
XMap ya y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; true side, first inverter
XMan ya y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; true side, first inverter
XMtn yb vdd y vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pass gate matched to the inverter
XMtp yb vss y vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pass gate matched to the inverter
XMk1p yb ya vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; keeper, quarter strength
XMk1n yb ya vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; keeper, quarter strength
XMk2p ya yb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; keeper, quarter strength
XMk2n ya yb vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ; keeper, quarter strength
XMop out ya vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; drives two flops and the clock spine
XMon out ya vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives two flops and the clock spine
XMbp outb yb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; same as the true side
XMbn outb yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; same as the true side
Cw_y y vss 1f ; estimated wire
Cw_ya ya vss 1f ; estimated wire
Cw_yb yb vss 1f ; estimated wire
.ends rx_delay
