import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from akesil import corners, measure, ngspice, sense
import figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--start", type=float, default=1.3)
    parser.add_argument("--stop", type=float, default=2.6)
    parser.add_argument("--step", type=float, default=0.02)
    parser.add_argument("probes", nargs="+")
    args = parser.parse_args(argv)
    probes = ["v(inp)", "v(inn)"] + [p if p.startswith(("v(", "i(")) else f"v(xafe.{p})" for p in args.probes]
    bits = [1, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0]
    deck = sense.deck(corners.header(args.corner), figures.cells(), args.scale, (0, 0), bits)
    deck = deck.replace(f"wrdata waves.txt {' '.join(sense.PROBES)}", f"wrdata waves.txt {' '.join(probes)}")
    deck = deck.replace(f"{sense.START + len(bits) * sense.UI + sense.TAIL:.4e}", f"{args.stop * 1e-9 + 0.1e-9:.4e}")
    folder = figures.ROOT / "build/sim/design/probe" / args.corner
    ngspice.run(deck, folder, "probe")
    waves = measure.read_wrdata(folder / "waves.txt", probes)
    time = waves[probes[0]][0]
    print("ns    vin  " + " ".join(f"{p[2:-1].replace('xafe.', ''):>7}" for p in probes[2:]))
    for moment in np.arange(args.start, args.stop, args.step) * 1e-9:
        index = min(np.searchsorted(time, moment), len(time) - 1)
        vin = 1e3 * (waves["v(inp)"][1][index] - waves["v(inn)"][1][index])
        print(f"{moment * 1e9:5.2f} {vin:6.1f} " + " ".join(f"{waves[p][1][index]:7.3f}" for p in probes[2:]))


if __name__ == "__main__":
    sys.exit(main())
