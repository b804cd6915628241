# Current-mode latch decision on route A's taps

decision.spice is a `decision` subcircuit for route A's four tap nodes, built around a CML
latch for each sign. It does not work: it detects no lobe on route A's recorded taps at ss_cold
or tt (127 errors of 127 at 40 mV), and its dc trip moves from -20 to +12 mV about the taps'
balance over the corners. The figures below come from design runs on the schematic, with no
mismatch. The command that made each one is given with it. The runs show why a continuous-time
CML latch behind these taps is slower than the amplifier it replaces. That finding is the useful
result here.

## Design

For each sign, a peaking pair sits on the taps. It has split tails from an rppd-and-diode
reference (l = 0.5u, at low density, so that they stay saturated near 0.17 V at ss_cold,
`w5_ss_cold`), 6 kohm of rppd between the sources bypassed by 24 fF, and 3 kohm loads. It lifts the
signal to about 1.0 V, where the latch has headroom. Its dc gain is about 0.65, and its swing on a
lobe is about 0.9 of the taps' swing, so the rest offset shrinks against the lobe. The latch is a 2u nmos input pair
and a 4u cross pair with tails of two reference units each, on shared 2 kohm rppd loads. An nmos
on `lb` gated by `detp` clears it. A sink of an eighth of the reference on `la` stands in for the
input current that the cross pair's hold needs, which brings the dc trip to the balance at
ss_cold. A pair with a pmos mirror turns the latch swing into `p1`, and an inverter gives `detp`.
The blanking, reset source, gated set and reset, NRZ latch and outputs are route A's, unchanged.

`bench.py` has the short decks: `ramp` (the taps held at their recorded rest, then one pair's
difference raised by 60 mV over 40 ns, trip = the difference at the first rise of `detp` or
`detn`), `window` (the first part of a recorded tap set, with probes) and `op` (device gm, ids,
gds and vds at the dc point). `show.py` prints a window run's vectors on a time grid.

## Figures of decision.spice

Rise of `detp` on a slow ramp of ca - cb, hysteresis on, from
`python3 -m design.rx_afe.route_g.bench ramp --sign pos --corner C --out build/sim/route_g/fin_ramp_pos_C`
(schematic, design run). The current is the decision's supply current at rest.

| Corner | rest of ca - cb (mV) | trip about the balance (mV) | current at rest (mA) |
|---|---|---|---|
| ss_cold | -25.34 | -2.86 (negative sign: -2.83) | 0.68 |
| tt | -28.15 | -7.81 | 0.94 |
| ss_hot | -26.24 | -20.40 | 0.74 |
| ff_hot | -29.25 | -9.02 | 1.22 |
| ff_cold | -29.78 | +12.47 | 1.20 |

Route A's taps replayed, from
`python3 -m design.rx_afe.tap_replay --corner C --decision design/rx_afe/route_g/decision.spice --taps build/sim/taps/C_40 --out build/sim/route_g/fin_replay_C_40`
(schematic, design run):

| Corner, level | errors in 127 | output edges | supply_ma |
|---|---|---|---|
| ss_cold, 40 mV | 127 | 0 | 0.69 |
| tt, 40 mV | 127 | 0 | 0.93 |

No other corner or level was replayed, and no blanking time was measured, because nothing is
detected.

## What the runs show

Variants that were tried are kept as netlists in build/sim/route_g/. The figures come from the
commands named, with `--decision` set to that netlist. Window runs are
`python3 -m design.rx_afe.route_g.bench window --corner C --stop 8e-9 --probe ... --out DIR`.

1. Latch straight on the taps (`dec_op0.spice`: 4u input pair, 2u cross pair on one shared tail
   of one reference unit, 2.5 kohm loads, no trip sink on the positive side). The ramp trips of
   the positive sign were +0.48 mV at ss_cold, +6.21 at tt, +9.02 at ss_hot, +29.92 at ff_hot and
   +6.69 at ff_cold (`bench ramp`, `r_op0_C`). So the cross pair barely holds at ss_cold and
   holds strongly at ff_hot. A sink on `la` of 0.15u, 0.3u and 1u of the reference
   (`dec_op0.15/0.3/1.0.spice`) moved the ss_cold trip to -2.23, -5.17 and -22.2 mV. In the
   8 ns window at tt (`w0_tt`), la - lb rested at -133 mV. A lobe 29 mV over the balance took it
   only to -4.5 mV, so nothing was detected. This variant had the negative side's 2u sink left
   in by mistake, and that side fired on its own every 600 to 700 ps.
2. Cross pair degenerated at dc (`decision_v4.spice`: split tails, 10 kohm with 15 fF between the
   sources, so the loop gain is below one at dc and the trip is the balance). At ss_cold
   la - lb moved only from -38 to +8 mV on a lobe, with no regeneration (`w4_ss_cold`). The dc
   point (`bench op`, ss_cold) gives the cross devices 0.52 and 0.60 mS at 37 and 45 uA
   (gm/Id 13 to 14, not weak inversion), so gm times the load is about 1.4 even with the sources
   shorted. A capacitor large enough to short the sources over the lobe makes the pair an
   emitter-coupled multivibrator: with loop gain A above one at high frequency, the loop stays
   stable only while RC(1 + gm Rdeg/2) > Rdeg Cdeg (A - 1), and below that it oscillates. So the
   approach gives a resonant peaking, not a latch. At ff_hot the ramp did not trip within 30 mV.
3. Peaking pair ahead of the latch. With 8u devices, 2 kohm and 55 fF (`decision_v5.spice`),
   stage one had a dc gain of 1.0, a lobe gain of 0.94, and 11 mV over the balance at ss_cold
   against 13.5 mV at the taps (`w5_ss_cold`), because its 3 kohm load into about 20 fF is a
   pole near 60 ps. With 4u devices, 6 kohm and 24 fF, and a 2u latch input (`decision_v6.spice`,
   `w6_tt`), stage one at tt rested at -17 mV and peaked at +33 mV, against -28 and +29 mV at the
   taps. The latch difference went from -50 mV to +21 mV for about 50 ps and came back, because
   its cross pair (2u on one reference unit) has a loop gain near one. The pair-and-mirror
   conversion moved `p1` only from 0.89 to 0.78 V.
4. This netlist: a stronger cross pair (4u, two reference units, 2 kohm). The latch now rests
   170 to 200 mV off (`w7_ss_cold`, `w7_tt`). Without the sink the ss_cold trip is +16.1 mV.
   With 0.5u it is -2.86 mV, and with 1u the latch is on at rest (`r7_0_ss_cold`, `r7_05_ss_cold`, `r7_1_ss_cold`). Lobes still
   do not flip it at either corner (`w8_ss_cold`, `w8_tt`), and the sink that centres ss_cold
   leaves the trip 20 mV off at ss_hot (table above).

## Cause

A latch that runs without a clock starts every decision from its held state, not from its
metastable point. At rest the input pair and the cross pair push the same way, so the latch
rests far from its balance: -133 mV for a -28 mV rest at tt in variant 1, and 170 to 200 mV in
this netlist. Until the input has pulled the state back to the saddle, the cross pair works
against the input. A lobe that passes the balance by 14 mV for 60 ps (ss_cold, 40 mV) or 6 mV
for 45 ps (32 mV) cannot carry the state that far. Regeneration helps only after the saddle, so
over a short lobe the latch is slower than the same input pair into its plain load.

The trip sink cannot hold the trip at the balance over the corners. The input current that the
hold needs is a share of the cross tail that depends on the cross pair's loop gain, which moves
between the corners (trips of +0.5 to +30 mV with no sink, -20 to +12 mV with one sink). A weak
cross pair keeps the trip but has nothing to regenerate with. At ss_cold these devices run at a
gm/Id of only 13 to 14. With the swing limited to about 0.5 V by the taps' 0.75 V and the
supply, the loop gain of a CML latch here is about 2 at best, with a regeneration time constant
of 50 to 100 ps at the node capacitance of these sizes.

A CML latch can help only if it waits at its metastable point and is released as the lobe
arrives. That needs a clock (for example the sampling latch route E's README proposes), or a
reset to balance timed from the signal itself, which none of these variants has. With only
continuous-time parts, the window study's lead-lag peaking (boost 2 to 5 after a dc gain of one,
then a 30 to 50 ps pole) remains the only shape that has worked on these taps. The peaking pair
here reached a boost of about 1.4 (variant 3) before its own load pole limited it.
