"""Shortest bench of each block at the crossed corners: python3 -m akesil.crossed."""
import argparse
import csv
import hashlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

from akesil import corners, ngspice

ROOT = ngspice.ROOT
FOLDER = ROOT / "build" / "sim" / "crossed"
RESULTS = "results.csv"
FIELDS = ["bench", "corner", "figure", "value", "status", "deck"]
CROSSINGS = [corner["name"] for corner in corners.crossed()]

# BENCHES
# The coil model holds no kit device, so only its passive crossings are run.
BENCHES = {
    "txdrv": {"deck": "benches/txdrv.sp",
              "figures": ["coil_peak_ma", "static_ua", "energy_pj", "rx_pulse_mv", "rx_trail_mv"]},
    "ser": {"deck": "benches/ser.sp", "figures": ["ser_errors", "narrowest_ps"]},
    "delay": {"deck": "benches/delay.sp", "post": "akesil.delay", "figures": ["step_ps", "range_ps"]},
    "flop_window": {"deck": "benches/flop_window.sp", "post": "akesil.window",
                    "figures": ["window_centre_ps"]},
    "dff_chain": {"deck": "benches/dff_chain.sp", "figures": ["dff_errors"]},
    "coil": {"deck": "benches/coil.sp", "figures": ["srf_ghz"], "corners": ["ss_hot_bcs", "ff_cold_wcs"]},
}


class RunError(RuntimeError):
    pass


def cells_used(text):
    """Cells of cells/ that a netlist instantiates, through its project includes and the cells themselves.

    A deck gets only these, so that a cell under redesign elsewhere in cells/ cannot break a
    run that does not use it."""
    known = {path.stem for path in (ROOT / "cells").glob("*.spice")}
    found = set()
    texts = [text]
    while texts:
        for line in texts.pop().splitlines():
            words = line.split(";")[0].replace("$ROOT", str(ROOT)).split()
            if not words:
                continue
            if words[0].lower() == ".include":
                path = Path(words[1].strip("'\""))
                if path.is_relative_to(ROOT) and path.suffix == ".spice" and path.exists():
                    texts.append(path.read_text())
            elif words[0][0] in "xX+":
                for name in known & set(words) - found:
                    found.add(name)
                    texts.append((ROOT / "cells" / f"{name}.spice").read_text())
    return sorted(found)


def deck_text(bench, corner):
    title, _, body = (ROOT / BENCHES[bench]["deck"]).read_text().partition("\n")
    cells = cells_used(body)
    netlist = ngspice.cells_netlist(cells) if cells else ""
    return "\n".join([title, corners.header(corner), netlist, body.replace("$ROOT", str(ROOT))])


def post(module, folder):
    """The bench's post script on its run folder, as signoff runs it."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{module} exit {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout


def run(bench, corner, root=FOLDER):
    """Figures of one bench at one corner, each one that the bench must give, and the deck's digest."""
    folder = Path(root) / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    text = deck_text(bench, corner)
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    output = ngspice.run(text, folder, bench)
    if "post" in BENCHES[bench]:
        output = post(BENCHES[bench]["post"], folder)
    found = ngspice.figures(output)
    (folder / "figures.txt").write_text("".join(f"{name} = {value:g}\n" for name, value in found.items()))
    missing = [name for name in BENCHES[bench]["figures"] if name not in found]
    if missing:
        raise RunError(f"{bench} at {corner}: no figure {', '.join(missing)}")
    return {name: found[name] for name in BENCHES[bench]["figures"]}, digest


# RESULTS FILE
# Kept across calls, so that benches run one at a time still add up to one table. A run
# that fails replaces its earlier figures with a failed line.

def read_results(path):
    if not Path(path).exists():
        return []
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def write_results(path, rows):
    order = list(BENCHES)
    rows = sorted(rows, key=lambda row: (order.index(row["bench"]), CROSSINGS.index(row["corner"])))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def record(path, bench, corner, figures=None, error=None, digest=""):
    rows = [row for row in read_results(path) if (row["bench"], row["corner"]) != (bench, corner)]
    if error is None:
        rows += [{"bench": bench, "corner": corner, "figure": name, "value": f"{value:.6g}", "status": "ran",
                  "deck": digest} for name, value in figures.items()]
    else:
        rows.append({"bench": bench, "corner": corner, "figure": "", "value": "",
                     "status": "failed: " + " ".join(str(error).split()), "deck": digest})
    write_results(path, rows)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--corner", action="append", choices=CROSSINGS)
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(argv)
    results = Path(args.out) / RESULTS

    failed = 0
    for bench in args.bench or list(BENCHES):
        for corner in BENCHES[bench].get("corners", CROSSINGS):
            if args.corner and corner not in args.corner:
                continue
            try:
                figures, digest = run(bench, corner, args.out)
            except (ngspice.SimulationError, RunError, OSError, ValueError,
                    subprocess.TimeoutExpired) as error:
                failed += 1
                record(results, bench, corner, error=error)
                print(f"{bench} {corner} failed: {error}", flush=True)
                continue
            record(results, bench, corner, figures, digest=digest)
            for name, value in figures.items():
                print(f"{bench} {corner} {name} = {value:g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
