.subckt clk_div2 ck rst q qb vdd vss

* LOCAL CLOCK AND RESET
XMcn1 ckn ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; drives two gates
XMcp1 ckn ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos for equal edges
XMcn2 ckp ckn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; same load as ckn
XMcp2 ckp ckn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; twice the nmos for equal edges
XMrn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static path, speed not needed
XMrp rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static path, speed not needed

* MASTER, TRANSPARENT WHILE CK IS LOW
XMt1n qb ckn m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; input gate, passes the low level
XMt1p qb ckp m vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; input gate, passes the high level
XMan1 mb m na vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; nand stack of two, doubled
XMan2 na rstb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; nand stack of two, doubled
XMap1 mb m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; single pull-up of the nand
XMap2 mb rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; reset pull-up, holds mb high
XMkp1 m mb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMkn1 m mb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it

* SLAVE, TRANSPARENT WHILE CK IS HIGH
XMt2n mb ckp s vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; drives the nor, the keeper and the q stage
XMt2p mb ckn s vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ; drives the nor, the keeper and the q stage
XMon1 qi s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nor pull-down, light load
XMon2 qi rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; reset pull-down, holds qi low
XMop2 nb rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; nor stack of two, doubled
XMop1 qi s nb vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; nor stack of two, doubled
XMsp1 s qi vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it
XMsn1 s qi vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ; weak keeper, long so the gate overdrives it

* OUTPUTS
* q is taken from the slave node rather than from qi, so that q leads qb by one nor
* delay instead of two gates. Reset still holds q low, because it drives s high through
* the slave gate (ck high) or the slave keeper (ck low).
XMqn q s vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; two tx_mux2 clock pins and wire
XMqp q s vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 ; twice the nmos for equal edges
XMbn qb qi vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ; two tx_mux2 clock pins, next divider and wire
XMbp qb qi vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 ; twice the nmos for equal edges
.ends clk_div2
