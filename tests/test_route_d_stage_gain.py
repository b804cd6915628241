import numpy as np
import pytest

from design.rx_afe.route_d import stage_gain


def one_pole(gain=2.0, pole=1e9):
    freq = np.logspace(7, 11, 161)
    return freq, gain / (1 + 1j * freq / pole)


def test_gain_of_a_known_pole():
    freq, response = one_pole()
    low, corner, high = stage_gain.gain_at(freq, response, [1e7, 1e9, 1e10])
    assert low == pytest.approx(2.0, rel=1e-3)
    assert corner == pytest.approx(2.0 / np.sqrt(2), rel=1e-3)
    assert high == pytest.approx(2.0 / np.hypot(1, 10), rel=1e-2)


def test_gain_between_samples_and_of_a_peaking_response():
    freq = np.logspace(7, 11, 161)
    response = (1 + 1j * freq / 1e9) / (1 + 1j * freq / 3e9)
    rising = stage_gain.gain_at(freq, response, [1e8, 1.3e10])
    assert rising[0] == pytest.approx(1.0, rel=1e-2)
    assert rising[1] == pytest.approx(abs((1 + 13j) / (1 + 13j / 3)), rel=1e-2)
    assert rising[1] > 2.5


def test_gain_refuses_bad_input():
    freq, response = one_pole()
    with pytest.raises(ValueError):
        stage_gain.gain_at(freq[::-1], response, [1e9])
    with pytest.raises(ValueError):
        stage_gain.gain_at(freq, response[:-1], [1e9])
    with pytest.raises(ValueError):
        stage_gain.gain_at(freq, response, [1e12])
    response = response.copy()
    response[3] = np.nan
    with pytest.raises(ValueError):
        stage_gain.gain_at(freq, response, [1e9])
