import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

from akesil import measure  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COILS = ROOT / "channel/coils.spice"
GRID = 2e-12                # uniform grid of the fits, the models' own step
CODE_BITS = 6
EDGE = 30e-12               # bench data edge at the buffer input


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


# FILTERS AND WAVEFORMS

def trapezoidal(time, value, numerator, denominator):
    """A continuous filter stepped by the trapezoidal rule on a uniform grid, as the models
    step it, starting from rest at the first sample's value."""
    value = np.asarray(value, dtype=float)
    rate = 1.0 / (time[1] - time[0])
    b, a = signal.bilinear(numerator, denominator, rate)
    start = signal.lfilter_zi(b, a) * value[0]
    out, _ = signal.lfilter(b, a, value, zi=start)
    return out


def uniform(time, value, start, stop):
    grid = np.arange(start, stop, GRID)
    return grid, np.interp(grid, time, value)


def digital_edges(time, value, vdd):
    times, directions = measure.crossings(time, value, vdd / 2)
    return list(zip(times.tolist(), directions.tolist()))
