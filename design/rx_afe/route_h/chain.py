import argparse
import re
import sys
from pathlib import Path

import numpy as np

from akesil import corners, ngspice, offset
from design.rx_afe import afe_runs, ideal_window
from design.rx_afe.route_e import replay

ROOT = ngspice.ROOT
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
CHAIN_FIRST = "* WELL BIAS"
CHAIN_END = "* DETECTOR BIAS"
# coupling scales for a 40 mV and a 32 mV largest lobe in the sense deck
SCALE_40 = {"tt": 0.73, "ss_cold": 0.79, "ss_hot": 0.92, "ff_hot": 0.715, "ff_cold": 0.655}
SCALE_32 = {"ss_cold": 0.63, "ss_hot": 0.735}


# METERED COPY

def metered(cell_text):
    """The candidate with the chain's supply on its own net and the analog wells behind a meter.

    The chain (WELL BIAS up to DETECTOR BIAS) takes vddc, a bench source of 0 V from vdd, and
    every pmos body on nw takes nwb, fed from nw by a second 0 V source, so the op reads the
    chain's supply current and the wells' current apart. Only this bench copy has them."""
    first, end = cell_text.index(CHAIN_FIRST), cell_text.index(CHAIN_END)
    chain = cell_text[first:end]
    lines = []
    for line in chain.splitlines():
        if line.startswith("X") and not line.startswith("*"):
            body, _, comment = line.partition(";")
            words = body.split()
            words = [("vddc" if word == "vdd" else word) for word in words]
            if "sg13_lv_pmos" in words and len(words) > 4 and words[4] == "nw":
                words[4] = "nwb"
            line = " ".join(words)
        lines.append(line)
    lines += ["Vchainmeter vdd vddc 0", "Vwellmeter nw nwb 0"]
    return cell_text[:first] + "\n".join(lines) + "\n" + cell_text[end:]


def op_deck(header, cells, rail=False):
    extra = " v(xafe.va)" if rail else ""
    return "\n".join([
        "rx_afe chain currents", header, cells,
        "Vafe vdd_afe 0 {vdd}",
        "Vin src_p src_n dc 0",
        f"Rcoil_p inp src_p {offset.COIL_OHMS}", f"Rcoil_n src_n inn {offset.COIL_OHMS}",
        afe_runs.bench_rx(0),
        "* A short transient settles the operating point; its last point is read.",
        ".tran 10p 4n 0 20p",
        ".control", "run", "let last = length(time) - 1",
        *[f"print {vector}[last]" for vector in (
            "-i(vafe) i(v.xafe.vchainmeter) i(v.xafe.vwellmeter) v(xafe.nw) v(xafe.vm) v(itrimp) v(itrimn) "
            "v(xafe.ca) v(xafe.cb) v(xafe.cc) v(xafe.cd)" + extra).split()],
        ".endc", ".end"])


def cell_netlist(cell_text):
    own = (ROOT / "cells/rx_afe.spice").read_text()
    return ngspice.cells_netlist().replace(own, cell_text)


def run_op(corner, cell, folder):
    header = corners.header(corner)
    text = Path(cell).read_text()
    rail = re.search(r"^X\S+ va ", text, re.M) is not None
    output = ngspice.run(op_deck(header, cell_netlist(metered(text)), rail), folder, "op")
    return op_figures(output, offset.corner_vdd(header))


def op_figures(output, vdd):
    """Currents, rail, well bias and rest offsets from the op deck's printed last points.

    Without a rail node the chain sits on vdd, so the drop is zero and the well bias is read
    from vdd; any other missing vector fails."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+?)(\[last\])?\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(3))
    rail = found.get("v(xafe.va)", vdd)
    return {"afe_ma": 1e3 * found["-i(vafe)"], "chain_ma": 1e3 * found["i(v.xafe.vchainmeter)"],
            "well_na": 1e9 * found["i(v.xafe.vwellmeter)"],
            "rail_drop_mv": 1e3 * (vdd - rail),
            "forward_v": rail - found["v(xafe.nw)"],
            "vm": found["v(xafe.vm)"], "load": found["v(itrimp)"],
            "rest_pos_mv": 1e3 * (found["v(xafe.ca)"] - found["v(xafe.cb)"]),
            "rest_neg_mv": 1e3 * (found["v(xafe.cc)"] - found["v(xafe.cd)"])}


# RUNS

def run_taps(corner, cell, scale, folder):
    """Sense deck on the candidate, the ideal detector's errors and the taps' excursions."""
    figures = ideal_window.run(corner, cell, scale, folder)
    figures.update(replay.tap_margins(*replay.recorded_taps(folder)))
    return figures


def run(what, corner, cell, out):
    folder = Path(out) / f"{what}_{corner}"
    afe_runs.CELL = cell
    if what == "op":
        return run_op(corner, cell, folder)
    if what == "ac":
        return afe_runs.run_ac(corner, 0, folder)[0]
    if what == "lobe":
        result = afe_runs.run_lobe(corner, 0, folder)
        return {name: result[name] for name in ("lobe_mv", "pulse_gain", "pulse_gain_neg")}
    if what == "ramp":
        return afe_runs.run_ramp(corner, 0, folder)
    if what == "taps40":
        return run_taps(corner, cell, SCALE_40[corner], folder)
    if what == "taps32":
        return run_taps(corner, cell, SCALE_32[corner], folder)
    raise ValueError(what)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["op", "ac", "lobe", "ramp", "taps40", "taps32"])
    parser.add_argument("--corner", action="append", help="corner, repeatable; all five if none")
    parser.add_argument("--cell", required=True, help="rx_afe variant netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    failed = 0
    for corner in args.corner or CORNERS:
        try:
            figures = run(args.what, corner, args.cell, args.out)
        except (ngspice.SimulationError, ValueError, KeyError) as error:
            print(f"{corner} {args.what} failed: {error}")
            failed += 1
            continue
        print(corner, args.what, " ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                                         for k, v in figures.items()), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
