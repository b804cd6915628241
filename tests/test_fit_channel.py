import numpy as np
import pytest

from model import fit_channel, fit_driver, fitting

TRANSITIONS = [(1.0e-9, 1), (3.0e-9, -1), (5.0e-9, 1), (6.0e-9, -1), (6.5e-9, 1)]


def driver_waveform(peak=0.02, damping=1.1, natural=12.5e9, edge=60e-12, delay_s=150e-12):
    time = np.arange(0.0, 9e-9, 1e-12)
    return time, fit_driver.coil_current(time, TRANSITIONS, peak, damping, natural, edge, delay_s)


def test_lobe_peaks_of_a_known_pulse():
    time = np.arange(0.0, 8e-9, 1e-12)
    value = np.zeros_like(time)
    for moment, sign in TRANSITIONS[:3]:
        value += sign * 0.05 * np.exp(-((time - moment - 100e-12) / 30e-12) ** 2)
        value -= sign * 0.02 * np.exp(-((time - moment - 250e-12) / 40e-12) ** 2)
    peak, trail = fit_channel.lobe_peaks(time, value, TRANSITIONS[:3])
    assert peak == pytest.approx(0.05, rel=0.01)
    assert trail == pytest.approx(0.4, rel=0.02)
    with pytest.raises(fitting.CharacterisationError):
        fit_channel.lobe_peaks(time, -value, TRANSITIONS[:3])


def test_channel_fit_recovers_a_known_mutual_inductance():
    time, current = driver_waveform()
    received = fit_channel.received_voltage(time, current, 150e-12, 50e9, 0.4)
    driver = fit_driver.fit_driver(time, current, TRANSITIONS)
    found = fit_channel.fit_channel(time, received, TRANSITIONS, driver)
    assert found["model_peak_mv"] == pytest.approx(found["measured_peak_mv"], rel=0.03)
    assert found["mutual_ph"] == pytest.approx(150.0, rel=0.1)
    doubled = fit_channel.fit_channel(time, 2 * received, TRANSITIONS, driver)
    assert doubled["mutual_ph"] == pytest.approx(300.0, rel=0.1)
    with pytest.raises(fitting.CharacterisationError):
        fit_channel.fit_channel(time, -received, TRANSITIONS, driver)


def test_neighbour_ratio_of_a_known_file(tmp_path):
    path = tmp_path / "coils.spice"
    path.write_text("Ktd_rd Ltd Lrd 0.04\nKta_rd Lta Lrd -0.001\nKtc_rc Ltc Lrc 0.04\n")
    assert fit_channel.neighbour_ratio(path) == pytest.approx(-0.025)
    path.write_text("Ktd_rd Ltd Lrd 0.04\n")
    with pytest.raises(fitting.CharacterisationError):
        fit_channel.neighbour_ratio(path)


@pytest.mark.parametrize("order", [(0.05, 0.03), (0.03, 0.05)])
def test_lobe_peaks_takes_the_smallest_lobe_in_either_order(order):
    time = np.arange(0.0, 8e-9, 1e-12)
    value = np.zeros_like(time)
    transitions = TRANSITIONS[:2]
    for (moment, sign), size in zip(transitions, order):
        value += sign * size * np.exp(-((time - moment - 100e-12) / 30e-12) ** 2)
        value -= sign * 0.4 * size * np.exp(-((time - moment - 250e-12) / 40e-12) ** 2)
    peak, trail = fit_channel.lobe_peaks(time, value, transitions)
    assert peak == pytest.approx(0.03, rel=0.01)
    assert trail == pytest.approx(0.4, rel=0.02)
