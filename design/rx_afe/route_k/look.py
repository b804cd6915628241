import argparse
import sys

import numpy as np

from akesil import corners, offset
from design.rx_afe.route_d import lobes
from design.rx_afe.route_i import run as route_i
from design.rx_afe.route_j.probe import SCALES


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--level", type=int, default=40)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--show", type=float, default=5e-9, help="intervals listed up to this time")
    parser.add_argument("--out", required=True)
    parser.add_argument("nodes", nargs="*", help="nodes inside xafe; intervals over half vdd, and range")
    args = parser.parse_args(argv)
    probes = [f"v(xafe.{n})" for n in args.nodes]
    time, value, figures = route_i.run(args.corner, args.cell, SCALES[(args.corner, args.level)], 0, args.out, probes, args.stop)
    half = offset.corner_vdd(corners.header(args.corner)) / 2
    print(f"{args.corner} {args.level} mV: " + " ".join(
        f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in figures.items() if "range" not in k))
    late = time > 1.2e-9
    for n, name in zip(args.nodes, probes):
        found = lobes.pulses(time, value[name], half, True)
        text = " ".join(f"{1e9 * a:.3f}-{1e9 * b:.3f}" for a, b in found if a < args.show)
        print(f"  {n:7s} {value[name][late].min():.2f}..{value[name][late].max():.2f}  {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
