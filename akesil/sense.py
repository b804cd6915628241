import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from akesil import lane, measure, ngspice, offset

ROOT = ngspice.ROOT
UI = lane.UI
PATTERN_BITS = 127        # one whole PRBS7 period
PATTERN_SEED = 0x7F
START = 1e-9              # first bit launched
TAIL = 2e-9               # after the last bit, longer than the receiver's latency
LOBE_WINDOW = 400e-12     # leading lobe looked for after each driver input edge, as in the lane
LEVEL = 40e-3             # sensitivity level, largest leading lobe of the run
LEVEL_RUNS = 3            # runs allowed to bring the largest leading lobe to LEVEL or just under it
LEVEL_AIM = 0.985         # the preamble reads the largest lobe up to 1.5% low against the whole pattern
LEVEL_FLOOR = 0.975       # a sensitivity run below this share of LEVEL is run again
LADDER_SPARE = 0.98       # search levels are aimed this much beyond their rung, the coarser step's lower lobes too
FIRST_SCALE = 0.75        # coupling scale of the short run that finds the lobe a unit of scale
MAX_STEP = 5e-12          # the lane's 20 ps ceiling reads the lobes 4% low against 2 ps, 5 ps 0.7%
SEARCH_STEP = 10e-12      # search runs: 1.2% lower lobes than 5 ps, the same errors, edges within 4 ps
MIN_EDGES = 8             # fewer output edges than this is a stopped output
PROBES = ["v(d)", "v(inp)", "v(inn)", "v(nrz)", "i(vafe)"]
# Levels of the search, as leading lobes at the receiver input: the rows' own levels and the
# lane's lobe at tt. A row is decided by a run at its level and never by a step of the ladder.
LADDER = (32e-3, 40e-3, 52e-3, 73e-3)
DELAY_CODE = 32           # the lane's data code, at which delay_head() copies rx_delay
HEAD_NODES = ("in", "a0", "d1", "n1")  # rx_delay's nodes up to the second stage's input
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SenseError(RuntimeError):
    pass


# CHANNEL

def coil_pair(scale):
    """The channel's coil pair with its facing coupling scaled; everything else as generated."""
    text = (ROOT / "channel/coils.spice").read_text()
    match = re.search(r"^\.subckt coil_pair\b.*?^\.ends coil_pair\s*$", text, re.S | re.M)
    if not match:
        raise SenseError("channel/coils.spice has no coil_pair")
    body = match.group(0)
    couplings = re.findall(r"^(K\S+\s+\S+\s+\S+\s+)([-+0-9.eE]+)\s*$", body, re.M)
    if len(couplings) != 1:
        raise SenseError(f"coil_pair has {len(couplings)} couplings, expected the facing one alone")
    coupling = float(couplings[0][1]) * scale
    if not 0 < coupling < 1:
        raise SenseError(f"scaled coupling {coupling:g} is no coupling")
    body = re.sub(r"^(K\S+\s+\S+\s+\S+\s+)([-+0-9.eE]+)\s*$", lambda m: f"{m.group(1)}{coupling:.6g}",
                  body, flags=re.M)
    return body.replace(".subckt coil_pair", ".subckt coil_pair_sense").replace(".ends coil_pair", ".ends coil_pair_sense")


# DECK

def delay_head(node, supply, prefix="load"):
    """rx_delay's input inverter and first stage at code 32, where the lane's data chain runs it.

    Code 32 sets bit 5 alone, so the first node's bit 5 load has its line low and its bit 4
    load sits on a line at vdd. The second stage's inverter loads the first node and drives
    a wire alone. Past the first stage's resistor the chain does not reach back to the
    input, so the input charge and edge are those of the whole cell."""
    return "\n".join([
        f"XM{prefix}inp {prefix}_a0 {node} {supply} {supply} sg13_lv_pmos w=1u l=0.13u ng=1",
        f"XM{prefix}inn {prefix}_a0 {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
        f"Cw_{prefix}_a0 {prefix}_a0 0 1f",
        f"XM{prefix}s1p {prefix}_d1 {prefix}_a0 {supply} {supply} sg13_lv_pmos w=3u l=0.13u ng=1",
        f"XM{prefix}s1n {prefix}_d1 {prefix}_a0 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1",
        f"XR{prefix}1 {prefix}_d1 {prefix}_n1 0 rppd w=0.5u l=4u",
        f"XM{prefix}v1b5 0 {prefix}_n1 0 0 sg13_lv_nmos w=1.595u l=0.5u ng=1",
        f"XM{prefix}v1b4 {supply} {prefix}_n1 {supply} 0 sg13_lv_nmos w=1.600u l=0.5u ng=1",
        f"Cw_{prefix}_n1 {prefix}_n1 0 1f",
        f"XM{prefix}s2p {prefix}_d2 {prefix}_n1 {supply} {supply} sg13_lv_pmos w=3u l=0.13u ng=1",
        f"XM{prefix}s2n {prefix}_d2 {prefix}_n1 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1",
        f"Cw_{prefix}_d2 {prefix}_d2 0 1f",
    ])


def spice_value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise SenseError(f"{text} is no SPICE number")
    return float(match.group(1)) * SCALES[match.group(2) or ""]


def devices_on(netlist, subckt, nodes, names=None):
    """Devices of a subcircuit with a terminal on any of nodes, each as its kind, model,
    terminals (renamed by names where listed) and sizes, sorted; instance names and
    comments are left out, so two netlists of the same circuit compare equal."""
    names = names or {}
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{subckt}\b[^\n]*\n(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise SenseError(f"the netlist holds no subcircuit {subckt}")
    found = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip().lower()
        if not line or line[0] in "*.":
            continue
        tokens = line.split()
        plain = [token for token in tokens[1:] if "=" not in token]
        sizes = {name: spice_value(value) for name, value in (token.split("=", 1) for token in tokens if "=" in token)}
        kind = tokens[0][0]
        if kind == "x" and len(plain) >= 2:
            terminals, model = plain[:-1], plain[-1]
            if "mos" in model:
                sizes.setdefault("ng", 1.0)
        elif kind in "rc" and len(plain) == 3:
            terminals, model = plain[:2], kind
            sizes["value"] = spice_value(plain[2])
        else:
            raise SenseError(f"{subckt}: cannot read the device line '{line}'")
        if not set(terminals) & set(nodes):
            continue
        found.append((kind, model, tuple(names.get(terminal, terminal) for terminal in terminals),
                      tuple(sorted((name, round(value, 21)) for name, value in sizes.items()))))
    return sorted(found)


def head_differences(cell_netlist, code=DELAY_CODE):
    """Devices of rx_delay's head at the code that the copy lacks, and those of the copy
    that the cell lacks; both empty when delay_head() is the cell's own head.

    The head is every device on the input, the input inverter's output and the first
    stage's two nodes. The cell's code lines are taken at their levels for the code."""
    names = {"in": "in", "vdd": "vdd", "vss": "0", "a0": "head_a0", "d1": "head_d1", "n1": "head_n1",
             "d2": "head_d2"}
    names.update({f"cb{bit}": "0" if (code >> bit) & 1 else "vdd" for bit in range(lane.CODE_BITS)})
    cell = devices_on(cell_netlist, "rx_delay", HEAD_NODES, names)
    copy = devices_on(f".subckt head in vdd\n{delay_head('in', 'vdd', 'head')}\n.ends head\n", "head",
                      [names[node] for node in HEAD_NODES])
    return [device for device in cell if device not in copy], [device for device in copy if device not in cell]


def stream():
    """Bits sent: the lane's preamble, which sets the latch, then the PRBS7 pattern."""
    return list(lane.PREAMBLE) + measure.prbs7(PATTERN_BITS, seed=PATTERN_SEED)


def stop_time(bits, tail=TAIL):
    return START + len(bits) * UI + tail


def transmitter(scale, changes):
    """Supplies, the data source, tx_driver and the scaled coil pair up to rx_afe's input."""
    return [
        coil_pair(scale),
        "* SUPPLIES",
        "* rx_afe has its own source so that its current is read alone.",
        "Vtx vdd_tx 0 {vdd}",
        "Vafe vdd_afe 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "* DATA, DRIVER AND COILS",
        lane.driven_input("data", "d", 0, changes),
        lane.static_source("enable", "enable", 1),
        "Xdrv d enable coilp coiln vdd_tx 0 tx_driver",
        "Xcoil coilp coiln inp inn 0 coil_pair_sense",
    ]


def deck(header, cells, scale, trim, bits, step=MAX_STEP, tail=TAIL):
    changes = [(START + index * UI, bit) for index, bit in enumerate(bits)]
    stop = stop_time(bits, tail)
    return "\n".join([
        "akesil receiver sensitivity",
        header,
        cells,
        f".include {lane.STDCELLS}",
        *transmitter(scale, changes),
        "* RECEIVE CHAIN",
        lane.static_source("hyst", "hyst_en", 1),
        lane.code_sources("t", lane.trim_code(*trim)),
        "Xafe inp inn itrimp itrimn hyst_en nrz nrzb vdd_afe 0 rx_afe",
        "Xtrim t5 t4 t3 t2 t1 t0 itrimp itrimn hyst_en vdd_rx 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f",
        "Cw_itrimn itrimn 0 2f",
        "* LOAD",
        "* The head of rx_delay at the lane's data code stands in for the whole delay cell, whose",
        "* 164 transistors would double the run's time.",
        delay_head("nrz", "vdd_rx"),
        "Cw_nrz nrz 0 5f",
        "Cw_nrzb nrzb 0 2f",
        "* As in the offset bench, a 1 Tohm shunt on every node lets the operating point start at -40 C.",
        ".option rshunt=1e12",
        f".tran {lane.STEP:.1e} {stop:.4e} 0 {step:.1e}",
        ".control", "run", f"wrdata waves.txt {' '.join(PROBES)}", ".endc",
        ".end",
    ])


# MEASUREMENTS

def leading_lobes(time, data, vdiff, vdd):
    """Leading lobe at the receiver input after each edge of the driver input, signed by the edge.

    The lobe is the larger excursion of either sign in the window, so a channel of the
    wrong sign reads negative instead of offering its trailing lobe."""
    edges, directions = measure.crossings(time, data, vdd / 2)
    keep = [(edge, direction) for edge, direction in zip(edges, directions) if edge + LOBE_WINDOW <= time[-1]]
    if not keep:
        raise SenseError("no edge at the driver input")
    times = [edge for edge, _ in keep]
    signs = np.asarray([direction for _, direction in keep])
    same = signs * np.asarray(measure.pulse_peaks(time, vdiff, times, LOBE_WINDOW, signs))
    other = signs * np.asarray(measure.pulse_peaks(time, vdiff, times, LOBE_WINDOW, -signs))
    return np.where(same >= -other, same, other)


def sample_phase(time, output, vdd, start):
    """Mean position of the output's edges in the bit, in seconds from the bit grid, or None if too few."""
    edges, _ = measure.crossings(time, output, vdd / 2)
    edges = edges[edges > start]
    if edges.size < MIN_EDGES:
        return None
    angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - start) / UI)))
    return (angle / (2 * np.pi)) % 1.0 * UI


def compare_bits(sent, first, time, output, vdd, start, most_latency):
    """Errors over the bits sent from index first on, every one of them counted.

    The output is sampled half a bit after the mean phase of its own edges, and the whole
    bits of latency are found by the alignment with fewest errors, at most most_latency.
    A bit whose sample would fall after the end of the run counts as an error, and so does
    every bit of an output with too few edges to have a phase, so a stopped or stuck output
    never reads as a short clean run."""
    sent = list(sent)
    counted = sent[first:]
    if not counted:
        raise ValueError("no bits to compare")
    phase = sample_phase(time, output, vdd, start)
    if phase is None:
        return {"errors": len(counted), "bits": len(counted), "latency": None}
    times = start + phase + UI / 2 + UI * np.arange(len(sent) + most_latency)
    inside = times[times <= time[-1]]
    if inside.size <= first:
        return {"errors": len(counted), "bits": len(counted), "latency": None}
    received = measure.sample(time, output, inside, vdd / 2)
    return measure.compare(counted, received[first:], 1, most_latency)


def mean_current_ma(time, current, start, stop):
    """Average current drawn over [start, stop], in mA; an ngspice source current is passed as drawn."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data")
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inner], [np.interp(stop, time, current)]])
    return 1e3 * float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def evaluate(time, waves, bits, vdd):
    lobes = leading_lobes(time, waves["v(d)"], waves["v(inp)"] - waves["v(inn)"], vdd)
    most_latency = int(TAIL / UI) - 1
    comparison = compare_bits(bits, len(lane.PREAMBLE), time, waves["v(nrz)"], vdd, START, most_latency)
    inverted = compare_bits(bits, len(lane.PREAMBLE), time, vdd - waves["v(nrz)"], vdd, START, most_latency)
    return {"errors": comparison["errors"], "bits": comparison["bits"], "latency": comparison["latency"],
            "inverted_errors": inverted["errors"],
            "pulse_mv": 1e3 * float(lobes.max()), "smallest_lobe_mv": 1e3 * float(lobes.min()),
            "afe_ma": mean_current_ma(time, -waves["i(vafe)"], START, time[-1])}


# SEARCH

def recovered_range(runs):
    """Smallest and largest level of the runs error-free at every point between them.

    runs maps a level to its error count. The range is the longest unbroken stretch of
    error-free levels in order; on a tie the one holding the sensitivity level, else the
    lower. None if no run is error-free."""
    levels = sorted(runs)
    stretches, current = [], []
    for level in levels:
        if runs[level] == 0:
            current.append(level)
        elif current:
            stretches.append(current)
            current = []
    if current:
        stretches.append(current)
    if not stretches:
        return None
    best = max(stretches, key=lambda s: (len(s), any(abs(level - LEVEL) < 1e-4 for level in s), -s[0]))
    return best[0], best[-1]


def ladder_plan(passed_at_level):
    """Levels to run after the sensitivity run: outward from it while each run is error-free.

    passed_at_level(level) runs one level and says whether it was error-free. Upward and
    downward from 40 mV each stop at the first failure. If the 40 mV run fails, the ladder
    is walked upward until a run passes and on until one fails, and downward only if none
    above passed."""
    index = LADDER.index(LEVEL)
    results = {}

    def walk(levels, stop_on):
        for level in levels:
            results[level] = passed_at_level(level)
            if results[level] == stop_on:
                return True
        return False

    if passed_at_level(LEVEL):
        results[LEVEL] = True
        walk(LADDER[index + 1:], False)
        walk(reversed(LADDER[:index]), False)
    else:
        results[LEVEL] = False
        above = LADDER[index + 1:]
        found = walk(above, True)
        if found:
            first = next(level for level in above if results[level])
            walk([level for level in above if level > first], False)
        else:
            below = list(reversed(LADDER[:index]))
            if walk(below, True):
                first = next(level for level in below if results[level])
                walk([level for level in below if level < first], False)
    return results


def levels(runs):
    return {run["pulse_mv"] * 1e-3: run["errors"] for run in runs}


class Bench:
    def __init__(self, header, cells, folder):
        self.header, self.cells = header, cells
        self.folder = Path(folder)
        self.vdd = offset.corner_vdd(header)
        self.bits = stream()
        self.runs = []
        self.per_scale = {}      # lobe a unit of coupling scale, for each step ceiling
        self.trim_code = None

    def trim(self):
        """The receiver's own code by the offset bench's search, hysteresis off."""
        session = offset.Session(offset.deck(self.header, self.cells), self.folder / "trim")
        try:
            result = offset.Receiver(session, self.vdd).trim()
        finally:
            session.close()
        self.trim_code = (int(result["code"] < 0), abs(result["code"]))
        return result

    def run(self, scale, step=MAX_STEP):
        folder = self.folder / f"run{len(self.runs)}"
        ngspice.run(deck(self.header, self.cells, scale, self.trim_code, self.bits, step), folder, "sense")
        waves = measure.read_wrdata(folder / "waves.txt", PROBES)
        time = waves[PROBES[0]][0]
        result = evaluate(time, {probe: value for probe, (_, value) in waves.items()}, self.bits, self.vdd)
        if result["pulse_mv"] <= 0:
            raise SenseError(f"no leading lobe of the edge's sign at scale {scale:g}")
        result.update(scale=scale, step_ps=step * 1e12)
        self.per_scale[step] = result["pulse_mv"] / scale
        return result

    def calibrate_scale(self):
        """Lobe a unit of coupling scale from the preamble alone, read up to its last lobe.

        The preamble's largest lobe lies within LEVEL_AIM of the whole pattern's (0.01% below
        it at tt, 1.4% at ss_cold), so the sensitivity run still lands just under its level."""
        folder = self.folder / "scale"
        bits = self.bits[:len(lane.PREAMBLE)]
        ngspice.run(deck(self.header, self.cells, FIRST_SCALE, self.trim_code, bits, tail=LOBE_WINDOW),
                    folder, "sense")
        waves = measure.read_wrdata(folder / "waves.txt", PROBES)
        time = waves[PROBES[0]][0]
        lobes = leading_lobes(time, waves["v(d)"][1], waves["v(inp)"][1] - waves["v(inn)"][1], self.vdd)
        if not lobes.max() > 0:
            raise SenseError(f"no leading lobe of the edge's sign at scale {FIRST_SCALE:g}")
        self.per_scale[MAX_STEP] = 1e3 * float(lobes.max()) / FIRST_SCALE

    def at_level(self, level, aim, step=MAX_STEP):
        """One run of the whole pattern with its largest leading lobe aimed at aim times level."""
        per_scale = self.per_scale.get(step, self.per_scale[MAX_STEP])
        result = self.run(level * 1e3 * aim / per_scale, step)
        self.runs.append(result)
        return result

    def sensitivity(self):
        """A run whose largest leading lobe is LEVEL or just under it."""
        for _ in range(LEVEL_RUNS):
            result = self.at_level(LEVEL, LEVEL_AIM)
            if LEVEL_FLOOR * LEVEL * 1e3 <= result["pulse_mv"] <= LEVEL * 1e3:
                return result
        raise SenseError(f"the largest leading lobe did not come to {LEVEL * 1e3:g} mV in {LEVEL_RUNS} runs: "
                         + ", ".join(f"{run['pulse_mv']:.2f} mV" for run in self.runs))


def figures(corner=None, folder=None, search=True):
    header, cells = ngspice.context(corner)
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/rxbench/sense" / (corner or "tt"))
    bench = Bench(header, cells, folder)
    trimmed = bench.trim()
    bench.calibrate_scale()

    # Sensitivity run
    sensitivity = bench.sensitivity()
    result = {"errors": sensitivity["errors"], "bits": sensitivity["bits"], "pulse_mv": sensitivity["pulse_mv"],
              "smallest_lobe_mv": sensitivity["smallest_lobe_mv"], "afe_ma": sensitivity["afe_ma"],
              "trim_code": trimmed["code"], "trip_mv": 1e3 * trimmed["trip"]}

    # Recovered range over the coupling scale
    # Levels below the sensitivity level are aimed a little under, those above a little over,
    # so each row's level is reached by a run that really holds it. The search runs take the
    # coarser step, and each reads its own level at that step.
    if search:
        def passed(level):
            if level == LEVEL:
                return sensitivity["errors"] == 0
            aim = 1 / LADDER_SPARE if level > LEVEL else LADDER_SPARE
            return bench.at_level(level, aim, SEARCH_STEP)["errors"] == 0

        ladder_plan(passed)
        found = recovered_range(levels(bench.runs))
        if found is None:
            print("no run recovered every bit: " + ", ".join(f"{run['pulse_mv']:.1f} mV {run['errors']} errors"
                                                            for run in sorted(bench.runs, key=lambda r: r["pulse_mv"])),
                  file=sys.stderr)
        else:
            result.update(smallest_mv=1e3 * found[0], largest_mv=1e3 * found[1])
    for run in sorted(bench.runs, key=lambda r: r["pulse_mv"]):
        inverted = ", the inverted data error-free" if run["errors"] and not run["inverted_errors"] else ""
        print(f"run at {run['pulse_mv']:.2f} mV (scale {run['scale']:.4f}, step {run['step_ps']:g} ps): "
              f"{run['errors']} errors in {run['bits']} bits{inverted}", file=sys.stderr)
    result["runs"] = len(bench.runs) + 1
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--out", default=None)
    parser.add_argument("--no-search", action="store_true", help="the 40 mV run alone")
    args = parser.parse_args(argv)
    result = figures(args.corner, args.out, search=not args.no_search)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
