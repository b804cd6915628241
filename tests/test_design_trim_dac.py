import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("half_step", ROOT / "design/rx_trim_dac/half_step.py")
half_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(half_step)


def printed_ratios(values):
    names = list(half_step.CANDIDATES)
    side = {name: "vu" if name.startswith("nmos") else "vv" for name in names}
    return "\n".join(f"i(v{name}) / i({side[name]}) = {value:.6e}" for name, value in zip(names, values))


def test_ratios_read_every_candidate():
    values = [0.44, 0.68, 0.46, 0.52, 0.54, 0.48]
    found = half_step.ratios("ngspice 1 -> op\n" + printed_ratios(values))
    assert list(found.values()) == pytest.approx(values)


def test_ratios_missing_candidate_raises():
    text = "\n".join(printed_ratios([0.5] * 6).splitlines()[1:])
    with pytest.raises(ValueError, match="nmos_narrow"):
        half_step.ratios(text)


def test_bias_lines_take_the_cells_bias_section():
    lines = half_step.bias_lines((ROOT / "cells/rx_trim_dac.spice").read_text())
    assert [line.split()[0] for line in lines] == ["XMrp", "XMrn", "XCr", "XMc", "XMd", "XMm", "XMpd"]
    assert not any(" vss" in line or ";" in line for line in lines)


def test_band_edges_known_answer_in_order():
    text = "up1 = 2.0e-03\ndown0 = -1.2e-03\nup0 = -0.8e-03\ndown1 = 1.5e-03\n"
    assert half_step.band_edges(text, 2) == [pytest.approx((-0.8, -1.2)), pytest.approx((2.0, 1.5))]


@pytest.mark.parametrize("text", ["up0 = 1e-3\n", "up0 = 1e-3\ndown0 = 0.5e-3\ndown0 = 0.4e-3\n", ""])
def test_band_edges_missing_or_repeated_raises(text):
    with pytest.raises(ValueError):
        half_step.band_edges(text, 1)


def test_half_steps_in_steps_of_the_next_code():
    rows = half_step.half_steps([6.89, 4.14, 1.35], [8.23, 5.47, 2.68], [0, 1, 2])
    assert [code for code, *_ in rows] == [0, 1]
    assert rows[0][1] == pytest.approx(2.75) and rows[0][2] == pytest.approx(1.34)
    assert rows[0][3] == pytest.approx(1.34 / 2.75)
    negative = half_step.half_steps([1.44, 3.92], [0.18, 2.66], [-1, -2])
    assert negative[0][3] == pytest.approx(1.26 / 2.48)


def test_half_steps_without_a_step_raises():
    with pytest.raises(ValueError):
        half_step.half_steps([1.0, 1.0], [2.0, 2.0], [3, 4])
