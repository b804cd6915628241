import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from akesil import delay, measure, ngspice  # noqa: E402
from model.fitting import CODE_BITS, CharacterisationError  # noqa: E402

# Code 0 and each bit alone; the sign-off's delay bench runs code 63 as well, which the
# model does not need and which is its longest run.
CODES = tuple([0] + [1 << bit for bit in range(CODE_BITS)])
EDGE_LIMIT = 100e-12        # largest difference between the edges that the fit accepts, either kind


def deck(header, cells):
    """The delay bench's deck with this header and these cells, run at CODES alone."""
    title, _, body = delay.DECK.read_text().partition("\n")
    sweep = "foreach code " + " ".join(str(code) for code in delay.CODES)
    if sweep not in body:
        raise CharacterisationError(f"{delay.DECK} has no line '{sweep}'")
    body = body.replace(sweep, "foreach code " + " ".join(str(code) for code in CODES))
    return "\n".join([title, header, cells, body])


def read_runs(folder):
    """Edge delays of every code of the run, as akesil.delay pairs them."""
    runs = {}
    for code in CODES:
        waves = measure.read_wrdata(Path(folder) / f"delay_code_{code}.txt", delay.VECTORS)
        time, clock = waves["v(clk)"]
        runs[code] = delay.edge_delays(time, clock, waves["v(out)"][1], waves["v(outb)"][1], waves["v(vdd)"][1])
    return runs


def delay_params(runs):
    """Delay at code 0 and bit weights in ps, each the mean of both edges at the last pulse,
    and the largest step between neighbouring codes that the weights predict."""
    missing = [code for code in CODES if code not in runs]
    if missing:
        raise CharacterisationError(f"codes {missing} not measured")
    weights, steps = [], []
    for edge in ("rise", "fall"):
        edge_steps, edge_weights = delay.carry_steps({code: float(runs[code][edge][-1]) for code in CODES})
        weights.append(edge_weights)
        steps += edge_steps
    weights = [(rise + fall) / 2 for rise, fall in zip(*weights)]
    if any(not weight > 0 for weight in weights):
        raise CharacterisationError(f"bit weights {weights} s: a bit that does not add delay")
    base = (float(runs[0]["rise"][-1]) + float(runs[0]["fall"][-1])) / 2
    return {"base_ps": 1e12 * base, "weights_ps": [1e12 * weight for weight in weights], "step_ps": 1e12 * max(steps)}


def edge_params(runs):
    """How much later a rising input comes out than a falling one, and the outb edges
    against the out edges that they complement, in ps, each the median over the codes
    of the bench's last pulse.

    outb_fall_ps is outb's falling edge less out's rising edge, outb_rise_ps outb's
    rising edge less out's falling edge."""
    if not runs:
        raise CharacterisationError("the delay bench measured no code")
    duty, outb_fall, outb_rise = [], [], []
    for code, edges in sorted(runs.items()):
        pulses = len(edges["rise"])
        if pulses == 0 or len(edges["fall"]) != pulses or len(edges["skew"]) != 2 * pulses:
            raise CharacterisationError(f"code {code}: the delay bench's edges do not pair up")
        duty.append(edges["rise"][-1] - edges["fall"][-1])
        outb_fall.append(edges["skew"][pulses - 1])
        outb_rise.append(edges["skew"][-1])
    found = {"duty_ps": statistics.median(duty), "outb_fall_ps": statistics.median(outb_fall),
             "outb_rise_ps": statistics.median(outb_rise)}
    found = {name: 1e12 * float(value) for name, value in found.items()}
    for name, value in found.items():
        if not abs(value) < 1e12 * EDGE_LIMIT:
            raise CharacterisationError(f"the delay cell's {name[:-3]} is {value:.1f} ps")
    return found


def run(header, cells, folder):
    folder = Path(folder) / "delay"
    ngspice.run(deck(header, cells), folder, "delay")
    runs = read_runs(folder)
    params = delay_params(runs)
    params.update(edge_params(runs))
    return params
