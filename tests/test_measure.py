import math
from pathlib import Path

import numpy as np
import pytest

from akesil import measure, ngspice

CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12
RAMP = 20e-12


# SYNTHETIC WAVEFORMS

def nrz(bits, shifts=None, high=1.2):
    """NRZ whose level crossings sit exactly at k * UI plus shifts[k]."""
    shifts = shifts or {}
    time = [0.0]
    value = [high * bits[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            middle = k * UI + shifts.get(k, 0.0)
            time += [middle - RAMP / 2, middle + RAMP / 2]
            value += [high * bits[k - 1], high * bits[k]]
    time.append(len(bits) * UI)
    value.append(high * bits[-1])
    return np.array(time), np.array(value)


def clock(rise, fall, periods, period=2 * UI, high=1.2):
    """Clock whose crossings sit at rise + m * period and fall + m * period."""
    time = [0.0]
    value = [0.0]
    for m in range(periods):
        for middle, before, after in ((rise, 0.0, high), (fall, high, 0.0)):
            time += [m * period + middle - RAMP / 4, m * period + middle + RAMP / 4]
            value += [before, after]
    time.append(periods * period)
    value.append(0.0)
    return np.array(time), np.array(value)


def triangle(time, centre, width, height):
    return height * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)


def write(path, rows):
    path.write_text("".join(" ".join(f"{x: .8e}" for x in row) + " \n" for row in rows))
    return path


# READ_WRDATA

def test_wrdata_pairs_are_split_by_name(tmp_path):
    rows = [[t, 2 * t, t, -t] for t in (0.0, 1e-12, 3e-12)]
    waves = measure.read_wrdata(write(tmp_path / "w.txt", rows), ["v(a)", "i(vdd)"])
    assert list(waves) == ["v(a)", "i(vdd)"]
    assert waves["v(a)"][0].tolist() == [0, 1e-12, 3e-12]
    assert waves["v(a)"][1].tolist() == [0, 2e-12, 6e-12]
    assert waves["i(vdd)"][0].tolist() == [0, 1e-12, 3e-12]
    assert waves["i(vdd)"][1].tolist() == [0, -1e-12, -3e-12]


def test_wrdata_header_must_name_the_same_vectors(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time v(a) time v(b) \n 0 1 0 2 \n 1e-12 3 1e-12 4 \n")
    assert measure.read_wrdata(path, ["v(a)", "v(b)"])["v(b)"][1].tolist() == [2, 4]
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(b)", "v(a)"])


def test_wrdata_missing_file_or_names_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    path = write(tmp_path / "w.txt", [[0, 1, 0, 2], [1e-12, 3, 1e-12, 4]])
    for names in ([], ["v(a)", "v(a)"]):
        with pytest.raises(ValueError):
            measure.read_wrdata(path, names)


@pytest.mark.parametrize("text", ["", "\n\n  \n", " time v(a) \n"])
def test_wrdata_without_data_fails(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)"])


@pytest.mark.parametrize("text", [
    " 0 1 0 2 \n 1e-12 3 1e-12 \n",              # truncated last line
    " 0 1 0 2 \n 1e-12 3 1e-12 4 5 6 \n",        # three vectors read as two
    " 0 1 0 2 \n 1e-12 oops 1e-12 4 \n",         # non-numeric field
    " 0 1 0 2 \n time v(a) time v(b) \n",        # header not on the first line
    " 0 1 0 2 \n 1e-12 nan 1e-12 4 \n",          # simulator wrote nan
    " 0 1 0 2 \n 1e-12 3 2e-12 4 \n",            # scale columns disagree
    " 0 1 0 2 \n 1e-12 3 1e-12 4 \n 0 5 0 6 \n",  # a second sweep appended
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_wrdata_single_scale_file_is_not_misread(tmp_path):
    # wr_singlescale with five vectors has six columns, as many as three pairs
    rows = [[t, 1, 2, 3, 4, 5] for t in (0.0, 1e-12, 2e-12)]
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "single.txt", rows), ["v(a)", "v(b)", "v(c)"])


# PRBS7

# First 102 terms of "A binary m-sequence: expansion of reciprocal of
# x^7 + x^6 + 1" in The On-Line Encyclopedia of Integer Sequences. The seven
# ones of the default seed lead into its first term.
PUBLISHED_PRBS7 = [int(bit) for bit in (
    "0000001000001100001010001111001000"
    "1011001110101001111101000011100010"
    "0100110110101101111011000110100101")]


def test_prbs7_known_first_bits():
    assert measure.prbs7(102) == PUBLISHED_PRBS7


def test_prbs7_period_is_127():
    bits = measure.prbs7(127 * 3)
    assert bits[127:254] == bits[:127] and bits[254:] == bits[:127]
    assert all(bits[k:k + 127] != bits[:127] for k in range(1, 127))
    assert sum(bits[:127]) == 64


def test_prbs7_seed_is_the_last_seven_bits():
    bits = measure.prbs7(200)
    for k in (7, 50, 133):
        seed = int("".join(map(str, bits[k - 7:k])), 2)
        assert measure.prbs7(60, seed) == bits[k:k + 60]


@pytest.mark.parametrize("count, seed", [(10, 0), (10, 0x80), (-1, 0x7F), (2.5, 0x7F)])
def test_prbs7_bad_arguments_fail(count, seed):
    with pytest.raises(ValueError):
        measure.prbs7(count, seed)


# CROSSINGS AND SAMPLE

def test_crossings_interpolate_and_give_direction():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    value = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    times, directions = measure.crossings(time, value, 0.3)
    assert times.tolist() == pytest.approx([0.25e-9, 2.75e-9], rel=1e-9, abs=0)
    assert directions.tolist() == [1, -1]


def test_crossings_at_a_sample_on_the_level():
    time = np.arange(5) * 1e-9
    through = measure.crossings(time, np.array([0, 0.3, 0.6, 0.9, 1.2]), 0.6)
    assert through[0].tolist() == pytest.approx([2e-9], rel=1e-9, abs=0) and through[1].tolist() == [1]
    touch = measure.crossings(time, np.array([0, 0.3, 0.6, 0.3, 0]), 0.6)
    assert touch[0].size == 0
    flat = measure.crossings(time, np.array([1.2, 0.6, 0.6, 0.6, 0]), 0.6)
    assert flat[0].tolist() == [1e-9] and flat[1].tolist() == [-1]


def test_crossings_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_sample_reads_bits_at_centres():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    time, value = nrz(bits)
    centres = (np.arange(len(bits)) + 0.5) * UI
    assert measure.sample(time, value, centres, 0.6) == bits
    assert measure.sample(time, 0.5 * value, centres, 0.6) == [0] * len(bits)


def test_sample_outside_the_waveform_fails():
    time, value = nrz([0, 1, 0])
    with pytest.raises(ValueError):
        measure.sample(time, value, [4 * UI], 0.6)
    with pytest.raises(ValueError):
        measure.sample(time, value, [], 0.6)


# COMPARE

def test_compare_finds_latency():
    sent = measure.prbs7(300)
    result = measure.compare(sent, sent[37:37 + 200], 150)
    assert result == {"errors": 0, "bits": 200, "latency": 37}


def test_compare_counts_planted_errors_at_start_middle_end():
    sent = measure.prbs7(300)
    received = sent[90:90 + 200]
    for index in (0, 100, 199):
        received[index] ^= 1
    assert measure.compare(sent, received, 150) == {"errors": 3, "bits": 200, "latency": 90}


def test_compare_counts_inverted_polarity_as_errors():
    sent = measure.prbs7(300)
    received = [1 - bit for bit in sent[10:10 + 254]]
    assert measure.compare(sent, received, 200)["errors"] > 100


def test_compare_all_zero_stream_gives_many_errors():
    sent = measure.prbs7(300)
    result = measure.compare(sent, [0] * 254, 200)
    assert result["errors"] >= 120


def test_compare_unmatched_stream_reports_best_alignment():
    sent = measure.prbs7(300)
    received = [k % 2 for k in range(200)]
    result = measure.compare(sent, received, 150)
    counts = [sum(a != b for a, b in zip(sent[shift:], received)) for shift in range(101)]
    assert result["errors"] == min(counts) > 50
    assert counts[result["latency"]] == result["errors"]


@pytest.mark.parametrize("received, min_bits", [
    ([0, 1] * 50, 150),       # too few bits compared
    ([0, 1] * 200, 150),      # longer than sent
    ([0, 1, 2] * 60, 150),    # not a bit
    (["0", "1"] * 100, 150),  # text, not bits
    ([], 1),
    ([0, 1] * 100, 0),
])
def test_compare_bad_input_fails(received, min_bits):
    with pytest.raises(ValueError):
        measure.compare(measure.prbs7(300), received, min_bits)


# COMPARE WITHIN A LONGER STREAM

def test_compare_within_finds_the_sent_bits_after_leading_bits():
    sent = measure.prbs7(127)
    received = [1, 1, 0, 1, 0] + sent + [0, 1, 1]
    assert measure.compare(sent, received, 1, 8) == {"errors": 0, "bits": 127, "latency": 5}


def test_compare_within_counts_planted_errors():
    sent = measure.prbs7(127)
    received = [0, 0] + sent + [1] * 4
    for index in (2, 60, 128):
        received[index] ^= 1
    assert measure.compare(sent, received, 1, 6) == {"errors": 3, "bits": 127, "latency": 2}


@pytest.mark.parametrize("early_flips, late_flips, latency", [
    ((3, 40, 90), (50,), 130),
    ((50,), (3, 40, 90), 3),
])
def test_compare_within_takes_the_alignment_with_fewer_errors(early_flips, late_flips, latency):
    sent = measure.prbs7(127)
    received = [0, 1, 1] + sent + sent + [0] * 3
    for index in early_flips:
        received[3 + index] ^= 1
    for index in late_flips:
        received[3 + 127 + index] ^= 1
    found = measure.compare(sent, received, 1, 140)
    assert found["latency"] == latency
    assert found["errors"] == min(len(early_flips), len(late_flips))


def test_compare_within_takes_the_earliest_on_a_tie():
    sent = measure.prbs7(127)
    received = [1] + sent + sent
    assert measure.compare(sent, received, 1, 200)["latency"] == 1


def test_compare_within_counts_bits_past_the_end():
    sent = measure.prbs7(127)
    received = [0, 1] + sent[:-10]
    assert measure.compare(sent, received, 1, 4) == {"errors": 10, "bits": 127, "latency": 2}


def test_compare_within_ignores_bits_beyond_the_latency():
    sent = measure.prbs7(127)
    received = [0] * 9 + sent
    found = measure.compare(sent, received, 1, 4)
    assert found["errors"] > 30 and found["latency"] <= 4


def test_compare_within_counts_inverted_polarity_as_errors():
    sent = measure.prbs7(127)
    received = [1 - bit for bit in sent] + [0, 0]
    assert measure.compare(sent, received, 1, 0)["errors"] == 127


@pytest.mark.parametrize("received, min_bits, most_latency", [
    ([0, 1] * 100, 1, -1),
    ([0, 1] * 100, 1, 1.5),
    ([0, 1] * 100, 1, True),
    ([0, 1] * 100, 1, "2"),
    ([0, 1, 2] * 60, 1, 4),
    ([], 1, 4),
    ([0, 1] * 10, 30, 4),
])
def test_compare_within_bad_input_fails(received, min_bits, most_latency):
    with pytest.raises(ValueError):
        measure.compare(measure.prbs7(127), received, min_bits, most_latency)


def test_compare_on_sampled_waveform():
    sent = measure.prbs7(160)
    time, value = nrz(sent)
    centres = (np.arange(12, 140) + 0.5) * UI
    received = measure.sample(time, value, centres, 0.6)
    assert measure.compare(sent, received, 100) == {"errors": 0, "bits": 128, "latency": 12}


# MARGINS

def test_margins_known_setup_and_hold():
    data = nrz(measure.prbs7(40))
    ck = clock(0.3 * UI, 1.3 * UI, 20)
    result = measure.margins(*data, *ck, 0.6, UI)
    assert result["setup_ui"] == pytest.approx(0.3, abs=1e-3)
    assert result["hold_ui"] == pytest.approx(0.7, abs=1e-3)
    assert result["transitions"] == measure.crossings(*data, 0.6)[0].size


def test_margins_select_clock_edges():
    data = nrz(measure.prbs7(40))
    ck = clock(0.3 * UI, 1.2 * UI, 20)
    expected = {"rising": (0.3, 0.7), "falling": (0.2, 0.8), "both": (0.2, 0.7)}
    for edges, (setup, hold) in expected.items():
        result = measure.margins(*data, *ck, 0.6, UI, edges)
        assert (result["setup_ui"], result["hold_ui"]) == pytest.approx((setup, hold), abs=1e-3), edges


def test_margins_ignore_edges_outside_the_data():
    bits = [0] * 6 + [1, 0, 1, 1, 0, 1] + [1] * 8
    result = measure.margins(*nrz(bits), *clock(0.3 * UI, 0.5 * UI, 10), 0.6, UI, "rising")
    assert result["edges"] == 3
    assert result["setup_ui"] == pytest.approx(0.3, abs=1e-3)
    assert result["hold_ui"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("first, last", [(0.2, 0.25), (0.25, 0.2)])
def test_margins_worst_setup_first_or_last(first, last):
    bits = [k % 2 for k in range(30)]
    shifts = {1: (0.3 - first) * UI, 28: (0.3 - last) * UI}
    ck = clock(0.3 * UI, 1.3 * UI, 15)
    result = measure.margins(*nrz(bits, shifts), *ck, 0.6, UI)
    assert result["setup_ui"] == pytest.approx(0.2, abs=1e-3)
    assert result["setup_at"] == pytest.approx(1.3 * UI if first < last else 28.3 * UI, rel=1e-9, abs=0)
    assert result["hold_ui"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("first, last", [(0.6, 0.65), (0.65, 0.6)])
def test_margins_worst_hold_first_or_last(first, last):
    bits = [k % 2 for k in range(30)]
    shifts = {2: (first - 0.7) * UI, 29: (last - 0.7) * UI}
    ck = clock(0.3 * UI, 1.3 * UI, 15)
    result = measure.margins(*nrz(bits, shifts), *ck, 0.6, UI)
    assert result["hold_ui"] == pytest.approx(0.6, abs=1e-3)
    assert result["hold_at"] == pytest.approx(1.3 * UI if first < last else 28.3 * UI, rel=1e-9, abs=0)
    assert result["setup_ui"] == pytest.approx(0.3, abs=1e-3)


def test_margins_without_transitions_or_edges_fail():
    data = nrz(measure.prbs7(40))
    ck = clock(0.3 * UI, 1.3 * UI, 20)
    flat = (np.array([0, 20e-9]), np.array([0.0, 0.0]))
    with pytest.raises(ValueError):
        measure.margins(*flat, *ck, 0.6, UI)
    with pytest.raises(ValueError):
        measure.margins(*data, *flat, 0.6, UI)
    with pytest.raises(ValueError):
        measure.margins(*nrz([0, 1, 1, 1]), *ck, 0.6, UI)
    with pytest.raises(ValueError):
        measure.margins(*data, *ck, 0.6, UI, "rise")
    with pytest.raises(ValueError):
        measure.margins(*data, *ck, 0.6, 0.0)


# ENERGY

def test_energy_of_a_constant_current():
    time = np.linspace(0, 20e-9, 41)
    current = np.full(time.size, 1e-3)
    # 1.2 V * 1 mA * 10 ns over 20 bits; the window ends between samples
    assert measure.energy_pj_per_bit(time, current, 1.2, 2.1e-9, 12.1e-9, 20) == pytest.approx(0.6)


def test_energy_of_charge_pulses():
    time = np.linspace(0, 10e-9, 10001)
    current = sum(triangle(time, (k + 0.5) * 1e-9, 100e-12, 20e-3) for k in range(10))
    voltage = np.full(time.size, 1.2)
    # each pulse carries 1 pC, so 1.2 pJ a pulse, five pulses over ten bits
    assert measure.energy_pj_per_bit(time, current, voltage, 0.0, 5e-9, 10) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("start, stop, bits", [
    (5e-9, 5e-9, 10), (6e-9, 5e-9, 10), (0.0, 5e-9, 0), (0.0, 5e-9, -4),
    (-1e-9, 5e-9, 10), (1e-9, 21e-9, 10),
])
def test_energy_bad_window_fails(start, stop, bits):
    time = np.linspace(0, 20e-9, 41)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full(41, 1e-3), 1.2, start, stop, bits)


def test_energy_with_source_current_sign_fails():
    time = np.linspace(0, 20e-9, 41)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full(41, -1e-3), 1.2, 0.0, 10e-9, 20)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full(41, 1e-3), np.full(40, 1.2), 0.0, 10e-9, 20)


# PULSE PEAKS

def lobes(heights, trailing=-0.012):
    time = np.arange(0, len(heights) * UI + 1e-15, 1e-12)
    vdiff = sum(triangle(time, k * UI + 50e-12, 60e-12, height)
                + triangle(time, k * UI + 150e-12, 80e-12, trailing)
                for k, height in enumerate(heights))
    return time, vdiff, np.arange(len(heights)) * UI


@pytest.mark.parametrize("heights", [[0.040, 0.050, 0.045], [0.050, 0.045, 0.040]])
def test_pulse_peaks_in_event_order(heights):
    time, vdiff, events = lobes(heights)
    peaks = measure.pulse_peaks(time, vdiff, events, 100e-12, 1)
    assert peaks == pytest.approx(heights, abs=1e-6)
    assert min(peaks) == pytest.approx(0.040, abs=1e-6)


def test_pulse_peaks_negative_lobes_keep_sign():
    time, vdiff, events = lobes([0.05, -0.045, 0.05], trailing=0.0)
    assert measure.pulse_peaks(time, vdiff, events, 100e-12, [1, -1, 1]) == pytest.approx(
        [0.05, -0.045, 0.05], abs=1e-6)
    trailing = measure.pulse_peaks(time, vdiff, events + 100e-12, 100e-12, -1)
    assert trailing == pytest.approx([0.0, -0.0, 0.0], abs=1e-6)


def test_pulse_peaks_wrong_polarity_shows_up():
    time, vdiff, events = lobes([0.05, 0.05])
    assert measure.pulse_peaks(time, vdiff, events, 100e-12, -1) == pytest.approx([0.0, 0.0], abs=1e-6)
    assert measure.pulse_peaks(time, -vdiff, events, 100e-12, 1) == pytest.approx([0.0, 0.0], abs=1e-6)
    assert measure.pulse_peaks(time, vdiff, events + 100e-12, 100e-12, -1) == pytest.approx(
        [-0.012, -0.012], abs=1e-6)


@pytest.mark.parametrize("events, window, sign", [
    ([0.0], 0.0, 1), ([0.0], -1e-12, 1), ([], 100e-12, 1), ([1.4e-9], 200e-12, 1),
    ([-1e-12], 100e-12, 1), ([0.0], 100e-12, 0), ([0.0, 5e-10], 100e-12, [1]),
    ([0.0, 5e-10], 100e-12, [1, 2]),
])
def test_pulse_peaks_bad_window_fails(events, window, sign):
    time, vdiff, _ = lobes([0.05, 0.05, 0.05])
    with pytest.raises(ValueError):
        measure.pulse_peaks(time, vdiff, events, window, sign)


def test_pulse_peaks_window_between_samples_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.pulse_peaks(time, np.zeros(3), [1.2e-9], 100e-12, 1)


# NGSPICE OUTPUT

def rc_delay(tau, ramp):
    """Time from the start of a linear ramp to the 50% crossing behind an RC."""
    return tau * math.log(2 * tau * (math.exp(ramp / tau) - 1) / ramp)


def test_margins_on_ngspice_wrdata(tmp_path):
    ngspice.run((CASES / "margins_rc.sp").read_text(), tmp_path, "margins_rc")
    names = ["v(din)", "v(ck)", "i(vsupply)"]
    plain = measure.read_wrdata(tmp_path / "margins_rc.txt", names)
    named = measure.read_wrdata(tmp_path / "margins_rc_named.txt", names)
    assert np.array_equal(plain["v(din)"][1], named["v(din)"][1])

    # ramps start on the 0.5 ns grid, clock crossings at 1.175 ns and 1.635 ns plus m ns
    data_cross = rc_delay(20e-12, 20e-12)
    rising = 175e-12 - data_cross
    falling = 135e-12 - data_cross
    expected = {"rising": (rising, UI - rising), "falling": (falling, UI - falling),
                "both": (falling, UI - rising)}
    for edges, (setup, hold) in expected.items():
        result = measure.margins(*plain["v(din)"], *plain["v(ck)"], 0.6, UI, edges)
        assert abs(result["setup_ui"] * UI - setup) < 2e-12, edges
        assert abs(result["hold_ui"] * UI - hold) < 2e-12, edges
        assert result["transitions"] == 9

    # 1.2 V into 12 kohm over 8 ns and 16 bits; ngspice gives the source current negative
    time, current = plain["i(vsupply)"]
    assert measure.energy_pj_per_bit(time, -current, 1.2, 1e-9, 9e-9, 16) == pytest.approx(0.06, rel=1e-6)
