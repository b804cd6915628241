import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, ngspice
from design.rx_afe import afe_runs

REST_END = 0.95e-9
WINDOWS = ((1.0e-9, 1.6e-9), (3.0e-9, 3.6e-9))   # after the rising and the falling driver edge of the lobe deck


# MEASUREMENTS

def excursions(time, value, rest_end=REST_END, windows=WINDOWS):
    """Median before rest_end, then the minimum and maximum inside each window, in that order."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and match the values")
    if not np.all(np.isfinite(value)):
        raise ValueError("non-finite values")
    rest = time < rest_end
    if not rest.any():
        raise ValueError("no sample before the end of the rest")
    figures = [float(np.median(value[rest]))]
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise ValueError(f"no sample from {start:g} to {stop:g} s")
        figures += [float(value[inside].min()), float(value[inside].max())]
    return figures


# RUNS

def run(corner, cell, scale, nodes, folder, code=0):
    afe_runs.CELL = cell
    deck = afe_runs.lobe_deck(corners.header(corner), afe_runs.netlist(), code, scale)
    head, tail = deck.split("wrdata lobe.txt", 1)
    tail = tail.split("\n", 1)[1]
    probes = " ".join(f"v(xafe.{node})" for node in nodes)
    ngspice.run(head + f"wrdata probe.txt v(inp)-v(inn) {probes} i(vafe)\n" + tail, folder, "probe")
    data = np.loadtxt(Path(folder) / "probe.txt")
    if data.ndim != 2 or data.shape[1] != 2 * (len(nodes) + 2):
        raise ValueError("probe.txt does not hold the probed columns")
    columns = {"vin": data[:, 1]}
    for index, node in enumerate(nodes):
        columns[node] = data[:, 2 * index + 3]
    for positive, negative in (("ca", "cb"), ("cc", "cd")):
        if positive in columns and negative in columns:
            columns[f"{positive}-{negative}"] = columns[positive] - columns[negative]
    columns["iafe"] = -data[:, 2 * len(nodes) + 3]
    return data[:, 0], columns


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True, help="rx_afe variant netlist")
    parser.add_argument("--scale", type=float, default=1.0, help="coupling scale of the lobe run")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--nodes", default="ca,cb,po,p1,p2,p3,detp,detn")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    time, columns = run(args.corner, args.cell, args.scale, args.nodes.split(","), args.out, args.code)
    print(f"{'node':>6} {'rest':>8} {'min1':>8} {'max1':>8} {'min2':>8} {'max2':>8}")
    for name, value in columns.items():
        print(f"{name:>6} " + " ".join(f"{figure:8.4f}" for figure in excursions(time, value)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
