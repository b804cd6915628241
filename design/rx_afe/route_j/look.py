import argparse
import sys

import numpy as np

from design.rx_afe.route_i import run as route_i
from design.rx_afe.route_j.probe import SCALES


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--level", type=int, default=40)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--stop", type=float, default=3e-9)
    parser.add_argument("--t0", type=float, default=1.2e-9)
    parser.add_argument("--t1", type=float, default=2.8e-9)
    parser.add_argument("--dt", type=float, default=25e-12)
    parser.add_argument("--out", required=True)
    parser.add_argument("nodes", nargs="+", help="expressions a-b of node names inside xafe")
    args = parser.parse_args(argv)
    names = sorted({n for e in args.nodes for n in e.replace("-", " ").split()})
    probes = [f"v(xafe.{n})" for n in names]
    time, value, _ = route_i.run(args.corner, args.cell, SCALES[(args.corner, args.level)], 0, args.out, probes, args.stop)
    grid = np.arange(args.t0, args.t1, args.dt)
    cols = []
    for e in args.nodes:
        parts = e.split("-")
        v = np.interp(grid, time, value[f"v(xafe.{parts[0]})"])
        if len(parts) > 1:
            v = v - np.interp(grid, time, value[f"v(xafe.{parts[1]})"])
        cols.append(v)
    print("t_ns " + " ".join(f"{e:>9s}" for e in args.nodes))
    for i, t in enumerate(grid):
        print(f"{t * 1e9:.3f} " + " ".join(f"{1e3 * c[i]:9.1f}" for c in cols))
    return 0


if __name__ == "__main__":
    sys.exit(main())
