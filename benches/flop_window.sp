rx_flop sampling window against its clock edge
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param rstart=-200p fstart=-200p step=7.5p
.csparam supply={vdd}
.csparam half={vdd/2}

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
vck cksrc 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck cksrc ckin 200
xbck ck ckin vdd 0 sg13g2_buf_4
Cwck ck 0 5f ; estimated wire

* DATA
* The data toggles once a clock period, and its period is longer by 2*step every two
* toggles. Toggle m lands near clock edge m+2, rising toggles at rstart + m*step from
* it and falling toggles at fstart + (m-1)*step.
vd dsrc 0 pulse(0 {vdd} {1.5n+rstart} 40p 40p {1n+fstart-rstart-40p} {2n+2*step})
rd dsrc din 200
xbd d din vdd 0 sg13g2_buf_2
Cwd d 0 5f ; estimated wire

* FLOP AND ITS LOAD
xdut d ck q qb vdd 0 rx_flop
xnext q ck nq vdd 0 rx_dff
Cwq q 0 3f ; estimated wire
Cwn nq 0 2f ; estimated wire to the next stage
Cwqb qb 0 1f ; estimated wire

.control
* A coarse sweep finds each direction's setup and hold edges, and a fine sweep runs from
* each setup edge across the wider window. Each sweep writes every toggle's offset, skew
* and q level, and akesil.window works out the window from them. It also checks that
* the fine sweep lies where the coarse one puts it.
* The coarse sweep runs from 200 ps before the clock edge to 400 ps after it, so that a
* flop deciding well after its edge still shows a hold edge.
* The working vectors live in the const plot, so they survive the transient plots.
* Files of an earlier run are removed first, so that none stands in for a sweep that
* did not run.
shell rm -f sweep_coarse.txt sweep_fine.txt clock_to_q.txt
set numdgt = 12
set wr_vecnames
setplot const
let cycles = 82
let start = vector(2)*0 - 200e-12
let step = 7.5e-12
let clock_edge = vector(2)
let q_edge = vector(2)

foreach sweep 1 2
  setplot const
  let data_rising = vector(cycles)
  let data_offset = vector(cycles)
  let data_skew = vector(cycles)
  let q_level = vector(cycles)
  let outcome = vector(cycles)
  let rising_start = start[1]
  let falling_start = start[0]
  alterparam rstart = $&rising_start
  alterparam fstart = $&falling_start
  alterparam step = $&step
  reset
  tran 2p 83.6n
  set transient = $curplot
  setplot const

  * TOGGLES
  let m = 0
  while m lt cycles
    let r = 1 - m % 2
    let data_rising[m] = r
    let data_offset[m] = start[r] + (m - 1 + r)*step
    let edge = m + 2
    let crossing = m + 1
    setplot $transient
    meas tran tck when v(ck)=$&half rise=$&edge > /dev/null
    meas tran tdat when v(d)=$&half cross=$&crossing > /dev/null
    * q is read 0.9 ns after the edge, just before the next one, so the window is that of
    * the decision and a slow output shows in the clock-to-q instead. A flop that decides
    * late can pass half a period (460 ps at ss_hot with a tail ten times too long), and a
    * q read in mid-swing would count as unresolved at every offset.
    let check = tck + 0.9e-9
    meas tran qv find v(q) at=$&check > /dev/null
    let data_skew[m] = tdat - tck
    let q_level[m] = qv/supply
    if ($sweep eq 1) and (m lt 2)
      meas tran tq when v(q)=$&half cross=1 td=$&tck > /dev/null
      let clock_edge[m] = tck
      let q_edge[m] = tq
    end
    setplot const

    * A level within 20 % of the new rail is the new value (1), within 20 % of the
    * old rail the old one (-1). Anything between is unresolved (0).
    let distance = abs(q_level[m] - r)
    let outcome[m] = (distance lt 0.2) - (distance gt 0.8)
    let m = m + 1
  end
  destroy $transient

  * SAMPLES
  * let on a name that the const plot holds writes into the const vector, even from
  * another plot, so the written vectors have names of their own.
  set file = sweep_coarse.txt
  if $sweep eq 2
    set file = sweep_fine.txt
  end
  setplot new
  set samples = $curplot
  let toggle = vector(const.cycles)
  let rising = const.data_rising
  let offset = const.data_offset
  let skew = const.data_skew
  let level = const.q_level
  setscale toggle
  wrdata $file rising offset skew level
  if $sweep eq 1
    let pair = vector(2)
    let clock = const.clock_edge
    let q = const.q_edge
    setscale pair
    wrdata clock_to_q.txt clock q
  end
  setplot const
  destroy $samples

  * FINE SWEEP
  * The setup edge is the last toggle with the new value before the first one without
  * it, and the hold edge the first with the old value after the last one without it.
  * The fine sweep starts at each direction's setup edge and spans the wider window.
  if $sweep eq 1
    let span = 0
    let found = 1
    let r = 0
    while r lt 2
      let first_miss = 1
      let last_miss = -1
      let i = 0
      while i lt cycles
        if data_rising[i] eq r
          if (outcome[i] ne 1) and (data_offset[i] lt first_miss)
            let first_miss = data_offset[i]
          end
          if (outcome[i] ne -1) and (data_offset[i] gt last_miss)
            let last_miss = data_offset[i]
          end
        end
        let i = i + 1
      end
      let setup_offset = -1
      let hold_offset = 1
      let i = 0
      while i lt cycles
        if data_rising[i] eq r
          if (outcome[i] eq 1) and (data_offset[i] lt first_miss) and (data_offset[i] gt setup_offset)
            let setup_offset = data_offset[i]
          end
          if (outcome[i] eq -1) and (data_offset[i] gt last_miss) and (data_offset[i] lt hold_offset)
            let hold_offset = data_offset[i]
          end
        end
        let i = i + 1
      end
      if (setup_offset eq -1) or (hold_offset eq 1) or (first_miss eq 1) or (last_miss eq -1)
        let found = 0
      end
      let start[r] = setup_offset
      if hold_offset - setup_offset gt span
        let span = hold_offset - setup_offset
      end
      let r = r + 1
    end
    let step = span/(cycles - 2)
    if found eq 0
      echo coarse sweep found no window edges, fine sweep not run
      break
    end
  end
end
.endc
.end
