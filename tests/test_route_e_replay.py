import numpy as np
import pytest

from design.rx_afe.route_e import replay


def lobe_train(time, centres, height, width, rest):
    value = np.full_like(time, rest)
    for centre in centres:
        value += (height - rest) * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return value


# SCALED TAPS

def test_scaled_keeps_the_rest_offset_and_scales_the_change():
    time = np.arange(0, 3e-9, 1e-12)
    high = 0.77 + lobe_train(time, [2e-9], 0.03, 20e-12, 0.0)
    low = np.full_like(time, 0.80)
    taps = [high, low, low.copy(), high.copy()]
    out = replay.scaled(time, taps, 0.5)
    difference = out[0] - out[1]
    assert difference[0] == pytest.approx(-0.03, abs=1e-6)
    assert difference.max() == pytest.approx(-0.03 + 0.5 * 0.03, abs=1e-4)
    assert (out[0] + out[1])[-1] == pytest.approx(high[-1] + low[-1])


def test_scaled_refuses_a_bad_scale_or_no_rest():
    time = np.arange(0, 3e-9, 1e-12)
    taps = [np.zeros_like(time)] * 4
    with pytest.raises(ValueError):
        replay.scaled(time, taps, 0.0)
    with pytest.raises(ValueError):
        replay.scaled(time + 2e-9, taps, 1.0)


# EXCURSIONS

def test_excursions_above_of_known_lobes():
    time = np.arange(0, 4e-9, 1e-12)
    value = np.full_like(time, -0.05)
    value[(time >= 1.0e-9) & (time < 1.04e-9)] = 0.02
    value[(time >= 2.0e-9) & (time < 2.08e-9)] = 0.01
    found = replay.excursions_above(time, value)
    assert len(found) == 2
    assert found[0] == pytest.approx((0.02, 40e-12), abs=2e-12)
    assert found[1] == pytest.approx((0.01, 80e-12), abs=2e-12)
    assert replay.excursions_above(time, -value) != found


def test_excursions_above_drops_those_cut_by_the_record():
    time = np.arange(0, 2e-9, 1e-12)
    value = np.where(time < 0.5e-9, 0.1, -0.1)
    value[time > 1.8e-9] = 0.1
    assert replay.excursions_above(time, value) == []


def test_excursions_above_refuses_garbled_input():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        replay.excursions_above(time, np.full(time.size - 1, 0.0))
    value = np.zeros_like(time)
    value[10] = np.nan
    with pytest.raises(ValueError):
        replay.excursions_above(time, value)


# DECK

def test_decision_needs_the_section():
    with pytest.raises(ValueError):
        replay.decision(".subckt rx_afe a b\nR1 a b 1k\n.ends rx_afe\n")
    text = replay.decision(".subckt rx_afe a b\n* DETECTOR BIAS\nR1 a b 1k\n.ends rx_afe\n")
    assert text.startswith(".subckt decision ca cb cc cd")
    assert "R1 a b 1k" in text


# TAP MARGINS

def test_tap_margins_of_known_lobes():
    time = np.arange(0, 4e-9, 1e-12)
    rest = np.full_like(time, -0.03)
    positive = rest.copy()
    positive[(time >= 1.5e-9) & (time < 1.56e-9)] = 0.01
    negative = rest.copy()
    negative[(time >= 2.5e-9) & (time < 2.54e-9)] = 0.02
    zero = np.zeros_like(time)
    figures = replay.tap_margins(time, [positive, zero, negative, zero])
    assert figures["positive_rest_mv"] == pytest.approx(-30.0)
    assert figures["positive_over_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["positive_over_ps"] == pytest.approx(60.0, abs=2.0)
    assert figures["negative_over_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["negative_over_ps"] == pytest.approx(40.0, abs=2.0)
    with pytest.raises(ValueError):
        replay.tap_margins(time, [rest, zero, negative, zero])
