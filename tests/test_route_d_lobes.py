import numpy as np
import pytest

from design.rx_afe.route_d import lobes

VDD = 1.2


def square(time, intervals, high=VDD, low=0.0):
    value = np.full_like(time, low)
    for start, end in intervals:
        value[(time >= start) & (time < end)] = high
    return value


def record(detp=(), detn=(), sets=(), resets=(), blank_set=(), blank_reset=(), q=()):
    time = np.arange(0, 5e-9, 1e-12)
    return time, {
        "detp": square(time, detp), "detn": square(time, detn),
        "setb": square(time, sets, high=0.0, low=VDD), "resetb": square(time, resets, high=0.0, low=VDD),
        "blkn": square(time, blank_set), "blkp": square(time, blank_reset), "q": square(time, q)}


# PULSES

def test_pulses_of_a_known_square_wave():
    time = np.arange(0, 3e-9, 1e-12)
    found = lobes.pulses(time, square(time, [(0.5e-9, 0.7e-9), (1.5e-9, 2.0e-9)]), VDD / 2)
    assert len(found) == 2
    assert found[0] == pytest.approx((0.5e-9, 0.7e-9), abs=2e-12)
    assert found[1] == pytest.approx((1.5e-9, 2.0e-9), abs=2e-12)


def test_pulses_low_going_and_running_at_the_end():
    time = np.arange(0, 3e-9, 1e-12)
    value = square(time, [(1.0e-9, 1.2e-9), (2.5e-9, 4e-9)], high=0.0, low=VDD)
    found = lobes.pulses(time, value, VDD / 2, high=False)
    assert found[0] == pytest.approx((1.0e-9, 1.2e-9), abs=2e-12)
    assert found[1][0] == pytest.approx(2.5e-9, abs=2e-12)
    assert found[1][1] == pytest.approx(time[-1])
    assert lobes.pulses(time, value, VDD / 2) != found


def test_count_in_takes_starts_inside_the_window_only():
    intervals = [(0.5e-9, 1.5e-9), (1.2e-9, 1.3e-9), (3.1e-9, 3.2e-9)]
    assert lobes.count_in(intervals, (1e-9, 3e-9)) == 1
    assert lobes.count_in(intervals, (3e-9, 5e-9)) == 1
    with pytest.raises(ValueError):
        lobes.count_in(intervals, (3e-9, 3e-9))


# LOBE FIGURES

def test_lobe_figures_of_one_detection_each():
    time, columns = record(detp=[(1.6e-9, 1.8e-9)], detn=[(1.9e-9, 2.0e-9), (3.7e-9, 3.9e-9)],
                           sets=[(1.62e-9, 1.82e-9)], resets=[(3.72e-9, 3.92e-9)],
                           blank_set=[(1.7e-9, 2.17e-9)], blank_reset=[(3.8e-9, 4.22e-9)],
                           q=[(1.65e-9, 3.75e-9)])
    figures = lobes.lobe_figures(time, columns, VDD)
    assert figures["lobe1"] == {"detp": 1, "detn": 1, "set": 1, "reset": 0, "q": 1}
    assert figures["lobe2"] == {"detp": 0, "detn": 1, "set": 0, "reset": 1, "q": 0}
    assert figures["blank_after_set_ps"] == pytest.approx(350, abs=2)
    assert figures["blank_after_reset_ps"] == pytest.approx(300, abs=2)


def test_lobe_figures_keep_the_signs_apart():
    time, columns = record(detp=[(3.7e-9, 3.9e-9)], detn=[(1.6e-9, 1.8e-9)],
                           sets=[(3.72e-9, 3.92e-9)], resets=[(1.62e-9, 1.82e-9)],
                           blank_set=[(3.8e-9, 4.32e-9)], blank_reset=[(1.7e-9, 2.07e-9)])
    figures = lobes.lobe_figures(time, columns, VDD)
    assert figures["lobe1"]["detn"] == 1 and figures["lobe1"]["detp"] == 0
    assert figures["lobe1"]["reset"] == 1 and figures["lobe2"]["set"] == 1
    assert figures["blank_after_set_ps"] == pytest.approx(400, abs=2)
    assert figures["blank_after_reset_ps"] == pytest.approx(250, abs=2)


def test_lobe_figures_without_a_detection_give_no_blanking():
    time, columns = record()
    figures = lobes.lobe_figures(time, columns, VDD)
    assert figures["lobe1"]["detp"] == 0 and figures["lobe2"]["detn"] == 0
    assert np.isnan(figures["blank_after_set_ps"])
    assert np.isnan(figures["blank_after_reset_ps"])


def test_lobe_figures_refuse_a_missing_or_garbled_record():
    time, columns = record(detp=[(1.6e-9, 1.8e-9)])
    del columns["setb"]
    with pytest.raises(KeyError):
        lobes.lobe_figures(time, columns, VDD)
    time, columns = record(detp=[(1.6e-9, 1.8e-9)])
    columns["detp"] = columns["detp"][:-5]
    with pytest.raises(ValueError):
        lobes.lobe_figures(time, columns, VDD)
