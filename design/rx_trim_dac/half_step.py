import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from akesil import corners, ngspice, offset  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
DRAINS = (0.45, 0.6, 0.75)   # around the first stage's trip point at every corner
SWEEP_STEP_MV = 0.02


# HALF UNIT CANDIDATES
# The cell's bias with one unit and each candidate half on each side, drains held by sources.

CANDIDATES = {
    "nmos_narrow": ["XMna dna nb 0 0 sg13_lv_nmos w=0.6u l=2.6u ng=1"],
    "nmos_long": ["XMnb dnb nb 0 0 sg13_lv_nmos w=1.2u l=5.2u ng=1"],
    "nmos_stack": ["XMnc1 dnc nb mc 0 sg13_lv_nmos w=1.2u l=2.6u ng=1",
                   "XMnc2 mc nb 0 0 sg13_lv_nmos w=1.2u l=2.6u ng=1"],
    "pmos_narrow": ["XMpa dpa pb vdd vdd sg13_lv_pmos w=1.8u l=1.3u ng=1"],
    "pmos_long": ["XMpb dpb pb vdd vdd sg13_lv_pmos w=3.6u l=2.6u ng=1"],
    "pmos_stack": ["XMpc1 dpc pb mp vdd sg13_lv_pmos w=3.6u l=1.3u ng=1",
                   "XMpc2 mp pb vdd vdd sg13_lv_pmos w=3.6u l=1.3u ng=1"],
}


def bias_lines(cell_text):
    """The bias section of rx_trim_dac: every device whose drain is bias, nb or pb."""
    lines = [line for line in cell_text.splitlines()
             if re.match(r"^X\S+\s+(bias|nb|pb)\s", line) or line.startswith("XCr ")]
    if len(lines) != 7:
        raise ValueError(f"expected the seven devices of the bias section, found {len(lines)}")
    return [line.split(";")[0].replace(" vss", " 0") for line in lines]


def units_deck(header, drain):
    cell = (ROOT / "cells/rx_trim_dac.spice").read_text()
    lines = ["half unit candidates", header, "Vdd vdd 0 {vdd}", *bias_lines(cell),
             f"Vn dn 0 {drain}", f"Vp dp 0 {drain}",
             "XMu0 du nb 0 0 sg13_lv_nmos w=1.2u l=2.6u ng=1", "Vu dn du 0",
             "XMv0 dv pb vdd vdd sg13_lv_pmos w=3.6u l=1.3u ng=1", "Vv dv dp 0"]
    for name, devices in CANDIDATES.items():
        node = devices[0].split()[1]
        lines += devices
        lines.append(f"V{name} dn {node} 0" if name.startswith("nmos") else f"V{name} {node} dp 0")
    lines += [".control", "op",
              *[f"print i(v{name}) / i({'vu' if name.startswith('nmos') else 'vv'})" for name in CANDIDATES],
              ".endc", ".end"]
    return "\n".join(lines)


def ratios(output):
    """Each candidate's current over its side's unit, in the order printed."""
    found = {}
    for name in CANDIDATES:
        match = re.search(rf"^i\(v{name}\)\s*/\s*i\(v[uv]\)\s*=\s*(\S+)\s*$", output, re.M | re.I)
        if not match:
            raise ValueError(f"no ratio printed for {name}")
        found[name] = float(match.group(1))
    return found


# RESIDUAL BAND
# Up and down sweeps of the offset bench's deck at each code, with the DAC in operation and
# in search, give each trip point's centre and the band over which the latch keeps its state.

def band_deck(header, cells, codes, searching, span_mv):
    vdd = offset.corner_vdd(header)
    lines = [offset.deck(header, cells).rsplit(".end", 1)[0], ".control",
             f"alter vhalf dc={0 if searching else vdd}"]
    for index, code in enumerate(codes):
        lines += [f"alter vcode{bit} dc={vdd * level}" for bit, level in zip(range(5, -1, -1), offset.code_bits(code))]
        lines += [f"dc vin {-span_mv}m {span_mv}m {SWEEP_STEP_MV}m", "let pair = v(out) - v(outb)",
                  f"meas dc up{index} when pair=0 rise=1",
                  f"dc vin {span_mv}m {-span_mv}m {-SWEEP_STEP_MV}m", "let pair = v(out) - v(outb)",
                  f"meas dc down{index} when pair=0 fall=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def band_edges(output, count):
    """Rising and falling edge of each code's sweeps, in mV."""
    values = {}
    for name, index, value in re.findall(r"^(up|down)(\d+)\s*=\s*(\S+)", output, re.M):
        if (name, int(index)) in values:
            raise ValueError(f"{name}{index} printed twice")
        values[(name, int(index))] = 1e3 * float(value)
    missing = [f"{name}{index}" for index in range(count) for name in ("up", "down") if (name, index) not in values]
    if missing:
        raise ValueError("no crossing for " + ", ".join(missing))
    return [(values[("up", index)], values[("down", index)]) for index in range(count)]


def half_steps(operation, search, codes):
    """Search shift over the step to the next code, in steps, from band centres in mV."""
    rows = []
    for index in range(len(codes) - 1):
        step = operation[index] - operation[index + 1]
        shift = search[index] - operation[index]
        if step == 0:
            raise ValueError(f"no step between codes {codes[index]} and {codes[index + 1]}")
        rows.append((codes[index], step, shift, abs(shift / step)))
    return rows


def mismatch_header(corner, seed):
    lines = [line + ("_mismatch" if line.startswith(".lib") and "DIO" not in line else "")
             for line in corners.header(corner).splitlines()]
    return "\n".join(lines + [f".option seed={seed}"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["units", "band"])
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample of the band run, 0 for none")
    parser.add_argument("--codes", default="0,1,2,3,4")
    parser.add_argument("--span", type=float, default=40.0, help="sweep span each way, mV")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build/design/rx_trim_dac" / f"{args.what}_{args.corner}_{args.seed}")
    if args.what == "units":
        for drain in DRAINS:
            found = ratios(ngspice.run(units_deck(corners.header(args.corner), drain), folder / f"d{drain}"))
            print(f"{args.corner} drains {drain} V: " + ", ".join(f"{name} {value:.3f}" for name, value in found.items()))
        return 0
    header = mismatch_header(args.corner, args.seed) if args.seed else corners.header(args.corner)
    codes = [int(code) for code in args.codes.split(",")]
    centres = {}
    for searching in (False, True):
        output = ngspice.run(band_deck(header, ngspice.cells_netlist(), codes, searching, args.span),
                             folder / ("search" if searching else "operation"))
        edges = band_edges(output, len(codes))
        centres[searching] = [(up + down) / 2 for up, down in edges]
        for code, (up, down) in zip(codes, edges):
            print(f"{'search' if searching else 'operation'} code {code}: centre {(up + down) / 2:.3f} mV, "
                  f"band {up - down:.3f} mV")
    for code, step, shift, ratio in half_steps(centres[False], centres[True], codes):
        print(f"code {code}: step {step:.3f} mV, search shift {shift:.3f} mV, {ratio:.3f} steps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
