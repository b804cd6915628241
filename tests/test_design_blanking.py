import numpy as np
import pytest

from design.rx_afe.blanking import bench

VDD = 1.2
DELAY = 10e-12     # driver input to pin
BLOCK = 15e-12     # pin rise to blocked output fall


def square(time, intervals, high=VDD, low=0.0):
    value = np.full_like(time, low)
    for start, end in intervals:
        value[(time >= start) & (time < end)] = high
    return value


def record(events, blank, stop, step=1e-12):
    """Pins high for each detection, the blocked output low from BLOCK after the pin rises
    to blank[sign] after it falls; detections that overlap in this keep the output low."""
    time = np.arange(0, stop, step)
    pins = {"p": [], "n": []}
    lows = {"p": [], "n": []}
    for _, sign, start, width in events:
        pins[sign].append((start + DELAY, start + width + DELAY))
        lows[sign].append((start + DELAY + BLOCK, start + width + DELAY + blank[sign]))
    return time, {"v(setp)": square(time, pins["p"]), "v(setn)": square(time, pins["n"]),
                  "v(blknb)": square(time, lows["p"], high=0.0, low=VDD),
                  "v(blkpb)": square(time, lows["n"], high=0.0, low=VDD)}


SMALL = [("lone", "p", 1.0e-9, 100e-12), ("lone", "n", 2.5e-9, 300e-12),
         ("repeat", "p", 4.0e-9, 300e-12), ("repeat", "p", 4.5e-9, 300e-12)]


@pytest.fixture
def small(monkeypatch):
    monkeypatch.setattr(bench, "EVENTS", SMALL)
    monkeypatch.setattr(bench, "STOP", 6e-9)


# EDGES

def test_edges_keep_the_asked_direction():
    time = np.arange(0, 3e-9, 1e-12)
    value = square(time, [(0.5e-9, 0.7e-9), (1.5e-9, 2.0e-9)])
    assert bench.edges(time, value, VDD / 2, 1) == pytest.approx([0.5e-9, 1.5e-9], abs=1e-12)
    assert bench.edges(time, value, VDD / 2, -1) == pytest.approx([0.7e-9, 2.0e-9], abs=1e-12)


def test_edges_refuse_a_garbled_direction_or_record():
    time = np.arange(0, 3e-9, 1e-12)
    value = square(time, [(0.5e-9, 0.7e-9)])
    for direction in (0, 2, "rising"):
        with pytest.raises(ValueError):
            bench.edges(time, value, VDD / 2, direction)
    with pytest.raises(ValueError):
        bench.edges(time, value[:-3], VDD / 2, 1)


# TIMING

def test_timing_of_known_detections(small):
    time, waves = record(SMALL, {"p": 350e-12, "n": 280e-12}, 6e-9)
    rows = bench.timing(time, waves, VDD)
    assert [(row["group"], row["sign"]) for row in rows] == [(g, s) for g, s, _, _ in SMALL]
    assert [row["width_ps"] for row in rows] == pytest.approx([100, 300, 300, 300], abs=1.5)
    assert rows[0]["block_ps"] == pytest.approx(15, abs=1.5)
    assert rows[0]["blank_ps"] == pytest.approx(350, abs=1.5)
    assert rows[0]["gap_ps"] == pytest.approx(4000 - 1110, abs=1.5)
    assert rows[1]["blank_ps"] == pytest.approx(280, abs=1.5)
    assert rows[1]["gap_ps"] == pytest.approx(6000 - 2810, abs=1.5)


def test_timing_gives_a_restarted_blanking_to_the_later_detection(small):
    time, waves = record(SMALL, {"p": 350e-12, "n": 350e-12}, 6e-9)
    rows = bench.timing(time, waves, VDD)
    assert rows[2]["blank_ps"] is None and rows[2]["block_ps"] == pytest.approx(15, abs=1.5)
    assert rows[2]["gap_ps"] == pytest.approx(190, abs=1.5)
    assert rows[3]["block_ps"] is None
    assert rows[3]["blank_ps"] == pytest.approx(350, abs=1.5)


def test_timing_reads_each_sign_on_its_own_output(small):
    time, waves = record(SMALL, {"p": 300e-12, "n": 400e-12}, 6e-9)
    rows = bench.timing(time, waves, VDD)
    assert rows[0]["blank_ps"] == pytest.approx(300, abs=1.5)
    assert rows[1]["blank_ps"] == pytest.approx(400, abs=1.5)
    waves["v(blknb)"], waves["v(blkpb)"] = waves["v(blkpb)"], waves["v(blknb)"]
    swapped = bench.timing(time, waves, VDD)
    assert swapped[0]["block_ps"] is None and swapped[1]["block_ps"] is None


def test_timing_of_the_whole_stimulus():
    time, waves = record(bench.EVENTS, {"p": 330e-12, "n": 370e-12}, bench.STOP)
    rows = bench.timing(time, waves, VDD)
    assert len(rows) == len(bench.EVENTS) == 34
    brief = bench.summary(rows)
    assert brief["blank_min_ps"] == pytest.approx(330, abs=1.5)
    assert brief["blank_max_ps"] == pytest.approx(370, abs=1.5)
    assert brief["block_start_max_ps"] == pytest.approx(15, abs=1.5)
    assert brief["missing_release"] == 0
    # lone and clock detections all release; of the repeats at 500 ps, those of 300 ps
    # restart the timer and release once at the group's end, those of 100 ps each release
    assert brief["measured"] == 6 + 12 + 2 * 1 + 2 * 4


def test_timing_refuses_a_missing_detection_or_output(small):
    time, waves = record(SMALL[1:], {"p": 350e-12, "n": 350e-12}, 6e-9)
    with pytest.raises(IndexError):
        bench.timing(time, waves, VDD)
    time, waves = record(SMALL, {"p": 350e-12, "n": 350e-12}, 6e-9)
    del waves["v(blknb)"]
    with pytest.raises(KeyError):
        bench.timing(time, waves, VDD)
    time, waves = record(SMALL, {"p": 350e-12, "n": 350e-12}, 6e-9)
    waves["v(setp)"] = waves["v(setp)"][:-10]
    with pytest.raises(ValueError):
        bench.timing(time, waves, VDD)


# SUMMARY

def row(blank, block=10.0, gap=1000.0):
    return {"group": "lone", "sign": "p", "start": 0.0, "width_ps": 100.0, "gap_ps": gap,
            "block_ps": block, "blank_ps": blank}


def test_summary_takes_the_worst_in_either_order():
    rows = [row(310.0, 12.0), row(None, None, 200.0), row(395.0, 21.0), row(None, 9.0, 900.0)]
    for order in (rows, rows[::-1]):
        brief = bench.summary(order)
        assert brief["blank_min_ps"] == 310.0 and brief["blank_max_ps"] == 395.0
        assert brief["block_start_max_ps"] == 21.0
        assert brief["measured"] == 2
        assert brief["missing_release"] == 1


def test_summary_refuses_no_release_or_a_garbled_row():
    with pytest.raises(ValueError):
        bench.summary([row(None), row(None)])
    with pytest.raises(ValueError):
        bench.summary([])
    for rows in ([row(300.0), row(float("nan"))], [row(float("nan")), row(300.0)], [row(300.0, float("nan"))]):
        with pytest.raises(ValueError):
            bench.summary(rows)
    broken = row(None)
    del broken["gap_ps"]
    with pytest.raises(KeyError):
        bench.summary([row(300.0), broken])


# CROSS TALK

def test_cross_talk_reads_each_output_in_its_window():
    time = np.arange(0, bench.STOP, 5e-12)
    blkpb = np.full_like(time, VDD)
    blkpb[(time > 12e-9) & (time < 12.1e-9)] = 0.05       # own blanking, outside the window
    blkpb[(time > 18e-9) & (time < 18.05e-9)] = 0.9
    blkpb[(time > 20e-9) & (time < 20.05e-9)] = 0.7
    blknb = np.full_like(time, VDD)
    blknb[(time > 19e-9) & (time < 19.1e-9)] = 0.02
    blknb[(time > 23e-9) & (time < 23.05e-9)] = 0.6
    blknb[(time > 26e-9) & (time < 26.05e-9)] = 1.0
    found = bench.cross_talk(time, {"v(blkpb)": blkpb, "v(blknb)": blknb}, VDD)
    assert found["blkpb_low_in_p_repeat"] == pytest.approx(0.7)
    assert found["blknb_low_in_n_repeat"] == pytest.approx(0.6)
    swapped = bench.cross_talk(time, {"v(blkpb)": blknb, "v(blknb)": blkpb}, VDD)
    assert swapped["blkpb_low_in_p_repeat"] == pytest.approx(0.02)


def test_cross_talk_refuses_a_short_or_garbled_record():
    time = np.arange(0, 20e-9, 5e-12)
    flat = np.full_like(time, VDD)
    with pytest.raises(ValueError):
        bench.cross_talk(time, {"v(blkpb)": flat, "v(blknb)": flat}, VDD)
    time = np.arange(0, bench.STOP, 5e-12)
    flat = np.full_like(time, VDD)
    bad = flat.copy()
    bad[5000] = np.nan
    with pytest.raises(ValueError):
        bench.cross_talk(time, {"v(blkpb)": flat, "v(blknb)": bad}, VDD)
    with pytest.raises(ValueError):
        bench.cross_talk(time, {"v(blkpb)": flat[:-1], "v(blknb)": flat}, VDD)
    with pytest.raises(KeyError):
        bench.cross_talk(time, {"v(blkpb)": flat}, VDD)


# INPUT LOAD AND CURRENT

def step_current(time, farads, vdd, rise=10e-12):
    """Source current (ngspice sign) of a load charged 0 to vdd at 0.5 ns and back at 0.9 ns."""
    current = np.zeros_like(time)
    current[(time >= 0.5e-9) & (time < 0.5e-9 + rise)] = -farads * vdd / rise
    current[(time >= 0.9e-9) & (time < 0.9e-9 + rise)] = farads * vdd / rise
    return current


def test_input_load_of_a_known_capacitance():
    time = np.arange(0, 2e-9, 0.5e-12)
    assert bench.input_load_ff(time, step_current(time, 3e-15, VDD), VDD) == pytest.approx(3.0, rel=0.02)
    assert bench.input_load_ff(time, step_current(time, 3e-15, 1.26), 1.26) == pytest.approx(3.0, rel=0.02)
    assert bench.input_load_ff(time, -step_current(time, 3e-15, VDD), VDD) == pytest.approx(-3.0, rel=0.02)


def test_input_load_refuses_a_short_or_garbled_record():
    time = np.arange(0, 0.7e-9, 0.5e-12)
    with pytest.raises(ValueError):
        bench.input_load_ff(time, step_current(time, 3e-15, VDD), VDD)
    time = np.arange(0, 2e-9, 0.5e-12)
    current = step_current(time, 3e-15, VDD)
    with pytest.raises(ValueError):
        bench.input_load_ff(time, current[:-1], VDD)
    current[1100] = np.nan
    with pytest.raises(ValueError):
        bench.input_load_ff(time, current, VDD)
    with pytest.raises(ValueError):
        bench.input_load_ff(time, step_current(time, 3e-15, VDD), 0.0)


def test_mean_current_over_its_span_only():
    time = np.arange(0, 15e-9, 1e-12)
    current = np.where((time >= 10e-9) & (time <= 13e-9), -80e-6, -5e-6)
    assert bench.mean_ua(time, current, (10e-9, 13e-9)) == pytest.approx(80.0, rel=1e-3)
    assert bench.mean_ua(time, current, (0.2e-9, 0.9e-9)) == pytest.approx(5.0, rel=1e-3)
    assert bench.mean_ua(time, -current, (10e-9, 13e-9)) == pytest.approx(-80.0, rel=1e-3)


def test_mean_current_past_the_record_is_nan_and_garbled_input_raises():
    time = np.arange(0, 7e-9, 1e-12)
    current = np.full_like(time, -5e-6)
    assert np.isnan(bench.mean_ua(time, current, (10e-9, 13e-9)))
    with pytest.raises(ValueError):
        bench.mean_ua(time, current, (2e-9, 2e-9))
    with pytest.raises(ValueError):
        bench.mean_ua(time + 1e-9, current, (0.2e-9, 0.9e-9))
    with pytest.raises(ValueError):
        bench.mean_ua(time, current[:-1], (0.2e-9, 0.9e-9))
    current[300] = np.inf
    with pytest.raises(ValueError):
        bench.mean_ua(time, current, (0.2e-9, 0.9e-9))
