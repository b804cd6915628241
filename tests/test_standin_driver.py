import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_lobe", ROOT / "design/standins/driver_lobe.py")
driver_lobe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(driver_lobe)

VDD = 1.2
STEP = 1e-12
UI = 500e-12
START = 1e-9
EDGES = [START + index * UI for index in range(1, 9)]
SIGNS = [1 - 2 * (index % 2) for index in range(8)]


def grid():
    return np.arange(0.0, START + 10 * UI, STEP)


def data(time):
    level = np.zeros_like(time)
    for edge, sign in zip(EDGES, SIGNS):
        level = np.where(time >= edge, VDD if sign > 0 else 0.0, level)
    return level


def lobes(time, sizes, delay):
    value = np.zeros_like(time)
    for edge, sign, size in zip(EDGES, SIGNS, sizes):
        value += sign * size * (np.exp(-0.5 * ((time - edge - delay) / 25e-12) ** 2)
                                - 0.4 * np.exp(-0.5 * ((time - edge - delay - 90e-12) / 25e-12) ** 2))
    return value


def waves(time, name, sizes, delay, common=0.0):
    vdiff = lobes(time, sizes, delay)
    swing = common * np.sin(2 * np.pi * time / 1e-9)
    return {f"v(d_{name})": data(time), f"v(inp_{name})": vdiff / 2, f"v(inn_{name})": -vdiff / 2,
            f"v(coilp_{name})": 0.5 + swing, f"v(coiln_{name})": -0.5 + swing}


# RENAME

def test_renamed_keeps_the_body_and_renames_both_ends():
    text = ".subckt tx_driver d en coilp coiln vdd vss\nR1 d en 1k\n.ends tx_driver\n"
    assert driver_lobe.renamed(text) == (".subckt tx_driver_standin d en coilp coiln vdd vss\nR1 d en 1k\n"
                                         ".ends tx_driver_standin\n")


@pytest.mark.parametrize("text", ["R1 a b 1k\n", ".subckt tx_driver a b\nR1 a b 1k\n.ends\n",
                                  ".subckt tx_mux2 a b\n.ends tx_mux2\n"])
def test_renamed_without_a_whole_driver_raises(text):
    with pytest.raises(driver_lobe.LobeError):
        driver_lobe.renamed(text)


# FIGURES

def test_lobe_delay_known_answer():
    time = grid()
    for delay in (50e-12, 260e-12):
        found = driver_lobe.lobe_delay(time, data(time), lobes(time, [0.05] * 8, delay), VDD)
        assert found == pytest.approx(delay, abs=2e-12)


def test_lobe_delay_without_an_edge_raises():
    time = grid()
    with pytest.raises(driver_lobe.LobeError):
        driver_lobe.lobe_delay(time, np.zeros_like(time), lobes(time, [0.05] * 8, 50e-12), VDD)


def test_driver_figures_known_answer():
    time = grid()
    sizes = [0.053, 0.052, 0.054, 0.052, 0.053, 0.0525, 0.0535, 0.052]
    found = driver_lobe.driver_figures(time, waves(time, "cell", sizes, 100e-12, common=0.05), "cell", VDD)
    assert found["largest_mv"] == pytest.approx(54.0, abs=0.1)
    assert found["smallest_mv"] == pytest.approx(52.0, abs=0.1)
    assert found["mean_mv"] == pytest.approx(1e3 * np.mean(sizes), abs=0.1)
    assert found["lobe_delay_ps"] == pytest.approx(100, abs=2)
    assert found["common_mode_mv"] == pytest.approx(100, rel=0.01)


def test_driver_figures_lobe_of_the_wrong_sign_raises():
    time = grid()
    found = waves(time, "standin", [0.05] * 8, 60e-12)
    found["v(inp_standin)"], found["v(inn_standin)"] = found["v(inn_standin)"], found["v(inp_standin)"]
    with pytest.raises(driver_lobe.LobeError, match="wrong sign"):
        driver_lobe.driver_figures(time, found, "standin", VDD)


def test_driver_figures_missing_vector_raises():
    time = grid()
    found = waves(time, "cell", [0.05] * 8, 60e-12)
    del found["v(coiln_cell)"]
    with pytest.raises(KeyError):
        driver_lobe.driver_figures(time, found, "cell", VDD)


def test_lobe_ratios_edge_by_edge():
    assert driver_lobe.lobe_ratios([0.05, 0.04], [0.055, 0.04]) == pytest.approx([1.1, 1.0])
    assert driver_lobe.lobe_ratios([0.04, 0.05], [0.04, 0.055]) == pytest.approx([1.0, 1.1])


@pytest.mark.parametrize("cell, standin", [([0.05, 0.04], [0.05]), ([], [])])
def test_lobe_ratios_unequal_counts_raise(cell, standin):
    with pytest.raises(driver_lobe.LobeError):
        driver_lobe.lobe_ratios(cell, standin)
