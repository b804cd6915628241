# Receive clock phases

The clock chain's rx_delay drives the two retiming clocks from its out and outb. ckr clocks the
even rx_flop, the eight shift-register stages and 20 fF of wire. ckrb clocked the odd rx_flop,
the first receive divider and 10 fF, so it ran about 17 ps ahead of the complement of ckr at
every corner. ckrb now also carries five rx_dff stages that do nothing but load it, and its wire
estimate is 12 fF for the run past them (lane/lane.spice, dummy clock loads).

We chose dummy stages over the other two usual fixes:

- Moving the odd shift register onto ckrb would make those stages move half a period later,
  against a parallel capture that the dividers time from the same ckrb edge.
- A buffer ahead of the shift registers would lighten ckr, whose present load the delay bench
  and the model's characterisation take for the delay cell's output.
- Stages of the same cell follow rx_dff over the corners, and they will follow the cell if it
  is resized.

Their input is tied high, so the precharged node and both latches stay still and only the
clock gates switch. Seven stages, the count that matches the shift registers' gate area, with
20 fF of wire made ckrb late instead (+8.4 ps rising and +16.6 ps falling at tt), so the count
was set from the skew runs below.

## Figures

Skew is the mean of each ckrb edge less the ckr edge that it complements, at half the supply,
over the edges from 4 to 10 ns. A negative figure means ckrb is early. The rising skew is the
one that matters for retiming, because the odd flop samples and the divider toggles on the
rising edge of ckrb. Schematic, delay code 20 (the clock code trained at tt), made by
`python3 design/clock_balance/skew.py` for the present lane and by
`python3 design/clock_balance/skew.py --lane build/lane_before.spice --name before` for the
lane of commit 332abb0 (`git show 332abb0:lane/lane.spice > build/lane_before.spice`).

| Corner | ckrb rise less ckr fall, before (ps) | after (ps) | ckrb fall less ckr rise, before (ps) | after (ps) |
|---|---|---|---|---|
| tt | -17.2 | -3.9 | -11.2 | +4.5 |
| ss_hot | -22.5 | -3.6 | -19.7 | +1.9 |
| ss_cold | -17.3 | -1.2 | -10.4 | +8.6 |
| ff_hot | -17.1 | -5.2 | -15.5 | -2.0 |
| ff_cold | -12.8 | -2.7 | -8.2 | +3.3 |

The two edges of ckrb do not move alike. Over the five corners its rising edge stays within
1.2 to 5.2 ps ahead of the fall of ckr, while its falling edge spreads over 10 ps. More load
would centre the rising edge and push the falling one further late at ss_cold, so the load
was set to keep the rising edge close and both within 9 ps. At tt the skew does not depend on
the code (-3.6 and -3.7 ps rising, +4.2 ps falling at codes 0 and 63, with `--corner tt --code 0` and `--code 63`).

## In the lane

`signoff sim signoff/akesil.toml lane --corner tt` (schematic, codes trained on the model:
clock delay 20, data delay 32, both trims 32) received 280 PRBS7 bits without error. In that
run ckrb rose 2.9 to 4.2 ps before ckr fell and fell 2.0 to 3.8 ps after ckr rose. The setup
margin went from 0.39 to 0.421 UI, because the odd flop, whose setup was the worse, now samples
about 14 ps later. Hold stayed at 0.278 UI, which the even flop sets (the odd flop's hold is
0.384 UI). The lane's energy went from 13.36 to 13.37 pJ/bit. The figures before the change are
those of the CI run of commit 688a911.

## Deck

skew.py cuts everything from the lane's retiming section to its end out of the lane netlist,
with the wires of dat, ckr and ckrb, and runs it as one subcircuit behind rx_delay, so the deck
sees the lane's own loads. A 1 GHz bench clock comes through 200 ohm and a sg13g2_buf_2, the
flops' data toggles once a clock period, and the dividers leave reset at 2.05 ns. A run takes
about 3 CPU minutes a corner. The delay bench still carries the former ckrb load on outb, so
its outb skew no longer describes the lane.
