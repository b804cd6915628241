# Peaking detector on the diode-loaded chain

These are the design runs of a detector for the route A chain (gain stage, tap dividers and
thresholds unchanged). The netlist rx_afe.spice keeps the ports and probe nodes of the project's
rx_afe and was not adopted. Every figure below is from the schematic at the named corner, with no
mismatch, and was made by the command given with it. Lone lobes of both signs from 1.0 to 1.5
times the corner's lobe set and reset the latch with the right sign at every corner, but the
netlist does not recover data. The trailing lobe and the stages' own recovery are detected as
the other sign, at tt and the fast corners they also give a second detection of the same sign,
at ss_cold a lobe of 0.8 times is taken with the wrong sign, and the offset bench cannot trim
it.

## Design

Each sign has four nmos pairs in cascade behind the taps (`ca`, `cb` for the positive sign).
Every pair has a tail per side, and its sources are tied by a 6 kohm rppd bypassed by a 97 fF
cap_cmim. The rppd holds each stage's DC gain near one, so the rest offset below the threshold
(about -28 mV at `ca - cb` at tt) does not grow. The cap_cmim puts the zero near 580 ps, so the
degeneration is gone over the lobe and each stage gains about two there (gm times its 5 kohm
load is 2.8). The first pair keeps route A's 2u, two-finger devices because the tap dividers
are compensated for that gate load. A pair into a 1:1 mirror compares the last stage's outputs.
Its output is loaded by 10 kohm to `vt`, a copy of the first restoring inverter, so it sits at
that inverter's trip at the pair's balance. Three more inverters restore the detection.

The blanking keeps route A's RC nodes and trip inverters, but each RC node is now discharged by
an nmos stack on the nand's own condition (`detp` and `br`, `detn` and `bs`) instead of by the
accepted set or reset, which starts the blanking two gate delays sooner. The stack on the
negative side takes `detn` rather than the reset source, so its gate does not load `re`.
The detection drivers and the reset source's pass gates are 2u.

## Figures

Lone lobes come from
`python3 -m design.rx_afe.route_d.lobes --corner C --cell design/rx_afe/route_d/rx_afe.spice --scale S --out build/sim/route_d/lobe_C_S`.
It reuses the lobe deck of design/rx_afe/afe_runs.py through route C's probe.py (a positive lobe
from the driver edge at 1 ns, a negative one at 3 ns) and counts, in each lobe's window, the raw
detections (`detp`, `detn` high), the accepted sets and resets (`setb`, `resetb` low) and the
latch state at the window's end. The blanking is taken from the end of the first accepted set
(or reset) to the release of `blkn` (or `blkp`). A run is right when each window holds one
accepted detection of its own sign and none of the other, whatever the raw detector does.

| Corner, scale | lobe (mV) | raw detp / detn, lobe 1 | accepted set / reset, lobe 1 | raw detp / detn, lobe 2 | accepted set / reset, lobe 2 | blanking after set / reset (ps) | verdict |
|---|---|---|---|---|---|---|---|
| tt 0.8 | 43.0 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 272 / 239 | second same-sign detection |
| tt 1.0 | 53.7 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 272 / 239 | second same-sign detection |
| tt 1.5 | 80.6 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 264 / 236 | second same-sign detection |
| ss_cold 0.8 | 39.8 | 0 / 1 | 0 / 1 | 1 / 0 | 1 / 0 | 345 / 296 | wrong sign on both lobes |
| ss_cold 1.0 | 49.7 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 341 / 273 | right |
| ss_cold 1.5 | 74.5 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 343 / 291 | right |
| ss_hot 0.8 | 34.3 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 315 / 247 | right |
| ss_hot 1.0 | 42.9 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 324 / 272 | right |
| ss_hot 1.5 | 64.3 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 324 / 275 | right |
| ff_cold 0.8 | 48.2 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 892 / 848 | second same-sign detection |
| ff_cold 1.0 | 60.2 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 891 / 846 | second same-sign detection |
| ff_cold 1.5 | 90.3 | 2 / 2 | 2 / 0 | 1 / 2 | 0 / 2 | 879 / 838 | second same-sign detection |
| ff_hot 0.8 | 44.2 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 1094 / 1002 | second same-sign detection |
| ff_hot 1.0 | 55.3 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 1087 / 1001 | second same-sign detection |
| ff_hot 1.5 | 82.9 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 1064 / 993 | second same-sign detection |

At the slow corners every lobe from 1.0 times up gives one accepted detection of its own sign,
and the trailing lobe, detected as the other sign, is blanked. At tt and at the fast corners a
second detection of the same sign follows about 500 ps after the first. It leaves the latch
alone on a lone lobe, but at the fast corners it comes before the blanking releases and restarts
it, so the other sign stays blanked for 840 to 1100 ps, which would block the next bit. After a
single detection the blanking is 236 to 272 ps at tt, below the 280 ps rule, and 247 to 345 ps
at the slow corners.

Other figures of the same netlist:

| Figure | tt | ss_cold | command |
|---|---|---|---|
| gain `ca - cb` to the last stage, 0.1 / 1 / 2 / 3 / 5 GHz | 1.47 / 14.1 / 17.7 / 14.3 / 8.2 | 1.46 / 14.3 / 14.9 / 11.2 / 6.0 | `python3 -m design.rx_afe.route_d.stage_gain --corner C --cell design/rx_afe/route_d/rx_afe.spice --out build/sim/route_d/gain_C 'v(xafe.p4n)-v(xafe.p4m):v(xafe.ca)-v(xafe.cb)'` |
| first stage alone, 0.1 / 1 / 2 / 3 GHz | 1.16 / 1.90 / 2.00 / 1.88 | 1.20 / 1.80 / 1.80 / 1.66 | the same, `'v(xafe.p1n)-v(xafe.p1m):v(xafe.ca)-v(xafe.cb)'` |
| comparator `po` over the last stage, 0.1 / 2 / 5 GHz | 2.53 / 1.93 / 1.03 | 2.50 / 1.87 / 0.97 | the same, `'v(xafe.po):v(xafe.p4n)-v(xafe.p4m)'` |
| ramp thresholds, hysteresis on (mV) | +14.97 / -15.12 | +26.24 / -26.20 | `python3 -m design.rx_afe.afe_runs ramp --corner C --cell design/rx_afe/route_d/rx_afe.spice --out build/sim/route_d/ramp_C` |
| ramp trip, hysteresis off (mV) | +3.09 / -3.17 | not run | `python3 -m design.rx_afe.afe_runs trip --corner tt --cell design/rx_afe/route_d/rx_afe.spice --out build/sim/route_d/trip_tt` |
| rx_afe supply current (mA) | 2.06 | 1.12 | the lobe runs above, median before the lobe (1.54 ss_hot, 2.97 ff_cold, 3.81 ff_hot) |

The sense bench was run in a scratch copy of the tree outside the worktree, with this netlist as
cells/rx_afe.spice, by `python3 -m akesil.sense --corner tt --no-search --out build/sim/fe/tt`.
It stops in the trim search: `output not at a rail at code -1, 0.00 mV: out 1.149 V, outb
1.149 V`. The operating point with hysteresis off (design runs at tt, code -1, 0 mV) has `po`
1.2 mV below `vt` and `no` 17 mV above it, and both `detp` and `detn` high, because the second
restoring inverter (strong pmos) trips on a partial fall of `q1`, below the pair's balance. Both
detections blank each other, neither set nor reset is let through, and the latch sits at its
symmetric point (`q` = `qb` = 0.544 V). The window was not run.

## Failed attempts

All on the same chain, design runs of the lobe deck through
`python3 -m design.rx_afe.route_c.probe --corner C --cell VARIANT --nodes ... --out ...` at 1.0
times the corner's lobe unless named, schematic. The variants are the netlist above with the
change named; they are not kept.

1. Two degenerated stages (4u pairs, 90 uA tails, 4 kohm with 38 fF, 3 kohm loads) into route A's
   mirror comparator and restoring stages. At tt `detp` reached 0.875 V, at ss_cold the mirror
   output rose only from 0.371 to 0.513 V, and no lobe was detected. Each stage gave 1.15 to 1.3
   on the lobe against 0.89 at DC, because gm times the load was only about 2.
2. Wider first pairs (4u and 8u). They load the tap dividers, which are compensated for route
   A's 2u pair, and the lobe at `ca - cb` fell from 51.4 to 43.8 mV (4u) and 34.9 mV (8u) at tt,
   from 26.8 to 13.5 mV at ss_cold (8u). The first pair must keep 2u in two fingers.
3. 2u first pairs with 20 fF across 4.8 kohm (zero near 96 ps). The stage gave 1.10 at 100 MHz
   and 1.26 at 3 GHz (an ac deck equal to stage_gain.py's, on the variant). With 16 fF across
   6 kohm the sources still followed 0.40 of the input at 3 GHz against 0.50 at DC, so the
   degeneration stays over the lobe. The first stage's tails sit at 54 mV at ss_cold and 94 mV
   at tt, in triode. Raising the cap to 50 fF and then 97 fF gave 1.6 to 2.1 over 1 to 3 GHz.
4. The comparator loaded by 3.4 kohm to the trip copy: `po` crossed `vt` by 53 mV at tt and the
   first inverter fell only to 0.91 V. With three stages and 50 fF, `po` crossed by 150 mV at
   ss_cold but the first inverter fell only to 0.94 V. At ss_cold that inverter's trip (0.48 to
   0.56 V) lies close to the nmos threshold, and with `po` above it for about 140 ps, by up to
   190 mV, it fell only to 0.49 to 0.83 V whatever its sizes (pmos/nmos 1u/0.5u, 1u/1u, 2u/2u,
   2u/0.5u, 0.5u/1u, and a 10 kohm comparator load).
5. A fourth stage made ss_cold detect (`detp` 1.19 V, about 400 ps after the `ca - cb` peak), at
   2.1 mA. With route A's blanking the latch then took no edge at ss_cold: the trailing lobe and
   the stages' recovery are detected as the other sign about 150 ps after the lobe's detection,
   while blanking from an accepted set takes five gates and from an accepted reset more, so the
   false detection was let through before the blanking began.
6. Blanking stacks on the nand's own condition with `re` on the reset side. `re` followed `detn`
   through the 1u pass gate and the added 3u stack gate too slowly (0.29 V while `detn` was at
   0.60 V) and the reset was lost at ss_cold. The netlist above takes `detn` and has 2u drivers.
7. Smaller source caps against the second same-sign detection (lobes.py on each variant). With
   38 fF or 24 fF in all four stages, or 24 fF in the last two, tt is clean (one accepted
   detection of each sign in its own window) and ss_cold detects nothing at 0.8 and 1.0. With
   150, 97, 50 and 24 fF from the first stage to the last, with 24 fF in the last alone, or
   with 50 fF in the last two, ss_cold takes the wrong sign at 1.0, and ff_hot (the last two)
   still detects twice.
8. Second restoring inverter of the first's ratio (0.5u/0.5u), so the chain trips at the
   balance. The offset bench then trims (code -1 at tt, 0 at ss_hot, trimmed -0.04 and -0.12 mV)
   and the sense bench's 40 mV run (`python3 -m akesil.sense --corner C --no-search`, scratch
   copy) gave 38 errors in 127 bits at tt (39.40 mV, 2.23 mA) and 62 in 127 at ss_hot (39.49 mV,
   1.65 mA). Lone lobes took the wrong sign at ss_cold 1.0 and ss_hot 0.8, tt and the ff corners
   still detected twice, and a 14 kohm comparator load or a 0.7u pmos in that inverter did no
   better at ss_cold.
9. 390 fF in every stage (zero near 2.3 ns) to lower the recovery: both signs were accepted in
   each lobe at tt and ss_cold.
10. Two peaking stages and two stages of flat gain (1.5 or 3 kohm between the sources, no cap)
    with a 5 kohm comparator load: at tt the second lobe's reset was accepted but the latch did
    not flip, and ss_cold detected nothing.

## Cause and next step

Four stages of about two over the lobe and one at DC make a response of about 14 at 1 to 2 GHz
against 1.5 at 100 MHz. After a lobe the stages return their own area with a tail of the other
sign, of about (14 - 1) times the lobe's area over the stages' 300 ps recovery, which is several
times the 28 mV rest offset, so the other sign's detector fires on it about 150 ps after the
lobe's detection, and at the fast corners and at tt the first detector fires again about 500 ps
after its first detection, which restarts the other sign's blanking. When the lobe is near the detection limit (ss_cold 0.8, and ss_hot 0.8 once the second
restoring inverter is matched) that tail crosses first and the latch takes the wrong sign. The
route C peaking model asked for a peaking of about three with an ideal blanking that starts at
the detection; with a peaking of about three here the restoring inverters need more overdrive
than the comparator gives at ss_cold (attempt 4). The next step is a decision that needs less
overdrive at ss_cold (the restoring inverters sit near the nmos threshold there), so that a
peaking of about three is enough, and a blanking that starts within one gate of the detection.
The supply current (2.06 mA at tt) is also above the 1.9 mA allowed for one rx_afe.
