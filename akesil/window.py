"""Sampling window of a flop from the data-edge sweeps of the flop_window bench."""
import os
import sys
from pathlib import Path

import numpy as np

from akesil import measure

COARSE = "sweep_coarse.txt"
FINE = "sweep_fine.txt"
CLOCK_TO_Q = "clock_to_q.txt"
SWEEP_VECTORS = ["rising", "offset", "skew", "level"]
CLOCK_VECTORS = ["clock", "q"]

# Classification, as fractions of the supply away from the new value
NEW_VALUE = 0.2
OLD_VALUE = 0.8

# Offsets are written with 13 digits, so a plan mismatch of more than this is real
OFFSET_TOLERANCE = 1e-18


class WindowError(ValueError):
    pass


# SWEEPS

def sweep_offsets(start_falling, start_rising, step, cycles):
    """Direction and nominal offset of each toggle of a sweep.

    Toggle m rises for even m, at start_rising + m * step from its clock edge,
    and falls for odd m, at start_falling + (m - 1) * step."""
    toggle = np.arange(int(cycles))
    rising = toggle % 2 == 0
    offset = np.where(rising, start_rising + toggle * step, start_falling + (toggle - 1) * step)
    return rising, offset


def _check_plan(name, rising, offset, start_falling, start_rising, step):
    expected_rising, expected_offset = sweep_offsets(start_falling, start_rising, step, rising.size)
    if not np.array_equal(rising, expected_rising):
        raise WindowError(f"{name}: toggles do not alternate rising and falling from a rising one")
    worst = float(np.max(np.abs(offset - expected_offset)))
    if worst > OFFSET_TOLERANCE:
        raise WindowError(f"{name}: offsets are {worst:.3g} s away from a sweep from "
                          f"{start_rising:.6g} s (rising) and {start_falling:.6g} s (falling) "
                          f"in steps of {step:.6g} s")


def classify(level, rising):
    """1 for the new value, -1 for the old one, 0 for a level between them."""
    level = np.asarray(level, dtype=float)
    distance = np.abs(level - np.asarray(rising, dtype=float))
    return (distance < NEW_VALUE).astype(int) - (distance > OLD_VALUE).astype(int)


def edges(offset, outcome):
    """Indices of the setup and hold edges of one direction's toggles.

    The setup edge is the last toggle with the new value before the first one
    without it, and the hold edge the first with the old value after the last
    one without it, so an unresolved or reversed outcome widens the window. On
    equal offsets the earlier toggle counts."""
    offset = np.asarray(offset, dtype=float)
    outcome = np.asarray(outcome)
    not_new = outcome != 1
    not_old = outcome != -1
    if not not_new.any():
        raise WindowError("every toggle took the new value, so the sweep never reached the window")
    if not not_old.any():
        raise WindowError("every toggle kept the old value, so the sweep never reached the window")
    first_miss = offset[not_new].min()
    last_miss = offset[not_old].max()

    before = np.flatnonzero((outcome == 1) & (offset < first_miss))
    after = np.flatnonzero((outcome == -1) & (offset > last_miss))
    if before.size == 0:
        raise WindowError("no toggle took the new value before the window, so the sweep starts too late")
    if after.size == 0:
        raise WindowError("no toggle kept the old value after the window, so the sweep ends too early")
    setup = before[np.argmax(offset[before])]
    hold = after[np.argmin(offset[after])]
    return int(setup), int(hold)


def _direction_edges(rising, offset, level, direction):
    chosen = np.flatnonzero(rising == direction)
    if chosen.size == 0:
        raise WindowError(f"no {'rising' if direction else 'falling'} toggle")
    try:
        setup, hold = edges(offset[chosen], classify(level[chosen], direction))
    except WindowError as error:
        raise WindowError(f"{'rising' if direction else 'falling'} data: {error}") from None
    return chosen[setup], chosen[hold]


def fine_plan(rising, offset, level, cycles):
    """Start offsets (falling, rising) and step of the fine sweep after a coarse one.

    Each direction starts at its setup edge, and the sweep spans the wider
    setup-to-hold distance of the two, so each direction gets its cycles / 2
    toggles across it."""
    rising, offset, level = (np.asarray(array) for array in (rising, offset, level))
    starts = []
    span = 0.0
    for direction in (False, True):
        setup, hold = _direction_edges(rising, offset, level, direction)
        starts.append(float(offset[setup]))
        span = max(span, float(offset[hold] - offset[setup]))
    return starts[0], starts[1], span / (cycles - 2)


# FIGURES

def window(rising, offset, skew, level):
    """Worst setup and hold, in ps, and the window centre against the clock edge.

    skew is the data crossing less the clock crossing. Setup is the larger of
    the two directions' -skew at their setup edges, hold the larger skew at the
    hold edges, so the window runs from -setup to +hold."""
    rising, offset, skew, level = (np.asarray(array) for array in (rising, offset, skew, level))
    setup_ps = []
    hold_ps = []
    for direction in (False, True):
        setup, hold = _direction_edges(rising, offset, level, direction)
        setup_ps.append(-1e12 * float(skew[setup]))
        hold_ps.append(1e12 * float(skew[hold]))
    setup = max(setup_ps)
    hold = max(hold_ps)
    return {"setup_ps": setup, "hold_ps": hold, "window_centre_ps": (hold - setup) / 2}


def clock_to_q_ps(clock, q):
    """Slowest clock-to-q delay, in ps, from clock and q crossing times."""
    clock = np.atleast_1d(np.asarray(clock, dtype=float))
    q = np.atleast_1d(np.asarray(q, dtype=float))
    if clock.size == 0 or clock.shape != q.shape:
        raise WindowError("clock and q crossings must be given in pairs")
    delay = q - clock
    if not np.all(delay > 0):
        raise WindowError(f"q crosses before its clock edge ({delay.min():.3g} s), so a crossing was not found")
    return 1e12 * float(delay.max())


# RUN FOLDER

def read_sweep(path):
    """Direction, offset, skew and level of each toggle of one sweep file."""
    vectors = measure.read_wrdata(path, SWEEP_VECTORS)
    toggle = vectors["rising"][0]
    if not np.array_equal(toggle, np.arange(toggle.size)):
        raise WindowError(f"{path}: toggles are not numbered 0, 1, 2, ...")
    rising = vectors["rising"][1]
    if not np.all((rising == 0) | (rising == 1)):
        raise WindowError(f"{path}: direction must be 0 or 1")
    skew = vectors["skew"][1]
    for direction in (0, 1):
        if np.any(np.diff(skew[rising == direction]) <= 0):
            raise WindowError(f"{path}: skew does not grow from toggle to toggle, so a crossing was missed")
    level = vectors["level"][1]
    if np.any(level < -0.5) or np.any(level > 1.5):
        raise WindowError(f"{path}: q level {level.min():.3g} to {level.max():.3g} of the supply "
                          "is not a logic level")
    return rising.astype(bool), vectors["offset"][1], skew, level


def measure_folder(folder):
    """Figures of one run of the flop_window deck from the files it wrote."""
    folder = Path(folder)
    coarse = read_sweep(folder / COARSE)
    rising, offset = coarse[0], coarse[1]
    cycles = rising.size
    if cycles < 6:
        raise WindowError(f"{folder / COARSE}: {cycles} toggles, too few for a sweep")
    step = (offset[2] - offset[0]) / 2
    if not step > 0:
        raise WindowError(f"{folder / COARSE}: offsets do not increase")
    _check_plan(folder / COARSE, rising, offset, offset[1], offset[0], step)
    plan = fine_plan(rising, offset, coarse[3], cycles)

    fine = read_sweep(folder / FINE)
    if fine[0].size != cycles:
        raise WindowError(f"{folder / FINE}: {fine[0].size} toggles, the coarse sweep has {cycles}")
    _check_plan(folder / FINE, fine[0], fine[1], *plan)

    both = [np.concatenate([first, second]) for first, second in zip(coarse, fine)]
    figures = window(*both)

    crossings = measure.read_wrdata(folder / CLOCK_TO_Q, CLOCK_VECTORS)
    figures["clk_q_ps"] = clock_to_q_ps(crossings["clock"][1], crossings["q"][1])
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m akesil.window [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flop window: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure_folder(folder)
    except (OSError, ValueError) as error:
        print(f"flop window: {error}", file=sys.stderr)
        return 1
    for name in ("setup_ps", "hold_ps", "window_centre_ps", "clk_q_ps"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
