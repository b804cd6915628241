# Delay steps at neighbouring codes

The delay bench runs rx_delay at code 0, each single bit and code 63, and delay_step is
predicted from those single-bit weights on the assumption that they add. The bench drives the
cell from a kit buffer with a clock 505.5 ps high in each 1 ns and edges of 35 and 33 ps (20 to
80%, ss_hot). In the lane, rx_afe's NRZ latch and its output inverter drive the cell. We ran
every code directly with that driver to see whether the prediction holds.

`python3 design/rx_delay/carry.py --corner C --codes 0-63` builds the deck from three parts:

- rx_afe's latch and output inverters, whose device lines are taken from `cells/rx_afe.spice`,
  with kit buffers standing in for the gated set and reset nands;
- rx_delay;
- the lane's receive clock loads, taken from `lane/lane.spice` as `design/clock_balance/skew.py`
  takes them, with the dividers held in reset.

Each code is run with two clock pulses, as in the delay bench. The figures come from
`akesil.delay.edge_delays` and `akesil.delay.neighbour_steps`. Driven by the latch, the cell's
input is 443.7 ps high in each 1 ns at ss_hot (446.1 ps at ss_cold), with edges of 41 and
53 ps.

## Figures

These are design runs on the schematic, outside CI, with a 10 ps time step. The last pulse is
the one the delay bench takes. The first pulse follows a quiet input.

| Figure | ss_hot | ss_cold |
|---|---|---|
| Largest step, falling input edge, last pulse | 35.99 ps (code 39 to 40) | 38.84 ps (code 39 to 40) |
| Largest step, falling input edge, first pulse | 38.40 ps (code 39 to 40) | 34.05 ps (code 39 to 40) |
| Largest step, rising input edge, last pulse | 28.33 ps (code 15 to 16) | 25.55 ps (code 6 to 7) |
| Step from code 23 to 24, falling edge, last pulse | 32.70 ps | 27.67 ps |
| Step from code 23 to 24, rising edge, last pulse | 21.93 ps | 13.96 ps |
| Smallest step, falling edge, first pulse | -8.97 ps (code 55 to 56) | -27.65 ps (code 55 to 56) |
| Codes whose output loses one of the two pulses | 58 to 63 | 57 to 63 |
| Predicted step (delay bench, CI run of commit 51833bf) | 27.50 ps | 26.38 ps |

- Half step: at ss_hot with a 5 ps time step (`--codes 23,24 --step 5e-12`), the step from
  code 23 to 24 is 32.58 ps on the falling edge and 21.89 ps on the rising edge.
- Operating point: at ss_cold the operating point of code 38 fails with source stepping alone,
  so codes 37 to 39 were run again with `--gmin-stepping`, and the sweep was read with
  `--codes 0-37,39-63 --read-only`. Their steps, 23.17 and 24.23 ps
  rising and 20.30 and 19.40 ps falling, are not in the sweep's figures above.
- Lost pulses: from code 57 or 58 up, the first pulse after the quiet input is lost, on outb
  first and then on out. The second pulse comes through narrowed. At code 63 at ss_hot it is
  243.9 ps wide on out.
- An earlier version of the deck used a kit inverter in place of the latch. With it the step
  from code 23 to 24 at ss_hot was 25.55 ps on the falling edge and 25.83 ps on the rising edge.

The prediction is therefore not a bound on the lane's step. With the front end's latch as the
driver, the falling-edge step exceeds 30 ps at several carries at both slow corners. At the
top codes the cell loses a clock pulse. Both are open in `signoff/pending` (delay_step_carry
and delay_pulse_loss).
