import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import lane, measure, sense
from design.rx_afe import ideal_window

ROOT = ideal_window.ROOT


# DETECTOR MODEL

def lead_lag(time, value, zero, boost):
    """value through (1 + s*zero) / (1 + s*zero/boost): gain one at DC and `boost` well above 1/zero.

    Written as boost times the input plus (1 - boost) times the input through the pole, on
    the uniform grid of ideal_window.first_order."""
    if boost < 1 or zero < 0:
        raise ValueError("boost below one or negative zero")
    grid, direct = ideal_window.first_order(time, value, 0.0)
    if boost == 1 or zero == 0:
        return grid, direct
    _, slow = ideal_window.first_order(time, value, zero / boost)
    return grid, boost * direct + (1 - boost) * slow


def detector(time, value, zero, boost, pole, overdrive):
    """The decision input less the overdrive that the detector needs: positive while it detects."""
    if overdrive < 0:
        raise ValueError("negative overdrive")
    grid, peaked = lead_lag(time, value, zero, boost)
    grid, slowed = ideal_window.first_order(grid, peaked, pole)
    return grid, slowed - overdrive


# RUNS

def decide(folder, zero, boost, pole, overdrive):
    bits = sense.stream()
    waves = measure.read_wrdata(Path(folder) / "waves.txt", ideal_window.PROBES)
    time = waves[ideal_window.PROBES[0]][0]
    value = {probe: data for probe, (_, data) in waves.items()}
    grid, positive = detector(time, value["v(xafe.ca)"] - value["v(xafe.cb)"], zero, boost, pole, overdrive)
    _, negative = detector(time, value["v(xafe.cc)"] - value["v(xafe.cd)"], zero, boost, pole, overdrive)
    grid, state = ideal_window.ideal_latch(grid, positive, negative, ideal_window.BLANKING)
    most = int(sense.TAIL / sense.UI) - 1
    return sense.compare_bits(bits, len(lane.PREAMBLE), grid, state, 1.0, sense.START, most)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="folders of ideal_window runs, their waves reused")
    parser.add_argument("--zero", type=float, default=0.0, help="zero of the peaking, s")
    parser.add_argument("--boost", type=float, default=1.0, help="gain of the peaking well above the zero")
    parser.add_argument("--pole", type=float, default=0.0, help="one pole behind the peaking, s")
    parser.add_argument("--overdrive", type=float, default=0.0, help="excess over the balance the detector needs, V at ca - cb")
    args = parser.parse_args(argv)
    for folder in args.folders:
        result = decide(folder, args.zero, args.boost, args.pole, args.overdrive)
        print(f"{Path(folder).name}: errors = {result['errors']} of {result['bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
