rx_delay at code 0, each single bit and code 63, with a 1 GHz clock
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam supply={vdd}
.csparam half={vdd/2}

* SUPPLIES
* The delay cell and its loads have supplies of their own for their currents.
vdd vdd 0 {vdd}
vdd_delay vdd_delay 0 {vdd}
vdd_flops vdd_flops 0 {vdd}

* CLOCK
* Two periods of the lane's clock, then low. Every output edge then belongs to the
* input edge of the same count. The first pulse leaves a chain that has been quiet,
* the second one a chain that its first pulse has filled as a periodic clock does.
vck cksrc 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n 2)
rck cksrc ckin 200
xbck clk ckin vdd 0 sg13g2_buf_2
Cw_clk clk 0 5f ; estimated wire, latch to delay cell

* CODE
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* DELAY CELL
xdut clk code5 code4 code3 code2 code1 code0 out outb vdd_delay 0 rx_delay

* LOAD AS IN THE LANE
* The delay cell drives the clock chain's loads of the lane: on out the even retiming
* flop, the eight shift-register stages and their wire, on outb the odd retiming flop,
* the first receive divider and its wire. Flops and divider have a supply of their own.
* The flops' data changes every other sample, the average activity of PRBS7. The
* divider is held in reset, which leaves the load on its clock input as it is.
vdat datsrc 0 pulse(0 {vdd} 0.45n 40p 40p 1.96n 4n)
rdat datsrc datin 200
xbdat data datin vdd 0 sg13g2_buf_2
vrst rstsrc 0 {vdd}
rrst rstsrc rst 1k
xfe data out qe qeb vdd_flops 0 rx_flop
xfo data outb qo qob vdd_flops 0 rx_flop
xse0 qe out se0 vdd_flops 0 rx_dff
xse1 se0 out se1 vdd_flops 0 rx_dff
xse2 se1 out se2 vdd_flops 0 rx_dff
xse3 se2 out se3 vdd_flops 0 rx_dff
xso0 qo out so0 vdd_flops 0 rx_dff
xso1 so0 out so1 vdd_flops 0 rx_dff
xso2 so1 out so2 vdd_flops 0 rx_dff
xso3 so2 out so3 vdd_flops 0 rx_dff
xdv2 outb rst ck500 ck500b vdd_flops 0 clk_div2
Cw_out out 0 20f ; estimated wire, clock to flop and the eight shift-register stages
Cw_outb outb 0 10f ; estimated wire, clock to flop and divider
Cw_data data 0 10f ; estimated wire

.control
* One transient a code. Each writes delay_code_N.txt, whose edges akesil/delay.py
* pairs by count and turns into the figures.
* A run stops 0.4 ns after the last output edge is due at 45 ps a code above the
* delay measured at code 0, which bounds every corner's step with room to spare. A
* shorter run leaves edges out, and the edge count then fails the figures.
* The operating point goes straight to source stepping. Newton from zero swings the
* long inverter chain between all high and all low, and gmin stepping fails at some
* codes and corners.
option noopiter gminsteps=0
setplot const
* second clock fall
let last_fall = 1.72e-9
let stop = last_fall + 4.5e-9
let base = 0
foreach code 0 1 2 4 8 16 32 63

  * CODE
  let level = supply*($code % 2)
  alter vc0 dc = $&level
  let level = supply*(floor($code/2) % 2)
  alter vc1 dc = $&level
  let level = supply*(floor($code/4) % 2)
  alter vc2 dc = $&level
  let level = supply*(floor($code/8) % 2)
  alter vc3 dc = $&level
  let level = supply*(floor($code/16) % 2)
  alter vc4 dc = $&level
  let level = supply*(floor($code/32) % 2)
  alter vc5 dc = $&level

  * TRANSIENT
  if $code gt 0
    let stop = last_fall + base + $code*45e-12 + 0.4e-9
  end
  tran 10p $&stop
  set transient = $curplot
  wrdata delay_code_{$code}.txt v(clk) v(out) v(outb) v(vdd)
  if $code eq 0
    meas tran t_in when v(clk)=$&half fall=2 > /dev/null
    meas tran t_out when v(out)=$&half fall=2 > /dev/null
    let delay0 = t_out - t_in
  end
  setplot const
  if $code eq 0
    let base = {$transient}.delay0
  end
  destroy $transient
end
.endc
.end
