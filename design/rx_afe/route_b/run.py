import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from akesil import corners, ngspice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def deck(name, corner, extra=""):
    body = (HERE / f"{name}.sp").read_text()
    cells = "\n".join((HERE / f"{name}.spice").read_text() for name in ("rx_afe", "rx_trim_dac"))
    return "\n".join([f"rx_afe design run {name}", corners.header(corner), cells, extra, body, ".end"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--extra", default="")
    args = parser.parse_args(argv)
    for corner in args.corner or CORNERS:
        folder = ROOT / "build/sim/design" / args.name / corner
        output = ngspice.run(deck(args.name, corner, args.extra), folder, args.name)
        figures = ngspice.figures(output)
        print(corner, " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
