rx_delay at code 0, each single bit and code 63, with a 1 GHz clock
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam supply={vdd}
.csparam half={vdd/2}

* SUPPLIES
* The delay cell and the two flops have supplies of their own for their currents.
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
* Both retiming flops on their own supply. The spine buffer is a kit buffer, and the
* clock inputs of the two first shift-register flops and of the divider are kit
* inverters of the same size as a kit flop's clock input. The flops' data changes
* every other sample, the average activity of PRBS7.
vdat datsrc 0 pulse(0 {vdd} 0.45n 40p 40p 1.96n 4n)
rdat datsrc datin 200
xbdat data datin vdd 0 sg13g2_buf_2
xfe data out qe qeb vdd_flops 0 rx_flop
xfo data outb qo qob vdd_flops 0 rx_flop
xspine spine out vdd 0 sg13g2_buf_4
xse0 se0ck out vdd 0 sg13g2_inv_1
xso0 so0ck out vdd 0 sg13g2_inv_1
xdiv divck outb vdd 0 sg13g2_inv_1
Cw_out out 0 12f ; estimated wire, clock to flop, first stages and spine buffer
Cw_outb outb 0 10f ; estimated wire, clock to flop and divider
Cw_data data 0 10f ; estimated wire
Cw_spine spine 0 8f ; estimated wire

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
