import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, measure, ngspice, offset
from design.rx_afe import tap_replay
from design.rx_afe.route_e import replay as route_e

ROOT = ngspice.ROOT
HERE = Path(__file__).resolve().parent
DECISION = HERE / "decision.spice"
TAPS = ROOT / "build/sim/taps"
RAMP = route_e.RAMP
SETTLE = 4e-9              # after the supply ramp, before any input change
SWEEP = 60e-9              # each way of the DC ramp, 0.7 mV/ns at 40 mV
OVER = 15e-3               # the ramp runs this far past each balance


# REST OF THE TAPS

def rest(corner):
    """The four tap voltages at rest, the median before the first bit of the corner's 40 mV run."""
    time, taps = route_e.recorded_taps(TAPS / f"{corner}_40")
    quiet = (time > 0.5e-9) & (time < 1e-9)
    return [float(np.median(tap[quiet])) for tap in taps]


def header_and_text(corner, decision):
    return corners.header(corner), tap_replay.decision_text(decision)


def common(header, text, hyst=1):
    return [header, text,
            f"Vsup vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})",
            lane.static_source("hyst", "hyst_en", hyst),
            "Xdec t0 t1 t2 t3 hyst_en out outb vdd 0 decision",
            "Cw_out out 0 5f", "Cw_outb outb 0 2f",
            ".option rshunt=1e12"]


# DC RAMP

def ramp_deck(header, text, taps, hyst=1):
    """Both differences ramp from rest to OVER past the balance and back, slowly."""
    lines = ["decision dc ramp", *common(header, text, hyst)]
    span = OVER - (taps[0] - taps[1]), OVER - (taps[2] - taps[3])
    t1, t2, t3 = SETTLE, SETTLE + SWEEP, SETTLE + 2 * SWEEP
    for index, (value, sign, width) in enumerate(zip(taps, (1, -1, 1, -1), (span[0], span[0], span[1], span[1]))):
        top = value + sign * width / 2
        lines.append(f"Vtap{index} t{index} 0 pwl(0 {value:.6f} {t1:.3e} {value:.6f} {t2:.3e} {top:.6f} {t3:.3e} {value:.6f})")
    lines += [f".tran 20p {t3:.3e} 0 50p", ".control", "run",
              "wrdata ramp.txt v(t0)-v(t1) v(t2)-v(t3) v(xdec.detp) v(xdec.detn) v(out)", ".endc", ".end"]
    return "\n".join(lines)


def crossings_of(time, drive, signal, threshold):
    """The drive at each rising and at each falling crossing of signal through threshold."""
    drive = np.asarray(drive, float)
    if drive.shape != np.shape(time) or not np.all(np.isfinite(drive)):
        raise ValueError(f"drive has {drive.shape} samples against {np.shape(time)}, or is not finite")
    times, directions = measure.crossings(time, signal, threshold)
    at = [float(np.interp(t, time, drive)) for t in times]
    return [v for v, d in zip(at, directions) if d > 0], [v for v, d in zip(at, directions) if d < 0]


def ramp(corner, decision, folder, hyst=1):
    header, text = header_and_text(corner, decision)
    taps = rest(corner)
    ngspice.run(ramp_deck(header, text, taps, hyst), folder, "ramp")
    names = ["v(t0)-v(t1)", "v(t2)-v(t3)", "v(xdec.detp)", "v(xdec.detn)", "v(out)"]
    waves = measure.read_wrdata(Path(folder) / "ramp.txt", names)
    time = waves[names[0]][0]
    vdd = offset.corner_vdd(header)
    keep = time > SETTLE
    figures = {"rest_pos_mv": 1e3 * (taps[0] - taps[1]), "rest_neg_mv": 1e3 * (taps[2] - taps[3])}
    for sign, drive, det in (("pos", names[0], names[2]), ("neg", names[1], names[3])):
        up, down = crossings_of(time[keep], waves[drive][1][keep], waves[det][1][keep], vdd / 2)
        figures[f"{sign}_trip_mv"] = 1e3 * up[0] if up else float("nan")
        figures[f"{sign}_release_mv"] = 1e3 * down[0] if down else float("nan")
        figures[f"{sign}_edges"] = len(up) + len(down)
    return figures


# OPERATING POINT AND AC

def ac_deck(header, text, taps, probes):
    lines = ["decision ac", *common(header, text)]
    for index, value in enumerate(taps):
        sign = (0.5, -0.5, 0.5, -0.5)[index]
        lines.append(f"Vtap{index} t{index} 0 dc {value:.6f} ac {sign}")
    lines[lines.index(f"Vsup vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})")] = "Vsup vdd 0 {vdd}"
    lines += [".control", "op", "print all", "print @n.xdec.xmb1.nsg13_lv_nmos[ids]",
              "ac dec 10 1e7 2e10",
              "wrdata ac.txt " + " ".join(f"mag({p})" for p in probes), ".endc", ".end"]
    return "\n".join(lines)


def ac(corner, decision, folder, probes):
    header, text = header_and_text(corner, decision)
    output = ngspice.run(ac_deck(header, text, rest(corner), probes), folder, "ac")
    names = [f"mag({p})" for p in probes]
    waves = measure.read_wrdata(Path(folder) / "ac.txt", names)
    freq = waves[names[0]][0]
    rows = []
    for name in names:
        gains = [float(np.interp(f, freq, waves[name][1])) for f in (1e8, 1e9, 2e9, 3e9, 5e9)]
        rows.append(f"{name}: " + " / ".join(f"{g:.2f}" for g in gains))
    return output, rows


# SHORT REPLAY

def short(corner, level, decision, folder, probes, stop):
    """The recorded taps up to stop, with the decision's inner nodes written out."""
    header, text = header_and_text(corner, decision)
    time, taps = route_e.recorded_taps(TAPS / f"{corner}_{level}")
    keep = time <= stop
    lines = ["decision short replay", *common(header, text)]
    lines += [route_e.pwl(f"tap{index}", f"t{index}", time[keep], value[keep]) for index, value in enumerate(taps)]
    lines += [f".tran 1p {stop:.4e} 0 5p", ".control", "run",
              "wrdata waves.txt v(out) i(vsup) " + " ".join(probes), ".endc", ".end"]
    ngspice.run("\n".join(lines), folder, "short")
    (Path(folder) / "names.txt").write_text("\n".join(["v(out)", "i(vsup)", *probes]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["ramp", "ac", "short"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--decision", default=str(DECISION))
    parser.add_argument("--hyst", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--level", default="40", help="tap set of the short replay")
    parser.add_argument("--stop", type=float, default=8e-9, help="end of the short replay")
    parser.add_argument("--probe", action="append", default=[], help="ac vector, as v(xdec.node)")
    args = parser.parse_args(argv)
    if args.what == "ramp":
        figures = ramp(args.corner, args.decision, args.out, args.hyst)
        print(" ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in figures.items()))
    elif args.what == "short":
        short(args.corner, args.level, args.decision, args.out, args.probe, args.stop)
    else:
        output, rows = ac(args.corner, args.decision, args.out, args.probe)
        keep = [line for line in output.splitlines() if line.strip().startswith(("v(", "xdec", "@", "i("))
                or " = " in line]
        print("\n".join(keep))
        print("gain at 0.1 / 1 / 2 / 3 / 5 GHz")
        print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
