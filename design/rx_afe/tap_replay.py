import argparse
import re
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, measure, ngspice, offset, sense
from design.rx_afe.route_e import replay as route_e

ROOT = ngspice.ROOT
PORTS = "ca cb cc cd hyst_en out outb vdd vss"


# DECK

def decision_text(path):
    """A candidate decision: one subcircuit named decision with the replay's ports."""
    text = Path(path).read_text()
    ports = r"\s+".join(PORTS.split())
    heads = re.findall(rf"^\.subckt\s+decision\s+{ports}\s*$", text, re.M | re.I)
    ends = re.findall(r"^\.ends\s+decision\s*$", text, re.M | re.I)
    if len(heads) != 1 or len(ends) != 1:
        raise ValueError(f"{path} has no single '.subckt decision {PORTS}' with its '.ends decision'")
    return text


def deck(header, text, time, taps, stop, probes, hyst=1):
    return route_e.replay_deck("decision on replayed taps", header, text, time, taps, stop,
                               ["v(out)", "i(vsup)", *probes], hyst, includes=[f".include {lane.STDCELLS}"])


# RUNS

def run(corner, decision, taps_folder, scale, folder, probes=()):
    header = corners.header(corner)
    time, taps = route_e.recorded_taps(taps_folder)
    taps = route_e.scaled(time, taps, scale)
    ngspice.run(deck(header, decision_text(decision), time, taps, time[-1], probes), folder, "replay")
    return evaluate(folder, offset.corner_vdd(header), probes)


def evaluate(folder, vdd, probes=()):
    """Bit errors of the decision's output against the sense stream, its edges and current."""
    names = ["v(out)", "i(vsup)", *probes]
    waves = measure.read_wrdata(Path(folder) / "waves.txt", names)
    grid = waves["v(out)"][0]
    out = waves["v(out)"][1]
    bits = sense.stream()
    most = int(sense.TAIL / sense.UI) - 1
    late = grid > sense.START
    result = sense.compare_bits(bits, len(lane.PREAMBLE), grid, out, vdd, sense.START, most)
    edges, _ = measure.crossings(grid[late], out[late], vdd / 2)
    figures = {"errors": result["errors"], "bits": result["bits"], "edges": len(edges),
               "supply_ma": sense.mean_current_ma(grid, -waves["i(vsup)"][1], sense.START, grid[-1])}
    for name in probes:
        value = waves[name][1][late]
        figures[f"{name} min"] = float(value.min())
        figures[f"{name} max"] = float(value.max())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--decision", required=True, help="netlist holding .subckt decision " + PORTS)
    parser.add_argument("--taps", required=True, help="folder of a route A ideal_window run")
    parser.add_argument("--scale", type=float, default=1.0, help="scale of the taps' differences about their rest")
    parser.add_argument("--probe", action="append", default=[], help="extra vector to record, as v(xdec.node)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    figures = run(args.corner, args.decision, args.taps, args.scale, args.out, args.probe)
    print(" ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                   for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
