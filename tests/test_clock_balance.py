import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("clock_skew", ROOT / "design/clock_balance/skew.py")
skew = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(skew)

VDD = 1.2
PS = 1e-12
RAMP = 30 * PS
STOP = 12e-9
START = 3e-9


# SYNTHETIC PHASES

def wave(edges, start_high):
    """Linear ramps whose mid-level crossings sit exactly at edges."""
    level = VDD if start_high else 0.0
    time, value = [0.0], [level]
    for edge in edges:
        time += [edge - RAMP / 2, edge + RAMP / 2]
        value += [level, VDD - level]
        level = VDD - level
    time.append(STOP)
    value.append(level)
    return np.array(time), np.array(value)


def phases(rise_skew, fall_skew, drop=None, early=None):
    """ckr, ckrb and supply on one grid: ckrb rises rise_skew after each ckr fall and
    falls fall_skew after each ckr rise, or early after those before START. drop
    removes one ckrb edge by its index."""
    rises = 0.5e-9 + np.arange(11) * 1e-9
    falls = rises + 0.5e-9
    ckr_edges = np.sort(np.concatenate([rises, falls]))
    ckrb_edges = np.sort(np.concatenate([rises + fall_skew, falls + rise_skew]))
    if early is not None:
        before = ckrb_edges < START
        ckrb_edges[before] = np.sort(np.concatenate([rises, falls]))[before] + early
    if drop is not None:
        ckrb_edges = np.delete(ckrb_edges, [drop, drop + 1])
    grid = np.arange(0.0, STOP, 1 * PS)
    ckr = np.interp(grid, *wave(ckr_edges, False))
    ckrb = np.interp(grid, *wave(ckrb_edges, True))
    return grid, ckr, ckrb, np.full_like(grid, VDD)


def measured(rise_skew, fall_skew):
    return skew.figures(skew.phase_skew(*phases(rise_skew, fall_skew), START))


# SKEW

def test_an_early_ckrb_reads_negative():
    found = measured(-17 * PS, -11 * PS)
    assert found["skew_rise_ps"] == pytest.approx(-17, abs=0.1)
    assert found["skew_fall_ps"] == pytest.approx(-11, abs=0.1)


def test_a_late_ckrb_reads_positive():
    found = measured(4 * PS, 9 * PS)
    assert found["skew_rise_ps"] == pytest.approx(4, abs=0.1)
    assert found["skew_fall_ps"] == pytest.approx(9, abs=0.1)


@pytest.mark.parametrize("rise_skew, fall_skew", [(-17, 6), (6, -17)])
def test_worst_keeps_the_larger_magnitude_with_its_sign(rise_skew, fall_skew):
    assert measured(rise_skew * PS, fall_skew * PS)["skew_worst_ps"] == pytest.approx(-17, abs=0.1)


def test_edges_before_start_are_left_out():
    found = skew.figures(skew.phase_skew(*phases(-5 * PS, -5 * PS, early=100 * PS), START))
    assert found["skew_rise_ps"] == pytest.approx(-5, abs=0.1)
    assert found["skew_worst_ps"] == pytest.approx(-5, abs=0.1)


@pytest.mark.parametrize("drop", [8, 13])
def test_a_lost_ckrb_edge_fails(drop):
    with pytest.raises(skew.SkewError):
        skew.phase_skew(*phases(-5 * PS, -5 * PS, drop=drop), START)


def test_a_ckrb_in_phase_with_ckr_fails():
    time, ckr, _, supply = phases(0.0, 0.0)
    with pytest.raises(skew.SkewError):
        skew.phase_skew(time, ckr, ckr.copy(), supply, START)


def test_a_supply_that_moves_fails():
    time, ckr, ckrb, supply = phases(0.0, 0.0)
    supply[len(supply) // 2:] = 1.0
    with pytest.raises(skew.SkewError):
        skew.phase_skew(time, ckr, ckrb, supply, START)


def test_no_ckr_edges_after_start_fails():
    with pytest.raises(skew.SkewError):
        skew.phase_skew(*phases(0.0, 0.0), STOP - 0.2e-9)


# RUN FOLDER

def write_run(folder, time, ckr, ckrb, supply):
    rows = [" ".join(f"{value: .12e}" for value in (t, a, t, b, t, s))
            for t, a, b, s in zip(time[::5], ckr[::5], ckrb[::5], supply[::5])]
    (folder / "skew.txt").write_text("\n".join(rows) + "\n")


def test_run_folder_gives_the_known_skew(tmp_path):
    write_run(tmp_path, *phases(-12 * PS, 3 * PS))
    found = skew.read_run(tmp_path)
    assert found["skew_rise_ps"] == pytest.approx(-12, abs=0.5)
    assert found["skew_fall_ps"] == pytest.approx(3, abs=0.5)


def test_a_garbled_run_fails(tmp_path):
    write_run(tmp_path, *phases(-12 * PS, 3 * PS))
    path = tmp_path / "skew.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        skew.read_run(tmp_path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        skew.read_run(tmp_path)


# LOADS FROM THE LANE

def test_loads_are_the_lanes_own():
    loads = skew.clock_loads((ROOT / "lane/lane.spice").read_text())
    lines = loads.splitlines()
    assert lines[0].startswith(".subckt rx_clock_loads")
    assert lines[-1] == ".ends rx_clock_loads"
    assert sum(line.startswith("Cw_") and line.split()[1] in ("dat", "ckr", "ckrb") for line in lines) == 3
    assert any(line.startswith("xfe ") for line in lines)
    assert any(line.startswith("xfo ") for line in lines)
    assert not any(line.startswith("xrxc ") for line in lines)


@pytest.mark.parametrize("cut", ["* RETIMING", ".ends lane", "Cw_ckrb"])
def test_a_lane_without_its_loads_fails(cut):
    text = "\n".join(line for line in (ROOT / "lane/lane.spice").read_text().splitlines()
                     if not line.startswith(cut))
    with pytest.raises(skew.SkewError):
        skew.clock_loads(text)
