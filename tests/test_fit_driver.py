import numpy as np
import pytest

from model import fit_driver, fitting

VDD = 1.2
TRANSITIONS = [(1.0e-9, 1), (3.0e-9, -1), (5.0e-9, 1), (6.0e-9, -1), (6.5e-9, 1)]


def driver_waveform(peak=0.02, damping=1.1, natural=12.5e9, edge=60e-12, delay_s=150e-12):
    time = np.arange(0.0, 9e-9, 1e-12)
    return time, fit_driver.coil_current(time, TRANSITIONS, peak, damping, natural, edge, delay_s)


def test_driver_fit_recovers_a_known_pulse():
    time, current = driver_waveform()
    found = fit_driver.fit_driver(time, current, TRANSITIONS)
    assert found["peak_ma"] == pytest.approx(20.0, rel=0.02)
    assert found["damping"] == pytest.approx(1.1, rel=0.05)
    assert found["delay_ps"] == pytest.approx(150.0, abs=10.0)


def test_driver_fit_follows_a_current_twice_as_large():
    time, current = driver_waveform()
    found = fit_driver.fit_driver(time, 2 * current, TRANSITIONS)
    assert found["peak_ma"] == pytest.approx(40.0, rel=0.02)


def test_driver_fit_sees_a_swapped_sign():
    time, current = driver_waveform()
    with pytest.raises(fitting.CharacterisationError):
        fit_driver.fit_driver(time, -current, TRANSITIONS)


def test_driver_fit_rejects_no_current():
    time, _ = driver_waveform()
    with pytest.raises(fitting.CharacterisationError):
        fit_driver.fit_driver(time, np.zeros_like(time), TRANSITIONS)
