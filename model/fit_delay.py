import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from akesil import delay  # noqa: E402
from model.fitting import CODE_BITS, CharacterisationError  # noqa: E402


def delay_params(found):
    """Base delay and bit weights in ps from the delay bench's figures in s."""
    table = delay.table_from_figures(found)
    weights = [table[1 << bit] - table[0] for bit in range(CODE_BITS)]
    if any(not weight > 0 for weight in weights):
        raise CharacterisationError(f"bit weights {weights} s: a bit that does not add delay")
    return {"base_ps": 1e12 * table[0], "weights_ps": [1e12 * weight for weight in weights],
            "step_ps": 1e12 * found.get("step", math.nan), "range_ps": 1e12 * found.get("range", math.nan)}


def run(header, cells, folder):
    return delay_params(delay.run(header, cells, Path(folder) / "delay"))
