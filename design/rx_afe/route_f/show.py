import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import measure


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--probe", action="append", default=[])
    parser.add_argument("--start", type=float, default=5e-9)
    parser.add_argument("--stop", type=float, default=7e-9)
    parser.add_argument("--step", type=float, default=20e-12)
    args = parser.parse_args(argv)
    names = ["v(out)", "i(vsup)", *args.probe]
    listed = Path(args.folder) / "names.txt"
    if listed.exists():
        names = listed.read_text().split()
    waves = measure.read_wrdata(Path(args.folder) / "waves.txt", names)
    grid = np.arange(args.start, args.stop, args.step)
    print("t(ns) " + " ".join(n.replace("v(xdec.", "").replace(")", "") for n in ["v(out)", *args.probe]))
    for t in grid:
        print(f"{1e9 * t:.3f} " + " ".join(f"{np.interp(t, *waves[n]):.3f}" for n in ["v(out)", *args.probe]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
