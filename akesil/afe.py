import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from akesil import lane, measure, ngspice, offset, sense
from model import fit_afe

ROOT = ngspice.ROOT
NODES = ("ca", "cb", "detp", "detn")
# Blanking of the positive and the negative detector, either polarity
ACTIVE_HIGH = ("blkp", "blkn")
ACTIVE_LOW = ("blkpb", "blknb")
COIL_OHMS = offset.COIL_OHMS

# PULSE RUN
START = 1e-9
EDGE_GAP = 2e-9            # lone edges, each pulse and its blanking long over before the next
EDGES = 4                  # rising, falling, rising, falling
STOP = START + EDGES * EDGE_GAP
LOBE_WINDOW = sense.LOBE_WINDOW
CHAIN_WINDOW = 600e-12     # the chain's peak after the edge at the driver input
QUIET_WINDOW = 100e-12     # the chain's quiescent value is its mean just before each edge
SETTLE = 0.5e-9            # supply current is averaged from here on
MAX_STEP = sense.MAX_STEP

# BLANKING
BLANK_CENTRE = 350e-12     # of the 280 to 420 ps window: the edge furthest from it is the one printed

# POLES
AC_START, AC_STOP, AC_POINTS = 1e6, 500e9, 20
BAND_DROP = 30.0           # the fit runs up to where the gain has fallen this far below its low-frequency value
FIT_TOLERANCE = 0.002      # rms relative misfit that the lowest sufficient order must reach
MOST_POLES = 6
FIT_ITERATIONS = 12
DOUBLET = 0.3              # a pole with a zero this close, relatively, is a doublet and no pole of the chain
OUT_OF_BAND = 10.0         # roots this far above the band's top are the fit's own and are dropped


class AfeError(RuntimeError):
    pass


# NETLIST

def subckt_nodes(netlist, name):
    """Every token on the device lines of subcircuit name, its ports included.

    Continuation lines are joined first, and comments and parameters dropped, so a node
    that only appears in a comment or a nested subcircuit is not found."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise AfeError(f"the netlist holds no subcircuit {name}")
    lines = match.group(1).split("\n")
    nodes = set(lines[0].split())
    for line in lines[1:]:
        line = line.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        nodes.update(token.lower() for token in line.split()[1:] if "=" not in token)
    return {node.lower() for node in nodes}


def check_nodes(netlist):
    """The blanking pair that rx_afe names, active-high or active-low, positive detector first.

    A cell that names neither whole pair, or both, fails, so the polarity is never guessed."""
    nodes = subckt_nodes(netlist, "rx_afe")
    missing = [node for node in NODES if node not in nodes]
    if missing:
        raise AfeError(f"rx_afe has no node {', '.join(missing)}, which the bench probes")
    pairs = [pair for pair in (ACTIVE_HIGH, ACTIVE_LOW) if set(pair) <= nodes]
    if len(pairs) != 1:
        named = sorted(nodes & set(ACTIVE_HIGH + ACTIVE_LOW))
        raise AfeError(f"rx_afe must name exactly one blanking pair, {' and '.join(ACTIVE_HIGH)} (active high) "
                       f"or {' and '.join(ACTIVE_LOW)} (active low); it names {', '.join(named) or 'none of them'}")
    return pairs[0]


def pulse_probes(pair):
    if pair not in (ACTIVE_HIGH, ACTIVE_LOW):
        raise AfeError(f"{pair} is no blanking pair")
    return ["v(d)", "v(inp)", "v(inn)", "v(xafe.ca)", "v(xafe.cb)", "v(xafe.detp)", "v(xafe.detn)",
            *[f"v(xafe.{node})" for node in pair], "i(vafe)"]


# DECKS

def receiver(code, hyst=True):
    """rx_afe and its trim DAC at a signed trim code, loaded as in the offset bench."""
    return "\n".join([
        lane.static_source("hyst", "hyst_en", int(hyst)),
        lane.code_sources("t", lane.trim_code(int(code < 0), abs(code))),
        "Xafe inp inn itrimp itrimn hyst_en out outb vdd_afe 0 rx_afe",
        "Xtrim t5 t4 t3 t2 t1 t0 itrimp itrimn hyst_en vdd_rx 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f",
        "Cw_itrimn itrimn 0 2f",
        "Cw_out out 0 5f",
        "Cw_outb outb 0 2f",
    ])


def small_signal_deck(header, cells, code):
    """The chain's response at the operating point, then the slow ramp for both thresholds.

    The source sits in series with the coil's resistance, as in the offset bench, and the
    ramp is the model characterisation's own."""
    points = fit_afe.ramp_points()
    return "\n".join([
        "akesil front end response and thresholds",
        header,
        cells,
        "Vafe vdd_afe 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "* INPUT",
        "Vac src_p mid dc 0 ac 1",
        f"Vramp mid src_n PWL({fit_afe.pwl_points(points)})",
        f"Rcoil_p src_p inp {COIL_OHMS}",
        f"Rcoil_n inn src_n {COIL_OHMS}",
        "* RECEIVER",
        receiver(code),
        ".option rshunt=1e12",
        ".control",
        f"ac dec {AC_POINTS} {AC_START:.3e} {AC_STOP:.3e}",
        "let h = (v(xafe.ca) - v(xafe.cb)) / (v(inp) - v(inn))",
        "let hre = real(h)",
        "let him = imag(h)",
        "wrdata response.txt hre him",
        "destroy all",
        f"tran 0.1n {points[-1][0]:.4e} 0 0.2n",
        "let vin = v(inp) - v(inn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ramp.txt vin v(out)",
        "destroy all",
        ".endc",
        ".end",
    ])


def pulse_deck(header, cells, code, pair):
    """The corner's own pulse: tx_driver into the channel's coil pair, lone edges of both signs."""
    changes = [(START + index * EDGE_GAP, 1 - index % 2) for index in range(EDGES)]
    return "\n".join([
        "akesil front end pulse response",
        header,
        cells,
        f".include {lane.STDCELLS}",
        *sense.transmitter(1.0, changes),
        "* RECEIVER",
        receiver(code),
        sense.delay_head("out", "vdd_rx"),
        ".option rshunt=1e12",
        f".tran {lane.STEP:.1e} {STOP:.4e} 0 {MAX_STEP:.1e}",
        ".control", "run", f"wrdata waves.txt {' '.join(pulse_probes(pair))}", ".endc",
        ".end",
    ])


# POLES

def read_response(path):
    """Frequency and complex response from a wrdata file of the real and imaginary parts."""
    columns = measure.read_wrdata(path, ["hre", "him"])
    frequency, real = columns["hre"]
    return frequency, real + 1j * columns["him"][1]


def rational_fit(omega, response, poles, zeros):
    """Real polynomials N and D (D(0) = 1) with N/D fitting the response, by the
    Sanathanan-Koerner iteration: the linearised misfit N - H D is weighted by 1/|H D_last|,
    so the error is relative at every frequency. s is scaled by the band's top frequency."""
    scale = omega[-1]
    s = 1j * omega / scale
    weight = 1.0 / np.abs(response)
    denominator = np.ones_like(s)
    for _ in range(FIT_ITERATIONS):
        rows = weight / np.abs(denominator)
        numerator_columns = [s ** power for power in range(zeros + 1)]
        denominator_columns = [-response * s ** power for power in range(1, poles + 1)]
        matrix = np.column_stack(numerator_columns + denominator_columns) * rows[:, None]
        target = response * rows
        real_matrix = np.vstack([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])
        norms = np.linalg.norm(real_matrix, axis=0)
        solution = np.linalg.lstsq(real_matrix / norms, real_target, rcond=None)[0] / norms
        numerator = solution[:zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], s)
    fitted = np.polyval(numerator[::-1], s) / denominator
    misfit = float(np.sqrt(np.mean(np.abs(fitted / response - 1) ** 2)))
    pole_roots = np.roots(denominator_coefficients[::-1]) * scale
    zero_roots = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    return pole_roots, zero_roots, misfit


def chain_poles(frequency, response):
    """Time constants of the chain's poles, slowest first, in seconds.

    The response is fitted as a ratio of real polynomials with one zero fewer than poles,
    from its lowest frequency up to where its gain has fallen BAND_DROP below that
    frequency's. The lowest order that fits within FIT_TOLERANCE is taken. Roots more than
    OUT_OF_BAND above the band's top are dropped, a pole with a zero within DOUBLET of it
    cancels and is dropped too, and each pole's time constant is
    one over its magnitude, so a complex pair reads as two equal time constants. Returns
    the time constants and that of the band's top frequency."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 10:
        raise ValueError("the response needs at least ten frequencies with one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies do not rise from above zero")
    magnitude = np.abs(response)
    if not magnitude[0] > 0:
        raise ValueError("the response has no gain at its lowest frequency")
    fallen = np.flatnonzero(magnitude < magnitude[0] / BAND_DROP)
    if not fallen.size:
        raise ValueError(f"the gain does not fall {BAND_DROP:g} times within the sweep")
    last = fallen[0]
    if last < 10:
        raise ValueError(f"only {last} frequencies before the gain falls {BAND_DROP:g} times")
    omega, band = 2 * np.pi * frequency[:last], response[:last]
    for poles in range(1, MOST_POLES + 1):
        pole_roots, zero_roots, misfit = rational_fit(omega, band, poles, poles - 1)
        if misfit <= FIT_TOLERANCE:
            break
    else:
        raise ValueError(f"no fit of up to {MOST_POLES} poles comes within {FIT_TOLERANCE:.0%} "
                         f"(best misfit {misfit:.1%})")
    top = omega[-1]
    pole_roots = pole_roots[np.abs(pole_roots) <= OUT_OF_BAND * top]
    zero_roots = zero_roots[np.abs(zero_roots) <= OUT_OF_BAND * top]
    if np.any(pole_roots.real >= 0):
        raise ValueError(f"the fit has a pole in the right half plane: {pole_roots}")
    kept = [pole for pole in pole_roots
            if not any(abs(zero - pole) < DOUBLET * abs(pole) for zero in zero_roots)]
    if not kept:
        raise ValueError("the fit leaves no pole in the band that a zero does not cancel")
    return sorted(1.0 / abs(pole) for pole in kept)[::-1], 1.0 / top


def pole_figures(frequency, response):
    constants, band_top = chain_poles(frequency, response)
    # With one pole alone the next lies beyond the fitted band, so the band's top stands in
    # for it and the ratio printed is a lower bound.
    second = constants[1] if len(constants) > 1 else band_top
    return {"pole_ps": 1e12 * constants[0], "pole2_ps": 1e12 * second, "pole_ratio": constants[0] / second}


# THRESHOLDS

def thresholds(folder, vdd):
    """Both thresholds in mV at the input, from the slow ramp with hysteresis on.

    The positive one is the input that sets the latch, the negative one the magnitude of
    the input that resets it, each with the trimmed offset left in."""
    fit_afe.ramp_sweeps(folder)
    span = f"+-{fit_afe.SWEEP_MV:g} mV"
    try:
        rising, direction = fit_afe.sweep_crossing(Path(folder) / "rising.txt", vdd, True)
    except fit_afe.CharacterisationError as error:
        raise AfeError(f"the latch does not set once on the rising ramp within {span}: {error}") from None
    if direction != 1:
        raise AfeError("the latch output falls as the input rises")
    try:
        falling, direction = fit_afe.sweep_crossing(Path(folder) / "falling.txt", vdd, False)
    except fit_afe.CharacterisationError as error:
        raise AfeError(f"the latch does not reset once on the falling ramp within {span}: {error}") from None
    if direction != 1:
        raise AfeError("the latch output rises as the input falls")
    if not rising > falling:
        raise AfeError(f"the latch sets at {rising:.2f} mV and resets at {falling:.2f} mV, so it has no hysteresis")
    return {"threshold_pos_mv": rising, "threshold_neg_mv": -falling}


# PULSE MEASUREMENTS

def driver_edges(time, data, vdd):
    edges, directions = measure.crossings(time, data, vdd / 2)
    if edges.size == 0:
        raise AfeError("no edge at the driver input")
    return edges, directions


def larger_excursion(time, value, edge, window, sign):
    """The larger excursion of either sign in the window after the edge, signed by the edge,
    so a lobe of the wrong sign reads negative instead of offering its trailing lobe."""
    same = sign * measure.pulse_peaks(time, value, [edge], window, sign)[0]
    other = sign * measure.pulse_peaks(time, value, [edge], window, -sign)[0]
    return same if same >= -other else other


def pulse_gain(time, data, vin, chain, vdd):
    """Smaller of the two signs' pulse gains: the chain's peak less its quiescent value over
    the leading lobe at the input, the smallest edge of each sign."""
    edges, directions = driver_edges(time, data, vdd)
    keep = [(edge, sign) for edge, sign in zip(edges, directions)
            if edge - QUIET_WINDOW >= time[0] and edge + CHAIN_WINDOW <= time[-1]]
    if not keep:
        raise AfeError("no edge with room for the pulse after it")
    gains = {1: [], -1: []}
    for edge, sign in keep:
        lobe = larger_excursion(time, vin, edge, LOBE_WINDOW, sign)
        if not lobe > 0:
            raise AfeError(f"the input pulse after the edge at {edge:g} s leads with the other sign")
        quiet = (time >= edge - QUIET_WINDOW) & (time <= edge)
        quiescent = float(np.mean(chain[quiet])) if quiet.any() else float(np.interp(edge, time, chain))
        gains[int(sign)].append(larger_excursion(time, chain - quiescent, edge, CHAIN_WINDOW, sign) / lobe)
    missing = [name for sign, name in ((1, "rising"), (-1, "falling")) if not gains[sign]]
    if missing:
        raise AfeError(f"no {' or '.join(missing)} edge in the pulse run")
    return min(min(gains[1]), min(gains[-1]))


def blanking(time, data, detection, blanked, sign, vdd, window=EDGE_GAP - 0.2e-9):
    """Time from the end of each detection of one sign to the end of the other sign's blanking.

    For every driver edge of that sign the detection ends at the last fall of `detection`
    through vdd/2 within window of the edge, and the blanking at the last fall of `blanked`
    after it. Of the edges, the one furthest from BLANK_CENTRE is returned, so either end
    of the row sees the worst. A missing detection, a blanking that never starts or never
    ends within the window raises."""
    edges, directions = driver_edges(time, data, vdd)
    found = []
    for edge in edges[directions == sign]:
        stop = edge + window
        if stop > time[-1]:
            continue
        falls, fall_directions = measure.crossings(time, detection, vdd / 2)
        ends = falls[(fall_directions < 0) & (falls > edge) & (falls <= stop)]
        if ends.size == 0:
            raise AfeError(f"no detection ends within {window * 1e12:.0f} ps of the edge at {edge * 1e9:.3f} ns")
        end = ends[-1]
        if np.interp(stop, time, blanked) > vdd / 2:
            raise AfeError(f"the other detector is still blanked {window * 1e12:.0f} ps after the edge at "
                           f"{edge * 1e9:.3f} ns")
        crossings, crossing_directions = measure.crossings(time, blanked, vdd / 2)
        inside = (crossings > edge) & (crossings <= stop)
        if not np.any(inside & (crossing_directions > 0)) and not np.interp(edge, time, blanked) > vdd / 2:
            raise AfeError(f"the other detector is never blanked after the edge at {edge * 1e9:.3f} ns")
        releases = crossings[inside & (crossing_directions < 0)]
        if releases.size == 0:
            raise AfeError(f"the blanking never ends after the edge at {edge * 1e9:.3f} ns")
        found.append(releases[-1] - end)
    if not found:
        raise AfeError("no edge of that sign with room for its blanking")
    return max(found, key=lambda value: abs(value - BLANK_CENTRE))


def blanked(waves, pair, vdd):
    """Blanking of the positive and the negative detector as active-high levels."""
    if pair not in (ACTIVE_HIGH, ACTIVE_LOW):
        raise AfeError(f"{pair} is no blanking pair")
    positive, negative = (waves[f"v(xafe.{node})"] for node in pair)
    if pair == ACTIVE_LOW:
        return vdd - positive, vdd - negative
    return positive, negative


def pulse_figures(time, waves, vdd, pair):
    """Figures of the pulse run, and the reason for each that could not be measured."""
    data, vin = waves["v(d)"], waves["v(inp)"] - waves["v(inn)"]
    chain = waves["v(xafe.ca)"] - waves["v(xafe.cb)"]
    detp, detn = waves["v(xafe.detp)"], waves["v(xafe.detn)"]
    blkp, blkn = blanked(waves, pair, vdd)
    current = -waves["i(vafe)"]
    result, failures = {}, []
    for name, measurement in (
            ("pulse_gain", lambda: pulse_gain(time, data, vin, chain, vdd)),
            ("blank_set_ps", lambda: 1e12 * blanking(time, data, detp, blkn, 1, vdd)),
            ("blank_reset_ps", lambda: 1e12 * blanking(time, data, detn, blkp, -1, vdd)),
            ("afe_ma", lambda: sense.mean_current_ma(time, current, SETTLE, time[-1]))):
        try:
            result[name] = measurement()
        except (AfeError, ValueError) as error:
            failures.append(f"{name}: {error}")
    return result, failures


# BENCH

def trim(header, cells, folder):
    """The offset bench's search, hysteresis off, as the sense bench does it."""
    session = offset.Session(offset.deck(header, cells), folder)
    try:
        return offset.Receiver(session, offset.corner_vdd(header)).trim()
    finally:
        session.close()


def figures(corner=None, folder=None):
    header, cells = ngspice.context(corner)
    pair = check_nodes(cells)
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/afe" / (corner or "tt"))
    vdd = offset.corner_vdd(header)
    trimmed = trim(header, cells, folder / "trim")
    code = trimmed["code"]
    result = {"trim_code": code, "trip_mv": 1e3 * trimmed["trip"]}
    failures = []

    # Poles and thresholds
    # A measurement that fails is reported and the others are still printed; the bench
    # then exits non-zero, so no row reads a missing figure as a pass.
    small = folder / "small"
    ngspice.run(small_signal_deck(header, cells, code), small, "small")
    for name, measurement in (("poles", lambda: pole_figures(*read_response(small / "response.txt"))),
                              ("thresholds", lambda: thresholds(small, vdd))):
        try:
            result.update(measurement())
        except (AfeError, ValueError, fit_afe.CharacterisationError) as error:
            failures.append(f"{name}: {error}")

    # Pulse gain, blanking and current
    pulse = folder / "pulse"
    ngspice.run(pulse_deck(header, cells, code, pair), pulse, "pulse")
    probes = pulse_probes(pair)
    waves = measure.read_wrdata(pulse / "waves.txt", probes)
    time = waves[probes[0]][0]
    found, missed = pulse_figures(time, {probe: value for probe, (_, value) in waves.items()}, vdd, pair)
    result.update(found)
    return result, failures + missed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    result, failures = figures(args.corner, args.out)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
