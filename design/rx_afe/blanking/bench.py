import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, measure, ngspice

ROOT = ngspice.ROOT
HERE = Path(__file__).resolve().parent
CELL = HERE / "blanking.spice"
LOCKED = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
ALL = LOCKED + [corner["name"] for corner in corners.CROSSED]
WINDOW = (280e-12, 420e-12)
EDGE = 20e-12              # ideal edges ahead of the driver gates
STOP = 29e-9
MAX_STEP = 1e-12
PROBES = ["v(setp)", "v(setn)", "v(blkpb)", "v(blknb)", "v(lp)", "i(vsup)", "i(vlp)", "i(vln)"]

# STIMULUS
# (sign, start, width) of each detection at the driver's input, in seconds. Lone detections
# first, then the clock lane's pattern (each sign every 1 ns, the other 500 ps after it),
# then one sign repeating every 500 ps.
LONE = [("p", 1.0e-9, 100e-12), ("n", 2.5e-9, 100e-12), ("p", 4.0e-9, 300e-12),
        ("n", 5.5e-9, 300e-12), ("p", 7.0e-9, 200e-12), ("n", 8.5e-9, 200e-12)]
CLOCK = ([("p", (10 + k) * 1e-9, 100e-12) for k in range(3)]
         + [("n", (10.5 + k) * 1e-9, 100e-12) for k in range(3)]
         + [("p", (13 + k) * 1e-9, 300e-12) for k in range(3)]
         + [("n", (13.5 + k) * 1e-9, 300e-12) for k in range(3)])
REPEAT = ([("p", (16.5 + 0.5 * k) * 1e-9, 300e-12) for k in range(4)]
          + [("p", (19.5 + 0.5 * k) * 1e-9, 100e-12) for k in range(4)]
          + [("n", (22.5 + 0.5 * k) * 1e-9, 300e-12) for k in range(4)]
          + [("n", (25.5 + 0.5 * k) * 1e-9, 100e-12) for k in range(4)])
EVENTS = [(group, *event) for group, events in (("lone", LONE), ("clock", CLOCK), ("repeat", REPEAT))
          for event in events]
QUICK_STOP = 7e-9          # the lone detections of 100 and 300 ps only, for sizing runs
CLOCK_SPAN = (10e-9, 13e-9)  # three whole periods of the clock pattern, for the supply current
IDLE_SPAN = (0.2e-9, 0.9e-9)


def quick():
    """Keep only the detections before QUICK_STOP and stop there."""
    global EVENTS, STOP
    EVENTS = [event for event in EVENTS if event[2] + event[3] + 0.6e-9 < QUICK_STOP]
    STOP = QUICK_STOP


def driver_input(sign):
    """PWL at the driver gate's input: high at rest, low for each detection of this sign."""
    points = ["0 {vdd}"]
    for _, event_sign, start, width in sorted(EVENTS, key=lambda event: event[2]):
        if event_sign != sign:
            continue
        points += [f"{start:.4e} {{vdd}}", f"{start + EDGE:.4e} 0",
                   f"{start + width:.4e} 0", f"{start + width + EDGE:.4e} {{vdd}}"]
    return f"Vd{sign} d{sign} 0 pwl({' '.join(points)})"


def load_source(name, node):
    """An ideal step on a second instance's input, whose charge gives the input load."""
    return f"V{name} {node} 0 pwl(0 0 0.5n 0 {0.5e-9 + 10e-12:.4e} {{vdd}} 0.9n {{vdd}} {0.9e-9 + 10e-12:.4e} 0)"


def deck(header, cell_text, extra=()):
    return "\n".join([
        "blanking timer bench", header, cell_text,
        "Vsup vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "* DETECTION DRIVERS, gates of about 1u/2u as in the detector",
        driver_input("p"), driver_input("n"),
        "XDpp setp dp vdrv vdrv sg13_lv_pmos w=2u l=0.13u",
        "XDpn setp dp 0 0 sg13_lv_nmos w=1u l=0.13u",
        "XDnp setn dn vdrv vdrv sg13_lv_pmos w=2u l=0.13u",
        "XDnn setn dn 0 0 sg13_lv_nmos w=1u l=0.13u",
        "Xbl setp setn blkpb blknb vdd 0 blanking",
        "* OUTPUT LOADS, a 1u/2u gate of the blocked detector and wire",
        "XLpp lp blkpb vdrv vdrv sg13_lv_pmos w=2u l=0.13u",
        "XLpn lp blkpb 0 0 sg13_lv_nmos w=1u l=0.13u",
        "XLnp ln blknb vdrv vdrv sg13_lv_pmos w=2u l=0.13u",
        "XLnn ln blknb 0 0 sg13_lv_nmos w=1u l=0.13u",
        "Cwp blkpb 0 2f", "Cwn blknb 0 2f",
        "* INPUT LOAD, a second instance driven by ideal steps",
        load_source("lp", "lsp"), load_source("ln", "lsn"),
        "Xld lsp lsn lbp lbn vdrv 0 blanking",
        f".tran 0.5p {STOP:.3e} 0 {MAX_STEP:.1e}",
        ".control", "run",
        "wrdata waves.txt " + " ".join(PROBES),
        *([f"wrdata extra.txt {' '.join(extra)}"] if extra else []),
        ".endc", ".end"])


# MEASUREMENTS

def edges(time, value, level, direction):
    if direction not in (1, -1):
        raise ValueError(f"direction must be 1 (rising) or -1 (falling), got {direction!r}")
    found, directions = measure.crossings(time, value, level)
    return found[directions == direction]


def timing(time, waves, vdd):
    """For each detection: its width at the pin, the start and release of the blanking it sets.

    The release is the first rise of the blocked output after the detection ends. It counts
    only if it comes before the next detection of the same sign starts; otherwise that
    detection restarted the timer and the release belongs to it."""
    half = vdd / 2
    rows = []
    for group, sign, start, width in EVENTS:
        pin = waves["v(setp)" if sign == "p" else "v(setn)"]
        out = waves["v(blknb)" if sign == "p" else "v(blkpb)"]
        rises = edges(time, pin, half, 1)
        falls = edges(time, pin, half, -1)
        rise = rises[(rises > start) & (rises < start + width + 100e-12)][0]
        fall = falls[falls > rise][0]
        later = [s for _, g, s, _ in EVENTS if g == sign and s > start]
        next_start = min(later) if later else STOP
        out_falls = edges(time, out, half, -1)
        out_rises = edges(time, out, half, 1)
        blocked = out_falls[(out_falls > rise - 5e-12) & (out_falls < fall)]
        released = out_rises[out_rises > fall]
        release = released[0] if released.size and released[0] < next_start else None
        rows.append({"group": group, "sign": sign, "start": start, "width_ps": 1e12 * (fall - rise),
                     "gap_ps": 1e12 * (next_start - fall),
                     "block_ps": 1e12 * (blocked[0] - rise) if blocked.size else None,
                     "blank_ps": 1e12 * (release - fall) if release is not None else None})
    return rows


def cross_talk(time, waves, vdd):
    """Lowest level of each output while only the other sign's detections run (repeat group)."""
    time = np.asarray(time, float)
    end = max(start + width for _, start, width in REPEAT)
    if time.size < 2 or time[0] > 16.4e-9 or time[-1] < end:
        raise ValueError(f"record does not hold the repeat group, 16.4 to {1e9 * end:.1f} ns")
    for name in ("v(blkpb)", "v(blknb)"):
        value = np.asarray(waves[name], float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise ValueError(f"{name} is garbled: {value.shape} samples against {time.shape}, or not finite")
    p_only = (time > 16.4e-9) & (time < 22.4e-9)
    n_only = time > 22.4e-9
    return {"blkpb_low_in_p_repeat": float(waves["v(blkpb)"][p_only].min()),
            "blknb_low_in_n_repeat": float(waves["v(blknb)"][n_only].min())}


def input_load_ff(time, current, vdd):
    """Charge into an input over its 0 to vdd step, over vdd, in fF."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if current.shape != time.shape or not np.all(np.isfinite(current)) or not vdd > 0:
        raise ValueError("current garbled against time, or no supply")
    if time[0] > 0.45e-9 or time[-1] < 0.85e-9:
        raise ValueError("record does not hold the input step, 0.45 to 0.85 ns")
    inside = (time > 0.45e-9) & (time < 0.85e-9)
    charge = -np.trapezoid(current[inside], time[inside])
    return 1e15 * charge / vdd


def mean_ua(time, current, span):
    """Mean current drawn over span, in uA; nan if the record stops first (quick runs)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise ValueError("current garbled against time")
    if not span[0] < span[1] or span[0] < time[0]:
        raise ValueError(f"span {span} is empty or starts before the record")
    if span[1] > time[-1]:
        return float("nan")
    inside = (time >= span[0]) & (time <= span[1])
    return -1e6 * np.trapezoid(current[inside], time[inside]) / (span[1] - span[0])


def run(corner, folder, cell=CELL, extra=()):
    header = corners.header(corner)
    vdd = corners.find(corner)["vdd"]
    ngspice.run(deck(header, Path(cell).read_text(), extra), folder, "bench")
    data = measure.read_wrdata(Path(folder) / "waves.txt", PROBES)
    time = data[PROBES[0]][0]
    waves = {name: data[name][1] for name in PROBES}
    rows = timing(time, waves, vdd)
    figures = cross_talk(time, waves, vdd) if STOP > 25e-9 else {"blkpb_low_in_p_repeat": float("nan"),
                                                                 "blknb_low_in_n_repeat": float("nan")}
    figures["setp_load_ff"] = input_load_ff(time, waves["i(vlp)"], vdd)
    figures["setn_load_ff"] = input_load_ff(time, waves["i(vln)"], vdd)
    figures["idle_ua"] = mean_ua(time, waves["i(vsup)"], IDLE_SPAN)
    figures["clock_pattern_ua"] = mean_ua(time, waves["i(vsup)"], CLOCK_SPAN)
    return rows, figures


def summary(rows):
    blanks = [row["blank_ps"] for row in rows if row["blank_ps"] is not None]
    starts = [row["block_ps"] for row in rows if row["block_ps"] is not None]
    missing = [row for row in rows if row["blank_ps"] is None and row["gap_ps"] > 1e12 * WINDOW[1]]
    if not blanks:
        raise ValueError("no detection released its blanking")
    if not np.all(np.isfinite(blanks + starts)):
        raise ValueError("a blanking or start time is not finite")
    return {"blank_min_ps": min(blanks), "blank_max_ps": max(blanks),
            "block_start_max_ps": max(starts) if starts else float("nan"),
            "measured": len(blanks), "missing_release": len(missing)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", help="corner name; every locked and crossed corner if none")
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--out", default=str(ROOT / "build/sim/blanking/bench"))
    parser.add_argument("--events", action="store_true", help="print every detection's figures")
    parser.add_argument("--probe", action="append", default=[], help="extra vector for extra.txt, as v(xbl.node)")
    parser.add_argument("--quick", action="store_true", help="lone detections of 100 and 300 ps only")
    args = parser.parse_args(argv)
    if args.quick:
        quick()
    worst = []
    for corner in args.corner or ALL:
        rows, figures = run(corner, Path(args.out) / corner, args.cell, args.probe)
        brief = summary(rows)
        worst += [brief["blank_min_ps"], brief["blank_max_ps"]]
        inside = WINDOW[0] * 1e12 <= brief["blank_min_ps"] and brief["blank_max_ps"] <= WINDOW[1] * 1e12
        print(f"{corner:12s} blank {brief['blank_min_ps']:6.1f} to {brief['blank_max_ps']:6.1f} ps"
              f"  start <= {brief['block_start_max_ps']:5.1f} ps  releases {brief['measured']}"
              f"  missing {brief['missing_release']}  {'in' if inside else 'OUT'}"
              f"  idle {figures['idle_ua']:.3f} uA  clock {figures['clock_pattern_ua']:.1f} uA"
              f"  load p/n {figures['setp_load_ff']:.2f}/{figures['setn_load_ff']:.2f} fF"
              f"  other output low {min(figures['blkpb_low_in_p_repeat'], figures['blknb_low_in_n_repeat']):.3f} V")
        if args.events:
            for row in rows:
                blank = f"{row['blank_ps']:.1f}" if row["blank_ps"] is not None else "restarted"
                block = f"{row['block_ps']:.1f}" if row["block_ps"] is not None else "held"
                print(f"    {row['group']:6s} {row['sign']} {1e9 * row['start']:6.2f} ns  width {row['width_ps']:5.1f}"
                      f"  start {block:>6s}  blank {blank}")
    print(f"all: {min(worst):.1f} to {max(worst):.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
