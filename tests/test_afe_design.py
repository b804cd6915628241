import numpy as np
import pytest

from design.rx_afe import afe_runs, ideal_window

VDD = 1.2


# POLES

def two_poles(slow, fast, gain=1.6, points=400):
    freq = np.logspace(7, 11, points)
    s = 2j * np.pi * freq
    return freq, gain / ((1 + s * slow) * (1 + s * fast))


def test_poles_of_a_known_response():
    freq, response = two_poles(60e-12, 8e-12)
    found = afe_runs.dominant_poles(freq, response)
    assert found["pole_ps"] == pytest.approx(60, rel=0.02)
    assert found["second_ps"] == pytest.approx(8, rel=0.1)
    assert found["gain"] == pytest.approx(1.6, rel=0.01)


def test_poles_come_slowest_first_whatever_the_guess():
    freq, response = two_poles(8e-12, 60e-12)
    found = afe_runs.dominant_poles(freq, response)
    assert found["pole_ps"] > found["second_ps"]
    assert found["pole_ps"] == pytest.approx(60, rel=0.02)


def test_poles_refuse_a_garbled_response():
    freq, response = two_poles(60e-12, 8e-12)
    response[10] = np.nan
    with pytest.raises(ValueError):
        afe_runs.dominant_poles(freq, response)
    with pytest.raises(ValueError):
        afe_runs.dominant_poles(freq[:4], response[:4])
    with pytest.raises(ValueError):
        afe_runs.dominant_poles(freq, 0 * response)


# THRESHOLDS

def ramp(up, down):
    time = np.linspace(0, 162e-9, 16201)
    vin = np.interp(time, [0, 1e-9, 81e-9, 161e-9, 162e-9], [-40e-3, -40e-3, 40e-3, -40e-3, -40e-3])
    high = np.zeros_like(time)
    rising = time < 81e-9
    high[rising] = vin[rising] > up
    latched = (~rising) & (vin > down)
    high[latched] = 1
    return time, vin, VDD * high


def test_thresholds_of_a_known_ramp():
    up, down = afe_runs.ramp_thresholds(*ramp(17e-3, -15e-3), VDD)
    assert up == pytest.approx(17e-3, abs=0.05e-3)
    assert down == pytest.approx(-15e-3, abs=0.05e-3)


def test_thresholds_keep_their_signs_apart():
    up, down = afe_runs.ramp_thresholds(*ramp(-3e-3, -9e-3), VDD)
    assert up == pytest.approx(-3e-3, abs=0.05e-3)
    assert down == pytest.approx(-9e-3, abs=0.05e-3)


def test_thresholds_fail_on_a_stuck_output():
    time, vin, _ = ramp(17e-3, -15e-3)
    with pytest.raises(ValueError):
        afe_runs.ramp_thresholds(time, vin, np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        afe_runs.ramp_thresholds(time, vin, VDD * (vin > 0) * (time < 81e-9) + VDD * (time >= 81e-9), VDD)


# BLANKING

def pulse(time, start, stop):
    return VDD * ((time >= start) & (time < stop)).astype(float)


def test_blanking_from_the_end_of_the_detection():
    time = np.linspace(0, 3e-9, 3001)
    detection = pulse(time, 1.0e-9, 1.1e-9)
    blanked = pulse(time, 1.02e-9, 1.445e-9)
    assert afe_runs.blanking_time(time, detection, blanked, VDD, 0.5e-9) == pytest.approx(345e-12, abs=2e-12)


def test_blanking_takes_the_detection_after_the_start():
    time = np.linspace(0, 3e-9, 3001)
    detection = pulse(time, 0.2e-9, 0.3e-9) + pulse(time, 1.0e-9, 1.2e-9)
    blanked = pulse(time, 0.25e-9, 0.5e-9) + pulse(time, 1.05e-9, 1.5e-9)
    assert afe_runs.blanking_time(time, detection, blanked, VDD, 0.5e-9) == pytest.approx(300e-12, abs=2e-12)


def test_blanking_fails_without_a_detection_or_an_end():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(ValueError):
        afe_runs.blanking_time(time, 0 * time, pulse(time, 1e-9, 2e-9), VDD, 0.5e-9)
    with pytest.raises(ValueError):
        afe_runs.blanking_time(time, pulse(time, 1e-9, 1.1e-9), pulse(time, 1e-9, 4e-9), VDD, 0.5e-9)


# IDEAL DECISION

def test_ideal_latch_sets_resets_and_blanks_the_trailing_lobe():
    time = np.linspace(0, 3e-9, 3001)
    positive = np.where((time > 0.5e-9) & (time < 0.55e-9), 1.0, -1.0)
    negative = np.where((time > 0.6e-9) & (time < 0.65e-9), 1.0, -1.0)
    negative = np.where((time > 1.5e-9) & (time < 1.55e-9), 1.0, negative)
    grid, state = ideal_window.ideal_latch(time, positive, negative, 345e-12)
    assert state[np.searchsorted(grid, 0.8e-9)] == 1
    assert state[np.searchsorted(grid, 1.6e-9)] == 0


def test_ideal_latch_without_blanking_follows_the_trailing_lobe():
    time = np.linspace(0, 3e-9, 3001)
    positive = np.where((time > 0.5e-9) & (time < 0.55e-9), 1.0, -1.0)
    negative = np.where((time > 0.6e-9) & (time < 0.65e-9), 1.0, -1.0)
    grid, state = ideal_window.ideal_latch(time, positive, negative, 0.0)
    assert state[np.searchsorted(grid, 0.58e-9)] == 1
    assert state[np.searchsorted(grid, 0.8e-9)] == 0


def test_ideal_latch_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        ideal_window.ideal_latch(time[::-1], time, time, 1e-12)
    with pytest.raises(ValueError):
        ideal_window.ideal_latch(time, time, time, -1e-12)


def test_first_order_step_reaches_63_percent_at_its_time_constant():
    time = np.linspace(0, 1e-9, 1001)
    step = (time >= 0.1e-9).astype(float)
    grid, out = ideal_window.first_order(time, step, 50e-12)
    assert out[np.searchsorted(grid, 0.15e-9)] == pytest.approx(1 - np.exp(-1), abs=0.02)
    grid, out = ideal_window.first_order(time, step, 100e-12)
    assert out[np.searchsorted(grid, 0.15e-9)] == pytest.approx(1 - np.exp(-0.5), abs=0.02)
    grid, out = ideal_window.first_order(time, step, 0.0)
    assert out[np.searchsorted(grid, 0.15e-9)] == 1.0


def test_first_order_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        ideal_window.first_order(time, time, -1e-12)
    with pytest.raises(ValueError):
        ideal_window.first_order(time, np.full(11, np.nan), 1e-12)
    with pytest.raises(ValueError):
        ideal_window.first_order(time[::-1], time, 1e-12)
