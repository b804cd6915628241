"""Model bench: characterise the blocks, train the logic on the lane model, run PRBS and judge the eye."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from akesil import measure, ngspice

ROOT = ngspice.ROOT
UI = 500e-12
IVERILOG = os.environ.get("IVERILOG", "/usr/local/bin/iverilog")
VVP = os.environ.get("VVP", "/usr/local/bin/vvp")
SOURCE_JITTER_PS = 1.0      # rms jitter of the bench clock that both lanes share in part
RUN_WORDS = 160
TRAIN_LIMIT = 6000
FIGURES = ("train_clocks", "trained", "failed", "fail_cause", "state", "trim_dat", "trim_clk",
           "delay_clk", "delay_dat")
RUN_FIGURES = ("checker_errors", "pulse_mv", "overdrive_dat_mv", "overdrive_clk_mv",
               "slope_dat_mv_ps", "slope_clk_mv_ps")


class BenchError(RuntimeError):
    pass


# SOURCES

def sources():
    """RTL, models and the bench, in a fixed order."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    missing = [name for name in ("tx_top.sv", "rx_top.sv") if not (ROOT / "rtl" / name).exists()]
    if missing:
        raise BenchError(f"rtl/{', rtl/'.join(missing)} missing")
    models = sorted((ROOT / "model").glob("*.sv"))
    return rtl + models + [ROOT / "benches/common/lane_harness.sv", ROOT / "benches/model/model_tb.sv"]


def simulate(folder, params_file, run_words=RUN_WORDS, seed=1, timeout=900, plusargs=()):
    """Compile and run the bench in folder with this parameter file; its printed figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "include"
    include.mkdir(exist_ok=True)
    shutil.copyfile(params_file, include / "model_params.svh")
    compile_command = [IVERILOG, "-g2012", "-o", str(folder / "model_tb.vvp"), "-s", "model_tb",
                       f"-I{include}", f"-Pmodel_tb.RUN_WORDS={run_words}",
                       f"-Pmodel_tb.TRAIN_LIMIT={TRAIN_LIMIT}", f"-Pmodel_tb.SEED={seed}"]
    compile_command += [str(path) for path in sources()]
    done = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    done = subprocess.run([VVP, "-n", "model_tb.vvp", *plusargs], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b|ASSERT", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError("model run failed: " + "; ".join(errors[:5] or [f"exit {done.returncode}"]))
    return ngspice.figures(output)


# PRBS RUN

def read_words(path):
    """Recovered bits in arrival order: each word w0 (bit 0) first."""
    bits = []
    for number, line in enumerate(Path(path).read_text().split(), 1):
        if not re.fullmatch(r"[01]{8}", line):
            raise BenchError(f"{path}:{number}: not an 8-bit word: {line[:20]}")
        bits.extend(int(bit) for bit in reversed(line))
    return bits


def prbs_violations(bits):
    """Bits that break b[n] = b[n-6] xor b[n-7], and whether the stream ever moves.

    Each bit error breaks the rule at up to three places, so this bounds the errors from
    above and is zero only for clean PRBS7."""
    bits = np.asarray(bits, dtype=int)
    if bits.size < 127:
        raise BenchError(f"{bits.size} bits recovered, fewer than one PRBS7 period")
    broken = bits[7:] ^ bits[1:-6] ^ bits[:-7]
    if not bits.any() or bits.all():
        raise BenchError("the recovered stream never changes")
    return int(broken.sum()), int(bits.size)


def read_edges(path):
    """Times in s of the edges at the delay cells' outputs, of the data, of the even flops'
    clock ckr and of the odd flops' clock ckrb, and under NAME_level the level each edge
    goes to."""
    records = {"data": [], "clock": [], "clockb": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in records or fields[2] not in ("0", "1"):
            raise BenchError(f"{path}:{number}: not an edge record: {line[:40]}")
        records[fields[0]].append((float(fields[1]) * 1e-12, int(fields[2])))
    found = {}
    for name, edges in records.items():
        if len(edges) < 8:
            raise BenchError(f"{path}: only {len(edges)} {name} edges")
        levels = [level for _, level in edges]
        if any(first == second for first, second in zip(levels, levels[1:])):
            raise BenchError(f"{path}: two {name} edges in a row to the same level")
        found[name] = np.array([time for time, _ in edges])
        found[f"{name}_level"] = np.array(levels)
    return found


def sampling_edges(edges):
    """Rising edges of ckr and of ckrb, on which the two retiming flops sample, in time order."""
    rising = [edges[name][edges[f"{name}_level"] == 1] for name in ("clock", "clockb")]
    return np.sort(np.concatenate(rising))


def waveform(times, levels, ramp=1e-12):
    """A 0-to-1 waveform with a short linear ramp centred on each edge."""
    time = [times[0] - 1e-9]
    value = [1.0 - levels[0]]
    for edge, level in zip(times, levels):
        time += [edge - ramp / 2, edge + ramp / 2]
        value += [1.0 - level, float(level)]
    time.append(times[-1] + 1e-9)
    value.append(float(levels[-1]))
    return np.asarray(time), np.asarray(value)


def eye_margins(edges):
    """Worse setup and worse hold in UI of the two retiming flops, each on the rising
    edges of its own clock, as the lane bench measures the transistor lane."""
    data_time, data_value = waveform(edges["data"], edges["data_level"])
    found = []
    for name in ("clock", "clockb"):
        clock_time, clock_value = waveform(edges[name], edges[f"{name}_level"])
        found.append(measure.margins(data_time, data_value, clock_time, clock_value, 0.5, UI, edges="rising"))
    return {"setup_ui": min(margin["setup_ui"] for margin in found),
            "hold_ui": min(margin["hold_ui"] for margin in found)}


# ERROR-RATE ESTIMATE

def q_function(value):
    return 0.5 * math.erfc(value / math.sqrt(2))


def error_rate(setup_ui, hold_ui, overdrive_mv, noise_mv, jitter_ps):
    """Bit-error rate from the worst timing margin each side against the sampling jitter,
    and from the smallest overdrive of a detection against the receiver noise."""
    if not (noise_mv > 0 and jitter_ps > 0):
        raise BenchError("noise and jitter must be positive")
    timing = q_function(setup_ui * UI * 1e12 / jitter_ps) + q_function(hold_ui * UI * 1e12 / jitter_ps)
    voltage = q_function(overdrive_mv / noise_mv)
    return max(timing + voltage, 1e-300)


def sampling_jitter_ps(noise_mv, slopes_mv_ps):
    """Rms jitter of the sampling edge against the data: the bench clock's own share and
    the receiver noise on each lane's slowest threshold crossing."""
    total = SOURCE_JITTER_PS ** 2
    for slope in slopes_mv_ps:
        if not slope > 0:
            raise BenchError("a threshold crossing with no slope")
        total += (noise_mv / slope) ** 2
    return math.sqrt(total)


# BENCH

def figures(corner=None, folder=None, params_file=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/model" / (corner or "tt"))
    folder.mkdir(parents=True, exist_ok=True)
    from model import characterise

    if params_file is None:
        header, cells = ngspice.context(corner)
        params = characterise.characterise(header, cells, folder / "characterise",
                                           corner or os.environ.get("SIGNOFF_CORNER", "tt"))
        params_file = folder / "model_params.svh"
        params_file.write_text(characterise.svh_text(params, "python3 -m akesil.model"))
        (folder / "model_params.json").write_text(json.dumps(params, indent=1))
        noise_mv = params["afe"]["noise_mv"]
    else:
        match = re.search(r"`define AFE_NOISE_MV ([-+0-9.eE]+)", Path(params_file).read_text())
        if not match:
            raise BenchError(f"{params_file}: no AFE_NOISE_MV")
        noise_mv = float(match.group(1))

    found = simulate(folder / "icarus", params_file)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    result = {name: found[name] for name in ("train_clocks", "trim_dat", "trim_clk", "delay_clk", "delay_dat")}
    if found["trained"] != 1 and found["failed"] != 1:
        raise BenchError(f"training neither finished nor failed: state {found['state']:.0f} after "
                         f"{found['train_clocks']:.0f} word clocks")
    if found["trained"] != 1:
        # Training ran and found no usable code, so the lane has no trained eye: the margins
        # are zero and every bit is in doubt. The bench itself has not failed.
        print(f"model bench: training failed with cause {found['fail_cause']:.0f} in state "
              f"{found['state']:.0f}", file=sys.stderr)
        result.update(margin_setup_ui=0.0, margin_hold_ui=0.0, ber_log10=0.0, noise_mv=noise_mv)
        write_trained(folder, result, trained=False)
        return result
    missing = [name for name in RUN_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")

    violations, bits = prbs_violations(read_words(folder / "icarus/words.txt"))
    margin = eye_margins(read_edges(folder / "icarus/edges.txt"))
    jitter_ps = sampling_jitter_ps(noise_mv, (found["slope_dat_mv_ps"], found["slope_clk_mv_ps"]))
    overdrive = min(found["overdrive_dat_mv"], found["overdrive_clk_mv"])
    rate = error_rate(margin["setup_ui"], margin["hold_ui"], overdrive, noise_mv, jitter_ps)

    # Errors seen in the run outweigh any estimate below them. Each bit error breaks the
    # PRBS rule at most three times.
    seen = max(violations / 3.0, found["checker_errors"]) / bits
    rate = max(rate, seen)
    result.update(
        margin_setup_ui=margin["setup_ui"], margin_hold_ui=margin["hold_ui"],
        prbs_violations=violations, run_bits=bits, checker_errors=found["checker_errors"],
        ber_log10=math.log10(rate), noise_mv=noise_mv, jitter_ps=jitter_ps,
        overdrive_mv=overdrive, pulse_mv=found["pulse_mv"])

    write_trained(folder, result, trained=True)
    return result


def write_trained(folder, result, trained):
    """The trained codes and figures for the lane bench."""
    record = {"trained": trained}
    record.update({name: int(result[name]) for name in ("trim_dat", "trim_clk", "delay_clk", "delay_dat")})
    record.update({name: float(result[name]) for name in
                   ("train_clocks", "margin_setup_ui", "margin_hold_ui", "ber_log10")})
    if "pulse_mv" in result:
        record["pulse_mv"] = float(result["pulse_mv"])
    (Path(folder) / "trained.json").write_text(json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None, help="design run outside signoff")
    parser.add_argument("--folder", default=None, help="run folder, else $SIGNOFF_DIR")
    parser.add_argument("--params", default=None, help="parameter file to use instead of characterising")
    args = parser.parse_args(argv)
    try:
        result = figures(args.corner, args.folder, args.params)
    except (BenchError, RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
