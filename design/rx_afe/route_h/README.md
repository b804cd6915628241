# Route A's chain on a current-limited rail

The netlist rx_afe.spice is route A's front end (design/rx_afe/rx_afe_route_a.spice) with only
the chain and its bias changed, from `* WELL BIAS` to the hysteresis switches. Every tap node
(`ca`, `cb`, `cc`, `cd`) and every port of rx_afe keeps its name, and the detectors, blanking and
latch behind the taps are route A's. It was not adopted into cells/. Every figure below is from
the schematic (design runs, no mismatch) and names the command that made it.

## Design

The gain stage has twice route A's widths (24u/12u input inverters into 8u/4u diode loads, the
same ratio of three). At ss_cold the stage sits in weak inversion, where its own devices scale
with their width, but the tap dividers and the trim node load it with a fixed capacitance, so
the wider stage drives them faster: on vdd alone it lifted the ss_cold pole from 41.7 to 30 ps
and the pulse gain from 1.00 to 1.31, at 1.24 mA of chain current at tt.

To bring that current back into the budget, the stage, its replica and the wells hang from a
rail `va` behind a 124u pmos header that mirrors a 2u diode on a 62 kohm rppd. At tt and at the
fast corners the header limits the current (rail drop 146 mV at tt, 304 mV at ff_hot), which
also slows those corners towards ss_cold. At ss_cold the stage wants less than the header
gives, and the rail drops 41 mV. The replica is half a load inverter on the same rail, so the
coil's common mode still sits at the load's trip point. The input capacitor is cut from 68 to
49 fF so that the wider input gates leave the input at route A's 86 to 89 fF.

The analog wells sit a diode pmos's source-gate voltage below the rail (4u diode into 150
kohm), so the forward bias is 0.53 V at ss_cold and 0.29 V at ff_hot, against route A's fixed
0.38 to 0.42 V. On its own this lever is weak: a fixed forward bias from 0.38 to 0.68 V moved
route A's ss_cold pole only from 41.7 to 34.6 ps.

The tap dividers keep route A's structure and resistor heads; the low taps pass 0.776 and the
high taps 0.828, a difference of 0.052 against route A's 0.054, which gave back about 0.5 mV
of rest at ss_cold. The threshold at the taps is 0.052 of (vdd - load), and the load node sits
lower on the limited rail at the fast hot corner, which mended its threshold.

## Figures

All from `python3 -m design.rx_afe.route_h.chain WHAT --cell design/rx_afe/route_h/rx_afe.spice --out build/sim/route_h/fin`
with WHAT as named (design runs, schematic, all five corners unless named). `op` settles a
4 ns transient on a bench copy of the cell in which the chain takes its supply through a 0 V
source and the pmos bodies on `nw` take theirs through another; `ac`, `lobe` and `ramp` are the
decks of design/rx_afe/afe_runs.py; `taps40` and `taps32` run the sense deck through
design/rx_afe/ideal_window.py at the scales of the table below and read the taps' excursions with
route E's `tap_margins`.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Target |
|---|---|---|---|---|---|---|
| pulse gain to `ca - cb`, own lobe (`lobe`) | 1.441 | 1.345 | 1.250 | 1.469 | 1.522 | within +-20% of tt |
| the same over tt | 1 | 0.933 | 0.867 | 1.019 | 1.056 | 0.8 to 1.2 |
| route A, same deck | 1.441 | 1.289 | 0.999 | 1.552 | 1.586 | |
| DC gain to `ca - cb` (`ac`) | 1.893 | 1.859 | 1.914 | 1.822 | 1.907 | |
| dominant pole, ps (`ac`) | 20.1 | 26.2 | 33.3 | 15.9 | 15.9 | at most 80 |
| second pole, ps (`ac`) | 3.0 | 3.8 | 5.0 | 2.5 | 2.5 | a third of the first or less |
| input capacitance, fF (`ac`) | 86.2 | 87.8 | 88.8 | 82.5 | 84.5 | route A 81 to 91 |
| ramp thresholds, hysteresis on, mV (`ramp`) | +16.25 / -16.25 | +15.20 / -15.34 | +17.18 / -17.26 | +13.61 / -13.79 | +17.13 / -17.17 | 13 to 23 |
| route A ramp thresholds, mV | 14.5 | 13.8 | 18.1 | 9.45 | 14.4 | |
| chain and bias current, mA (`op`) | 0.588 | 0.463 | 0.262 | 1.002 | 0.787 | at most 0.6 at tt |
| well current, nA (`op`) | 0.3 | 301 | 0.003 | 44 | 0.0005 | at most 1000 at ss_hot, ff_hot |
| rail drop, mV (`op`) | 146 | 116 | 41 | 304 | 207 | |
| forward bias of the wells, V (`op`) | 0.43 | 0.41 | 0.53 | 0.29 | 0.41 | |
| rest of `ca - cb`, mV (`op`) | -32.2 | -29.9 | -27.4 | -38.0 | -35.3 | |

Route A's own figures in the table come from the same commands with
`--cell design/rx_afe/rx_afe_route_a.spice --out build/sim/route_h/a`; its chain drew 0.659 mA
at tt and its wells 98 nA at ss_hot and 224 nA at ff_hot.

Taps on the sense deck, positive / negative detector (`taps40`, `taps32`): the largest lobe,
the median peak over the balance and the time over it, and the errors of the ideal detector
(345 ps blanking) on the same run.

| Corner, scale | largest lobe (mV) | rest (mV) | over the balance (mV) | time over (ps) | ideal detector errors |
|---|---|---|---|---|---|
| tt, 0.73 | 39.22 | -32.2 | 24.6 / 25.7 | 62 / 64 | 0 of 127 |
| ss_hot, 0.92 | 38.98 | -29.9 | 23.6 / 24.5 | 69 / 71 | 0 of 127 |
| ss_cold, 0.79 | 38.90 | -27.4 | 21.0 / 21.8 | 69 / 70 | 0 of 127 |
| ff_hot, 0.715 | 39.18 | -38.0 | 19.9 / 20.3 | 54 / 54 | 0 of 127 |
| ff_cold, 0.655 | 39.03 | -35.3 | 24.3 / 25.3 | 58 / 59 | 0 of 127 |
| ss_cold, 0.63 | 31.02 | -27.4 | 11.3 / 11.9 | 54 / 56 | 0 of 127 |
| ss_hot, 0.735 | 31.14 | -29.9 | 12.9 / 13.5 | 55 / 56 | 0 of 127 |

Route A's recorded ss_cold taps at 0.79 give 14.2 / 15.0 mV over the balance
(`python3 -m design.rx_afe.route_e.replay --taps-only --taps build/sim/taps/ss_cold_40 --out X`).
The runs are copied to build/sim/route_h/taps/CORNER_40 and CORNER_32, and
`python3 -m design.rx_afe.ideal_window --reuse --scale 1 --out build/sim/route_h/taps/C_L` gives
0 errors in 127 bits on each of the seven, also with `--detector-pole 20e-12`.

## What falls short

The ss_cold excursion over the balance on the 0.79 run is 21.0 mV (positive) and 21.8 mV
(negative) against the 22 mV asked; every other target is met. The 0.79 scale gives a largest
lobe of 38.9 mV with this input, not 40 mV. The header costs ss_cold its 41 mV of rail drop,
which in weak inversion takes a large share of the stage's current there. The rppd reference's
current falls at ss_cold with the lower supply and its diode's larger source-gate voltage, while
keeping the header in deep triode there needs a reference that rises at the slow cold corner
(or a loop that opens the header fully where the rail is short of current).

Not run: the blanking section, the trip with hysteresis off, the trim step and offset benches,
lone lobes through the real detectors, and anything with mismatch. The trim DAC
(cells/rx_trim_dac.spice) is biased from a half-size copy of the first stage on vdd, which no
longer matches a stage on the limited rail, so its step over corners has to be measured again.

## Attempts

Design runs of `python3 -m design.rx_afe.route_h.chain op|ac|lobe|taps40 --corner C --cell V --out build/sim/route_h/x/V`
on variants of the netlist made by build/sim/route_h/x/gen.py (not kept as netlists here).

| Variant | chain at tt (mA) | ss_cold pole (ps) | pulse gain tt / ss_cold | ss_cold over the balance, 0.79 (mV) |
|---|---|---|---|---|
| route A, wells fixed 0.38 to 0.68 V below vdd | 0.66 to 0.88 | 41.7 to 34.6 | | |
| route A widths x2 on vdd | 1.243 | 30.0 | 1.679 / 1.309 | |
| x2 on a header of 80u, wells at the rail | 0.428 | 44.7 | | |
| x2, header 80u, diode well 1u into 100 kohm | 0.468 | 36.7 | 1.299 / 1.169 | |
| x2, header 160u, the same well | 0.717 | 30.4 | 1.499 / 1.306 | |
| x2, header 120u, diode well 4u into 300 kohm | 0.584 | 33.9 | 1.415 / 1.226 | 20.2 / 21.0 |
| as above, 128u, 4u into 150 kohm, half replica | 0.600 | | | 21.3 / 22.0 |
| load of 7.2u/3.6u (ratio 3.33), taps 0.058 | 0.588 | 35.3 | | 21.0 / 21.9 |

The wider header makes ss_cold faster but costs tt current one for one. Taps of three times
route A's resistance (the same caps) on the 120u header with the 1u well diode into 100 kohm
slowed the stage at ss_cold (pole 47.8 ps against 32.5 ps with route A's taps), which we read as
their current into the load nodes raising the loads' transconductance there. A series
rppd between the reference diode and the header gate (5 to 15 kohm, 120u header) gave 0.75 to
0.82 mA at tt and 1.4 to 1.6 mA at ff_hot for an ss_cold drop of 23 to 27 mV, no better a trade
than a wider header. A stronger diode well
(1u into 100 kohm) leaked 1.4 uA at ss_hot.

## Crossed corners

The chain at the six crossings of akesil/corners.py, from the same commands with
`--corner ss_cold_hv --corner ff_hot_lv --corner ss_hot_bcs --corner ss_cold_bcs --corner ff_hot_wcs --corner ff_cold_wcs`
and `--out build/sim/route_h/crossed` (design runs, schematic). The pulse gain is over tt's 1.441.

| Crossing | DC gain | pole / second pole (ps) | ramp thresholds (mV) | pulse gain (over tt) | chain current (mA) | well current (nA) | rail drop (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | 1.961 | 23.6 / 3.5 | +17.69 / -17.71 | 1.431 (0.99) | 0.420 | 0.004 | 94 |
| ff_hot_lv | 1.809 | 17.8 / 2.7 | +11.68 / -11.70 | 1.422 (0.99) | 0.825 | 42 | 228 |
| ss_hot_bcs | 1.826 | 24.7 / 3.6 | +15.14 / -15.26 | 1.343 (0.93) | 0.517 | 371 | 100 |
| ss_cold_bcs | 1.865 | 32.1 / 4.6 | +17.86 / -17.84 | 1.231 (0.85) | 0.288 | 0.005 | 35 |
| ff_hot_wcs | 1.849 | 17.4 / 2.7 | +15.05 / -15.09 | 1.468 (1.02) | 0.862 | 36 | 335 |
| ff_cold_wcs | 1.937 | 17.4 / 2.7 | +17.40 / -17.41 | 1.522 (1.06) | 0.675 | 0.003 | 231 |

Every crossing keeps the pole, the pulse gain and the well current within their targets. The
threshold falls to 11.7 mV at ff_hot_lv, below the 13 mV of the Receiver window: the taps set
it as 0.052 of (vdd - load), the low supply lowers that difference, and the fast devices on the
limited rail sit lowest at 125 C. By proportion (not run), a tap difference of 0.058 would lift it to about 13 mV there
and put tt near 18 mV.
