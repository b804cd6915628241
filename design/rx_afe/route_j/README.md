# A limiting decision behind route H's chain

This folder holds the design runs of a new decision behind route H's chain (route H's netlist
up to `* DETECTOR BIAS`, unchanged). It does not yet recover data at any corner. Every figure
below is from the schematic (design runs, no mismatch). Each one names the command that made it.

## What we found

Route D's decision has four nmos pairs with a 6 kohm source resistor bypassed by 97 fF. That
gives about 14 over the lobe and 1.5 at DC. The tap dividers set the threshold as a DC offset
(about -27 mV of rest at `ca - cb`), so a peaking of about nine brings the threshold for pulses
down to a few millivolts. After that the trailing lobe, and the tail that each lobe leaves, are
detected as well.
The intervals below show this on the sense deck at tt (`hd.spice` is route H with route D's
decision). The taps cross their balance for 60 ps a lobe, but the comparator output `po`
stays over its trip for 280 to 500 ps, from the other sign's lobe into the next one.

| Node, tt, 40 mV | intervals (ns) |
|---|---|
| `ca > cb` | 1.403-1.464 2.401-2.463 3.401-3.463 |
| `cc > cd` | 1.882-1.945 2.882-2.946 3.882-3.946 |
| `po > vt` | 1.466-1.612 2.094-2.375 2.476-2.600 3.093-3.376 |
| `detp` | 1.625-1.806 2.250-2.796 3.250-3.796 |
| `detn` | 1.777-2.261 2.763-3.259 3.763-4.259 |

From `python3 -m design.rx_afe.route_j.probe --corner tt --cell build/sim/route_j/hd.spice --stop 6e-9 --out build/sim/route_j/p_hd_tt`
(design run, schematic); ss_cold gives the same picture (`--corner ss_cold`).

The decision therefore needs a nearly flat gain from DC to the lobe, so that the taps' ratio
still sets the threshold, and a converter that turns a 60-ps crossing into a logic pulse at
ss_cold. We have the first part and half of the second.

- With a short zero (3 kohm bypassed by 38 fF, about 114 ps), four stages carry one
  crossing a lobe and nothing on the trailing lobe. At ss_cold, `po > vt` for 60 ps at each
  lobe of its own sign and at no other time (variant pz3 below). This is the chain we kept.
- Route D's converter cannot pass that crossing on at ss_cold. The converter is a pair into a
  1:1 pmos mirror, loaded by 10 kohm to a copy of the first inverter. At ss_cold `po` rises at most 300 mV over the trip, for about 60 ps, and the first restoring inverter falls from 1.14 V only to 0.6 to 0.9 V, whatever its sizes. The mirror's pole
  and the load to the trip copy (which `po` also pulls up, by 70 to 140 mV) limit the swing.
- A pair whose output sits on a pmos current source (half the converter's tail, from a diode
  copy) in place of the mirror swings `po` from 0.3 to 1.0 V at ss_cold. With the restoring
  inverters' pmos on the well bias `nw`, `detp` and `detn` then reach the rail at ss_cold
  (variants c1 and c2). But with five peaking stages they last 250 to 600 ps, and the data are
  wrong on 45 of 127 bits: the fifth stage brings back the trailing-lobe detections. If the
  current source gives a quarter of the tail instead of half, `po` no longer rises.

## Runs

Sense deck at 40 mV, from
`python3 -m design.rx_afe.route_j.probe --corner C --cell build/sim/route_j/v/NAME.spice --out build/sim/route_j/r/NAME_C_40`
(scales as in probe.py; design runs, schematic). The variants come from
`python3 -m design.rx_afe.route_j.gen --spec RS:CAP:LOAD,... OPTIONS --out build/sim/route_j/v/NAME.spice`.
Each stage is RS ohm between the sources (0: one source node), a cap_cmim of CAP by CAP um
across it (0: none), and LOAD ohm loads. The default converter is route D's mirror with a 10 kohm load to
the trip copy; `--conv cs` puts a pmos current source of 1/ratio of the tail on the output and removes the trip copies;
`--body nw` puts the converter's and restoring inverters' pmos on `nw`; `--restore` sizes the
restoring inverters (pmos:nmos um, from `po` to `detp`). S below is 3000:5:5000.

| Variant | stages | converter, restoring | corner | errors of 127 | afe_ma | what the probes show |
|---|---|---|---|---|---|---|
| hd (route D) | 4 x 6000:8:5000 | route D | tt | 44 | | detections 500 ps, trailing lobes detected |
| flat4, flat3 | 4 or 3 x 0:0:5000 | route D | tt, ss_cold | 127 | 1.84 (tt, flat4) | no crossing at the last stage: each stage loses part of the 60-ps crossing |
| deg4 | 4 x 1500:0:5000 | route D | tt, ss_cold | 127 | 1.88 (tt) | as flat |
| pz1, pz2 | 4 x 1500:3.5 or 5:5000 | route D | ss_cold | 127 | 1.16 | no crossing at `po` |
| pz3 | 4 x S | route D | ss_cold | 127 | 1.16 | `po > vt` 60 ps on each own lobe only; no `detp` |
| pz5 | 5 x S | route D | ss_cold | 127 | 1.36 | trailing lobes cross too; no `detp` |
| hA, hC | 3 x S and a 10 kohm last stage | route D | ss_cold | 127 | 1.08 | converter tail in triode (inputs at 0.6 V) |
| k4, k5, k5t | 4 or 5 x S, 38 fF on the trip copies | route D, tail 16u in k5t | ss_cold | 127 | 1.16 to 1.48 | first inverter falls to 0.6 V only |
| r4, r5, s1 to s6 | 4 or 5 x S | route D's mirror, inverters resized, load 10 to 100 kohm, `nw` in s6 | ss_cold | 127 | about 1.5 | best (s6): second inverter reaches 0.62 V |
| c1 | 5 x S | current source, tail 16u, inverters 1:1, 1:0.5, 1:1, 3:1.5 | ss_cold | 45 | 1.76 | `detp`, `detn` full swing, 250 to 600 ps |
| c2 | as c1 with `nw` | | ss_cold | 45 | 1.77 | as c1 |
| c2 | | | tt | 44 | 2.69 | as c1; current over the 1.9 mA budget |
| c3 | 4 x S, as c2 | | ss_cold | | | `po` stays high at rest: the fourth stage's rest imbalance does not pull it down |
| d1 | 5 x 3000:3.5:5000, as c2 | | ss_cold | 45 | 1.73 | as c2 |
| d2, d3 | 5 x 1500:3.5:5000, 5 x 1500:0:5000, as c2 | | ss_cold | 127 | 1.60 | no crossing |
| f1, f2 | as c2, source 1/2.5 or 1/3 of the tail | | ss_cold | 127 | 1.56 to 1.63 | crossings 60 to 180 ps, trailing lobes among them; f1 passes only the trailing `detn` |
| f3 | as f1 with a 24u converter tail | | ss_cold | 45 | 1.90 | as c2 |
| e1 to e3 | 4 or 5 stages, source a quarter of the tail | | ss_cold | 127 | 1.33 to 1.52 | `po` never rises |

In the variants with the current source, `po > vt` in the table's probe means `po` over half of vdd.

## The netlist

rx_afe.spice is variant c2 with comments. It keeps route H's chain, the ports, `ca`, `cb`,
`cc`, `cd`, `detp`, `detn`, and route D's blanking (`blkp`, `blkn`, active high, which
akesil/afe.py also reads). The design blanking timer (design/rx_afe/blanking) is not in it.
It does not recover data.

| Figure (sense deck, 40 mV) | tt | ss_cold |
|---|---|---|
| errors of 127 | 44 | 45 |
| afe_ma | 2.69 | 1.77 |
| `detp` (ns) | 1.583-1.788 2.211-2.787 3.211-3.787 | 1.762-2.012 2.411-3.010 3.411-4.010 |
| `detn` (ns) | 1.731-2.255 2.727-3.255 3.727-4.255 | 1.945-2.468 2.934-3.468 3.934-4.468 |

From `python3 -m design.rx_afe.route_j.probe --corner C --cell design/rx_afe/route_j/rx_afe.spice --out build/sim/route_j/fin_C`
(design runs, schematic). ss_hot, ff_hot, ff_cold and the 32 and 73 mV levels were not run.
At tt the netlist draws 2.69 mA, over the 1.9 mA budget: five stages of two 60 uA tails a sign,
and a 16u converter tail.

## Next step

Four stages of 3 kohm with 38 fF cross only on the lobes of their own sign (pz3). The open part is
a converter that turns that 60-ps crossing into a detection at ss_cold without a fifth stage. The
current-source converter does it after five stages, but not after four (c3), because the
fourth stage's rest imbalance (about -95 mV at ss_cold) does not hold the output low against a
source of half the tail. Two next steps follow from the runs. One is a fifth stage
without peaking (a flat, fully switched pair) in front of that converter. The other is to trim
the source (about 1/2.2 of the tail) on four stages. The trailing detections that remain about 160 ps after a lobe
(f1, f2) are what the blanking timer, started from the detection, would have to catch. The
stage tails (6u, about 60 uA a side at tt) have to come down to meet the current budget.

The waveforms quoted in the list above come from
`python3 -m design.rx_afe.route_j.look --corner ss_cold --cell build/sim/route_j/v/NAME.spice --stop 2e-9 --out build/sim/route_j/l_NAME NODES`
(design runs, schematic), which prints the named nodes every 20 ps.
