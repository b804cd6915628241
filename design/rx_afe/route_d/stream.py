import argparse
import re
import sys
from pathlib import Path

import numpy as np

from akesil import corners, measure, ngspice, offset, sense
from design.rx_afe.route_d import lobes

PROBES = ["v(d)", "v(xafe.po)", "v(xafe.no)", "v(xafe.vt)", "v(xafe.wt)", "v(xafe.detp)", "v(xafe.detn)",
          "v(xafe.setb)", "v(xafe.resetb)", "v(nrz)"]


# RUNS

def run(corner, cell, scale, code, stop, folder):
    """The sense bench's deck with the candidate in place of rx_afe, stopped at `stop`, and its
    decision nodes probed."""
    text = ngspice.cells_netlist().replace((ngspice.ROOT / "cells/rx_afe.spice").read_text(), Path(cell).read_text())
    deck = sense.deck(corners.header(corner), text, scale, (int(code < 0), abs(code)), sense.stream())
    deck = deck.replace("wrdata waves.txt " + " ".join(sense.PROBES), "wrdata waves.txt " + " ".join(PROBES))
    deck, count = re.subn(r"^\.tran (\S+) \S+", lambda match: f".tran {match.group(1)} {stop:.4e}", deck, count=1, flags=re.M)
    if count != 1:
        raise ValueError("no .tran line in the sense deck")
    ngspice.run(deck, folder, "stream")
    waves = measure.read_wrdata(Path(folder) / "waves.txt", PROBES)
    time = waves[PROBES[0]][0]
    return time, {probe: value for probe, (_, value) in waves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True, help="rx_afe variant netlist")
    parser.add_argument("--scale", type=float, required=True, help="coupling scale")
    parser.add_argument("--code", type=int, default=0, help="trim code")
    parser.add_argument("--stop", type=float, default=9e-9)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    time, value = run(args.corner, args.cell, args.scale, args.code, args.stop, args.out)
    half = offset.corner_vdd(corners.header(args.corner)) / 2
    rows = [("data edges", [(edge, edge) for edge in measure.crossings(time, value["v(d)"], half)[0]]),
            ("po above vt", lobes.pulses(time, value["v(xafe.po)"] - value["v(xafe.vt)"], 0.0)),
            ("no above wt", lobes.pulses(time, value["v(xafe.no)"] - value["v(xafe.wt)"], 0.0)),
            ("detp", lobes.pulses(time, value["v(xafe.detp)"], half)),
            ("detn", lobes.pulses(time, value["v(xafe.detn)"], half)),
            ("set", lobes.pulses(time, value["v(xafe.setb)"], half, high=False)),
            ("reset", lobes.pulses(time, value["v(xafe.resetb)"], half, high=False))]
    for name, intervals in rows:
        print(f"{name:>12}: " + " ".join(f"{1e9 * start:.2f}-{1e9 * end:.2f}" if end > start else f"{1e9 * start:.2f}"
                                         for start, end in intervals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
