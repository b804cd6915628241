"""Batch ngspice runs in a folder of their own."""
import os
import re
import subprocess
from pathlib import Path

from akesil import corners

ROOT = corners.ROOT
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILURE = re.compile(r"\berror\b|singular matrix|timestep too small|simulation interrupted|is not available", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / corners.KIT / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def cells_netlist(names=None):
    """Every leaf cell in cells/, or the listed ones, as one netlist."""
    files = sorted((ROOT / "cells").glob("*.spice"))
    if names is not None:
        files = [ROOT / "cells" / f"{name}.spice" for name in names]
    return "\n".join(path.read_text() for path in files)


def context(corner=None):
    """Header and cells: signoff's when run under it, else made for the corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and corner is None:
        return Path(header).read_text(), Path(netlist).read_text()
    return corners.header(corner or "tt"), cells_netlist()


def run(deck, folder, name="deck", timeout=3600):
    """Write deck.sp and .spiceinit into folder, run ngspice, return its output.

    A non-zero exit, an ngspice error line or a time-out raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = failures(output)
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: " + "; ".join(bad[:5] or [f"exit {done.returncode}"]))
    return output


def failures(output):
    """The parts of an ngspice output's lines that void its run.

    A singular matrix voids the run even where a later step of the operating point
    converges, and a vector that a command asks for and does not find voids it too."""
    found = []
    for line in output.splitlines():
        match = FAILURE.search(line)
        if match and "no error" not in line.lower():
            found.append(line[max(0, match.start() - 60):match.end() + 120].strip())
    return found


def figures(output):
    """name = value lines of a run, as floats."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def transient_seconds(output):
    """CPU seconds of the one transient of a run, from its rusage trantime line.

    ngspice counts the process's own CPU time there, so the figure does not move with
    the load of the machine as wall time does."""
    found = TRANSIENT_TIME.findall(output)
    if len(found) != 1:
        raise SimulationError(f"{len(found)} transient time lines in the output, expected one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise SimulationError(f"transient time {found[0]!r} is not a number") from None
    if not seconds > 0:
        raise SimulationError(f"transient time {seconds} s")
    return seconds
