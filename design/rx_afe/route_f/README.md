# Peaking decision with a ratio-set latch comparator

decision.spice is a decision for route A's four taps (`.subckt decision ca cb cc cd hyst_en out
outb vdd vss`). It does not recover data: on the recorded taps it gave 127 errors in 127 bits at
tt and ss_cold at 40 mV and at ff_hot at 73 mV, with no detection after the power-up. Its DC trip
lies within 3 mV of the taps' balance at tt, ss_cold and ss_hot, and 3.6 and 5.9 mV below it at
ff_cold and ff_hot. Every figure below is from the schematic, design runs, no mismatch, and names
the command that made it.

## Design

Each sign has three stages behind its taps, and both signs share one reference.

- A constant-gm reference: an nmos beta multiplier on 3.3 kohm of rppd whose core devices have
  the stages' geometry (2u, 0.13u, two fingers), with a start-up. A pmos copy feeds a 4u/0.26u
  diode `nt`, and every tail is a copy of that diode (one unit is 17.6 uA at ss_cold, 27.6 uA at
  tt and 43.1 uA at ff_hot).
- A peaking pair: route A's 2u, two-finger input devices (the tap dividers are compensated for
  that gate load) with a tail of one unit on each source, the sources joined by 12 kohm of rppd
  and 12 fF of cap_cmim, and 8 kohm loads.
- A flat pair with a tail of two units and 8 kohm loads.
- A latch comparator: an nmos pair with a tail of two units into pmos diodes, each in parallel
  with a cross-coupled pmos of 1.1 times its width. The latch changes state when one side's
  current is 1.1 times the other's; a sink of 0.05 of the tail on the detecting side puts that
  ratio at the pair's balance, so the trip is set by a pmos ratio and an nmos ratio. A pmos copy
  of the detecting diode against half a unit gives a rail signal, and two inverters drive the
  detection.

Blanking, reset source, gated set and reset, NRZ latch and outputs are route A's. The RC node of
each sign is emptied by a two-device stack on the detection and its own gate's enable, as in
route D, so the blanking starts one gate after the detection.

## Figures

Chain gain from `ca - cb` at rest, at 0.1 / 1 / 2 / 3 / 5 GHz, from
`python3 -m design.rx_afe.route_f.bench ac --corner C --out build/sim/route_f/ac_C --probe 'v(xdec.p1n)-v(xdec.p1m)' --probe 'v(xdec.p2m)-v(xdec.p2n)'`:

| Corner | peaking pair | after the flat pair |
|---|---|---|
| ss_cold | 0.72 / 0.86 / 0.94 / 0.89 / 0.76 | 1.27 / 1.32 / 1.33 / 1.17 / 0.82 |
| tt | 0.78 / 0.90 / 1.01 / 1.00 / 0.89 | 1.59 / 1.58 / 1.64 / 1.52 / 1.15 |
| ff_hot | 0.83 / 0.91 / 1.02 / 1.05 / 0.98 | 1.81 / 1.78 / 1.83 / 1.76 / 1.44 |

The peaking pair boosts only 1.2 to 1.3 times over its DC gain, and the two stages together reach
1.3 to 1.8 over the lobe against the 4 to 5 that the window study asks for. The output pole of
each resistor-loaded stage eats the peaking: at ss_cold the input pair carries about 12 uA a side
at 0.75 V of gate (its sources sit at 0.145 V), and gm times 8 kohm into the next pair's gate is
not enough bandwidth.

DC trip, both differences ramped slowly (0.7 mV/ns) from rest to 15 mV past the balance and back,
from `python3 -m design.rx_afe.route_f.bench ramp --corner C --out build/sim/route_f/ramp_C`
(the raw detections `detp` and `detn` at half the supply):

| Corner | rest (mV) | positive trip / release (mV) | negative trip / release (mV) |
|---|---|---|---|
| tt | -28.15 | -2.34 / -5.29 | -2.37 / -5.29 |
| ss_cold | -25.34 | +0.91 / -3.74 | +0.82 / -3.69 |
| ss_hot | -26.24 | -1.20 / -4.57 | -1.24 / -4.55 |
| ff_hot | -29.25 | -5.86 / -8.04 | -5.87 / -8.02 |
| ff_cold | -29.78 | -3.56 / -6.11 | -3.58 / -6.11 |

The trip moves 6.8 mV over the corners, because the gain stages' output common modes differ on the
two sides of the latch pair at DC and the latch's own trip is only near the balance in the
current ratio, not in the voltage.

Replays of the recorded taps, from
`python3 -m design.rx_afe.tap_replay --corner C --decision design/rx_afe/route_f/decision.spice --taps build/sim/taps/C_L --out build/sim/route_f/r4/C_L --probe 'v(xdec.detp)' --probe 'v(xdec.detn)'`:

| Corner, level | errors in 127 | output edges | supply (mA) |
|---|---|---|---|
| tt, 40 mV | 127 | 0 | 0.434 |
| ss_cold, 40 mV | 127 | 0 | 0.259 |
| ff_hot, 73 mV | 127 | 0 | 0.737 |

`detp` and `detn` rise only during the power-up in all three. In a short replay at tt,
`python3 -m design.rx_afe.route_f.bench short --corner tt --out build/sim/route_f/s7 --stop 6e-9 --probe 'v(t0)-v(t1)' --probe 'v(xdec.p2m)-v(xdec.p2n)' --probe 'v(xdec.poa)' --probe 'v(xdec.pob)' --probe 'v(xdec.pw)'`
(read with `python3 -m design.rx_afe.route_f.show` and the same probes), the lobe of 4.42 ns
takes the flat pair's output 24 mV over its balance for about 50 ps, and the latch node `poa`,
resting 0.23 V above `pob`, falls 70 mV and comes back: at a cross ratio of 1.1 the latch
regenerates too slowly for the pulse.

Not run: the other tap sets, the blanking time, the trip with hysteresis off.

## Tools

`bench.py` holds the ramp, the ac run and a short replay (`short --level L --stop T`, the taps up
to T with any inner node written out); `show.py` prints probes on a time grid and `pulses.py` the
intervals above a level, for a folder of a short replay or a tap_replay run.

## What failed, and why

The earlier netlists in this folder's history all had the negative comparator's node `nb` (the
latch's b side) shorted to the reference gate of the same name. Every run before the rename
(the reference's slow start, the first replays) was voided by it; only the figures above come
after the fix.

The chain does not give the lobe enough gain over its DC gain. At ss_cold the 2u input pair on
taps at 0.75 V has about 0.2 to 0.3 mS, and a resistor load that gives it a gain of two puts the
pole near the lobe's width, so the peaking and the flat pair each add little more than their DC
gain. A comparator whose trip is a current ratio then needs a regeneration that the slow latch
nodes (about 12 fF each, pmos devices near their threshold at ss_cold) do not give within the
lobe. A next attempt needs either more bandwidth per stage at ss_cold (taps lifted so that the
first pair can run at a higher current density, or a wider first pair with the tap dividers
recompensated for it) or a latch whose rest state is held near its balance, so that a short lobe
only has to tip it.
