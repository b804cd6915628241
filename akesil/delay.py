"""Bit weights, step and range of rx_delay from its delay bench, and the delay of every code."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from akesil import measure, ngspice

ROOT = ngspice.ROOT
DECK = ROOT / "benches/delay.sp"
BITS = 6
CODES = (0, 1, 2, 4, 8, 16, 32, 63)
PULSES = 2                # clock pulses a run, as the bench sends them
PATTERN_CODE = 32         # the data chain's code
VECTORS = ["v(clk)", "v(out)", "v(outb)", "v(vdd)"]


# EDGES OF ONE RUN

def _edges(time, value, level, first, what):
    """Rising and falling crossings of a waveform whose first edge has the direction first."""
    times, directions = measure.crossings(time, value, level)
    rises = times[directions > 0]
    falls = times[directions < 0]
    if len(rises) != PULSES or len(falls) != PULSES:
        raise ValueError(f"{what}: {len(rises)} rising and {len(falls)} falling edges, expected "
                         f"{PULSES} of each (an edge lost, added or cut off by the end of the run)")
    if directions[0] != first:
        raise ValueError(f"{what}: the first edge goes the wrong way")
    return rises, falls


def edge_delays(time, clock, out, outb, supply):
    """Delay of each pulse's rising and falling edge in seconds, and the complement's skew.

    Output edges are paired with input edges by count, so a lost or extra pulse fails
    instead of moving a delay by a clock period. The skew is each outb edge less the
    out edge that it complements."""
    supply = np.asarray(supply, dtype=float)
    if supply.size == 0 or not np.all(np.isfinite(supply)):
        raise ValueError("supply: no samples or a non-finite one")
    level = float(np.mean(supply)) / 2
    if level <= 0 or np.ptp(supply) > 0.02 * level:
        raise ValueError("supply is not steady")
    clock_rises, clock_falls = _edges(time, clock, level, 1, "clock")
    out_rises, out_falls = _edges(time, out, level, 1, "out")
    outb_rises, outb_falls = _edges(time, outb, level, -1, "outb")
    rise = out_rises - clock_rises
    fall = out_falls - clock_falls
    if np.any(rise <= 0) or np.any(fall <= 0):
        raise ValueError("an output edge comes before its input edge")
    return {"rise": rise, "fall": fall,
            "skew": np.concatenate([outb_falls - out_rises, outb_rises - out_falls])}


def read_run(folder, codes=CODES):
    """Edge delays of every code of a delay bench run, from its delay_code_N.txt files."""
    runs = {}
    for code in codes:
        waves = measure.read_wrdata(Path(folder) / f"delay_code_{code}.txt", VECTORS)
        time, clock = waves["v(clk)"]
        runs[code] = edge_delays(time, clock, waves["v(out)"][1], waves["v(outb)"][1],
                                 waves["v(vdd)"][1])
    return runs


# FIGURES

def carry_steps(delays):
    """Step into each bit from the code below it, predicted from the bit weights.

    Between neighbouring codes c and c+1, bit k turns on and bits 0 to k-1 turn off,
    where k is the number of trailing ones of c. If the weights add, that step is
    w[k] - (w[0] + ... + w[k-1]) for every such pair, so these six steps are all the
    steps of the table. delays maps code 0, the single bits and 63 to one edge's delay.
    Returns the steps and the weights, bit 0 first."""
    weights = [delays[1 << bit] - delays[0] for bit in range(BITS)]
    return [weights[bit] - sum(weights[:bit]) for bit in range(BITS)], weights


def figures(runs):
    """Figures in seconds from each code's edge delays, taken at the last pulse of each run.

    Step and range are the worse of the rising and the falling input edge: the largest
    and smallest predicted step, and the smaller range. The weights and the delay at
    code 0 are the mean of the two edges. The nonlinearity, code 63 against code 0 plus
    the sum of the weights, is that of the edge where it is larger, with its sign. The
    pattern figure is the change of the delay at the data chain's code from the first
    pulse, which follows a long quiet input, to the last, which follows an edge 1 UI
    before it."""
    missing = [code for code in CODES if code not in runs]
    if missing:
        raise ValueError(f"codes {missing} not measured")
    steps, weights, spans, nonlinear = [], [], [], []
    for edge in ("rise", "fall"):
        delays = {code: float(runs[code][edge][-1]) for code in CODES}
        edge_steps, edge_weights = carry_steps(delays)
        steps += edge_steps
        weights.append(edge_weights)
        spans.append(delays[63] - delays[0])
        nonlinear.append(spans[-1] - sum(edge_weights))
    mean_weights = np.mean(weights, axis=0)
    result = {
        "step": max(steps),
        "step_min": min(steps),
        "range": min(spans),
        "nonlinearity": max(nonlinear, key=abs),
        "delay0": float(runs[0]["rise"][-1] + runs[0]["fall"][-1]) / 2,
    }
    result.update({f"weight{bit}": float(mean_weights[bit]) for bit in range(BITS)})
    result["duty_error"] = max(float(abs(runs[code]["rise"][-1] - runs[code]["fall"][-1]))
                               for code in CODES)
    result["outb_skew"] = max(float(np.max(np.abs(runs[code]["skew"]))) for code in CODES)
    result["pattern"] = max(float(abs(runs[PATTERN_CODE][edge][0] - runs[PATTERN_CODE][edge][-1]))
                            for edge in ("rise", "fall"))
    return result


def neighbour_steps(delays):
    """Step from each code to the next, delay(c + 1) less delay(c), for every pair of
    neighbouring codes in delays (code to seconds), lowest code first.

    A sweep with no neighbouring pair, or a delay that is not a finite number, fails."""
    if any(not math.isfinite(float(value)) for value in delays.values()):
        raise ValueError("a delay is not a finite number")
    steps = {code: float(delays[code + 1]) - float(delays[code])
             for code in sorted(delays) if code + 1 in delays}
    if not steps:
        raise ValueError(f"no two neighbouring codes among {sorted(delays)}")
    return steps


# TABLE OF EVERY CODE

def table(delay0, weights):
    """Delay of every code: code 0 plus the weights of the bits that are set."""
    weights = [float(weight) for weight in weights]
    if len(weights) != BITS:
        raise ValueError(f"{len(weights)} bit weights, expected {BITS}")
    if not all(math.isfinite(value) for value in weights + [float(delay0)]):
        raise ValueError("a bit weight or the delay at code 0 is not a number")
    return [float(delay0) + sum(weights[bit] for bit in range(BITS) if (code >> bit) & 1)
            for code in range(1 << BITS)]


def table_from_figures(found):
    """The table from figures as figures() gives them; a missing figure fails."""
    names = ["delay0"] + [f"weight{bit}" for bit in range(BITS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures {missing} missing")
    return table(found["delay0"], [found[f"weight{bit}"] for bit in range(BITS)])


# RUNS

def run(header, cells, folder):
    """The delay bench with this header and these cells, run in folder, and its figures."""
    title, _, body = DECK.read_text().partition("\n")
    ngspice.run("\n".join([title, header, cells, body]), folder, "delay")
    return figures(read_run(folder))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="run the bench at this corner first")
    parser.add_argument("--folder", default=None, help="the run's folder, else $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if args.corner:
        folder = Path(args.folder or ROOT / "build/sim/delay" / args.corner)
        found = run(*ngspice.context(args.corner), folder)
    else:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no run folder: give --folder or --corner, or run under signoff")
        found = figures(read_run(folder))
    for name, value in found.items():
        print(f"{name}_ps = {1e12 * value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
