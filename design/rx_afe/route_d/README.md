# Peaking detector on the diode-loaded chain

These are the design runs of a detector for the route A chain (gain stage, tap dividers and
thresholds unchanged). The netlist rx_afe.spice keeps the ports and probe nodes of the project's
rx_afe and was not adopted. Every figure below is from the schematic at the named corner, with no
mismatch, and was made by the command given with it. Lone lobes of both signs set and reset the
latch with the right sign at every corner from 1.0 to 1.5 times the corner's lobe, and at the
slow corners from 0.8 times, but the netlist does not recover data. Its response keeps a tail
of the other sign for several hundred picoseconds after each lobe, which gives a second
detection of the same sign at tt and the fast corners and, on data, merges with the next bit's
lobe into detections about 500 ps long that the blanking cannot separate.

## Design

Each sign has four nmos pairs in cascade behind the taps (`ca`, `cb` for the positive sign).
Every pair has a tail per side, and its sources are tied by a 6 kohm rppd bypassed by a 97 fF
cap_cmim. The rppd holds each stage's DC gain near one, so the rest offset below the threshold
(about -28 mV at `ca - cb` at tt) does not grow. The cap_cmim puts the zero near 580 ps, so the
degeneration is gone over the lobe and each stage gains about two there (gm times its 5 kohm
load is 2.8). The first pair keeps route A's 2u, two-finger devices because the tap dividers
are compensated for that gate load. A pair into a 1:1 mirror compares the last stage's outputs.
Each mirror output is loaded by 10 kohm to its own copy of the first restoring inverter (`vt`
for the positive sign, `wt` for the negative), with no cap on the copy, so it sits at that
inverter's trip at the pair's balance whatever the other sign does. Three more inverters
restore the detection; the second has a strong pmos so that it trips on a partial fall of the
first.

The blanking keeps route A's RC nodes and trip inverters, but each RC node is discharged by an
nmos stack on the nand's own condition (`detp` and `br`, `detn` and `bs`) instead of by the
accepted set or reset, which starts the blanking two gate delays sooner. The stack on the
negative side takes `detn` rather than the reset source, so its gate does not load `re`.
The detection drivers and the reset source's pass gates are 2u.

## Figures

Lone lobes come from
`python3 -m design.rx_afe.route_d.lobes --corner C --cell design/rx_afe/route_d/rx_afe.spice --scale S --out build/sim/route_d/lobe_C_S`.
It reuses the lobe deck of design/rx_afe/afe_runs.py through route C's probe.py (a positive lobe
from the driver edge at 1 ns, a negative one from 3 ns) and counts, in each lobe's window, the
raw detections (`detp`, `detn` high), the accepted sets and resets (`setb`, `resetb` low) and
the latch state at the window's end. The blanking is taken from the end of the first accepted
set (or reset) to the release of `blkn` (or `blkp`). A run is right when each window holds one
accepted detection of its own sign and none of the other, whatever the raw detector does.

| Corner, scale | lobe (mV) | raw detp / detn, lobe 1 | accepted set / reset, lobe 1 | raw detp / detn, lobe 2 | accepted set / reset, lobe 2 | blanking after set / reset (ps) | verdict |
|---|---|---|---|---|---|---|---|
| tt 0.8 | 43.0 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 272 / 239 | second same-sign detection |
| tt 1.0 | 53.7 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 272 / 239 | second same-sign detection |
| tt 1.5 | 80.6 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 263 / 235 | second same-sign detection |
| ss_cold 0.8 | 39.8 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 342 / 276 | right |
| ss_cold 1.0 | 49.7 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 344 / 293 | right |
| ss_cold 1.5 | 74.5 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 343 / 294 | right |
| ss_hot 0.8 | 34.3 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 322 / 265 | right |
| ss_hot 1.0 | 42.9 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 323 / 274 | right |
| ss_hot 1.5 | 64.3 | 1 / 1 | 1 / 0 | 1 / 1 | 0 / 1 | 324 / 276 | right |
| ff_cold 0.8 | 48.2 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 897 / 851 | second same-sign detection |
| ff_cold 1.0 | 60.2 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 895 / 849 | second same-sign detection |
| ff_cold 1.5 | 90.3 | 2 / 2 | 2 / 0 | 1 / 2 | 0 / 2 | 882 / 840 | second same-sign detection |
| ff_hot 0.8 | 44.2 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 1100 / 1007 | second same-sign detection |
| ff_hot 1.0 | 55.3 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 1092 / 1006 | second same-sign detection |
| ff_hot 1.5 | 82.9 | 2 / 1 | 2 / 0 | 1 / 2 | 0 / 2 | 1067 / 997 | second same-sign detection |

At the slow corners every lobe from 0.8 times up gives one accepted detection of its own sign,
and the trailing lobe, detected as the other sign, is blanked. A lobe of 32.8 mV at ss_cold
(scale 0.66) is taken with the wrong sign on both lobes. At tt and at the fast corners a second
detection of the same sign follows about 500 ps after the first. It leaves the latch alone on
a lone lobe, but at the fast corners it comes before the blanking releases and restarts it, so
the other sign stays blanked for 840 to 1100 ps. After a single detection the blanking is 235
to 272 ps at tt, below the 280 ps rule, and 265 to 344 ps at the slow corners.

Other figures of the same netlist:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| ramp thresholds, hysteresis on (mV) | +13.81 / -13.80 | +21.12 / -21.29 | +14.60 / -14.58 | +12.39 / -12.21 | +4.32 / -4.33 |
| ramp trip, hysteresis off (mV) | +2.91 / -2.78 | not run | not run | not run | not run |
| rx_afe supply current (mA) | 2.06 | 1.12 | 1.54 | 2.97 | 3.81 |
| gain `ca - cb` to the last stage, 0.1 / 1 / 2 / 3 / 5 GHz | 1.47 / 14.0 / 17.6 / 14.3 / 8.2 | 1.46 / 14.1 / 14.7 / 11.1 / 6.0 | not run | not run | not run |
| first stage alone, 0.1 / 1 / 2 / 3 GHz | 1.16 / 1.90 / 2.00 / 1.88 | 1.20 / 1.80 / 1.80 / 1.66 | not run | not run | not run |
| comparator `po` over the last stage, 0.1 / 2 / 5 GHz | 2.77 / 2.03 / 1.05 | 3.13 / 2.08 / 0.97 | not run | not run | not run |

The thresholds come from
`python3 -m design.rx_afe.afe_runs ramp --corner C --cell design/rx_afe/route_d/rx_afe.spice --out build/sim/route_d/ramp_C`
and the trip from the same with `trip` at tt. The current is the median before the lobe in the
lone-lobe runs. The gains come from
`python3 -m design.rx_afe.route_d.stage_gain --corner C --cell design/rx_afe/route_d/rx_afe.spice --out build/sim/route_d/gain_C 'v(xafe.p4n)-v(xafe.p4m):v(xafe.ca)-v(xafe.cb)' 'v(xafe.p1n)-v(xafe.p1m):v(xafe.ca)-v(xafe.cb)' 'v(xafe.po):v(xafe.p4n)-v(xafe.p4m)'`.
The
ff_cold and ff_hot thresholds lie below the 13 mV rule (route A's chain gave 9.4 mV at ff_hot),
and the hysteresis-off trip keeps a dead band of about 2.8 mV on each side.

## Sense bench

The sense bench was run in a scratch copy of the tree outside the worktree, with this netlist as
cells/rx_afe.spice, by `python3 -m akesil.sense --corner C --no-search --out build/sim/fe/C`.
The trim search ends at code -1 at tt (trimmed -0.51 mV) and at code 2 at ss_cold (+0.90 mV).
The 40 mV run gave 37 errors in 127 bits at tt (39.40 mV, 2.24 mA) and 127 in 127 at ss_cold
(39.74 mV, 1.24 mA). The window was not run.

`python3 -m design.rx_afe.route_d.stream --corner C --cell design/rx_afe/route_d/rx_afe.spice --scale S --code K --stop 9e-9 --out build/sim/route_d/stream_C`
replays the same deck to 9 ns with the decision nodes probed (ss_cold: scale 0.7968, code 2; tt:
scale 0.7253, code -1). On the alternating preamble at ss_cold, `po` lies above `vt` from 1.60
to 1.76 ns on the first lobe, but then from 2.24 to 2.75 ns and in every later bit for about
500 ps, because the negative lobe's tail in the positive detector runs into the next positive
lobe. `detp` follows about 250 ps later (2.49 to 3.04 ns), `detn` fills the gaps (3.02 to
3.50 ns), and each detection's blanking covers the start of the next, so no reset is accepted
and the output never falls. At tt `po` lies above `vt` for 280 ps in each bit, `detp` and `detn`
each last about 500 ps, and each reset is let through for only 60 to 80 ps.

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
4. The comparator loaded by 3.4 kohm to a shared trip copy: `po` crossed `vt` by 53 mV at tt and
   the first inverter fell only to 0.91 V. With three stages and 50 fF, `po` crossed by 150 mV
   at ss_cold but the first inverter fell only to 0.94 V. At ss_cold that inverter's trip (0.48
   to 0.56 V) lies close to the nmos threshold, and with `po` above it for about 140 ps, by up to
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
8. One trip copy of four fingers with 38 fF, shared by both signs (committed before the copies
   were split). Both loads' rest currents pulled the copy down, so the ramp thresholds were
   +14.97 / -15.12 mV at tt and +26.24 / -26.20 mV at ss_cold, and ss_cold took 0.8 times the
   lobe with the wrong sign. The sense bench stopped in the trim search at tt (`output not at a
   rail at code -1`): with hysteresis off both detections were high at the operating point,
   blanked each other, and the latch sat at its symmetric point (`q` = `qb` = 0.544 V).
9. Second restoring inverter of the first's ratio (0.5u/0.5u) with the shared copy, so the chain
   trips at the balance. The trim then ran (code -1 at tt, 0 at ss_hot), and the 40 mV run gave
   38 errors in 127 bits at tt (39.40 mV, 2.23 mA) and 62 in 127 at ss_hot (39.49 mV, 1.65 mA).
   Lone lobes took the wrong sign at ss_cold 1.0 and ss_hot 0.8, and a 14 kohm comparator load
   or a 0.7u pmos in that inverter did no better at ss_cold.
10. 390 fF in every stage (zero near 2.3 ns) to lower the recovery: both signs were accepted in
    each lobe at tt and ss_cold.
11. Two peaking stages and two stages of flat gain (1.5 or 3 kohm between the sources, no cap)
    with a 5 kohm comparator load: at tt the second lobe's reset was accepted but the latch did
    not flip, and ss_cold detected nothing.
12. With the split trip copies, 38 fF or 50 fF in all four stages in place of 97 fF: tt is clean
    with 38 fF (one accepted detection of each sign) and still detects twice with 50 fF, ss_cold
    detects nothing at 0.8 and 1.0 with 38 fF and takes the wrong sign at 1.0 with 50 fF, and
    ff_hot detects twice with both, its blanking stretched to 870 to 960 ps. The fast corners'
    double detection comes with their gain (tails about twice tt's current from the resistor-set
    reference), not with the cap alone.

## Cause and next step

Four stages of about two over the lobe and one at DC give about 14 at 1 to 2 GHz against 1.5 at
100 MHz. After a lobe the stages return its area as a tail of the other sign, about (14 - 1)
times the lobe's area over the stages' 300 ps recovery, which is several times the 28 mV rest
offset. The other sign's detector fires on that tail about 150 ps after the lobe's detection,
the first detector fires again about 500 ps after its first detection at tt and the fast
corners, and on data the tail runs into the next bit's lobe, so the detections grow to about
500 ps and the 280 to 420 ps blanking after each one covers the next. The route C peaking model
asked for a peaking of about three with an ideal blanking that starts at the detection; with a
peaking of about three here the restoring inverters need more overdrive than the comparator
gives at ss_cold (attempt 4). The next step is a decision that needs less overdrive at ss_cold,
where the restoring inverters sit near the nmos threshold, so that a peaking of about three is
enough and the tail stays below the rest offset. The supply current (2.06 mA at tt, 3.81 mA at
ff_hot from the resistor-set tails) is also above the 1.9 mA allowed for one rx_afe at tt.
