import math
from pathlib import Path

import numpy as np
from scipy import signal

import pytest

from akesil import corners, ngspice

ROOT = ngspice.ROOT
BENCH = (ROOT / "benches" / "txdrv.sp").read_text()
MEASURE = BENCH[BENCH.index(".tran"):]
EDGES = [(1.0, 1), (3.0, -1), (5.0, 1), (6.0, -1), (7.0, 1), (7.5, -1), (8.0, 1)]
VDD = 1.2
L, C = 3.4e-9, 2e-12
LAG = 0.3e-9


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def bridge_points(targets, ramps):
    """Differential bridge voltage: -VDD, then each edge ramps to its target."""
    points = [(0.0, -VDD)]
    level = -VDD
    for (time, _), target, ramp in zip(EDGES, targets, ramps):
        start = time * 1e-9 + LAG
        points += [(start, level), (start + ramp, target)]
        level = target
    return points


def lobe_points(leads, trails, last=16e-9):
    """Receive voltage: a triangle lead of the edge's sign, then a trail of the other sign."""
    points = [(0.0, 0.0)]
    for (time, sign), lead, trail in zip(EDGES, leads, trails):
        start = time * 1e-9 + LAG
        points += [(start, 0.0), (start + 40e-12, sign * lead), (start + 80e-12, 0.0),
                   (start + 120e-12, -sign * trail), (start + 200e-12, 0.0)]
    points.append((last, 0.0))
    return points


def deck(case):
    bridge = bridge_points(case["targets"], case["ramps"])
    # split the differential step between the legs so that each leg stays within 0..VDD
    sidep = [(t, (v + VDD) / 2) for t, v in bridge]
    siden = [(t, (VDD - v) / 2) for t, v in bridge]
    lines = [
        "txdrv measurement check on synthetic signals",
        corners.header("tt"),
        ".subckt tx_driver d en coilp coiln vdd vss",
        f"Vp sidep vss {pwl(sidep)}",
        f"Vn siden vss {pwl(siden)}",
        # the series capacitance split between the coil ends, as in the driver
        f"Cs sidep mid {2 * C}",
        f"Rp mid coilp {case['resistance'] / 2}",
        f"Rn coiln midn {case['resistance'] / 2}",
        f"Cn midn loopn {2 * C}",
        "Vloop loopn siden 0",
        "Rhold coiln vss 1meg",
        # a lossless bridge: the supply gives the power that the bridge puts into the loop
        "Bsupply vdd vss i='i(Vloop)*(v(sidep)-v(siden))/vdd'",
        f"Iload vdd vss pwl(0 {case['load']} 10.9n {case['load']} 11n 100u)",
        ".ends tx_driver",
        "Vdrv vdrv 0 {vdd}",
        "Vd d 0 0",
        "Ven en 0 {vdd}",
        "Xdrv d en coilp coiln vdrv 0 tx_driver",
    ]
    if case.get("flip_sense"):
        lines.append("Vsense tp coilp 0")
    elif not case.get("drop_sense"):
        lines.append("Vsense coilp tp 0")
    lines += [
        f"Lcoil tp coiln {L}",
        f"Vrx rp rn {pwl(lobe_points(case['leads'], case['trails']))}",
        "Rbias rn 0 1meg",
        f"Vopen orp orn {pwl(lobe_points(case['open'], [0.0] * 7))}",
        "Robias orn 0 1meg",
        f"Ioff 0 offx {pwl(case['off'])}",
        "Voffsense offx 0 0",
        MEASURE,
    ]
    return "\n".join(lines)


def expected(case):
    """Figures of the case, computed without ngspice."""
    step = 0.05e-12
    # start 10 ns early so that the loop has settled at -VDD, as in ngspice's operating point
    early = 10e-9
    t = np.arange(0, 16e-9 + early, step) - early
    points = bridge_points(case["targets"], case["ramps"])
    v = np.interp(t, [p[0] for p in points], [p[1] for p in points])
    loop = signal.lti([C, 0], [L * C, case["resistance"] * C, 1])
    _, i, _ = signal.lsim(loop, v, t + early)

    def pick(time, sign):
        window = (t >= time * 1e-9 + 0.2e-9) & (t <= time * 1e-9 + 0.7e-9)
        return sign * (i[window].max() if sign > 0 else i[window].min())

    peaks = [pick(time, sign) for time, sign in EDGES]

    def zeta(start, stop, sign):
        window = (t >= start * 1e-9) & (t <= stop * 1e-9)
        tw, iw = t[window], i[window]
        crossing = tw[np.argmax(sign * v[window] > 0)]
        charge = np.trapezoid(iw, tw)
        mean = np.trapezoid(iw * tw, tw) / charge
        spread = np.trapezoid(iw * tw * tw, tw) / charge - mean ** 2
        return 1 / math.sqrt(2 * (1 - spread / (mean - crossing) ** 2))

    # bridge loss while the legs ramp counts as loop resistance, as in the transistor bridge
    first = (t >= 1.0e-9) & (t <= 3.1e-9)
    sidep, siden = (v[first] + VDD) / 2, (VDD - v[first]) / 2
    extra = np.trapezoid((VDD - sidep + siden) * i[first], t[first]) / np.trapezoid(i[first] ** 2, t[first])
    ramps = case["ramps"]
    drive = (t >= 0.5e-9) & (t <= 5.1e-9)
    supplied = np.trapezoid(i[drive] * v[drive], t[drive]) / VDD
    up = (t >= 1.0e-9) & (t <= 3.1e-9)
    down = (t >= 3.0e-9) & (t <= 5.1e-9)
    loop = 1e12 * VDD * (np.trapezoid(i[up], t[up]) - np.trapezoid(i[down], t[down])) / 2
    energy = 1e12 * VDD * (case["load"] * 4.6e-9 + supplied) / 2
    return {
        "coil_peak_ma": 1e3 * min(peaks),
        "loop_ohm": case["resistance"] + extra,
        "damping_ratio": min(zeta(1.0, 3.1, 1), zeta(3.0, 5.1, -1)),
        "rx_pulse_mv": 1e3 * min(case["leads"]),
        "rx_trail_mv": 1e3 * max(case["trails"]),
        "open_pulse_mv": 1e3 * min(case["open"][:3]),
        "edge_ps": 1e12 * 0.8 * max(ramps[0], ramps[1]),
        "energy_pj": energy,
        "loop_pj": loop,
        "overhead_pj": energy - loop,
        "static_ua": 100.0,
        "off_peak_ma": 1e3 * max(abs(value) for _, value in case["off"]),
    }


TOLERANCE = {"coil_peak_ma": 0.01, "loop_ohm": 0.01, "damping_ratio": 0.01, "rx_pulse_mv": 0.005,
             "rx_trail_mv": 0.005, "open_pulse_mv": 0.005, "edge_ps": 0.02, "energy_pj": 0.01,
             "loop_pj": 0.01, "overhead_pj": 0.01, "static_ua": 0.01, "off_peak_ma": 0.005}

CASE_A = {
    "name": "a",
    "resistance": 90.0,
    "load": 200e-6,
    # smallest step on edge 4 (falling); rising edge 1 slower than falling edge 2
    "targets": [VDD, -VDD, VDD, -0.8 * VDD, VDD, -VDD, VDD],
    "ramps": [40e-12, 100e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12],
    "leads": [0.050, 0.052, 0.051, 0.047, 0.053, 0.055, 0.054],
    "trails": [0.020, 0.022, 0.026, 0.018, 0.019, 0.021, 0.017],
    # edge 4 of the open coil is small but outside the isolated edges, so it must be ignored
    "open": [0.070, 0.062, 0.066, 0.030, 0.080, 0.080, 0.080],
    "off": [(0, 0), (2e-9, 0), (2.1e-9, 0.3e-3), (3e-9, 0.3e-3), (3.1e-9, 0), (9e-9, 0),
            (9.1e-9, -0.5e-3), (10e-9, -0.5e-3), (10.1e-9, 0)],
}
CASE_B = {
    "name": "b",
    "resistance": 60.0,
    "load": 300e-6,
    # smallest step on edge 7 (rising); falling edge 2 slower than rising edge 1
    "targets": [VDD, -VDD, VDD, -VDD, VDD, -VDD, 0.7 * VDD],
    "ramps": [100e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12, 40e-12],
    "leads": [0.046, 0.052, 0.051, 0.049, 0.053, 0.055, 0.054],
    "trails": [0.027, 0.022, 0.016, 0.018, 0.019, 0.021, 0.017],
    "open": [0.070, 0.075, 0.058, 0.030, 0.080, 0.080, 0.080],
    "off": [(0, 0), (2e-9, 0), (2.1e-9, -0.3e-3), (3e-9, -0.3e-3), (3.1e-9, 0), (9e-9, 0),
            (9.1e-9, 0.5e-3), (10e-9, 0.5e-3), (10.1e-9, 0)],
}


def run(case, folder):
    return ngspice.figures(ngspice.run(deck(case), folder))


@pytest.mark.parametrize("case", [CASE_A, CASE_B], ids=["worst_late", "worst_early"])
def test_figures_match_known_answers(case, tmp_path):
    found = run(case, tmp_path)
    for name, want in expected(case).items():
        assert name in found, name
        assert abs(found[name] - want) <= TOLERANCE[name] * abs(want), (name, found[name], want)


def test_flipped_coil_current_is_caught(tmp_path):
    found = run(dict(CASE_A, flip_sense=True), tmp_path)
    assert found["coil_peak_ma"] < 0.5 * expected(CASE_A)["coil_peak_ma"]


def test_missing_sense_source_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(dict(CASE_A, drop_sense=True), tmp_path)


def test_missing_pulse_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(dict(CASE_A, targets=[-VDD] * 7), tmp_path)


def test_missing_channel_fails(tmp_path):
    missing = BENCH.replace("$ROOT/channel/coils.spice", str(ROOT / "channel" / "nokit_coils.spice"))
    title, _, body = missing.partition("\n")
    header, cells = ngspice.context("tt")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("\n".join([title, header, cells, body]), tmp_path)
