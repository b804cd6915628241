import argparse
import re
import sys
from pathlib import Path

import numpy as np

from akesil import corners, measure, ngspice, offset

# The positive capture latch's analog part and its references, without the latch feedback.
DEVICES = ("XRdb", "XMdb", "XMkr", "XMkd", "XMca", "XMcb", "XMct", "XMck", "XMcd", "XMcq", "XMcm", "XMcu")


# MEASUREMENTS

def trip(difference, node, vdd):
    """Input difference where the latch node first crosses vdd/2 upward."""
    edges, directions = measure.crossings(np.asarray(difference, float), np.asarray(node, float), vdd / 2)
    rising = [edge for edge, direction in zip(edges, directions) if direction > 0]
    if not rising:
        raise ValueError("the latch node never rises through half the supply")
    return float(rising[0])


# RUN

def capture_part(cell_text):
    lines = [line for line in cell_text.splitlines() if line.split(" ", 1)[0] in DEVICES]
    if len(lines) != len(DEVICES):
        raise ValueError(f"the candidate has {len(lines)} of the {len(DEVICES)} capture devices")
    return lines


def run(corner, cell, common, folder):
    """DC sweep of one input of the capture stage about the other, its latch left open."""
    header = corners.header(corner)
    deck = "\n".join([
        "route E capture stage", header,
        ".subckt capture p3n p3m zp xp vdd vss", *capture_part(Path(cell).read_text()), ".ends capture",
        "Vsup vdd 0 {vdd}", f"Vp inp 0 {common}", f"Vn inn 0 {common}",
        "Xcap inp inn zp xp vdd 0 capture",
        f".dc Vp {common - 0.1:.4f} {common + 0.15:.4f} 0.001",
        ".control", "run", "wrdata capture.txt v(zp) v(xp)", ".endc", ".end"])
    ngspice.run(deck, folder, "capture")
    data = np.loadtxt(Path(folder) / "capture.txt")
    return 1e3 * trip(data[:, 0] - common, data[:, 1], offset.corner_vdd(header))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(Path(__file__).with_name("rx_afe.spice")))
    parser.add_argument("--common", type=float, default=0.9, help="common mode of the last pair's outputs, V")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    print(f"trip_mv = {run(args.corner, args.cell, args.common, args.out):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
