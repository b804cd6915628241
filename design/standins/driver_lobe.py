import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from akesil import corners, lane, measure, ngspice, sense  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STANDIN = ROOT / "benches/standins/tx_driver.spice"
VECTORS = ["v(d_cell)", "v(d_standin)", "v(inp_cell)", "v(inn_cell)", "v(inp_standin)", "v(inn_standin)",
           "v(coilp_cell)", "v(coiln_cell)", "v(coilp_standin)", "v(coiln_standin)"]

# BENCH TIMING
START = 1e-9
BITS = 48                 # preamble and 40 PRBS7 bits, runs of one to six equal bits
TAIL = 1e-9
SETTLE = 3e-9             # common mode read from here on, after the series capacitors charge
MAX_STEP = 5e-12


class LobeError(ValueError):
    pass


def renamed(standin_text):
    """The stand-in under its own name, so that it sits in one deck with the cell."""
    text, count = re.subn(r"^(\.subckt|\.ends)\s+tx_driver\b", r"\1 tx_driver_standin", standin_text, flags=re.M)
    if count != 2:
        raise LobeError("the stand-in has no .subckt tx_driver and .ends tx_driver")
    return text


def chain(name, driver, changes):
    """Data source, driver, the channel's coil pair and rx_afe at trim code 0, one set per driver."""
    return "\n".join([
        f"* {name.upper()}",
        lane.driven_input(f"data_{name}", f"d_{name}", 0, changes),
        f"Xdrv_{name} d_{name} enable coilp_{name} coiln_{name} vdd_tx 0 {driver}",
        f"Xcoil_{name} coilp_{name} coiln_{name} inp_{name} inn_{name} 0 coil_pair",
        f"Xafe_{name} inp_{name} inn_{name} itrimp_{name} itrimn_{name} hyst_en out_{name} outb_{name} "
        f"vdd_rx 0 rx_afe",
        f"Xtrim_{name} tz tz tz tz tz tz itrimp_{name} itrimn_{name} vdd_rx 0 rx_trim_dac",
        f"Cw_out_{name} out_{name} 0 5f",
        f"Cw_outb_{name} outb_{name} 0 2f",
    ])


def deck(corner, standin_text):
    bits = list(lane.PREAMBLE) + measure.prbs7(BITS - len(lane.PREAMBLE))
    changes = [(START + index * lane.UI, bit) for index, bit in enumerate(bits)]
    stop = START + len(bits) * lane.UI + TAIL
    return "\n".join([
        "tx_driver stand-in against the cell",
        corners.header(corner),
        ngspice.cells_netlist(),
        renamed(standin_text),
        f".include {lane.STDCELLS}",
        (ROOT / "channel/coils.spice").read_text(),
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        lane.static_source("enable", "enable", 1),
        lane.static_source("hyst", "hyst_en", 1),
        lane.static_source("tz", "tz", 0),
        chain("cell", "tx_driver", changes),
        chain("standin", "tx_driver_standin", changes),
        ".option rshunt=1e12",
        f".tran {lane.STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
        ".control", "run", f"wrdata waves.txt {' '.join(VECTORS)}", ".endc",
        ".end",
    ])


# FIGURES

def lobe_delay(time, data, vdiff, vdd):
    """Mean time from each driver input edge to its leading lobe's peak."""
    edges, directions = measure.crossings(time, data, vdd / 2)
    delays = []
    for edge, direction in zip(edges, directions):
        inside = (time > edge) & (time <= edge + sense.LOBE_WINDOW)
        if not inside.any() or edge + sense.LOBE_WINDOW > time[-1]:
            continue
        delays.append(time[inside][np.argmax(direction * vdiff[inside])] - edge)
    if not delays:
        raise LobeError("no edge with a whole lobe window after it")
    return float(np.mean(delays))


def driver_figures(time, waves, name, vdd):
    data = waves[f"v(d_{name})"]
    vdiff = waves[f"v(inp_{name})"] - waves[f"v(inn_{name})"]
    lobes = sense.leading_lobes(time, data, vdiff, vdd)
    if not np.all(lobes > 0):
        raise LobeError(f"{name}: a leading lobe of the wrong sign")
    common = 0.5 * (waves[f"v(coilp_{name})"] + waves[f"v(coiln_{name})"])[time > SETTLE]
    return {"largest_mv": 1e3 * lobes.max(), "smallest_mv": 1e3 * lobes.min(), "mean_mv": 1e3 * lobes.mean(),
            "lobe_delay_ps": 1e12 * lobe_delay(time, data, vdiff, vdd),
            "common_mode_mv": 1e3 * (common.max() - common.min()), "lobes": lobes}


def compare(corner, standin, folder):
    header = corners.header(corner)
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header).group(1))
    ngspice.run(deck(corner, Path(standin).read_text()), folder, "lobe")
    waves = measure.read_wrdata(Path(folder) / "waves.txt", VECTORS)
    time = waves[VECTORS[0]][0]
    values = {vector: value for vector, (_, value) in waves.items()}
    cell, standin = (driver_figures(time, values, name, vdd) for name in ("cell", "standin"))
    return cell, standin, lobe_ratios(cell["lobes"], standin["lobes"])


def lobe_ratios(cell, standin):
    """The stand-in's lobe over the cell's, edge by edge."""
    cell, standin = np.asarray(cell, float), np.asarray(standin, float)
    if cell.size == 0 or cell.size != standin.size:
        raise LobeError(f"{cell.size} lobes of the cell against {standin.size} of the stand-in")
    return standin / cell


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--standin", default=str(STANDIN))
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build/sim/standin_driver" / args.corner)
    cell, standin, ratio = compare(args.corner, args.standin, folder)
    for name, found in (("cell", cell), ("standin", standin)):
        for figure, value in found.items():
            if figure != "lobes":
                print(f"{name}_{figure} = {value:.4g}")
    print(f"lobe_ratio_mean = {ratio.mean():.4f}")
    print(f"lobe_ratio_lowest = {ratio.min():.4f}")
    print(f"lobe_ratio_highest = {ratio.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
