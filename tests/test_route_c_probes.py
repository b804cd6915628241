import numpy as np
import pytest

from design.rx_afe.route_c import acprobe, probe


# EXCURSIONS

def lobe_pair(first=0.05, second=-0.03):
    time = np.linspace(0, 4e-9, 4001)
    value = 0.6 + np.zeros_like(time)
    value += first * np.exp(-((time - 1.3e-9) / 30e-12) ** 2)
    value += second * np.exp(-((time - 3.3e-9) / 30e-12) ** 2)
    return time, value


def test_excursions_of_a_known_pair_of_lobes():
    rest, min1, max1, min2, max2 = probe.excursions(*lobe_pair())
    assert rest == pytest.approx(0.6)
    assert max1 == pytest.approx(0.65, abs=1e-4)
    assert min1 == pytest.approx(0.6, abs=1e-4)
    assert min2 == pytest.approx(0.57, abs=1e-4)
    assert max2 == pytest.approx(0.6, abs=1e-4)


def test_excursions_keep_each_window_to_its_own_lobe():
    _, _, max1, min2, _ = probe.excursions(*lobe_pair(0.02, -0.09))
    assert max1 == pytest.approx(0.62, abs=1e-4)
    assert min2 == pytest.approx(0.51, abs=1e-4)
    _, _, max1, min2, _ = probe.excursions(*lobe_pair(0.09, -0.02))
    assert max1 == pytest.approx(0.69, abs=1e-4)
    assert min2 == pytest.approx(0.58, abs=1e-4)


def test_excursions_refuse_bad_input():
    time, value = lobe_pair()
    with pytest.raises(ValueError):
        probe.excursions(time[::-1], value)
    with pytest.raises(ValueError):
        probe.excursions(time, value[:-1])
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        probe.excursions(time, bad)
    with pytest.raises(ValueError):
        probe.excursions(time[time > 1e-9], value[time > 1e-9])
    with pytest.raises(ValueError):
        probe.excursions(time, value, windows=((5e-9, 6e-9),))


# CORNER AND DELAY

def one_pole(tau, gain=2.0, sign=1):
    freq = np.logspace(7, 11, 801)
    return freq, sign * gain / (1 + 2j * np.pi * freq * tau)


def test_corner_and_delay_of_one_pole():
    figures = acprobe.corner_and_delay(*one_pole(20e-12))
    assert figures["gain"] == pytest.approx(2.0, rel=1e-3)
    assert figures["corner_hz"] == pytest.approx(1 / (2 * np.pi * 20e-12), rel=0.02)
    expected = np.arctan(2 * np.pi * 3e9 * 20e-12) / (2 * np.pi * 3e9)
    assert figures["delay_s"] == pytest.approx(expected, rel=0.01)


def test_corner_and_delay_order_poles_and_ignore_inversion():
    slow = acprobe.corner_and_delay(*one_pole(40e-12, sign=-1))
    fast = acprobe.corner_and_delay(*one_pole(10e-12))
    assert slow["delay_s"] > fast["delay_s"] > 0
    assert slow["corner_hz"] < fast["corner_hz"]
    assert slow["delay_s"] == pytest.approx(np.arctan(2 * np.pi * 3e9 * 40e-12) / (2 * np.pi * 3e9), rel=0.01)


def test_corner_and_delay_refuse_bad_input():
    freq, response = one_pole(20e-12)
    with pytest.raises(ValueError):
        acprobe.corner_and_delay(freq[::-1], response)
    with pytest.raises(ValueError):
        acprobe.corner_and_delay(freq, response[:-1])
    with pytest.raises(ValueError):
        acprobe.corner_and_delay(freq, response * 0)
    with pytest.raises(ValueError):
        acprobe.corner_and_delay(freq, response, at=1e12)
    bad = response.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        acprobe.corner_and_delay(freq, bad)


# PEAKING DETECTOR MODEL

from design.rx_afe.route_c import peaking_window  # noqa: E402


def step(level=0.01):
    time = np.linspace(0, 1e-9, 1001)
    return time, np.where(time >= 0.2e-9, level, 0.0)


def test_lead_lag_jumps_by_the_boost_and_settles_to_one():
    grid, out = peaking_window.lead_lag(*step(), zero=60e-12, boost=3.0)
    just_after = out[np.searchsorted(grid, 0.2e-9) + 1]
    assert just_after == pytest.approx(0.03, rel=0.05)
    assert out[-1] == pytest.approx(0.01, rel=0.01)
    _, flat = peaking_window.lead_lag(*step(), zero=60e-12, boost=1.0)
    assert flat[-1] == pytest.approx(0.01) and flat.max() == pytest.approx(0.01)


def test_detector_takes_off_the_overdrive_and_keeps_the_sign():
    grid, out = peaking_window.detector(*step(-0.02), zero=0.0, boost=1.0, pole=0.0, overdrive=0.005)
    assert out[-1] == pytest.approx(-0.025)
    assert out[0] == pytest.approx(-0.005)


def test_peaking_model_refuses_bad_parameters():
    with pytest.raises(ValueError):
        peaking_window.lead_lag(*step(), zero=60e-12, boost=0.5)
    with pytest.raises(ValueError):
        peaking_window.detector(*step(), zero=60e-12, boost=2.0, pole=0.0, overdrive=-0.001)
    time, value = step()
    with pytest.raises(ValueError):
        peaking_window.lead_lag(time[::-1], value, zero=60e-12, boost=2.0)
