import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402

from akesil import measure, ngspice  # noqa: E402
from model.fit_afe import front_end  # noqa: E402
from model.fitting import COILS, STDCELLS, CharacterisationError, digital_edges, logic_pwl, uniform  # noqa: E402

DRIVER_FIT_LIMIT = 0.15     # rms misfit over the peak that a driver fit may leave

# PULSE BENCH TIMING
# Edges at 1, 3 and 5 ns stand alone, those from 6 ns come one and two bits apart.
DATA_EDGES = [(1.0e-9, 1), (3.0e-9, -1), (5.0e-9, 1), (6.0e-9, -1), (6.5e-9, 1),
              (7.0e-9, -1), (8.0e-9, 1)]
PULSE_STOP = 10e-9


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


# MODEL EQUATIONS
# The same equations as driver_model.sv, in continuous time.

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


def read_pulse(folder, vdd):
    waves = measure.read_wrdata(Path(folder) / "pulse.txt", ["i(vsense)", "vin", "v(d)", "v(out)", "i(l.xcoil.ltd)"])
    time = waves["i(vsense)"][0]
    found = {name: value for name, (_, value) in waves.items()}
    data = digital_edges(time, found["v(d)"], vdd)
    if [direction for _, direction in data] != [sign for _, sign in DATA_EDGES]:
        raise CharacterisationError(f"driver input edges {data} do not follow the bench pattern")
    return time, found, data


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


# RUN

def run(header, cells, folder, vdd):
    """The pulse bench and the driver fit; its waveforms serve the channel and front end fits too."""
    ngspice.run(pulse_deck(header, cells), Path(folder) / "pulse", "pulse")
    time, waves, data = read_pulse(Path(folder) / "pulse", vdd)
    return fit_driver(time, waves["i(vsense)"], data), (time, waves, data)
