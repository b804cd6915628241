import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, measure, ngspice, offset, sense
from design.rx_afe import tap_replay
from design.rx_afe.route_d import lobes
from design.rx_afe.route_e import replay as route_e

ROOT = ngspice.ROOT
HERE = Path(__file__).resolve().parent
DECISION = HERE / "decision.spice"
TAPS = ROOT / "build/sim/taps"
SETTLE = 5e-9              # supply ramp and settling before the input ramp
RAMP_TIME = 40e-9          # input ramp, slow against every pole of the decision
RAMP_SPAN = 60e-3          # ca - cb (or cc - cd) rises this far from its rest


# TAPS AT REST

def rest_taps(corner, level="40"):
    """The four tap voltages at rest, medians of the recorded run before the first bit."""
    time, taps = route_e.recorded_taps(TAPS / f"{corner}_{level}")
    quiet = (time > sense.START / 2) & (time < sense.START)
    return [float(np.median(tap[quiet])) for tap in taps]


# DECKS

def common(header, text, hyst=1):
    return [header, f".include {lane.STDCELLS}", text,
            f"Vsup vdd 0 pwl(0 0 {route_e.RAMP:.1e} {{vdd}})",
            lane.static_source("hyst", "hyst_en", hyst),
            "Xdec t0 t1 t2 t3 hyst_en out outb vdd 0 decision",
            "Cw_out out 0 5f", "Cw_outb outb 0 2f", ".option rshunt=1e12"]


def ramp_deck(header, text, rest, sign, probes, hyst=1):
    """Taps at rest, then one pair's difference ramped up about its common mode."""
    lines = ["decision on a slow ramp", *common(header, text, hyst)]
    high, low = (0, 1) if sign == "pos" else (2, 3)
    stop = SETTLE + RAMP_TIME
    for index, value in enumerate(rest):
        if index in (high, low):
            step = RAMP_SPAN / 2 if index == high else -RAMP_SPAN / 2
            lines.append(f"Vtap{index} t{index} 0 pwl(0 {value:.6f} {SETTLE:.3e} {value:.6f} "
                         f"{stop:.3e} {value + step:.6f})")
        else:
            lines.append(f"Vtap{index} t{index} 0 {value:.6f}")
    lines += [f".tran 10p {stop:.3e} 0 20p", ".control", "run",
              "wrdata waves.txt v(t0) v(t1) v(t2) v(t3) v(out) i(vsup) " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines)


def window_deck(header, text, time, taps, stop, probes, hyst=1):
    keep = time <= stop
    lines = ["decision on part of the replayed taps", *common(header, text, hyst)]
    lines += [route_e.pwl(f"tap{index}", f"t{index}", time[keep], value[keep]) for index, value in enumerate(taps)]
    lines += [f".tran {lane.STEP:.1e} {stop:.4e} 0 {sense.MAX_STEP:.1e}", ".control", "run",
              "wrdata waves.txt v(t0) v(t1) v(t2) v(t3) v(out) i(vsup) " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines)


# RUNS

def ramp(corner, decision, sign, folder, probes=(), hyst=1):
    """Difference of the ramped pair at the first rise of the sign's detection after the settling."""
    header = corners.header(corner)
    rest = rest_taps(corner)
    node = "v(xdec.detp)" if sign == "pos" else "v(xdec.detn)"
    probes = [node, *[p for p in probes if p != node]]
    ngspice.run(ramp_deck(header, tap_replay.decision_text(decision), rest, sign, probes, hyst), folder, "ramp")
    names = ["v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(out)", "i(vsup)", *probes]
    waves = measure.read_wrdata(Path(folder) / "waves.txt", names)
    time = waves["v(t0)"][0]
    value = {name: data for name, (_, data) in waves.items()}
    difference = value["v(t0)"] - value["v(t1)"] if sign == "pos" else value["v(t2)"] - value["v(t3)"]
    vdd = offset.corner_vdd(header)
    late = time > SETTLE
    edges, directions = measure.crossings(time[late], value[node][late], vdd / 2)
    rising = [edge for edge, direction in zip(edges, directions) if direction > 0]
    figures = {"rest_mv": 1e3 * float(np.interp(SETTLE, time, difference))}
    figures["trip_mv"] = 1e3 * float(np.interp(rising[0], time, difference)) if rising else float("nan")
    figures["supply_ma"] = 1e3 * float(-np.interp(SETTLE, time, value["i(vsup)"]))
    return figures


def window(corner, decision, level, stop, folder, probes=(), hyst=1):
    header = corners.header(corner)
    time, taps = route_e.recorded_taps(TAPS / f"{corner}_{level}")
    ngspice.run(window_deck(header, tap_replay.decision_text(decision), time, taps, stop, probes, hyst),
                folder, "window")
    names = ["v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(out)", "i(vsup)", *probes]
    return measure.read_wrdata(Path(folder) / "waves.txt", names)


def pulse_list(time, value, level, high=True, after=0.0):
    return [(round(start * 1e12), round((end - start) * 1e12))
            for start, end in lobes.pulses(time, value, level, high) if start > after]


# OPERATING POINT

def op(corner, decision, folder, devices):
    """gm, ids, gds and vds of the named devices (p:NAME for a pmos) at the dc point with the taps at rest."""
    header = corners.header(corner)
    rest = rest_taps(corner)
    lines = ["decision at rest", *common(header, tap_replay.decision_text(decision))]
    lines += [f"Vtap{index} t{index} 0 {value:.6f}" for index, value in enumerate(rest)]
    lines = [line.replace(f"pwl(0 0 {route_e.RAMP:.1e} {{vdd}})", "{vdd}") for line in lines]
    lines += [".control", "op"]
    for device in devices:
        kind = "pmos" if device.startswith("p:") else "nmos"
        name = device.split(":")[-1]
        model = f"n.xdec.{name}.nsg13_lv_{kind}"
        lines += [f"print @{model}[gm] @{model}[ids] @{model}[gds] @{model}[vds]"]
    lines += [".endc", ".end"]
    return ngspice.run("\n".join(lines), folder, "op")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["ramp", "window", "op"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--decision", default=str(DECISION))
    parser.add_argument("--sign", default="pos", choices=["pos", "neg"])
    parser.add_argument("--level", default="40")
    parser.add_argument("--stop", type=float, default=12e-9)
    parser.add_argument("--probe", action="append", default=[])
    parser.add_argument("--hyst", type=int, default=1)
    parser.add_argument("--device", action="append", default=[], help="device for op, p:NAME for a pmos")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.what == "op":
        print(op(args.corner, args.decision, args.out, args.device))
        return 0
    if args.what == "ramp":
        figures = ramp(args.corner, args.decision, args.sign, args.out, args.probe, args.hyst)
        print(" ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        return 0
    waves = window(args.corner, args.decision, args.level, args.stop, args.out, args.probe, args.hyst)
    vdd = offset.corner_vdd(corners.header(args.corner))
    time = waves["v(out)"][0]
    late = time > sense.START
    for name, (_, data) in waves.items():
        if name.startswith("v(xdec.det") or name.startswith("v(xdec.set") or name.startswith("v(xdec.reset") \
                or name == "v(out)":
            high = not (name.startswith("v(xdec.set") or name.startswith("v(xdec.reset"))
            print(name, "pulses (start ps, width ps):", pulse_list(time, data, vdd / 2, high, sense.START / 2))
        else:
            print(name, "min %.4f max %.4f median %.4f" % (data[late].min(), data[late].max(), np.median(data[late])))
    return 0


if __name__ == "__main__":
    sys.exit(main())

