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


def first_order(time, value, tau):
    """value through one pole of time constant tau, on a uniform grid; tau 0 passes it unchanged."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and match the values")
    if tau < 0 or not np.all(np.isfinite(value)):
        raise ValueError("negative pole or non-finite values")
    grid = np.arange(time[0], time[-1], GRID)
    sampled = np.interp(grid, time, value)
    if tau == 0:
        return grid, sampled
    step = GRID / tau
    out = np.empty_like(sampled)
    out[0] = sampled[0]
    for index in range(1, sampled.size):
        out[index] = out[index - 1] + step * (sampled[index - 1] - out[index - 1])
    return grid, out


# RUNS

def decide(folder, bits, detector_pole=0.0):
    """Errors of the ideal latch on a run's decision nodes, each behind one pole of detector_pole."""
    waves = measure.read_wrdata(Path(folder) / "waves.txt", PROBES)
    time = waves[PROBES[0]][0]
    value = {probe: data for probe, (_, data) in waves.items()}
    grid, positive = first_order(time, value["v(xafe.ca)"] - value["v(xafe.cb)"], detector_pole)
    _, negative = first_order(time, value["v(xafe.cc)"] - value["v(xafe.cd)"], detector_pole)
    grid, state = ideal_latch(grid, positive, negative, BLANKING)
    most = int(sense.TAIL / sense.UI) - 1
    return sense.compare_bits(bits, len(lane.PREAMBLE), grid, state, 1.0, sense.START, most)


def run(corner, cell, scale, folder, detector_pole=0.0):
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
    result = decide(folder, bits, detector_pole)
    return {"largest_mv": 1e3 * lobes.max(), "smallest_lobe_mv": 1e3 * lobes.min(),
            "errors": result["errors"], "bits": result["bits"]}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=None, help="rx_afe variant netlist")
    parser.add_argument("--scale", type=float, required=True, help="coupling scale")
    parser.add_argument("--detector-pole", type=float, default=0.0, help="one pole ahead of the ideal decision, s")
    parser.add_argument("--reuse", action="store_true", help="decide again on the folder's waves, no new run")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build/sim/afe_design/window" / f"{args.corner}_{args.scale:g}")
    if args.reuse:
        result = decide(folder, sense.stream(), args.detector_pole)
        figures = {"errors": result["errors"], "bits": result["bits"]}
    else:
        figures = run(args.corner, args.cell, args.scale, folder, args.detector_pole)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
