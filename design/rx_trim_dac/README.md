# Search half step of the trim DAC

offset_cal keeps each magnitude bit while the latch holds the sign it had at code zero, so
without help it ends up to one step short of the trip point. While hyst_en is low, which is
exactly the search, rx_trim_dac adds half a unit on each side against its sign bit. A bit is
then kept up to half a step past the trip point and the search ends on the nearest code. In
operation the half units and the switches that touch the trim inputs are off.

Every figure below is from the schematic with no mismatch and was made by the command given
with it.

## Half unit

`python3 design/rx_trim_dac/half_step.py units --corner C` prints each candidate's current
over a unit of its side, with both drains held at 0.45, 0.6 and 0.75 V.

| Candidate | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| nmos 0.6u/2.6u | 0.50 | 0.48 | 0.44 | 0.52 | 0.52 |
| nmos 1.2u/5.2u | 0.57 to 0.58 | 0.58 to 0.59 | 0.67 to 0.69 | 0.53 | 0.56 to 0.57 |
| two nmos units in series | 0.47 to 0.49 | 0.48 to 0.49 | 0.45 to 0.47 | 0.49 to 0.50 | 0.48 to 0.49 |
| pmos 1.8u/1.3u | 0.53 | 0.52 | 0.52 | 0.53 | 0.53 |
| pmos 3.6u/2.6u | 0.52 to 0.53 | 0.52 | 0.54 | 0.51 to 0.52 | 0.52 to 0.53 |
| two pmos units in series | 0.49 | 0.50 | 0.48 to 0.49 | 0.50 | 0.49 |

The cell takes the nmos stack and the narrow pmos, whose errors cancel to within 0.48 to 0.51
of a unit at every corner.

## Half step at the input

`python3 design/rx_trim_dac/half_step.py band --corner C --codes=-2,-1,0,1,2 --span 40`
sweeps the offset bench's receiver up and down at each code, with the DAC in operation and in
search. The trip point is the centre of the two sweeps' crossings, and the band between them
is the input over which the latch keeps its state with hysteresis off.

| Corner | Step (mV) | Search shift (steps) | Band at code 0 (mV) |
|---|---|---|---|
| tt | 2.48 to 2.50 | 0.50 to 0.51 | 0.06 |
| ss_hot | 2.70 to 2.73 | 0.50 to 0.51 | 0.18 |
| ss_cold | 2.78 to 2.82 | 0.49 to 0.50 | 0.50 |
| ff_hot | 2.89 to 2.97 | 0.50 to 0.52 | 0.04 |
| ff_cold | 2.66 to 2.71 | 0.51 to 0.52 | 0.04 |

Note that the band at ss_cold is about a sixth of a step. A trip point that lies within it of
half a step past a code is decided by the latch's previous state, so at ss_cold the trim can
end up to about 0.09 steps beyond half a step. The offset bench reads every trip point at the
band's centre.
