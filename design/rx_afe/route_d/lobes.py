import argparse
import sys

import numpy as np

from akesil import corners, measure, offset
from design.rx_afe import afe_runs
from design.rx_afe.route_c import probe

NODES = ["detp", "detn", "setb", "resetb", "blkp", "blkn", "q"]
WINDOWS = ((afe_runs.FIRST_EDGE, afe_runs.SECOND_EDGE), (afe_runs.SECOND_EDGE, afe_runs.LOBE_STOP))


# MEASUREMENTS

def pulses(time, value, level, high=True):
    """Intervals (start, end) in which value stays above level, or below it with high=False.

    A pulse still running at the end of the record ends at the last sample."""
    edges, directions = measure.crossings(time, value, level)
    time, value = np.asarray(time, float), np.asarray(value, float)
    starting = 1 if high else -1
    inside = (value[0] > level) if high else (value[0] < level)
    found, start = [], time[0] if inside else None
    for edge, direction in zip(edges, directions):
        if direction == starting and start is None:
            start = edge
        elif direction == -starting and start is not None:
            found.append((float(start), float(edge)))
            start = None
    if start is not None:
        found.append((float(start), float(time[-1])))
    return found


def count_in(intervals, window):
    """How many intervals start inside window = (begin, end)."""
    begin, end = window
    if end <= begin:
        raise ValueError("empty window")
    return sum(1 for start, _ in intervals if begin <= start < end)


def lobe_figures(time, columns, vdd, windows=WINDOWS):
    """Per lobe window: raw detections of each sign, accepted sets and resets, and the latch
    state at the window's end; then the blanking after each accepted detection."""
    half = vdd / 2
    detp = pulses(time, columns["detp"], half)
    detn = pulses(time, columns["detn"], half)
    sets = pulses(time, columns["setb"], half, high=False)
    resets = pulses(time, columns["resetb"], half, high=False)
    figures = {}
    for index, window in enumerate(windows, 1):
        figures[f"lobe{index}"] = {
            "detp": count_in(detp, window), "detn": count_in(detn, window),
            "set": count_in(sets, window), "reset": count_in(resets, window),
            "q": int(np.interp(window[1] - 1e-12, time, columns["q"]) > half)}
    for name, accepted, blanked in (("blank_after_set_ps", sets, columns["blkn"]),
                                    ("blank_after_reset_ps", resets, columns["blkp"])):
        if not accepted:
            figures[name] = float("nan")
            continue
        end = accepted[0][1]
        releases = [edge for edge, direction in zip(*measure.crossings(time, blanked, half))
                    if direction < 0 and edge > end]
        figures[name] = 1e12 * (releases[0] - end) if releases else float("nan")
    return figures


# RUNS

def run(corner, cell, scale, folder):
    time, columns = probe.run(corner, cell, scale, NODES, folder)
    figures = lobe_figures(time, columns, offset.corner_vdd(corners.header(corner)))
    figures["lobe_mv"] = 1e3 * float(columns["vin"].max())
    figures["supply_ma"] = 1e3 * float(np.median(columns["iafe"][time < probe.REST_END]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", required=True, help="rx_afe variant netlist")
    parser.add_argument("--scale", type=float, default=1.0, help="coupling scale of the lobe run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    figures = run(args.corner, args.cell, args.scale, args.out)
    line = [f"{args.corner} x{args.scale:g} lobe {figures['lobe_mv']:.1f} mV, {figures['supply_ma']:.2f} mA"]
    for index in (1, 2):
        lobe = figures[f"lobe{index}"]
        line.append(f"lobe{index}: detp {lobe['detp']} detn {lobe['detn']} set {lobe['set']} "
                    f"reset {lobe['reset']} q {lobe['q']}")
    line.append(f"blank {figures['blank_after_set_ps']:.0f} / {figures['blank_after_reset_ps']:.0f} ps")
    print(" | ".join(line))
    return 0


if __name__ == "__main__":
    sys.exit(main())
