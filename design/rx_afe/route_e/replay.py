import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, measure, ngspice, offset, sense
from design.rx_afe import ideal_window
from design.rx_afe.route_d import lobes

ROOT = ngspice.ROOT
TAPS = ["v(xafe.ca)", "v(xafe.cb)", "v(xafe.cc)", "v(xafe.cd)"]
PROBES = ["v(out)", "v(detp)", "v(detn)", "v(setb)", "v(resetb)", "v(blkp)", "v(blkn)", "v(p3n)", "v(p3m)",
          "v(xp)", "i(vsup)"]
FIRST_NODE = "* DETECTOR BIAS"
RAMP = 0.3e-9              # supply ramp, well before the first bit


# TAPS

def recorded_taps(folder):
    """Time and the four tap voltages of a route A run of ideal_window."""
    waves = measure.read_wrdata(Path(folder) / "waves.txt", ideal_window.PROBES)
    time = waves[ideal_window.PROBES[0]][0]
    return time, [waves[name][1] for name in TAPS]


def scaled(time, taps, scale, rest_end=sense.START):
    """Taps with each pair's difference scaled about its rest, the rest offset kept.

    The rest is the median difference before rest_end; each side takes half the change."""
    time = np.asarray(time, float)
    if scale <= 0:
        raise ValueError("scale must be positive")
    rest = (time < rest_end) & (time > rest_end / 2)
    if not rest.any():
        raise ValueError("no sample before the first bit")
    out = []
    for high, low in ((taps[0], taps[1]), (taps[2], taps[3])):
        difference = high - low
        change = (scale - 1) * (difference - np.median(difference[rest])) / 2
        out += [high + change, low - change]
    return out


# MARGINS

def excursions_above(time, value, level=0.0):
    """Peak over level and duration of each excursion above level, in that order.

    An excursion still running at either end of the record is left out."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and match the values")
    if not np.all(np.isfinite(value)):
        raise ValueError("non-finite values")
    found = []
    for start, end in lobes.pulses(time, value, level):
        if start <= time[0] or end >= time[-1]:
            continue
        inside = (time >= start) & (time <= end)
        peak = value[inside].max() if inside.any() else level
        found.append((float(peak - level), float(end - start)))
    return found


def tap_margins(time, taps, start=sense.START):
    """Rest, and the median peak over the balance and time over it, of each detector's taps."""
    time = np.asarray(time, float)
    late = time > start
    figures = {}
    for name, high, low in (("positive", taps[0], taps[1]), ("negative", taps[2], taps[3])):
        difference = np.asarray(high) - np.asarray(low)
        over = excursions_above(time[late], difference[late])
        if not over:
            raise ValueError(f"the {name} taps never pass their balance")
        figures[f"{name}_rest_mv"] = 1e3 * float(np.median(difference[(time < start) & (time > start / 2)]))
        figures[f"{name}_over_mv"] = 1e3 * float(np.median([peak for peak, _ in over]))
        figures[f"{name}_over_ps"] = 1e12 * float(np.median([width for _, width in over]))
    return figures


# DECK

def decision(cell_text):
    """The candidate's nets behind the taps as a subcircuit of their own."""
    if FIRST_NODE not in cell_text or ".ends rx_afe" not in cell_text:
        raise ValueError("the candidate has no decision section")
    body = cell_text[cell_text.index(FIRST_NODE):cell_text.index(".ends rx_afe")]
    return "\n".join([".subckt decision ca cb cc cd hyst_en out outb vdd vss", body, ".ends decision"])


def pwl(name, node, time, value):
    points = " ".join(f"{t:.5e} {v:.6f}" for t, v in zip(time, value))
    return f"V{name} {node} 0 pwl({points})"


def replay_deck(title, header, subckt, time, taps, stop, saved, hyst=1, includes=()):
    """A decision subcircuit driven by the four taps as PWL sources, its output loaded."""
    return "\n".join([
        title, header, *includes,
        subckt,
        "* The supply ramps up from zero, so the operating point is the unpowered circuit.",
        f"Vsup vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})",
        lane.static_source("hyst", "hyst_en", hyst),
        *[pwl(f"tap{index}", f"t{index}", time, value) for index, value in enumerate(taps)],
        "Xdec t0 t1 t2 t3 hyst_en out outb vdd 0 decision",
        "Cw_out out 0 5f", "Cw_outb outb 0 2f",
        ".option rshunt=1e12",
        f".tran {lane.STEP:.1e} {stop:.4e} 0 {sense.MAX_STEP:.1e}",
        ".control", "run",
        "wrdata waves.txt " + " ".join(saved),
        ".endc", ".end"])


def deck(header, cell_text, time, taps, stop, hyst=1):
    saved = [p.replace("v(", "v(xdec.") if p not in ("v(out)", "i(vsup)") else p for p in PROBES]
    return replay_deck("route E decision on replayed taps", header, decision(cell_text), time, taps, stop, saved, hyst)


# RUNS

def run(corner, cell, taps_folder, scale, folder):
    header = corners.header(corner)
    time, taps = recorded_taps(taps_folder)
    taps = scaled(time, taps, scale)
    ngspice.run(deck(header, Path(cell).read_text(), time, taps, time[-1]), folder, "replay")
    return evaluate(folder, offset.corner_vdd(header))


def evaluate(folder, vdd):
    """Bit errors, detections and decision-node figures of a replay run's waves."""
    names = [p.replace("v(", "v(xdec.") if p not in ("v(out)", "i(vsup)") else p for p in PROBES]
    waves = measure.read_wrdata(Path(folder) / "waves.txt", names)
    grid = waves[names[0]][0]
    value = {short: waves[name][1] for short, name in zip(PROBES, names)}
    bits = sense.stream()
    most = int(sense.TAIL / sense.UI) - 1
    result = sense.compare_bits(bits, len(lane.PREAMBLE), grid, value["v(out)"], vdd, sense.START, most)
    half = vdd / 2
    pulses = {name: lobes.pulses(grid, value[f"v({name})"], half, high=name in ("detp", "detn"))
              for name in ("detp", "detn", "setb", "resetb")}
    widths = [end - start for start, end in pulses["setb"] + pulses["resetb"]]
    late = grid > sense.START
    last = value["v(p3n)"] - value["v(p3m)"]
    over = excursions_above(grid[late], last[late])
    capture = value["v(xp)"]
    return {"errors": result["errors"], "bits": result["bits"],
            "detp": len(pulses["detp"]), "detn": len(pulses["detn"]),
            "sets": len(pulses["setb"]), "resets": len(pulses["resetb"]),
            "accepted_width_ps": 1e12 * float(np.median(widths)) if widths else float("nan"),
            "last_pair_median_mv": 1e3 * float(np.median(last[late])),
            "last_pair_over_mv": 1e3 * float(np.median([peak for peak, _ in over])) if over else 0.0,
            "last_pair_over_ps": 1e12 * float(np.median([width for _, width in over])) if over else 0.0,
            "capture_median_v": float(np.median(capture[late])),
            "capture_low_v": float(capture[late].min()),
            "supply_ma": sense.mean_current_ma(grid, -value["i(vsup)"], sense.START, grid[-1])}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=str(Path(__file__).with_name("rx_afe.spice")))
    parser.add_argument("--taps", required=True, help="folder of a route A ideal_window run")
    parser.add_argument("--scale", type=float, default=1.0, help="scale of the taps' differences about their rest")
    parser.add_argument("--reuse", action="store_true", help="evaluate the folder's waves again, no new run")
    parser.add_argument("--taps-only", action="store_true", help="margins of the recorded taps alone, no run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.taps_only:
        figures = tap_margins(*recorded_taps(args.taps))
    elif args.reuse:
        figures = evaluate(args.out, offset.corner_vdd(corners.header(args.corner)))
    else:
        figures = run(args.corner, args.cell, args.taps, args.scale, args.out)
    print(" ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                   for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
