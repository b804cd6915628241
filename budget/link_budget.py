import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit_afe  # noqa: E402
from model.fitting import CharacterisationError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
UI = 500e-12
STEP = 0.25e-12

# CHANNEL MODEL (coils.spice, 2 turns, 10 um wide, 5 um apart)
COIL_L = 3.252e-9
COIL_R = 3.519                  # at 2 GHz
COIL_OWN_C = 0.25 * 185.7e-15 + 12.0e-15   # substrate halves in series, plus the winding
MUTUAL = 128.1e-12              # facing coil at 325 um
NEIGHBOUR_RATIO = -0.0268       # diagonal neighbour over facing coupling

# RECEIVER LOAD (txdrv bench)
TERMINATION = 200.0
INPUT_C = 100e-15

# TRANSMIT LOOP (tx_driver.spice)
DECOUPLING_C = 2e-12            # 4 pF cap_cmim at each coil end

# TXDRV BENCH
# Schematic, `python3 -m akesil.sim benches/txdrv.sp --corner C`, the same figures as the txdrv sim.
MEASURED = {
    "tt": dict(vdd=1.20, edge_ps=27.31, loop_ohm=88.02, damping=1.069, coil_ma=19.76,
               lobe_mv=54.18, trail_mv=24.94, overhead_pj=1.331),
    "ss_hot": dict(vdd=1.14, edge_ps=46.48, loop_ohm=105.15, damping=1.224, coil_ma=15.49,
                   lobe_mv=42.55, trail_mv=19.42, overhead_pj=1.170),
    "ff_cold": dict(vdd=1.26, edge_ps=19.22, loop_ohm=77.59, damping=0.914, coil_ma=22.88,
                    lobe_mv=61.89, trail_mv=29.65, overhead_pj=1.540),
}

# LANE AT TT (schematic, lane bench in the CI run of commit 408caa6)
LANE_PULSE_MV = {"tt": 48.3, "ss_hot": None, "ff_cold": None}
LANE_MARGIN_UI = {"tt": 0.272, "ss_hot": None, "ff_cold": None}
LANE_ENERGY_PJ = {"tt": 13.51, "ss_hot": None, "ff_cold": None}

# RETIMING (schematic, ser, delay and flop_window benches in the CI runs of commits 7598902 and 408caa6,
# with no flop_window run at ff_cold; the delay step at tt from signoff sim ... delay --corner tt)
NARROWEST_BIT_PS = {"tt": 480.4, "ss_hot": 479.5, "ff_cold": 486.3}
FLOP_CENTRE_PS = {"tt": -4.8, "ss_hot": -7.6, "ff_cold": None}
DELAY_STEP_PS = {"tt": 26.8, "ss_hot": 27.5, "ff_cold": 23.6}

# FRONT END AND DELAY CELL (model_params_tt.svh, characterised on the schematic)
# No fit exists at ss_hot or ff_cold, where the transistor front end recovers no bit, so the
# tt fit stands in there. The trained trim codes at tt have magnitude 0, where the model's
# offset is that of code 0.
PARAMETERS = ROOT / "tests/cases/model_params_tt.svh"
TRAIN_PULSES = 12


def model_parameters(path=PARAMETERS):
    """The front end's and the delay cell's figures from a model parameter file."""
    text = Path(path).read_text()
    found = {name: float(value) for name, value in re.findall(r"^`define (\w+) ([-+0-9.eE]+)", text, re.M)}
    names = {"tau_ps": "AFE_TAU_PS", "set_mv": "AFE_SET_MV", "reset_mv": "AFE_RESET_MV",
             "offset_mv": "AFE_OFFSET_MV", "charge_mv_ps": "AFE_CHARGE_MV_PS",
             "blank_set_ps": "AFE_BLANK_SET_PS", "blank_reset_ps": "AFE_BLANK_RESET_PS", "hold_ps": "AFE_HOLD_PS",
             "delay_duty_ps": "DELAY_DUTY_PS", "outb_rise_ps": "DELAY_OUTB_RISE_PS"}
    missing = [define for define in names.values() if define not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: found[define] for name, define in names.items()}


# ENERGY
AFE_SUPPLY_MA = {"tt": 1.53, "ss_hot": 0.89, "ff_cold": 3.02}   # schematic, sense design runs
SERIALISER_PJ = 0.49            # schematic, ser sim at tt
RECEIVE_REST_PJ = 1.2           # not measured, the energy budget's allotment for delay cells, flops, dividers
DATA_TRANSITIONS = 64 / 127     # PRBS7
CLOCK_TRANSITIONS = 1.0


class NoDetection(ValueError):
    pass


# TRANSMIT LOOP

def loop_damping(loop_ohm):
    resistance = loop_ohm + COIL_R
    return resistance / 2 * math.sqrt(DECOUPLING_C / COIL_L)


def coil_current(vdd, loop_ohm, edge_ps, time):
    """Loop current for a bridge that flips 2 VDD across the loop in a linear edge, whose
    10 to 90% time is edge_ps."""
    resistance = loop_ohm + COIL_R
    loop = signal.lti([DECOUPLING_C, 0], [COIL_L * DECOUPLING_C, resistance * DECOUPLING_C, 1])
    bridge = 2 * vdd * np.clip(time / (edge_ps * 1e-12 / 0.8), 0, 1)
    return signal.lsim(loop, bridge, time)[1]


# RECEIVE COIL

def open_voltage(current, time):
    return MUTUAL * np.gradient(current, time)


def received(open_circuit, time, termination=TERMINATION, input_c=INPUT_C):
    """Receive coil in series with its own load, seen across the termination."""
    load_c = input_c + COIL_OWN_C
    coil = signal.lti([1], [COIL_L * load_c, COIL_L / termination + COIL_R * load_c,
                            1 + COIL_R / termination])
    return signal.lsim(coil, open_circuit, time)[1]


def lobes(wave):
    return float(np.max(wave)), float(-np.min(wave))


# FRONT END

def shaped(wave, time, tau_ps):
    return signal.lsim(signal.lti([1], [tau_ps * 1e-12, 1]), wave, time)[1]


def left_after_blanking(wave, time, blank_ps):
    """Largest opposite excursion once blanking has run from the crossing of half the peak."""
    peak = np.max(wave)
    start = time[np.argmax(wave >= peak / 2)]
    return float(-np.min(wave[time >= start + blank_ps * 1e-12]))


def latch_timing(pulse, time, front):
    """Lateness in ps of a set one bit after a reset and of a reset one bit after a set, each
    against a lone one, and the duty-cycle error of a train of opposite pulses a bit apart,
    on the front end model: its pole, thresholds, charge, blanking of each sign and hold.

    pulse is the received pulse of a rising transmit edge from time zero, on a uniform grid."""
    step = time[1] - time[0]
    shift = int(round(UI / step))
    latch = fit_afe.Latch(front["blank_set_ps"] * 1e-12, front["blank_reset_ps"] * 1e-12, front["hold_ps"] * 1e-12,
                          0.0, 0.0)

    def edges(signs, start_high):
        wave = np.zeros(len(pulse) + shift * len(signs))
        for index, sign in enumerate(signs):
            wave[shift * index:shift * index + len(pulse)] += sign * np.asarray(pulse)
        grid = np.arange(wave.size) * step
        output = fit_afe.shaping(grid, wave + front["offset_mv"] * 1e-3, front["tau_ps"] * 1e-12)
        return fit_afe.latch_edges(grid, output, front["set_mv"], front["reset_mv"], latch, start_high,
                                   front["charge_mv_ps"])

    def lateness(sign):
        alone = [moment for moment, direction in edges([0, sign], sign < 0) if direction == sign]
        after = [moment for moment, direction in edges([-sign, sign], sign > 0) if direction == sign]
        if len(alone) != 1 or len(after) != 1:
            raise NoDetection(f"the front end model does not detect a lone pulse of sign {sign} once, "
                              "or once after an opposite pulse")
        return (after[0] - alone[0]) * 1e12

    set_late, reset_late = lateness(1), lateness(-1)
    train = [1 if index % 2 else -1 for index in range(TRAIN_PULSES)]
    try:
        duty = fit_afe.duty_error_ps(edges(train, True), 0.0, TRAIN_PULSES * UI)
    except CharacterisationError as error:
        raise NoDetection(f"in a train of opposite pulses a bit apart {error}") from None
    return set_late, reset_late, duty


def latch_margins(peak_mv, opposite_mv, crosstalk_mv, offset_mv, set_mv, reset_mv):
    """Overdrive of the smallest pulse past its threshold, and room under the other one."""
    detect = peak_mv - crosstalk_mv - abs(offset_mv) - set_mv
    hold = reset_mv - opposite_mv - crosstalk_mv - abs(offset_mv)
    return detect, hold


# RETIMING

def after_pattern(pulse, shift, pattern, history):
    """A positive transition after the given transitions of the bits before it, which
    alternate in sign, so the nearest earlier one is negative."""
    start = shift * history
    if len(pulse) < start + shift:
        raise ValueError("the pulse is too short for its history")
    wave = np.zeros_like(pulse)
    wave[start:] += pulse[:len(pulse) - start]
    sign = 1.0
    for bit in range(1, history + 1):
        if pattern >> (bit - 1) & 1:
            sign = -sign
            at = start - bit * shift
            wave[at:] += sign * pulse[:len(pulse) - at]
    return wave[start:start + shift]


def pattern_figures(pulse, time, threshold_mv, history=4):
    """Smallest peak and earliest to latest threshold crossing over every pattern of the
    bits before a transition."""
    shift = int(round(UI / (time[1] - time[0])))
    peaks, crossings = [], []
    for pattern in range(2 ** history):
        wave = after_pattern(pulse, shift, pattern, history)
        above = np.nonzero(wave * 1e3 >= threshold_mv)[0]
        if not above.size:
            raise ValueError(f"after pattern {pattern:0{history}b} the pulse never crosses the threshold")
        peaks.append(float(np.max(wave)))
        crossings.append(time[above[0]])
    return min(peaks), max(crossings) - min(crossings)


def crosstalk_jitter(pulse, time, threshold_mv, crosstalk_mv):
    """Peak-to-peak shift of the threshold crossing by crosstalk of either sign."""
    rising = np.nonzero(pulse * 1e3 >= threshold_mv)[0]
    if not rising.size:
        raise ValueError("the pulse never crosses the threshold")
    at = rising[0]
    slope = (pulse[at] - pulse[at - 1]) / (time[at] - time[at - 1])
    return 2 * crosstalk_mv * 1e-3 / slope


def retiming_margin(spread_s, step_ps, flop_centre_ps, sampling_skew_s):
    """Each side of a trained edge, in UI, after the data spread, the skew between the two
    flops' sampling edges and the edge's residual error."""
    residual = step_ps / 2 + abs(flop_centre_ps)
    return ((UI - spread_s - abs(sampling_skew_s)) / 2 - residual * 1e-12) / UI


# ENERGY

def transition_energy(vdd, overhead_pj):
    return 2 * DECOUPLING_C * vdd ** 2 * 1e12 + overhead_pj


def transmit_energy(per_transition_pj):
    return (DATA_TRANSITIONS + CLOCK_TRANSITIONS) * per_transition_pj + SERIALISER_PJ


def receive_energy(vdd, afe_ma):
    return 2 * afe_ma * 1e-3 * vdd * UI * 1e12 + RECEIVE_REST_PJ


# BUDGET

def budget(corner, parameters=PARAMETERS):
    measured = MEASURED[corner]
    front = model_parameters(parameters)
    vdd = measured["vdd"]
    time = np.arange(0, 8e-9, STEP)
    rows = {"front": front}

    current = coil_current(vdd, measured["loop_ohm"], measured["edge_ps"], time)
    rows["damping"] = loop_damping(measured["loop_ohm"])
    rows["coil_ma"] = float(np.max(current)) * 1e3

    open_circuit = open_voltage(current, time)
    rows["open_mv"] = float(np.max(open_circuit)) * 1e3
    pulse = received(open_circuit, time)
    leading, trailing = lobes(pulse)
    rows["lobe_mv"], rows["trail_mv"] = leading * 1e3, trailing * 1e3

    output = shaped(pulse, time, front["tau_ps"])
    peak, undershoot = lobes(output)
    rows["shaped_mv"], rows["undershoot_mv"] = peak * 1e3, undershoot * 1e3
    rows["blanked_mv"] = left_after_blanking(output, time, front["blank_set_ps"]) * 1e3
    rows["crosstalk_mv"] = 2 * abs(NEIGHBOUR_RATIO) * rows["shaped_mv"]
    # The model's thresholds apply to the input plus its offset.
    threshold = front["set_mv"] - front["offset_mv"]
    rows["set_input_mv"], rows["reset_input_mv"] = threshold, front["reset_mv"] + front["offset_mv"]
    smallest, spread = pattern_figures(output, time, threshold)
    rows["smallest_mv"] = smallest * 1e3
    rows["detect_mv"], rows["hold_mv"] = latch_margins(
        rows["smallest_mv"], rows["blanked_mv"], rows["crosstalk_mv"], 0.0, rows["set_input_mv"],
        rows["reset_input_mv"])

    # Data edges
    rows["pattern_ps"] = spread * 1e12
    rows["xtalk_ps"] = crosstalk_jitter(output, time, threshold, rows["crosstalk_mv"]) * 1e12
    rows["serialiser_ps"] = UI * 1e12 - NARROWEST_BIT_PS[corner]
    rows["delay_duty_ps"] = front["delay_duty_ps"]
    rows["outb_rise_ps"] = front["outb_rise_ps"]
    try:
        rows["set_late_ps"], rows["reset_late_ps"], rows["front_duty_ps"] = latch_timing(pulse, time, front)
    except NoDetection:
        # The tt fit detects nothing of this corner's pulse, so no edge has a timing.
        rows.update(dict.fromkeys(["set_late_ps", "reset_late_ps", "front_duty_ps", "blanking_ps",
                                   "sampling_skew_ps", "margin_ui"]))
        rows.update(energy(corner, vdd, measured))
        return rows
    rows["blanking_ps"] = max(rows["set_late_ps"], rows["reset_late_ps"], 0.0) - min(
        rows["set_late_ps"], rows["reset_late_ps"], 0.0)
    data_spread = (rows["pattern_ps"] + rows["blanking_ps"] + rows["xtalk_ps"] + rows["serialiser_ps"]
                   + abs(rows["delay_duty_ps"])) * 1e-12

    # Sampling edges
    # The odd flop samples on ckrb's rising edge, which follows ckr's falling edge by
    # outb_rise_ps, and ckr falls early by the duty-cycle error of the clock lane.
    rows["sampling_skew_ps"] = rows["front_duty_ps"] + rows["delay_duty_ps"] - rows["outb_rise_ps"]

    # No flop_window run exists at ff_cold, so the larger ss_hot offset stands in there.
    flop = FLOP_CENTRE_PS[corner] if FLOP_CENTRE_PS[corner] is not None else FLOP_CENTRE_PS["ss_hot"]
    rows["margin_ui"] = retiming_margin(data_spread, DELAY_STEP_PS[corner], flop, rows["sampling_skew_ps"] * 1e-12)
    rows.update(energy(corner, vdd, measured))
    return rows


def energy(corner, vdd, measured):
    rows = {"transition_pj": transition_energy(vdd, measured["overhead_pj"])}
    rows["transmit_pj"] = transmit_energy(rows["transition_pj"])
    rows["receive_pj"] = receive_energy(vdd, AFE_SUPPLY_MA[corner])
    rows["energy_pj"] = rows["transmit_pj"] + rows["receive_pj"]
    return rows


def figure(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table(results):
    def measured(key, digits):
        return [figure(MEASURED[corner][key], digits) for corner in CORNERS]

    def computed(key, digits):
        return [figure(results[corner][key], digits) for corner in CORNERS]

    def per_corner(values, digits):
        return [figure(values[corner], digits) for corner in CORNERS]

    front = results[CORNERS[0]]["front"]

    lines = [
        ("supply (V)", measured("vdd", 2), "corner", ""),
        ("bridge edge, 10 to 90% (ps)", measured("edge_ps", 1), "schematic", "txdrv design run"),
        ("loop resistance, rppd and bridge (ohm)", measured("loop_ohm", 1), "schematic", "txdrv design run"),
        ("loop damping ratio", computed("damping", 2), "model", "series RLC with the coil"),
        ("loop damping ratio", measured("damping", 2), "schematic", "txdrv design run"),
        ("coil current peak (mA)", computed("coil_ma", 2), "model", "series RLC, 2 VDD ramp"),
        ("coil current peak (mA)", measured("coil_ma", 2), "schematic", "txdrv design run"),
        ("open-circuit M di/dt peak (mV)", computed("open_mv", 1), "model", f"M {MUTUAL * 1e12:.1f} pH, coils.spice"),
        ("leading lobe at the input (mV)", computed("lobe_mv", 1), "model",
         f"coil into {TERMINATION:g} ohm, {INPUT_C * 1e15:g} + {COIL_OWN_C * 1e15:.0f} fF"),
        ("leading lobe at the input (mV)", measured("lobe_mv", 1), "schematic", "txdrv design run"),
        ("leading lobe at the input, smallest (mV)", per_corner(LANE_PULSE_MV, 1), "schematic", "lane sim"),
        ("trailing lobe at the input (mV)", computed("trail_mv", 1), "model", "as the leading lobe"),
        ("trailing lobe at the input (mV)", measured("trail_mv", 1), "schematic", "txdrv design run"),
        ("shaped peak / undershoot (mV)",
         [f"{results[c]['shaped_mv']:.2f} / {results[c]['undershoot_mv']:.2f}" for c in CORNERS], "model",
         f"pole {front['tau_ps']:g} ps, model_params_tt.svh"),
        ("smallest shaped peak over patterns (mV)", computed("smallest_mv", 2), "model", "four bits of history"),
        ("opposite excursion after blanking (mV)", computed("blanked_mv", 2), "model",
         f"{front['blank_set_ps']:g} ps after a set, model_params_tt.svh"),
        ("crosstalk after shaping, both neighbours (mV)", computed("crosstalk_mv", 2), "model",
         "coils.spice neighbour coupling"),
        ("offset at the trained trim code (mV)", [figure(front["offset_mv"], 3)] * 3, "model", "model_params_tt.svh"),
        ("set / reset threshold at the input, offset included (mV)",
         [f"{results[c]['set_input_mv']:.2f} / {results[c]['reset_input_mv']:.2f}" for c in CORNERS], "model",
         "model_params_tt.svh"),
        ("detection overdrive (mV)", computed("detect_mv", 2), "model", "smallest peak less the rest"),
        ("room under the opposite threshold (mV)", computed("hold_mv", 2), "model", "threshold less the rest"),
        ("serialiser jitter, UI less narrowest bit (ps)", computed("serialiser_ps", 1), "schematic",
         "ser, last CI run"),
        ("front end pattern spread (ps)", computed("pattern_ps", 1), "model", "threshold crossings"),
        ("set one bit after a reset, later by (ps)", computed("set_late_ps", 1), "model",
         f"blanking {front['blank_reset_ps']:g} ps after a reset, model_params_tt.svh"),
        ("reset one bit after a set, later by (ps)", computed("reset_late_ps", 1), "model",
         f"blanking {front['blank_set_ps']:g} ps after a set, model_params_tt.svh"),
        ("front end blanking spread (ps)", computed("blanking_ps", 1), "model", "lone edges and both of these"),
        ("crosstalk jitter (ps)", computed("xtalk_ps", 1), "model", "crosstalk over the slope"),
        ("delay cell, rising less falling edge (ps)", computed("delay_duty_ps", 1), "schematic",
         "delay bench at tt, model_params_tt.svh"),
        ("clock lane front end, rising less falling edge (ps)", computed("front_duty_ps", 1), "model",
         "train of opposite pulses a bit apart"),
        ("ckrb rising less ckr falling (ps)", computed("outb_rise_ps", 1), "schematic",
         "delay bench at tt, model_params_tt.svh"),
        ("odd flops' sampling edge early by (ps)", computed("sampling_skew_ps", 1), "model",
         "both duty-cycle errors less ckrb's lead"),
        ("delay step, largest (ps)", per_corner(DELAY_STEP_PS, 1), "schematic", "delay runs"),
        ("flop window centre (ps)", per_corner(FLOP_CENTRE_PS, 1), "schematic", "flop_window runs, ss_hot's at ff_cold"),
        ("retiming margin each side (UI)", computed("margin_ui", 3), "model",
         "half the eye less the sampling skew, half a step and the flop; none where nothing is detected"),
        ("retiming margin, worse side (UI)", per_corner(LANE_MARGIN_UI, 3), "schematic", "lane sim"),
        ("energy a transition (pJ)", computed("transition_pj", 2), "model", "2 C VDD^2 and txdrv overhead"),
        ("transmit energy (pJ/bit)", computed("transmit_pj", 2), "model", "1.5 transitions a bit, ser sim"),
        ("receive energy (pJ/bit)", computed("receive_pj", 2), "model", "two rx_afe, sense runs, and 1.2 allotted"),
        ("energy (pJ/bit)", computed("energy_pj", 2), "model", "transmit and receive"),
        ("energy (pJ/bit)", per_corner(LANE_ENERGY_PJ, 2), "schematic", "lane sim"),
    ]
    header = "| Step | " + " | ".join(CORNERS) + " | Kind | Source |"
    out = [header, "|" + "---|" * (len(CORNERS) + 3)]
    for name, values, kind, source in lines:
        out.append(f"| {name} | " + " | ".join(values) + f" | {kind} | {source} |")
    return "\n".join(out)


def main():
    results = {corner: budget(corner) for corner in CORNERS}
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
