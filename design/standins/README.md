# Driver stand-in

The stand-in for tx_driver (benches/standins/tx_driver.spice) takes the cell's topology: each
side of the bridge drives its own coil end through a 4 pF capacitor and 31.4 ohm, and 20 kohm
from coiln holds the coil at vss. Its former single 2 pF capacitor with 90 ohm on one side
let the coil's common mode swing with the bridge. The bridge is a behavioural source with
10 ohm a side, half the cell's loop through one pmos and one nmos at tt, and 1.4 pF at each
side node sets its edge. That capacitor is the one value fitted here, and it was chosen so
that the received lobe matches the cell's at tt (1.0 pF gave a lobe ratio of 1.052 and 2.0 pF
0.916).

## Figures

driver_lobe.py runs the cell and the stand-in side by side in one deck. Each has its own
source (200 ohm into a sg13g2_buf_2, as in the sense bench), the channel's coil pair and
rx_afe with its trim DAC at code 0. The deck sends the preamble and 40 PRBS7 bits. A lobe is
the leading lobe at rx_afe's input after each edge of the driver input, read as in the sense
bench. The common mode is the peak-to-peak swing of the mean of the two coil ends after 3 ns.
Schematic, tt, made by `python3 design/standins/driver_lobe.py` for the present stand-in and
by `python3 design/standins/driver_lobe.py --standin build/standin_old.spice --out
build/sim/standin_driver/old_tt` for the former one
(`git show 7598902:benches/standins/tx_driver.spice > build/standin_old.spice`).

| Driver | Leading lobe, smallest to largest (mV) | Stand-in over cell, each edge | Coil common mode (mV p-p) |
|---|---|---|---|
| tx_driver cell | 52.56 to 53.59 | | 102.8 |
| present stand-in | 52.34 to 53.31 | 0.993 to 1.006, mean 0.997 | 1.4 |
| former stand-in | 60.13 to 61.88 | 1.144 to 1.169, mean 1.153 | 1463 |

The cell's common mode still moves by about 0.1 V because its two legs do not switch at exactly
the same time. The stand-in has no delay of its own. Its lobe peaks 52 ps after the crossing of
its input, against 274 ps for the cell, whose input edge is slowed by its own load on the
buffer. A run takes about 2 CPU minutes.

## In the lane

`python3 -m akesil.lane --corner tt --codes 32,32,32,19 --standin tx_driver` (schematic apart
from the stand-in, at the codes that training found in the CI run of commit 7598902) received
280 PRBS7 bits without error, with setup and hold margins of 0.353 and 0.320 UI against 0.367
and 0.311 UI with the cell in that CI run. The lane's pulse figure, the smallest leading lobe at
the data receiver over 142 edges, was 44.41 mV against 48.35 mV with the cell (0.918), so the
lane's smallest lobe is further from the cell's than the deck above shows. The lane adds the
clock lane and two aggressor coils, whose drivers the stand-in also replaces, and the
aggressors' inputs come through 200 ohm without a buffer. The cell's delay depends on its input
edge and the stand-in's does not, so we expect that the crosstalk falls elsewhere on the data
lobe with the stand-in. This was not checked with a delay added to the stand-in. The lane's
PRBS transient took 4.36 CPU s/ns with the stand-in (on a loaded machine) against 5.38 with the
cell.
