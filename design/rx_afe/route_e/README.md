# Capture-latch decision on the diode-loaded chain

These are the design runs of a detection decision behind route A's taps (gain stage, tap
dividers and thresholds unchanged). The netlist rx_afe.spice keeps the ports and probe nodes of
the project's rx_afe and was not adopted. Every figure below is from the schematic at the named
corner, with no mismatch, and was made by the command given with it.

The decision detects lone lobes of both signs with the right sign at tt (0.8, 1.0 and 1.5 times
the corner's lobe) and at ff_cold (0.8 to 1.5 times), but it recovers PRBS7 at no corner. At 40 mV
the replayed taps give 44 errors in 127 bits at tt, 45 at ff_cold, 58 at ff_hot, 66 at ss_hot
and 127 at ss_cold, and the whole front end on the real driver and coils gives 50 errors at tt.
At ss_cold nothing is detected. The taps themselves leave the decision 14.5 mV above its balance
for 63 ps at ss_cold and 40 mV, and 6.4 mV for 45 ps at 32 mV, which no stage of this process
amplifies at that corner without peaking.

## Design

Each sign has three resistor-loaded nmos pairs and a capture latch behind the taps (`ca`, `cb`
for the positive sign), and the two signs share route A's blanking timers and NRZ latch.

- The first pair is route A's 2u pair in two fingers, because the tap dividers are compensated
  for that gate load. It is flat, with 3 kohm loads and a tail of four units (a unit is the
  reference current of a 12 kohm rppd into a 2u/0.26u diode, about 55 uA at tt).
- The second pair has a tail per side and its sources tied by 6 kohm of rppd bypassed by 40 fF
  of cap_cmim. Its inputs sit near 1 V, so its tails stay saturated and the degeneration holds
  its DC gain near 0.7 while the lobe gets about two. The first pair cannot be degenerated: at
  ss_cold its sources sit at 60 to 100 mV and its tails are resistors in triode.
- The third pair is flat, as the first, and gives the capture pair its swing.
- The capture pair (4u, four units) steers its tail into the capture node `xp` against a keeper
  of 1.8 units. An nmos diode on `xp` takes the keeper's excess, so `xp` stays near 0.5 V and
  the keeper saturated. A mirror of twice the diode pulls the latch node `zp` down against a pmos
  whose gate is `xp`, so `zp` rises once the pair takes more than the keeper. An inverter and a
  pmos then hold `zp` high.
- The latch of each sign is cleared by its own accepted detection (`sa` or `ra`) and held
  cleared while either sign is blanked (`blkp`, `blkn`), so no lobe is captured inside the
  blanking.
- Blanking, reset source, gated set and reset, NRZ latch and outputs are route A's.

## Method

Route A's taps were recorded once per corner and level from the sense deck with
`python3 -m design.rx_afe.ideal_window --corner C --cell design/rx_afe/rx_afe_route_a.spice --scale S --out build/sim/route_e/taps/C_L`
(tt 0.73, ss_cold 0.79 and 0.63, ss_hot 0.92 and 0.735, ff_hot 0.715 and 1.31, ff_cold 0.655 and
1.195 for the levels 40, 32 and 73 mV; largest leading lobes of 31.4 to 72.7 mV). Route A's
ideal detector with 345 ps of blanking is error-free on all nine.
`python3 -m design.rx_afe.route_e.replay --taps build/sim/route_e/taps/C_L --taps-only --out -`
gives the taps' own margins, and
`python3 -m design.rx_afe.route_e.replay --corner C --taps build/sim/route_e/taps/C_L --out build/sim/route_e/final2/C_L`
replays the four taps through PWL sources into the decision alone (the netlist from
`* DETECTOR BIAS` on), with the supply ramped from zero, and compares its output with the 127
bits of PRBS7 as the sense bench does. Preamplifier chains alone were studied with
`python3 -m design.rx_afe.route_e.chain_study --corner C --taps build/sim/route_e/taps/C_L --out DIR STAGE...`,
where a stage is `flat:width:units:load_kohm` or `peak:width:units:load_kohm:degeneration_kohm:bypass_ff`.

## Figures

Route A's taps (`--taps-only`): rest below the balance, and the median peak over the balance
and time over it of the leading lobes of the positive detector (the negative one is within
1 mV and 3 ps).

| Corner, level | rest (mV) | over the balance (mV) | time over (ps) |
|---|---|---|---|
| tt, 40 mV | -28.2 | 29.2 | 68 |
| ss_cold, 40 mV | -25.3 | 14.5 | 63 |
| ss_cold, 32 mV | -25.3 | 6.4 | 45 |
| ss_hot, 40 mV | -26.2 | 25.8 | 74 |
| ss_hot, 32 mV | -26.2 | 15.4 | 62 |
| ff_hot, 40 mV | -29.2 | 32.7 | 67 |
| ff_cold, 40 mV | -29.8 | 33.2 | 66 |

At 73 mV the trailing lobes pass the balance as well (about 15 mV), which the blanking covers.
One pole of 20 ps behind the taps leaves 2.9 mV over the balance at ss_cold and 32 mV, and one
of 40 ps none (`ideal_window.first_order` on the recorded taps).

Preamplifier chains at ss_cold, 40 mV, first lobes of the preamble (`chain_study`, a 4u pair
behind the last stage unless named):

| Stages | last stage rest (mV) | over the balance (mV) | time over (ps) | lobes over |
|---|---|---|---|---|
| taps | -25.3 | 14.5 | 63 | 4 |
| flat:2:4:3 flat:2:4:3 | -66.6 | 11.5 | 46 | 4 |
| flat:2:4:2 ×3 | -39.5 | 9.9 | 53 | 4 |
| flat:2:4:3 ×2, `--reference 6` (twice the current) | -97.4 | 15.0 | 44 | 4 |
| flat:2:4:3 flat:1:4:3 flat:1:4:3, `--load-width 1` | -59.0 | 20.2 | 57 | 4 |
| peak:2:4:3:6:40 alone, `--load-width 2` | -20.8 | 22.3 | 76 | 4 |
| flat:2:4:3 peak:2:4:3:6:40, `--load-width 2` | -24.3 | 39.2 | 89 | 8 |
| flat:2:4:3 peak:2:6:3:8:60, `--load-width 2` | -24.6 | 53.9 | 141 | 8 |
| flat:2:4:3 peak:2:4:3:6:40 peak:2:4:3:6:40, `--load-width 2` | -16.5 | 59.7 | 169 | 8 |

Flat stages multiply the rest and keep the overdrive, because their 25 to 35 ps poles eat what
their gain adds. A degenerated stage with saturated tails doubles the overdrive, and its peaking
returns each lobe as an excursion of the other sign about 100 ps later (the doubled count), which
lies inside the blanking of the detection that caused it (tt: +30 mV from 2.005 to 2.108 ns
after a negative lobe near 1.91 ns; ff_cold at 73 mV: +126 mV from 1.906 to 2.056 ns after
1.826 ns, the next positive lobe at 2.31 ns). At ss_cold and 32 mV the best chain gave 25.7 mV
over the balance for 78 ps at its second stage, and 9.6 mV once a 16u capture pair loaded it.

The decision, replayed on the recorded taps:

| Corner, level | errors in 127 | raw detections (pos / neg) | accepted sets / resets | last pair over the balance (mV, ps) | capture node lowest (V) | decision current (mA) |
|---|---|---|---|---|---|---|
| tt, 40 mV | 44 | 24 / 19 | 25 / 19 | 62.7, 84 | 0.346 | 1.67 |
| ss_cold, 40 mV | 127 | 2 / 1 | 2 / 2 | 34.1, 84 | 0.268 | 1.06 |
| ss_cold, 32 mV | 127 | 2 / 1 | 2 / 2 | 19.4, 68 | 0.268 | 1.06 |
| ss_hot, 40 mV | 66 | 46 / 45 | 45 / 41 | 40.2, 91 | 0.297 | 1.38 |
| ss_hot, 32 mV | 61 | 46 / 45 | 46 / 41 | 26.3, 81 | 0.304 | 1.37 |
| ff_hot, 40 mV | 58 | 67 / 69 | 60 / 60 | 73.1, 84 | 0.351 | 2.52 |
| ff_cold, 40 mV | 45 | 47 / 47 | 28 / 22 | 104.3, 83 | 0.376 | 2.21 |
| ff_cold, 73 mV | 45 | 47 / 47 | 28 / 22 | 233.1, 100 | 0.274 | 2.22 |
| ff_hot, 73 mV | 64 | 70 / 63 | 63 / 48 | 164.7, 101 | 0.297 | 2.51 |

At tt the lobes that are detected are detected quickly, but each accepted detection lasts 330
to 360 ps and the blanking runs about 410 ps after it, so the next pulse of the other sign is
blanked: a negative lobe near 1.93 ns gives `detn` at 1.94 ns, a reset from 2.02 to 2.38 ns and
`blkp` from 2.10 to 2.79 ns, across the positive lobe at 2.43 ns, and so on at every other lobe
of the preamble. The accepted detection is long because it ends only after the reset has gone
round the clear (accepted reset, nor, clear, latch node, latch inverter, pass gate, nand), eight
gates with route A's sizes.

The decision current is the mean over the pattern of everything behind the taps (route A's chain
and bias add about 0.54 mA at tt). At ss_hot and ff_hot the latches of both signs fire together
about every 1.5 ns whatever the input (ss_hot: `detp` and `detn` both rise at 2.49 / 2.43,
3.90 / 4.02 and 5.55 / 5.63 ns, while the positive lobes pass the last pair's balance at 1.56,
2.56, 3.56 and 4.56 ns), because the capture latch's static trip lies near or below the rest
there.

Static trip of the capture stage, as the difference of its inputs at a common mode of 0.9 V,
from `python3 -m design.rx_afe.route_e.capture_dc --corner C --out build/sim/route_e/fin/capture_C`:
-31.4 mV at tt, -18.9 mV at ss_cold, -44.2 mV at ss_hot, -58.4 mV at ff_hot and -30.1 mV at
ff_cold, against a rest of the last pair of -30 to -78 mV. The trip is set by a pmos whose gate
is the capture node against an nmos mirror, so it moves with the ratio of the two device types.

Lone lobes on the whole front end (real driver and coils), from
`python3 -m design.rx_afe.route_d.lobes --corner C --cell design/rx_afe/route_e/rx_afe.spice --scale S --out build/sim/route_e/fin/lobe_C_S`:

| Corner, scale | lobe (mV) | raw detp / detn, lobe 1 | accepted set / reset, lobe 1 | raw detp / detn, lobe 2 | accepted set / reset, lobe 2 | blanking after set / reset (ps) | rx_afe current (mA) | verdict |
|---|---|---|---|---|---|---|---|---|
| tt 0.8 | 43.0 | 1 / 0 | 1 / 0 | 0 / 1 | 0 / 1 | 419 / 416 | 2.30 | right |
| tt 1.0 | 53.7 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 419 / 416 | 2.30 | right |
| tt 1.5 | 80.6 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 420 / 416 | 2.30 | right |
| ss_cold 0.8 | 39.8 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | none | 1.28 | nothing detected |
| ss_cold 1.0 | 49.7 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | none | 1.28 | nothing detected |
| ss_cold 1.5 | 74.5 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | none | 1.28 | nothing detected |
| ff_cold 0.8 | 48.2 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 343 / 340 | 3.34 | right |
| ff_cold 1.0 | 60.2 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 343 / 340 | 3.34 | right |
| ff_cold 1.5 | 90.4 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 343 / 340 | 3.34 | right |
| ff_hot 0.8 | 44.2 | 3 / 3 | 3 / 3 | 2 / 2 | 2 / 1 | 364 / 358 | 5.13 | latches fire on their own |
| ff_hot 1.0 | 55.3 | 3 / 3 | 3 / 3 | 2 / 2 | 2 / 1 | 364 / 358 | 5.13 | latches fire on their own |
| ff_hot 1.5 | 82.9 | 3 / 3 | 3 / 3 | 2 / 2 | 2 / 1 | 364 / 358 | 5.13 | latches fire on their own |

At ss_cold the last pair passes its balance by 34 mV for 84 ps at 40 mV (replay), above the
capture stage's static trip, and the latch still does not fire: the capture node falls only
from 0.51 to 0.42 V, the latch node, which rests near 0.3 V there, rises to 0.67 V about 100 ps
after the lobe, and the latch inverter (1u nmos, 0.5u pmos) has then only begun to switch
(replay probes at 2.45 to 2.9 ns).

The ss_hot lobe run stopped at its operating point (`timestep too small`, node `data_in`); the
lobe deck has no supply ramp. The whole front end on the sense bench's deck at tt and 40 mV,
`python3 -m design.rx_afe.route_e.whole --corner tt --scale 0.73 --out build/sim/route_e/fin/whole_tt_40`,
gave 50 errors in 127 bits (39.65 mV, rx_afe 2.33 mA, trim code 0).

The ramp thresholds, input-referred with hysteresis on, from
`python3 -m design.rx_afe.route_e.ramp --corner C --out build/sim/route_e/fin/ramp2_C` (afe_runs'
ramp deck with the supply ramped from zero, the edges of the power-up left out), are +2.22 /
-2.38 mV at tt, +4.80 / -4.64 mV at ss_cold, +7.32 / -7.29 mV at ff_cold, and -1.69 / -0.13 mV
at ss_hot and +1.40 / -2.39 mV at ff_hot, where the latches fire on their own, against the 13
to 23 mV of the Receiver window's rule 3. The taps' rest offset reaches the
capture pair at a DC gain of about 1.9, and the capture stage trips about 31 mV below its
balance, so most of the threshold is lost at DC while pulses still see it. afe_runs' own ramp
deck stopped at its operating point (node `src_p`).

Not run: the trip with hysteresis off, the blanking section alone, the whole front end at any
corner but tt, lone lobes at ss_hot (stopped at the operating point, see above), and any run
with mismatch or on the offset bench.

## Attempts

All replays of the recorded 40 mV taps at tt and ss_cold unless named, with
`python3 -m design.rx_afe.route_e.replay` on the variant named; the variants are not kept.

1. Two flat pairs (2u, 4u, 3 kohm) into a capture pair with a pmos current-source keeper of 0.4
   of its tail. No detection: the capture node rested at 0.93 V, because the capture pair was
   not steered off at a rest of -42 mV, and the lobe moved it 0.1 to 0.2 V.
2. More current (12 kohm reference) and 4 kohm loads: the first pair's tails sat at 65 mV at
   ss_cold, in triode, and each stage gave 1.5 to 1.8 with a pole of about 35 ps; the second
   stage crossed the balance by 7.6 mV at tt.
3. A degenerated first pair (split tails, 3.2 kohm with 31 fF): it peaked only from 0.93 to 1.14
   (ac at ss_cold), because its triode tails shunt the degeneration.
4. Capture pair into a pmos mirror, then a pmos detection stage on the forward-biased well into
   4 uA: the mirror's output in triode near vdd let the capture node drift to 0.7 to 0.8 V at
   rest and the latches ran free; with a 1.1:1 mirror and no cascode on the diode side the node
   rested at 1.07 V but fell only 0.11 V on the lobe.
5. An 8u capture pair behind cascodes at vdd: the load slowed the second stage (12.8 mV over the
   balance at tt against 29 mV with 4u).
6. One peaking stage straight into the capture pair: the capture node drifted from 1.0 to 0.4 V
   at rest and the latches oscillated with a 1 ns period.
7. Diode-clamped capture node with a constant 0.1-tail pull-up on the latch node: the latch node
   rested at 0.54 V (the dump side had no supply path at first, then the latch feedback held a
   half state), and with 0.4 units of pull-up it moved only tens of millivolts in 300 ps.
8. A third flat pair and a latch node pulled up by a pmos on the capture node: the first
   detections at tt (56 errors), with accepted detections about 330 ps long.
9. Clear by the latch's own accepted detection (this netlist): 44 errors at tt.
10. A capture tail of one unit for a steeper steering: the capture node moved 66 mV on a 75 mV
    overdrive, because its currents are too small for its capacitance.
11. Capacitors of 97 fF on the shared references: 50 errors at tt, 59 at ss_hot; the two
    latches still fired together at ss_hot.
12. A pull-up from the keeper reference (0.6 units) into a 3:1 mirror, keeper 2.0 units, so the
    trip is a ratio of the tail: static trips of -5 mV at tt, -28 at ss_hot, -20 at ss_cold, +5
    at ff_cold and +38 at ff_hot, but the constant pull-up was too slow, and the replay gave 127
    errors at tt, ff_cold and ff_hot and 52 at ss_hot.
13. This netlist with a latch inverter of 1u/1u, a 2u clear device and 10 kohm blanking
    resistors: 48 errors at tt, accepted detections 283 ps long.
14. As 13, with the latch node also cleared at once by `sa` (`ra`), the nor's nmos at 1u and
    the reset source's pass gates at 2u: accepted detections 249 ps long and a lone lobe's
    blanking 382 / 384 ps at tt, but the added gates slowed the capture, which then fired 150 to
    230 ps after the last pair passed its balance, and the replay gave 56 errors at tt.
15. This netlist with each accepted set and reset made a pulse of three inverter delays from
    the rising detection (a third series device in each nand, gated by the delayed and inverted
    detection) and 10 kohm blanking resistors: accepted detections 195 ps long, a lone lobe's
    blanking 364 / 361 ps at tt, and 53 errors at tt; each reset's blanking (`blkp`) still ran
    until 2.48, 3.65 and 4.75 ns, across the positive lobes that pass the balance at 2.43, 3.43
    and 4.43 ns.
16. As 15 with 2u drivers for the delayed detection, 2u pass gates in the reset source and the
    reset's delay taken from `detn`: 47 errors at tt, accepted detections still 195 ps long, and
    the lone lobes at tt were no longer detected.
17. This netlist with 1u devices clearing the latch node at once on `sa` (`ra`), the nor's
    nmos at 1u and 10 kohm blanking resistors: a lone lobe's blanking 381 / 379 ps at tt, and
    44 errors at tt; `detn` still stayed high 280 ps (1.96 to 2.24 ns) and the reset 300 ps,
    because the latch node is cleared against its own hold pmos and its inverter's 0.5u pmos
    is slow to turn the detection off.

## Cause and next step

The taps leave the decision little to work with at ss_cold: 14.5 mV over the balance for 63 ps
at 40 mV, 6.4 mV for 45 ps at 32 mV, and one pole of 20 ps behind them halves that. A
resistor-loaded pair of this process at ss_cold has a gain-bandwidth of about 8 to 10 GHz at the
current the budget allows, so flat gain stages keep the overdrive rather than raise it, and only a
degenerated stage with saturated tails doubles it; the first pair, on the taps at 0.75 V, has
no headroom for that. A current comparison at the capture node then needs the last pair
switched well past its balance, which three stages give at tt and the fast corners but not at
ss_cold, and its trip, set against a pmos, moves 40 mV between the corners. The supply current
is also over budget (2.30 mA for rx_afe at tt against 1.9 mA).

At tt the decision detects but its detection loop is too slow for alternating data: from the
lobe to the end of the accepted detection takes about 450 ps, so with any blanking inside the
window the next pulse of the other sign is lost. A fixed short set or reset pulse made from the
rising detection (a one-shot of two or three gates), with the latch cleared off that pulse,
would take the clear loop out of the blanking's start. Attempts 15 and 16 tried it with route A's
gates and shortened the accepted detection only to 195 ps, because the delay chain drives the
nand's large devices; the pulse must come from a small dedicated gate and the set and reset
drivers must be resized around it.

The next step is a decision that does not depend on a continuous-time gain chain at ss_cold: a
regenerative latch that is clocked, for instance a StrongARM comparator per sign sampling at a
rate of several per bit from a local clock, or taps raised so that the first pair can be
degenerated (a divider to about 0.9 V at ss_cold) with the peaking stage first. The capture
trip must be a ratio of like devices (an nmos current against an nmos mirror of the tail) so
that it stays at the balance at every corner, and the blanking, now 416 to 420 ps at tt, must be
shortened so that it ends before the next pulse of the other sign at the slow corners.
