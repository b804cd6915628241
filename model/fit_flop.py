import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from akesil import measure, ngspice, window  # noqa: E402
from model.fitting import STDCELLS, CharacterisationError, digital_edges, logic_pwl  # noqa: E402

WINDOW_OFFSETS = (-44e-12, 44e-12)
WINDOW_STEP = 4e-12
WINDOW_PERIOD = 1e-9
WINDOW_FIRST_EDGE = 1e-9


def window_plan():
    """Clock edges and the (time, direction, offset) of each data toggle of the window bench.

    Each toggle lands on its own clock edge, rising and falling in turn, and each direction
    steps through the offsets."""
    offsets = np.arange(WINDOW_OFFSETS[0], WINDOW_OFFSETS[1] + 0.5 * WINDOW_STEP, WINDOW_STEP)
    toggles = []
    edge = WINDOW_FIRST_EDGE
    for offset in offsets:
        for rising in (True, False):
            edge += WINDOW_PERIOD
            toggles.append((edge + offset, rising, float(offset)))
    return toggles, edge + 2 * WINDOW_PERIOD


def window_deck(header, cells):
    """rx_flop clocked at 1 GHz, its data toggling at swept offsets from the clock edges,
    loaded by one deserialiser stage as in the lane."""
    toggles, stop = window_plan()
    edges = [(time, 1 if rising else -1) for time, rising, _ in toggles]
    return "\n".join([
        "model characterisation, retiming flop window",
        header, cells, f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        f"Vck cksrc 0 pulse(0 {{vdd}} {WINDOW_FIRST_EDGE - 20e-12:.4e} 40p 40p 460p {WINDOW_PERIOD:.4e})",
        "Rck cksrc ckin 200",
        "Xbck ck ckin vdd 0 sg13g2_buf_4",
        "Cw_ck ck 0 5f",
        f"Vd dsrc 0 PWL({logic_pwl(edges)})",
        "Rd dsrc din 200",
        "Xbd d din vdd 0 sg13g2_buf_2",
        "Cw_d d 0 5f",
        "Xdut d ck q qb vdd 0 rx_flop",
        "Xnext q ck sq vdd 0 rx_dff",
        "Cw_q q 0 3f",
        "Cw_qb qb 0 1f",
        "* A 10 ps step ceiling leaves the edges to the truncation error control. Against a",
        "* 2 ps ceiling the window moved by under 0.6 ps at tt, a seventh of the 4 ps sweep",
        "* step, and the run costs a fifth.",
        f".tran 2p {stop:.4e} 0 10p",
        ".control", "run",
        "wrdata window.txt v(ck) v(d) v(q)",
        ".endc", ".end",
    ])


def fit_window(folder, vdd):
    """Setup, hold, window centre and clock-to-q of the flop, in ps, by akesil.window's rules."""
    waves = measure.read_wrdata(Path(folder) / "window.txt", ["v(ck)", "v(d)", "v(q)"])
    time = waves["v(ck)"][0]
    clock = [moment for moment, direction in digital_edges(time, waves["v(ck)"][1], vdd) if direction > 0]
    data = digital_edges(time, waves["v(d)"][1], vdd)
    toggles, _ = window_plan()
    if len(data) != len(toggles):
        raise CharacterisationError(f"{len(data)} data edges, the bench sends {len(toggles)}")
    rising, offset, skew, level, delays = [], [], [], [], []
    for (moment, direction), (planned, up, nominal) in zip(data, toggles):
        edge = min(clock, key=lambda clock_edge: abs(clock_edge - planned + nominal))
        rising.append(up)
        offset.append(nominal)
        skew.append(moment - edge)
        level.append(float(np.interp(edge + 0.5e-9, time, waves["v(q)"][1])) / vdd)
        later = [q_time for q_time, _ in digital_edges(time, waves["v(q)"][1], vdd) if edge < q_time < edge + 0.5e-9]
        if later:
            delays.append(later[0] - edge)
    found = window.window(np.array(rising), np.array(offset), np.array(skew), np.array(level))
    if not delays:
        raise CharacterisationError("q never followed a clock edge in the window bench")
    found["clk_q_ps"] = 1e12 * float(np.median(delays))
    return found


def run(header, cells, folder, vdd):
    """The window bench and the flop's sampling window."""
    ngspice.run(window_deck(header, cells), Path(folder) / "window", "window")
    flop = fit_window(Path(folder) / "window", vdd)
    return {"centre_ps": flop["window_centre_ps"], "window_ps": flop["setup_ps"] + flop["hold_ps"],
            "setup_ps": flop["setup_ps"], "hold_ps": flop["hold_ps"], "clk_q_ps": flop["clk_q_ps"]}
