import argparse
import math
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, ngspice, sense
from design.rx_afe.route_e import replay

STOP = 6e-9                 # the preamble's first lobes of each sign
OHMS_PER_UM = 518.0         # rppd 0.5u wide, from the project's sized resistors
HEAD_OHMS = 128.0
FF_PER_UM2 = 1.52           # cap_cmim


# SIZES

def rppd_length(ohms):
    if ohms <= HEAD_OHMS:
        raise ValueError(f"{ohms:g} ohm is below the heads of an rppd")
    return (ohms - HEAD_OHMS) / OHMS_PER_UM


def cmim_side(farads):
    if farads <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(farads * 1e15 / FF_PER_UM2)


def parse_stage(text):
    """A stage as kind:width_um:tail_units:load_kohm[:degeneration_kohm:bypass_ff].

    kind is flat (one tail) or peak (a tail per side, sources tied by rppd and cap_cmim)."""
    fields = text.split(":")
    if fields[0] not in ("flat", "peak") or len(fields) != (4 if fields[0] == "flat" else 6):
        raise ValueError(f"bad stage {text!r}")
    stage = {"kind": fields[0], "width": float(fields[1]), "units": int(fields[2]), "load": 1e3 * float(fields[3])}
    if stage["kind"] == "peak":
        stage["degeneration"] = 1e3 * float(fields[4])
        stage["bypass"] = 1e-15 * float(fields[5])
    if stage["width"] <= 0 or stage["units"] < 1 or stage["load"] <= 0:
        raise ValueError(f"bad stage {text!r}")
    return stage


def stage_lines(index, stage, plus, minus):
    """One pair; returns its lines and its output nodes, the positive one first."""
    name = f"s{index}"
    fingers = max(1, round(stage["width"] / 2))
    width = f"w={stage['width']:g}u l=0.13u ng={fingers}"
    load = f"rppd w=0.5u l={rppd_length(stage['load']):.2f}u"
    lines = [f"XR{name}m vdd {name}m vss {load}", f"XR{name}n vdd {name}n vss {load}"]
    if stage["kind"] == "flat":
        lines += [f"XM{name}a {name}m {plus} {name}t vss sg13_lv_nmos {width}",
                  f"XM{name}b {name}n {minus} {name}t vss sg13_lv_nmos {width}",
                  f"XM{name}t {name}t db vss vss sg13_lv_nmos w={2 * stage['units']}u l=0.26u ng={stage['units']}"]
    else:
        half = stage["units"] / 2
        side = cmim_side(stage["bypass"])
        lines += [f"XM{name}a {name}m {plus} {name}s vss sg13_lv_nmos {width}",
                  f"XM{name}b {name}n {minus} {name}r vss sg13_lv_nmos {width}",
                  f"XM{name}t {name}s db vss vss sg13_lv_nmos w={2 * half:g}u l=0.26u ng={max(1, int(half))}",
                  f"XM{name}u {name}r db vss vss sg13_lv_nmos w={2 * half:g}u l=0.26u ng={max(1, int(half))}",
                  f"XR{name}s {name}s {name}r vss rppd w=0.5u l={rppd_length(stage['degeneration']):.2f}u",
                  f"XC{name}s {name}s {name}r cap_cmim w={side:.2f}u l={side:.2f}u"]
    return lines, (f"{name}n", f"{name}m")


def chain(stages, reference_kohm, load_width):
    lines = [f"XRdb vdd db vss rppd w=0.5u l={rppd_length(1e3 * reference_kohm):.2f}u",
             "XMdb db db vss vss sg13_lv_nmos w=2u l=0.26u ng=1"]
    plus, minus = "ca", "cb"
    outputs = []
    for index, stage in enumerate(stages, 1):
        body, (plus, minus) = stage_lines(index, stage, plus, minus)
        lines += body
        outputs.append((plus, minus))
    fingers = max(1, round(load_width / 2))
    lines += [f"XMla vdd {plus} lt vss sg13_lv_nmos w={load_width:g}u l=0.13u ng={fingers}",
              f"XMlb vdd {minus} lt vss sg13_lv_nmos w={load_width:g}u l=0.13u ng={fingers}",
              "XMlt lt db vss vss sg13_lv_nmos w=8u l=0.26u ng=4"]
    return lines, outputs


# RUN

def run(corner, taps_folder, stages, folder, reference_kohm=12.0, load_width=4.0, scale=1.0, stop=STOP):
    header = corners.header(corner)
    time, taps = replay.recorded_taps(taps_folder)
    taps = replay.scaled(time, taps, scale)
    keep = time <= stop
    body, outputs = chain(stages, reference_kohm, load_width)
    probes = " ".join(f"v({p})-v({m})" for p, m in [("ca", "cb")] + outputs)
    deck = "\n".join([
        "route E preamplifier chain on replayed taps", header, "Vsup vdd 0 {vdd}", "Vss vss 0 0",
        replay.pwl("a", "ca", time[keep], taps[0][keep]), replay.pwl("b", "cb", time[keep], taps[1][keep]),
        *body, ".option rshunt=1e12",
        f".tran {lane.STEP:.1e} {time[keep][-1]:.4e} 0 2e-12",
        ".control", "run", f"wrdata chain.txt {probes} i(vsup)", ".endc", ".end"])
    ngspice.run(deck, folder, "chain")
    data = np.loadtxt(Path(folder) / "chain.txt")
    grid = data[:, 0]
    rest = grid < sense.START
    late = grid > sense.START
    figures = []
    for index in range(len(outputs) + 1):
        value = data[:, 2 * index + 1]
        over = replay.excursions_above(grid[late], value[late])
        figures.append({"rest_mv": 1e3 * float(np.median(value[rest])),
                        "over_mv": 1e3 * max((peak for peak, _ in over), default=0.0),
                        "over_ps": 1e12 * max((width for _, width in over), default=0.0),
                        "count": len(over)})
    current = -float(np.median(data[rest, 2 * (len(outputs) + 1) + 1]))
    return figures, current


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--taps", required=True)
    parser.add_argument("--scale", type=float, default=1.0)
    parser.add_argument("--reference", type=float, default=12.0, help="bias resistor, kohm")
    parser.add_argument("--load-width", type=float, default=4.0, help="width of the pair behind the last stage, um")
    parser.add_argument("--out", required=True)
    parser.add_argument("stages", nargs="+", help="kind:width_um:tail_units:load_kohm[:degeneration_kohm:bypass_ff]")
    args = parser.parse_args(argv)
    stages = [parse_stage(text) for text in args.stages]
    figures, current = run(args.corner, args.taps, stages, args.out, args.reference, args.load_width, args.scale)
    names = ["taps"] + [f"stage{index}" for index in range(1, len(stages) + 1)]
    for name, figure in zip(names, figures):
        print(f"{name:>7}: rest {figure['rest_mv']:7.1f} mV, over {figure['over_mv']:6.1f} mV "
              f"for {figure['over_ps']:5.0f} ps in {figure['count']} excursions")
    print(f"chain current {1e3 * current:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
