import argparse
import sys
from pathlib import Path

from akesil import corners, measure, ngspice, offset, sense

ROOT = ngspice.ROOT


# RUNS

def cells_with(cell):
    """The project's cells with the candidate in place of rx_afe."""
    own = (ROOT / "cells/rx_afe.spice").read_text()
    text = ngspice.cells_netlist()
    if own not in text:
        raise ValueError("cells/rx_afe.spice is not in the cells netlist")
    return text.replace(own, Path(cell).read_text())


def run(corner, cell, scale, folder, code=0):
    """The sense bench's deck on the candidate, 127 bits of PRBS7 after the preamble."""
    header = corners.header(corner)
    bits = sense.stream()
    deck = sense.deck(header, cells_with(cell), scale, (int(code < 0), abs(code)), bits)
    ngspice.run(deck, folder, "whole")
    waves = measure.read_wrdata(Path(folder) / "waves.txt", sense.PROBES)
    time = waves[sense.PROBES[0]][0]
    return sense.evaluate(time, {probe: value for probe, (_, value) in waves.items()}, bits,
                          offset.corner_vdd(header))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(Path(__file__).with_name("rx_afe.spice")))
    parser.add_argument("--scale", type=float, required=True, help="coupling scale")
    parser.add_argument("--code", type=int, default=0, help="trim code")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    figures = run(args.corner, args.cell, args.scale, args.out, args.code)
    print(" ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                   for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
