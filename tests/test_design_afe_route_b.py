import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("afe_figures", ROOT / "design/rx_afe/route_b/figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


# POLES

def two_poles(freq, gain, first, second):
    omega = 2 * np.pi * freq
    return gain / np.sqrt((1 + (omega * first) ** 2) * (1 + (omega * second) ** 2))


def test_poles_found_slower_first():
    freq = np.geomspace(1e8, 1e11, 200)
    gain, first, second = figures.poles(freq, two_poles(freq, 1.4, 50e-12, 8e-12), 1e8, 20e9)
    assert gain == pytest.approx(1.4, rel=0.05)
    assert first == pytest.approx(50e-12, rel=0.1)
    assert second == pytest.approx(8e-12, rel=0.2)


def test_poles_order_does_not_matter():
    freq = np.geomspace(1e8, 1e11, 200)
    one = figures.poles(freq, two_poles(freq, 1.0, 8e-12, 50e-12), 1e8, 20e9)
    assert one[1] == pytest.approx(50e-12, rel=0.1)


def test_poles_refuse_an_empty_band():
    freq = np.geomspace(1e8, 1e9, 20)
    with pytest.raises(ValueError):
        figures.poles(freq, two_poles(freq, 1.0, 50e-12, 8e-12), 5e9, 20e9)


# BLANKING

def pulse(time, start, stop, vdd):
    return np.where((time >= start) & (time < stop), vdd, 0.0)


def test_blanking_timed_from_the_end_of_each_detection():
    vdd = 1.2
    time = np.linspace(0, 4e-9, 40001)
    detection = pulse(time, 1.0e-9, 1.1e-9, vdd) + pulse(time, 2.0e-9, 2.05e-9, vdd)
    blanked = pulse(time, 1.02e-9, 1.45e-9, vdd) + pulse(time, 2.02e-9, 2.35e-9, vdd)
    durations = figures.blanking_after(time, detection, blanked, vdd)
    assert durations == pytest.approx([350e-12, 300e-12], abs=1e-12)


def test_blanking_that_never_ends_fails():
    vdd = 1.2
    time = np.linspace(0, 3e-9, 30001)
    detection = pulse(time, 1.0e-9, 1.1e-9, vdd)
    blanked = pulse(time, 1.02e-9, 5e-9, vdd)
    with pytest.raises(ValueError):
        figures.blanking_after(time, detection, blanked, vdd)


def test_blanking_without_a_detection_fails():
    vdd = 1.2
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        figures.blanking_after(time, np.zeros_like(time), np.zeros_like(time), vdd)


# THRESHOLDS

def test_threshold_read_at_the_detection_edge():
    vdd = 1.2
    time = np.linspace(0, 40e-9, 4001)
    vin = 1e6 * time
    assert figures.threshold_at(time, vin, np.where(vin > 18e-3, vdd, 0.0), vdd) == pytest.approx(18e-3, abs=0.1e-3)
    assert figures.threshold_at(time, -vin, np.where(vin > 13e-3, vdd, 0.0), vdd) == pytest.approx(-13e-3, abs=0.1e-3)


def test_threshold_without_a_detection_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(ValueError):
        figures.threshold_at(time, 1e6 * time, np.zeros_like(time), 1.2)
