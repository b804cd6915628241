"""Figures of the lane model at tt: the bring-up trace, the data eye at the retiming flop and its bathtub."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from akesil import model, ngspice

ROOT = ngspice.ROOT
PARAMS = ROOT / "tests/cases/model_params_tt.svh"
FOLDER = ROOT / "build/sim/plots"
COMMAND = "python3 -m akesil.plots"
CODES = 64
SIZE_IN = (800 / 90, 500 / 90)     # 800 x 500 px at 90 dpi
TRIM_STATES = (1, 2)               # sequencer TRIM_CLK, TRIM_DAT
CLOCK_FIELDS = ("clock", "state", "clock_lane", "trim_busy", "trim_code", "trim_clk", "trim_dat", "delay_clk")


class PlotError(RuntimeError):
    pass


# RUN

def simulate_traced(folder, params_file, seed=1, timeout=900):
    """The model bench as akesil.model runs it, with the bring-up trace on; its printed figures."""
    folder = Path(folder).resolve()
    (folder / "trace.txt").unlink(missing_ok=True)
    try:
        return model.simulate(folder, params_file, seed=seed, timeout=timeout, plusargs=["+trace=trace.txt"])
    except model.BenchError as error:
        raise PlotError(str(error)) from None


# READERS

def read_trace(path):
    """Per-clock rows, per-code error counts and the search result of a bring-up trace."""
    clocks, codes, search = [], {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        try:
            values = [int(field) for field in fields[1:]]
        except ValueError:
            values = None
        kind = fields[0] if fields else ""
        expected = {"clock": len(CLOCK_FIELDS), "code": 2, "search": 5}.get(kind)
        if values is None or expected is None or len(values) != expected:
            raise PlotError(f"{path}:{number}: not a trace record: {line[:40]}")
        if kind == "clock":
            clocks.append(values)
        elif kind == "code":
            code, errors = values
            if not 0 <= code < CODES or code in codes:
                raise PlotError(f"{path}:{number}: delay code {code} out of range or repeated")
            codes[code] = errors
        else:
            search = dict(zip(("trained", "no_eye", "left_edge", "right_edge", "code"), values))

    if not clocks:
        raise PlotError(f"{path}: no reference clock records")
    if search is None:
        raise PlotError(f"{path}: no search result")
    if search["trained"] and sorted(codes) != list(range(CODES)):
        raise PlotError(f"{path}: {len(codes)} of {CODES} delay codes checked")
    table = np.asarray(clocks, dtype=int)
    return {"clocks": {name: table[:, k] for k, name in enumerate(CLOCK_FIELDS)},
            "errors": np.asarray([codes.get(code, -1) for code in range(CODES)]),
            "search": search}


def read_param(path, name):
    match = re.search(rf"`define {name} ([-+0-9.eE]+)", Path(path).read_text())
    if not match:
        raise PlotError(f"{path}: no {name}")
    return float(match.group(1))


# MEASURES

def signed_trim(code):
    """Trim code as sign times magnitude, sign bit high counted negative."""
    code = np.asarray(code, dtype=int)
    return np.where(code & 32, -(code & 31), code & 31)


def longest_clean_run(errors):
    """First and last code of the longest run of clean codes with a closure on both sides."""
    errors = np.asarray(errors)
    if errors.size == 0 or np.any(errors < 0):
        raise PlotError("a delay code has no error count")
    best = None
    start = None
    closed = False
    for code, count in enumerate(errors):
        if count == 0:
            if start is None:
                start = code
            continue
        if closed and start is not None and (best is None or code - start > best[1] - best[0] + 1):
            best = (start, code - 1)
        closed = True
        start = None
    if best is None:
        raise PlotError("no clean run bounded by closures")
    return best


def equal_runs(errors, length):
    """Clean runs of this length with a closure on both sides."""
    errors = np.asarray(errors)
    dirty = np.flatnonzero(errors != 0)
    return int(np.count_nonzero(np.diff(dirty) - 1 == length))


def fold(data_edges, clock_edges):
    """For each sampling edge inside the data: time from the latest transition to it (setup)
    and from it to the next transition (hold)."""
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if data_edges.size < 2 or clock_edges.size == 0:
        raise PlotError("too few edges to fold")
    inside = clock_edges[(clock_edges >= data_edges[0]) & (clock_edges < data_edges[-1])]
    if inside.size == 0:
        raise PlotError("no sampling edge between the first and last data transitions")
    previous = np.searchsorted(data_edges, inside, side="right") - 1
    return inside, inside - data_edges[previous], data_edges[previous + 1] - inside


# FIGURES

def training_figure(path, trace, params_file):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    clocks = trace["clocks"]
    errors = trace["errors"]
    search = trace["search"]
    left_edge, right_edge = longest_clean_run(errors)
    if (left_edge, right_edge) != (search["left_edge"], search["right_edge"]):
        raise PlotError(f"the search chose {search['left_edge']}..{search['right_edge']}, "
                        f"the traced counts give {left_edge}..{right_edge}")

    figure, (trim_axes, search_axes) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=90,
                                                    gridspec_kw={"width_ratios": [1, 1.3]})

    # Trim search
    # The sequencer copies the search's code to the lane's trim on every clock of its state.
    trimming = np.flatnonzero(np.isin(clocks["state"], TRIM_STATES))
    if trimming.size == 0:
        raise PlotError("the trace holds no offset trim")
    window = slice(0, min(trimming[-1] + 20, clocks["clock"].size))
    finals = {}
    for lane, name, colour in (("clock lane", "trim_clk", "tab:orange"), ("data lane", "trim_dat", "tab:blue")):
        code = signed_trim(clocks[name])
        finals[name] = int(code[-1])
        trim_axes.step(clocks["clock"][window], code[window], where="post", color=colour,
                       label=f"{lane}, trimmed to {finals[name]:d}")
    offset_mv = read_param(params_file, "AFE_OFFSET_MV")
    step_mv = read_param(params_file, "AFE_TRIM_STEP_SIGN0_MV")
    reach = max(16, int(np.abs(signed_trim(clocks["trim_code"][trimming])).max())) + 4
    trim_axes.axhline(0, color="0.6", lw=0.6)
    trim_axes.set_xlim(0, clocks["clock"][window][-1])
    trim_axes.set_ylim(-reach, reach)
    trim_axes.set_xlabel("reference clocks after reset")
    trim_axes.set_ylabel("trim code (sign x magnitude)")
    trim_axes.set_title(f"offset trim, model offset {offset_mv:+.2f} mV, {step_mv:.2f} mV a code",
                        fontsize=9)
    trim_axes.grid(True, alpha=0.3)
    trim_axes.legend(fontsize=7, loc="lower left")

    # Delay search
    codes = np.arange(CODES)
    shown = np.where(errors > 0, errors, np.nan)
    length = right_edge - left_edge + 1
    ties = equal_runs(errors, length)
    chosen = "longest clean run" if ties == 1 else f"first of {ties} longest clean runs"
    search_axes.axvspan(left_edge - 0.5, right_edge + 0.5, color="tab:green", alpha=0.15,
                        label=f"{chosen}, codes {left_edge} to {right_edge}")
    search_axes.bar(codes, shown, width=0.8, color="tab:red", label="errors in 32 words")
    clean = errors == 0
    search_axes.plot(codes[clean], np.full(clean.sum(), 0.7), "o", ms=3, color="tab:green",
                     label="clean (no error)")
    for edge in (left_edge, right_edge):
        search_axes.axvline(edge, color="tab:green", ls="--", lw=0.8)
    search_axes.axvline(search["code"], color="k", lw=1.2, label=f"trained code {search['code']}")
    search_axes.set_yscale("log")
    search_axes.set_ylim(0.5, 50 * max(10, errors.max()))
    search_axes.set_xlim(-1, CODES)
    search_axes.set_xlabel("clock delay code")
    search_axes.set_ylabel("checker errors at the code")
    search_axes.set_title("delay search over every code", fontsize=9)
    search_axes.grid(True, alpha=0.3, which="major")
    search_axes.legend(fontsize=7, loc="upper center", ncol=2)

    figure.suptitle(f"Bring-up on the lane model, tt, schematic-characterised parameters ({COMMAND})",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path, "bring-up on the lane model at tt")
    plt.close(figure)
    return {"trim_clk": finals["trim_clk"], "trim_dat": finals["trim_dat"],
            "delay_clk": search["code"], "left_edge": left_edge, "right_edge": right_edge}


def eye_figure(path, edges, params_file):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    ui_ps = model.UI * 1e12
    margin = model.eye_margins(edges)
    sampling, setup, hold = fold(edges["data"], model.sampling_edges(edges))
    setup_ps, hold_ps = setup * 1e12, hold * 1e12
    if not (np.isclose(setup_ps.min(), margin["setup_ui"] * ui_ps, atol=0.01)
            and np.isclose(hold_ps.min(), margin["hold_ui"] * ui_ps, atol=0.01)):
        raise PlotError("folded margins differ from the model bench's")
    spread_ps = float(np.ptp(hold_ps[hold_ps < ui_ps]))
    centre_ps = read_param(params_file, "FLOP_CENTRE_PS")
    window_ps = read_param(params_file, "FLOP_WINDOW_PS")

    figure, (eye_axes, count_axes) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=90, sharex=True,
                                                  gridspec_kw={"height_ratios": [2, 1]})

    # Folded data around each sampling edge
    # Each trace is drawn in both polarities, as the flop's true and complement data inputs.
    data = edges["data"] * 1e12
    segments = []
    for moment in sampling * 1e12:
        before = np.searchsorted(data, moment - ui_ps, side="right")
        after = np.searchsorted(data, moment + ui_ps, side="right")
        x = [-ui_ps]
        for edge in data[before:after] - moment:
            x += [edge, edge]
        x.append(ui_ps)
        low = np.arange(len(x)) // 2 % 2
        segments += [np.column_stack([x, low]), np.column_stack([x, 1 - low])]
    eye_axes.add_collection(LineCollection(segments, colors="tab:blue", linewidths=0.6, alpha=0.05))
    eye_axes.axvspan(centre_ps - window_ps / 2, centre_ps + window_ps / 2, color="tab:red", alpha=0.3,
                     label=f"flop window, {window_ps:.1f} ps")
    eye_axes.axvline(0, color="k", lw=0.8, label="sampling edges, ckr and ckrb rising")
    worst_setup, worst_hold = setup_ps.min(), hold_ps.min()
    eye_axes.annotate("", xy=(0, 0.5), xytext=(-worst_setup, 0.5),
                      arrowprops={"arrowstyle": "<->", "color": "tab:green"})
    eye_axes.annotate("", xy=(worst_hold, 0.5), xytext=(0, 0.5),
                      arrowprops={"arrowstyle": "<->", "color": "tab:purple"})
    eye_axes.text(-worst_setup / 2, 0.56, f"setup {worst_setup:.0f} ps\n{margin['setup_ui']:.3f} UI",
                  ha="center", fontsize=8, color="tab:green")
    eye_axes.text(worst_hold / 2, 0.56, f"hold {worst_hold:.0f} ps\n{margin['hold_ui']:.3f} UI",
                  ha="center", fontsize=8, color="tab:purple")
    eye_axes.set_xlim(-ui_ps, ui_ps)
    eye_axes.set_ylim(-0.15, 1.3)
    eye_axes.set_yticks([0, 1])
    eye_axes.set_ylabel("data and its complement")
    eye_axes.set_title(f"{sampling.size} sampling edges of the PRBS7 run folded on the edge, "
                       f"transitions spread over {spread_ps:.0f} ps", fontsize=9)
    eye_axes.legend(fontsize=7, loc="upper right", ncol=2)

    # Where the transitions fall
    bins = np.arange(-ui_ps, ui_ps + 2.5, 5.0)
    count_axes.hist(np.concatenate([-setup_ps, hold_ps]), bins=bins, color="tab:blue")
    count_axes.axvspan(centre_ps - window_ps / 2, centre_ps + window_ps / 2, color="tab:red", alpha=0.3)
    count_axes.axvline(0, color="k", lw=0.8)
    count_axes.set_xlabel("time from the sampling clock edge (ps)")
    count_axes.set_ylabel("nearest transitions")
    count_axes.grid(True, alpha=0.3)

    figure.suptitle(f"Data eye at the retiming flop on the lane model, tt, schematic-characterised "
                    f"parameters ({COMMAND})", fontsize=10)
    figure.tight_layout()
    save(figure, path, "data eye at the retiming flop on the lane model at tt")
    plt.close(figure)
    return {"margin_setup_ui": margin["setup_ui"], "margin_hold_ui": margin["hold_ui"],
            "margin_setup_ps": float(worst_setup), "margin_hold_ps": float(worst_hold),
            "sampling_edges": int(sampling.size), "transition_spread_ps": spread_ps}


# BATHTUB

def bathtub(setup_ps, hold_ps, offsets_ps, overdrive_mv, noise_mv, jitter_ps):
    """log10 of the model bench's error-rate estimate with the sampling edge moved by each offset.

    A positive offset moves the edge later, so it takes from the hold margin and gives to
    the setup margin."""
    offsets_ps = np.asarray(offsets_ps, float)
    if not (np.isfinite(setup_ps) and np.isfinite(hold_ps)) or offsets_ps.ndim != 1 or offsets_ps.size == 0:
        raise PlotError("bathtub needs finite margins and a list of offsets")
    ui_ps = model.UI * 1e12
    rates = [model.error_rate((setup_ps + offset) / ui_ps, (hold_ps - offset) / ui_ps,
                              overdrive_mv, noise_mv, jitter_ps) for offset in offsets_ps]
    return np.log10(rates)


def bathtub_figure(path, edges, found, params_file):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ui_ps = model.UI * 1e12
    margin = model.eye_margins(edges)
    setup_ps, hold_ps = margin["setup_ui"] * ui_ps, margin["hold_ui"] * ui_ps
    noise_mv = read_param(params_file, "AFE_NOISE_MV")
    jitter_ps = model.sampling_jitter_ps(noise_mv, (found["slope_dat_mv_ps"], found["slope_clk_mv_ps"]))
    overdrive_mv = min(found["overdrive_dat_mv"], found["overdrive_clk_mv"])
    offsets = np.arange(-setup_ps - 20.0, hold_ps + 20.0, 0.5)
    rates = np.maximum(bathtub(setup_ps, hold_ps, offsets, overdrive_mv, noise_mv, jitter_ps), -30.0)
    at_edge = float(bathtub(setup_ps, hold_ps, [0.0], overdrive_mv, noise_mv, jitter_ps)[0])
    floor = offsets[rates <= -12.0]

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=90)
    axes.plot(offsets, rates, color="tab:blue")
    axes.axhline(-12.0, color="tab:red", lw=0.8, label="1e-12")
    axes.axvline(0.0, color="k", lw=0.8, label="trained sampling edge")
    axes.set_xlabel("sampling edge moved later by (ps)")
    axes.set_ylabel("log10 error-rate estimate, floored at -30")
    axes.set_title(f"Margins {setup_ps:.0f} ps before and {hold_ps:.0f} ps after the trained edge, "
                   f"jitter {jitter_ps:.2f} ps rms, noise {noise_mv:.3f} mV rms, overdrive {overdrive_mv:.1f} mV",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.suptitle(f"Bathtub of the error-rate estimate on the lane model, tt, schematic-characterised "
                    f"parameters ({COMMAND})", fontsize=10)
    figure.tight_layout()
    save(figure, path, "bathtub of the error-rate estimate on the lane model at tt")
    plt.close(figure)
    return {"bathtub_at_edge_log10": at_edge, "jitter_ps": jitter_ps,
            "bathtub_opening_ps": float(floor.max() - floor.min()) if floor.size else 0.0}


def save(figure, path, title):
    figure.savefig(path, dpi=90, metadata={"Title": title, "Description": f"Generated by {COMMAND}"})


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    run = Path(args.folder) / "icarus"
    try:
        found = simulate_traced(run, args.params)
        if found.get("trained") != 1:
            raise PlotError(f"training did not finish: {found}")
        trace = read_trace(run / "trace.txt")
        edges = model.read_edges(run / "edges.txt")
        violations, bits = model.prbs_violations(model.read_words(run / "words.txt"))
        out.mkdir(parents=True, exist_ok=True)
        result = {"train_clocks": found["train_clocks"]}
        result.update(training_figure(out / "training_trace.png", trace, args.params))
        result.update(eye_figure(out / "model_eye.png", edges, args.params))
        result.update(bathtub_figure(out / "bathtub.png", edges, found, args.params))
        result.update(prbs_violations=violations, run_bits=bits, checker_errors=found["checker_errors"])
    except (PlotError, model.BenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name in ("training_trace.png", "model_eye.png", "bathtub.png"):
        print(f"{out / name}: {(out / name).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
