import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from akesil import measure, ngspice

ROOT = ngspice.ROOT
UI = 500e-12
WORD = 8 * UI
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
RAMP = 1e-9               # supplies of the transient decks rise from zero
SOLVER = ".option klu trtol=10"  # against the default 7, 8% fewer iterations, crossings within 3.5 ps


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


def supplies(ramp=False):
    """Supplies at vdd, or rising from zero over RAMP for a transient.

    A transient deck powers the lane up from zero, so that its operating point is the
    unpowered circuit. Started powered, the operating point must find the states of the
    latches and of the long inverter chains. Newton from zero and gmin stepping then meet a
    singular matrix in the dividers' keepers, and at ss_cold source stepping and the
    transient operating point fail as well."""
    level = f"PWL(0 0 {RAMP:.1e} {{vdd}})" if ramp else "{vdd}"
    return "\n".join([
        f"Vtx vdd_tx 0 {level}",
        f"Vrx vdd_rx 0 {level}",
        f"Vagg vdd_agg 0 {level}",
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


def logic_source(name, node, start_level, changes):
    """Behavioural source of a logic signal with real edges, held after its last change.

    Every corner of a PWL voltage source is a breakpoint, after which the step starts again
    ten times smaller, and the lane's words and aggressors put about six corners in each
    nanosecond. A behavioural source sets no breakpoints, so the step control follows its
    edges alone. The bench clock stays a PWL source, because its edges set every crossing of
    the lane. Followed by the step control alone, a PWL clock moved crossings by up to 7 ps,
    and a smooth clock without breakpoints lost 3 mV of the received pulse against a run
    with a 4 ps step ceiling, where the PWL clock loses 0.7 mV.
    pwl() goes on along its last segment, so a flat point at one second ends it."""
    points = pwl_logic(start_level, changes).split()
    points += ["1", points[-1]]
    return f"B{name} {node} 0 V=pwl(time, {', '.join(points)})"


def driven_input(name, node, start_level, changes, supply="vdd_tx"):
    """Bench source through its impedance into a kit buffer, as a real driver would."""
    return "\n".join([
        logic_source(name, f"{name}_src", start_level, changes),
        f"R{name} {name}_src {name}_in {SOURCE_OHMS}",
        f"X{name}_buf {node} {name}_in {supply} 0 sg13g2_buf_2",
    ])


def source_input(name, node, start_level, changes):
    """Bench source through its impedance alone, for inputs that a cell samples or buffers.

    A kit buffer in front of such an input shapes nothing that the cell behind it does not
    shape again, and its four devices cost as much CPU as any in the lane."""
    return "\n".join([
        logic_source(name, f"{name}_src", start_level, changes),
        f"R{name} {name}_src {node} {SOURCE_OHMS}",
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


def saved(probes):
    """A .save card for the probes alone; a source current i(vname) is saved as its branch."""
    names = [re.sub(r"^i\((\w+)\)$", r"\1#branch", probe) for probe in probes]
    return ".save " + " ".join(names)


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
        lines.append(source_input(name, f"{name}_d", 0, changes))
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
        "+ w0 w1 w2 w3 w4 w5 w6 w7 ck250r ck125r ck250 ck125 nrz_dat nrz_clk",
        "+ ta_p ta_n tb_p tb_n ra_p ra_n rb_p rb_n vdd_tx vdd_rx 0 lane",
        "Cw_words w0 0 5f",
        "Cw_ck250 ck250 0 10f",
        "Cw_ck125 ck125 0 10f",
        "Cw_nrz_dat nrz_dat 0 5f",
        "Cw_nrz_clk nrz_clk 0 5f",
    ])


# TRANSMIT CLOCK PHASE

def tx_phase_deck(header, cells, stop=24e-9):
    """The transmitter alone after reset, to find the phase of its 250 MHz clock."""
    lines = ["akesil transmit phase", preamble(header, cells), supplies(ramp=True), bench_clock(stop),
             reset_source("rst", "rst", RESET_END), static_source("en0", "en_off", 0)]
    for index in range(8):
        lines.append(static_source(f"p{index}", f"p{index}", 0))
    lines += [
        "Xtx p0 p1 p2 p3 p4 p5 p6 p7 ck rst en_off en_off td_p td_n tc_p tc_n ck250 ck125 vdd_tx 0 tx_lane",
        "Rtd td_p td_n 100", "Rtc tc_p tc_n 100", SOLVER,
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
    lines = ["akesil lane", preamble(header, cells), supplies(ramp=True), bench_clock(stop),
             reset_source("rst", "rst", RESET_END), reset_source("rstrx", "rst_rx", RESET_END),
             control_ramp("enc", "en_clk", CLOCK_ON), control_ramp("end", "en_data", DATA_ON),
             static_source("hyst", "hyst_en", 1),
             code_sources("tdat", codes["trim_data"]), code_sources("tclk", codes["trim_clock"]),
             code_sources("ddat", codes["delay_data"]), code_sources("dclk", codes["delay_clock"])]
    for index, changes in word_changes(bits, first_edge, launch).items():
        lines.append(source_input(f"p{index}", f"p{index}", 0, changes))
    lines += [aggressors(stop), idle_terminations(), lane_instance(), SOLVER, saved(probes),
              f".tran {STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}"]
    lines += [".control", "run", "rusage trantime",
              f"wrdata waves.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines)


PROBES = ["v(xlane.dat)", "v(xlane.ckr)", "v(ck250r)", "v(w0)", "v(w1)", "v(w2)", "v(w3)",
          "v(w4)", "v(w5)", "v(w6)", "v(w7)", "v(xlane.rd_p)", "v(xlane.rd_n)",
          "v(xlane.xtx.dser)", "v(xlane.ckrb)", "i(vtx)", "i(vrx)"]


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


def retiming_margin(time, data, clock, clock_b, vdd):
    """Worse setup and worse hold of the two retiming flops, in UI.

    Each flop samples on the rising edge of its own clock, ckr or ckrb. The two are loaded
    unequally, so the falling edge of ckr does not stand for the rising edge of ckrb."""
    even = measure.margins(time, data, time, clock, vdd / 2, UI, edges="rising")
    odd = measure.margins(time, data, time, clock_b, vdd / 2, UI, edges="rising")
    return {"setup_ui": min(even["setup_ui"], odd["setup_ui"]),
            "hold_ui": min(even["hold_ui"], odd["hold_ui"])}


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


def after_preamble(preamble, bits, received):
    """The received bits from the first PRBS7 bit on.

    The stream is aligned against the preamble and the PRBS7 bits together. Received bits
    that fall inside the preamble are dropped, and they must be the preamble's own bits,
    else the preamble was never received where the alignment puts it. A clock trained a UI
    earlier frames the words one bit sooner, so the stream may also open with up to a
    preamble's length of bits sampled before anything was sent; those are dropped only in
    front of the whole preamble, and only where that leaves fewer errors."""
    preamble = list(preamble)
    bits = list(bits)
    received = list(received)
    if not preamble:
        raise ValueError("no preamble sent")
    if not received:
        raise ValueError("no deserialiser words received")
    candidates = []
    try:
        latency = compare_prbs(preamble + bits, received)["latency"]
        left = max(0, len(preamble) - latency)
        if received[:left] != preamble[latency:]:
            raise ValueError(f"the {left} bits before the PRBS7 are {received[:left]}, "
                             f"not the preamble's {preamble[latency:]}")
        candidates.append((compare_prbs(bits, received[left:])["errors"], 0, received[left:]))
    except ValueError as error:
        refused = error
    for early in range(1, len(preamble) + 1):
        rest = received[early:]
        if rest[:len(preamble)] == preamble and len(rest) > len(preamble):
            kept = rest[len(preamble):]
            candidates.append((compare_prbs(bits, kept)["errors"], early, kept))
    if not candidates:
        raise refused
    return min(candidates, key=lambda candidate: candidate[:2])[2]


def cpu_per_ns(output, stop):
    """CPU seconds of the lane's transient for each simulated nanosecond, a benchmark figure."""
    if not stop > 0:
        raise ValueError(f"simulated time {stop} s")
    return ngspice.transient_seconds(output) / (stop / 1e-9)


def run_lane(header, cells, codes, bits, first_edge, launch, folder, name):
    stop = first_edge + (len(bits) // 8) * WORD + TAIL
    deck = lane_deck(header, cells, codes, bits, first_edge, launch, stop, PROBES)
    output = ngspice.run(deck, folder, name)
    return read_waves(folder) + (cpu_per_ns(output, stop),)


def swap_cells(cells, names):
    """Replace the named cells by their behavioural stand-ins, to close the lane a block at a time.

    A cell missing from the netlist is added as its stand-in, so that an older netlist runs."""
    for name in names:
        standin = ROOT / "benches/standins" / f"{name}.spice"
        if not standin.is_file():
            raise ValueError(f"no stand-in for {name}")
        pattern = re.compile(rf"^\.subckt {name}\b.*?^\.ends[^\n]*\n?", re.S | re.M | re.I)
        cells = pattern.sub("", cells)
        cells += "\n" + standin.read_text()
    return cells


class LaneError(RuntimeError):
    pass


def trained_codes(corner, folder):
    """The codes that the bring-up logic found on the model, characterised at this corner.

    The lane runs no search of its own. A training that failed leaves the lane without
    codes, and the bench fails with the model's cause."""
    from akesil import model
    trained = model.figures(corner, folder)
    record = json.loads((Path(folder) / "trained.json").read_text())
    if not record.get("trained"):
        raise LaneError(f"training on the model found no codes: {trained}")
    return record


def ratio(model_figure, transistor_figure, name):
    if not transistor_figure > 0:
        raise LaneError(f"{name} on transistors is {transistor_figure}, so the model has nothing to be compared with")
    return model_figure / transistor_figure


def figures(corner=None, folder=None, total_bits=288, standins=(), codes=None, context=None):
    header, cells = context or ngspice.context(corner)
    cells = swap_cells(cells, standins)
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header).group(1))
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/lane" / (corner or "tt"))
    result = {}

    # Codes from training on the model
    # Given codes replace training only in the recorded runs with a code moved on purpose.
    trained = None
    if codes is None:
        trained = trained_codes(corner, folder / "model")
        codes = {"trim_data": trained["trim_dat"], "trim_clock": trained["trim_clk"],
                 "delay_data": trained["delay_dat"], "delay_clock": trained["delay_clk"]}
        result.update(train_clocks=trained["train_clocks"])
    result.update(trim_data=codes["trim_data"], trim_clock=codes["trim_clock"],
                  delay_data=codes["delay_data"], delay_clock=codes["delay_clock"])
    first_edge = tx_phase(header, cells, folder / "phase")
    launch = 0.0

    # PRBS7 through the lane
    # The receive latch holds whatever state it powered up in until the first pulse, so one
    # word of alternating bits goes first. Only the PRBS7 bits after it are counted.
    bits = measure.prbs7(total_bits - len(PREAMBLE))
    sent = list(PREAMBLE) + bits
    time, waves, cost = run_lane(header, cells, codes, sent, first_edge, launch, folder / "prbs", "prbs")
    result.update(lane_cpu_s_per_ns=cost)
    start = DATA_ON + SETTLE
    received = received_bits(time, waves, vdd, start)
    comparison = compare_prbs(bits, after_preamble(PREAMBLE, bits, received))
    result.update(errors=comparison["errors"], bits=comparison["bits"])

    inside = time > start
    result.update(retiming_margin(time[inside], waves["v(xlane.dat)"][inside],
                                  waves["v(xlane.ckr)"][inside], waves["v(xlane.ckrb)"][inside], vdd))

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

    # Model against transistors, at the same codes
    if trained is None:
        return result
    result.update(model_pulse_mv=trained["pulse_mv"],
                  model_margin_ui=min(trained["margin_setup_ui"], trained["margin_hold_ui"]))
    result["pulse_ratio"] = ratio(trained["pulse_mv"], result["pulse_mv"], "pulse_mv")
    result["margin_ratio"] = ratio(result["model_margin_ui"], min(result["setup_ui"], result["hold_ui"]),
                                   "the retiming margin")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--out", default=None)
    parser.add_argument("--bits", type=int, default=288)
    parser.add_argument("--codes", default="",
                        help="trim_data,trim_clock,delay_data,delay_clock in place of training, for recorded runs")
    parser.add_argument("--standin", default="", help="cells replaced by behavioural stand-ins, comma-separated")
    args = parser.parse_args(argv)
    standins = [name for name in args.standin.split(",") if name]
    codes = None
    if args.codes:
        values = [int(value) for value in args.codes.split(",")]
        if len(values) != 4:
            parser.error("--codes takes four codes")
        codes = dict(zip(("trim_data", "trim_clock", "delay_data", "delay_clock"), values))
    result = figures(args.corner, args.out, args.bits, standins=standins, codes=codes)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
