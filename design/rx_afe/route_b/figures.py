import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from akesil import corners, measure, ngspice, offset, sense

ROOT = Path(__file__).resolve().parents[3]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
RAMP_RATE = 1e6           # 1 mV a nanosecond at the input
RAMP_PEAK = 40e-3


def cells():
    params = os.environ.get("DESIGN_PARAMS", "")
    lines = [f".param {params}"] if params else []
    return "\n".join(lines + [route_cells(), ngspice.cells_netlist(["tx_driver"])])


def route_cells():
    """This route's rx_afe and rx_trim_dac, kept beside its runs."""
    here = Path(__file__).resolve().parent
    return "\n".join((here / f"{name}.spice").read_text() for name in ("rx_afe", "rx_trim_dac"))


TRIM_CODE = 0


def fixture(corner, hyst=1):
    bits = offset.code_bits(TRIM_CODE)
    return "\n".join([
        corners.header(corner), cells(),
        "Vsup vdd 0 {vdd}",
        f"Vhyst hyst 0 {'{vdd}' if hyst else 0}",
        *[f"Vc{bit} c{bit} 0 {'{vdd}' if level else 0}" for bit, level in zip(range(5, -1, -1), bits)],
        "Rcp inp src_p 1.5", "Rcn src_n inn 1.5",
        "Xafe inp inn itrimp itrimn hyst out outb vdd 0 rx_afe",
        "Xdac c5 c4 c3 c2 c1 c0 itrimp itrimn vdd 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f", "Cw_itrimn itrimn 0 2f", "Cw_out out 0 5f", "Cw_outb outb 0 2f",
        ".option rshunt=1e12",
    ])


# AC

def poles(freq, magnitude, low, high):
    """Gain and two real poles fitted to a magnitude response between low and high.

    Returns (gain, first, second) with the time constants in seconds, the slower first.
    The band starts above the level shifter's low-frequency shelf, so the fit sees the
    chain's own roll-off."""
    keep = (freq >= low) & (freq <= high)
    if keep.sum() < 5:
        raise ValueError("too few points to fit")
    omega, magnitude = 2 * np.pi * freq[keep], magnitude[keep]
    taus = np.geomspace(1e-12, 1e-9, 160)
    best = None
    for first in taus:
        seconds = taus[taus <= first]
        shape = 1 / np.sqrt((1 + (omega[None, :] * first) ** 2) * (1 + (omega[None, :] * seconds[:, None]) ** 2))
        gains = np.exp(np.mean(np.log(magnitude[None, :] / shape), axis=1))
        error = np.sum(np.log(gains[:, None] * shape / magnitude[None, :]) ** 2, axis=1)
        index = int(np.argmin(error))
        if best is None or error[index] < best[0]:
            best = (error[index], gains[index], first, seconds[index])
    return best[1], best[2], best[3]


def ac(corner, folder):
    deck = "\n".join(["rx_afe chain ac", fixture(corner), "Vin src_p src_n dc 0 ac 1",
                      ".control", "ac dec 50 1e7 1e11",
                      "wrdata ac.txt v(xafe.ca)-v(xafe.cb)", ".endc", ".end"])
    ngspice.run(deck, folder, "ac")
    rows = np.loadtxt(folder / "ac.txt")
    freq, response = rows[:, 0], rows[:, 1] + 1j * rows[:, 2]
    magnitude = np.abs(response)
    f3 = np.interp(-magnitude[0] / np.sqrt(2), -magnitude, freq)
    peak = magnitude.max()
    f_peak = freq[int(np.argmax(magnitude))]
    above = freq > f_peak
    f3 = np.interp(-peak / np.sqrt(2), -magnitude[above], freq[above])
    _, first, second = poles(freq, magnitude, f_peak, 20e9)
    return {"dc_gain": magnitude[0], "peak_gain": peak, "f3_ghz": f3 / 1e9, "pole_ps": first * 1e12,
            "second_pole_ps": second * 1e12}


# THRESHOLDS

def thresholds(corner, folder):
    """Input at which each detector first fires on a slow ramp up and down, hysteresis on."""
    up = RAMP_PEAK / RAMP_RATE
    stop = 4 * up
    deck = "\n".join(["rx_afe thresholds", fixture(corner),
                      f"Vin src_p src_n PWL(0 0 {up:.4e} {RAMP_PEAK} {3 * up:.4e} {-RAMP_PEAK} {stop:.4e} 0)",
                      f".tran 0.1n {stop:.4e} 0 0.5n",
                      ".control", "run", "wrdata ramp.txt v(src_p)-v(src_n) v(xafe.detp) v(xafe.detn) v(out)", ".endc", ".end"])
    ngspice.run(deck, folder, "ramp")
    rows = np.loadtxt(folder / "ramp.txt")
    time, vin, detp, detn, out = rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7]
    vdd = corners.find(corner)["vdd"]
    return {"th_pos_mv": 1e3 * threshold_at(time, vin, detp, vdd), "th_neg_mv": 1e3 * threshold_at(time, vin, detn, vdd)}


def threshold_at(time, vin, detection, vdd):
    """Input at the first rise of a detection; a detection that never rises raises."""
    edges, directions = measure.crossings(time, detection, vdd / 2)
    rising = edges[directions > 0]
    if rising.size == 0:
        raise ValueError("the detector never fired on the ramp")
    return float(np.interp(rising[0], time, vin))


# BLANKING

def blanking_after(time, detection, blanked, vdd):
    """Time from the end of each detection to the end of the blanking it started, in seconds.

    A detection with no end of blanking after it, before the next detection, raises."""
    det_edges, det_dirs = measure.crossings(time, detection, vdd / 2)
    ends = det_edges[det_dirs < 0]
    starts = det_edges[det_dirs > 0]
    if ends.size == 0:
        raise ValueError("no detection ended")
    blank_edges, blank_dirs = measure.crossings(time, blanked, vdd / 2)
    released = blank_edges[blank_dirs < 0]
    durations = []
    for end in ends:
        later = released[released > end]
        following = starts[starts > end]
        if later.size == 0 or (following.size and later[0] > following[0]):
            raise ValueError(f"blanking never ended after the detection ending at {end:.4e} s")
        durations.append(later[0] - end)
    return np.asarray(durations)


def blanking(corner, folder):
    """A wide input pulse of each sign forces a detection, and the other sign's blanking is timed."""
    level = 0.08
    points = ["0 0", "1n 0", f"1.05n {level}", f"1.35n {level}", "1.4n 0", "3n 0", f"3.05n {-level}", f"3.35n {-level}",
              "3.4n 0", "5n 0"]
    deck = "\n".join(["rx_afe blanking", fixture(corner), f"Vin src_p src_n PWL({' '.join(points)})",
                      ".tran 1p 5n 0 5p", ".control", "run",
                      "wrdata blank.txt v(xafe.detp) v(xafe.blkn) v(xafe.detn) v(xafe.blkp) v(out)", ".endc", ".end"])
    ngspice.run(deck, folder, "blank")
    rows = np.loadtxt(folder / "blank.txt")
    time = rows[:, 0]
    vdd = corners.find(corner)["vdd"]
    positive = blanking_after(time, rows[:, 1], rows[:, 3], vdd)
    negative = blanking_after(time, rows[:, 5], rows[:, 7], vdd)
    return {"blank_after_pos_ps": 1e12 * positive[0], "blank_after_neg_ps": 1e12 * negative[0]}


# PULSE

PULSE_PROBES = ["v(d)", "v(inp)", "v(inn)", "v(xafe.ca)", "v(xafe.cb)", "v(xafe.detp)", "v(xafe.detn)",
                "v(xafe.blkp)", "v(xafe.blkn)", "v(nrz)", "i(vafe)"]


def pulse(corner, folder, scale=1.0, bits=None):
    header = corners.header(corner)
    bits = bits or [1, 0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0]
    deck = sense.deck(header, cells(), scale, (0, 0), bits)
    deck = deck.replace(f"wrdata waves.txt {' '.join(sense.PROBES)}", f"wrdata waves.txt {' '.join(PULSE_PROBES)}")
    ngspice.run(deck, folder, "pulse")
    waves = measure.read_wrdata(folder / "waves.txt", PULSE_PROBES)
    time = waves["v(d)"][0]
    w = {k: v for k, (_, v) in waves.items()}
    vdd = corners.find(corner)["vdd"]
    vin = w["v(inp)"] - w["v(inn)"]
    cdiff = w["v(xafe.ca)"] - w["v(xafe.cb)"]
    edges, directions = measure.crossings(time, w["v(d)"], vdd / 2)
    gains, lobes, blanks = [], [], []
    for edge, direction in zip(edges, directions):
        if edge < 3e-9:
            continue
        inside = (time > edge) & (time < edge + 400e-12)
        before = (time > edge - 100e-12) & (time < edge)
        lobe = direction * (direction * vin[inside]).max()
        rest = cdiff[before].mean()
        peak = (direction * (cdiff[inside] - rest)).max()
        lobes.append(direction * lobe)
        gains.append(peak / (direction * lobe))
        det = w["v(xafe.detp)"] if direction > 0 else w["v(xafe.detn)"]
        blank = w["v(xafe.blkn)"] if direction > 0 else w["v(xafe.blkp)"]
        det_edges, det_dirs = measure.crossings(time, det, vdd / 2)
        ends = det_edges[(det_dirs < 0) & (det_edges > edge) & (det_edges < edge + 500e-12)]
        blank_edges, blank_dirs = measure.crossings(time, blank, vdd / 2)
        if ends.size:
            after = blank_edges[(blank_dirs < 0) & (blank_edges > ends[-1])]
            if after.size:
                blanks.append(1e12 * (after[0] - ends[-1]))
    out = {"lobe_mv": 1e3 * float(np.mean(lobes)), "pulse_gain": float(np.mean(gains)),
           "blank_ps": float(np.mean(blanks)) if blanks else float("nan"),
           "afe_ma": sense.mean_current_ma(time, -w["i(vafe)"], 1e-9, time[-1])}
    sent = bits
    result = sense.compare_bits(sent, 4, time, w["v(nrz)"], vdd, sense.START, 3)
    out["errors"] = result["errors"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--only", action="append", choices=["ac", "thresholds", "blanking", "pulse"])
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--code", type=int, default=0, help="signed trim code of the ramp, ac and blanking decks")
    args = parser.parse_args(argv)
    global TRIM_CODE
    TRIM_CODE = args.code
    for corner in args.corner or CORNERS:
        folder = ROOT / "build/sim/design/figures" / corner
        figures = {}
        for name, function in (("ac", ac), ("thresholds", thresholds), ("blanking", blanking), ("pulse", pulse)):
            if args.only and name not in args.only:
                continue
            figures.update(function(corner, folder / name) if name != "pulse" else pulse(corner, folder / name, args.scale))
        print(corner, " ".join(f"{key}={value:.4g}" for key, value in figures.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
