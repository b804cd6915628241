import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from akesil import delay, lane, model, ngspice

ROOT = ngspice.ROOT
UI = lane.UI
ENDS = {"cold": {"vdd": 1.26, "temp": -40.0}, "hot": {"vdd": 1.14, "temp": 125.0}}
OTHER = {"cold": "hot", "hot": "cold"}
PROCESS_CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_hot"}  # models and passives of each process
TRAINED_FIGURES = ("train_clocks", "trim_dat", "trim_clk", "delay_dat", "delay_clk",
                   "margin_setup_ui", "margin_hold_ui")


class DriftError(RuntimeError):
    pass


# SUPPLY AND TEMPERATURE ENDS

def conditions(header):
    """Supply in V and temperature in C that a corner header sets, each exactly once."""
    supplies = re.findall(r"^\.param vdd=(\S+)\s*$", header, re.M)
    temperatures = re.findall(r"^\.temp (\S+)\s*$", header, re.M)
    if len(supplies) != 1 or len(temperatures) != 1:
        raise DriftError(f"the corner header sets vdd {len(supplies)} and .temp {len(temperatures)} times, "
                         "not once each")
    try:
        vdd, temp = float(supplies[0]), float(temperatures[0])
    except ValueError as error:
        raise DriftError(f"the corner header's vdd or .temp is not a number: {error}") from error
    if not (math.isfinite(vdd) and math.isfinite(temp) and vdd > 0):
        raise DriftError(f"the corner header sets vdd {vdd} and .temp {temp}")
    return vdd, temp


def end_of(header):
    """The end of supply and temperature that a header stands at."""
    vdd, temp = conditions(header)
    for name, end in ENDS.items():
        if math.isclose(vdd, end["vdd"], abs_tol=1e-6) and math.isclose(temp, end["temp"], abs_tol=1e-6):
            return name
    raise DriftError(f"{vdd:g} V and {temp:g} C is at neither end of supply and temperature "
                     "(1.26 V and -40 C, 1.14 V and 125 C), so the drift run has no other end to train at")


def at_end(header, end):
    """The header moved to the supply and temperature of an end, with its models and passives."""
    conditions(header)
    values = ENDS[end]
    text = re.sub(r"^\.param vdd=\S+", f".param vdd={values['vdd']:g}", header, flags=re.M)
    text = re.sub(r"^\.temp \S+", f".temp {values['temp']:g}", text, flags=re.M)
    first, _, rest = text.partition("\n")
    if first.startswith("*"):
        text = f"{first} moved to {values['vdd']:g} V and {values['temp']:g} C\n{rest}"
    return text


# SAMPLING EDGE

def edge_position_ui(margin):
    """Sampling edge against the middle of the data eye in UI, later edges positive."""
    try:
        setup, hold = float(margin["setup_ui"]), float(margin["hold_ui"])
    except (KeyError, TypeError, ValueError) as error:
        raise DriftError(f"no setup_ui and hold_ui to place the edge by: {error!r}") from error
    if not (math.isfinite(setup) and math.isfinite(hold)) or setup < 0 or hold < 0:
        raise DriftError(f"setup {setup} UI and hold {hold} UI do not place an edge")
    return (setup - hold) / 2


def edge_drift_ps(trained_end, run_end):
    """How far the sampling edge moved against the data between the two ends, later positive.

    A clock edge that moves later by some time gains that much setup and loses as much hold,
    so half the change of their difference is the move, even where the eye narrows."""
    return (edge_position_ui(run_end) - edge_position_ui(trained_end)) * UI * 1e12


def unmatched_delay_ps(delays, codes):
    """Delay of rx_delay at the clock's code less its delay at the data's code, in ps.

    delays holds base_ps and weights_ps, as the model's characterisation fits them. Both
    codes are read from the one table, which the delay bench measures under the clock
    chain's loads, so the data chain's lighter load is left out of the figure."""
    try:
        table = delay.table(delays["base_ps"], delays["weights_ps"])
        clock, data = int(codes["delay_clock"]), int(codes["delay_data"])
    except (KeyError, TypeError) as error:
        raise DriftError(f"no delay table or codes to place the clock by: {error!r}") from error
    except ValueError as error:
        raise DriftError(f"the delay table is garbled: {error}") from error
    if not (0 <= clock < len(table) and 0 <= data < len(table)):
        raise DriftError(f"delay codes {clock} and {data} out of range")
    return table[clock] - table[data]


def delays_ps(found):
    """The delay bench's figures in s as the model's base_ps and weights_ps."""
    try:
        return {"base_ps": 1e12 * found["delay0"],
                "weights_ps": [1e12 * found[f"weight{bit}"] for bit in range(delay.BITS)]}
    except (KeyError, TypeError) as error:
        raise DriftError(f"the delay bench gave no figure {error}") from error


def delay_drift_ps(trained_end, run_end, codes):
    """How far the unmatched delay moved the clock against the data between the two ends,
    later positive, from the delay cell's tables at each end."""
    return unmatched_delay_ps(run_end, codes) - unmatched_delay_ps(trained_end, codes)


# TRAINING END

def characteriser():
    """The model's characterisation, a script in model/ rather than a module of the package."""
    if str(ROOT / "model") not in sys.path:
        sys.path.insert(0, str(ROOT / "model"))
    import characterise
    return characterise


def train(header, cells, name, folder):
    """Characterise the model at the training end and train on it: the trained record and the parameters."""
    characterise = characteriser()
    folder = Path(folder)
    try:
        params = characterise.characterise(header, cells, folder / "characterise", name)
    except (characterise.CharacterisationError, ngspice.SimulationError) as error:
        raise DriftError(f"the model cannot be characterised at the training end ({name}): {error}") from error
    params_file = folder / "model_params.svh"
    params_file.write_text(characterise.svh_text(params, "python3 -m akesil.drift"))
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    model.figures(folder=folder, params_file=params_file)
    return read_trained(folder / "trained.json", name), params


def read_trained(path, name):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DriftError(f"no trained record from the model at {name}: {error}") from error
    if record.get("trained") is not True:
        raise DriftError(f"training on the model at {name} found no codes")
    missing = [figure for figure in TRAINED_FIGURES if figure not in record]
    if missing:
        raise DriftError(f"the trained record at {name} has no {', '.join(missing)}")
    return record


# BENCH

def figures(header, cells, train_end, folder, total_bits=288, reference=False, label=""):
    run_end = end_of(header)
    if train_end not in ENDS or train_end == run_end:
        raise DriftError(f"the run is at the {run_end} end, so training must be at the other, not {train_end!r}")
    train_header = at_end(header, train_end)
    folder = Path(folder)
    vdd, temp = conditions(train_header)

    # Codes trained on the model at the other end
    trained, params = train(train_header, cells, f"{label} at {vdd:g} V and {temp:g} C".strip(), folder / "model")
    codes = {"trim_data": trained["trim_dat"], "trim_clock": trained["trim_clk"],
             "delay_data": trained["delay_dat"], "delay_clock": trained["delay_clk"]}
    result = dict(train_clocks=trained["train_clocks"], **codes,
                  model_setup_ui=trained["margin_setup_ui"], model_hold_ui=trained["margin_hold_ui"])

    # Delay cell at this end
    here = delays_ps(delay.run(header, cells, folder / "delay"))
    result.update(unmatched_delay_ps=unmatched_delay_ps(here, codes),
                  delay_drift_ps=delay_drift_ps(params["delay"], here, codes))

    # PRBS7 through the transistor lane at this end
    run = lane.figures(folder=folder / "run", total_bits=total_bits, codes=codes, context=(header, cells))
    result.update(errors=run["errors"], bits=run["bits"], setup_ui=run["setup_ui"], hold_ui=run["hold_ui"])
    if not reference:
        return result

    # The same codes on transistors at the training end
    # The signoff bench leaves this run out, because it doubles the cost and only places
    # the edge that the codes were trained for.
    before = lane.figures(folder=folder / "reference", total_bits=total_bits, codes=codes,
                          context=(train_header, cells))
    result.update(reference_errors=before["errors"], reference_bits=before["bits"],
                  reference_setup_ui=before["setup_ui"], reference_hold_ui=before["hold_ui"],
                  edge_drift_ps=edge_drift_ps(before, run))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--process", choices=sorted(PROCESS_CORNERS), default=None,
                        help="design run outside signoff, with both ends made for this process")
    parser.add_argument("--train", choices=sorted(ENDS), default=None,
                        help="end to train at (cold 1.26 V -40 C, hot 1.14 V 125 C), else the other end from the run")
    parser.add_argument("--reference", action="store_true",
                        help="also run the trained codes at the training end, to print the edge's drift")
    parser.add_argument("--out", default=None)
    parser.add_argument("--bits", type=int, default=288)
    args = parser.parse_args(argv)
    try:
        if args.process:
            header, cells = ngspice.context(PROCESS_CORNERS[args.process])
            train_end = args.train or "cold"
            header = at_end(header, OTHER[train_end])
            label = args.process
        else:
            header, cells = ngspice.context()
            train_end = args.train or OTHER[end_of(header)]
            label = os.environ.get("SIGNOFF_PROCESS", "")
        folder = Path(args.out or os.environ.get("SIGNOFF_DIR")
                      or ROOT / "build/sim/drift" / f"{args.process or 'corner'}_train_{train_end}")
        result = figures(header, cells, train_end, folder, args.bits, args.reference, label)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"drift bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
