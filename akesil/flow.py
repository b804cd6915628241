import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPS = ["tx_top", "rx_top"]
PLATFORM = "ihp-sg13g2"
SLACK_SCRIPT = ROOT / "flow/slack.tcl"
FLOW_SECONDS = 1200
SLACK_SECONDS = 300

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CELL_COUNT = "finish__design__instance__count"
CELL_AREA = "finish__design__instance__area"
ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    pass


# PARSING

def parse_slack(text, name):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line in {name}: {line}")
        side = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack line in {name}: {line}") from None
        if side in found:
            raise FlowError(f"second {side} slack line in {name}")
        if value != value or abs(value) > 1e6:
            raise FlowError(f"slack out of range in {name}: {line}")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no {side} slack in {name}")
    return found


def metric(metrics, key, name):
    if key not in metrics:
        raise FlowError(f"no {key} in {name}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} in {name} is not a number: {value!r}")
    return value


def parse_metrics(text, name, keys):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics in {name}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"unreadable metrics in {name}")
    return {key: metric(metrics, key, name) for key in keys}


SLACKS = ["setup_slack_ns", "hold_slack_ns", "setup_slack_fast_ns", "hold_slack_slow_ns"]


def combine(results):
    """Bench figures from the figures of each top: violations summed, each slack at its worst.

    setup_slack_ns and hold_slack_ns are setup at the slow corner and hold at the fast
    one; setup_slack_fast_ns and hold_slack_slow_ns are the other two."""
    if sorted(results) != sorted(TOPS):
        raise FlowError("figures missing for " + ", ".join(sorted(set(TOPS) - set(results))))
    figures = {"violations": sum(results[top]["violations"] for top in TOPS)}
    for name in SLACKS:
        for top in TOPS:
            if name not in results[top]:
                raise FlowError(f"no {name} for {top}")
        figures[name] = min(results[top][name] for top in TOPS)
    for top in TOPS:
        for key, value in results[top].items():
            figures[f"{top}_{key}"] = value
    return figures


# RUNS

def folders(work, top):
    logs = work / top / "logs" / PLATFORM / top / "base"
    reports = work / top / "reports" / PLATFORM / top / "base"
    return logs, reports


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(command, log, seconds, what):
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                  timeout=seconds, cwd=ROOT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran past {seconds} s") from None
    if done.returncode != 0:
        raise FlowError(f"{what} failed with exit {done.returncode}, see {log}")


def run_top(top, work):
    place = work / top
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    script = ROOT / "flow" / "run.sh"
    run([str(script), top, str(place), "finish"], place / "flow.log", FLOW_SECONDS, f"flow of {top}")

    # Each corner is timed in a session of its own.
    slacks = {}
    for corner in ("slow", "fast"):
        run([str(script), top, str(place), "run", f"RUN_SCRIPT={SLACK_SCRIPT}", f"CORNERS={corner}",
             f"RUN_LOG_NAME_STEM=slack_{corner}"],
            place / f"slack_{corner}.log", SLACK_SECONDS, f"{corner} timing of {top}")
        slacks[corner] = parse_slack(read(place / f"slack_{corner}.log"), f"{top} at {corner}")
    return figures_of(top, work, slacks)


def figures_of(top, work, slacks):
    logs, _ = folders(work, top)
    route = parse_metrics(read(logs / "5_2_route.json"), f"{top} route metrics", [ROUTE_VIOLATIONS])
    final = parse_metrics(read(logs / "6_report.json"), f"{top} final metrics", [CELL_COUNT, CELL_AREA])
    return {
        "violations": int(route[ROUTE_VIOLATIONS]),
        "setup_slack_ns": slacks["slow"]["max"],
        "hold_slack_ns": slacks["fast"]["min"],
        "setup_slack_fast_ns": slacks["fast"]["max"],
        "hold_slack_slow_ns": slacks["slow"]["min"],
        "cells": int(final[CELL_COUNT]),
        "area_um2": round(final[CELL_AREA], 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Both logic tops through the stock OpenROAD flow.")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)
    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    start = time.monotonic()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        results = {top: run_top(top, work) for top in TOPS}
        figures = combine(results)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
