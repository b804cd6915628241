# Trim trip against the thresholds' centre

The offset search runs with hysteresis off and nulls the latch's trip point there, while in
operation the receiver's offset is the centre of the input that sets the latch and the input
that resets it with hysteresis on. These runs compare the two on three ways of turning
hysteresis off, at code 0 over ten mismatch samples. Every figure is from the schematic, and was
made by

```
python3 -m design.rx_afe.trim_centre.centre --corner ss_cold --extension 2.65 --extension 1.55 --jobs 4 --out build/sim/trim_centre
```

`centre.py` reads the trip point and the thresholds with the offset bench's own sweeps and ramps
(`akesil/offset.py`). The two mirror variants are rebuilt from the present cell in the former
device order, so the 2.65u variant is the former cell device for device and draws its samples.
The comparator is the present cell. A variant with other devices draws other samples from the
same seeds.

| Hysteresis off by | Centre less trip at ss_cold, 10 samples |
|---|---|
| a mirror extension of 2.65u on each detector, 1.3:1 with hysteresis off, the positive detector deciding alone (former cell) | -4.04 to 46.45 mV |
| the same extension at 1.55u, 1:1 | -28.23 to 25.27 mV |
| a comparator of the two detector outputs with their mirrors unchanged (present cell) | -2.00 to 2.22 mV |

Without mismatch (the same command with `--samples 0`) the former cell trips at -21.52 mV
against a centre of -0.02 mV at ss_cold, the 1:1 extension at 0.74 mV and the comparator at
-0.00 mV against a centre of -0.15 mV. The 1:1 extension thus removes the systematic part, but a trip made
by one detector still carries that detector's mismatch alone, while the centre carries the mean
of both detectors' mismatch, and at ss_cold the chain's DC gain, below one, multiplies both at the
input.
