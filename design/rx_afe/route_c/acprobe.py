import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, ngspice
from design.rx_afe import afe_runs

DELAY_AT = 3e9


# MEASUREMENTS

def corner_and_delay(freq, response, at=DELAY_AT):
    """DC gain, the first frequency below 1/sqrt(2) of it, and the phase delay at `at` against DC.

    The delay is taken from the unwrapped phase, so an inverting response reads as a lag, not
    as half a period."""
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 4 or freq.shape != response.shape or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must rise and match the response")
    if not np.all(np.isfinite(response)):
        raise ValueError("non-finite response")
    if not freq[0] < at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    gain = abs(response[0])
    if gain == 0:
        raise ValueError("no DC gain")
    below = np.nonzero(abs(response) < gain / np.sqrt(2))[0]
    corner = float(freq[below[0]]) if below.size else float("nan")
    phase = np.unwrap(np.angle(response))
    lag = phase[0] - np.interp(at, freq, phase)
    return {"gain": float(gain), "corner_hz": corner, "delay_s": float(lag / (2 * np.pi * at))}


# RUNS

def run(corner, cell, node, folder):
    afe_runs.CELL = cell
    deck = afe_runs.ac_deck(corners.header(corner), afe_runs.netlist(), 0)
    deck = deck.replace("let shift = v(xafe.ca) / v(itrimn)", f"let shift = v(xafe.{node}) / (v(xafe.ca) - v(xafe.cb))")
    deck = "\n".join(line for line in deck.splitlines() if line != "op" and not line.startswith("print -i(vafe)"))
    ngspice.run(deck, folder, "ac")
    data = np.loadtxt(Path(folder) / "ac.txt")
    return data[:, 0], data[:, 13] + 1j * data[:, 15]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True, help="rx_afe variant netlist")
    parser.add_argument("--node", default="p1", help="detector node taken against ca - cb")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    figures = corner_and_delay(*run(args.corner, args.cell, args.node, args.out))
    print(f"{args.node}: gain {figures['gain']:.3f}, corner {figures['corner_hz'] / 1e9:.2f} GHz, "
          f"delay at {DELAY_AT / 1e9:g} GHz {figures['delay_s'] * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
