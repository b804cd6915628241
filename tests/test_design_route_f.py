import numpy as np
import pytest

from design.rx_afe.route_f import bench, pulses

VDD = 1.2


def hysteretic(drive, trip, release):
    """Detection output of a comparator with hysteresis along a drive sequence."""
    state, out = False, []
    for value in drive:
        state = value > trip if not state else value > release
        out.append(VDD if state else 0.0)
    return np.asarray(out)


def triangle(time, low, high):
    """Drive from low to high and back to low over the record."""
    phase = (time - time[0]) / (time[-1] - time[0])
    return low + (high - low) * (1 - np.abs(2 * phase - 1))


# CROSSINGS OF A RAMP

def test_crossings_of_read_trip_and_release_apart():
    time = np.arange(0, 120e-9, 20e-12)
    drive = triangle(time, -5e-3, 25e-3)
    found = bench.crossings_of(time, drive, hysteretic(drive, 12e-3, 4e-3), VDD / 2)
    up, down = found
    assert len(up) == 1 and len(down) == 1
    assert up[0] == pytest.approx(12e-3, abs=0.05e-3)
    assert down[0] == pytest.approx(4e-3, abs=0.05e-3)


def test_crossings_of_keep_every_edge_in_order():
    time = np.arange(0, 240e-9, 20e-12)
    drive = np.concatenate([triangle(time[:6000], -5e-3, 25e-3), triangle(time[6000:], -5e-3, 15e-3)])
    up, down = bench.crossings_of(time, drive, hysteretic(drive, 12e-3, 4e-3), VDD / 2)
    assert up == pytest.approx([12e-3, 12e-3], abs=0.05e-3)
    assert down == pytest.approx([4e-3, 4e-3], abs=0.05e-3)
    inverted = bench.crossings_of(time, drive, VDD - hysteretic(drive, 12e-3, 4e-3), VDD / 2)
    assert inverted[0] == pytest.approx(down, abs=0.05e-3) and inverted[1] == pytest.approx(up, abs=0.05e-3)


def test_crossings_of_a_stuck_output_are_none():
    time = np.arange(0, 120e-9, 20e-12)
    drive = triangle(time, -5e-3, 25e-3)
    assert bench.crossings_of(time, drive, np.zeros_like(time), VDD / 2) == ([], [])
    assert bench.crossings_of(time, drive, np.full_like(time, VDD), VDD / 2) == ([], [])


def test_crossings_of_refuse_a_garbled_drive_or_signal():
    time = np.arange(0, 120e-9, 20e-12)
    drive = triangle(time, -5e-3, 25e-3)
    signal = hysteretic(drive, 12e-3, 4e-3)
    with pytest.raises(ValueError):
        bench.crossings_of(time, drive[:-1], signal, VDD / 2)
    with pytest.raises(ValueError):
        bench.crossings_of(time, drive, signal[:-1], VDD / 2)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        bench.crossings_of(time, drive[:-1], flat, VDD / 2)
    bad = drive.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        bench.crossings_of(time, bad, signal, VDD / 2)
    with pytest.raises(ValueError):
        bench.crossings_of(time, None, signal, VDD / 2)


# SPANS

def trapezoid(time, intervals, edge, high=VDD, low=0.0):
    """Pulses with linear edges of the given length, each interval measured at mid level."""
    value = np.full_like(time, low)
    for start, end in intervals:
        rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip(((end + edge / 2) - time) / edge, 0, 1)
        value = np.maximum(value, low + (high - low) * np.minimum(rise, fall))
    return value


def test_spans_of_pulses_with_sloped_edges():
    time = np.arange(0, 3e-9, 5e-12)
    value = trapezoid(time, [(0.502e-9, 0.713e-9), (1.5e-9, 2.0e-9)], 40e-12)
    found = pulses.spans(time, value, VDD / 2)
    assert len(found) == 2
    assert found[0] == pytest.approx((0.502e-9, 0.713e-9), abs=0.2e-12)
    assert found[1] == pytest.approx((1.5e-9, 2.0e-9), abs=0.2e-12)


def test_spans_at_a_level_off_the_middle():
    time = np.arange(0, 3e-9, 5e-12)
    value = trapezoid(time, [(1.0e-9, 1.3e-9)], 40e-12)
    found = pulses.spans(time, value, 0.9)
    # 0.9 V is three quarters up each 40 ps edge, so 10 ps inside the half-level points
    assert found == [pytest.approx((1.01e-9, 1.29e-9), abs=0.2e-12)]


def test_spans_running_at_either_end_of_the_record():
    time = np.arange(0, 3e-9, 5e-12)
    value = trapezoid(time, [(-1e-9, 0.4e-9), (2.5e-9, 4e-9)], 20e-12)
    found = pulses.spans(time, value, VDD / 2)
    assert found[0] == pytest.approx((0.0, 0.4e-9), abs=0.2e-12)
    assert found[1] == pytest.approx((2.5e-9, time[-1]), abs=0.2e-12)
    assert pulses.spans(time, VDD - value, VDD / 2) == [pytest.approx((0.4e-9, 2.5e-9), abs=0.2e-12)]


def test_spans_of_a_flat_record():
    time = np.arange(0, 1e-9, 5e-12)
    assert pulses.spans(time, np.zeros_like(time), VDD / 2) == []
    assert pulses.spans(time, np.full_like(time, VDD), VDD / 2) == [(0.0, time[-1])]


def test_spans_refuse_a_garbled_record():
    time = np.arange(0, 3e-9, 5e-12)
    value = trapezoid(time, [(1.0e-9, 1.3e-9)], 40e-12)
    with pytest.raises(ValueError):
        pulses.spans(time, value[:-1], VDD / 2)
    with pytest.raises(ValueError):
        pulses.spans(time[:-1], value, VDD / 2)
    bad = value.copy()
    bad[250] = np.nan
    with pytest.raises(ValueError):
        pulses.spans(time, bad, VDD / 2)
    with pytest.raises(ValueError):
        pulses.spans(time[::-1], value, VDD / 2)
    with pytest.raises(ValueError):
        pulses.spans(time[:1], value[:1], VDD / 2)
