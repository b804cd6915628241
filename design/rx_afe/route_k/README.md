# An edge-accepting decision behind route J's four-stage chain

This folder builds the front end from route H's chain (unchanged up to `* DETECTOR BIAS`), four
peaking pair stages of 3 kohm bypassed by 5u x 5u cap_cmim with 5 kohm loads, route J's
current-source converter, and a new decision. Every figure below is from the schematic
(design runs, no mismatch) and names the command that made it. The netlist now recovers 40 mV
data at all five corners with a converter whose output is a two-mirror difference of the pair's
currents (variant o23); see "A converter that trips near the balance" at the end, which also
gives what it still lacks. The first netlist (k13, tt and ff_cold only) is kept under "The
former netlist (k13)", and the one before this (k20, tt, ss_hot and ff_cold) under "The former
netlist (k20)".

## The decision

Each sign's converter output (`po`, `no`) goes through two inverters (`q1`, `q2` and `m1`,
`m2`) and no more, so the level follows the converter without the stretching that route J's
four inverters gave. A nand of `q2` and a copy of it delayed and inverted by three small
inverters (`q5`) makes a fixed short pulse from each rising edge, which is `detp` (`detn` on the
negative side). A detection is accepted when the other sign is not blanked: `detp` and
`blkpb` in series discharge the rppd/cap_cmim node `xp` (`xn` for `detn`), and the node's trip
inverter drives `blknb` low until it recovers. A blanked detection discharges nothing, so it
neither sets the latch nor restarts the blanking. Because only the rising edge makes a pulse,
a trailing crossing that starts inside the blanking is ignored even when it lasts past it.
Set and reset are route D's nands on `detp`/`blkpb` and `detn`/`blknb`, into route D's latch.
With hysteresis off the reset source takes `q3` (the level inverted), so the latch follows
the sign of the input.

`gen.py` writes the variants: `python3 -m design.rx_afe.route_k.gen --out FILE` with options
`--a P:N` and `--b P:N` (the two restoring inverters, um), `--d P:N` and `--dl L` (the pulse delay
inverters), `--cw` (converter pair width), `--src` (converter pmos source width), `--conv-tail`,
`--ratio`, `--tail`, `--rt` and `--ct` (blanking timer rppd ohm and cap_cmim side).
`look.py` runs the sense deck and prints each named node's range and its intervals above vdd/2:
`python3 -m design.rx_afe.route_k.look --corner C --cell FILE --out DIR NODES`.

## Runs

Sense deck at 40 mV from
`python3 -m design.rx_afe.route_k.look --corner C --cell build/sim/route_k/v/NAME.spice --out build/sim/route_k/r/NAME_C po q1 q2 q5 detp no m1 m2 detn xp xn blkpb blknb setb resetb`
(design runs, schematic); the printed outputs are build/sim/route_k/r_NAME_C.txt. All
variants use the default chain (four stages of 3000:5:5000, 6u stage tails), a 16u
converter tail and a source of 1/2.5 of it unless the table says otherwise.

| Variant | gen options | corner | errors of 127 | afe_ma | what the probes show |
|---|---|---|---|---|---|
| route J m1 | four inverters | ss_cold | 127 | 1.40 | `po` 0.14 to 0.77 V; first inverter falls only to 0.50 V, no `detp` |
| k1 | `--a 0.5:2 --b 2:1` | ss_cold | 127 | 1.43 | `po` peaks at 0.75 V; `q1` falls to 0.52 V only; only the negative side reaches `detn`, at 0.95 V |
| k1 | as above | tt | 127 | 2.35 | weak pmos of `q1`/`m1` merges the trailing crossing and the own lobe on the negative side; own lobe lost |
| k2 | `--a 1:2` | tt | 127 | 2.39 | separate edges on both sides, but the pulse delay chain has not recovered 80 ps after a pulse, so the own negative lobe gives no `detn` |
| k3, k4 | `--cw 6`, `--a 1:1` or `1:2` | ss_cold | 127 | 1.44 | wider converter pair loads the fourth stage: `po` peaks at 0.56 V only |
| k5 | `--cw 6 --conv-tail 24` | ss_cold | 127 | 1.70 | as k3 |
| k6 | `--cw 4 --ratio 2.2` | ss_cold | 127 | 1.45 | `po` 0.76 V peak, `q1` falls to 0.69 V only |
| k7 | `--a 1:2` (reset source on `q3`, delay inverters 1:0.5) | tt | 127 | 2.42 | positive side right (`detp` on each own lobe and trailing crossing, trailing blanked); `xn` never below 0.57 V: own negative `detn` 40 ps or missing (delay chain recovery) |
| k8 | `--a 1:2 --b 1:0.5` | ss_cold | 127 | 1.40 | `po` 0.71 V peak, `q1` to 0.41 V, no `detp` |
| k9 | `--a 0.5:2 --b 1:0.5` | ss_cold | 127 | 1.43 | `q1` to 0.25 V, `detp` to 0.54 V only; own negative lobe gives `detn` to 0.92 V |
| k10 | as k9 with `--src 2` | ss_cold | 127 | 1.39 | smaller source: `po` 0.68 V peak, trailing crossings gone, `q1` to 0.60 V only |
| k11 | `--conv mirror --a 1:1 --b 2:1` | ss_cold, tt | 127 | 1.36, 2.14 | pmos mirror of the converter's other side: `po` 0.06 to 0.70 V (ss_cold), 0.07 to 0.82 V (tt), shorter crossings; `q1` falls only to 0.51 V at tt |
| k12 | `--a 0.5:2 --b 2:0.5`, delay inverters slow one way | ss_cold | 127 | 1.45 | negative side complete (`detn` full swing, `xn` to 0.08 V, `resetb` fires, `blkpb` blanks); `q2` reaches 0.86 V for 130 ps only on the positive side, `detp` 0.19 V |
| k13 | `--a 1:2`, delay inverters slow one way | tt | **0** | 2.47 | both signs detected on their own lobes, trailing crossings blanked |

## The former netlist (k13)

rx_afe.spice was variant k13 (`python3 -m design.rx_afe.route_k.gen --a 1:2 --out build/sim/route_k/v/k13.spice`)
with comments; the devices were the same. It keeps route H's chain and the ports, and the nodes
akesil/afe.py reads (`ca`, `cb`, `detp`, `detn`, `blkpb` and `blknb`, active low).

| Corner, 40 mV | errors of 127 | afe_ma | `po` range (V) |
|---|---|---|---|
| tt | 0 | 2.47 | 0.17 to 0.80 |
| ss_cold | 127 | 1.40 | 0.14 to 0.72 |
| ss_hot | 70 | 1.86 | 0.37 to 0.87, high at rest |
| ff_hot | 67 | 3.61 | 0.31 to 0.98 |
| ff_cold | 0 | 3.15 | 0.14 to 0.85 |

From `python3 -m design.rx_afe.route_k.look --corner C --cell build/sim/route_k/v/k13.spice --out build/sim/route_k/r/k13_C po q1 q2 q5 detp no m1 m2 detn xp xn blkpb blknb setb resetb`
(design runs, schematic); outputs in build/sim/route_k/r_k13_C.txt. The 32 and 73 mV levels were not run.

At tt the intervals show the acceptance working as intended: the positive detection at
1.627 ns blanks the negative side from 1.737 to 2.006 ns, so the trailing negative crossing
(`detn` from 1.853 ns) neither resets the latch nor starts a blanking, and the own negative
lobe (`m2` rising at 2.004 ns) is taken. The blanking there lasts about 240 ps from the end of
`detp`, under the 280 to 420 ps of the architecture's rule 1. It cannot be much longer at tt
with this chain: the own lobe of the other sign reaches the set and reset nands about 280 ps
after the end of the detection before it (pulses 500 ps apart), so the rule and this decision's
latency conflict. akesil/afe.py's blanking figure was not run.

## State of k13

- ss_cold: the converter output `po` peaks at 0.77 V at most on a 1.14 V supply, for about
  100 ps, in every variant (cs or mirror, 2u to 6u pair, 16u or 24u tail, source 2u or 4u,
  ratio 2.2 to 2.5). No first inverter we tried turns that into a full swing on both sides: an
  nmos-heavy inverter (0.5:2) gets one side through (k12) but the other falls short by a few
  tens of millivolts. A wider converter pair loads the fourth stage and lowers the swing (k3 to
  k5). The next step is a gain stage between the converter and the inverters (a second
  current-source stage on `po`), or a faster fourth stage so the converter switches fully.
- ss_hot and ff_hot: `po` sits high at rest (0.37 V minimum at ss_hot, 0.31 V at ff_hot),
  so the source of 1/2.5 of the tail is too large there against the fourth stage's rest
  imbalance. The source ratio, or the tail reference (an rppd into a diode, so the current
  moves with temperature), has to track.
- Current: 2.47 mA at tt against the 1.9 mA budget, 3.6 mA at ff_hot. The eight stage pairs
  (6u tails, two per pair) and the two 16u converter tails carry most of it; the tails were
  not reduced here.
- The edge pulse does not work as a fixed short pulse: the delay inverters (weak 0.3u)
  are so slow on the pulse side that `q5` does not fall before `q2` does at tt, so `detp`
  follows the level of `q2`. The acceptance still rejects trailing crossings because their
  rising edges fall inside the blanking and their levels end before it does.

## A source that follows the converter's tail

The converter's tail (16u, l=0.26u) does not carry the 8 diode widths it is drawn for. Its drain
`pt` sits at 0.07 to 0.12 V at ss_cold, 0.09 to 0.15 V at tt, 0.12 to 0.14 V at ss_hot and 0.14
to 0.18 V at ff_hot, so it is in triode, while the old source reference `hl` is a saturated
6.4u copy. The source was therefore a fixed current against a tail whose real current moves with the pair's gate-source voltage, and
at 125 C it was larger than the output side's rest current: `po` rested at 0.59 V at ss_hot and
0.57 V at ff_hot, although the fourth stage's rest imbalance (`p4m - p4n`) is 76 and 133 mV there.
From `python3 -m design.rx_afe.route_k.trace --corner C --cell build/sim/route_k/v/k13.spice --start 1.3e-9 --stop 2.8e-9 --step 50e-12 --out build/sim/route_k/k2/t_k13_C p4m p4n pt po q1 no m1`
(design runs, schematic; printed to build/sim/route_k/k2/t_k13_C.txt).

We now take each converter's source from a replica of that converter at 1/ratio of its size: two
nmos with their gates on both of the fourth stage's outputs and their own tail of 16u/ratio,
drains into a pmos diode that the output source copies 1:1 (`--conv replica`). The replica's tail
sits at the converter's Vds, so the source is 1/ratio of the tail's real current at every
corner; with ratio 2 the output trips at the pair's balance. That keeps `po` low at rest at every
corner, but a source of half the tail is too weak to lift `po` in the 60 to 80 ps that the lobe
spends past balance: `po` then peaks at 0.60 to 0.70 V, and at ratio 2 (k15) no corner is
error-free (26 errors at ff_hot, 127 at the others). At ratio 1.8 (k20) the output trips a little before balance. That was
rx_afe.spice until the round below.

`gen.py` has new options for this round: `--conv replica` (with `--ratio` and `--mult`, the
output source over its diode), `--conv open` (no tail, replica on vss, `--cl` length), `--conv res`
(rppd load `--rl`), `--rp` (an rppd pull-up beside the source), `--dload P:N` (a diode-connected
copy of the first inverter on `po`), `--a-src W` (first inverter's pmos as a source from the
replica diode), `--abody` (first inverter's pmos body) and `--tails` (stage tail widths, one a
stage). `trace.py` samples named nodes on a time grid:
`python3 -m design.rx_afe.route_k.trace --corner C --cell FILE --start T0 --stop T1 --step DT --out DIR NODES`.

### Runs of this round

Full sense runs at 40 mV from
`python3 -m design.rx_afe.route_k.look --corner C --cell build/sim/route_k/v/NAME.spice --out build/sim/route_k/r/NAME_C po q1 q2 detp no m1 m2 detn xp xn blkpb blknb setb resetb`
(design runs, schematic), printed to build/sim/route_k/r_NAME_C.txt. Each variant is
`python3 -m design.rx_afe.route_k.gen OPTIONS --out build/sim/route_k/v/NAME.spice`. Errors are of 127 bits;
afe_ma is at tt unless named.

| Variant | gen options | tt | ss_hot | ss_cold | ff_hot | ff_cold | afe_ma (tt) |
|---|---|---|---|---|---|---|---|
| k15 | `--conv replica --ratio 2 --a 1:2` | 127 | 127 | 127 | 26 | 127 | 2.26 |
| k20 | `--conv replica --ratio 1.8 --a 1:2` | **0** | **0** | 127 | 69 | **0** | 2.51 |
| k46 | `--conv replica --ratio 1.8 --a 0.5:2` | 37 | 64 | 127 | 0 | 0 | 2.55 |
| k72 | `--conv replica --ratio 1.8 --a 2:2` | 127 | 38 | | 0 | 127 | 2.33 |
| k73 | `--conv replica --ratio 1.9 --a 1:2` | 127 | 127 | | 0 | 0 | 2.29 |
| k74 | `--conv replica --ratio 1.9 --a 1.5:2` | 127 | 127 | | 0 | 127 | 2.29 |
| k71, k75 | `--conv replica --ratio 1.8`, `--a 1.5:2` or `--a 1:1.5` | | | | 69 | | |
| k35 | `--conv res --rl 6000 --a 1:2` | 0 | 127 | 50 | 127 | 0 | 2.35 |
| k66 | `--conv replica --ratio 2 --a 1:2 --rp 25000` | 69 | 127 | 43 | 64 | 0 | 2.58 |
| k70 | `--conv replica --ratio 2 --a 0.5:2 --rp 35000` | 69 | 127 | 49 | 70 | 0 | 2.55 |
| k68 | `--conv replica --ratio 2 --a 1:2 --rp 50000` | 38 | | | 69 | | 2.39 |
| k79 | `--conv replica --ratio 1.9 --a 1:2 --rp 80000` | 41 | | | 69 | | 2.39 |
| k80 | `--conv replica --ratio 2 --a 1:2 --rp 40000` | 0 | 70 | 127 | 69 | 0 | 2.51 |
| k81 | as k20 with `--tail 5` | 69 | | | | | 2.48 |
| k82 | `--conv replica --ratio 1.85 --a 1:2` | 38 | | | 69 | | 2.40 |
| k83 | `--conv replica --ratio 1.8 --a 1.2:2` | 38 | | | 69 | | 2.47 |

The ratio and the first inverter's trip both act on a knife edge: a ratio of 1.85 in place of
1.8 (k82), or a first inverter of 1.2:2 in place of 1:2 (k83), moves tt from 0 to 38 errors, so
k20's clean corners have little margin in either. afe_ma is the supply's mean over the run and
moves with what the decision does (2.40 to 2.51 mA at tt for the same chain).

At ff_hot with k20 the trailing
crossing of the other sign's pulse and the own lobe reach `po` 190 ps apart (2.049-2.198 and
2.387-2.529 ns), but `po` does not fall below the first inverter's trip between them, so `q1`
stays low from 2.081 to 2.597 ns and the own lobe makes no new edge; the negative side merges the
same way (`m1`), and the edge that starts the detection is the trailing one, which the blanking
ignores. A first inverter with a higher trip (2:2, k72) or a smaller source (ratio 1.9, k73)
separates them at ff_hot and loses tt.

Windows of 3.2 ns at ss_cold, to find a converter that lifts `po` there, from
`python3 -m design.rx_afe.route_k.look --corner ss_cold --cell build/sim/route_k/v/NAME.spice --stop 3.2e-9 --out build/sim/route_k/k2/s_NAME_ss_cold po q1 q2 detp no m1 m2 detn`
(design runs, schematic, printed to build/sim/route_k/k2/s_NAME_ss_cold.txt; no error count):

| Variants | gen options | `po` range at ss_cold (V) | first inverter's lowest (V) |
|---|---|---|---|
| k16, k17, k18 | replica ratio 2, converter tail 24u or 32u, or source 2u | 0.12-0.14 to 0.59-0.60 | 1.06 to 1.08 |
| k21 to k25 | replica ratio 2, stage tails 4u or 3u, or the fourth stage's tail only 2.5u or 3u | 0.26-0.41 to 0.59-0.62 | 0.80 to 1.02 |
| k26 to k29 | replica ratio 1.8 or 2, first inverter's pmos a source from the replica (`--a-src`) | 0.14-0.17 to 0.63-0.75 | 0.54 to 1.05 |
| k30 to k34 | `--conv open`, pair 0.5u to 2u, l 0.13u to 0.5u | 0.12-0.20 to 0.38-0.56 | 1.10 to 1.13 |
| k35 to k39 | `--conv res`, rppd load 6 to 12 kohm | 0.32 to 0.77 at 6 kohm, 0.12 to 0.51 at 12 kohm | -0.01 at 6 kohm |
| k40 to k44 | replica ratio 2 with a diode-connected copy of the first inverter on `po` | 0.21-0.37 to 0.64-0.68 | 0.86 to 0.95 |
| k45, k47, k49 | replica ratio 2, first inverter 0.5:2 or 0.3:2 | 0.14 to 0.61-0.62 | 0.94 to 0.99 |
| k48 | replica ratio 1.6, `--a 0.5:2` | 0.26 to 0.88 | -0.01 (lobes merged, 1.59-1.76 and 2.25-2.78 ns) |
| k51 to k55 | replica at 1/4 with a 1:2 output mirror | 0.11-0.14 to 0.44-0.47 | 1.12 |
| k20, k76 | replica ratio 1.8, first inverter 1:2, pmos body `nw` or vdd (`--abody vdd`) | 0.17 to 0.71 | 0.59 (`nw`), 0.53 (vdd) |
| k61 to k63 | replica ratio 2 with a 7 to 15 kohm pull-up | rests high (0.45 to 0.66 minimum) | |
| k84 to k88 | as k20, fourth stage 1500:7:3500, 1000:8:3000, 2000:6:4000, 1500:7:4000 or 0:0:3500 (`--spec`) | 0.19-0.25 to 0.68-0.73 | 0.38 (1000:8:3000) to 0.74 (0:0:3500) |
| k89, k90 | as k20, fourth stage 700:10:2500 or 1000:8:2500 | 0.29-0.30 to 0.73-0.74 | 0.28, 0.22; `detp` and `detn` full swing |
| k91 | as k85 with `--a 0.7:2` | 0.25 to 0.73 | 0.30; `detp` and `detn` full swing |
| k92, k93 | as k85 with the third stage 1500:7:3500, or an 8u fourth-stage tail | 0.20-0.27 to 0.72 | 0.39, 0.53 |
| k94, k95 | as k90 with ratio 2.0 or 2.2 | 0.25 to 0.63, 0.22 to 0.54 | 0.93, 1.11 |

At ss_cold the fourth stage's outputs sit at 0.82 to 0.92 V at rest and the converter's tail node
at 0.07 to 0.12 V, so the pair has no headroom: a wider tail adds no current (k16, k17),
and a lighter fourth stage raises its common mode to 1.02 V but its lobe at the converter falls
from -133 to -70 mV (k22). Every converter whose rest is low at the hot corners gives at most
0.72 V at ss_cold, which does not take the first inverter (1:2 or 0.5:2) through; only a load
that lifts `po` harder (6 kohm rppd, k35; ratio 1.6, k48) gets full-swing detections at ss_cold, and both rest high or merge lobes at the hot corners.

A lighter fourth stage with less degeneration (1000 ohm bypassed by 8u x 8u cap_cmim, 2.5 kohm
loads, k90) sits higher and keeps enough lobe: at ss_cold `detp` and `detn` reach the rails and the
full run gives 38 errors, against 127 for k20. But its rest imbalance is smaller, so at ratio 1.8
`po` rests high at ss_hot (0.48 V minimum) and ff_hot (0.53 V), and at ratio 2.0 or 2.2 (k94,
k95) ss_cold loses its detections again. Full runs of k90 (same command as above):

| k90, 40 mV | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| errors of 127 | 69 | 127 | 38 | 127 | 37 |
| afe_ma | 2.72 | 1.92 | 1.69 | 3.58 | 3.46 |

## The former netlist (k20)

rx_afe.spice was variant k20 (`python3 -m design.rx_afe.route_k.gen --conv replica --ratio 1.8 --a 1:2 --out build/sim/route_k/v/k20.spice`)
with comments; the devices were the same. Its commented text is kept as
build/sim/route_k/k3/k20_commented.spice. It differs from k13 only in the converters' sources
(replica pair, replica tail and diode on each sign, in place of the shared `hl` reference). It
keeps route H's chain, the ports, and the nodes akesil/afe.py reads (`ca`, `cb`, `detp`, `detn`,
`blkpb` and `blknb`, active low).

| Corner | level | errors of 127 | afe_ma | `po` range (V) |
|---|---|---|---|---|
| tt | 40 mV | 0 | 2.51 | 0.21 to 0.76 |
| ss_hot | 40 mV | 0 | 2.03 | 0.32 to 0.71 |
| ss_cold | 40 mV | 127 | 1.49 | 0.17 to 0.71 |
| ff_hot | 40 mV | 69 | 3.70 | 0.33 to 0.87 |
| ff_cold | 40 mV | 0 | 3.31 | 0.19 to 0.84 |
| ss_hot | 32 mV | 21 | 1.98 | |
| ss_cold | 32 mV | 127 | 1.48 | |
| ff_hot | 73 mV | 69 | 3.69 | |
| ff_cold | 73 mV | 0 | 3.33 | |

40 mV rows from `python3 -m design.rx_afe.route_k.look --corner C --cell design/rx_afe/route_k/rx_afe.spice --out build/sim/route_k/r/fin_C po q1 q2 detp no m1 m2 detn xp xn blkpb blknb setb resetb`
(design runs, schematic, run on k20 when it was rx_afe.spice; printed to build/sim/route_k/r_fin_C.txt). The 32 and 73 mV rows are
from the same command with `--level L`, on build/sim/route_k/v/k20.spice and
`--out build/sim/route_k/r/k20_C_L` (printed to build/sim/route_k/r_k20_C_L.txt).

The blanking, read from the same 40 mV intervals as the time from the end of a detection to the
end of the other sign's blanking: 238 ps at tt (both signs), 306 and 287 ps at ss_hot, 189 ps at
ff_cold. It was not tuned here.

## State of k20

- ff_hot: 69 errors; the trailing crossing and the own lobe merge in the first inverter (see
  above). The ratio and the first inverter's trip that separate them there lose tt, and the
  window between is narrower than our steps: at ratio 1.9 an 80 kohm pull-up on `po` (about
  10 uA, k79) takes ff_hot from 0 (k73) to 69 errors. A converter this sensitive to its source
  will not hold under mismatch, so the next step is a decision that is less sensitive to `po`'s
  level between lobes rather than a finer ratio.
- ss_cold: k20 makes no detection. `po` peaks at 0.71 V for about 90 ps, and the first inverter (1:2,
  pmos on `nw`) stays at 0.86 V or above for peaks of 0.64 to 0.65 V (k40 to k42) and falls to
  0.59 V for 0.71 V (k20; 0.53 V with its pmos body on vdd, k76). The converter has no
  headroom under a fourth stage at 0.82 to 0.92 V. A fourth stage with a higher common mode
  (k90) gets detections through at ss_cold (38 errors) but moves the hot corners' rest the wrong way: the converter's ratio that suits
  ss_cold (1.8) and the one that suits the hot corners (2 or more) do not meet with this
  converter. The next step is a gain stage after the converter that does not need the pair's
  headroom, or a trip that follows the rest imbalance rather than a fixed share of the tail.
- Current: 2.51 mA at tt against 1.9 mA, not reduced. 5u stage tails in place of 6u (k81) lost
  tt (69 errors) and moved afe_ma by only 22 uA. The stage tails' drains sit at 0.08 (first
  stage), 0.23, 0.14 and 0.16 V at tt (`python3 -m design.rx_afe.route_k.trace --corner tt --cell design/rx_afe/route_k/rx_afe.spice --start 1.3e-9 --stop 1.5e-9 --step 100e-12 --out build/sim/route_k/k2/t_fin_tt p1s p2s p3s p4s p1m p4m pt prt`,
  design run on k20, schematic), so their width sets their current only in part. The split of the
  supply current between blocks was not measured.
- Other levels on k20: 32 mV fails at ss_hot (21 errors) and ss_cold (127); 73 mV
  passes at ff_cold and fails at ff_hot (69), as 40 mV does there.
- The afe bench on k20 at tt (a scratch copy of the tree with this netlist as
  cells/rx_afe.spice, `python3 -m akesil.afe --corner tt --out DIR`, design run, schematic)
  trims to code 2 with the trip with hysteresis off at -11.95 mV, reads ramp thresholds of
  +5.85 and -10.07 mV against route H's +-16.25 mV at the same taps, a pulse gain of 1.437, a
  blanking of 242 ps after a set and 241 ps after a reset, and 2.44 mA, and then stops in its pole
  fit (the response does not fall 30 times within the sweep). The converters' source ratio of
  1.8 puts their DC trip off the fourth stage's balance, so the ramp thresholds no longer come
  from the taps alone, and with hysteresis off the reset source's inverted level does not trip
  where the set does. On the former netlist (k13) the same bench stopped in the trim search,
  with both outputs at 1.149 V at code 0.

## A converter that trips near the balance

The replica source tripped at a fixed share of the tail, so the ramp thresholds moved off the
taps and the clean corners sat on a knife edge. In this round each converter's pair drains into
two pmos diodes. One diode is copied 1:2 to the output `po`; the other is copied 1:1 into an nmos
diode, which is copied 1:2 as a sink on `po`. The output current is then twice the difference of
the pair's drain currents, so the trip is set by ratios of like devices near the fourth stage's
balance, and `po` swings from within 0.11 V of vss to 0.69 to 1.05 V without needing the pair's
headroom (the pair's drains sit a pmos diode below vdd). Because `po` rests near vss at every
corner, the first inverter can have a weak pmos (0.3:2) that trips near the nmos threshold and
still keeps the trailing crossing and the own lobe apart. The edge nand's series nmos are 2u in
place of 1u. Everything behind the nand is k20's.

`gen.py` has new options for this: `--conv ota` with `--od` (pmos diode width), `--on` (nmos
diode width), `--om` (output over diode), `--ol` (mirror length), `--xc` (cross-coupled pmos
across the diodes), `--gs` (output sink over its nominal width, a mirror error), `--dload 0:N`
with `--dll` (a diode-connected nmos on `po`); `--pw` (edge nand nmos width); `--setsrc` (with
hysteresis off the set takes the level `q2`, as the reset takes `q3`); and `--setdc W` (with
hysteresis off only, `q2` pulls `setb` down and a switched nmos diode of width W sits on each
output).

### Runs of the converter

Full sense runs at 40 mV from
`python3 -m design.rx_afe.route_k.look --corner C --cell build/sim/route_k/v/NAME.spice --out build/sim/route_k/r/NAME_C po q1 q2 detp no m1 m2 detn xp xn blkpb blknb setb resetb`
(design runs, schematic), printed to build/sim/route_k/r_NAME_C.txt. Each variant is
`python3 -m design.rx_afe.route_k.gen --conv ota OPTIONS --out build/sim/route_k/v/NAME.spice`;
the chain, 16u converter tail and 2u pair are k20's unless named. Errors are of 127 bits.

| Variant | options after `--conv ota` | tt | ss_hot | ss_cold | ff_hot | ff_cold | what the probes show |
|---|---|---|---|---|---|---|---|
| o1 | `--a 1:2` | 127 | | 127 | 127 | | `po` 0.03 to 0.78 V at ss_cold, `q1` falls to 0.38 V only; at tt detections of 70 ps do not empty `xn` |
| o2 | `--a 1:2 --om 3` | | | 127 | | | `po` peaks 0.73 V: the wider output copy loads the diode |
| o3 | `--a 0.5:2` | | | 127 | | | `detp` 0.65 V only |
| o4 | `--a 0.3:2` | | | 33 | | | full-swing detections |
| o5 | `--a 0.5:2 --od 1` | 0 | 38 | 26 | 0 | | smaller diodes, faster mirror |
| o6 | `--a 0.5:2 --xc 1` | | | 127 | | | `po` peaks 0.69 V: the cross pair takes current from the diodes |
| o7 | `--a 0.3:2 --od 1` | 0 | 38 | **0** | **0** | 0 | ss_hot: a lone lobe's `detp` is 85 ps and 140 ps late, `xp` not emptied |
| o8, o10 | as o7 with `--a 0.4:2` or `--a 0.45:3` | | 38 | | | | as o7 |
| o9, o11 | as o5 or o7 with `--om 3` | | 127 | | | | `po` 0.63 V peak |
| o12 | as o7 with `--d 1:0.3:0.3:1:1:0.3` | | 26 | | | | |
| o13, o14, o21, o24 | as o7 with other delay inverters (`--d`, `--dl` 0.2u to 0.5u) | | 38 | | | | detection still follows `q2`'s level |
| o15 | as o7 with `--rt 3600` | | 38 | | | | |
| o16 | as o7 with `--on 0.5` | | 127 | | | | `po` rests at 0.32 V |
| o17 | `--a 0.3:2 --od 0.6` | | 63 | | | | `po` rests at 0.24 V |
| o18 | as o7 with `--conv-tail 24` | | 67 | | | | more trailing crossings |
| o19, o20 | as o7 with `--conv-tail 8`, `--od` 1 or 2 | | 127 | 127 | | | `po` 0.52 to 0.68 V peak: the output slews on the tail current |
| o22 | as o7 with `--dl 0.3u --pw 2` | | 38 | | | | |
| **o23** | `--a 0.3:2 --od 1 --pw 2` | **0** | **0** | **0** | **0** | **0** | 2.81 mA at tt |

At ss_hot the trace of o7 (`python3 -m design.rx_afe.route_k.trace --corner ss_hot --cell build/sim/route_k/v/o7.spice --start 2.0e-9 --stop 3.0e-9 --step 20e-12 --out build/sim/route_k/k3/t_o7_ss_hot p4m p4n pt pda pdb pe po q1`,
design run, schematic, printed to build/sim/route_k/k3/t_o7_ss_hot.txt) shows the pmos diodes at
0.27 to 0.47 V, so the 1u diodes run in strong inversion and the pair does not switch fully on the
fourth stage's 60 to 150 mV; `po` rests at 0.20 to 0.25 V there. The missing detections are the
lone lobes after quiet data: from `PYTHONPATH=. python3 build/sim/route_k/k3/iv.py build/sim/route_k/r/o7_ss_hot 1.14 5e-9 13e-9 po q2 detp no m2 detn xp xn blkpb blknb setb resetb`
(intervals over vdd/2 from the same run), the lobe at 8.646 ns gives `q2` 8.761-8.906 ns but
`detp` only 8.901-8.986 ns, and `xp` does not fall, so the latch is not set. The 2u edge nand
(o23) fixes that.

### Margins of o23

Same command; `--level L` for the other levels (out `build/sim/route_k/r/NAME_C_L`, printed to
build/sim/route_k/r_NAME_C_L.txt). All design runs, schematic.

| Variant, 40 mV unless named | options changed from o23 | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| o23, 32 mV | | | 127 | 127 | | |
| o23, 73 mV | | | | | 0 | 0 |
| o25 | `--gs 1.1` (sink 10% wide) | 0 | 127 | 127 | 45 | 0 |
| o29 | `--gs 0.95` | 18 | | | | |
| o26 | `--gs 0.9` | 69 | | | | |
| o27 | `--a 0.4:2` | 0 | | | | |

So the trip is not yet at the balance in the sense that matters. In the o7 trace at ss_hot the
turning pmos copy (`pe`) runs at about 0.35 V of Vsd against 0.85 V for its diode (`pdb`), which
should make the sink a few percent weak, so that `po` trips a little before balance; the runs
above agree with that reading, since the slow corners depend on it: a sink 10% wider (o25) loses
ss_hot and ss_cold, and one 5% narrower (o29) loses tt. The window on that one ratio is therefore
narrower than 0.95 to 1.1 of nominal, with under 5% on the narrow side; k20 lost tt at 2.8% on its
replica ratio (k82). Mismatch of the 1u mirror devices could close it; no mismatch run was made.
At 32 mV the slow corners fail (`po` peaks 0.63 V at ss_hot, 0.73 V at ss_cold); k20 gave 21 and
127 errors there.

### The afe bench

Each row from a scratch copy of the tree (akesil, cells, lane, model, signoff and channel copied
to build/sim/route_k/tree, tree31, tree35 or tree36) with the variant as cells/rx_afe.spice, running
`python3 -m akesil.afe --corner tt --out build/sim/route_k/k3/afe_NAME_tt` there (design runs,
schematic, printed to build/sim/route_k/k3/afe_NAME_tt.log). Every run that passes the trim stops
afterwards in the pole fit (the response does not fall 30 times within the sweep).

| Variant | options after `--conv ota --a 0.3:2 --od 1 --pw 2` | trim code | trip, hysteresis off (mV) | ramp thresholds (mV) | pulse gain | blanking after set / reset (ps) | sense errors at 40 mV |
|---|---|---|---|---|---|---|---|
| o23 | | stops in the trim: the output does not change from -320 to 320 mV | | | | | 0 at all five |
| o30 | `--setsrc` | stops in the trim: the DC sweep does not converge at -0.195 mV | | | | | 0 at tt, ss_cold, ff_hot, ff_cold; 31 at ss_hot |
| o34 | `--setsrc --dload 0:0.15` | -4 | +0.04 | +17.55 / -9.14 | 1.442 | 240 / 242 | 0 at tt, 31 at ss_cold, 38 at ss_hot |
| o35 | `--setsrc --dload 0:0.15 --gs 1.1` | -1 | +0.18 | +17.58 / -15.44 | 1.441 | 241 / 241 | not run |
| o33 | `--setsrc --dload 0.15:1 --dll 2` | -3 | -0.26 | +17.23 / -10.91 | 1.441 | 235 / 238 | 127 at tt, ss_cold, ss_hot |
| o36 | `--setdc 0.15` | -4 | +0.03 | +17.31 / -8.90 | 1.442 | 241 / 241 | 0 at tt and ss_cold, 38 at ss_hot |

o23 has no DC path to the set: with hysteresis off the reset takes the level `q3`, but the set
only takes `detp`, the nand of `q2` and its delayed complement, which is low at every DC point
away from the trip. k20 probably passed the trim because its low converter gain left a band of
input in which `q2` and the delayed complement were both high; this converter's gain would make
that band too narrow for the sweep. That was not traced. Taking `q2` as the set source with hysteresis off (o30) gives the DC path, but the sweep
then fails to converge at the trip, and the added switch on the set side costs ss_hot (31 errors).
A small diode-connected nmos on each output (o34) gives the DC gain a limit, and the bench then
runs: the positive threshold reads +17.55 mV, in route H's band, but the negative one -9.14 mV at
the trimmed code, and with the sink 10% wide (o35) +17.58 / -15.44 mV at code -1. The trim centres
the positive detector only (`q2`, `q3`), so the gap between the two thresholds is the two
converters' own offsets. The diode, in turn, costs ss_cold and ss_hot on the sense deck (31 and 38
errors). With the DC path and the diode both switched in only when hysteresis is off (o36,
`--setdc 0.15`: `q2` pulls `setb` down through an nmos gated by the inverted `hyst_en`, and a
0.15u nmos diode on each output sits behind a switch of its own) the bench runs and tt and ss_cold
stay clean, but ss_hot gives 38 errors, as o7 did; the small added load on `po` and `setb` is
enough there, so ss_hot has no margin in o23 either. At code -4 the thresholds read +17.31 and
-8.90 mV: the positive one is in route H's band, the negative one is about 8 mV short of it after
the trim, which moves both detectors together. The blanking figures are 235 to 242 ps, under the 280 to 420 ps of rule 1, as k20's.

## The netlist

rx_afe.spice is variant o23 (`python3 -m design.rx_afe.route_k.gen --conv ota --a 0.3:2 --od 1 --pw 2 --out build/sim/route_k/v/o23.spice`)
with comments; the devices are the same. It differs from k20 in the converters (pair into two
pmos diodes, a 1:2 pmos copy and a turned 1:2 nmos sink on `po` and `no`, in place of the replica
source), the first inverters (0.3:2 in place of 1:2) and the edge nands (2u series nmos). It keeps
route H's chain, the ports, and the nodes akesil/afe.py reads (`ca`, `cb`, `detp`, `detn`,
`blkpb` and `blknb`, active low).

| Corner | level | errors of 127 | afe_ma | `po` range (V) |
|---|---|---|---|---|
| tt | 40 mV | 0 | 2.81 | 0.04 to 0.83 |
| ss_hot | 40 mV | 0 | 2.14 | 0.11 to 0.69 |
| ss_cold | 40 mV | 0 | 1.84 | 0.04 to 0.81 |
| ff_hot | 40 mV | 0 | 3.92 | 0.08 to 0.74 |
| ff_cold | 40 mV | 0 | 3.63 | 0.02 to 1.05 |
| ss_hot | 32 mV | 127 | 1.95 | 0.13 to 0.63 |
| ss_cold | 32 mV | 127 | 1.64 | 0.05 to 0.73 |
| ff_hot | 73 mV | 0 | 3.97 | 0.04 to 1.07 |
| ff_cold | 73 mV | 0 | 3.61 | 0.01 to 1.22 |

40 mV rows from `python3 -m design.rx_afe.route_k.look --corner C --cell design/rx_afe/route_k/rx_afe.spice --out build/sim/route_k/r/fin3_C po q1 q2 detp no m1 m2 detn xp xn blkpb blknb setb resetb`
(design runs, schematic; printed to build/sim/route_k/r_fin3_C.txt). The 32 and 73 mV rows are
from the same command with `--level L` on build/sim/route_k/v/o23.spice and
`--out build/sim/route_k/r/o23_C_L` (printed to build/sim/route_k/r_o23_C_L.txt).

At ff_hot the trailing crossing and the own lobe now make separate edges: `q1` is low at
2.104-2.174 ns (trailing, its `detp` at 2.190-2.303 ns falls in the blanking) and again from
2.452 ns (own lobe, `detp` from 2.520 ns). At ss_cold `q1` falls to 0.14 V and `detp` and `detn`
reach the rails (1.804-2.070 and 2.254-2.555 ns).

## State

- The afe bench does not run on rx_afe.spice: it stops in the trim, because the set has no DC
  path with hysteresis off. The ramp thresholds of the trip-near-balance converter are known only
  from o34 and o35, which carry a diode on `po` and lose the slow corners on the sense deck.
  A DC path and diode switched in only with hysteresis off (o36) let the bench run (+17.31 /
  -8.90 mV at code -4) but cost ss_hot (38 errors). The next steps are margin at ss_hot for the
  set path (the lone-lobe `detp` is short and late there), and then the two converters' own
  offsets at each corner, since the negative threshold sits about 8 mV inside route H's band.
- The clean corners rest on the turning mirror's Vds error (see "Margins of o23"); a cascode or a
  longer turning copy would put the trip at the balance, and then the first inverter's trip or
  the converter's slew has to make up what the slow corners lose. No mismatch run was made.
- 32 mV fails at ss_hot and ss_cold.
- Current: 2.81 mA at tt (k20 2.51 mA) against the 1.9 mA budget; the turning branch adds the
  converter's tail current again on each sign. Not reduced.
- Blanking 235 to 242 ps at tt (afe bench on o33 to o35), under rule 1's 280 ps; not tuned.
