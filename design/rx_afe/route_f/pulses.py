import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import measure


def spans(time, value, level):
    """(start, end) of each interval with value above level."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 2:
        raise ValueError(f"time and value must be 1-D of equal length, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise ValueError("non-finite sample, or time goes backwards")
    above = value > level
    edges = np.flatnonzero(np.diff(above.astype(int)))
    out, start = [], time[0] if above[0] else None
    for index in edges:
        # either way through the level; np.interp needs a rising abscissa and would misplace falls
        t = time[index] + (level - value[index]) * (time[index + 1] - time[index]) \
            / (value[index + 1] - value[index])
        if above[index + 1]:
            start = t
        elif start is not None:
            out.append((start, t))
            start = None
    if start is not None:
        out.append((start, time[-1]))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--probe", action="append", default=[])
    parser.add_argument("--level", type=float, default=0.57)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--stop", type=float, default=8e-9)
    args = parser.parse_args(argv)
    names = ["v(out)", "i(vsup)", *args.probe]
    listed = Path(args.folder) / "names.txt"
    if listed.exists():
        names = listed.read_text().split()
    waves = measure.read_wrdata(Path(args.folder) / "waves.txt", names)
    for name in ["v(out)", *args.probe]:
        time, value = waves[name]
        found = [(a, b) for a, b in spans(time, value, args.level) if b > args.start and a < args.stop]
        print(name, " ".join(f"{1e9 * a:.3f}-{1e9 * b:.3f}" for a, b in found[:40]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
