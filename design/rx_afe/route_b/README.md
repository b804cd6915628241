# Receiver front end on a servo-held rail

These are the design runs of a front end that was not adopted, whose netlists are kept here
(rx_afe.spice, rx_trim_dac.spice). Every figure
below is from the schematic at the named corner, with no mismatch, and was made by the command
given with it. The front end does not yet recover data: the sense bench reads 127 errors in
127 bits at 40 mV at every corner.

## Design

The first stage is a pair of self-biased inverters (16u/8u) into 1.15 kohm rppd loads to vm,
the trip point of a replica inverter on the same rail. The rail comes through a wide pmos
header whose gate is set by a gain servo. A half-size copy of the first stage sees vdd/30
across its pair through rppd pulls and must answer with a fixed fraction of vdd, so the
servo sets the rail current until the stage gain is a ratio of rppd resistors. At ss_cold
the header still has room (gate 0.65 V), so the gain holds there too.

Each detector gate hangs from a first-stage output through 6 kohm bypassed by 55 fF and from
vdd through 9 kohm. The divider lifts the gates to about 0.8 V for nmos pairs with tails,
keeps 0.6 of the DC and passes the pulse nearly whole, so the pulse gain stays close to the
DC gain. An 88 kohm pull at the divider's midpoint, up on one gate of a pair and down on the
other, sets the threshold as a fraction of vdd. Three degenerated resistor-loaded nmos pairs,
a pair into a pmos mirror and a balanced stage behind it restore the detection.

Each detection empties a 45 fF timer capacitor that recharges through 6.4 kohm rppd, and the
other sign stays blanked until an inverter on the timer trips. The trim DAC's unit is now
set by a 50 kohm rppd into a diode of four units, because the first stage's transconductance
is held by the servo and no longer follows an inverter replica.

## Figures

Chain, thresholds, blanking and supply current come from
`python3 design/rx_afe/route_b/figures.py --corner C` (with `--code -2` at ss_hot and `--code -1` at
ss_cold for the thresholds at the trimmed code), the offset from
`python3 -m akesil.offset --corner C`, and the 40 mV run from
`python3 -m akesil.sense --corner C --no-search --out build/sim/fe/C`, the last two with these
two netlists in place of cells/rx_afe.spice and cells/rx_trim_dac.spice.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| DC gain, input to ca - cb | 0.793 | 0.794 | 0.786 | 0.840 | 0.783 |
| pulse gain (leading lobe) | 0.760 | 0.752 | 0.789 | 0.811 | 0.743 |
| pulse gain against tt | 0 | -1.1% | +3.8% | +6.7% | -2.2% |
| -3 dB from the peak (GHz) | 5.69 | 5.49 | 6.23 | 6.18 | 6.08 |
| fitted pole above the peak (ps) | 17.6 | 18.4 | 18.4 | 18.4 | 17.6 |
| positive threshold (mV) | 19.3 | 15.8 | 18.3 | 19.3 | 21.3 |
| negative threshold (mV) | -19.1 | -16.0 | -18.1 | -19.0 | -21.4 |
| thresholds at the trimmed code (mV) | 19.3, -19.1 | 19.8, -12.0 | 20.3, -16.0 | 19.3, -19.0 | 21.3, -21.4 |
| blanking after a detection (ps) | 340 | 403 | 438 | 284 | 286 |
| untrimmed offset (mV) | -1.99 | -4.34 | -2.38 | -1.60 | -1.13 |
| trimmed offset (mV) | -1.99 | -0.35 | -0.35 | -1.60 | -1.13 |
| trim step (mV) | 2.34 | 1.99 | 1.99 | 2.42 | 2.81 |
| rx_afe supply current (mA) | 1.34 | 1.08 | 1.01 | 1.74 | 1.69 |
| errors at 40 mV (sense bench) | 127 of 127 | 127 of 127 | 127 of 127 | 127 of 127 | 127 of 127 |

The magnitude fit above the response's peak resolves no second pole. The chain has a
low-frequency shelf from the divider, so its DC gain is 0.80 of its peak.

## Open problems

- No pulse is detected at any corner, from 40 to 86 mV at tt. Each nmos pair passes the pulse
  with about 20 ps of delay and a pulse gain near one, while the threshold is amplified at its
  DC gain, so the overdrive at the mirror is 35 to 60 mV for about 30 ps, and the mirror and
  its balanced stage need about 100 ps to cross.
- Blanking at ss_cold is 438 ps against 420 ps. The kit's rppd and cap_cmim spread alone is
  0.82 to 1.20 of typical, a ratio of 1.46 against the window's 1.5, and the trip inverter
  adds about 6% at -40 C.
- The trip with hysteresis off lies 1.1 to 4.2 mV below the thresholds' centre, because each
  detector fires about 2 mV early with its pulls open. Trimming that trip to zero moves both
  thresholds, and at ss_hot the negative one comes to -12.0 mV, outside 13 to 23 mV. A longer
  detector mirror halved the error but then no 80 mV, 300 ps pulse was detected.
- Over ten mismatch samples at tt (`signoff sim signoff/akesil.toml offset --corner tt`, not a
  sign-off) the trimmed offset is -1.76 to +1.84 mV, but the untrimmed offset is -55.8 to
  +18.1 mV (sigma 21.8 mV) and the codes run from -18 to +7. The chain's DC gain ahead of the
  detectors is 0.8, so each detector's own pair mismatch comes to the input whole. The trim
  removes the positive detector's share alone, and the negative threshold then moves by the
  difference between the two detectors.
- After power-up from zero the servo takes a few hundred nanoseconds to settle at tt
  (`python3 design/rx_afe/route_b/run.py powerup --corner tt`), so the lane decks, which enable the
  drivers about 8 ns after the supplies, would see the rail high at first.
- The supply current at tt is 1.34 mA against about 1.4 mA, so there is no room for faster
  detector pairs.
