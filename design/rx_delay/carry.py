import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "clock_balance"))
from akesil import delay, ngspice  # noqa: E402
from skew import STDCELLS, clock_loads  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
AFE = ROOT / "cells/rx_afe.spice"
LANE = ROOT / "lane/lane.spice"
LAST_FALL = 1.72e-9       # the second reset pulse, from which each run is timed
CODE_TIME = 45e-12        # run length a code; code 0 is within 4.5 ns, as in the delay bench, and 0.5 ns is spare


class CarryError(ValueError):
    pass


# DRIVER FROM THE FRONT END

def latch_and_outputs(text):
    """rx_afe's NRZ latch and output inverters, as a subcircuit from setb and resetb to
    out and outb.

    The device lines are taken from the cell, so the sizes and the latch's own loads on
    qb follow it."""
    lines = text.splitlines()
    body = []
    for section in ("* NRZ LATCH", "* OUTPUTS"):
        if section not in lines:
            raise CarryError(f"rx_afe has no section {section!r}")
        index = lines.index(section) + 1
        while index < len(lines) and lines[index].startswith("XM"):
            body.append(lines[index])
            index += 1
    nodes = {re.split(r"\s+", line)[1] for line in body}
    if nodes != {"q", "qs", "qb", "qr", "out", "outb"}:
        raise CarryError(f"rx_afe's latch and outputs drive {sorted(nodes)}, not q, qs, qb, qr, out and outb")
    return "\n".join([".subckt afe_latch_out setb resetb out outb vdd vss", *body, ".ends afe_latch_out"])


# DECK

def deck(corner, codes, step, afe_text, lane_text, gmin_stepping=False):
    header, cells = ngspice.context(corner)
    # Source stepping straight away, as in the delay bench; code 38 at ss_cold needs gmin
    # stepping instead
    op_option = "option noopiter" if gmin_stepping else "option noopiter gminsteps=0"
    sweep = " ".join(str(code) for code in codes)
    return "\n".join([
        "rx_delay at neighbouring codes, driven by rx_afe's latch and output inverter, at the lane's clock loads",
        header,
        cells,
        f".include {STDCELLS}",
        latch_and_outputs(afe_text),
        clock_loads(lane_text),
        ".csparam supply={vdd}",
        "vdd vdd 0 {vdd}",
        "vdd_delay vdd_delay 0 {vdd}",
        "vdd_flops vdd_flops 0 {vdd}",
        "",
        "* CLOCK FROM THE FRONT END'S LATCH",
        "* Kit buffers stand in for the gated set and reset nands. A set pulse at 0.2 and",
        "* 1.2 ns, a reset pulse at 0.7 and 1.7 ns, and reset held until 0.1 ns so that the",
        "* operating point starts the latch low.",
        "vset setsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.24n 0 0.39n 0 0.43n {vdd} 1.2n {vdd} 1.24n 0 1.39n 0 1.43n {vdd})",
        "vres ressrc 0 pwl(0 0 0.1n 0 0.14n {vdd} 0.7n {vdd} 0.74n 0 0.89n 0 0.93n {vdd} 1.7n {vdd} 1.74n 0 "
        "1.89n 0 1.93n {vdd})",
        "rset setsrc setin 200",
        "rres ressrc resin 200",
        "xbset setb setin vdd 0 sg13g2_buf_1",
        "xbres resetb resin vdd 0 sg13g2_buf_1",
        "xlatch setb resetb clk clkb vdd 0 afe_latch_out",
        "Cw_clk clk 0 5f ; as the lane's wire from the latch to the delay cell",
        "Cw_clkb clkb 0 2f ; as the lane's unused complement",
        "",
        "* CODE",
        *[f"vc{bit} code{bit} 0 0" for bit in range(5, -1, -1)],
        "xdut clk code5 code4 code3 code2 code1 code0 out outb vdd_delay 0 rx_delay",
        "",
        "* LOADS OF THE LANE, DIVIDERS HELD IN RESET",
        "vdat datsrc 0 pulse(0 {vdd} 0.45n 40p 40p 1.96n 4n)",
        "rdat datsrc datin 200",
        "xbdat data datin vdd 0 sg13g2_buf_2",
        "vrst rstsrc 0 {vdd}",
        "rrst rstsrc rst 1k",
        "xload data out outb rst vdd_flops 0 rx_clock_loads",
        "",
        ".control",
        op_option,
        f"foreach code {sweep}",
        *[f"  let level = supply*(floor($code/{1 << bit}) % 2)\n  alter vc{bit} dc = $&level"
          for bit in range(6)],
        f"  let stop = {LAST_FALL:.4e} + $code*{CODE_TIME:.4e} + 5.0e-9",
        f"  tran {step:.4e} $&stop",
        "  wrdata delay_code_{$code}.txt " + " ".join(delay.VECTORS),
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ])


# STEPS

def read_steps(folder, codes):
    """Step from each code to the next, rising and falling input edge, at the last pulse
    (a running clock, as the delay bench takes it) and at the first (after a quiet input).

    A code whose output loses or adds a pulse is returned with the reason and left out
    of the steps, so neither step beside it is measured."""
    runs, lost = {}, {}
    for code in codes:
        if not (Path(folder) / f"delay_code_{code}.txt").is_file():
            raise CarryError(f"{folder}: no run of code {code}")
        try:
            runs.update(delay.read_run(folder, [code]))
        except ValueError as error:
            lost[code] = str(error)
    steps = {(edge, pulse): delay.neighbour_steps({code: runs[code][edge][index] for code in runs})
             for edge in ("rise", "fall") for pulse, index in (("last", -1), ("first", 0))}
    return steps, lost


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--codes", default="0-63", help="a comma list of codes and first-last ranges")
    parser.add_argument("--step", type=float, default=10e-12, help="transient step, as the delay bench's 10 ps")
    parser.add_argument("--name", default="sweep")
    parser.add_argument("--read-only", action="store_true", help="read the folder of an earlier run")
    parser.add_argument("--gmin-stepping", action="store_true", help="operating point by gmin stepping")
    args = parser.parse_args(argv)
    codes = []
    for part in args.codes.split(","):
        first, _, last = part.partition("-")
        codes += list(range(int(first), int(last or first) + 1))
    folder = ROOT / "build/sim/design/rx_delay_carry" / f"{args.corner}_{args.name}"
    if not args.read_only:
        ngspice.run(deck(args.corner, codes, args.step, AFE.read_text(), LANE.read_text(), args.gmin_stepping),
                    folder, "carry")
    steps, lost = read_steps(folder, codes)
    for code, reason in lost.items():
        print(f"{args.corner} code {code}: not measured, {reason}")
    for (edge, pulse), found in steps.items():
        worst = max(found, key=found.get)
        least = min(found, key=found.get)
        print(f"{args.corner} {edge} {pulse} pulse: largest step {1e12 * found[worst]:.2f} ps from code {worst} "
              f"to {worst + 1}, smallest {1e12 * found[least]:.2f} ps from code {least} to {least + 1}")
        for code in (23, 31):
            if code in found:
                print(f"{args.corner} {edge} {pulse} pulse: step from code {code} to {code + 1} "
                      f"{1e12 * found[code]:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
