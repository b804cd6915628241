import argparse
import sys
from pathlib import Path

from akesil import corners, ngspice, offset
from design.rx_afe import afe_runs
from design.rx_afe.route_e import whole

RAMP = 1e-9                # supply ramp, the operating point is then the unpowered circuit
SETTLED = 5e-9             # edges before this are the power-up, not the input ramp


# RUN

def deck(header, cells, hyst=1):
    """afe_runs' slow input ramp with the supplies ramped up from zero."""
    text = afe_runs.ramp_deck(header, cells, 0, hyst)
    steady = "Vafe vdd_afe 0 {vdd}"
    if steady not in text:
        raise ValueError("the ramp deck has no rx_afe supply")
    return text.replace(steady, f"Vafe vdd_afe 0 pwl(0 0 {RAMP:.1e} {{vdd}})")


def thresholds(folder, vdd):
    """Input at the output's first rise after the power-up and at its first fall after that."""
    time, (vin, out) = afe_runs.columns(Path(folder) / "ramp.txt", 2)
    keep = time > SETTLED
    up, down = afe_runs.ramp_thresholds(time[keep], vin[keep], out[keep], vdd)
    return {"up_mv": 1e3 * up, "down_mv": 1e3 * down}


def run(corner, cell, folder, hyst=1):
    header = corners.header(corner)
    ngspice.run(deck(header, whole.cells_with(cell), hyst), folder, "ramp")
    return thresholds(folder, offset.corner_vdd(header))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(Path(__file__).with_name("rx_afe.spice")))
    parser.add_argument("--reuse", action="store_true", help="read the folder's ramp again, no new run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.reuse:
        figures = thresholds(args.out, offset.corner_vdd(corners.header(args.corner)))
    else:
        figures = run(args.corner, args.cell, args.out)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
