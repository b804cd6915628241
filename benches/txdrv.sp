txdrv: coil driver with its coil pair, peak current, static current and received pulse
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/channel/coils.spice

* SUPPLIES
* The driver stage has its own source so that static_ua and energy_pj see only tx_driver.
Vdrv vdrv 0 {vdd}
Vopen vopen 0 {vdd}
Voff voff 0 {vdd}
Vlogic vlogic 0 {vdd}

* DATA AND ENABLE
* The edges at 1, 3 and 5 ns stand alone for damping, energy and the open-circuit pulse.
* Those at 6 to 8 ns come two bits and one bit apart, then data holds high to the end.
* Each driver has its own kit buffer, as it would behind the serialiser.
Vdata dsrc 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd} 3.03n 0 5n 0 5.03n {vdd} 6n {vdd} 6.03n 0
+ 7n 0 7.03n {vdd} 7.5n {vdd} 7.53n 0 8n 0 8.03n {vdd})
Rdata dsrc dbuf 1k
Xdata d dbuf vlogic 0 sg13g2_buf_2
Ropen dsrc dbufopen 1k
Xdataopen dopen dbufopen vlogic 0 sg13g2_buf_2
Roff dsrc dbufoff 1k
Xdataoff doff dbufoff vlogic 0 sg13g2_buf_2
Ven ensrc 0 {vdd}
Renable ensrc enbuf 1k
Xenable en enbuf vlogic 0 sg13g2_buf_2
Voffen offsrc 0 0
Roffen offsrc offbuf 1k
Xoffen enoff offbuf vlogic 0 sg13g2_buf_2

* DRIVER, COIL AND RECEIVER LOAD
Xdrv d en coilp coiln vdrv 0 tx_driver
Vsense coilp tp 0
Xcoil tp coiln rp rn 0 coil_pair
Rterm rp rn 200
Cin rp rn 100f
Rbias rn 0 1meg

* SAME DRIVER, RECEIVE COIL OPEN
Xdrvopen dopen en opencp opencn vopen 0 tx_driver
Xcoilopen opencp opencn orp orn 0 coil_pair
Robias orn 0 1meg

* DRIVER HELD OFF
Xdrvoff doff enoff offcp offcn voff 0 tx_driver
Voffsense offcp offtp 0
Xcoiloff offtp offcn offrp offrn 0 coil_pair
Roffterm offrp offrn 200
Roffbias offrn 0 1meg

.tran 1p 16n
* The loop reaches a rail only through the bridge, which is off at the solver's first guess,
* so at -40 C the operating point starts from a singular matrix. A 1 Tohm shunt on every
* node avoids that and adds about 1 pA a node.
.option rshunt=1e12

* PEAK COIL CURRENT
* Each pulse is looked for from 0.2 to 0.7 ns after its data edge, which covers the driver
* delay from ff to ss.
.meas tran coil1 max i(vsense) from=1.2n to=1.7n
.meas tran coil2 min i(vsense) from=3.2n to=3.7n
.meas tran coil3 max i(vsense) from=5.2n to=5.7n
.meas tran coil4 min i(vsense) from=6.2n to=6.7n
.meas tran coil5 max i(vsense) from=7.2n to=7.7n
.meas tran coil6 min i(vsense) from=7.7n to=8.2n
.meas tran coil7 max i(vsense) from=8.2n to=8.7n
.meas tran coil_peak_ma param='1e3*min(min(min(coil1, -coil2), min(coil3, -coil4)), min(min(coil5, -coil6), coil7))'

* LOOP RESISTANCE
* Drop across bridge and rppd weighted by the coil current over the first pulse, so the
* bridge's loss while it switches counts as loop resistance.
.meas tran loss integ par('(v(vdrv) - v(xdrv.sidep) + v(xdrv.mid) - v(coilp) + v(coiln) - v(xdrv.midn) + v(xdrv.siden))*i(vsense)')
+ from=1n to=3.1n
.meas tran isquare integ par('i(vsense)*i(vsense)') from=1n to=3.1n
.meas tran loop_ohm param='loss/isquare'

* DAMPING
* For a series RLC loop stepped at t0, the current pulse has mean time 2 zeta/wn after t0 and
* variance (4 zeta^2 - 2)/wn^2, so zeta follows from the pulse moments alone. The step time
* is where the bridge voltage crosses zero.
.meas tran upstart when par('v(xdrv.sidep)-v(xdrv.siden)')=0 rise=1 td=1n
.meas tran upcharge integ i(vsense) from=1n to=3.1n
.meas tran upfirst integ par('i(vsense)*time') from=1n to=3.1n
.meas tran upsecond integ par('i(vsense)*time*time') from=1n to=3.1n
.meas tran upmean param='upfirst/upcharge - upstart'
.meas tran upspread param='upsecond/upcharge - (upfirst/upcharge)**2'
.meas tran upzeta param='1/sqrt(2*(1 - upspread/(upmean*upmean)))'
.meas tran downstart when par('v(xdrv.sidep)-v(xdrv.siden)')=0 fall=1 td=3n
.meas tran downcharge integ i(vsense) from=3n to=5.1n
.meas tran downfirst integ par('i(vsense)*time') from=3n to=5.1n
.meas tran downsecond integ par('i(vsense)*time*time') from=3n to=5.1n
.meas tran downmean param='downfirst/downcharge - downstart'
.meas tran downspread param='downsecond/downcharge - (downfirst/downcharge)**2'
.meas tran downzeta param='1/sqrt(2*(1 - downspread/(downmean*downmean)))'
.meas tran damping_ratio param='min(upzeta, downzeta)'

* RECEIVED PULSE
.meas tran rx1 max par('v(rp)-v(rn)') from=1.2n to=1.7n
.meas tran rx2 min par('v(rp)-v(rn)') from=3.2n to=3.7n
.meas tran rx3 max par('v(rp)-v(rn)') from=5.2n to=5.7n
.meas tran rx4 min par('v(rp)-v(rn)') from=6.2n to=6.7n
.meas tran rx5 max par('v(rp)-v(rn)') from=7.2n to=7.7n
.meas tran rx6 min par('v(rp)-v(rn)') from=7.7n to=8.2n
.meas tran rx7 max par('v(rp)-v(rn)') from=8.2n to=8.7n
.meas tran rx_pulse_mv param='1e3*min(min(min(rx1, -rx2), min(rx3, -rx4)), min(min(rx5, -rx6), rx7))'
.meas tran trail1 min par('v(rp)-v(rn)') from=1.2n to=1.7n
.meas tran trail2 max par('v(rp)-v(rn)') from=3.2n to=3.7n
.meas tran trail3 min par('v(rp)-v(rn)') from=5.2n to=5.7n
.meas tran trail4 max par('v(rp)-v(rn)') from=6.2n to=6.7n
.meas tran trail5 min par('v(rp)-v(rn)') from=7.2n to=7.7n
.meas tran trail6 max par('v(rp)-v(rn)') from=7.7n to=8.2n
.meas tran trail7 min par('v(rp)-v(rn)') from=8.2n to=8.7n
.meas tran rx_trail_mv param='1e3*max(max(max(-trail1, trail2), max(-trail3, trail4)), max(max(-trail5, trail6), -trail7))'

* OPEN-CIRCUIT PULSE
* Only the edges that stand alone, because the open coil rings at its self-resonance.
.meas tran open1 max par('v(orp)-v(orn)') from=1.2n to=1.7n
.meas tran open2 min par('v(orp)-v(orn)') from=3.2n to=3.7n
.meas tran open3 max par('v(orp)-v(orn)') from=5.2n to=5.7n
.meas tran open_pulse_mv param='1e3*min(min(open1, -open2), open3)'

* BRIDGE EDGES
* The loop current's IR drop holds the bridge outputs below 90 percent of their swing during
* the pulse, so the edge is timed from 30 to 70 percent of the 2 vdd step across the bridge
* and doubled to a 10-90 percent figure.
.meas tran upfrom when par('v(xdrv.sidep)-v(xdrv.siden)')={-0.4*vdd} rise=1 td=0.9n
.meas tran upto when par('v(xdrv.sidep)-v(xdrv.siden)')={0.4*vdd} rise=1 td=0.9n
.meas tran downfrom when par('v(xdrv.sidep)-v(xdrv.siden)')={0.4*vdd} fall=1 td=2.9n
.meas tran downto when par('v(xdrv.sidep)-v(xdrv.siden)')={-0.4*vdd} fall=1 td=2.9n
.meas tran edge_ps param='2e12*max(upto - upfrom, downto - downfrom)'

* ENERGY AND STATIC CURRENT
* Two edges between 0.5 and 5.1 ns, each tail settled before the window ends.
.meas tran edrive integ par('-v(vdrv)*i(vdrv)') from=0.5n to=5.1n
.meas tran energy_pj param='1e12*edrive/2'

* The charge through the coil, drawn at vdd, is the series capacitor's 2 C VDD^2. The rest of
* energy_pj is overhead: predriver, bridge gates and drains, and crowbar current.
.meas tran loop_pj param='1e12*vdd*(upcharge - downcharge)/2'
.meas tran overhead_pj param='energy_pj - loop_pj'
.meas tran istatic avg i(vdrv) from=11n to=16n
.meas tran static_ua param='-1e6*istatic'

* DRIVER OFF
.meas tran offhigh max i(voffsense) from=0.5n to=16n
.meas tran offlow min i(voffsense) from=0.5n to=16n
.meas tran off_peak_ma param='1e3*max(offhigh, -offlow)'
.end
