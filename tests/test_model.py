from pathlib import Path

import pytest

from akesil import model
from model import characterise


# PARAMETER FILE

def test_parameter_file_rejects_a_missing_figure():
    params = {"corner": "tt", "driver": {}, "channel": {}, "afe": {}, "delay": {}, "flop": {}}
    with pytest.raises(KeyError):
        characterise.svh_text(params, "test")


def full_params():
    return {
        "corner": "tt",
        "driver": dict.fromkeys(["peak_ma", "damping", "natural_grad_s", "edge_ps", "delay_ps"], 1.0),
        "channel": dict.fromkeys(["mutual_ph", "natural_grad_s", "damping", "neighbour_ratio", "xtalk_mv",
                                  "model_peak_mv"], 1.0),
        "afe": dict.fromkeys(["offset_mv", "trim_step_sign0_mv", "trim_step_sign1_mv", "set_mv", "reset_mv",
                              "tau_ps", "charge_mv_ps", "blank_set_ps", "blank_reset_ps", "hold_ps",
                              "delay_rise_ps", "delay_fall_ps", "noise_mv"], 1.0),
        "delay": {"base_ps": 1.0, "weights_ps": [1.0] * 6, "duty_ps": 1.0, "outb_fall_ps": 1.0,
                  "outb_rise_ps": 1.0},
        "flop": dict.fromkeys(["centre_ps", "window_ps", "clk_q_ps"], 1.0),
    }


def test_parameter_file_carries_the_detection_charge():
    params = full_params()
    params["afe"]["charge_mv_ps"] = 308.0
    lines = characterise.svh_text(params, "test").splitlines()
    names = [line.split()[1] for line in lines if line.startswith("`define AFE_")]
    assert names.index("AFE_CHARGE_MV_PS") == names.index("AFE_BLANK_SET_PS") - 1
    assert "`define AFE_CHARGE_MV_PS 308 // overdrive integrated over time that accepts a detection" in lines
    del params["afe"]["charge_mv_ps"]
    with pytest.raises(KeyError):
        characterise.svh_text(params, "test")


@pytest.mark.parametrize("name, figure", [("AFE_BLANK_SET_PS", ("afe", "blank_set_ps")),
                                          ("AFE_BLANK_RESET_PS", ("afe", "blank_reset_ps")),
                                          ("AFE_DELAY_RISE_PS", ("afe", "delay_rise_ps")),
                                          ("AFE_DELAY_FALL_PS", ("afe", "delay_fall_ps")),
                                          ("DELAY_DUTY_PS", ("delay", "duty_ps")),
                                          ("DELAY_OUTB_FALL_PS", ("delay", "outb_fall_ps")),
                                          ("DELAY_OUTB_RISE_PS", ("delay", "outb_rise_ps"))])
def test_parameter_file_keeps_each_edge_figure_apart(name, figure):
    params = full_params()
    block, key = figure
    params[block][key] = 42.5
    lines = [line.split() for line in characterise.svh_text(params, "test").splitlines() if line.startswith("`define ")]
    lines = [fields for fields in lines if len(fields) > 2]
    assert [fields[2] for fields in lines if fields[1] == name] == ["42.5"]
    assert sum(fields[2] == "42.5" for fields in lines) == 1
    params[block][key] = float("nan")
    with pytest.raises(characterise.CharacterisationError):
        characterise.svh_text(params, "test")


# MODEL BENCH

def prbs(count):
    bits, state = [], 0x7F
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def write_words(path, bits):
    words = ["".join(str(bit) for bit in reversed(bits[index:index + 8])) for index in range(0, len(bits), 8)]
    Path(path).write_text("\n".join(words) + "\n")


def test_prbs_violations_of_a_clean_and_a_hit_stream(tmp_path):
    bits = prbs(400)
    write_words(tmp_path / "words.txt", bits)
    assert model.prbs_violations(model.read_words(tmp_path / "words.txt")) == (0, 400)
    bits[200] ^= 1
    write_words(tmp_path / "words.txt", bits)
    assert model.prbs_violations(model.read_words(tmp_path / "words.txt"))[0] == 3


def test_prbs_violations_reject_a_stuck_short_or_garbled_stream(tmp_path):
    with pytest.raises(model.BenchError):
        model.prbs_violations([0] * 400)
    with pytest.raises(model.BenchError):
        model.prbs_violations(prbs(100))
    (tmp_path / "words.txt").write_text("01010101\n0101x101\n")
    with pytest.raises(model.BenchError):
        model.read_words(tmp_path / "words.txt")


def write_edges(path, signals):
    """An edge file from {name: (times, level of the first edge)}, the levels alternating."""
    lines = []
    for name, (times, first_level) in signals.items():
        lines += [f"{name} {1e12 * time:.3f} {(first_level + index) % 2}" for index, time in enumerate(times)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_eye_margins_of_known_edges(tmp_path):
    data = [index * 500e-12 for index in range(1, 40)]
    clock = sorted([index * 1000e-12 + 200e-12 for index in range(1, 20)]
                   + [index * 1000e-12 + 700e-12 for index in range(1, 20)])
    write_edges(tmp_path / "edges.txt", {"data": (data, 1), "clock": (clock, 1), "clockb": (clock, 0)})
    margin = model.eye_margins(model.read_edges(tmp_path / "edges.txt"))
    assert margin["setup_ui"] == pytest.approx(0.4, abs=0.001)
    assert margin["hold_ui"] == pytest.approx(0.6, abs=0.001)


@pytest.mark.parametrize("swapped", [False, True])
def test_eye_margins_take_each_flop_on_its_own_rising_edges(tmp_path, swapped):
    # ckr high for 440 ps, ckrb rising 20 ps before ckr falls
    data = [index * 500e-12 for index in range(1, 40)]
    rises = [index * 1000e-12 + 200e-12 for index in range(1, 20)]
    clock = (sorted(rises + [time + 440e-12 for time in rises]), 1)
    clockb = (sorted([time - 20e-12 for time in rises] + [time + 420e-12 for time in rises]), 0)
    if swapped:
        clock, clockb = clockb, clock
    write_edges(tmp_path / "edges.txt", {"data": (data, 0), "clock": clock, "clockb": clockb})
    edges = model.read_edges(tmp_path / "edges.txt")
    margin = model.eye_margins(edges)
    assert margin["setup_ui"] == pytest.approx(0.24, abs=0.001)
    assert margin["hold_ui"] == pytest.approx(0.6, abs=0.001)
    assert model.sampling_edges(edges)[:2] == pytest.approx([1200e-12, 1620e-12])


def test_edge_records_missing_garbled_or_out_of_turn_fail(tmp_path):
    data = [index * 500e-12 for index in range(1, 40)]
    clock = [index * 500e-12 + 200e-12 for index in range(1, 40)]
    write_edges(tmp_path / "edges.txt", {"data": (data, 1), "clock": (clock, 1)})
    with pytest.raises(model.BenchError):
        model.read_edges(tmp_path / "edges.txt")
    (tmp_path / "edges.txt").write_text("data 1.0 1\nclock x 1\n")
    with pytest.raises((model.BenchError, ValueError)):
        model.read_edges(tmp_path / "edges.txt")
    (tmp_path / "edges.txt").write_text("data 1.0\n")
    with pytest.raises(model.BenchError):
        model.read_edges(tmp_path / "edges.txt")
    write_edges(tmp_path / "edges.txt", {"data": (data, 1), "clock": (clock, 1), "clockb": (clock, 0)})
    model.read_edges(tmp_path / "edges.txt")
    text = (tmp_path / "edges.txt").read_text().replace("clockb 700.000 0", "clockb 700.000 1")
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(model.BenchError):
        model.read_edges(tmp_path / "edges.txt")


def test_error_rate_grows_with_jitter_and_with_noise():
    low = model.error_rate(0.3, 0.3, 10.0, 1.0, 10.0)
    assert model.error_rate(0.3, 0.3, 10.0, 1.0, 20.0) > low
    assert model.error_rate(0.3, 0.3, 10.0, 2.0, 10.0) > low
    assert model.error_rate(0.3, 0.1, 10.0, 1.0, 10.0) > low
    assert model.error_rate(0.1, 0.3, 10.0, 1.0, 10.0) == pytest.approx(model.error_rate(0.3, 0.1, 10.0, 1.0, 10.0))
    with pytest.raises(model.BenchError):
        model.error_rate(0.3, 0.3, 10.0, 0.0, 10.0)
