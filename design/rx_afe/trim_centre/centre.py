import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from akesil import corners, ngspice, offset  # noqa: E402

FORMER_EXTENSION_UM = 2.65   # the switched mirror extension of the cell before the comparator
COMPARATOR = re.compile(r"^XM(g[pn]|h[pn]|b[isdu]|c\S*|p2c|p2e) ")


# VARIANTS
# The switched-mirror trim of the former cell, rebuilt from the present one in its device
# order, so that the former cell's mismatch samples come out of the same seeds.

def mirror_variant(cell_text, extension_um=FORMER_EXTENSION_UM):
    """rx_afe with hyst_en switching a mirror extension of each detector in place of the trim
    comparator, the second positive stage an inverter and the reset, with hysteresis off, from p1."""
    lines = cell_text.splitlines()
    for marker in ("XMpm ", "XMnm ", "XMxcn ", "XMxcp ", "XMp2e ", "XMp2n detp p1 p2s "):
        if sum(line.startswith(marker) for line in lines) != 1:
            raise ValueError(f"the cell has no single device line starting {marker.strip()!r}")
    out = []
    for line in lines:
        if COMPARATOR.match(line):
            continue
        line = line.replace("XMp2n detp p1 p2s ", "XMp2n detp p1 vss ")
        line = re.sub(r"^XMxc([np]) cob ", lambda match: f"XMxp{match.group(1)} p1 ", line)
        out.append(line)
        for side in ("p", "n"):
            if line.startswith(f"XM{side}m "):
                out.append(f"XM{side}e {side}o {side}d {side}e vdd sg13_lv_pmos w={extension_um}u l=0.13u ng=1")
                out.append(f"XM{side}s {side}e hyst_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1")
    return "\n".join(out) + "\n"


def variants(cell_text, extensions):
    found = {"comparator": cell_text}
    for extension in extensions:
        found[f"mirror_{extension:g}u"] = mirror_variant(cell_text, extension)
    return found


# RUNS

def centre_from_trip(job):
    """Trip point with hysteresis off and the thresholds' centre with it on, both at code 0."""
    name, cell, corner, seed, folder = job
    header = offset.mismatch_header(corners.header(corner), seed)
    cells = ngspice.cells_netlist(["rx_trim_dac"]) + "\n" + cell
    session = offset.Session(offset.deck(header, cells), Path(folder) / f"{name}_{corner}_{seed}")
    try:
        receiver = offset.Receiver(session, offset.corner_vdd(header))
        trip = receiver.offset(0)
        centre = offset.threshold_centre(*receiver.thresholds(0, trip))
    finally:
        session.close()
    return name, seed, trip, centre


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=10, help="0 for one run without mismatch")
    parser.add_argument("--extension", type=float, action="append", default=[],
                        help="switched mirror extension in um, one variant each")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build/sim/trim_centre"))
    args = parser.parse_args(argv)
    cell = (ROOT / "cells/rx_afe.spice").read_text()
    jobs = [(name, text, args.corner, seed, args.out)
            for name, text in variants(cell, args.extension or [FORMER_EXTENSION_UM]).items()
            for seed in (range(1, args.samples + 1) if args.samples else [0])]
    with ProcessPoolExecutor(args.jobs) as pool:
        for name, seed, trip, centre in pool.map(centre_from_trip, jobs):
            print(f"{name} {args.corner} {f'sample {seed}' if seed else 'nominal'}: trip {trip * 1e3:.2f} mV, centre {centre * 1e3:.2f} mV, "
                  f"centre less trip {(centre - trip) * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
