import numpy as np
import pytest

from akesil import lane, measure, ngspice

UI = lane.UI
VDD = 1.2


def nrz(bits, start=0.0, step=1e-12, edge=20e-12):
    time = np.arange(start, start + len(bits) * UI, step)
    index = np.minimum(((time - start) // UI).astype(int), len(bits) - 1)
    value = VDD * np.asarray(bits, dtype=float)[index]
    return time, value


def clock(time, offset, period=2 * UI):
    return VDD * (((time - offset) % period) < period / 2)


# CODES

def test_code_bits_msb_first():
    assert lane.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert lane.code_bits(5) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(64)
    with pytest.raises(ValueError):
        lane.code_bits(-1)


def test_trim_code_sign_is_top_bit():
    assert lane.trim_code(1, 3) == 35
    assert lane.trim_code(0, 31) == 31


def test_nearest_code_picks_closest_delay():
    table = [100e-12 + 20e-12 * code for code in range(64)]
    assert lane.nearest_code(table, 100e-12 + 20e-12 * 40 + 4e-12) == 40
    assert lane.nearest_code(table, 100e-12 + 20e-12 * 40 - 11e-12) == 39


# CLOCK PHASE

@pytest.mark.parametrize("phase", [0.3, 0.5, 0.8])
def test_clock_phase_known_offset(phase):
    bits = measure.prbs7(200)
    time, data = nrz(bits)
    clk = clock(time, phase * UI)
    found = lane.clock_phase(time, data, clk, VDD, start=10 * UI)
    assert found == pytest.approx(phase, abs=0.01)


def test_clock_phase_needs_edges():
    time, data = nrz([0] * 50)
    with pytest.raises(ngspice.SimulationError):
        lane.clock_phase(time, data, clock(time, 0.3 * UI), VDD, start=0.0)


# RECEIVED WORDS

def test_received_bits_oldest_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    step = 10e-12
    time = np.arange(0, 4 * lane.WORD, step)
    waves = {"v(ck250r)": VDD * ((time % lane.WORD) < lane.WORD / 2)}
    for index in range(8):
        column = np.zeros_like(time)
        for number, word in enumerate(words):
            # a word is presented shortly after the capture edge that starts word period number + 1
            late = (time >= (number + 1) * lane.WORD + 100e-12)
            column[late] = VDD * word[index]
        waves[f"v(w{index})"] = column
    bits = lane.received_bits(time, waves, VDD, start=0.5 * lane.WORD)
    assert bits[:24] == words[0] + words[1] + words[2]


def test_word_changes_send_p0_first():
    bits = list(range(16))
    changes = lane.word_changes([bit % 2 for bit in bits], first_edge=1e-9, launch=2e-9)
    assert changes[0][0] == (pytest.approx(3e-9), 0)
    assert changes[1][0] == (pytest.approx(3e-9), 1)
    assert changes[0][1] == (pytest.approx(3e-9 + lane.WORD), 0)


def test_pwl_logic_has_real_edges():
    text = lane.pwl_logic(0, [(1e-9, 1), (2e-9, 1), (3e-9, 0)])
    points = text.split()
    assert points[:2] == ["0", "0"]
    times = [float(point) for point in points[0::2]]
    assert times == sorted(times)
    assert any(abs(later - earlier - lane.EDGE) < 1e-15 for earlier, later in zip(times, times[1:]))


# PRBS COMPARISON WITH A HELD TAIL

def test_compare_prbs_ignores_held_tail_and_counts_planted_errors():
    bits = measure.prbs7(320)
    latency = 21
    received = bits[latency:] + bits[-8:] * 3
    assert lane.compare_prbs(bits, received) == {"errors": 0, "bits": 320 - latency, "latency": latency}
    planted = list(received)
    for index in (0, 150, 298):
        planted[index] ^= 1
    assert lane.compare_prbs(bits, planted)["errors"] == 3


def test_compare_prbs_late_short_stream_counts_missing_bits():
    bits = measure.prbs7(320)
    result = lane.compare_prbs(bits, bits[100:])
    assert result["bits"] == 320 - result["latency"] >= 254
    assert result["errors"] >= result["bits"] - 220
    assert result["errors"] > 100


def test_compare_prbs_stopped_stream_counts_every_missing_bit():
    bits = measure.prbs7(320)
    received = bits[21:21 + 120]
    assert lane.compare_prbs(bits, received) == {"errors": 320 - 21 - 120, "bits": 299, "latency": 21}
    received[60] ^= 1
    assert lane.compare_prbs(bits, received)["errors"] == 320 - 21 - 120 + 1
    longer = measure.prbs7(480)
    assert lane.compare_prbs(longer, longer[21:21 + 300]) == {"errors": 480 - 21 - 300, "bits": 459, "latency": 21}


def test_compare_prbs_without_words_or_bits_fails():
    bits = measure.prbs7(320)
    with pytest.raises(ValueError):
        lane.compare_prbs(bits, [])
    with pytest.raises(ValueError):
        lane.compare_prbs(bits[:200], bits[10:200])
    with pytest.raises(ValueError):
        lane.compare_prbs(bits, [0, 1, 2] * 100)


def test_compare_prbs_dead_lane_never_passes():
    bits = measure.prbs7(320)
    try:
        errors = lane.compare_prbs(bits, [0] * 300)["errors"]
    except ValueError:
        return
    assert errors > 100


# STOPPED RECOVERED CLOCK

def deserialiser_waves(stream, clocked_words, step=10e-12):
    """Words of stream on w0 to w7, each 100 ps after its capture edge, with ck250r
    stopping low after clocked_words rising edges."""
    words = [stream[8 * k:8 * k + 8] for k in range(len(stream) // 8)]
    time = np.arange(0, (len(words) + 2) * lane.WORD, step)
    running = time < (clocked_words + 0.75) * lane.WORD
    waves = {"v(ck250r)": VDD * (((time % lane.WORD) < lane.WORD / 2) & running)}
    for index in range(8):
        column = np.zeros_like(time)
        for number, word in enumerate(words):
            column[time >= (number + 1) * lane.WORD + 100e-12] = VDD * word[index]
        waves[f"v(w{index})"] = column
    return time, waves


def test_stopped_recovered_clock_reads_as_errors():
    bits = measure.prbs7(320)
    latency = 16
    stream = bits[latency:] + bits[-8:] * 3
    start = 0.5 * lane.WORD

    time, waves = deserialiser_waves(stream, clocked_words=len(stream) // 8)
    received = lane.received_bits(time, waves, VDD, start)
    assert len(received) == len(stream)
    assert lane.compare_prbs(bits, received) == {"errors": 0, "bits": 320 - latency, "latency": latency}

    time, waves = deserialiser_waves(stream, clocked_words=20)
    received = lane.received_bits(time, waves, VDD, start)
    assert received == stream[:160]
    assert lane.compare_prbs(bits, received) == {"errors": 320 - latency - 160, "bits": 320 - latency,
                                                 "latency": latency}
