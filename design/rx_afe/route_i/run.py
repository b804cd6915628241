import argparse
import re
import sys
from pathlib import Path

from akesil import corners, measure, ngspice, offset, sense
from design.rx_afe.route_d import lobes
from design.rx_afe.route_e import whole

ROOT = ngspice.ROOT


# RUNS

def run(corner, cell, scale, code, folder, probes=(), stop=None):
    """The sense bench's deck with the candidate in place of rx_afe, its errors and probes."""
    text = whole.cells_with(cell)
    header = corners.header(corner)
    bits = sense.stream()
    deck = sense.deck(header, text, scale, (int(code < 0), abs(code)), bits)
    names = [*sense.PROBES, *probes]
    deck = deck.replace("wrdata waves.txt " + " ".join(sense.PROBES), "wrdata waves.txt " + " ".join(names))
    if stop:
        deck = re.sub(r"^\.tran (\S+) \S+", lambda match: f".tran {match.group(1)} {stop:.4e}", deck, count=1, flags=re.M)
    ngspice.run(deck, folder, "route_i")
    waves = measure.read_wrdata(Path(folder) / "waves.txt", names)
    time = waves[names[0]][0]
    value = {name: data for name, (_, data) in waves.items()}
    vdd = offset.corner_vdd(header)
    figures = sense.evaluate(time, value, bits, vdd) if not stop else {}
    for name in probes:
        late = time > sense.START
        figures[f"{name} range"] = f"{value[name][late].min():.3f}..{value[name][late].max():.3f}"
    return time, value, figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(Path(__file__).with_name("rx_afe.spice")))
    parser.add_argument("--scale", type=float, required=True, help="coupling scale")
    parser.add_argument("--code", type=int, default=0, help="trim code")
    parser.add_argument("--probe", action="append", default=[])
    parser.add_argument("--pulses", action="append", default=[], help="probe whose intervals above half vdd are listed")
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    probes = list(dict.fromkeys(args.probe + args.pulses))
    time, value, figures = run(args.corner, args.cell, args.scale, args.code, args.out, probes, args.stop)
    half = offset.corner_vdd(corners.header(args.corner)) / 2
    for name in args.pulses:
        print(f"{name}: " + " ".join(f"{1e9 * a:.3f}-{1e9 * b:.3f}" for a, b in lobes.pulses(time, value[name], half)[:24]))
    print(" ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
