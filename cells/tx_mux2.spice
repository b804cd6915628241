.subckt tx_mux2 d0 d1 ck ckb q vdd vss

* LOCAL CLOCK
XMcn1 cn ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; drives three gates
XMcp1 cn ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; twice the nmos for equal edges
XMcn2 cp cn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; same load as cn
XMcp2 cp cn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; twice the nmos for equal edges
XMdn cd ckb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; dummy, gives ckb the load that cn puts on ck
XMdp cd ckb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; dummy, gives ckb the load that cn puts on ck

* FLOP ON D0, MASTER OPEN WHILE CK IS HIGH
* Both inputs are captured on the falling edge of ck, one full ck period after the
* dividers (clocked from the complement) move them. d0 is shown while ck is high and
* d1 while ck is low, so d1 goes through a latch that opens on the rising edge. Each
* path then changes only while the other one is selected, and q shows no runt.
XMa1n d0 cp m0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; input gate, passes the low level
XMa1p d0 cn m0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; input gate, passes the high level
XMa2n m0b m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the slave gate
XMa2p m0b m0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; twice the nmos for equal edges
XMa3p m0 m0b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMa3n m0 m0b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMa5n m0b cn s0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; slave gate, passes the low level
XMa5p m0b cp s0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; slave gate, passes the high level
XMa6n q0 s0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives the select inverter and a keeper
XMa6p q0 s0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos for equal edges
XMa7p s0 q0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMa7n s0 q0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it

* FLOP ON D1, SAME EDGE
XMb1n d1 cp m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; input gate, passes the low level
XMb1p d1 cn m1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; input gate, passes the high level
XMb2n m1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the slave gate
XMb2p m1b m1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; twice the nmos for equal edges
XMb3p m1 m1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMb3n m1 m1b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMb5n m1b cn s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; slave gate, passes the low level
XMb5p m1b cp s1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; slave gate, passes the high level
XMb6n q1 s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives the latch gate and a keeper
XMb6p q1 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos for equal edges
XMb7p s1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMb7n s1 q1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it

* LATCH ON D1, OPEN WHILE CK IS HIGH
XMl1n q1 cp l1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; latch gate, passes the low level
XMl1p q1 cn l1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; latch gate, passes the high level
XMl2n l1b l1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the keeper and a select stage
XMl2p l1b l1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; twice the nmos for equal edges
XMl3p l1 l1b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMl3n l1 l1b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it

* SELECT, D0 WHILE CK IS HIGH
* The clock devices sit next to x, so that the select edge, not the data, times q.
XMi0n q0b q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; off the timed path, q0 settles half a period early
XMi0p q0b q0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; twice the nmos for equal edges
XMs0p1 xa q0b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; stack of two, drives x
XMs0p2 x ckb xa vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; select device, on while ckb is low
XMs0n2 x ck xb vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; select device, on while ck is high
XMs0n1 xb q0b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack of two, drives x
XMs1p1 xc l1b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; stack of two, drives x
XMs1p2 x ck xc vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; select device, on while ck is low
XMs1n2 x ckb xd vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; select device, on while ckb is high
XMs1n1 xd l1b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; stack of two, drives x

* OUTPUT
XMyn y x vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; taper of about 3 into the output stage
XMyp y x vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ; twice the nmos for equal edges
XMon q y vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 ; tx_driver input and 200 um of wire
XMop q y vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=4 ; twice the nmos for equal edges
.ends tx_mux2
