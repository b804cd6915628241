"""Parameters of the lane's real-number models, fitted from short benches of the blocks."""
import argparse
import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from akesil import delay, measure, ngspice, window  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COILS = ROOT / "channel/coils.spice"
DRIVER_FIT_LIMIT = 0.15     # rms misfit over the peak that a driver fit may leave
CHANNEL_FIT_LIMIT = 0.25    # the same for the received pulse
FRONT_END_MISFIT_EDGES = 2.5  # output edges the front end model may miss in the replay run
FRONT_END_MISFIT_SHARE = 0.1  # or this share of them, whichever is more
FRONT_END_REFINED = 5        # coarse fits of the front end refined in a finer grid
CHARGES_MV_PS = (0.0, 25.0, 50.0, 100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0, 6400.0)
GRID = 2e-12                # uniform grid of the fits, the models' own step
CODE_BITS = 6

# PULSE BENCH TIMING
# Edges at 1, 3 and 5 ns stand alone, those from 6 ns come one and two bits apart.
DATA_EDGES = [(1.0e-9, 1), (3.0e-9, -1), (5.0e-9, 1), (6.0e-9, -1), (6.5e-9, 1),
              (7.0e-9, -1), (8.0e-9, 1)]
PULSE_STOP = 10e-9
EDGE = 30e-12               # bench data edge at the buffer input

# FRONT END BENCH TIMING
# A pulse of each amplitude and sign in turn, then pairs of opposite pulses closing in,
# each pair after a negative pulse that clears the latch.
AMPLITUDES = (0.3, 0.5, 0.7, 0.85, 1.0, 1.15, 1.3)
PAIR_GAPS = (200e-12, 300e-12, 400e-12, 500e-12)
SLOT = 1.5e-9               # room for a pulse and its trailing lobe
REPLAY_TOLERANCE = 2e-5     # replay points dropped where the curvature is below this share of the peak
REPLAY_LOBE_LIMIT = 0.05    # replayed lobe against the pulse bench's, largest relative difference
PULSE_SPAN = (-0.1e-9, 1.6e-9)  # part of the received pulse replayed, from its data edge
SWEEP_MV = 60.0             # threshold sweeps and ramp, each way
SWEEP_STEP_MV = 0.25
RAMP_MV_NS = 0.1            # hysteresis ramp, reads a threshold about 0.05 mV late at 0.5 ns of latch delay
RAMP_START = 20e-9          # the ramp first falls to -SWEEP_MV, so the latch starts reset
WINDOW_OFFSETS = (-44e-12, 44e-12)
WINDOW_STEP = 4e-12
WINDOW_PERIOD = 1e-9
WINDOW_FIRST_EDGE = 1e-9
TRIM_PROBE = 4              # magnitude used to measure the trim step


class CharacterisationError(RuntimeError):
    pass


# SOURCES

def pwl_points(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def logic_pwl(edges, vdd_text="{vdd}"):
    """A logic waveform starting low, with a linear edge of EDGE at each (time, sign)."""
    points = ["0 0"]
    level = 0
    for time, sign in edges:
        new = 1 if sign > 0 else 0
        if new == level:
            raise ValueError(f"edge at {time:g} s does not change the level")
        points.append(f"{time - EDGE / 2:.6e} {vdd_text if level else '0'}")
        points.append(f"{time + EDGE / 2:.6e} {vdd_text if new else '0'}")
        level = new
    return " ".join(points)


def code_sources(prefix, code, node_prefix=None):
    node_prefix = node_prefix or prefix
    lines = []
    for bit in range(CODE_BITS - 1, -1, -1):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"V{prefix}{bit} {node_prefix}{bit} 0 {level}")
    return "\n".join(lines)


def front_end(hyst, code, prefix="t"):
    """rx_afe with its trim DAC, loaded as in the lane by the delay cell's input."""
    return "\n".join([
        f"Vhyst hyst 0 {'{vdd}' if hyst else '0'}",
        code_sources(prefix, code),
        "Xafe inp inn itrimp itrimn hyst out outb vdd 0 rx_afe",
        f"Xdac {prefix}5 {prefix}4 {prefix}3 {prefix}2 {prefix}1 {prefix}0 itrimp itrimn vdd 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f",
        "Cw_itrimn itrimn 0 2f",
        "Xload outl out vdd 0 sg13g2_inv_1",
        "Cw_out out 0 5f",
        "Cw_outb outb 0 2f",
    ])


# DECKS

def pulse_deck(header, cells):
    """Driver, coil pair and front end: the coil current, the pulse at the receiver input
    and the latch output for lone edges and edges one and two bits apart."""
    return "\n".join([
        "model characterisation, driver, coils and front end",
        header, cells, f".include {STDCELLS}", f".include {COILS}",
        "Vdd vdd 0 {vdd}",
        f"Vdata dsrc 0 PWL({logic_pwl(DATA_EDGES)})",
        "Rdata dsrc dbuf 1k",
        "Xdata d dbuf vdd 0 sg13g2_buf_2",
        "Ven ensrc 0 {vdd}",
        "Renable ensrc enbuf 1k",
        "Xenable en enbuf vdd 0 sg13g2_buf_2",
        "Xdrv d en coilp coiln vdd 0 tx_driver",
        "Vsense coilp tp 0",
        "Xcoil tp coiln inp inn 0 coil_pair",
        front_end(True, 0),
        "* The loop reaches a rail only through the bridge, so a 1 Tohm shunt on every node",
        "* keeps the cold operating point from a singular matrix.",
        ".option rshunt=1e12",
        f".tran 2p {PULSE_STOP:.3e}",
        ".control", "run",
        "let vin = v(inp) - v(inn)",
        "wrdata pulse.txt i(vsense) vin v(d) v(out) i(l.xcoil.ltd)",
        ".endc", ".end",
    ])


def ramp_points():
    """Source points of the hysteresis ramp: down to -SWEEP_MV, up to +SWEEP_MV and back."""
    limit = SWEEP_MV * 1e-3
    span = 2 * SWEEP_MV / RAMP_MV_NS * 1e-9
    return [(0.0, 0.0), (RAMP_START, -limit), (RAMP_START + span, limit), (RAMP_START + 2 * span, -limit)]


def threshold_deck(header, cells):
    """The front end's trip point with hysteresis off at three trim codes, from dc sweeps of
    a source across its input, and its two thresholds with hysteresis on, from a slow ramp.

    A dc sweep of the latch with hysteresis on can settle in either state wherever both
    are solutions, and it read the thresholds with their signs swapped once the gain
    pairs were drawn as fingers. The ramp carries the latch state from point to point."""
    magnitude = TRIM_PROBE
    codes = (0, magnitude, (1 << 5) | magnitude)
    limit = SWEEP_MV * 1e-3
    points = ramp_points()
    lines = ["model characterisation, front end thresholds and trim step",
             header, cells, f".include {STDCELLS}",
             "Vdd vdd 0 {vdd}",
             "Vin inp inm dc 0",
             f"Vramp inm inn PWL({pwl_points(points)})",
             front_end(False, 0),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for index, code in enumerate(codes):
        for bit in range(CODE_BITS):
            level = "vdd" if (code >> bit) & 1 else "0"
            lines.append(f"alter vt{bit} dc = {'$&supply' if level == 'vdd' else 0}")
        lines += [f"dc Vin {-limit} {limit} {SWEEP_STEP_MV}m", f"wrdata trip{index}.txt v(out)", "destroy"]
    for bit in range(CODE_BITS):
        lines.append(f"alter vt{bit} dc = 0")
    lines += ["alter vhyst dc = $&supply",
              f"tran 0.1n {points[-1][0]:.4e} 0 0.2n",
              "let vin = v(inp) - v(inn)",
              "wrdata ramp.txt vin v(out)", "destroy",
              ".endc", ".end"]
    deck = "\n".join(lines)
    return deck.replace(".control", ".csparam supply={vdd}\n.control", 1)


def replay_coil(path=COILS):
    """coil_pair with the transmit coil cut down to its main inductor, whose current the replay forces.

    Forced at the coil's terminal, the current is shared with the transmit coil's
    capacitance to substrate, which swings otherwise than behind the driver's series
    capacitors, and the received lobe came out 9% large at tt."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt coil_pair\b.*?^\.ends coil_pair\s*$", text, re.S | re.M)
    if not match:
        raise CharacterisationError(f"{path}: no coil_pair")
    lines = match.group(0).splitlines()
    kept, inductor = [], None
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name == "ltd":
            inductor = f"Ltd tp tn {fields[3]}"
        elif name.startswith("k") or "rd" in name:
            kept.append(line)
    couplings = [line for line in kept if line.lower().startswith("k")]
    if inductor is None or len(couplings) != 1 or "ltd" not in couplings[0].lower():
        raise CharacterisationError(f"{path}: coil_pair has no transmit inductor Ltd coupled to the receive coil alone")
    return "\n".join([".subckt coil_pair_replay tp tn rp rn sub", inductor, *kept, ".ends coil_pair_replay"])


def replay_deck(header, cells, replay):
    """The transmit coil current replayed at known amplitudes, so that the front end takes
    its input from the receive coil as in the lane."""
    return "\n".join([
        "model characterisation, front end pulse response and blanking",
        header, cells, f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        replay_coil(),
        "* The transmit inductor carries the pulse bench's own current, so the receive coil's",
        "* inductance, resistance and capacitance stay the front end's source impedance. The",
        "* open transmit loop leaves out a reflected impedance of about 0.1 ohm.",
        f"Itx tn tp PWL({pwl_points(replay)})",
        "Rtx tn 0 1k",
        "Xcoil tp tn inp inn 0 coil_pair_replay",
        front_end(True, 0),
        f".tran 2p {replay[-1][0]:.4e} 0 4p",
        ".control", "run",
        "let vin = v(inp) - v(inn)",
        "wrdata replay.txt vin v(out)",
        ".endc", ".end",
    ])


def noise_deck(header, cells):
    """Input-referred noise at the first stage output, which the trim DAC shares as its ports."""
    return "\n".join([
        "model characterisation, front end input noise",
        header, cells, f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        "Vin inp inn dc 0 ac 1",
        front_end(True, 0),
        "* KLU breaks .noise, so this run takes the sparse solver.",
        ".options sparse",
        ".control",
        "noise v(itrimp, itrimn) Vin dec 20 1e6 4e10",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        ".endc", ".end",
    ])


def window_plan():
    """Clock edges and the (time, direction, offset) of each data toggle of the window bench.

    Each toggle lands on its own clock edge, rising and falling in turn, and each direction
    steps through the offsets."""
    offsets = np.arange(WINDOW_OFFSETS[0], WINDOW_OFFSETS[1] + 0.5 * WINDOW_STEP, WINDOW_STEP)
    toggles = []
    edge = WINDOW_FIRST_EDGE
    for offset in offsets:
        for rising in (True, False):
            edge += WINDOW_PERIOD
            toggles.append((edge + offset, rising, float(offset)))
    return toggles, edge + 2 * WINDOW_PERIOD


def window_deck(header, cells):
    """rx_flop clocked at 1 GHz, its data toggling at swept offsets from the clock edges,
    loaded by one deserialiser stage as in the lane."""
    toggles, stop = window_plan()
    edges = [(time, 1 if rising else -1) for time, rising, _ in toggles]
    return "\n".join([
        "model characterisation, retiming flop window",
        header, cells, f".include {STDCELLS}",
        "Vdd vdd 0 {vdd}",
        f"Vck cksrc 0 pulse(0 {{vdd}} {WINDOW_FIRST_EDGE - 20e-12:.4e} 40p 40p 460p {WINDOW_PERIOD:.4e})",
        "Rck cksrc ckin 200",
        "Xbck ck ckin vdd 0 sg13g2_buf_4",
        "Cw_ck ck 0 5f",
        f"Vd dsrc 0 PWL({logic_pwl(edges)})",
        "Rd dsrc din 200",
        "Xbd d din vdd 0 sg13g2_buf_2",
        "Cw_d d 0 5f",
        "Xdut d ck q qb vdd 0 rx_flop",
        "Xnext q ck sq vdd 0 rx_dff",
        "Cw_q q 0 3f",
        "Cw_qb qb 0 1f",
        f".tran 2p {stop:.4e}",
        ".control", "run",
        "wrdata window.txt v(ck) v(d) v(q)",
        ".endc", ".end",
    ])


def fit_window(folder, vdd):
    """Setup, hold, window centre and clock-to-q of the flop, in ps, by akesil.window's rules."""
    waves = measure.read_wrdata(Path(folder) / "window.txt", ["v(ck)", "v(d)", "v(q)"])
    time = waves["v(ck)"][0]
    clock = [moment for moment, direction in digital_edges(time, waves["v(ck)"][1], vdd) if direction > 0]
    data = digital_edges(time, waves["v(d)"][1], vdd)
    toggles, _ = window_plan()
    if len(data) != len(toggles):
        raise CharacterisationError(f"{len(data)} data edges, the bench sends {len(toggles)}")
    rising, offset, skew, level, delays = [], [], [], [], []
    for (moment, direction), (planned, up, nominal) in zip(data, toggles):
        edge = min(clock, key=lambda clock_edge: abs(clock_edge - planned + nominal))
        rising.append(up)
        offset.append(nominal)
        skew.append(moment - edge)
        level.append(float(np.interp(edge + 0.5e-9, time, waves["v(q)"][1])) / vdd)
        later = [q_time for q_time, _ in digital_edges(time, waves["v(q)"][1], vdd) if edge < q_time < edge + 0.5e-9]
        if later:
            delays.append(later[0] - edge)
    found = window.window(np.array(rising), np.array(offset), np.array(skew), np.array(level))
    if not delays:
        raise CharacterisationError("q never followed a clock edge in the window bench")
    found["clk_q_ps"] = 1e12 * float(np.median(delays))
    return found


# MODEL EQUATIONS
# The same equations as model/*.sv, in continuous time.

def damped_step(time, damping, natural):
    """Charge and current of a series RLC loop after a unit step, for unit final charge."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    decay = damping * natural
    if abs(damping - 1.0) < 1e-6:
        charge = 1.0 - np.exp(-decay * time) * (1.0 + decay * time)
        current = natural ** 2 * time * np.exp(-decay * time)
        return charge, current
    if damping > 1.0:
        spread = natural * math.sqrt(damping ** 2 - 1.0)
        charge = 1.0 - np.exp(-decay * time) * (np.cosh(spread * time) + decay / spread * np.sinh(spread * time))
        current = natural ** 2 / spread * np.exp(-decay * time) * np.sinh(spread * time)
    else:
        spread = natural * math.sqrt(1.0 - damping ** 2)
        charge = 1.0 - np.exp(-decay * time) * (np.cos(spread * time) + decay / spread * np.sin(spread * time))
        current = natural ** 2 / spread * np.exp(-decay * time) * np.sin(spread * time)
    return charge, current


def ramp_step_current(time, damping, natural, edge):
    """Current after a drive that ramps by one unit over edge, starting at time zero."""
    charge, _ = damped_step(time, damping, natural)
    later, _ = damped_step(np.asarray(time) - edge, damping, natural)
    return (charge - np.where(np.asarray(time) >= edge, later, 0.0)) / edge


def pulse_peak(damping, natural, edge):
    """Peak of the current after a unit ramp of the drive, per unit final charge."""
    time = np.arange(0, 2e-9, 0.2e-12)
    return float(np.max(ramp_step_current(time, damping, natural, edge)))


def coil_current(time, transitions, peak, damping, natural, edge, delay_s):
    """Coil current in A: one pulse of the transition's sign and of peak A at each transition."""
    scale = peak / pulse_peak(damping, natural, edge)
    total = np.zeros_like(np.asarray(time, dtype=float))
    for moment, sign in transitions:
        total += sign * scale * ramp_step_current(time - moment - delay_s, damping, natural, edge)
    return total


def trapezoidal(time, value, numerator, denominator):
    """A continuous filter stepped by the trapezoidal rule on a uniform grid, as the models
    step it, starting from rest at the first sample's value."""
    value = np.asarray(value, dtype=float)
    rate = 1.0 / (time[1] - time[0])
    b, a = signal.bilinear(numerator, denominator, rate)
    start = signal.lfilter_zi(b, a) * value[0]
    out, _ = signal.lfilter(b, a, value, zi=start)
    return out


def band_limit(time, value, natural, damping, gain=1.0):
    """A pole pair of unity gain at DC, times gain, on a uniform grid."""
    return trapezoidal(time, value, [gain * natural ** 2], [1.0, 2 * damping * natural, natural ** 2])


def received_voltage(time, current, mutual, natural, damping):
    """Received voltage: M di/dt through the receive coil's pole pair."""
    slope = np.gradient(current, time)
    return band_limit(time, mutual * slope, natural, damping)


def shaping(time, value, tau):
    """The front end's shaping, one real pole of unity gain at DC."""
    if tau <= 0:
        return np.asarray(value, dtype=float).copy()
    return trapezoidal(time, value, [1.0], [tau, 1.0])


def level_intervals(time, value, level, sign):
    """(start, end) of each stretch where sign * value is above sign * level, with the
    crossings interpolated; a stretch still open at the end ends at infinity."""
    inside = sign * np.asarray(value) > sign * level
    changes = np.flatnonzero(inside[1:] != inside[:-1]) + 1
    moments = []
    for index in changes:
        before, after = value[index - 1], value[index]
        moments.append(time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before))
    if inside[0]:
        moments.insert(0, time[0])
    if len(moments) % 2:
        moments.append(math.inf)
    return list(zip(moments[0::2], moments[1::2]))


def overdrive_charge(time, shaped, level, sign):
    """Running integral in V s of sign * shaped past level wherever it is past it, on a uniform grid."""
    past = np.maximum(sign * np.asarray(shaped, dtype=float) - level, 0.0)
    return np.concatenate([[0.0], np.cumsum(0.5 * (past[1:] + past[:-1]))]) * (time[1] - time[0])


def charge_moment(time, charge, start, end, needed):
    """First moment within (start, end) at which charge has grown by needed since start, else None."""
    if needed <= 0:
        return start
    begin = float(np.interp(start, time, charge)) + needed
    if float(np.interp(min(end, time[-1]), time, charge)) < begin:
        return None
    index = int(np.searchsorted(charge, begin))
    if index == 0:
        return start
    before, after = charge[index - 1], charge[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (begin - before) / (after - before))


def detections(time, shaped, set_mv, reset_mv, charge_mv_ps=0.0):
    """Stretches (start, end, sign, moment) past either threshold, sorted, with a function
    moment(from) of the first time after from that the stretch has charged the latch."""
    needed = charge_mv_ps * 1e-15
    found = []
    for sign, level in ((1, set_mv * 1e-3), (-1, reset_mv * 1e-3)):
        charge = overdrive_charge(time, shaped, level, sign) if needed > 0 else None
        for start, end in level_intervals(time, shaped, sign * level, sign):
            if charge is None:
                moment = (lambda accepted, end: accepted)
            else:
                moment = (lambda accepted, end, charge=charge: charge_moment(time, charge, accepted, end, needed))
            found.append((start, end, sign, moment))
    found.sort(key=lambda stretch: stretch[:3])
    return found


def accepted_edges(stretches, blank, delay_s, start_high):
    """Output edges of the latch on the stretches of detections, with blanking blank."""
    state = 1 if start_high else -1
    blocked_until = {1: -math.inf, -1: -math.inf}
    edges = []
    for start, end, sign, moment in stretches:
        accepted = max(start, blocked_until[sign])
        if accepted >= end:
            continue
        accepted = moment(accepted, end)
        if accepted is None:
            continue
        blocked_until[-sign] = end + blank
        if sign != state:
            state = sign
            edges.append((accepted + delay_s, sign))
    return edges


def latch_edges(time, shaped, set_mv, reset_mv, blank, delay_s, start_high, charge_mv_ps=0.0):
    """Output edges (time, direction) of the hysteresis latch on the shaped input in V.

    Above set_mv the latch sets and below -reset_mv it resets, once its overdrive past
    the threshold, integrated from the moment blanking lets it, reaches charge_mv_ps.
    An accepted detection blocks the other sign until blank after it ends. Each output
    edge follows its acceptance by delay_s."""
    return accepted_edges(detections(time, shaped, set_mv, reset_mv, charge_mv_ps), blank, delay_s, start_high)


def ramp_lag_mv(charge_mv_ps):
    """Overdrive at which the hysteresis ramp has given a detection its charge, in mV."""
    return math.sqrt(2.0 * charge_mv_ps * RAMP_MV_NS * 1e-3)


# WAVEFORM READING

def uniform(time, value, start, stop):
    grid = np.arange(start, stop, GRID)
    return grid, np.interp(grid, time, value)


def digital_edges(time, value, vdd):
    times, directions = measure.crossings(time, value, vdd / 2)
    return list(zip(times.tolist(), directions.tolist()))


def read_pulse(folder, vdd):
    waves = measure.read_wrdata(Path(folder) / "pulse.txt", ["i(vsense)", "vin", "v(d)", "v(out)", "i(l.xcoil.ltd)"])
    time = waves["i(vsense)"][0]
    found = {name: value for name, (_, value) in waves.items()}
    data = digital_edges(time, found["v(d)"], vdd)
    if [direction for _, direction in data] != [sign for _, sign in DATA_EDGES]:
        raise CharacterisationError(f"driver input edges {data} do not follow the bench pattern")
    return time, found, data


# FITS

def fit_driver(time, current, transitions):
    """Peak, damping, natural frequency, edge and delay of the coil current pulses."""
    grid, measured = uniform(time, current, transitions[0][0] - 0.3e-9, transitions[-1][0] + 1.5e-9)
    peak0 = float(np.max(np.abs(measured)))
    if not peak0 > 1e-4:
        raise CharacterisationError(f"coil current peak {peak0 * 1e3:.3g} mA, the driver does not drive")

    def residual(params):
        peak, damping, natural, edge, delay_s = params
        model = coil_current(grid, transitions, peak, damping, natural * 1e9, edge * 1e-12, delay_s * 1e-12)
        return (model - measured) / peak0

    start = [peak0, 1.1, 12.0, 40.0, 60.0]
    bounds = ([0.2 * peak0, 0.3, 2.0, 5.0, -50.0], [3 * peak0, 4.0, 60.0, 200.0, 400.0])
    fit = optimize.least_squares(residual, start, bounds=bounds, x_scale=[peak0, 0.1, 1.0, 10.0, 10.0])
    peak, damping, natural, edge, delay_s = fit.x
    error = float(np.sqrt(np.mean(fit.fun ** 2)))
    if error > DRIVER_FIT_LIMIT:
        raise CharacterisationError(f"the driver model misses the coil current by {error:.2f} of its peak rms")
    return {"peak_ma": peak * 1e3, "damping": damping, "natural_grad_s": natural,
            "edge_ps": edge, "delay_ps": delay_s, "fit_error": error}


def fit_channel(time, received, transitions, driver):
    """Mutual inductance and the receive coil's pole pair, from the model's own current."""
    grid, measured = uniform(time, received, transitions[0][0] - 0.3e-9, transitions[-1][0] + 1.5e-9)
    current = coil_current(grid, transitions, driver["peak_ma"] * 1e-3, driver["damping"],
                           driver["natural_grad_s"] * 1e9, driver["edge_ps"] * 1e-12,
                           driver["delay_ps"] * 1e-12)
    scale = float(np.max(np.abs(measured)))
    if not scale > 1e-4:
        raise CharacterisationError(f"received pulse {scale * 1e3:.3g} mV, nothing reaches the receiver")

    measured_peak = lobe_peaks(grid, measured, transitions)[0]

    # The peak of the leading lobe is weighted as much as the whole waveform, because the
    # latch decides on it.
    def residual(params):
        mutual, natural, damping = params
        model = received_voltage(grid, current, mutual * 1e-12, natural * 1e9, damping)
        peak = lobe_peaks(grid, model, transitions, check=False)[0]
        shape = (model - measured) / scale
        return np.concatenate([shape, [math.sqrt(shape.size) * (peak - measured_peak) / measured_peak]])

    best = None
    for natural0 in (25.0, 45.0, 70.0):
        fit = optimize.least_squares(residual, [128.0, natural0, 0.7],
                                     bounds=([5.0, 5.0, 0.1], [2000.0, 300.0, 5.0]))
        if best is None or fit.cost < best.cost:
            best = fit
    mutual, natural, damping = best.x
    model = received_voltage(grid, current, mutual * 1e-12, natural * 1e9, damping)
    error = float(np.sqrt(np.mean(best.fun[:-1] ** 2)))
    if error > CHANNEL_FIT_LIMIT:
        raise CharacterisationError(f"the channel model misses the received pulse by {error:.2f} of its peak rms")
    return {"mutual_ph": mutual, "natural_grad_s": natural, "damping": damping,
            "fit_error": error,
            "model_peak_mv": 1e3 * lobe_peaks(grid, model, transitions)[0],
            "measured_peak_mv": 1e3 * lobe_peaks(grid, measured, transitions)[0],
            "trail_ratio": lobe_peaks(grid, measured, transitions)[1]}


def lobe_peaks(time, value, transitions, span=0.5e-9, check=True):
    """Smallest leading lobe (V) over the transitions, and the largest trailing share of it."""
    leading, trailing = [], []
    for moment, sign in transitions:
        inside = (time > moment) & (time < moment + span)
        if not inside.any():
            raise CharacterisationError(f"no samples after the edge at {moment:g} s")
        part = sign * np.asarray(value)[inside]
        if check and np.argmax(part) > np.argmin(part):
            raise CharacterisationError(f"the pulse after the edge at {moment:g} s leads with the "
                                        "opposite sign, so the coupling or a winding is reversed")
        leading.append(float(part.max()))
        trailing.append(float(-part.min()) / float(part.max()))
    return min(leading), max(trailing)


def read_sweep(path):
    """Sweep values and v(out) of a dc sweep file with a header line."""
    lines = Path(path).read_text().split("\n")
    if len(lines) < 3 or lines[0].split()[1:] != ["v(out)"]:
        raise CharacterisationError(f"{path}: not a sweep of v(out)")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharacterisationError(f"{path}: a line that is not two numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: expected two columns of numbers")
    sweep = data[:, 0]
    if not (np.all(np.diff(sweep) > 0) or np.all(np.diff(sweep) < 0)):
        raise CharacterisationError(f"{path}: the sweep is not monotonic")
    return sweep, data[:, 1]


def sweep_crossing(path, vdd, rising_input):
    """Input voltage in mV at which v(out) crosses half the supply in a dc sweep file."""
    sweep, out = read_sweep(path)
    if np.all(np.diff(sweep) > 0) != rising_input:
        raise CharacterisationError(f"{path}: the sweep does not run the way the bench sets it")
    if not rising_input:
        sweep, out = sweep[::-1], out[::-1]
    times, directions = measure.crossings(sweep, out, vdd / 2)
    if times.size != 1:
        raise CharacterisationError(f"{path}: the output crosses {times.size} times in the sweep, expected once")
    return 1e3 * float(times[0]), int(directions[0])


def ramp_sweeps(folder):
    """rising.txt and falling.txt, as dc sweep files, from the two slopes of ramp.txt.

    Each slope keeps only the points where the input moves on, so a repeated time point
    does not break the sweep's order."""
    folder = Path(folder)
    lines = (folder / "ramp.txt").read_text().split("\n")
    if len(lines) < 3 or lines[0].split() != ["time", "vin", "v(out)"]:
        raise CharacterisationError(f"{folder / 'ramp.txt'}: not a ramp of vin and v(out)")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharacterisationError(f"{folder / 'ramp.txt'}: a line that is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{folder / 'ramp.txt'}: expected three columns of numbers")
    points = ramp_points()
    for name, (start, stop), rising in (("rising.txt", (points[1][0], points[2][0]), True),
                                        ("falling.txt", (points[2][0], points[3][0]), False)):
        part = data[(data[:, 0] >= start) & (data[:, 0] <= stop)]
        kept, last = [], None
        for _, vin, out in part:
            if last is None or (vin > last if rising else vin < last):
                kept.append((vin, out))
                last = vin
        if len(kept) < 10 or abs(kept[-1][0] - kept[0][0]) < SWEEP_MV * 1e-3:
            raise CharacterisationError(f"{folder / 'ramp.txt'}: the ramp does not cover its {name[:-4]} slope")
        (folder / name).write_text("\n".join([" vin v(out)"] + [f" {vin:.8e} {out:.8e}" for vin, out in kept]) + "\n")


def fit_thresholds(folder, vdd):
    """Offset, trim step of each sign, and both thresholds, input-referred in mV.

    The offset is the input at which the latch with hysteresis off changes state, with
    its sign turned so that offset plus input is what the latch sees."""
    folder = Path(folder)
    trips = []
    for index in range(3):
        trip, direction = sweep_crossing(folder / f"trip{index}.txt", vdd, True)
        if direction != 1:
            raise CharacterisationError("with hysteresis off the output falls as the input rises")
        trips.append(trip)
    offset = -trips[0]
    step_sign0 = (trips[0] - trips[1]) / TRIM_PROBE
    step_sign1 = (trips[0] - trips[2]) / TRIM_PROBE
    set_trip, direction = sweep_crossing(folder / "rising.txt", vdd, True)
    if direction != 1:
        raise CharacterisationError("with hysteresis on the output falls as the input rises")
    reset_trip, direction = sweep_crossing(folder / "falling.txt", vdd, False)
    if direction != 1:
        raise CharacterisationError("with hysteresis on the output rises as the input falls")
    if not set_trip - reset_trip > 0:
        raise CharacterisationError(f"with hysteresis on the latch sets at {set_trip:.2f} mV and resets at "
                                    f"{reset_trip:.2f} mV, so it has no hysteresis")
    return {"offset_mv": offset, "trim_step_sign0_mv": step_sign0, "trim_step_sign1_mv": step_sign1,
            "set_mv": set_trip + offset, "reset_mv": -(reset_trip + offset),
            "trip_mv": trips[0], "set_trip_mv": set_trip, "reset_trip_mv": reset_trip}


def replay_plan(pulse_time, pulse_value):
    """Source points and the (time, amplitude) of each pulse of the replay bench.

    pulse_value is the transmit coil current of a rising data edge, pulse_time from that edge."""
    events = [(SLOT, -1.0)]
    moment = 2 * SLOT
    for amplitude in AMPLITUDES:
        events += [(moment, amplitude), (moment + SLOT, -amplitude)]
        moment += 2 * SLOT
    for gap in PAIR_GAPS:
        events += [(moment, 1.0), (moment + gap, -1.0), (moment + gap + SLOT, 1.0), (moment + gap + 2 * SLOT, -1.0)]
        moment += gap + 3 * SLOT
    grid = np.arange(0.0, moment + SLOT, 2e-12)
    value = np.zeros_like(grid)
    for start, amplitude in events:
        value += amplitude * np.interp(grid - start, pulse_time, pulse_value, left=0.0, right=0.0)
    tolerance = REPLAY_TOLERANCE * float(np.max(np.abs(pulse_value)))
    keep = np.concatenate([[True], np.abs(np.diff(value, 2)) > tolerance, [True]])
    keep[::10] = True
    return list(zip(grid[keep].tolist(), value[keep].tolist())), events


def replay_lobe_ratio(time, vin, events, pulse_time, pulse_vin, first, span=0.5e-9):
    """Leading lobe of the replay's unit positive pulse over that of the pulse bench's first edge.

    The replay drives the coil pair with the pulse bench's own current, so the two lobes
    differ only by the transmit loop left open. A ratio off by more than REPLAY_LOBE_LIMIT
    means the replay does not stand for the received pulse."""
    starts = [start for start, amplitude in events if amplitude == 1.0]
    if not starts:
        raise CharacterisationError("the replay plan has no pulse of unit amplitude")
    start = starts[0]
    inside = (time > start) & (time < start + span)
    before = (pulse_time > first) & (pulse_time < first + span)
    if not inside.any() or not before.any():
        raise CharacterisationError("no samples of the unit pulse in the replay or the pulse bench")
    settled = np.interp(start, time, vin)
    replayed = float(np.max(vin[inside])) - settled
    measured = float(np.max(pulse_vin[before])) - float(np.median(pulse_vin[pulse_time < first]))
    if not measured > 0:
        raise CharacterisationError(f"the pulse bench's first lobe is {measured * 1e3:.3g} mV")
    ratio = replayed / measured
    if abs(ratio - 1.0) > REPLAY_LOBE_LIMIT:
        raise CharacterisationError(f"the replayed lobe is {replayed * 1e3:.2f} mV against {measured * 1e3:.2f} mV "
                                    "in the pulse bench")
    return ratio


def fit_front_end(time, vin, out, vdd, thresholds):
    """Shaping pole, detection charge, blanking time and propagation delay that make the
    model's latch edges those of the front end for the same input.

    The thresholds of the model sit below those the ramp read by the overdrive at which
    the ramp supplies the charge, so that the model on the same ramp reads them too."""
    grid, value = uniform(time, vin, 0.0, time[-1])
    measured = digital_edges(time, out, vdd)
    if len(measured) < 4:
        raise CharacterisationError(f"the front end output made {len(measured)} edges in the replay run, so it "
                                    f"does not detect its corner's pulse at up to {max(AMPLITUDES)} times its size")
    start_high = out[0] > vdd / 2
    offset = thresholds["offset_mv"] * 1e-3

    def search(taus, charges, blanks):
        found = []
        for tau in taus:
            shaped = shaping(grid, value + offset, tau * 1e-12)
            for charge in charges:
                lag = ramp_lag_mv(charge)
                set_mv, reset_mv = thresholds["set_mv"] - lag, thresholds["reset_mv"] - lag
                if not (set_mv > 0 and reset_mv > 0):
                    continue
                stretches = detections(grid, shaped, set_mv, reset_mv, charge)
                for blank in blanks:
                    edges = accepted_edges(stretches, blank * 1e-12, 0.0, start_high)
                    cost, delay_s = edge_mismatch(edges, measured)
                    found.append(((cost, tau, charge, blank), tau, charge, blank, delay_s))
        return sorted(found)

    # The cost is sharp in the blanking time, so each of the best few coarse points is refined.
    coarse = search(np.arange(0.0, 1000.1, 25.0), CHARGES_MV_PS, np.arange(0.0, 800.1, 25.0))
    if not coarse:
        raise CharacterisationError("no detection charge leaves both thresholds above zero")
    best = coarse[0]
    for _, tau0, charge0, blank0, _ in coarse[:FRONT_END_REFINED]:
        charges = ({charge0 * 2 ** (step / 8) for step in range(-4, 5)} if charge0 > 0
                   else {0.0, CHARGES_MV_PS[1] / 2})
        refined = search(np.arange(max(tau0 - 25.0, 0.0), tau0 + 25.1, 5.0), sorted(charges),
                         np.arange(max(blank0 - 25.0, 0.0), blank0 + 25.1, 5.0))
        if refined and refined[0] < best:
            best = refined[0]
    (cost, _, _, _), tau, charge, blank, delay_s = best
    if cost > max(FRONT_END_MISFIT_EDGES, FRONT_END_MISFIT_SHARE * len(measured)):
        raise CharacterisationError(f"the front end model misses {cost:.1f} of the front end's {len(measured)} "
                                    "output edges in the replay run, so it cannot stand for it")
    lag = ramp_lag_mv(charge)
    return {"tau_ps": float(tau), "charge_mv_ps": float(charge), "blank_ps": float(blank),
            "delay_ps": 1e12 * delay_s, "set_mv": thresholds["set_mv"] - lag,
            "reset_mv": thresholds["reset_mv"] - lag, "ramp_set_mv": thresholds["set_mv"],
            "ramp_reset_mv": thresholds["reset_mv"], "mismatch": cost, "edges": len(measured)}


def edge_mismatch(model, measured, tolerance=150e-12):
    """Cost of the model's edges against the measured ones, and the mean delay between them.

    An edge with no partner of the same direction within tolerance after the delay costs
    one, and the spread of the matched delays adds a fraction."""
    if not model:
        return len(measured), 0.0
    model_times = np.array([time for time, _ in model])
    pairs = []
    unmatched = 0
    used = set()
    for time, direction in measured:
        candidates = [index for index, (other, sign) in enumerate(model)
                      if sign == direction and index not in used and -50e-12 < time - other < 500e-12]
        if not candidates:
            unmatched += 1
            continue
        index = min(candidates, key=lambda index: abs(time - model_times[index]))
        used.add(index)
        pairs.append(time - model_times[index])
    unmatched += len(model) - len(used)
    if not pairs:
        return unmatched + len(measured), 0.0
    pairs = np.asarray(pairs)
    delay_s = float(np.median(pairs))
    spread = float(np.sqrt(np.mean((pairs - delay_s) ** 2)))
    return unmatched + spread / tolerance, delay_s


def noise_rms_mv(folder, tau):
    """Input-referred rms noise in mV within the model's shaping pole and 20 GHz."""
    waves = measure.read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])
    frequency, density = waves["inoise_spectrum"]
    if frequency.size < 10 or not np.all(density >= 0):
        raise CharacterisationError("noise run gave no usable input noise spectrum")
    weight = 1.0 / (1.0 + (2 * math.pi * frequency * tau) ** 2)
    return 1e3 * math.sqrt(float(np.trapezoid(density ** 2 * weight, frequency)))


def delay_params(found):
    """Base delay and bit weights in ps from the delay bench's figures in s."""
    table = delay.table_from_figures(found)
    weights = [table[1 << bit] - table[0] for bit in range(CODE_BITS)]
    if any(not weight > 0 for weight in weights):
        raise CharacterisationError(f"bit weights {weights} s: a bit that does not add delay")
    return {"base_ps": 1e12 * table[0], "weights_ps": [1e12 * weight for weight in weights],
            "step_ps": 1e12 * found.get("step", math.nan), "range_ps": 1e12 * found.get("range", math.nan)}


def neighbour_ratio(path=COILS):
    """Coupling of a receive coil to a neighbouring transmit coil over the facing coupling."""
    text = Path(path).read_text()
    couplings = dict(re.findall(r"^K(\w+)\s+\S+\s+\S+\s+([-+0-9.eE]+)", text, re.M))
    try:
        facing = float(couplings["td_rd"])
        neighbour = float(couplings["ta_rd"])
    except KeyError as missing:
        raise CharacterisationError(f"{path}: coupling {missing} not found") from None
    return neighbour / facing


# PARAMETER FILE

def cells_digest(cells):
    """sha256 of the cell netlist text that a parameter set was fitted on."""
    return hashlib.sha256(cells.encode()).hexdigest()


def svh_text(params, command, cells=None):
    rows = [
        ("DRIVER_PEAK_MA", params["driver"]["peak_ma"], "coil current peak of one transition"),
        ("DRIVER_DAMPING", params["driver"]["damping"], "transmit loop damping ratio"),
        ("DRIVER_NATURAL_GRAD_S", params["driver"]["natural_grad_s"], "transmit loop natural frequency"),
        ("DRIVER_EDGE_PS", params["driver"]["edge_ps"], "bridge edge"),
        ("DRIVER_DELAY_PS", params["driver"]["delay_ps"], "driver input to the start of the bridge edge"),
        ("CHANNEL_MUTUAL_PH", params["channel"]["mutual_ph"], "facing coils"),
        ("CHANNEL_NATURAL_GRAD_S", params["channel"]["natural_grad_s"], "receive coil against its load"),
        ("CHANNEL_DAMPING", params["channel"]["damping"], "receive coil against its load"),
        ("CHANNEL_NEIGHBOUR_RATIO", params["channel"]["neighbour_ratio"], "coupling of each neighbour over the facing one"),
        ("CHANNEL_XTALK_MV", params["channel"]["xtalk_mv"], "crosstalk peak of one neighbour transition"),
        ("CHANNEL_PULSE_MV", params["channel"]["model_peak_mv"], "received leading lobe of the model"),
        ("AFE_OFFSET_MV", params["afe"]["offset_mv"], "input-referred offset, added to the input"),
        ("AFE_TRIM_STEP_SIGN0_MV", params["afe"]["trim_step_sign0_mv"], "input-referred change a code step, sign bit low"),
        ("AFE_TRIM_STEP_SIGN1_MV", params["afe"]["trim_step_sign1_mv"], "input-referred change a code step, sign bit high"),
        ("AFE_SET_MV", params["afe"]["set_mv"], "shaped input above it charges a set detection"),
        ("AFE_RESET_MV", params["afe"]["reset_mv"], "shaped input below its negative charges a reset detection"),
        ("AFE_TAU_PS", params["afe"]["tau_ps"], "shaping pole"),
        ("AFE_CHARGE_MV_PS", params["afe"]["charge_mv_ps"], "overdrive integrated over time that accepts a detection"),
        ("AFE_BLANK_PS", params["afe"]["blank_ps"], "a detection blocks the other sign this long"),
        ("AFE_DELAY_PS", params["afe"]["delay_ps"], "threshold crossing to latch output"),
        ("AFE_NOISE_MV", params["afe"]["noise_mv"], "input-referred rms noise within the shaping pole"),
        ("DELAY_BASE_PS", params["delay"]["base_ps"], "delay cell at code 0"),
    ]
    rows += [(f"DELAY_WEIGHT{bit}_PS", params["delay"]["weights_ps"][bit], f"bit {bit}") for bit in range(CODE_BITS)]
    rows += [
        ("FLOP_CENTRE_PS", params["flop"]["centre_ps"], "sampling window centre after the clock edge"),
        ("FLOP_WINDOW_PS", params["flop"]["window_ps"], "setup plus hold"),
        ("FLOP_CLK_Q_PS", params["flop"]["clk_q_ps"], "clock to q"),
    ]
    lines = [f"// Generated by `{command}`. Do not edit, run it again.",
             f"// Corner {params['corner']}, from the schematic."]
    if cells is not None:
        lines.append(f"// Cells sha256 {cells_digest(cells)}")
    lines += ["`ifndef MODEL_PARAMS_SVH", "`define MODEL_PARAMS_SVH"]
    for name, value, note in rows:
        if not math.isfinite(float(value)):
            raise CharacterisationError(f"{name} is not a number")
        lines.append(f"`define {name} {float(value):.6g} // {note}")
    lines.append("`endif")
    return "\n".join(lines) + "\n"


# RUNS

def corner_vdd(header):
    match = re.search(r"\.param vdd=([0-9.]+)", header)
    if not match:
        raise CharacterisationError("the header sets no vdd")
    return float(match.group(1))


def characterise(header, cells, folder, corner_name):
    folder = Path(folder)
    vdd = corner_vdd(header)
    params = {"corner": corner_name, "vdd": vdd}

    # Driver and channel
    ngspice.run(pulse_deck(header, cells), folder / "pulse", "pulse")
    time, waves, data = read_pulse(folder / "pulse", vdd)
    params["driver"] = fit_driver(time, waves["i(vsense)"], data)
    channel = fit_channel(time, waves["vin"], data, params["driver"])
    channel["neighbour_ratio"] = neighbour_ratio()
    channel["xtalk_mv"] = abs(channel["neighbour_ratio"]) * channel["model_peak_mv"]
    params["channel"] = channel

    # Front end thresholds and trim
    ngspice.run(threshold_deck(header, cells), folder / "threshold", "threshold")
    ramp_sweeps(folder / "threshold")
    afe = fit_thresholds(folder / "threshold", vdd)

    # Front end pulse response and blanking
    first = data[0][0]
    inside = (time >= first + PULSE_SPAN[0]) & (time <= first + PULSE_SPAN[1])
    pulse_time = time[inside] - first
    current = waves["i(l.xcoil.ltd)"][inside] - np.median(waves["i(l.xcoil.ltd)"][time < first])
    replay, events = replay_plan(pulse_time, current)
    ngspice.run(replay_deck(header, cells, replay), folder / "replay", "replay")
    replayed = measure.read_wrdata(folder / "replay" / "replay.txt", ["vin", "v(out)"])
    afe["replay_lobe_ratio"] = replay_lobe_ratio(replayed["vin"][0], replayed["vin"][1], events,
                                                 time, waves["vin"], first)
    afe.update(fit_front_end(replayed["vin"][0], replayed["vin"][1], replayed["v(out)"][1], vdd, afe))

    # Front end noise
    ngspice.run(noise_deck(header, cells), folder / "noise", "noise")
    afe["noise_mv"] = noise_rms_mv(folder / "noise", afe["tau_ps"] * 1e-12)
    params["afe"] = afe

    # Delay cell
    params["delay"] = delay_params(delay.run(header, cells, folder / "delay"))

    # Retiming flop
    ngspice.run(window_deck(header, cells), folder / "window", "window")
    flop = fit_window(folder / "window", vdd)
    params["flop"] = {"centre_ps": flop["window_centre_ps"], "window_ps": flop["setup_ps"] + flop["hold_ps"],
                      "setup_ps": flop["setup_ps"], "hold_ps": flop["hold_ps"], "clk_q_ps": flop["clk_q_ps"]}
    return params


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--folder", default=None, help="run folder, else $SIGNOFF_DIR")
    parser.add_argument("--out", default=None, help="parameter file, else model_params.svh in the run folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/model" / (args.corner or "tt"))
    corner_name = args.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    header, cells = ngspice.context(args.corner)
    try:
        params = characterise(header, cells, folder, corner_name)
    except (CharacterisationError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python3 model/characterise.py"] + list(sys.argv[1:] if argv is None else argv))
    out = Path(args.out or folder / "model_params.svh")
    out.write_text(svh_text(params, command, cells))
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    print(json.dumps(params, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
