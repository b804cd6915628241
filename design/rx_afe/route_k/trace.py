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
    parser.add_argument("--start", type=float, default=1.3e-9)
    parser.add_argument("--stop", type=float, default=3.0e-9)
    parser.add_argument("--step", type=float, default=25e-12)
    parser.add_argument("--out", required=True)
    parser.add_argument("nodes", nargs="+", help="nodes inside xafe, sampled every step")
    args = parser.parse_args(argv)
    probes = [f"v(xafe.{n})" for n in args.nodes]
    time, value, _ = route_i.run(args.corner, args.cell, SCALES[(args.corner, args.level)], 0, args.out, probes, args.stop)
    grid = np.arange(args.start, args.stop, args.step)
    print("ps     " + " ".join(f"{n:>6s}" for n in args.nodes))
    for t in grid:
        print(f"{1e12 * t:6.0f} " + " ".join(f"{np.interp(t, time, value[p]):6.3f}" for p in probes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
