import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, ngspice


def deck(header, cell, pairs):
    """Gain from the coil to each named node pair, the coil's source floating as in the offset bench."""
    gains = [f"let g{index} = mag((v(xafe.{high}) - v(xafe.{low})) / (v(inp) - v(inn)))"
             for index, (high, low) in enumerate(pairs)]
    cells = ngspice.cells_netlist().replace((ngspice.ROOT / "cells/rx_afe.spice").read_text(), cell)
    return "\n".join(["front end gains", header, cells,
                      "Vafe vdd 0 {vdd}", "Vhyst hyst_en 0 {vdd}",
                      "Vac src_p src_n dc 0 ac 1", "Rcoil_p src_p inp 3", "Rcoil_n inn src_n 3",
                      "Xafe inp inn itrimp itrimn hyst_en out outb vdd 0 rx_afe",
                      "Xtrim vdd 0 0 0 0 0 itrimp itrimn hyst_en vdd 0 rx_trim_dac",
                      ".option rshunt=1e12", ".control", "ac dec 10 1e7 2e10", *gains,
                      "wrdata gains.txt " + " ".join(f"g{index}" for index in range(len(pairs))),
                      ".endc", ".end"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("pairs", nargs="+", help="HIGH-LOW node pairs of the front end")
    args = parser.parse_args(argv)
    pairs = [pair.split("-") for pair in args.pairs]
    ngspice.run(deck(corners.header(args.corner), Path(args.cell).read_text(), pairs), Path(args.out), "gains")
    data = np.loadtxt(Path(args.out) / "gains.txt")
    print("GHz " + " ".join(f"{value / 1e9:.2f}" for value in data[::5, 0]))
    for index, pair in enumerate(args.pairs):
        print(pair, " ".join(f"{value:.2f}" for value in data[::5, 2 * index + 1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
