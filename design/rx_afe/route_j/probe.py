import argparse
import sys

import numpy as np

from akesil import corners, offset
from design.rx_afe.route_d import lobes
from design.rx_afe.route_i import run as route_i

SCALES = {("tt", 40): 0.73, ("ss_cold", 40): 0.81, ("ss_hot", 40): 0.92, ("ff_hot", 40): 0.715,
          ("ff_cold", 40): 0.655, ("ss_cold", 32): 0.65, ("ss_hot", 32): 0.74, ("ff_hot", 73): 1.31,
          ("ff_cold", 73): 1.195}


def intervals(time, value, level, until, high=True):
    found = lobes.pulses(time, value, level, high)
    return " ".join(f"{1e9 * a:.3f}-{1e9 * b:.3f}" for a, b in found if a < until)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--level", type=int, default=40)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--show", type=float, default=5e-9, help="intervals listed up to this time")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    scale = SCALES[(args.corner, args.level)]
    text = open(args.cell).read()
    blank = ["blkpb", "blknb"] if " blkpb " in text else ["blkp", "blkn"]
    logic = ["v(xafe.detp)", "v(xafe.detn)", "v(xafe.setb)", "v(xafe.resetb)", *(f"v(xafe.{b})" for b in blank)]
    trip = " vt " in text
    analog = ["v(xafe.ca)", "v(xafe.cb)", "v(xafe.cc)", "v(xafe.cd)", "v(xafe.po)", "v(xafe.no)"]
    analog += ["v(xafe.vt)", "v(xafe.wt)"] if trip else []
    time, value, figures = route_i.run(args.corner, args.cell, scale, 0, args.out, logic + analog, args.stop)
    half = offset.corner_vdd(corners.header(args.corner)) / 2
    until = args.show
    print(f"{args.corner} {args.level} mV scale {scale}: " + " ".join(
        f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in figures.items() if "range" not in k))
    print("  ca>cb   ", intervals(time, value["v(xafe.ca)"] - value["v(xafe.cb)"], 0, until))
    print("  cc>cd   ", intervals(time, value["v(xafe.cc)"] - value["v(xafe.cd)"], 0, until))
    vt = value["v(xafe.vt)"] if trip else half
    wt = value["v(xafe.wt)"] if trip else half
    print("  po>vt   ", intervals(time, value["v(xafe.po)"] - vt, 0, until))
    print("  no>wt   ", intervals(time, value["v(xafe.no)"] - wt, 0, until))
    for name in logic:
        high = not name.endswith(("setb)", "resetb)", "pb)", "nb)"))
        print(f"  {name[7:-1]:8s}", ("" if high else "low ") + intervals(time, value[name], half, until, high))
    return 0


if __name__ == "__main__":
    sys.exit(main())
