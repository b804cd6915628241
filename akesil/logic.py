import argparse
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from akesil import ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ["tx_seq", "prbs7_gen", "tx_gearbox", "tx_top",
       "rx_gearbox", "prbs7_check", "regs", "sequencer", "offset_cal", "delay_search", "rx_top"]
TOPS = ["tx_top", "rx_top"]
HARNESS = "benches/common/lane_harness.sv"
BENCH = "benches/logic/tb_logic.sv"
MODEL = "model/lane_model.sv"
MODEL_PARAMETERS = "tests/cases/model_params_tt.svh"
REGENERATE = "python3 model/characterise.py --corner tt --out tests/cases/model_params_tt.svh"
DIGEST = re.compile(r"^// Cells sha256 ([0-9a-f]{64})$", re.M)
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOOLS = ["iverilog", "vvp", "yosys"]
WORKERS = 3
RUN_SECONDS = 600

# CASES
# Each case is one run of the bench: the lane's compile-time settings and the case
# name that the bench takes as a plusarg. Trip points are in trim codes (the bench's
# TRIP_DAT and TRIP_CLK); 45 codes lies beyond the range whatever the step.
CASES = {
    "bringup": {"TRIP_DAT": 2.25, "TRIP_CLK": -3.0},
    "offset_range": {"TRIP_DAT": 45.0},
    "early_tx": {},
    "early_clock": {},
    "stuck_data": {"STUCK_DAT": 1},
    "stuck_data_late": {},
    "eye_end": {"SKEW_PS": 340.0},
    "narrow_closure": {},
    "restart_search": {},
    "trim_codes": {"TRIP_DAT": 5.0, "TRIP_CLK": -30.0},
    "trim_round": {"TRIP_DAT": 3.46, "TRIP_CLK": -6.44},
    "trim_select": {"TRIP_DAT": 4.0, "TRIP_CLK": -4.25},
    "timeout_trim_clk": {},
    "timeout_trim_dat": {},
    "timeout_clk_detect": {},
    "timeout_dat_detect": {},
    "timeout_search": {},
}

CHECK = re.compile(r"^CHECK (\w+) (\w+) (PASS|FAIL)\b(.*)$")
CASE = re.compile(r"^CASE (\w+) checks (\d+) failed (\d+)$")
RESET = re.compile(r"^RESET unknown_outputs (\d+)$")
TRAIN = re.compile(r"^TRAIN (\w+) clocks (\d+)$")
TRIM = re.compile(r"^TRIM (\w+) (\w+) (\d+) residual (-?\d+\.\d+) mV$")
TABLE = re.compile(r"^TABLE (\w+) ([.#?0-9]{64})$")
ASSERTION = re.compile(r"^ERROR:|ASSERT ")
KEYWORDS = ("CHECK", "CASE", "RESET", "TRAIN", "TABLE", "TRIM")


class BenchError(RuntimeError):
    pass


# PARSING

def parse_case(text, name):
    """Figures of one case's output: failed checks, checks, unknown outputs, training clocks.

    A line that starts like a bench line but does not read, a missing or repeated
    case line, a case line that disagrees with its checks, or a missing reset line raises."""
    checks = failed = 0
    reported = None
    unknown = None
    clocks = None
    assertions = 0
    for line in text.splitlines():
        line = line.strip()
        if ASSERTION.search(line):
            assertions += 1
            continue
        if not line.startswith(KEYWORDS):
            continue
        if match := CHECK.match(line):
            if match.group(1) != name:
                raise BenchError(f"check of case {match.group(1)} in the run of {name}: {line}")
            checks += 1
            failed += match.group(3) == "FAIL"
        elif match := CASE.match(line):
            if reported is not None or match.group(1) != name:
                raise BenchError(f"unexpected case line in the run of {name}: {line}")
            reported = (int(match.group(2)), int(match.group(3)))
        elif match := RESET.match(line):
            if unknown is not None:
                raise BenchError(f"second reset line in the run of {name}")
            unknown = int(match.group(1))
        elif match := TRAIN.match(line):
            clocks = int(match.group(2))
        elif TABLE.match(line) or TRIM.match(line):
            pass
        else:
            raise BenchError(f"unreadable line in the run of {name}: {line}")
    if reported is None:
        raise BenchError(f"case {name} did not report")
    if reported != (checks, failed):
        raise BenchError(f"case {name} reports {reported[0]} checks and {reported[1]} failed, "
                         f"its lines {checks} and {failed}")
    if unknown is None:
        raise BenchError(f"case {name} has no reset line")
    if checks == 0:
        raise BenchError(f"case {name} made no check")
    return {"failures": failed + assertions, "checks": checks, "unknown_outputs": unknown,
            "train_clocks": clocks}


def combine(results):
    """Bench figures from the parsed cases, in the order of CASES."""
    if not results:
        raise BenchError("no case ran")
    figures = {
        "failures": sum(result["failures"] for result in results.values()),
        "cases": len(results),
        "unknown_outputs": max(result["unknown_outputs"] for result in results.values()),
    }
    if results.get("bringup", {}).get("train_clocks") is not None:
        figures["train_clocks"] = results["bringup"]["train_clocks"]
    return figures


def synthesis_figures(log):
    """Cells, latches and errors of one Yosys log, from its last statistics."""
    errors = len(re.findall(r"^ERROR", log, re.M))
    latches = len(re.findall(r"Latch inferred", log))
    blocks = log.split("Printing statistics")
    if len(blocks) < 2:
        raise BenchError("no statistics in the synthesis log")
    last = blocks[-1]
    cells = re.findall(r"^\s+(\d+)\s+(?:[-0-9.Ee+]+\s+)?cells$", last, re.M)
    if not cells:
        raise BenchError("no cell count in the synthesis log")
    kinds = re.findall(r"^\s+(\d+)\s+(?:[-0-9.Ee+]+\s+)?(\S+)$", last, re.M)
    latches += sum(int(count) for count, kind in kinds
                   if re.match(r"(\$_?dlatch|\$_DLATCH|sg13g2_dl)", kind, re.I))
    unmapped = sum(int(count) for count, kind in kinds if kind.startswith("$"))
    return {"cells": int(cells[-1]), "latches": latches, "errors": errors + (unmapped > 0)}


# RUNS

def require_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tools: " + ", ".join(missing))


def check_parameters(text, cells):
    """The parameter set must carry the digest of the cells in the tree."""
    match = DIGEST.search(text)
    if not match:
        raise BenchError(f"{MODEL_PARAMETERS} carries no digest of its cells; regenerate it with: {REGENERATE}")
    digest = hashlib.sha256(cells.encode()).hexdigest()
    if match.group(1) != digest:
        raise BenchError(f"{MODEL_PARAMETERS} was fitted on other cells than those in cells/ "
                         f"(digest {match.group(1)[:12]}, cells {digest[:12]}); regenerate it with: {REGENERATE}")


def sources():
    files = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    files += sorted((ROOT / "model").glob("*.sv"))
    needed = [ROOT / MODEL, ROOT / MODEL_PARAMETERS]
    files += [ROOT / HARNESS, ROOT / BENCH]
    for path in files + needed:
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)}")
    return files


def compile_case(name, settings, folder, files):
    case_folder = folder / name
    case_folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(case_folder / "bench.vvp"), "-s", "tb_logic",
               "-I", str(folder)]
    for key, value in settings.items():
        command += [f"-DLANE_{key}", f"-Ptb_logic.{key}={value}"]
    command += [str(path) for path in files]
    done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    (case_folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for {name}: {(done.stdout + done.stderr).strip()[:400]}")
    return case_folder


def run_case(name, settings, folder, files):
    case_folder = compile_case(name, settings, folder, files)
    try:
        done = subprocess.run(["vvp", "-n", "bench.vvp", f"+case={name}"], cwd=case_folder,
                              capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"case {name} ran past {RUN_SECONDS} s")
    output = done.stdout + done.stderr
    (case_folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp failed for {name} with exit {done.returncode}")
    return parse_case(output, name)


def synthesise(top, folder):
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"missing {liberty}")
    files = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in RTL)
    script = "; ".join([
        f"read_slang -D SYNTHESIS --top {top} {files}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"stat -liberty {liberty}",
    ])
    log_path = folder / f"synth_{top}.log"
    env = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-l", str(log_path), "-p", script], capture_output=True,
                          text=True, timeout=RUN_SECONDS, env=env)
    log = log_path.read_text() if log_path.is_file() else done.stdout + done.stderr
    figures = synthesis_figures(log)
    if done.returncode != 0:
        figures["errors"] += 1
    return figures


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(folder, names=None):
    start = child_cpu_seconds()
    require_tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sources()
    check_parameters((ROOT / MODEL_PARAMETERS).read_text(), ngspice.cells_netlist())
    shutil.copyfile(ROOT / MODEL_PARAMETERS, folder / "model_params.svh")
    names = names or list(CASES)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(run_case, name, CASES[name], folder, files) for name in names}
        results = {name: job.result() for name, job in jobs.items()}
    result = combine(results)
    for top in TOPS:
        synthesis = synthesise(top, folder)
        result["failures"] += synthesis["errors"] + synthesis["latches"]
        result[f"cells_{top}"] = synthesis["cells"]
    result["cpu_s"] = round(child_cpu_seconds() - start)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=None)
    parser.add_argument("--case", action="append", choices=list(CASES), help="run only these cases")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/sim/logic/run")
    try:
        result = figures(folder, args.case)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
