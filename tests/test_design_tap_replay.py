from pathlib import Path

import numpy as np
import pytest

from akesil import lane, sense
from design.rx_afe import tap_replay

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 5e-12
HEAD = ".subckt decision ca cb cc cd hyst_en out outb vdd vss"


# DECISION TEXT

def write(folder, text, name="decision.spice"):
    path = folder / name
    path.write_text(text)
    return path


def test_decision_text_returns_a_whole_decision(tmp_path):
    text = f"* candidate\n{HEAD}\nR1 out vss 1k ; load\n.ends decision\n"
    assert tap_replay.decision_text(write(tmp_path, text)) == text
    for route in ("route_f", "route_g"):
        assert HEAD in tap_replay.decision_text(ROOT / f"design/rx_afe/{route}/decision.spice")


@pytest.mark.parametrize("text", [
    ".subckt rx_afe inp inn out vdd vss\nR1 out vss 1k\n.ends rx_afe\n",
    f"{HEAD}\nR1 out vss 1k\n",
    f"* {HEAD}\nR1 out vss 1k\n* .ends decision\n",
    ".subckt decision_old ca cb cc cd hyst_en out outb vdd vss\nR1 out vss 1k\n.ends decision_old\n",
    f"{HEAD} extra\nR1 out vss 1k\n.ends decision\n",
    ".subckt decision ca cb cc cd out outb vdd vss\nR1 out vss 1k\n.ends decision\n",
    f"{HEAD}\nR1 out vss 1k\n.ends decision\n{HEAD}\nR2 out vss 2k\n.ends decision\n",
    "",
])
def test_decision_text_refuses_a_file_without_the_decision(tmp_path, text):
    with pytest.raises(ValueError):
        tap_replay.decision_text(write(tmp_path, text))


def test_decision_text_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        tap_replay.decision_text(tmp_path / "none.spice")


# EVALUATE

def follower(time, bits, latency=1, delay=100e-12):
    """An output that gives bit k of bits from START + (k + latency) UI + delay, low before."""
    index = np.floor((time - sense.START - delay) / sense.UI).astype(int) - latency
    value = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    return VDD * value.astype(float)


def grid(stop=None):
    stop = sense.stop_time(sense.stream()) if stop is None else stop
    return np.arange(0, round(stop / STEP) + 1) * STEP


def supply(time, before=-1e-3, after=-3e-3):
    return np.where(time < sense.START, before, after)


def waves(folder, time, columns):
    """waves.txt as wrdata writes it: a time and a value column for each vector."""
    np.savetxt(folder / "waves.txt", np.column_stack([part for value in columns for part in (time, value)]),
               fmt="%.9e")


def test_evaluate_a_clean_output(tmp_path):
    bits = sense.stream()
    time = grid()
    waves(tmp_path, time, [follower(time, bits), supply(time)])
    figures = tap_replay.evaluate(tmp_path, VDD)
    assert figures["errors"] == 0
    assert figures["bits"] == len(bits) - len(lane.PREAMBLE) == 127
    assert figures["edges"] == 1 + int(np.count_nonzero(np.diff(bits)))
    assert figures["supply_ma"] == pytest.approx(3.0, rel=1e-3)


def test_evaluate_counts_each_wrong_bit(tmp_path):
    bits = sense.stream()
    wrong = list(bits)
    for index in (20, 21, 90):
        wrong[index] ^= 1
    wrong[3] ^= 1            # in the preamble, not counted
    time = grid()
    waves(tmp_path, time, [follower(time, wrong, latency=2, delay=300e-12), supply(time)])
    assert tap_replay.evaluate(tmp_path, VDD)["errors"] == 3


def test_evaluate_an_inverted_or_stuck_output(tmp_path):
    bits = sense.stream()
    time = grid()
    waves(tmp_path, time, [VDD - follower(time, bits), supply(time)])
    figures = tap_replay.evaluate(tmp_path, VDD)
    assert figures["errors"] > 50
    for level in (0.0, VDD):
        waves(tmp_path, time, [np.full_like(time, level), supply(time)])
        figures = tap_replay.evaluate(tmp_path, VDD)
        assert figures["errors"] == figures["bits"] == 127
        assert figures["edges"] == 0


def test_evaluate_counts_the_bits_past_a_short_run(tmp_path):
    bits = sense.stream()
    time = grid(sense.START + 100.7 * sense.UI)
    waves(tmp_path, time, [follower(time, bits), supply(time)])
    figures = tap_replay.evaluate(tmp_path, VDD)
    # samples fall at START + 350 ps + n UI, so the last is n = 99, which reads bit 98
    assert figures["bits"] == 127
    assert figures["errors"] == len(bits) - 99


def test_evaluate_current_sign_and_probe_extremes(tmp_path):
    bits = sense.stream()
    time = grid()
    first = np.where(time < sense.START, 1.15, 0.5)
    first[(time > 10e-9) & (time < 10.1e-9)] = 0.9
    first[(time > 30e-9) & (time < 30.1e-9)] = 0.2
    second = np.where(time < sense.START, -0.1, 0.5)
    second[(time > 10e-9) & (time < 10.1e-9)] = 0.3
    second[(time > 30e-9) & (time < 30.1e-9)] = 0.8
    waves(tmp_path, time, [follower(time, bits), -supply(time), first, second])
    figures = tap_replay.evaluate(tmp_path, VDD, ["v(xdec.detp)", "v(xdec.detn)"])
    assert figures["supply_ma"] == pytest.approx(-3.0, rel=1e-3)
    assert figures["v(xdec.detp) min"] == pytest.approx(0.2)
    assert figures["v(xdec.detp) max"] == pytest.approx(0.9)
    assert figures["v(xdec.detn) min"] == pytest.approx(0.3)
    assert figures["v(xdec.detn) max"] == pytest.approx(0.8)


def test_evaluate_refuses_missing_or_garbled_waves(tmp_path):
    with pytest.raises(FileNotFoundError):
        tap_replay.evaluate(tmp_path, VDD)
    bits = sense.stream()
    time = grid()
    waves(tmp_path, time, [follower(time, bits), supply(time)])
    with pytest.raises(ValueError):
        tap_replay.evaluate(tmp_path, VDD, ["v(xdec.detp)"])
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[1], "nan", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        tap_replay.evaluate(tmp_path, VDD)
    waves(tmp_path, time[:150], [follower(time, bits)[:150], supply(time)[:150]])   # ends before START
    with pytest.raises(ValueError):
        tap_replay.evaluate(tmp_path, VDD)
