import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from akesil import measure, ngspice

ROOT = ngspice.ROOT
UI = 500e-12
WORD = 8 * UI
MID_CODE = 32
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEVELS = ["lane/tx_lane.spice", "lane/rx_lane.spice", "lane/lane.spice", "channel/coils.spice"]

# BENCH TIMING
RESET_END = 4e-9          # divider reset released in a low phase of the bench clock
CLOCK_ON = 6e-9           # forwarded clock driver enabled
DATA_ON = 8e-9            # data driver enabled
SETTLE = 14e-9            # after the data driver is enabled, before the first word is taken
TAIL = 24e-9              # run on past the last word, longer than the lane's latency
PREAMBLE = (1, 0, 1, 0, 1, 0, 1, 0)  # sets both receive latches before the PRBS
SOURCE_OHMS = 200         # bench clock and data source impedance
EDGE = 40e-12             # bench source edges, 0 to 100%
CODE_BITS = 6
STEP = 5e-12              # output grid of waveforms for the measurements
MAX_STEP = 20e-12         # a 2 ps ceiling costs four times the run time and moves crossings by under 4 ps


def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1)]


def trim_code(sign, magnitude):
    return (sign << 5) | magnitude


# NETLIST PIECES

def preamble(header, cells):
    levels = "\n".join(Path(ROOT / level).read_text() for level in LEVELS)
    return "\n".join([header, cells, f".include {STDCELLS}", levels])


def supplies():
    return "\n".join([
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vagg vdd_agg 0 {vdd}",
    ])


def static_source(name, node, level):
    value = "{vdd}" if level else "0"
    return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {node} 1k"


def code_sources(prefix, code):
    lines = []
    for bit, level in zip(range(CODE_BITS - 1, -1, -1), code_bits(code)):
        lines.append(static_source(f"{prefix}{bit}", f"{prefix}{bit}", level))
    return "\n".join(lines)


def pwl_logic(start_level, changes):
    """PWL of a logic signal that starts at start_level and takes each (time, level) with a real edge."""
    level = start_level
    points = [f"0 {'{vdd}' if level else '0'}"]
    for time, new in changes:
        if new == level:
            continue
        points.append(f"{time:.5e} {'{vdd}' if level else '0'}")
        points.append(f"{time + EDGE:.5e} {'{vdd}' if new else '0'}")
        level = new
    return " ".join(points)


def driven_input(name, node, start_level, changes, supply="vdd_tx"):
    """Bench source through its impedance into a kit buffer, as a real driver would."""
    return "\n".join([
        f"V{name} {name}_src 0 PWL({pwl_logic(start_level, changes)})",
        f"R{name} {name}_src {name}_in {SOURCE_OHMS}",
        f"X{name}_buf {node} {name}_in {supply} 0 sg13g2_buf_2",
    ])


def bench_clock(stop):
    changes = []
    time = 0.5e-9
    while time < stop:
        changes.append((time, 1))
        changes.append((time + 0.5e-9, 0))
        time += 1e-9
    return "\n".join([
        f"Vck ck_src 0 PWL({pwl_logic(0, changes)})",
        f"Rck ck_src ck {SOURCE_OHMS}",
        "Cck ck 0 5f",
    ])


def control_ramp(name, node, on_time, supply_level=True):
    return f"V{name} {name}_src 0 PWL(0 0 {on_time:.4e} 0 {on_time + EDGE:.4e} {{vdd}})\nR{name} {name}_src {node} 1k"


def reset_source(name, node, release):
    return f"V{name} {name}_src 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + EDGE:.4e} 0)\nR{name} {name}_src {node} 1k"


def aggressors(stop):
    """Both neighbouring coils, each with its own tx_driver and its own uncorrelated pattern."""
    lines = []
    for name, seed, skew in (("agga", 0x35, 170e-12), ("aggb", 0x5A, 330e-12)):
        bits = measure.prbs7(int(stop / UI) + 2, seed=seed)
        changes = [(CLOCK_ON + skew + index * UI, bit) for index, bit in enumerate(bits)
                   if CLOCK_ON + skew + index * UI < stop]
        lines.append(driven_input(name, f"{name}_d", 0, changes, supply="vdd_agg"))
        coil = "ta" if name == "agga" else "tb"
        lines.append(f"X{name}_drv {name}_d {name}_en {coil}_p {coil}_n vdd_agg 0 tx_driver")
        lines.append(static_source(f"{name}_en", f"{name}_en", 1))
    return "\n".join(lines)


def idle_terminations():
    """Neighbouring receive coils loaded as a receiver would load them."""
    lines = []
    for far in ("ra", "rb"):
        lines += [f"R{far}_term {far}_p {far}_n 200", f"C{far}_term {far}_p {far}_n 100f",
                  f"R{far}_cm {far}_n 0 1meg"]
    return "\n".join(lines)


def lane_instance():
    return "\n".join([
        "Xlane p0 p1 p2 p3 p4 p5 p6 p7 ck rst en_data en_clk rst_rx hyst_en",
        "+ tdat5 tdat4 tdat3 tdat2 tdat1 tdat0 tclk5 tclk4 tclk3 tclk2 tclk1 tclk0",
        "+ ddat5 ddat4 ddat3 ddat2 ddat1 ddat0 dclk5 dclk4 dclk3 dclk2 dclk1 dclk0",
        "+ w0 w1 w2 w3 w4 w5 w6 w7 ck250r ck125r",
        "+ ta_p ta_n tb_p tb_n ra_p ra_n rb_p rb_n vdd_tx vdd_rx 0 lane",
        "Cw_words w0 0 5f",
    ])


# OFFSET TRIM

def trim_deck(header, cells, codes):
    """Both front ends with their trim DACs on their coils, transmit drivers off, hysteresis off.

    With the drivers off and hysteresis off the latch state is a static decision, so the
    operating point gives it, and the delay cells behind the latches play no part."""
    return "\n".join([
        "akesil offset trim step",
        preamble(header, cells),
        supplies(),
        "Xch ta_p ta_n td_p td_n tc_p tc_n tb_p tb_n ra_p ra_n rd_p rd_n rc_p rc_n rb_p rb_n 0 channel",
        static_source("dd", "dd", 0), static_source("doff", "doff", 0),
        "Xdrv_dat dd doff td_p td_n vdd_tx 0 tx_driver",
        "Xdrv_clk dd doff tc_p tc_n vdd_tx 0 tx_driver",
        "Xdrv_a dd doff ta_p ta_n vdd_tx 0 tx_driver",
        "Xdrv_b dd doff tb_p tb_n vdd_tx 0 tx_driver",
        idle_terminations(),
        static_source("hyst", "hyst", 0),
        code_sources("tdat", codes["data"]),
        code_sources("tclk", codes["clock"]),
        "Xafe_dat rd_p rd_n itp_dat itn_dat hyst nrz_dat nrzb_dat vdd_rx 0 rx_afe",
        "Xdac_dat tdat5 tdat4 tdat3 tdat2 tdat1 tdat0 itp_dat itn_dat vdd_rx 0 rx_trim_dac",
        "Xafe_clk rc_p rc_n itp_clk itn_clk hyst nrz_clk nrzb_clk vdd_rx 0 rx_afe",
        "Xdac_clk tclk5 tclk4 tclk3 tclk2 tclk1 tclk0 itp_clk itn_clk vdd_rx 0 rx_trim_dac",
        ".control", "op", "let nrz_data = v(nrz_dat)", "let nrz_clock = v(nrz_clk)",
        "print nrz_data nrz_clock", ".endc",
        ".end",
    ])


def offset_search(header, cells, vdd, folder):
    """Successive approximation on the latch sign, as the offset calibration runs it.

    The sign is taken at code zero; each magnitude bit from the top is kept while the
    latch keeps that sign."""
    codes = {"data": 0, "clock": 0}
    output = ngspice.run(trim_deck(header, cells, codes), folder, "trim0")
    found = ngspice.figures(output)
    high = {"data": found["nrz_data"] > vdd / 2, "clock": found["nrz_clock"] > vdd / 2}
    sign = {lane: 1 if high[lane] else 0 for lane in codes}
    magnitude = {lane: 0 for lane in codes}
    for bit in range(4, -1, -1):
        trial = {lane: trim_code(sign[lane], magnitude[lane] | (1 << bit)) for lane in codes}
        output = ngspice.run(trim_deck(header, cells, trial), folder, f"trim{5 - bit}")
        found = ngspice.figures(output)
        for lane, figure in (("data", "nrz_data"), ("clock", "nrz_clock")):
            if (found[figure] > vdd / 2) == high[lane]:
                magnitude[lane] |= 1 << bit
    return {lane: trim_code(sign[lane], magnitude[lane]) for lane in codes}


# DELAY TABLE

def delay_table(header, cells, folder):
    """Delay of every code, from the delay bench's code 0 and bit weights."""
    from akesil import delay

    return delay.table_from_figures(delay.run(header, cells, folder))


def nearest_code(table, target):
    return int(np.argmin([abs(value - target) for value in table]))


# TRANSMIT PHASE

def tx_phase_deck(header, cells, stop=24e-9):
    """The transmitter alone after reset, to find the phase of its 250 MHz clock."""
    lines = ["akesil transmit phase", preamble(header, cells), supplies(), bench_clock(stop),
             reset_source("rst", "rst", RESET_END), static_source("en0", "en_off", 0)]
    for index in range(8):
        lines.append(static_source(f"p{index}", f"p{index}", 0))
    lines += [
        "Xtx p0 p1 p2 p3 p4 p5 p6 p7 ck rst en_off en_off td_p td_n tc_p tc_n ck250 ck125 vdd_tx 0 tx_lane",
        "Rtd td_p td_n 100", "Rtc tc_p tc_n 100",
        f".tran {STEP:.1e} {stop:.3e} 0 {MAX_STEP:.1e}",
    ]
    for edge in range(1, 5):
        lines.append(f".meas tran ck250_rise{edge} when v(ck250)={{vdd/2}} rise={edge}")
    lines.append(".end")
    return "\n".join(lines)


def tx_phase(header, cells, folder):
    found = ngspice.figures(ngspice.run(tx_phase_deck(header, cells), folder, "tx_phase"))
    edges = [found[f"ck250_rise{edge}"] for edge in range(1, 5)]
    periods = np.diff(edges)
    if np.any(np.abs(periods - 4e-9) > 50e-12):
        raise ngspice.SimulationError(f"250 MHz clock not steady after reset: {edges}")
    return edges[0]


# CLOCK PHASE AT THE FLOPS

def skew_deck(header, cells, codes, bits, stop):
    """Both drivers fed by the bench in step, as the matched last muxes feed them, into the
    channel and both receive chains with the flops as their loads."""
    start = 2e-9
    data = [(start + index * UI, bit) for index, bit in enumerate(bits)]
    clock = [(start + index * UI, (index + 1) % 2) for index in range(len(bits))]
    lines = ["akesil clock phase", preamble(header, cells), supplies(),
             driven_input("dser", "dser", 0, data), driven_input("cser", "cser", 0, clock),
             static_source("enable", "enable", 1), static_source("hyst", "hyst_en", 1),
             "Xdrv_dat dser enable td_p td_n vdd_tx 0 tx_driver",
             "Xdrv_clk cser enable tc_p tc_n vdd_tx 0 tx_driver",
             static_source("quiet", "quiet", 0),
             "Xdrv_a quiet enable ta_p ta_n vdd_tx 0 tx_driver",
             "Xdrv_b quiet enable tb_p tb_n vdd_tx 0 tx_driver",
             "Xch ta_p ta_n td_p td_n tc_p tc_n tb_p tb_n ra_p ra_n rd_p rd_n rc_p rc_n rb_p rb_n 0 channel",
             idle_terminations(),
             code_sources("tdat", codes["trim_data"]), code_sources("tclk", codes["trim_clock"]),
             code_sources("ddat", codes["delay_data"]), code_sources("dclk", codes["delay_clock"]),
             "Xrx_dat rd_p rd_n hyst_en tdat5 tdat4 tdat3 tdat2 tdat1 tdat0 ddat5 ddat4 ddat3 ddat2 ddat1 ddat0 nrz_dat dat datb vdd_rx 0 rx_lane",
             "Xrx_clk rc_p rc_n hyst_en tclk5 tclk4 tclk3 tclk2 tclk1 tclk0 dclk5 dclk4 dclk3 dclk2 dclk1 dclk0 nrz_clk ckr ckrb vdd_rx 0 rx_lane",
             "Xfe dat ckr qe qeb vdd_rx 0 rx_flop", "Xfo dat ckrb qo qob vdd_rx 0 rx_flop",
             "Cw_dat dat 0 10f", "Cw_ckr ckr 0 30f", "Cw_ckrb ckrb 0 20f",
             f".tran {STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
             ".control", "run", "wrdata skew.txt v(dat) v(ckr)", ".endc", ".end"]
    return "\n".join(lines)


def clock_code(header, cells, codes, table, vdd, folder, bits=48):
    """Clock delay code that puts the clock edges at mid-bit, nearest zero delay difference."""
    stop = 2e-9 + bits * UI + 4e-9
    ngspice.run(skew_deck(header, cells, codes, measure.prbs7(bits), stop), folder, "skew")
    waves = measure.read_wrdata(Path(folder) / "skew.txt", ["v(dat)", "v(ckr)"])
    time, data = waves["v(dat)"]
    _, clock = waves["v(ckr)"]
    phase = clock_phase(time, data, clock, vdd, start=10e-9)
    shift = (0.5 - phase) * UI
    if shift > UI / 2:
        shift -= UI
    if shift < -UI / 2:
        shift += UI
    return nearest_code(table, table[codes["delay_data"]] + shift), phase


# WHOLE LANE

def word_changes(bits, first_edge, launch):
    """Per parallel input, the (time, level) changes: word k is presented after edge k."""
    words = len(bits) // 8
    changes = {index: [] for index in range(8)}
    for word in range(words):
        time = first_edge + word * WORD + launch
        for index in range(8):
            changes[index].append((time, bits[8 * word + index]))
    return changes


def lane_deck(header, cells, codes, bits, first_edge, launch, stop, probes):
    lines = ["akesil lane", preamble(header, cells), supplies(), bench_clock(stop),
             reset_source("rst", "rst", RESET_END), reset_source("rstrx", "rst_rx", RESET_END),
             control_ramp("enc", "en_clk", CLOCK_ON), control_ramp("end", "en_data", DATA_ON),
             static_source("hyst", "hyst_en", 1),
             code_sources("tdat", codes["trim_data"]), code_sources("tclk", codes["trim_clock"]),
             code_sources("ddat", codes["delay_data"]), code_sources("dclk", codes["delay_clock"])]
    for index, changes in word_changes(bits, first_edge, launch).items():
        lines.append(driven_input(f"p{index}", f"p{index}", 0, changes))
    lines += [aggressors(stop), idle_terminations(), lane_instance(),
              f".tran {STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}"]
    lines += [".control", "run",
              f"wrdata waves.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


PROBES = ["v(xlane.dat)", "v(xlane.ckr)", "v(ck250r)", "v(w0)", "v(w1)", "v(w2)", "v(w3)",
          "v(w4)", "v(w5)", "v(w6)", "v(w7)", "v(xlane.rd_p)", "v(xlane.rd_n)",
          "v(xlane.xtx.dser)", "i(vtx)", "i(vrx)"]


def read_waves(folder):
    waves = measure.read_wrdata(Path(folder) / "waves.txt", PROBES)
    time = waves[PROBES[0]][0]
    return time, {name: value for name, (_, value) in waves.items()}


def received_bits(time, waves, vdd, start):
    """Deserialiser words taken half a word after each capture edge, oldest bit first."""
    edges = [t for t, direction in zip(*measure.crossings(time, waves["v(ck250r)"], vdd / 2))
             if direction > 0 and t > start]
    samples = [edge + WORD / 2 for edge in edges if edge + WORD / 2 < time[-1]]
    words = [measure.sample(time, waves[f"v(w{index})"], samples, vdd / 2) for index in range(8)]
    bits = []
    for column in range(len(samples)):
        bits.extend(int(words[index][column]) for index in range(8))
    return bits


def clock_phase(time, data, clock, vdd, start):
    """Mean position of the clock edges inside the bit, in UI, from the nearest data transition before."""
    data_times, _ = measure.crossings(time, data, vdd / 2)
    clock_times, _ = measure.crossings(time, clock, vdd / 2)
    data_times = np.asarray([t for t in data_times if t > start])
    phases = []
    for edge in clock_times:
        before = data_times[data_times < edge]
        if edge > start and before.size:
            phases.append(((edge - before[-1]) / UI) % 1.0)
    if len(phases) < 8:
        raise ngspice.SimulationError("too few clock edges against data to find the phase")
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases))))
    return (angle / (2 * np.pi)) % 1.0


def compare_prbs(bits, received, min_bits=254):
    """Errors over the PRBS7 bits sent after the latency, each bit never received counted as one.

    After the last word the bench holds its inputs, so the lane goes on sending that word.
    The alignment is found against what was really sent, no later than leaves min_bits to
    count, and the tail is then cut off. A recovered clock that stops delivers fewer words,
    so the bits counted are always the bits sent less the latency, never the bits received."""
    bits = list(bits)
    received = list(received)
    latest = len(bits) - min_bits
    if latest < 0:
        raise ValueError(f"only {len(bits)} bits sent, {min_bits} needed")
    if not received:
        raise ValueError("no deserialiser words received")
    held = bits + bits[-8:] * (len(received) // 8 + 1)
    latency = measure.compare(held[:latest + len(received)], received, 1)["latency"]
    expected = len(bits) - latency
    delivered = received[:expected]
    errors = measure.compare(bits[latency:latency + len(delivered)], delivered, 1)["errors"]
    return {"errors": errors + expected - len(delivered), "bits": expected, "latency": latency}


def run_lane(header, cells, codes, bits, first_edge, launch, folder, name):
    stop = first_edge + (len(bits) // 8) * WORD + TAIL
    deck = lane_deck(header, cells, codes, bits, first_edge, launch, stop, PROBES)
    ngspice.run(deck, folder, name)
    return read_waves(folder)


def swap_cells(cells, names):
    """Replace the named cells by their behavioural stand-ins, to close the lane a block at a time."""
    for name in names:
        pattern = re.compile(rf"^\.subckt {name}\b.*?^\.ends[^\n]*\n?", re.S | re.M | re.I)
        if not pattern.search(cells):
            raise ValueError(f"no cell {name} to swap")
        cells = pattern.sub("", cells)
        cells += "\n" + (ROOT / "benches/standins" / f"{name}.spice").read_text()
    return cells


def figures(corner=None, folder=None, total_bits=288, standins=()):
    header, cells = ngspice.context(corner)
    cells = swap_cells(cells, standins)
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header).group(1))
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/lane" / (corner or "tt"))
    result = {}

    # Codes from the cells alone
    trims = offset_search(header, cells, vdd, folder / "trim")
    table = delay_table(header, cells, folder / "delay")
    first_edge = tx_phase(header, cells, folder / "phase")
    launch = 0.0
    result.update(trim_data=trims["data"], trim_clock=trims["clock"])

    # Clock code at mid-bit nearest zero delay difference
    codes = {"trim_data": trims["data"], "trim_clock": trims["clock"],
             "delay_data": MID_CODE, "delay_clock": MID_CODE}
    codes["delay_clock"], phase = clock_code(header, cells, codes, table, vdd, folder / "skew")
    result.update(delay_clock=codes["delay_clock"], delay_data=MID_CODE, phase_at_mid_ui=phase)

    # PRBS7 through the lane
    # The receive latch holds whatever state it powered up in until the first pulse, so one
    # word of alternating bits goes first. Only the PRBS7 bits after it are counted.
    bits = measure.prbs7(total_bits - len(PREAMBLE))
    sent = list(PREAMBLE) + bits
    time, waves = run_lane(header, cells, codes, sent, first_edge, launch, folder / "prbs", "prbs")
    start = DATA_ON + SETTLE
    received = received_bits(time, waves, vdd, start)
    preamble_left = max(0, len(PREAMBLE) - compare_prbs(sent, received)["latency"])
    comparison = compare_prbs(bits, received[preamble_left:])
    result.update(errors=comparison["errors"], bits=comparison["bits"])

    inside = time > start
    margin = measure.margins(time[inside], waves["v(xlane.dat)"][inside], time[inside],
                             waves["v(xlane.ckr)"][inside], vdd / 2, UI, edges="both")
    result.update(setup_ui=margin["setup_ui"], hold_ui=margin["hold_ui"])

    window = (start, time[-1] - 10e-9)
    window_bits = int(round((window[1] - window[0]) / UI))
    tx = measure.energy_pj_per_bit(time, -waves["i(vtx)"], np.full_like(time, vdd), *window, window_bits)
    rx = measure.energy_pj_per_bit(time, -waves["i(vrx)"], np.full_like(time, vdd), *window, window_bits)
    result.update(energy_pj=tx + rx, energy_tx_pj=tx, energy_rx_pj=rx)

    events, directions = measure.crossings(time, waves["v(xlane.xtx.dser)"], vdd / 2)
    keep = [(t, d) for t, d in zip(events, directions) if window[0] < t < window[1]]
    vdiff = waves["v(xlane.rd_p)"] - waves["v(xlane.rd_n)"]
    peaks = measure.pulse_peaks(time, vdiff, [t for t, _ in keep], 400e-12, [d for _, d in keep])
    result.update(pulse_mv=1000 * min(peak * direction for peak, (_, direction) in zip(peaks, keep)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--out", default=None)
    parser.add_argument("--bits", type=int, default=288)
    parser.add_argument("--standin", default="", help="cells replaced by behavioural stand-ins, comma-separated")
    args = parser.parse_args(argv)
    standins = [name for name in args.standin.split(",") if name]
    result = figures(args.corner, args.out, args.bits, standins=standins)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
