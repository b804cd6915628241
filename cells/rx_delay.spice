.subckt rx_delay in code5 code4 code3 code2 code1 code0 out outb vdd vss

* CODE LINES
* Each bit has one inverter, whose output ties the sources and drains of all the
* bit's load devices, so a code input carries two gates. With the bit set the line is
* low and a load inverts under its node. With the bit clear the line sits at vdd, where
* no channel can form.
XMcb5p cb5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the line at vdd, off loads draw no channel charge
XMcb5n cb5 code5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; sinks the channel charge of 32 loads, one node at a time
XMcb4p cb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the line at vdd, off loads draw no channel charge
XMcb4n cb4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; sinks the channel charge of 16 loads, one node at a time
XMcb3p cb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the line at vdd, off loads draw no channel charge
XMcb3n cb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the channel charge of 8 loads, one node at a time
XMcb2p cb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the line at vdd, off loads draw no channel charge
XMcb2n cb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the channel charge of 4 loads, one node at a time
XMcb1p cb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the line at vdd, off loads draw no channel charge
XMcb1n cb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the channel charge of 2 loads, one node at a time
XMcb0p cb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; holds the line at vdd, off loads draw no channel charge
XMcb0n cb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sinks the channel charge of 2 loads, one node at a time
Cw_cb5 cb5 vss 20f ; estimated wire
Cw_cb4 cb4 vss 10f ; estimated wire
Cw_cb3 cb3 vss 5f ; estimated wire
Cw_cb2 cb2 vss 3f ; estimated wire
Cw_cb1 cb1 vss 2f ; estimated wire
Cw_cb0 cb0 vss 2f ; estimated wire

* INPUT
XMinp a0 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; small load on the input
XMinn a0 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small load on the input
Cw_a0 a0 vss 1f ; estimated wire

* CHAIN
* Each stage drives its node through a poly resistor. The inverter is strong against
* the resistor, so the resistor sets most of the node time constant.
* A load is an nmos whose gate is the node and whose source and drain are its bit's
* line. It adds its gate capacitance only while the node is above its threshold, so
* its weight falls where the threshold is high and the inverters are slow, and the
* range spreads about 1.3 times from the slow to the fast corner.
* Bit 5 has one load on each of nodes 1 to 32. Bits 4 to 1 fill nodes 1 to 30 once,
* and bit 0 is a pair of half loads on nodes 31 and 32. Every bit has as many loads
* on odd nodes as on even ones, so the rise and the fall of an edge see about the same
* added delay. A load adds less on a rising node than on a falling one, so each bit's
* odd and even loads differ in width to trim its rising input edge against its falling
* one. Bit 5's weight gains on the sum of the lower bits by about 25 ps from ss_cold to
* ff_hot, so the widths centre the step into code 32 between those corners.
XMs1p d1 a0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs1n d1 a0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR1 d1 n1 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv1b5 cb5 n1 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv1b4 cb4 n1 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n1 n1 vss 1f ; estimated wire
XMs2p d2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs2n d2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR2 d2 n2 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv2b5 cb5 n2 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv2b4 cb4 n2 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n2 n2 vss 1f ; estimated wire
XMs3p d3 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs3n d3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR3 d3 n3 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv3b5 cb5 n3 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv3b4 cb4 n3 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n3 n3 vss 1f ; estimated wire
XMs4p d4 n3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs4n d4 n3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR4 d4 n4 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv4b5 cb5 n4 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv4b4 cb4 n4 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n4 n4 vss 1f ; estimated wire
XMs5p d5 n4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs5n d5 n4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR5 d5 n5 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv5b5 cb5 n5 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv5b4 cb4 n5 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n5 n5 vss 1f ; estimated wire
XMs6p d6 n5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs6n d6 n5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR6 d6 n6 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv6b5 cb5 n6 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv6b4 cb4 n6 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n6 n6 vss 1f ; estimated wire
XMs7p d7 n6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs7n d7 n6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR7 d7 n7 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv7b5 cb5 n7 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv7b4 cb4 n7 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n7 n7 vss 1f ; estimated wire
XMs8p d8 n7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs8n d8 n7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR8 d8 n8 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv8b5 cb5 n8 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv8b4 cb4 n8 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n8 n8 vss 1f ; estimated wire
XMs9p d9 n8 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs9n d9 n8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR9 d9 n9 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv9b5 cb5 n9 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv9b4 cb4 n9 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n9 n9 vss 1f ; estimated wire
XMs10p d10 n9 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs10n d10 n9 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR10 d10 n10 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv10b5 cb5 n10 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv10b4 cb4 n10 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n10 n10 vss 1f ; estimated wire
XMs11p d11 n10 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs11n d11 n10 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR11 d11 n11 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv11b5 cb5 n11 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv11b4 cb4 n11 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n11 n11 vss 1f ; estimated wire
XMs12p d12 n11 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs12n d12 n11 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR12 d12 n12 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv12b5 cb5 n12 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv12b4 cb4 n12 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n12 n12 vss 1f ; estimated wire
XMs13p d13 n12 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs13n d13 n12 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR13 d13 n13 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv13b5 cb5 n13 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv13b4 cb4 n13 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n13 n13 vss 1f ; estimated wire
XMs14p d14 n13 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs14n d14 n13 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR14 d14 n14 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv14b5 cb5 n14 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv14b4 cb4 n14 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n14 n14 vss 1f ; estimated wire
XMs15p d15 n14 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs15n d15 n14 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR15 d15 n15 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv15b5 cb5 n15 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv15b4 cb4 n15 cb4 vss sg13_lv_nmos w=1.600u l=0.5u ng=1 ; load of bit 4, odd node, sized for its weight
Cw_n15 n15 vss 1f ; estimated wire
XMs16p d16 n15 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs16n d16 n15 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR16 d16 n16 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv16b5 cb5 n16 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv16b4 cb4 n16 cb4 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 4, even node, sized for its weight
Cw_n16 n16 vss 1f ; estimated wire
XMs17p d17 n16 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs17n d17 n16 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR17 d17 n17 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv17b5 cb5 n17 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv17b3 cb3 n17 cb3 vss sg13_lv_nmos w=1.760u l=0.5u ng=1 ; load of bit 3, odd node, sized for its weight
Cw_n17 n17 vss 1f ; estimated wire
XMs18p d18 n17 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs18n d18 n17 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR18 d18 n18 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv18b5 cb5 n18 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv18b3 cb3 n18 cb3 vss sg13_lv_nmos w=1.265u l=0.5u ng=1 ; load of bit 3, even node, sized for its weight
Cw_n18 n18 vss 1f ; estimated wire
XMs19p d19 n18 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs19n d19 n18 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR19 d19 n19 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv19b5 cb5 n19 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv19b3 cb3 n19 cb3 vss sg13_lv_nmos w=1.760u l=0.5u ng=1 ; load of bit 3, odd node, sized for its weight
Cw_n19 n19 vss 1f ; estimated wire
XMs20p d20 n19 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs20n d20 n19 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR20 d20 n20 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv20b5 cb5 n20 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv20b3 cb3 n20 cb3 vss sg13_lv_nmos w=1.265u l=0.5u ng=1 ; load of bit 3, even node, sized for its weight
Cw_n20 n20 vss 1f ; estimated wire
XMs21p d21 n20 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs21n d21 n20 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR21 d21 n21 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv21b5 cb5 n21 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv21b3 cb3 n21 cb3 vss sg13_lv_nmos w=1.760u l=0.5u ng=1 ; load of bit 3, odd node, sized for its weight
Cw_n21 n21 vss 1f ; estimated wire
XMs22p d22 n21 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs22n d22 n21 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR22 d22 n22 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv22b5 cb5 n22 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv22b3 cb3 n22 cb3 vss sg13_lv_nmos w=1.265u l=0.5u ng=1 ; load of bit 3, even node, sized for its weight
Cw_n22 n22 vss 1f ; estimated wire
XMs23p d23 n22 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs23n d23 n22 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR23 d23 n23 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv23b5 cb5 n23 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv23b3 cb3 n23 cb3 vss sg13_lv_nmos w=1.760u l=0.5u ng=1 ; load of bit 3, odd node, sized for its weight
Cw_n23 n23 vss 1f ; estimated wire
XMs24p d24 n23 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs24n d24 n23 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR24 d24 n24 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv24b5 cb5 n24 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv24b3 cb3 n24 cb3 vss sg13_lv_nmos w=1.265u l=0.5u ng=1 ; load of bit 3, even node, sized for its weight
Cw_n24 n24 vss 1f ; estimated wire
XMs25p d25 n24 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs25n d25 n24 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR25 d25 n25 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv25b5 cb5 n25 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv25b2 cb2 n25 cb2 vss sg13_lv_nmos w=1.700u l=0.5u ng=1 ; load of bit 2, odd node, sized for its weight
Cw_n25 n25 vss 1f ; estimated wire
XMs26p d26 n25 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs26n d26 n25 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR26 d26 n26 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv26b5 cb5 n26 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv26b2 cb2 n26 cb2 vss sg13_lv_nmos w=1.295u l=0.5u ng=1 ; load of bit 2, even node, sized for its weight
Cw_n26 n26 vss 1f ; estimated wire
XMs27p d27 n26 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs27n d27 n26 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR27 d27 n27 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv27b5 cb5 n27 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv27b2 cb2 n27 cb2 vss sg13_lv_nmos w=1.700u l=0.5u ng=1 ; load of bit 2, odd node, sized for its weight
Cw_n27 n27 vss 1f ; estimated wire
XMs28p d28 n27 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs28n d28 n27 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR28 d28 n28 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv28b5 cb5 n28 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv28b2 cb2 n28 cb2 vss sg13_lv_nmos w=1.295u l=0.5u ng=1 ; load of bit 2, even node, sized for its weight
Cw_n28 n28 vss 1f ; estimated wire
XMs29p d29 n28 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs29n d29 n28 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR29 d29 n29 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv29b5 cb5 n29 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv29b1 cb1 n29 cb1 vss sg13_lv_nmos w=1.635u l=0.5u ng=1 ; load of bit 1, odd node, sized for its weight
Cw_n29 n29 vss 1f ; estimated wire
XMs30p d30 n29 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs30n d30 n29 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR30 d30 n30 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv30b5 cb5 n30 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv30b1 cb1 n30 cb1 vss sg13_lv_nmos w=1.485u l=0.5u ng=1 ; load of bit 1, even node, sized for its weight
Cw_n30 n30 vss 1f ; estimated wire
XMs31p d31 n30 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs31n d31 n30 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR31 d31 n31 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv31b5 cb5 n31 cb5 vss sg13_lv_nmos w=1.595u l=0.5u ng=1 ; load of bit 5, odd node, sized for its weight
XMv31b0 cb0 n31 cb0 vss sg13_lv_nmos w=0.745u l=0.5u ng=1 ; half load of bit 0, odd node, sized for its weight
Cw_n31 n31 vss 1f ; estimated wire
XMs32p d32 n31 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; strong against the resistor
XMs32n d32 n31 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; strong against the resistor
XR32 d32 n32 vss rppd w=0.5u l=4u ; 2.2 kohm with both heads, sets the tracking
XMv32b5 cb5 n32 cb5 vss sg13_lv_nmos w=1.385u l=0.5u ng=1 ; load of bit 5, even node, sized for its weight
XMv32b0 cb0 n32 cb0 vss sg13_lv_nmos w=0.795u l=0.5u ng=1 ; half load of bit 0, even node, sized for its weight
Cw_n32 n32 vss 1f ; estimated wire
XMs33p d33 n32 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as a chain stage
XMs33n d33 n32 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as a chain stage
XR33 d33 n33 vss rppd w=0.5u l=4u ; as a chain stage
* The last two stages carry loads held off, so the last loaded node sees the same
* next stage as every other node and the stages still come in pairs.
XMv33a vdd n33 vdd vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; load held off, as on every other node
XMv33b vdd n33 vdd vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; load held off, as on every other node
Cw_n33 n33 vss 1f ; estimated wire
XMs34p d34 n33 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; as a chain stage
XMs34n d34 n33 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as a chain stage
XR34 d34 n34 vss rppd w=0.5u l=4u ; as a chain stage
XMv34a vdd n34 vdd vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; load held off, as on every other node
XMv34b vdd n34 vdd vss sg13_lv_nmos w=1.5u l=0.5u ng=1 ; load held off, as on every other node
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
