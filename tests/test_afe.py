import re

import numpy as np
import pytest

from akesil import afe, ngspice

VDD = 1.2
STEP = 1e-12
EDGES = [afe.START + index * afe.EDGE_GAP for index in range(afe.EDGES)]
SIGNS = [1 - 2 * (index % 2) for index in range(afe.EDGES)]


def grid():
    return np.arange(0.0, afe.STOP, STEP)


def driver_data(time):
    level = np.zeros_like(time)
    for edge, sign in zip(EDGES, SIGNS):
        level = np.where(time >= edge, VDD if sign > 0 else 0.0, level)
    return level


def bump(time, centre, width=30e-12):
    return np.exp(-0.5 * ((time - centre) / width) ** 2)


def doublet(time, lobes, delay=100e-12):
    value = np.zeros_like(time)
    for edge, sign, lobe in zip(EDGES, SIGNS, lobes):
        value += sign * lobe * (bump(time, edge + delay) - 0.45 * bump(time, edge + delay + 90e-12))
    return value


def logic(time, intervals):
    """A logic level high inside each (start, stop), with 10 ps edges."""
    value = np.zeros_like(time)
    for start, stop in intervals:
        value = np.maximum(value, np.clip(np.minimum((time - start) / 10e-12, (stop - time) / 10e-12), 0, 1))
    return VDD * value


# NETLIST

CELL = """.subckt rx_afe inp inn itrimp itrimn hyst_en out outb vdd vss
XM1 ca inp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; gain
XM2 cb inn
+ vss vss sg13_lv_nmos w=4u l=0.13u
XM3 detp ca vss vss sg13_lv_nmos w=1u l=0.13u
XM4 detn cb vss vss sg13_lv_nmos w=1u l=0.13u
XM5 blkp detn vss vss sg13_lv_nmos w=1u l=0.13u
XM6 blkn detp vss vss sg13_lv_nmos w=1u l=0.13u
.ends rx_afe
"""


CELL_LOW = CELL.replace("XM5 blkp", "XM5 blkpb").replace("XM6 blkn", "XM6 blknb")


def test_check_nodes_accepts_a_named_cell():
    assert afe.check_nodes("* header\n" + CELL + ".subckt other a b\nR1 a b 1k\n.ends other\n") == afe.ACTIVE_HIGH
    assert {"ca", "cb", "vss", "detp"} <= afe.subckt_nodes(CELL, "rx_afe")


def test_check_nodes_accepts_an_active_low_pair():
    assert afe.check_nodes(CELL_LOW) == afe.ACTIVE_LOW == ("blkpb", "blknb")


def test_check_nodes_finds_the_active_low_pair_in_the_cell():
    assert afe.check_nodes(ngspice.cells_netlist(["rx_afe"])) == afe.ACTIVE_LOW


@pytest.mark.parametrize("node", ["ca", "detp"])
def test_check_nodes_missing_node_raises(node):
    text = re.sub(rf"(?<=\s){node}(?=\s)", "other", CELL)
    with pytest.raises(afe.AfeError, match=f"no node {node}"):
        afe.check_nodes(text)


@pytest.mark.parametrize("cell, old, new", [(CELL, "blkn", "other"), (CELL_LOW, "blkpb", "other"),
                                            (CELL, "blkn", "blknb"), (CELL_LOW, "blkpb", "blkp")])
def test_check_nodes_half_or_mixed_pair_raises(cell, old, new):
    text = re.sub(rf"(?<=\s){old}(?=\s)", new, cell)
    with pytest.raises(afe.AfeError, match="exactly one blanking pair"):
        afe.check_nodes(text)


def test_check_nodes_both_pairs_raise():
    both = CELL.replace(".ends rx_afe", "XM7 blkpb blkp vss vss sg13_lv_nmos w=1u l=0.13u\n"
                                        "XM8 blknb blkn vss vss sg13_lv_nmos w=1u l=0.13u\n.ends rx_afe")
    with pytest.raises(afe.AfeError, match="blkn, blknb, blkp, blkpb"):
        afe.check_nodes(both)


def test_check_nodes_ignores_comments_and_other_cells():
    text = CELL.replace("XM6 blkn", "* XM6 blkn").replace(".ends rx_afe", ".ends rx_afe\n.subckt x blkn\n.ends x")
    with pytest.raises(afe.AfeError, match="names blkp$"):
        afe.check_nodes(text)


def test_check_nodes_without_the_cell_raises():
    with pytest.raises(afe.AfeError, match="no subcircuit"):
        afe.check_nodes(CELL.replace("rx_afe", "rx_other"))


# POLES

def response(frequency, poles, zeros=(), gain=8.0, pairs=()):
    s = 2j * np.pi * np.asarray(frequency)
    value = gain * np.ones_like(s)
    for tau in poles:
        value /= 1 + s * tau
    for tau in zeros:
        value *= 1 + s * tau
    for tau, damping in pairs:
        value /= 1 + 2 * damping * s * tau + (s * tau) ** 2
    return value


FREQUENCY = np.logspace(6, np.log10(500e9), 231)


@pytest.mark.parametrize("poles", [(60e-12, 15e-12), (15e-12, 60e-12)])
def test_poles_two_real_known_answer(poles):
    constants, _ = afe.chain_poles(FREQUENCY, response(FREQUENCY, poles))
    assert constants[:2] == pytest.approx([60e-12, 15e-12], rel=0.01)
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, poles))
    assert found["pole_ps"] == pytest.approx(60, rel=0.01)
    assert found["pole2_ps"] == pytest.approx(15, rel=0.01)
    assert found["pole_ratio"] == pytest.approx(4, rel=0.02)


def test_poles_with_a_zero_and_a_third_pole():
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, (75e-12, 20e-12, 6e-12), zeros=(4e-12,)))
    assert found["pole_ps"] == pytest.approx(75, rel=0.02)
    assert found["pole2_ps"] == pytest.approx(20, rel=0.02)


def test_poles_doublet_is_no_dominant_pole():
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, (50e-12, 12e-12, 300e-12), zeros=(290e-12,)))
    assert found["pole_ps"] == pytest.approx(50, rel=0.03)
    assert found["pole2_ps"] == pytest.approx(12, rel=0.03)


def test_poles_slow_doublet_is_dropped_and_a_far_zero_is_not():
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, (575e-12, 60e-12, 15e-12), zeros=(454e-12,)))
    assert found["pole_ps"] == pytest.approx(60, rel=0.03)
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, (120e-12, 15e-12), zeros=(50e-12,)))
    assert found["pole_ps"] == pytest.approx(120, rel=0.03)
    assert found["pole2_ps"] == pytest.approx(15, rel=0.03)


def test_poles_complex_pair_reads_ratio_one():
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, (), pairs=[(40e-12, 0.4)]))
    assert found["pole_ps"] == pytest.approx(40, rel=0.02)
    assert found["pole_ratio"] == pytest.approx(1.0, rel=0.02)


def test_poles_single_pole_bounds_the_second_by_the_band():
    found = afe.pole_figures(FREQUENCY, response(FREQUENCY, (70e-12,)))
    assert found["pole_ps"] == pytest.approx(70, rel=0.01)
    top = FREQUENCY[np.flatnonzero(np.abs(response(FREQUENCY, (70e-12,))) < 8 / afe.BAND_DROP)[0] - 1]
    assert found["pole2_ps"] == pytest.approx(1e12 / (2 * np.pi * top), rel=1e-6)
    assert found["pole_ratio"] > 20


def test_poles_garbled_input_raises():
    good = response(FREQUENCY, (60e-12, 15e-12))
    with pytest.raises(ValueError):
        afe.chain_poles(FREQUENCY[:5], good[:5])
    with pytest.raises(ValueError):
        afe.chain_poles(FREQUENCY[::-1], good[::-1])
    bad = good.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        afe.chain_poles(FREQUENCY, bad)
    with pytest.raises(ValueError):
        afe.chain_poles(FREQUENCY, np.zeros_like(good))
    with pytest.raises(ValueError):
        afe.chain_poles(FREQUENCY, FREQUENCY * 0 + good[:1])  # no roll-off in the band


def test_poles_unfittable_response_raises():
    noise = np.random.default_rng(3).normal(size=FREQUENCY.size) * 0.5
    with pytest.raises(ValueError):
        afe.chain_poles(FREQUENCY, response(FREQUENCY, (60e-12, 15e-12)) * (1 + noise))


def test_read_response_known_file(tmp_path):
    value = response(FREQUENCY[:20], (60e-12,))
    path = tmp_path / "response.txt"
    path.write_text("".join(f" {f:.8e} {v.real:.8e} {f:.8e} {v.imag:.8e}\n" for f, v in zip(FREQUENCY, value)))
    frequency, read = afe.read_response(path)
    assert frequency == pytest.approx(FREQUENCY[:20])
    assert read == pytest.approx(value, rel=1e-6)


def test_read_response_garbled_file_raises(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(" 1e6 8.0 1e6\n")
    with pytest.raises(ValueError):
        afe.read_response(path)


# THRESHOLDS

def write_ramp(folder, set_mv, reset_mv, inverted=False):
    """ramp.txt of a latch that sets at set_mv on the way up and resets at reset_mv on the way down."""
    points = afe.fit_afe.ramp_points()
    time = np.arange(0.0, points[-1][0], 0.1e-9)
    vin = np.interp(time, [t for t, _ in points], [v for _, v in points])
    state, out = 0, []
    for value in vin:
        if value * 1e3 >= set_mv:
            state = 1
        elif value * 1e3 <= reset_mv:
            state = 0
        out.append(VDD * (1 - state if inverted else state))
    lines = [" time vin v(out)"] + [f" {t:.8e} {v:.8e} {o:.8e}" for t, v, o in zip(time, vin, out)]
    (folder / "ramp.txt").write_text("\n".join(lines) + "\n")


def test_thresholds_known_answer(tmp_path):
    write_ramp(tmp_path, 18.0, -15.0)
    found = afe.thresholds(tmp_path, VDD)
    assert found["threshold_pos_mv"] == pytest.approx(18.0, abs=0.1)
    assert found["threshold_neg_mv"] == pytest.approx(15.0, abs=0.1)


def test_thresholds_offset_kept_in(tmp_path):
    write_ramp(tmp_path, 21.0, -12.0)
    found = afe.thresholds(tmp_path, VDD)
    assert found["threshold_pos_mv"] == pytest.approx(21.0, abs=0.1)
    assert found["threshold_neg_mv"] == pytest.approx(12.0, abs=0.1)


def test_thresholds_inverted_latch_raises(tmp_path):
    write_ramp(tmp_path, 18.0, -15.0, inverted=True)
    with pytest.raises(Exception):
        afe.thresholds(tmp_path, VDD)


def test_thresholds_missing_or_garbled_ramp_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        afe.thresholds(tmp_path, VDD)
    (tmp_path / "ramp.txt").write_text(" time vin v(out)\n 0 0 x\n")
    with pytest.raises(afe.fit_afe.CharacterisationError):
        afe.thresholds(tmp_path, VDD)


# PULSE GAIN

def chain_wave(time, lobes, gains, quiescent=0.2, delay=100e-12 + 40e-12):
    value = np.full_like(time, quiescent)
    for edge, sign, lobe, gain in zip(EDGES, SIGNS, lobes, gains):
        value += sign * gain * lobe * (bump(time, edge + delay, 45e-12) - 0.45 * bump(time, edge + delay + 250e-12, 45e-12))
    return value


@pytest.mark.parametrize("rising, falling", [(4.0, 3.0), (3.0, 4.0)])
def test_pulse_gain_smaller_sign(rising, falling):
    time = grid()
    lobes = [0.054, 0.050, 0.056, 0.052]
    gains = [rising, falling, rising, falling]
    found = afe.pulse_gain(time, driver_data(time), doublet(time, lobes), chain_wave(time, lobes, gains), VDD)
    assert found == pytest.approx(3.0, rel=0.01)


def test_pulse_gain_smallest_edge_of_a_sign():
    time = grid()
    lobes = [0.054, 0.050, 0.056, 0.052]
    found = afe.pulse_gain(time, driver_data(time), doublet(time, lobes),
                           chain_wave(time, lobes, [4.0, 3.5, 2.5, 3.5]), VDD)
    assert found == pytest.approx(2.5, rel=0.01)


def test_pulse_gain_inverted_chain_reads_negative():
    time = grid()
    lobes = [0.054] * 4
    found = afe.pulse_gain(time, driver_data(time), doublet(time, lobes),
                           chain_wave(time, lobes, [-3.0] * 4, quiescent=-0.1), VDD)
    assert found < 0


def test_pulse_gain_input_of_the_wrong_sign_raises():
    time = grid()
    lobes = [0.054] * 4
    with pytest.raises(afe.AfeError, match="other sign"):
        afe.pulse_gain(time, driver_data(time), -doublet(time, lobes), chain_wave(time, lobes, [3.0] * 4), VDD)


def test_pulse_gain_one_sign_missing_raises():
    time = grid()
    time = time[time < EDGES[1] - 100e-12]
    lobes = [0.054] * 4
    with pytest.raises(afe.AfeError, match="falling"):
        afe.pulse_gain(time, driver_data(time), doublet(time, lobes), chain_wave(time, lobes, [3.0] * 4), VDD)


# BLANKING

def detections(time, ends, start_after=150e-12, signs=(1,)):
    """Detection of each listed sign from start_after past its edge to the given end past the edge."""
    chosen = [(edge, end) for edge, sign, end in zip(EDGES, SIGNS, ends) if sign in signs]
    return logic(time, [(edge + start_after, edge + end) for edge, end in chosen])


def blanks(time, spans, signs=(1,)):
    chosen = [(edge, span) for edge, sign, span in zip(EDGES, SIGNS, spans) if sign in signs]
    return logic(time, [(edge + 160e-12, edge + span) for edge, span in chosen])


def test_blanking_known_answer_each_sign():
    time = grid()
    data = driver_data(time)
    detection_ends = [250e-12, 240e-12, 250e-12, 240e-12]
    blank_ends = [600e-12, 560e-12, 600e-12, 560e-12]
    detp = detections(time, detection_ends, signs=(1,))
    blkn = blanks(time, blank_ends, signs=(1,))
    detn = detections(time, detection_ends, signs=(-1,))
    blkp = blanks(time, blank_ends, signs=(-1,))
    assert afe.blanking(time, data, detp, blkn, 1, VDD) == pytest.approx(350e-12, abs=1e-12)
    assert afe.blanking(time, data, detn, blkp, -1, VDD) == pytest.approx(320e-12, abs=1e-12)


@pytest.mark.parametrize("spans, worst", [((600e-12, 660e-12), 410e-12), ((660e-12, 600e-12), 410e-12),
                                          ((540e-12, 650e-12), 290e-12), ((650e-12, 540e-12), 290e-12)])
def test_blanking_edge_furthest_from_the_centre(spans, worst):
    time = grid()
    ends = [250e-12, 0, 250e-12, 0]
    full = [spans[0], 0, spans[1], 0]
    found = afe.blanking(time, driver_data(time), detections(time, ends), blanks(time, full), 1, VDD)
    assert found == pytest.approx(worst, abs=1e-12)


def test_blanking_ending_before_the_detection_reads_negative():
    time = grid()
    ends = [400e-12, 0, 400e-12, 0]
    spans = [300e-12, 0, 300e-12, 0]
    found = afe.blanking(time, driver_data(time), detections(time, ends), blanks(time, spans), 1, VDD)
    assert found == pytest.approx(-100e-12, abs=1e-12)


def test_blanking_without_detection_raises():
    time = grid()
    spans = [600e-12, 0, 600e-12, 0]
    with pytest.raises(afe.AfeError, match="no detection"):
        afe.blanking(time, driver_data(time), np.zeros_like(time), blanks(time, spans), 1, VDD)


def test_blanking_never_started_or_never_ended_raises():
    time = grid()
    data = driver_data(time)
    detp = detections(time, [250e-12, 0, 250e-12, 0])
    with pytest.raises(afe.AfeError, match="never blanked"):
        afe.blanking(time, data, detp, np.zeros_like(time), 1, VDD)
    stuck = logic(time, [(EDGES[0] + 160e-12, time[-1] + 1e-9)])
    with pytest.raises(afe.AfeError, match="still blanked"):
        afe.blanking(time, data, detp, stuck, 1, VDD)


def pulse_waves(time, pair, vdd=VDD):
    """Waves of a pulse run with known figures: pulse gain 3, blanking 350 ps after a set and
    320 ps after a reset, 1.5 mA drawn. The pair's nodes carry the blanking in its own polarity."""
    scale = vdd / VDD
    lobes = [0.054, 0.050, 0.056, 0.052]
    detection_ends = [250e-12, 240e-12, 250e-12, 240e-12]
    blank_ends = [600e-12, 560e-12, 600e-12, 560e-12]
    blkp, blkn = scale * blanks(time, blank_ends, signs=(-1,)), scale * blanks(time, blank_ends, signs=(1,))
    if pair == afe.ACTIVE_LOW:
        blkp, blkn = vdd - blkp, vdd - blkn
    return {"v(d)": scale * driver_data(time), "v(inp)": doublet(time, lobes), "v(inn)": np.zeros_like(time),
            "v(xafe.ca)": chain_wave(time, lobes, [3.0] * 4), "v(xafe.cb)": np.zeros_like(time),
            "v(xafe.detp)": scale * detections(time, detection_ends, signs=(1,)),
            "v(xafe.detn)": scale * detections(time, detection_ends, signs=(-1,)),
            f"v(xafe.{pair[0]})": blkp, f"v(xafe.{pair[1]})": blkn, "i(vafe)": np.full_like(time, -1.5e-3)}


@pytest.mark.parametrize("pair", [afe.ACTIVE_HIGH, afe.ACTIVE_LOW])
@pytest.mark.parametrize("vdd", [VDD, 1.26])
def test_pulse_figures_known_answer_either_polarity(pair, vdd):
    time = grid()
    found, failures = afe.pulse_figures(time, pulse_waves(time, pair, vdd), vdd, pair)
    assert failures == []
    assert found["pulse_gain"] == pytest.approx(3.0, rel=0.01)
    assert found["blank_set_ps"] == pytest.approx(350, abs=1)
    assert found["blank_reset_ps"] == pytest.approx(320, abs=1)
    assert found["afe_ma"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("pair", [afe.ACTIVE_HIGH, afe.ACTIVE_LOW])
def test_pulse_figures_swapped_pair_fails(pair):
    time = grid()
    waves = pulse_waves(time, pair)
    first, second = (f"v(xafe.{node})" for node in pair)
    waves[first], waves[second] = waves[second], waves[first]
    found, failures = afe.pulse_figures(time, waves, VDD, pair)
    assert "blank_set_ps" not in found and "blank_reset_ps" not in found
    assert any(failure.startswith("blank_set_ps: ") and "never blanked" in failure for failure in failures)
    assert any(failure.startswith("blank_reset_ps: ") and "never blanked" in failure for failure in failures)


@pytest.mark.parametrize("written, read", [(afe.ACTIVE_LOW, afe.ACTIVE_HIGH), (afe.ACTIVE_HIGH, afe.ACTIVE_LOW)])
def test_pulse_figures_wrong_polarity_fails(written, read):
    time = grid()
    waves = pulse_waves(time, written)
    for old, new in zip(written, read):
        waves[f"v(xafe.{new})"] = waves.pop(f"v(xafe.{old})")
    found, failures = afe.pulse_figures(time, waves, VDD, read)
    assert "blank_set_ps" not in found and "blank_reset_ps" not in found
    assert len([failure for failure in failures if failure.startswith("blank_")]) == 2


def test_pulse_figures_missing_probe_raises():
    time = grid()
    waves = {"v(d)": driver_data(time), "v(inp)": doublet(time, [0.05] * 4), "v(inn)": np.zeros_like(time)}
    with pytest.raises(KeyError):
        afe.pulse_figures(time, waves, VDD, afe.ACTIVE_LOW)
    waves = pulse_waves(time, afe.ACTIVE_HIGH)
    with pytest.raises(KeyError):
        afe.pulse_figures(time, waves, VDD, afe.ACTIVE_LOW)


def test_pulse_figures_unknown_pair_raises():
    time = grid()
    with pytest.raises(afe.AfeError, match="no blanking pair"):
        afe.pulse_figures(time, pulse_waves(time, afe.ACTIVE_HIGH), VDD, ("blkn", "blkp"))


def test_thresholds_beyond_the_ramp_raise(tmp_path):
    write_ramp(tmp_path, 75.0, -15.0)
    with pytest.raises(afe.AfeError, match="does not set"):
        afe.thresholds(tmp_path, VDD)


# DECKS

@pytest.mark.parametrize("code, levels", [(5, "000101"), (-5, "100101"), (-31, "111111"), (0, "000000")])
def test_decks_set_the_trimmed_code_and_hysteresis(code, levels):
    for deck in (afe.small_signal_deck("* tt", "", code), afe.pulse_deck("* tt", "", code, afe.ACTIVE_LOW)):
        for bit, level in zip(range(5, -1, -1), levels):
            assert f"Vt{bit} t{bit}_src 0 {'{vdd}' if level == '1' else '0'}" in deck
        assert "Vhyst hyst_src 0 {vdd}" in deck
        assert "Xafe inp inn itrimp itrimn hyst_en out outb vdd_afe 0 rx_afe" in deck


@pytest.mark.parametrize("pair", [afe.ACTIVE_HIGH, afe.ACTIVE_LOW])
def test_pulse_deck_writes_the_pair_it_was_given(pair):
    deck = afe.pulse_deck("* tt", "", 0, pair)
    written = next(line for line in deck.splitlines() if line.startswith("wrdata waves.txt"))
    assert written.split()[2:] == afe.pulse_probes(pair)
    assert f"v(xafe.{pair[0]}) v(xafe.{pair[1]}) i(vafe)" in written
    with pytest.raises(afe.AfeError):
        afe.pulse_deck("* tt", "", 0, ("blkp", "blknb"))
