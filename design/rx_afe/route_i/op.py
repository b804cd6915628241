import argparse
import sys
from pathlib import Path

from akesil import corners, ngspice


def deck(header, cell, nodes):
    """The front end alone at its operating point, coil open and trim inputs free."""
    shown = " ".join(f"v(xafe.{node})" for node in nodes)
    return "\n".join(["front end operating point", header, cell,
                      "Vdd vdd 0 {vdd}", "Vhyst hyst_en 0 {vdd}",
                      "Xafe inp inn itrimp itrimn hyst_en out outb vdd 0 rx_afe",
                      ".option rshunt=1e12", ".control", "op", f"print {shown}", "print -i(vdd)",
                      ".endc", ".end"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("nodes", nargs="+", help="nodes inside the front end")
    args = parser.parse_args(argv)
    output = ngspice.run(deck(corners.header(args.corner), Path(args.cell).read_text(), args.nodes),
                         Path(args.out), "op")
    for line in output.splitlines():
        if " = " in line:
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
