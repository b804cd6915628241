import bisect
import math
import re
import statistics
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from akesil import measure, ngspice  # noqa: E402
from model.fitting import (CODE_BITS, COILS, STDCELLS, CharacterisationError, code_sources,  # noqa: E402
                           digital_edges, pwl_points, trapezoidal, uniform)

FRONT_END_MISFIT_EDGES = 2.5  # output edges the front end model may miss in the replay run
FRONT_END_MISFIT_SHARE = 0.1  # or this share of them, whichever is more
FRONT_END_REFINED = 5        # coarse fits of the front end refined in a finer grid
CHARGES_MV_PS = (0.0, 25.0, 50.0, 100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0, 6400.0)
HOLDS_PS = (0.0, 25.0, 50.0, 100.0, 150.0)  # detection holds tried once the pole and charge are found

# FRONT END BENCH TIMING
# A pulse of each amplitude and sign in turn, then pairs of opposite pulses closing in,
# a set and a reset pair at each gap, each after a pulse that sets the latch to its other
# state, and last a train of opposite pulses a bit apart as the clock lane sends them.
AMPLITUDES = (0.3, 0.5, 0.7, 0.85, 1.0, 1.15, 1.3)
PAIR_GAPS = (300e-12, 400e-12, 500e-12, 600e-12)
TRAIN_PULSES = 12
UI = 500e-12
SLOT = 1.5e-9               # room for a pulse and its trailing lobe
REPLAY_TOLERANCE = 2e-5     # replay points dropped where the curvature is below this share of the peak
REPLAY_LOBE_LIMIT = 0.05    # replayed lobe against the pulse bench's, largest relative difference
PULSE_SPAN = (-0.1e-9, 1.6e-9)  # part of the received pulse replayed, from its data edge
SWEEP_MV = 60.0             # threshold sweeps and ramp, each way
SWEEP_STEP_MV = 0.25
RAMP_MV_NS = 0.1            # hysteresis ramp, reads a threshold about 0.05 mV late at 0.5 ns of latch delay
RAMP_START = 20e-9          # the ramp first falls to -SWEEP_MV, so the latch starts reset
TRIM_PROBE = 4              # magnitude used to measure the trim step

# Blanking after a set and after a reset, detection hold and output delays, in s
Latch = namedtuple("Latch", "blank_set blank_reset hold delay_rise delay_fall")


# FRONT END IN ITS LANE LOADS

def front_end(hyst, code, prefix="t"):
    """rx_afe with its trim DAC, loaded as in the lane by the delay cell's input.

    The DAC's search half step stays off, so that every sweep reads the DAC of operation.
    The model adds the half step itself while hysteresis is off."""
    return "\n".join([
        f"Vhyst hyst 0 {'{vdd}' if hyst else '0'}",
        code_sources(prefix, code),
        "Xafe inp inn itrimp itrimn hyst out outb vdd 0 rx_afe",
        f"Xdac {prefix}5 {prefix}4 {prefix}3 {prefix}2 {prefix}1 {prefix}0 itrimp itrimn vdd vdd 0 rx_trim_dac",
        "Cw_itrimp itrimp 0 2f",
        "Cw_itrimn itrimn 0 2f",
        "Xload outl out vdd 0 sg13g2_inv_1",
        "Cw_out out 0 5f",
        "Cw_outb outb 0 2f",
    ])


# DECKS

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

# MODEL EQUATIONS
# The same equations as afe_model.sv, in continuous time.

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
    """Stretches (start, end, sign, charged) past either threshold, sorted by start, where
    charged is the first moment at which the overdrive integrated from the stretch's start
    reaches charge_mv_ps, or None where it never does."""
    needed = charge_mv_ps * 1e-15
    found = []
    for sign, level in ((1, set_mv * 1e-3), (-1, reset_mv * 1e-3)):
        charge = overdrive_charge(time, shaped, level, sign) if needed > 0 else None
        for start, end in level_intervals(time, shaped, sign * level, sign):
            charged = start if charge is None else charge_moment(time, charge, start, end, needed)
            found.append((start, end, sign, charged))
    found.sort(key=lambda stretch: stretch[:3])
    return found


def accepted_edges(stretches, latch, start_high):
    """Output edges (time, direction) of the latch on the stretches of detections.

    A charged stretch is accepted when its sign is no longer blocked, if that comes
    before latch.hold after the stretch ends and before the next stretch of the other
    sign starts. An accepted stretch blocks the other sign until latch.blank_set (after
    a set) or latch.blank_reset (after a reset) past its end."""
    blanks = {1: latch.blank_set, -1: latch.blank_reset}
    delays = {1: latch.delay_rise, -1: latch.delay_fall}
    following, upcoming = [], {1: math.inf, -1: math.inf}
    for start, _, sign, _ in reversed(stretches):
        following.append(upcoming[-sign])
        upcoming[sign] = start
    following.reverse()

    state = 1 if start_high else -1
    blocked_until = {1: -math.inf, -1: -math.inf}
    edges = []
    for (start, end, sign, charged), other in zip(stretches, following):
        if charged is None:
            continue
        accepted = max(charged, blocked_until[sign])
        if accepted >= min(end + latch.hold, other):
            continue
        blocked_until[-sign] = end + blanks[sign]
        if sign != state:
            state = sign
            edges.append((accepted + delays[sign], sign))
    return edges


def latch_edges(time, shaped, set_mv, reset_mv, latch, start_high, charge_mv_ps=0.0):
    """Output edges (time, direction) of the hysteresis latch on the shaped input in V.

    Above set_mv the latch sets and below -reset_mv it resets, once the overdrive past
    the threshold, integrated from the crossing, reaches charge_mv_ps and the other
    sign's blanking has run out. Each output edge follows its acceptance by
    latch.delay_rise or latch.delay_fall."""
    return accepted_edges(detections(time, shaped, set_mv, reset_mv, charge_mv_ps), latch, start_high)


def ramp_lag_mv(charge_mv_ps):
    """Overdrive at which the hysteresis ramp has given a detection its charge, in mV."""
    return math.sqrt(2.0 * charge_mv_ps * RAMP_MV_NS * 1e-3)


# THRESHOLDS AND TRIM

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


# PULSE RESPONSE AND BLANKING

def replay_plan(pulse_time, pulse_value):
    """Source points and the (time, amplitude) of each pulse of the replay bench.

    pulse_value is the transmit coil current of a rising data edge, pulse_time from that edge."""
    events = [(SLOT, -1.0)]
    moment = 2 * SLOT
    for amplitude in AMPLITUDES:
        events += [(moment, amplitude), (moment + SLOT, -amplitude)]
        moment += 2 * SLOT
    for gap in PAIR_GAPS:
        events += [(moment, -1.0), (moment + SLOT, 1.0), (moment + SLOT + gap, -1.0),
                   (moment + 2 * SLOT + gap, 1.0), (moment + 3 * SLOT + gap, -1.0),
                   (moment + 3 * SLOT + 2 * gap, 1.0)]
        moment += 4 * SLOT + 2 * gap
    events += [(moment + index * UI, -1.0 if index % 2 == 0 else 1.0) for index in range(TRAIN_PULSES)]
    moment += TRAIN_PULSES * UI + SLOT
    grid = np.arange(0.0, moment + SLOT, 2e-12)
    value = np.zeros_like(grid)
    for start, amplitude in events:
        value += amplitude * np.interp(grid - start, pulse_time, pulse_value, left=0.0, right=0.0)
    tolerance = REPLAY_TOLERANCE * float(np.max(np.abs(pulse_value)))
    keep = np.concatenate([[True], np.abs(np.diff(value, 2)) > tolerance, [True]])
    keep[::10] = True
    return list(zip(grid[keep].tolist(), value[keep].tolist())), events


def train_span(events):
    """Start and end of the replay's pulse train, the clock lane's pattern."""
    starts = [start for start, _ in events]
    pulses = np.diff(starts)
    for index in range(len(starts) - TRAIN_PULSES + 1):
        if np.allclose(pulses[index:index + TRAIN_PULSES - 1], UI, rtol=1e-6, atol=0.0):
            return starts[index], starts[index + TRAIN_PULSES - 1] + UI
    raise CharacterisationError(f"the replay plan has no train of {TRAIN_PULSES} pulses a bit apart")


def duty_error_ps(edges, start, stop):
    """How much later the rising output edges come than the falling ones, in ps, over a
    train of opposite pulses a bit apart that runs from start to stop.

    The first two edges of the train settle, and every full bit after them counts. Half
    the difference of the low and the high time is the lateness of the rising edges."""
    inside = [(time, direction) for time, direction in edges if start < time < stop + SLOT / 2]
    inside = inside[2:]
    if len(inside) < 4 or any(first[1] == second[1] for first, second in zip(inside, inside[1:])):
        raise CharacterisationError(f"the output made {len(inside)} settled, alternating edges in the pulse train")
    high, low = [], []
    for (time, direction), (later, _) in zip(inside, inside[1:]):
        (high if direction > 0 else low).append(later - time)
    return 1e12 * (float(np.mean(low)) - float(np.mean(high))) / 2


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


def fit_front_end(time, vin, out, vdd, thresholds, events):
    """Shaping pole, detection charge, blanking after each sign, detection hold and the
    delay of each output edge that make the model's latch edges those of the front end
    for the same input.

    The thresholds of the model sit below those the ramp read by the overdrive at which
    the ramp supplies the charge, so that the model on the same ramp reads them too."""
    grid, value = uniform(time, vin, 0.0, time[-1])
    measured = digital_edges(time, out, vdd)
    if len(measured) < 4:
        raise CharacterisationError(f"the front end output made {len(measured)} edges in the replay run, so it "
                                    f"does not detect its corner's pulse at up to {max(AMPLITUDES)} times its size")
    start_high = out[0] > vdd / 2
    offset = thresholds["offset_mv"] * 1e-3
    cache = {}

    def stretches(tau, charge):
        if (tau, charge) not in cache:
            if tau not in cache:
                cache[tau] = shaping(grid, value + offset, tau * 1e-12)
            lag = ramp_lag_mv(charge)
            set_mv, reset_mv = thresholds["set_mv"] - lag, thresholds["reset_mv"] - lag
            cache[tau, charge] = (detections(grid, cache[tau], set_mv, reset_mv, charge)
                                  if set_mv > 0 and reset_mv > 0 else None)
        return cache[tau, charge]

    def search(taus, charges, blank_sets, blank_resets, holds, common=False):
        found = []
        for tau in taus:
            for charge in charges:
                found_stretches = stretches(tau, charge)
                if found_stretches is None:
                    continue
                for blank_set in blank_sets:
                    for blank_reset in ([blank_set] if common else blank_resets):
                        for hold in holds:
                            latch = Latch(blank_set * 1e-12, blank_reset * 1e-12, hold * 1e-12, 0.0, 0.0)
                            cost, delays = edge_mismatch(accepted_edges(found_stretches, latch, start_high), measured)
                            found.append(((cost, tau, charge, blank_set, blank_reset, hold), delays))
        return sorted(found)

    # One blanking for both signs and no hold find the pole and the charge. The cost is
    # sharp in the blanking time, so each of the best few coarse points is refined, first
    # with the pole and the charge, then with the blanking of each sign and the hold.
    coarse = search(np.arange(0.0, 1000.1, 25.0), CHARGES_MV_PS, np.arange(0.0, 800.1, 25.0), None, [0.0],
                    common=True)
    if not coarse:
        raise CharacterisationError("no detection charge leaves both thresholds above zero")
    best = coarse[0]
    for (_, tau0, charge0, blank0, _, _), _ in coarse[:FRONT_END_REFINED]:
        charges = ({charge0 * 2 ** (step / 8) for step in range(-4, 5)} if charge0 > 0
                   else {0.0, CHARGES_MV_PS[1] / 2})
        refined = search(np.arange(max(tau0 - 25.0, 0.0), tau0 + 25.1, 5.0), sorted(charges),
                         np.arange(max(blank0 - 25.0, 0.0), blank0 + 25.1, 5.0), None, [0.0], common=True)
        (_, tau1, charge1, blank1, _, _), _ = refined[0]
        blanks = np.arange(max(blank1 - 100.0, 0.0), blank1 + 200.1, 20.0)
        (_, _, _, blank_set, blank_reset, _), _ = search([tau1], [charge1], blanks, blanks, HOLDS_PS)[0]
        split = search([tau1], [charge1], np.arange(max(blank_set - 10.0, 0.0), blank_set + 10.1, 2.0),
                       np.arange(max(blank_reset - 10.0, 0.0), blank_reset + 10.1, 2.0), HOLDS_PS)
        best = min([best, refined[0], split[0]])
    (cost, tau, charge, blank_set, blank_reset, hold), delays = best
    if cost > max(FRONT_END_MISFIT_EDGES, FRONT_END_MISFIT_SHARE * len(measured)):
        raise CharacterisationError(f"the front end model misses {cost:.1f} of the front end's {len(measured)} "
                                    "output edges in the replay run, so it cannot stand for it")
    latch = Latch(blank_set * 1e-12, blank_reset * 1e-12, hold * 1e-12, *delays)
    model = accepted_edges(stretches(tau, charge), latch, start_high)
    train = train_span(events)
    lag = ramp_lag_mv(charge)
    return {"tau_ps": float(tau), "charge_mv_ps": float(charge), "blank_set_ps": float(blank_set),
            "blank_reset_ps": float(blank_reset), "hold_ps": float(hold),
            "delay_rise_ps": 1e12 * delays[0], "delay_fall_ps": 1e12 * delays[1],
            "set_mv": thresholds["set_mv"] - lag, "reset_mv": thresholds["reset_mv"] - lag,
            "ramp_set_mv": thresholds["set_mv"], "ramp_reset_mv": thresholds["reset_mv"],
            "mismatch": cost, "edges": len(measured),
            "duty_ps": duty_error_ps(measured, *train), "model_duty_ps": duty_error_ps(model, *train)}


def edge_mismatch(model, measured, tolerance=150e-12):
    """Cost of the model's edges against the measured ones, and the median delay of the
    rising and of the falling edges after them.

    An edge with no partner of the same direction within tolerance after the delay costs
    one, and the rms spread of the matched delays about their direction's median adds a
    fraction. A direction with no matched edge takes the other's delay."""
    unmatched = 0
    residuals, delays = [], []
    for direction in (1, -1):
        ours = sorted(time for time, sign in model if sign == direction)
        used = [False] * len(ours)
        pairs = []
        for time, sign in measured:
            if sign != direction:
                continue
            best = None
            for index in range(bisect.bisect_right(ours, time - 500e-12), bisect.bisect_left(ours, time + 50e-12)):
                if not used[index] and (best is None or abs(time - ours[index]) < abs(time - ours[best])):
                    best = index
            if best is None:
                unmatched += 1
                continue
            used[best] = True
            pairs.append(time - ours[best])
        unmatched += used.count(False)
        delays.append(statistics.median(pairs) if pairs else None)
        residuals += [pair - delays[-1] for pair in pairs]
    if not residuals:
        return unmatched + len(measured), (0.0, 0.0)
    delays = tuple(delay if delay is not None else next(other for other in delays if other is not None)
                   for delay in delays)
    spread = math.sqrt(sum(residual * residual for residual in residuals) / len(residuals))
    return unmatched + spread / tolerance, delays


# NOISE

def noise_rms_mv(folder, tau):
    """Input-referred rms noise in mV within the model's shaping pole and 20 GHz."""
    waves = measure.read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])
    frequency, density = waves["inoise_spectrum"]
    if frequency.size < 10 or not np.all(density >= 0):
        raise CharacterisationError("noise run gave no usable input noise spectrum")
    weight = 1.0 / (1.0 + (2 * math.pi * frequency * tau) ** 2)
    return 1e3 * math.sqrt(float(np.trapezoid(density ** 2 * weight, frequency)))


# RUN

def replay_source(pulse):
    """Transmit coil current of the pulse bench's first edge, from PULSE_SPAN around it."""
    time, waves, data = pulse
    first = data[0][0]
    inside = (time >= first + PULSE_SPAN[0]) & (time <= first + PULSE_SPAN[1])
    current = waves["i(l.xcoil.ltd)"]
    return time[inside] - first, current[inside] - np.median(current[time < first])


def run(header, cells, folder, vdd, pulse):
    """Thresholds and trim, pulse response and blanking, and noise of the front end."""
    folder = Path(folder)

    # Thresholds and trim
    ngspice.run(threshold_deck(header, cells), folder / "threshold", "threshold")
    ramp_sweeps(folder / "threshold")
    afe = fit_thresholds(folder / "threshold", vdd)

    # Pulse response and blanking
    time, waves, data = pulse
    replay, events = replay_plan(*replay_source(pulse))
    ngspice.run(replay_deck(header, cells, replay), folder / "replay", "replay")
    replayed = measure.read_wrdata(folder / "replay" / "replay.txt", ["vin", "v(out)"])
    afe["replay_lobe_ratio"] = replay_lobe_ratio(replayed["vin"][0], replayed["vin"][1], events,
                                                 time, waves["vin"], data[0][0])
    afe.update(fit_front_end(replayed["vin"][0], replayed["vin"][1], replayed["v(out)"][1], vdd, afe, events))

    # Noise
    ngspice.run(noise_deck(header, cells), folder / "noise", "noise")
    afe["noise_mv"] = noise_rms_mv(folder / "noise", afe["tau_ps"] * 1e-12)
    return afe
