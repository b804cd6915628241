import argparse
import sys
from pathlib import Path

import numpy as np

from akesil import corners, lane, measure, ngspice, offset, sense

ROOT = ngspice.ROOT
RAMP_SPAN = 40e-3          # input ramp from -RAMP_SPAN to +RAMP_SPAN and back
RAMP_TIME = 80e-9          # one way, 1 mV/ns
FIRST_EDGE = 1e-9
SECOND_EDGE = 3e-9
LOBE_STOP = 5e-9


# MEASUREMENTS

def dominant_poles(freq, response):
    """Two real poles and a DC gain fitted to a complex response, slowest pole first, in seconds.

    The fit runs to the frequency where the gain has fallen to a fifth, so the response's
    own zeros and far poles do not steer it."""
    from scipy.optimize import least_squares
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    if freq.size < 8 or freq.shape != response.shape or not np.all(np.isfinite(response)):
        raise ValueError("response needs at least 8 finite points")
    gain = abs(response[0])
    if gain <= 0:
        raise ValueError("no DC gain")
    keep = abs(response) >= gain / 5
    keep[:8] = True
    s = 2j * np.pi * freq[keep]
    target = response[keep]

    def residual(params):
        k, log1, log2 = params
        model = k / ((1 + s * np.exp(log1)) * (1 + s * np.exp(log2)))
        error = (model - target) / abs(target)
        return np.concatenate([error.real, error.imag])

    third = np.argmin(abs(abs(response) - gain / np.sqrt(2)))
    guess = 1 / (2 * np.pi * freq[third])
    fit = least_squares(residual, [response[0].real, np.log(guess), np.log(guess / 5)])
    taus = sorted(np.exp(fit.x[1:]), reverse=True)
    return {"gain": float(fit.x[0]), "pole_ps": 1e12 * taus[0], "second_ps": 1e12 * taus[1]}


def ramp_thresholds(time, vin, out, vdd):
    """Input at the output's first rise and at its first fall after it, from a slow ramp up and down."""
    edges, directions = measure.crossings(time, out, vdd / 2)
    rises = [edge for edge, direction in zip(edges, directions) if direction > 0]
    if not rises:
        raise ValueError("the output never rises")
    falls = [edge for edge, direction in zip(edges, directions) if direction < 0 and edge > rises[0]]
    if not falls:
        raise ValueError("the output never falls after its rise")
    return float(np.interp(rises[0], time, vin)), float(np.interp(falls[0], time, vin))


def blanking_time(time, detection, blanked, vdd, after):
    """From the end of the first detection after `after` to the end of the blanking it started."""
    det_edges, det_dirs = measure.crossings(time, detection, vdd / 2)
    ends = [edge for edge, direction in zip(det_edges, det_dirs) if direction < 0 and edge > after]
    if not ends:
        raise ValueError("no detection ends")
    blk_edges, blk_dirs = measure.crossings(time, blanked, vdd / 2)
    releases = [edge for edge, direction in zip(blk_edges, blk_dirs) if direction < 0 and edge > ends[0]]
    if not releases:
        raise ValueError("the blanking never ends")
    return releases[0] - ends[0]


# DECKS

def bench_rx(code=0, hyst=1):
    return "\n".join([
        lane.static_source("hyst", "hyst_en", hyst),
        lane.code_sources("t", lane.trim_code(int(code < 0), abs(code))),
        "Xafe inp inn itrimp itrimn hyst_en out outb vdd_afe 0 rx_afe",
        "Xtrim t5 t4 t3 t2 t1 t0 itrimp itrimn hyst_en vdd_afe 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f", "Cw_itrimn itrimn 0 2f", "Cw_out out 0 5f", "Cw_outb outb 0 2f",
        ".option rshunt=1e12",
    ])


def ac_deck(header, cells, code):
    return "\n".join([
        "rx_afe chain response", header, cells,
        "Vafe vdd_afe 0 {vdd}",
        "Vin src_p src_n dc 0 ac 1",
        f"Rcoil_p inp src_p {offset.COIL_OHMS}", f"Rcoil_n src_n inn {offset.COIL_OHMS}",
        bench_rx(code),
        ".ac dec 40 10meg 100g",
        ".control", "run",
        "let h = (v(xafe.ca) - v(xafe.cb)) / (v(inp) - v(inn))",
        "let zin = (v(inp) - v(inn)) / (-i(vin))",
        "let stage = (v(itrimn) - v(itrimp)) / (v(inp) - v(inn))",
        "let shift = v(xafe.ca) / v(itrimn)",
        "let shiftlow = v(xafe.cb) / v(itrimp)",
        "wrdata ac.txt real(h) imag(h) real(zin) imag(zin) real(stage) imag(stage) real(shift) imag(shift) real(shiftlow) imag(shiftlow)",
        "op", "print -i(vafe) v(xafe.vm) v(itrimp) v(xafe.ca) v(xafe.cb) v(xafe.nw) v(xafe.pt) v(xafe.pd) v(xafe.po) v(xafe.p1) v(xafe.db) v(xafe.detp) v(xafe.rs)",
        ".endc", ".end"])


def ramp_deck(header, cells, code, hyst=1):
    top, stop = RAMP_SPAN, 2 * RAMP_TIME + 2e-9
    return "\n".join([
        "rx_afe thresholds by a slow ramp", header, cells,
        "Vafe vdd_afe 0 {vdd}",
        f"Vin src_p src_n pwl(0 {-top} 1n {-top} {1e-9 + RAMP_TIME:.4e} {top} {1e-9 + 2 * RAMP_TIME:.4e} {-top})",
        f"Rcoil_p inp src_p {offset.COIL_OHMS}", f"Rcoil_n src_n inn {offset.COIL_OHMS}",
        bench_rx(code, hyst),
        f".tran 50p {stop:.4e} 0 200p",
        ".control", "run", "wrdata ramp.txt v(inp)-v(inn) v(out)", ".endc", ".end"])


def lobe_deck(header, cells, code, scale=1.0):
    changes = [(FIRST_EDGE, 1), (SECOND_EDGE, 0)]
    return "\n".join([
        "rx_afe lone lobes", header, cells,
        f".include {lane.STDCELLS}",
        sense.coil_pair(scale),
        "Vtx vdd_tx 0 {vdd}", "Vafe vdd_afe 0 {vdd}",
        lane.driven_input("data", "d", 0, changes),
        lane.static_source("enable", "enable", 1),
        "Xdrv d enable coilp coiln vdd_tx 0 tx_driver",
        "Xcoil coilp coiln inp inn 0 coil_pair_sense",
        bench_rx(code),
        f".tran 1p {LOBE_STOP:.2e} 0 2p",
        ".control", "run",
        "wrdata lobe.txt v(inp)-v(inn) v(xafe.ca)-v(xafe.cb) v(xafe.cc)-v(xafe.cd) v(xafe.detp) v(xafe.detn) "
        "v(xafe.blkp) v(xafe.blkn) v(out) v(xafe.po) v(xafe.no)",
        ".endc", ".end"])


def blanking_deck(header, cell_text, detection):
    """The candidate's blanking section alone, its set input low for `detection` seconds."""
    start = cell_text.index("* BLANKING")
    stop = cell_text.index("* RESET SOURCE")
    edge = 20e-12
    low, high = 1e-9, 1e-9 + detection
    return "\n".join([
        "rx_afe blanking section", header,
        ".subckt blanking_part setb resetb blkp blkn bs br vdd vss",
        cell_text[start:stop],
        ".ends blanking_part",
        "Vsup vdd 0 {vdd}",
        f"Vset setsrc 0 pwl(0 {{vdd}} {low:.4e} {{vdd}} {low + edge:.4e} 0 {high:.4e} 0 {high + edge:.4e} {{vdd}})",
        "Rset setsrc setb 1k",
        "Cset setb 0 2f",
        "Vreset resetb 0 {vdd}",
        "Xblank setb resetb blkp blkn bs br vdd 0 blanking_part",
        "Cw_bs bs 0 4f", "Cw_br br 0 4f",
        ".tran 1p 3n 0 2p",
        ".control", "run", "wrdata blank.txt v(setb) v(blkn)", ".endc", ".end"])


# RUNS

CELL = None   # another rx_afe netlist in place of the project's, for design variants


def netlist():
    text = ngspice.cells_netlist()
    if CELL is None:
        return text
    own = (ROOT / "cells/rx_afe.spice").read_text()
    return text.replace(own, Path(CELL).read_text())


def columns(path, count):
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def run_ac(corner, code, folder):
    header = corners.header(corner)
    output = ngspice.run(ac_deck(header, netlist(), code), folder, "ac")
    freq, (h_re, h_im, z_re, z_im) = columns(Path(folder) / "ac.txt", 4)
    result = dominant_poles(freq, h_re + 1j * h_im)
    zin = z_re + 1j * z_im
    index = np.argmin(abs(freq - 1e9))
    result["cin_ff"] = float(1e15 * (1 / zin[index]).imag / (2 * np.pi * freq[index]))
    result["rin"] = float(zin[0].real)
    lines = [line for line in output.splitlines() if " = " in line]
    return result, lines


def run_ramp(corner, code, folder, hyst=1):
    header = corners.header(corner)
    ngspice.run(ramp_deck(header, netlist(), code, hyst), folder, "ramp")
    time, (vin, out) = columns(Path(folder) / "ramp.txt", 2)
    up, down = ramp_thresholds(time, vin, out, offset.corner_vdd(header))
    return {"up_mv": 1e3 * up, "down_mv": 1e3 * down, "centre_mv": 500 * (up + down), "half_mv": 500 * (up - down)}


def run_lobe(corner, code, folder, scale=1.0):
    header = corners.header(corner)
    vdd = offset.corner_vdd(header)
    ngspice.run(lobe_deck(header, netlist(), code, scale), folder, "lobe")
    time, (vin, pos, neg, detp, detn, blkp, blkn, out, po, no) = columns(Path(folder) / "lobe.txt", 10)
    first = (time > FIRST_EDGE) & (time < FIRST_EDGE + 0.6e-9)
    second = (time > SECOND_EDGE) & (time < SECOND_EDGE + 0.6e-9)
    rest_pos = np.median(pos[time < FIRST_EDGE])
    rest_neg = np.median(neg[time < FIRST_EDGE])
    result = {"lobe_mv": 1e3 * vin[first].max(), "lobe_neg_mv": -1e3 * vin[second].min(),
              "pulse_gain": (pos[first].max() - rest_pos) / vin[first].max(),
              "pulse_gain_neg": (neg[second].max() - rest_neg) / -vin[second].min()}
    for name, det, blk, after in (("blank_after_pos_ps", detp, blkn, FIRST_EDGE),
                                  ("blank_after_neg_ps", detn, blkp, SECOND_EDGE)):
        try:
            result[name] = 1e12 * blanking_time(time, det, blk, vdd, after)
        except ValueError as error:
            result[name] = float("nan")
            print(f"{name}: {error}", file=sys.stderr)
    edges, directions = measure.crossings(time, out, vdd / 2)
    result["out_edges"] = " ".join(f"{1e9 * edge:.3f}{'+' if d > 0 else '-'}" for edge, d in zip(edges, directions))
    return result


def run_blanking(corner, code, folder):
    header = corners.header(corner)
    text = Path(CELL).read_text() if CELL else (ROOT / "cells/rx_afe.spice").read_text()
    ngspice.run(blanking_deck(header, text, 150e-12), folder, "blank")
    vdd = offset.corner_vdd(header)
    time, (setb, blkn) = columns(Path(folder) / "blank.txt", 2)
    inverted = vdd - setb
    return {"blank_ps": 1e12 * blanking_time(time, inverted, blkn, vdd, 0.5e-9)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["ac", "ramp", "trip", "lobe", "blank"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--out", default=None)
    parser.add_argument("--cell", default=None, help="rx_afe variant netlist")
    parser.add_argument("--scale", type=float, default=1.0, help="coupling scale of the lobe run")
    args = parser.parse_args(argv)
    global CELL
    CELL = args.cell
    folder = Path(args.out or ROOT / "build/sim/afe_design" / args.what / args.corner)
    runner = {"ac": run_ac, "ramp": run_ramp, "trip": lambda c, k, f: run_ramp(c, k, f, 0), "lobe": run_lobe, "blank": run_blanking}[args.what]
    result = runner(args.corner, args.code, folder, args.scale) if args.what == "lobe" else runner(args.corner, args.code, folder)
    if isinstance(result, tuple):
        result, lines = result
        print("\n".join(lines))
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
