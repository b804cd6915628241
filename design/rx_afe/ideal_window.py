import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, measure, ngspice, sense

ROOT = ngspice.ROOT
BLANKING = 345e-12         # centre of the blanking rule
GRID = 1e-12
PROBES = ["v(d)", "v(inp)", "v(inn)", "v(xafe.ca)", "v(xafe.cb)", "v(xafe.cc)", "v(xafe.cd)"]


# IDEAL DECISION

def ideal_latch(time, positive, negative, blanking):
    """Latch set while positive > 0 and reset while negative > 0, each sign blanked for
    `blanking` after the end of an accepted detection of the other sign.

    Returns the latch state on a uniform grid and the grid; the latch starts low."""
    time = np.asarray(time, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if blanking < 0:
        raise ValueError("negative blanking")
    grid = np.arange(time[0], time[-1], GRID)
    pos = np.interp(grid, time, positive) > 0
    neg = np.interp(grid, time, negative) > 0
    state = np.zeros(grid.size)
    level, pos_free, neg_free = 0, grid[0], grid[0]
    for index, now in enumerate(grid):
        if pos[index] and now >= pos_free:
            level = 1
            neg_free = now + blanking
        if neg[index] and now >= neg_free:
            level = 0
            pos_free = now + blanking
        state[index] = level
    return grid, state


# RUNS

def run(corner, cell, scale, folder):
    header = corners.header(corner)
    text = ngspice.cells_netlist()
    if cell:
        text = text.replace((ROOT / "cells/rx_afe.spice").read_text(), Path(cell).read_text())
    bits = sense.stream()
    deck = sense.deck(header, text, scale, (0, 0), bits).replace(
        "wrdata waves.txt " + " ".join(sense.PROBES), "wrdata waves.txt " + " ".join(PROBES))
    ngspice.run(deck, folder, "window")
    waves = measure.read_wrdata(Path(folder) / "waves.txt", PROBES)
    time = waves[PROBES[0]][0]
    value = {probe: data for probe, (_, data) in waves.items()}
    lobes = sense.leading_lobes(time, value["v(d)"], value["v(inp)"] - value["v(inn)"], 1.0)
    grid, state = ideal_latch(time, value["v(xafe.ca)"] - value["v(xafe.cb)"],
                              value["v(xafe.cc)"] - value["v(xafe.cd)"], BLANKING)
    most = int(sense.TAIL / sense.UI) - 1
    result = sense.compare_bits(bits, len(lane.PREAMBLE), grid, state, 1.0, sense.START, most)
    return {"largest_mv": 1e3 * lobes.max(), "smallest_lobe_mv": 1e3 * lobes.min(),
            "errors": result["errors"], "bits": result["bits"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=None, help="rx_afe variant netlist")
    parser.add_argument("--scale", type=float, required=True, help="coupling scale")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build/sim/afe_design/window" / f"{args.corner}_{args.scale:g}")
    for name, value in run(args.corner, args.cell, args.scale, folder).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
