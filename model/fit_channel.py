import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from model.fit_driver import coil_current  # noqa: E402
from model.fitting import COILS, CharacterisationError, trapezoidal, uniform  # noqa: E402

CHANNEL_FIT_LIMIT = 0.25    # rms misfit over the peak that the received pulse fit may leave


# MODEL EQUATIONS
# The same equations as channel_model.sv, in continuous time.

def band_limit(time, value, natural, damping, gain=1.0):
    """A pole pair of unity gain at DC, times gain, on a uniform grid."""
    return trapezoidal(time, value, [gain * natural ** 2], [1.0, 2 * damping * natural, natural ** 2])


def received_voltage(time, current, mutual, natural, damping):
    """Received voltage: M di/dt through the receive coil's pole pair."""
    slope = np.gradient(current, time)
    return band_limit(time, mutual * slope, natural, damping)


# FIT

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


# RUN

def characterise(pulse, driver):
    """The channel from the pulse bench's received pulse, with the neighbours' coupling."""
    time, waves, data = pulse
    channel = fit_channel(time, waves["vin"], data, driver)
    channel["neighbour_ratio"] = neighbour_ratio()
    channel["xtalk_mv"] = abs(channel["neighbour_ratio"]) * channel["model_peak_mv"]
    return channel
