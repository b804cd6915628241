import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))
import link_budget as budget  # noqa: E402

# LANE AT TT (schematic, lane bench in the CI run of commit 408caa6)
LANE_PULSE_MV = 48.3            # smallest received leading lobe
LANE_MARGIN_UI = 0.272          # retiming margin, worse side, at the trained codes
LANE_ENERGY_PJ = 13.51
LANE_TRANSMIT_PJ = 10.59
LANE_RECEIVE_PJ = 2.93

TIME = np.arange(0, 4e-9, 0.25e-12)


@pytest.fixture(scope="module")
def typical():
    return budget.budget("tt")


# LANE AGREEMENT

def test_received_pulse_within_20_percent_of_lane(typical):
    assert typical["lobe_mv"] == pytest.approx(LANE_PULSE_MV, rel=0.2)


def test_retiming_margin_within_20_percent_of_lane(typical):
    assert typical["margin_ui"] == pytest.approx(LANE_MARGIN_UI, rel=0.2)


def test_energy_within_20_percent_of_lane(typical):
    assert typical["energy_pj"] == pytest.approx(LANE_ENERGY_PJ, rel=0.2)
    assert typical["transmit_pj"] == pytest.approx(LANE_TRANSMIT_PJ, rel=0.2)
    assert typical["receive_pj"] == pytest.approx(LANE_RECEIVE_PJ, rel=0.2)


# TRANSMIT LOOP

def test_critical_loop_has_unit_damping():
    critical = 2 * math.sqrt(budget.COIL_L / budget.DECOUPLING_C) - budget.COIL_R
    assert budget.loop_damping(critical) == pytest.approx(1.0, rel=1e-9)
    assert budget.loop_damping(2 * critical + budget.COIL_R) == pytest.approx(2.0, rel=1e-9)


def test_critical_loop_current_peaks_at_v_over_z_over_e():
    critical = 2 * math.sqrt(budget.COIL_L / budget.DECOUPLING_C) - budget.COIL_R
    current = budget.coil_current(1.2, critical, 0.01, TIME)
    expected = 2.4 * math.sqrt(budget.DECOUPLING_C / budget.COIL_L) / math.e
    assert np.max(current) == pytest.approx(expected, rel=0.01)
    assert np.min(current) > -1e-6


def test_loop_moves_2_c_vdd_of_charge():
    current = budget.coil_current(1.2, 88.0, 30.0, TIME)
    charge = np.trapezoid(current, TIME)
    assert charge == pytest.approx(budget.DECOUPLING_C * 2.4, rel=0.01)


# RECEIVE COIL

def test_rising_current_gives_m_di_dt_of_its_sign():
    ramp = 1e-3 * TIME / 1e-12
    assert np.median(budget.open_voltage(ramp, TIME)) == pytest.approx(budget.MUTUAL * 1e9, rel=1e-6)
    assert np.median(budget.open_voltage(-ramp, TIME)) < 0


def test_receive_coil_divides_dc_by_its_resistance():
    step = np.ones_like(TIME)
    final = budget.received(step, TIME)[-1]
    assert final == pytest.approx(1 / (1 + budget.COIL_R / budget.TERMINATION), rel=0.001)


def test_open_receive_coil_rings_at_its_resonance():
    response = budget.received(np.ones_like(TIME), TIME, termination=1e12) - 1 / (1 + budget.COIL_R / 1e12)
    crossings = TIME[1:][np.diff(np.sign(response)) != 0]
    period = 2 * np.mean(np.diff(crossings[:8]))
    expected = 2 * math.pi * math.sqrt(budget.COIL_L * (budget.INPUT_C + budget.COIL_OWN_C))
    assert period == pytest.approx(expected, rel=0.01)


# FRONT END

def test_one_pole_reaches_1_less_1_over_e_at_tau():
    output = budget.shaped(np.ones_like(TIME), TIME, 100.0)
    assert np.interp(100e-12, TIME, output) == pytest.approx(1 - 1 / math.e, rel=0.01)


def peaked(first, second):
    """A 10 mV peak at 100 ps, then opposite excursions at 200 ps and 600 ps."""
    return np.interp(TIME, [0, 100e-12, 150e-12, 200e-12, 250e-12, 550e-12, 600e-12, 650e-12],
                     [0, 0.01, 0, -first, 0, 0, -second, 0])


def test_blanking_leaves_only_the_late_excursion_in_either_order():
    assert budget.left_after_blanking(peaked(0.003, 0.001), TIME, 200) == pytest.approx(0.001)
    assert budget.left_after_blanking(peaked(0.001, 0.003), TIME, 200) == pytest.approx(0.003)
    assert budget.left_after_blanking(peaked(0.003, 0.001), TIME, 600) == pytest.approx(0.0, abs=1e-12)


def test_latch_margins_subtract_offset_of_either_sign():
    assert budget.latch_margins(10.0, 1.0, 0.5, -0.4, 5.0, 6.0) == pytest.approx((4.1, 4.1))
    assert budget.latch_margins(10.0, 1.0, 0.5, 0.4, 5.0, 6.0) == pytest.approx((4.1, 4.1))
    assert budget.latch_margins(4.0, 7.0, 0.0, 0.0, 5.0, 6.0) == pytest.approx((-1.0, -1.0))


# RETIMING

def ramp_and_tail():
    """A rise to 10 mV over 100 ps, then -2 mV from 100 to 700 ps."""
    pulse = np.where(TIME < 100e-12, 0.01 * TIME / 100e-12, 0.0)
    return np.where((TIME >= 100e-12) & (TIME < 700e-12), -0.002, pulse)


def test_earlier_opposite_tail_moves_the_crossing_20_ps():
    smallest, spread = budget.pattern_figures(ramp_and_tail(), TIME, 5.0)
    assert smallest == pytest.approx(0.01, rel=0.005)
    assert spread == pytest.approx(20e-12, abs=0.5e-12)


def test_pulse_that_never_crosses_fails():
    with pytest.raises(ValueError):
        budget.pattern_figures(ramp_and_tail(), TIME, 20.0)
    with pytest.raises(ValueError):
        budget.pattern_figures(ramp_and_tail()[:1000], TIME[:1000], 5.0)


def test_crosstalk_jitter_is_twice_crosstalk_over_slope():
    ramp = 0.1e-3 * TIME / 1e-12
    assert budget.crosstalk_jitter(ramp, TIME, 5.0, 1.0) == pytest.approx(20e-12, rel=0.01)


def test_retiming_margin_takes_half_the_eye_less_the_edge_error():
    assert budget.retiming_margin(100e-12, 20.0, -5.0, 0.0) == pytest.approx(0.37)
    assert budget.retiming_margin(100e-12, 20.0, 5.0, 0.0) == pytest.approx(0.37)
    assert budget.retiming_margin(300e-12, 0.0, 0.0, 0.0) == pytest.approx(0.2)


@pytest.mark.parametrize("skew", [80e-12, -80e-12])
def test_sampling_skew_of_either_sign_takes_half_of_it_from_each_side(skew):
    assert budget.retiming_margin(100e-12, 0.0, 0.0, skew) == pytest.approx(0.32)


# FRONT END TIMING
# A 10 mV square pulse of 200 ps past 5 mV thresholds, no pole, no charge: a lone pulse is
# taken at once, and one a bit after an opposite pulse waits until the blanking after that
# pulse's end, 200 ps + blanking, has run out, 500 ps after the opposite pulse started.

FRONT = {"tau_ps": 0.0, "set_mv": 5.0, "reset_mv": 5.0, "offset_mv": 0.0, "charge_mv_ps": 0.0,
         "blank_set_ps": 320.0, "blank_reset_ps": 400.0, "hold_ps": 0.0}
SQUARE = np.where(TIME < 200e-12, 0.01, 0.0)


def test_latch_timing_of_known_blanking():
    set_late, reset_late, duty = budget.latch_timing(SQUARE, TIME, FRONT)
    assert set_late == pytest.approx(100.0, abs=0.5)
    assert reset_late == pytest.approx(20.0, abs=0.5)
    assert duty == pytest.approx(80.0, abs=0.5)


def test_latch_timing_follows_swapped_blanking():
    swapped = dict(FRONT, blank_set_ps=FRONT["blank_reset_ps"], blank_reset_ps=FRONT["blank_set_ps"])
    set_late, reset_late, duty = budget.latch_timing(SQUARE, TIME, swapped)
    assert (set_late, reset_late) == (pytest.approx(20.0, abs=0.5), pytest.approx(100.0, abs=0.5))
    assert duty == pytest.approx(-80.0, abs=0.5)


def test_latch_timing_of_a_pulse_that_is_not_detected_fails():
    with pytest.raises(budget.NoDetection):
        budget.latch_timing(0.3 * SQUARE, TIME, FRONT)
    with pytest.raises(budget.NoDetection):
        budget.latch_timing(SQUARE, TIME, dict(FRONT, blank_reset_ps=800.0))


# MODEL PARAMETERS

def test_model_parameters_of_the_committed_file():
    found = budget.model_parameters()
    assert found["blank_reset_ps"] > 0 and found["tau_ps"] > 0
    assert set(found) >= {"set_mv", "reset_mv", "offset_mv", "charge_mv_ps", "hold_ps", "delay_duty_ps",
                          "outb_rise_ps"}


def test_model_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(OSError):
        budget.model_parameters(tmp_path / "missing.svh")
    text = budget.PARAMETERS.read_text()
    (tmp_path / "short.svh").write_text("\n".join(line for line in text.splitlines() if "AFE_HOLD_PS" not in line))
    with pytest.raises(ValueError, match="AFE_HOLD_PS"):
        budget.model_parameters(tmp_path / "short.svh")
    (tmp_path / "garbled.svh").write_text(text.replace("`define AFE_TAU_PS ", "`define AFE_TAU_PS x"))
    with pytest.raises(ValueError, match="AFE_TAU_PS"):
        budget.model_parameters(tmp_path / "garbled.svh")


# ENERGY

def test_transition_energy_is_2_c_vdd_squared_and_overhead():
    assert budget.transition_energy(1.2, 0.0) == pytest.approx(5.76)
    assert budget.transition_energy(1.2, 1.0) == pytest.approx(6.76)


def test_energy_per_bit_counts_one_and_a_half_transitions_and_two_receivers():
    per_bit = (64 / 127 + 1) * 6.0 + budget.SERIALISER_PJ
    assert budget.transmit_energy(6.0) == pytest.approx(per_bit)
    assert budget.receive_energy(1.2, 1.0) == pytest.approx(1.2 + budget.RECEIVE_REST_PJ)


# INPUTS

def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        budget.budget("nokit_tt")


def test_missing_measured_figure_fails(monkeypatch):
    monkeypatch.setitem(budget.MEASURED, "tt", dict(budget.MEASURED["tt"], loop_ohm=None))
    with pytest.raises(TypeError):
        budget.budget("tt")


def test_script_prints_every_corner(capsys):
    assert budget.main() == 0
    printed = capsys.readouterr().out
    assert "| Step | tt | ss_hot | ff_cold |" in printed
    assert "retiming margin each side (UI)" in printed
