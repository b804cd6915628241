.subckt rx_dff d ck q vdd vss

* INPUT LATCH, TRANSPARENT WHILE CK IS LOW
XMp1 n1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; series pair sets the setup time, about 90 ps at ss_hot
XMp2 a ck n1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ; series pair sets the setup time, about 90 ps at ss_hot
XMn1 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; single device, light load on d

* PRECHARGED STAGE, EVALUATES WHILE CK IS HIGH
XMp3 b ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; precharges a small node within half a period
XMn2 b a m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; discharge of b sets the hold time
XMn3 m ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; discharge of b sets the hold time

* OUTPUT LATCH, TRANSPARENT WHILE CK IS HIGH
* The clocked device sits next to qb, so that qb never shares charge with k while ck is low.
XMp4 qb b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; beats the keeper's pull-down
XMn4 qb ck k vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak stack, so b falls before qb moves much
XMn5 k b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; weak stack, so b falls before qb moves much

* OUTPUT AND KEEPER
* A weak inverter closes a loop around the output inverter, so that qb is held while ck
* is low and has a defined level at the operating point.
XMqp q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; next flop's input and wire
XMqn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; next flop's input and wire
XMkp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; keeper, overdriven by the output latch
XMkn qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; keeper, overdriven by the output latch
.ends rx_dff
