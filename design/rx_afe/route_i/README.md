# Raised taps into resistor-loaded pairs

These are design runs of a decision behind route H's chain (design/rx_afe/route_h/) whose pairs
sit high enough for their tails to stay saturated at ss_cold. The netlist rx_afe.spice is route H
up to its gain stage, new taps, three resistor-loaded nmos pairs and a mirror converter for each
sign, and route A's restoring stages, blanking and NRZ latch. It recovers no bit at tt or
ss_cold, and it was not adopted. Every figure is from the schematic, with no mismatch, and names
the command that made it.

## Design

Each load node reaches its two taps through a 16 fF cap_cmim, while an rppd divider to vdd
(20.4 kohm below, 9.3 kohm above) holds the tap near 0.95 to 1.0 V. The DC path passes about
0.32 of the load node and the cap about 0.8, so the taps peak the lobe about 2.5 times over DC
with a zero near 330 ps. The threshold is the difference of the high and low taps' DC ratios, as
in route A. At about 0.95 V a 2u pair carrying 50 uA a side keeps 0.24 to 0.33 V across its
tail at tt, ss_cold and ff_hot (0.24 to 0.41 V, from
`python3 -m design.rx_afe.route_i.op --corner C --cell design/rx_afe/route_i/rx_afe.spice --out DIR p1t p2t p3t`), where route A's taps at 0.75 V left route E's and route F's tails
in triode.

## Figures

The whole front end on the sense deck at 40 mV, from
`python3 -m design.rx_afe.route_i.run --corner C --scale S --cell NETLIST --out DIR`
(tt 0.73, ss_cold 0.81), with `--probe` and `--pulses` on the nodes named:

| Netlist | Corner | errors of 127 | `ca - cb` rest to peak (mV) | last pair's output | converter output `po` (V) |
|---|---|---|---|---|---|
| rx_afe.spice (2u pairs, 4.5 kohm, 50 uA a side) | tt | 127, no detection | -13 to +19 | `p3m` 0.95 to 1.06 V | 0.22 to 0.47 |
| rx_afe.spice | ss_cold | 127, no detection | | | 0.17 to 0.40 |
| v2 (1u pairs, 6.7 kohm, 30 uA a side) | tt | 127, no detection | | `p3m` 1.02 to 1.07 V | 0.30 to 0.43 |
| v2 | ss_cold | 127, no detection | | | 0.25 to 0.35 |

v2 and v3 are made by `python3 -m design.rx_afe.route_i.gen --out FILE` with
`--stages 3 --width 1 --first-width 1 --tail 1 --conv-tail 2 --load 6700 --extra 1.0` (v2) and
`--stages 5 --width 1 --first-width 1 --tail 2 --conv-tail 2 --load 3300 --extra 1.0` (v3).

Gain from the coil to the taps and to each pair, from
`python3 -m design.rx_afe.route_i.chain_ac --corner C --cell NETLIST --out DIR ca-cb p1n-p1m ...`:

| Netlist, corner | `ca - cb` at 0.01 / 1 / 3.2 GHz | first pair | last pair |
|---|---|---|---|
| v2, tt | 0.76 / 1.15 / 1.20 | 1.07 / 1.60 / 1.49 | third: 2.16 / 3.11 / 2.23 |
| v3, tt | 0.76 / 1.16 / 1.20 | 0.87 / 1.32 / 1.33 | fifth: 1.53 / 2.28 / 1.99 |
| v3, ss_cold | 0.77 / 1.20 / 1.08 | 0.84 / 1.32 / 1.14 | fifth: 1.27 / 1.95 / 1.43 |

A pair of this kind alone, three equal pairs with ideal tails and the middle one measured,
from `python3 -m design.rx_afe.route_i.stage --corner ss_cold --out DIR` (0.2 V of load drop):

| Pair | 30 uA a side | 60 uA a side | 120 uA a side |
|---|---|---|---|
| 1u | 1.83, pole 29.2 ps | 1.41, 12.9 ps | 1.03, 5.7 ps |
| 2u | 2.31, 52.4 ps | 1.87, 26.0 ps | 1.46, 12.9 ps |
| 4u | 2.80, 105.4 ps | 2.35, 52.4 ps | 1.92, 26.0 ps |

## Cause

A resistor-loaded pair's gain is its transconductance over its current times the load's drop,
and the drop is what the next pair's tail can spare, about 0.2 V at ss_cold. A pair fast enough
for the lobe (a pole of 13 ps or less) then gains 1.0 to 1.5, and loaded by the next pair in the
front end about 1.15 to 1.4. Five such pairs reach 1.9 over the lobe from the taps at ss_cold,
so the converter's pair still sees only tens of millivolts and its mirror output stays between
0.25 and 0.47 V, below the restoring inverter's trip. The raised taps kept the tails saturated
and peaked the lobe about 1.5 times over DC, but they do not give the pairs gain.

## Current-source loads

`python3 -m design.rx_afe.route_i.gen --out k2g.spice --stages 2 --width 2 --first-width 2 --tail 2 --conv-tail 2 --load 12500 --active 1.5`
puts a 1.5u/0.26u pmos current source beside each 12.5 kohm load, its gate on a 2u/0.26u diode
that carries half a reference, so each pair's DC gain rises to about 3.2 (operating point at tt:
the taps' rest of -13.6 mV gives 45 mV at the first pair and 143 mV at the second). On the sense
deck at 40 mV (`run.py` as above, `--stop 6e-9` for the waveforms) the first pair swings from
-40 to +19 mV about its balance as `ca - cb` goes from -13 to +19 mV, but the second comes only
from 117 to 14 mV, so it never crosses, and the front end gave 127 errors of 127 at tt and at
ss_cold (1.40 and 0.85 mA). Each pair gains 1.75 to 1.85 over the lobe against 3.2 at DC, so an
integrating pair loses the lobe against the rest offset as surely as a flat one.
