* lane: transmitting die, coils and receiving die of one data bit and its forwarded clock
.subckt lane p0 p1 p2 p3 p4 p5 p6 p7 ck rst en_data en_clk rst_rx hyst_en
+ tdat5 tdat4 tdat3 tdat2 tdat1 tdat0 tclk5 tclk4 tclk3 tclk2 tclk1 tclk0
+ ddat5 ddat4 ddat3 ddat2 ddat1 ddat0 dclk5 dclk4 dclk3 dclk2 dclk1 dclk0
+ w0 w1 w2 w3 w4 w5 w6 w7 ck250r ck125r ck250 ck125 nrz_dat nrz_clk
+ ta_p ta_n tb_p tb_n ra_p ra_n rb_p rb_n vdd_tx vdd_rx vss

* TRANSMITTING DIE
xtx p0 p1 p2 p3 p4 p5 p6 p7 ck rst en_data en_clk td_p td_n tc_p tc_n ck250 ck125 vdd_tx vss tx_lane

* COILS
xch ta_p ta_n td_p td_n tc_p tc_n tb_p tb_n ra_p ra_n rd_p rd_n rc_p rc_n rb_p rb_n vss channel

* RECEIVE CHAINS
* The data chain carries a delay cell at a fixed code, so that a trained clock code
* near the data code leaves both paths matched over supply and temperature.
xrxd rd_p rd_n hyst_en tdat5 tdat4 tdat3 tdat2 tdat1 tdat0 ddat5 ddat4 ddat3 ddat2 ddat1 ddat0
+ nrz_dat dat datb vdd_rx vss rx_lane
xrxc rc_p rc_n hyst_en tclk5 tclk4 tclk3 tclk2 tclk1 tclk0 dclk5 dclk4 dclk3 dclk2 dclk1 dclk0
+ nrz_clk ckr ckrb vdd_rx vss rx_lane
Cw_dat dat vss 10f ; delay cell to both flops, about 60 um
Cw_ckr ckr vss 20f ; clock to flop and the eight shift-register stages
Cw_ckrb ckrb vss 12f ; clock to flop, divider and the five dummy stages beside it

* RETIMING
xfe dat ckr qe qeb vdd_rx vss rx_flop
xfo dat ckrb qo qob vdd_rx vss rx_flop

* DESERIALISER CLOCKS
* The dividers run from the falling edge so that the parallel capture lands half a
* period after the shift registers move.
xdv2 ckrb rst_rx ck500r ck500rb vdd_rx vss clk_div2
xdv4 ck500r rst_rx ck250i ck250ib vdd_rx vss clk_div2
xdv8 ck250i rst_rx ck125r ck125rb vdd_rx vss clk_div2
xbw ck250r ck250i vdd_rx vss sg13g2_buf_4
Cw_ck250 ck250r vss 8f ; capture spine of eight flops

* SHIFT REGISTERS, EVEN AND ODD BITS
* Every stage takes the unbuffered clock. A spine buffer delays its stages by about as
* much as rx_dff's clock-to-q, so a stage behind it would race the first one.
xse0 qe ckr se0 vdd_rx vss rx_dff
xse1 se0 ckr se1 vdd_rx vss rx_dff
xse2 se1 ckr se2 vdd_rx vss rx_dff
xse3 se2 ckr se3 vdd_rx vss rx_dff
xso0 qo ckr so0 vdd_rx vss rx_dff
xso1 so0 ckr so1 vdd_rx vss rx_dff
xso2 so1 ckr so2 vdd_rx vss rx_dff
xso3 so2 ckr so3 vdd_rx vss rx_dff

* PARALLEL CAPTURE
* w0 is the oldest bit of the word: se3 was sampled on the rising edge before so3.
xw0 se3 ck250r w0 vdd_rx vss rx_dff
xw1 so3 ck250r w1 vdd_rx vss rx_dff
xw2 se2 ck250r w2 vdd_rx vss rx_dff
xw3 so2 ck250r w3 vdd_rx vss rx_dff
xw4 se1 ck250r w4 vdd_rx vss rx_dff
xw5 so1 ck250r w5 vdd_rx vss rx_dff
xw6 se0 ck250r w6 vdd_rx vss rx_dff
xw7 so0 ck250r w7 vdd_rx vss rx_dff

* DUMMY CLOCK LOADS
* Five rx_dff clock inputs on ckrb, with the divider, make up for the shift registers on
* ckr, so that ckrb rises as ckr falls. Seven, the count that matches the gate area, with
* the wire of ckr make ckrb rise 8 ps late at tt. The input is held high, which keeps
* every internal node still.
xdm0 vdd_rx ckrb dm0 vdd_rx vss rx_dff
xdm1 vdd_rx ckrb dm1 vdd_rx vss rx_dff
xdm2 vdd_rx ckrb dm2 vdd_rx vss rx_dff
xdm3 vdd_rx ckrb dm3 vdd_rx vss rx_dff
xdm4 vdd_rx ckrb dm4 vdd_rx vss rx_dff
.ends lane
