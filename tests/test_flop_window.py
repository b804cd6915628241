import re
from pathlib import Path

import numpy as np
import pytest

from akesil import window

PS = 1e-12
PATH_DELAY = 7 * PS
DECK = Path(__file__).resolve().parent.parent / "benches/flop_window.sp"


# PLAN OF THE BENCH

def deck_value(pattern):
    found = re.findall(pattern, DECK.read_text(), re.M)
    assert len(found) == 1, f"{pattern} found {len(found)} times in the deck"
    return found[0]


CYCLES = int(deck_value(r"^let cycles = (\d+)$"))
START = -float(deck_value(r"^let start = vector\(2\)\*0 - ([0-9.e-]+)$"))
STEP = float(deck_value(r"^let step = ([0-9.e-]+)$"))
Q_READ = float(deck_value(r"let check = tck \+ ([0-9.e-]+)$"))


# SYNTHETIC FLOP

def rule(new, old):
    """Decision rule of a synthetic flop, per direction (False falling, True rising).

    A toggle with skew below new[direction] takes the new value, one above
    old[direction] keeps the old one, and one between is left halfway."""
    def level(rising, skew):
        levels = np.full(skew.shape, 0.5)
        for direction in (False, True):
            chosen = rising == direction
            levels[chosen & (skew < new[direction])] = float(direction)
            levels[chosen & (skew > old[direction])] = 1.0 - direction
        return levels
    return level


def sharp(at):
    return rule({False: at, True: at}, {False: at, True: at})


def sweep(level, start_falling, start_rising, step):
    rising, offset = window.sweep_offsets(start_falling, start_rising, step, CYCLES)
    skew = offset + PATH_DELAY
    return rising, offset, skew, level(rising, skew)


def run_deck(level):
    """Samples of both sweeps as the flop_window deck takes them."""
    coarse = sweep(level, START, START, STEP)
    plan = window.fine_plan(coarse[0], coarse[1], coarse[3], CYCLES)
    fine = sweep(level, *plan)
    return coarse, fine


def figures(level):
    coarse, fine = run_deck(level)
    return window.window(*[np.concatenate(pair) for pair in zip(coarse, fine)])


# RUN FOLDER IN NGSPICE'S WRDATA FORM

def wrdata(path, scale, vectors):
    names = list(vectors)
    length = len(vectors[names[0]])
    lines = [" " + " ".join(f"{label:<19}" for name in names for label in (scale, name))]
    for index in range(length):
        lines.append(" " + " ".join(f"{value: .12e}" for name in names
                                    for value in (float(index), float(vectors[name][index]))))
    path.write_text("\n".join(lines) + " \n")


def write_run(folder, level, clock=(1.52e-9, 2.52e-9), q=(1.69e-9, 2.697e-9)):
    coarse, fine = run_deck(level)
    for name, (rising, offset, skew, levels) in ((window.COARSE, coarse), (window.FINE, fine)):
        wrdata(folder / name, "toggle",
               {"rising": rising.astype(float), "offset": offset, "skew": skew, "level": levels})
    wrdata(folder / window.CLOCK_TO_Q, "pair", {"clock": clock, "q": q})
    return folder


WORST_RISING_SETUP = rule({False: 5 * PS, True: -30 * PS}, {False: 10 * PS, True: -25 * PS})
WORST_FALLING_SETUP = rule({False: -30 * PS, True: 5 * PS}, {False: -25 * PS, True: 10 * PS})


# SWEEP PLAN

def test_sweep_offsets_alternate_from_a_rising_toggle():
    rising, offset = window.sweep_offsets(-100 * PS, -200 * PS, 5 * PS, 5)
    assert rising.tolist() == [True, False, True, False, True]
    assert np.allclose(offset / PS, [-200, -100, -190, -90, -180])


def test_fine_plan_starts_at_each_setup_edge_and_spans_the_wider_window():
    coarse = sweep(WORST_RISING_SETUP, -200 * PS, -200 * PS, 5 * PS)
    start_falling, start_rising, step = window.fine_plan(coarse[0], coarse[1], coarse[3], CYCLES)
    assert start_falling == pytest.approx(-10 * PS, abs=1e-18)
    assert start_rising == pytest.approx(-40 * PS, abs=1e-18)
    assert step == pytest.approx(20 * PS / 80, abs=1e-18)


# CLASSIFICATION AND EDGES

def test_levels_classify_against_the_new_value():
    levels = [0.9, 0.5, 0.1, 0.81, 0.19]
    assert window.classify(levels, True).tolist() == [1, 0, -1, 1, -1]
    assert window.classify(levels, False).tolist() == [-1, 0, 1, -1, 1]


def test_edges_bound_an_unresolved_or_reversed_outcome():
    offset = np.arange(8) * 10 * PS
    assert window.edges(offset, [1, 1, 1, 0, -1, -1, -1, -1]) == (2, 4)
    assert window.edges(offset, [1, 1, -1, 1, 0, 1, -1, -1]) == (1, 6)


def test_edges_take_the_earlier_toggle_on_equal_offsets():
    offset = np.array([0, 10, 20, 10, 20]) * PS
    assert window.edges(offset, [1, 1, -1, 1, -1]) == (1, 2)


@pytest.mark.parametrize("outcome", [[1, 1, 1, 1], [-1, -1, -1, -1], [0, 1, 1, -1], [1, 1, -1, 0]])
def test_edges_fail_when_the_sweep_misses_either_side(outcome):
    with pytest.raises(window.WindowError):
        window.edges(np.arange(4) * 10 * PS, outcome)


# WINDOW

@pytest.mark.parametrize("at", [-10, 15])
def test_a_flop_that_samples_at_a_point_is_centred_there(at):
    result = figures(sharp(at * PS))
    assert result["window_centre_ps"] == pytest.approx(at, abs=1)
    assert result["setup_ps"] == pytest.approx(-at, abs=1)
    assert result["hold_ps"] == pytest.approx(at, abs=1)


@pytest.mark.parametrize("level", [WORST_RISING_SETUP, WORST_FALLING_SETUP])
def test_setup_and_hold_take_the_worse_direction_each(level):
    result = figures(level)
    assert result["setup_ps"] == pytest.approx(30, abs=1)
    assert result["hold_ps"] == pytest.approx(10, abs=1)
    assert result["window_centre_ps"] == pytest.approx(-10, abs=1)


@pytest.mark.parametrize("worse", [False, True])
def test_one_direction_can_set_both_edges(worse):
    new = {worse: -18 * PS, not worse: -6 * PS}
    old = {worse: -2 * PS, not worse: -4 * PS}
    result = figures(rule(new, old))
    assert result["setup_ps"] == pytest.approx(18, abs=1)
    assert result["hold_ps"] == pytest.approx(-2, abs=1)
    assert result["window_centre_ps"] == pytest.approx(-10, abs=1)


def test_window_uses_the_measured_skew_not_the_nominal_offset():
    rising, offset = window.sweep_offsets(-200 * PS, -200 * PS, 5 * PS, CYCLES)
    skew = offset + 100 * PS
    result = window.window(rising, offset, skew, sharp(80 * PS)(rising, skew))
    assert result["window_centre_ps"] == pytest.approx(80, abs=10)


def test_the_first_run_takes_the_plan_of_the_control_section():
    rising, falling, step = deck_value(r"^\.param rstart=(\S+)p fstart=(\S+)p step=(\S+)p$")
    assert float(rising) * PS == pytest.approx(START, abs=1e-18)
    assert float(falling) * PS == pytest.approx(START, abs=1e-18)
    assert float(step) * PS == pytest.approx(STEP, abs=1e-18)


@pytest.mark.parametrize("at", [-150, 115, 350])
def test_a_late_or_early_flop_lies_inside_the_sweep(at):
    assert figures(sharp(at * PS))["window_centre_ps"] == pytest.approx(at, abs=1)


def test_q_is_read_after_a_slow_decision_and_before_the_next_edge():
    # The flop with a tail ten times too long crosses half the supply 460 ps after its
    # edge at ss_hot and is still short of the rail at 500 ps. The next clock edge starts
    # to rise 20 ps before its crossing at 1 ns.
    assert 460 * PS + 300 * PS < Q_READ < 980 * PS


@pytest.mark.parametrize("at", [-300, 500])
def test_a_window_outside_the_sweep_fails(at):
    with pytest.raises(window.WindowError):
        run_deck(sharp(at * PS))


# CLOCK TO Q

@pytest.mark.parametrize("q", [(1.177e-9, 2.150e-9), (1.150e-9, 2.177e-9)])
def test_clock_to_q_is_the_slower_edge(q):
    assert window.clock_to_q_ps((1e-9, 2e-9), q) == pytest.approx(177, abs=0.01)


@pytest.mark.parametrize("q", [(1.177e-9, 1.150e-9), (), (1.1e-9,)])
def test_clock_to_q_fails_on_a_missing_crossing(q):
    with pytest.raises(window.WindowError):
        window.clock_to_q_ps((1e-9, 2e-9), q)


# RUN FOLDER

def test_folder_gives_the_known_figures(tmp_path, capsys):
    write_run(tmp_path, sharp(-10 * PS))
    assert window.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_centre_ps"]) == pytest.approx(-10, abs=1)
    assert float(printed["setup_ps"]) == pytest.approx(10, abs=1)
    assert float(printed["hold_ps"]) == pytest.approx(-10, abs=1)
    assert float(printed["clk_q_ps"]) == pytest.approx(177, abs=0.01)


def test_folder_comes_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, WORST_FALLING_SETUP)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert window.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["window_centre_ps"]) == pytest.approx(-10, abs=1)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert window.main([]) != 0


@pytest.mark.parametrize("name", [window.COARSE, window.FINE, window.CLOCK_TO_Q])
def test_a_missing_file_fails_without_figures(tmp_path, capsys, name):
    write_run(tmp_path, sharp(-10 * PS))
    (tmp_path / name).unlink()
    assert window.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def garble_line(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    path.write_text("\n".join(line.rsplit(None, 1)[0] for line in path.read_text().splitlines()) + "\n")


def empty(path):
    path.write_text("")


def swap_sweeps(path):
    path.write_text((path.parent / window.COARSE).read_text())


def shorten(path):
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")


def misnumber(path):
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    lines[3] = " ".join(["7.0e+00" if k % 2 == 0 else field for k, field in enumerate(fields)])
    path.write_text("\n".join(lines) + "\n")


def stale(path):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    rows[9][5] = f"{float(rows[7][5]) - 2e-9: .12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def scaled(path):
    lines = path.read_text().splitlines()
    fields = [line.split() for line in lines[1:]]
    for row in fields:
        row[-1] = f"{10 * float(row[-1]): .12e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in fields]) + "\n")


@pytest.mark.parametrize("damage", [garble_line, drop_column, empty, shorten, misnumber, stale, scaled])
@pytest.mark.parametrize("name", [window.COARSE, window.FINE])
def test_a_garbled_sweep_fails_without_figures(tmp_path, capsys, name, damage):
    write_run(tmp_path, sharp(-10 * PS))
    damage(tmp_path / name)
    assert window.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_a_fine_sweep_away_from_the_plan_fails(tmp_path):
    write_run(tmp_path, sharp(-10 * PS))
    swap_sweeps(tmp_path / window.FINE)
    with pytest.raises(window.WindowError, match="offsets"):
        window.measure_folder(tmp_path)


def test_a_coarse_sweep_without_a_window_fails(tmp_path):
    write_run(tmp_path, sharp(-10 * PS))
    path = tmp_path / window.COARSE
    lines = path.read_text().splitlines()
    rows = [line.split()[:-1] + ["5.0e-01"] for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(window.WindowError, match="window"):
        window.measure_folder(tmp_path)


@pytest.mark.parametrize("text", [
    " pair clock pair q \n 0 1.52e-9 0 1.69e-9 \n 1 2.52e-9 1 1.60e-9 \n",
    " pair clock \n 0 1.52e-9 \n 1 2.52e-9 \n",
    "",
])
def test_a_garbled_clock_to_q_fails(tmp_path, text):
    write_run(tmp_path, sharp(-10 * PS))
    (tmp_path / window.CLOCK_TO_Q).write_text(text)
    with pytest.raises(ValueError):
        window.measure_folder(tmp_path)
