import numpy as np
import pytest

from design.rx_afe.route_g import bench

VDD = 1.2


def square(time, intervals, high=VDD, low=0.0, edge=20e-12):
    """Pulses with linear edges, each interval measured at mid level."""
    value = np.full_like(time, low)
    for start, end in intervals:
        rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip(((end + edge / 2) - time) / edge, 0, 1)
        value = np.maximum(value, low + (high - low) * np.minimum(rise, fall)) if high > low \
            else np.minimum(value, low + (high - low) * np.minimum(rise, fall))
    return value


# PULSE LIST

def test_pulse_list_of_known_pulses_in_ps():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [(1.2e-9, 1.5e-9), (2.0e-9, 2.08e-9)])
    assert bench.pulse_list(time, value, VDD / 2) == [(1200, 300), (2000, 80)]


def test_pulse_list_low_going():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [(1.2e-9, 1.5e-9), (2.0e-9, 2.08e-9)], high=0.0, low=VDD)
    assert bench.pulse_list(time, value, VDD / 2, high=False) == [(1200, 300), (2000, 80)]
    # read as high-going, the same record gives the gaps between the low pulses
    assert bench.pulse_list(time, value, VDD / 2) == [(1500, 500), (2080, 1920)]


def test_pulse_list_drops_the_pulses_that_start_before_after():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [(0.3e-9, 0.45e-9), (1.2e-9, 1.5e-9), (2.0e-9, 2.08e-9)])
    assert bench.pulse_list(time, value, VDD / 2, after=0.5e-9) == [(1200, 300), (2000, 80)]
    assert bench.pulse_list(time, value, VDD / 2, after=1.6e-9) == [(2000, 80)]
    assert bench.pulse_list(time, value, VDD / 2, after=0.2e-9)[0] == (300, 150)


def test_pulse_list_of_a_pulse_at_the_ends_of_the_record():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [(-1e-9, 0.2e-9), (3.5e-9, 5e-9)])
    assert bench.pulse_list(time, value, VDD / 2, after=-1.0) == [(0, 200), (3500, 500)]
    assert bench.pulse_list(time, value, VDD / 2) == [(3500, 500)]


def test_pulse_list_of_a_stuck_output_is_empty():
    time = np.linspace(0, 4e-9, 4001)
    assert bench.pulse_list(time, np.zeros_like(time), VDD / 2) == []
    assert bench.pulse_list(time, np.full_like(time, VDD), VDD / 2, high=False) == []


def test_pulse_list_refuses_a_garbled_record():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [(1.2e-9, 1.5e-9)])
    with pytest.raises(ValueError):
        bench.pulse_list(time, value[:-1], VDD / 2)
    bad = value.copy()
    bad[1300] = np.nan
    with pytest.raises(ValueError):
        bench.pulse_list(time, bad, VDD / 2)
    with pytest.raises(ValueError):
        bench.pulse_list(time[::-1], value, VDD / 2)
    with pytest.raises(ValueError):
        bench.pulse_list(time, None, VDD / 2)
