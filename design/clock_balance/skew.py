import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from akesil import corners, measure, ngspice  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LANE = ROOT / "lane/lane.spice"
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
VECTORS = ["v(ckr)", "v(ckrb)", "v(vdd)"]

# BENCH TIMING
PERIOD = 1e-9
RESET_END = 2.05e-9       # dividers released while the bench clock is low
SETTLE = 4e-9             # edges before this are left out
STOP = 10e-9
MAX_STEP = 2e-12


class SkewError(ValueError):
    pass


# LOADS FROM THE LANE

def clock_loads(text):
    """The lane's receive clock loads as one subcircuit.

    It holds everything of the lane from its retiming section to its end, with the
    wires of dat, ckr and ckrb, so the deck sees exactly the loads that the lane has."""
    lines = text.splitlines()
    try:
        start = lines.index("* RETIMING")
        end = lines.index(".ends lane", start)
    except ValueError:
        raise SkewError("the lane has no retiming section or no end after it") from None
    wires = [line for line in lines[:start] if re.match(r"Cw_(dat|ckr|ckrb)\s", line)]
    if len(wires) != 3:
        raise SkewError(f"{len(wires)} wires of dat, ckr and ckrb found before the retiming section, expected 3")
    return "\n".join([".subckt rx_clock_loads dat ckr ckrb rst_rx vdd_rx vss", *wires,
                      *lines[start:end], ".ends rx_clock_loads"])


def deck(corner, code, lane_text):
    bits = [(code >> bit) & 1 for bit in range(5, -1, -1)]
    sources = [f"vc{5 - index} c{5 - index} 0 {{vdd*{bit}}}" for index, bit in enumerate(bits)]
    return "\n".join([
        "receive clock phases at the lane's loads",
        corners.header(corner),
        ngspice.cells_netlist(),
        f".include {STDCELLS}",
        clock_loads(lane_text),
        "vdd vdd 0 {vdd}",
        "",
        "* CLOCK",
        "vck cksrc 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)",
        "rck cksrc ckin 200",
        "xbck clk ckin vdd 0 sg13g2_buf_2",
        "Cw_clk clk 0 5f",
        "",
        "* DATA, ONE TOGGLE A CLOCK PERIOD",
        "vdat datsrc 0 pulse(0 {vdd} 0.45n 40p 40p 960p 2n)",
        "rdat datsrc datin 200",
        "xbdat data datin vdd 0 sg13g2_buf_2",
        "",
        "* CODE AND RESET",
        *sources,
        f"vrst rst 0 pwl(0 {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 40e-12:.4e} 0)",
        "",
        "* DELAY CELL AND LOADS",
        "xdelay clk c5 c4 c3 c2 c1 c0 ckr ckrb vdd 0 rx_delay",
        "xload data ckr ckrb rst vdd 0 rx_clock_loads",
        "",
        "* Source stepping straight away, as in the delay bench: Newton from zero swings the",
        "* long inverter chain between the rails.",
        ".option noopiter gminsteps=0",
        ".control",
        f"tran 1p {STOP:.4e} 0 {MAX_STEP:.4e}",
        "wrdata skew.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ])


# SKEW

def phase_skew(time, ckr, ckrb, supply, start):
    """Each ckrb edge less the ckr edge that it complements, after start, in seconds.

    A rising ckrb edge is paired with the falling ckr edge nearest to it and the
    other way round. Every ckr edge after start must have its own partner within a
    quarter period, so a lost or doubled edge fails."""
    supply = np.asarray(supply, dtype=float)
    if supply.size == 0 or not np.all(np.isfinite(supply)):
        raise SkewError("supply: no samples or a non-finite one")
    level = float(np.mean(supply)) / 2
    if level <= 0 or np.ptp(supply) > 0.02 * level:
        raise SkewError("supply is not steady")
    times, directions = measure.crossings(time, ckr, level)
    times_b, directions_b = measure.crossings(time, ckrb, level)
    result = {}
    for name, direction in (("rise", -1), ("fall", 1)):
        edges = times[(directions == direction) & (times > start)]
        partners = times_b[directions_b == -direction]
        if edges.size < 2:
            raise SkewError(f"{edges.size} ckr edges after {start:.3g} s, too few")
        if partners.size == 0:
            raise SkewError(f"ckrb never {name}s")
        nearest = np.abs(partners[None, :] - edges[:, None]).argmin(axis=1)
        skew = partners[nearest] - edges
        if np.any(np.abs(skew) > PERIOD / 4) or np.unique(nearest).size != nearest.size:
            raise SkewError(f"a ckr edge has no ckrb {name} of its own within a quarter period")
        result[name] = skew
    return result


def figures(skew):
    """Mean skew of each ckrb edge and the largest in magnitude, with its sign, in ps."""
    worst = max((value for values in skew.values() for value in values), key=abs)
    return {"skew_rise_ps": 1e12 * float(np.mean(skew["rise"])),
            "skew_fall_ps": 1e12 * float(np.mean(skew["fall"])),
            "skew_worst_ps": 1e12 * float(worst)}


def read_run(folder):
    waves = measure.read_wrdata(Path(folder) / "skew.txt", VECTORS)
    time = waves["v(ckr)"][0]
    return figures(phase_skew(time, waves["v(ckr)"][1], waves["v(ckrb)"][1], waves["v(vdd)"][1], SETTLE))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--code", type=int, default=20)
    parser.add_argument("--lane", default=str(LANE), help="a lane netlist other than the worktree's")
    parser.add_argument("--name", default="present")
    args = parser.parse_args(argv)
    lane_text = Path(args.lane).read_text()
    for corner in args.corner or CORNERS:
        folder = ROOT / "build/sim/design/clock_balance" / args.name / f"{corner}_code{args.code}"
        ngspice.run(deck(corner, args.code, lane_text), folder, "skew")
        found = read_run(folder)
        print(corner, f"code={args.code}", " ".join(f"{key}={value:.2f}" for key, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
