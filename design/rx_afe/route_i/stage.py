import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

from akesil import corners, ngspice
from design.rx_afe.route_i.gen import rppd_length


# DECK

def deck(header, width, side_current, drop):
    """Three equal resistor-loaded pairs; the middle one is measured. The tails are ideal
    currents, so the figure is the pair's own and not its reference's."""
    load = drop / side_current
    lines = []
    for index in range(3):
        high, low = ("ia", "ib") if index == 0 else (f"o{index - 1}n", f"o{index - 1}m")
        lines += [f"XMa{index} o{index}m {high} t{index} 0 sg13_lv_nmos w={width}u l=0.13u ng=1",
                  f"XMb{index} o{index}n {low} t{index} 0 sg13_lv_nmos w={width}u l=0.13u ng=1",
                  f"It{index} t{index} 0 {2 * side_current}",
                  f"XRa{index} vdd o{index}m 0 rppd w=0.5u l={rppd_length(load):.2f}u",
                  f"XRb{index} vdd o{index}n 0 rppd w=0.5u l={rppd_length(load):.2f}u"]
    return "\n".join(["resistor-loaded pair", header, "Vdd vdd 0 {vdd}",
                      "Va ia 0 dc 0.95 ac 0.5", "Vb ib 0 dc 0.95 ac -0.5", *lines,
                      ".control", "ac dec 20 1e7 5e10",
                      "let g = mag((v(o1n) - v(o1m)) / (v(o0n) - v(o0m)))", "wrdata gain.txt g",
                      ".endc", ".end"]), load


def corner_frequency(frequency, gain):
    """First frequency where the gain falls below its lowest-frequency value over root two."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.size < 2 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and match the gains")
    if not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise ValueError("gains must be finite and start positive")
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB within the sweep")
    return float(frequency[below[0]])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--drop", type=float, default=0.2, help="load drop at balance, V")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    header = corners.header(args.corner)
    for width, side in itertools.product((1, 2, 4), (30e-6, 60e-6, 120e-6)):
        text, load = deck(header, width, side, args.drop)
        folder = Path(args.out) / f"{width}u_{side * 1e6:.0f}ua"
        ngspice.run(text, folder, "stage")
        data = np.loadtxt(folder / "gain.txt")
        frequency, gain = data[:, 0], data[:, 1]
        corner = corner_frequency(frequency, gain)
        print(f"{width}u {side * 1e6:.0f} uA {load / 1e3:.1f} kohm: gain {gain[0]:.2f}, "
              f"-3 dB {corner / 1e9:.1f} GHz, pole {1e12 / (2 * np.pi * corner):.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
