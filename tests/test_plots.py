import math

import numpy as np
import pytest

from akesil import model, plots


# TRACE

def write_trace(path, errors, search="search 1 0 10 12 11", extra=()):
    lines = ["clock 1 1 1 1 16 16 0 32", "clock 2 1 1 1 40 40 0 32", "clock 3 2 0 1 3 40 3 32"]
    lines += [f"code {code} {count}" for code, count in enumerate(errors)]
    lines += list(extra)
    if search:
        lines.append(search)
    path.write_text("\n".join(lines) + "\n")
    return path


def full_errors():
    errors = np.zeros(plots.CODES, dtype=int)
    errors[[5, 9, 13, 40]] = [7, 1, 30, 2]
    return errors


def test_trace_reader_keeps_every_record(tmp_path):
    trace = plots.read_trace(write_trace(tmp_path / "trace.txt", full_errors()))
    assert list(trace["clocks"]["trim_code"]) == [16, 40, 3]
    assert list(trace["clocks"]["clock_lane"]) == [1, 1, 0]
    assert trace["errors"][13] == 30 and trace["errors"][40] == 2
    assert trace["search"] == {"trained": 1, "no_eye": 0, "left_edge": 10, "right_edge": 12, "code": 11}


@pytest.mark.parametrize("extra", [["code 3 x"], ["clock 4 1"], ["noise 1 2"], ["code 64 0"], ["code 7 0"]])
def test_trace_reader_fails_on_a_garbled_line(tmp_path, extra):
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path / "trace.txt", full_errors(), extra=extra))


def test_trace_reader_fails_without_search_or_codes(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path / "trace.txt", full_errors(), search=None))
    with pytest.raises(plots.PlotError):
        plots.read_trace(write_trace(tmp_path / "trace.txt", full_errors()[:60]))
    with pytest.raises(OSError):
        plots.read_trace(tmp_path / "missing.txt")


# TRIM SIGN

def test_signed_trim_counts_the_sign_bit_negative():
    assert list(plots.signed_trim([0, 5, 31, 32 + 5, 32 + 16])) == [0, 5, 31, -5, -16]


# CLEAN RUN

def test_longest_clean_run_needs_closures_on_both_sides():
    errors = np.zeros(plots.CODES, dtype=int)
    errors[[8, 12, 30]] = 1
    # 0..7 has no closure before it and 31..63 none after it
    assert plots.longest_clean_run(errors) == (13, 29)


def test_longest_clean_run_takes_the_longer_in_both_orders():
    errors = np.ones(plots.CODES, dtype=int)
    errors[10:13] = 0
    errors[20:25] = 0
    assert plots.longest_clean_run(errors) == (20, 24)
    errors = np.ones(plots.CODES, dtype=int)
    errors[10:15] = 0
    errors[20:23] = 0
    assert plots.longest_clean_run(errors) == (10, 14)


def test_equal_runs_counts_only_bounded_runs_of_that_length():
    errors = np.zeros(plots.CODES, dtype=int)
    errors[[4, 10, 14, 20, 40]] = 1
    assert plots.equal_runs(errors, 5) == 2
    assert plots.equal_runs(errors, 3) == 1
    assert plots.equal_runs(errors, 4) == 0


def test_longest_clean_run_fails_without_a_run_or_a_count():
    with pytest.raises(plots.PlotError):
        plots.longest_clean_run(np.ones(plots.CODES, dtype=int))
    errors = np.zeros(plots.CODES, dtype=int)
    errors[[3, 9]] = [1, -1]
    with pytest.raises(plots.PlotError):
        plots.longest_clean_run(errors)


# FOLD

def test_fold_gives_setup_and_hold_of_each_edge():
    data = [0.0, 500.0, 1000.0, 1500.0]
    sampling, setup, hold = plots.fold(data, [-100.0, 300.0, 700.0, 1400.0, 1600.0])
    assert list(sampling) == [300.0, 700.0, 1400.0]
    assert list(setup) == [300.0, 200.0, 400.0]
    assert list(hold) == [200.0, 300.0, 100.0]


def test_fold_fails_with_no_edge_inside():
    with pytest.raises(plots.PlotError):
        plots.fold([0.0, 500.0], [600.0, 700.0])
    with pytest.raises(plots.PlotError):
        plots.fold([0.0], [100.0])


# BATHTUB

def test_bathtub_at_the_trained_edge_is_the_model_estimate():
    rate = plots.bathtub(150.0, 100.0, [0.0], 20.0, 0.2, 30.0)[0]
    expected = math.log10(model.error_rate(150.0 / 500, 100.0 / 500, 20.0, 0.2, 30.0))
    assert rate == pytest.approx(expected, abs=1e-9)


def test_bathtub_later_edge_takes_from_hold():
    later, earlier = plots.bathtub(150.0, 100.0, [40.0, -40.0], 20.0, 0.2, 30.0)
    # 40 ps later leaves 60 ps of hold, 40 ps earlier leaves 110 ps of setup
    assert later == pytest.approx(math.log10(plots.model.q_function(60.0 / 30.0)
                                             + plots.model.q_function(190.0 / 30.0)
                                             + plots.model.q_function(20.0 / 0.2)), abs=1e-6)
    assert later > earlier


def test_bathtub_is_lowest_midway_between_unequal_margins_in_both_orders():
    offsets = np.arange(-100.0, 100.5, 1.0)
    for setup, hold, best in ((150.0, 100.0, -25.0), (100.0, 150.0, 25.0)):
        rates = plots.bathtub(setup, hold, offsets, 20.0, 0.2, 10.0)
        assert offsets[np.argmin(rates)] == pytest.approx(best, abs=1.0)


@pytest.mark.parametrize("setup, offsets", [(float("nan"), [0.0]), (100.0, []), (100.0, [[0.0]])])
def test_bathtub_fails_on_missing_or_garbled_input(setup, offsets):
    with pytest.raises(plots.PlotError):
        plots.bathtub(setup, 100.0, offsets, 20.0, 0.2, 10.0)
