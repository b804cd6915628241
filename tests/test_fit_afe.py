import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit_afe, fitting

VDD = 1.2


# THRESHOLDS AND TRIM

def write_sweep(path, start, stop, trip, rising_output=True):
    sweep = np.linspace(start, stop, 1201)
    high = sweep > trip if rising_output else sweep < trip
    lines = [" v-sweep  v(out)"] + [f" {x:.8e} {VDD * level:.8e}" for x, level in zip(sweep, high)]
    Path(path).write_text("\n".join(lines) + "\n")


def threshold_folder(tmp_path, trip=0.4e-3, step=2.5e-3, set_mv=5.0, reset_mv=6.0):
    probe = fit_afe.TRIM_PROBE
    write_sweep(tmp_path / "trip0.txt", -0.06, 0.06, trip)
    write_sweep(tmp_path / "trip1.txt", -0.06, 0.06, trip - probe * step)
    write_sweep(tmp_path / "trip2.txt", -0.06, 0.06, trip + probe * step)
    offset = -trip
    write_sweep(tmp_path / "rising.txt", -0.06, 0.06, (set_mv * 1e-3) - offset)
    write_sweep(tmp_path / "falling.txt", 0.06, -0.06, -(reset_mv * 1e-3) - offset)
    return tmp_path


def test_thresholds_of_known_sweeps(tmp_path):
    found = fit_afe.fit_thresholds(threshold_folder(tmp_path), VDD)
    assert found["offset_mv"] == pytest.approx(-0.4, abs=0.11)
    assert found["trim_step_sign0_mv"] == pytest.approx(2.5, abs=0.05)
    assert found["trim_step_sign1_mv"] == pytest.approx(-2.5, abs=0.05)
    assert found["set_mv"] == pytest.approx(5.0, abs=0.11)
    assert found["reset_mv"] == pytest.approx(6.0, abs=0.11)


def test_thresholds_follow_a_step_twice_as_large(tmp_path):
    found = fit_afe.fit_thresholds(threshold_folder(tmp_path, step=5e-3), VDD)
    assert found["trim_step_sign0_mv"] == pytest.approx(5.0, abs=0.05)


def test_thresholds_catch_a_swapped_trim_sign(tmp_path):
    found = fit_afe.fit_thresholds(threshold_folder(tmp_path, step=-2.5e-3), VDD)
    assert found["trim_step_sign0_mv"] < 0 < found["trim_step_sign1_mv"]


def test_thresholds_reject_an_inverted_output(tmp_path):
    threshold_folder(tmp_path)
    write_sweep(tmp_path / "trip0.txt", -0.06, 0.06, 0.0, rising_output=False)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_thresholds(tmp_path, VDD)


def test_thresholds_reject_a_missing_or_garbled_sweep(tmp_path):
    threshold_folder(tmp_path)
    (tmp_path / "rising.txt").unlink()
    with pytest.raises(OSError):
        fit_afe.fit_thresholds(tmp_path, VDD)
    threshold_folder(tmp_path)
    (tmp_path / "falling.txt").write_text(" v-sweep  v(out)\n 0.01 1.2\n nan garbage\n")
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_thresholds(tmp_path, VDD)


def test_thresholds_reject_a_latch_without_hysteresis(tmp_path):
    threshold_folder(tmp_path)
    write_sweep(tmp_path / "falling.txt", 0.06, -0.06, 8e-3)
    write_sweep(tmp_path / "rising.txt", -0.06, 0.06, 8e-3)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_thresholds(tmp_path, VDD)


def test_sweep_that_never_trips_fails(tmp_path):
    threshold_folder(tmp_path)
    write_sweep(tmp_path / "trip1.txt", -0.06, 0.06, 0.1)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_thresholds(tmp_path, VDD)


def write_ramp(path, set_v, reset_v):
    """A ramp file as the threshold deck writes it, from an output that rises where the
    rising input passes set_v and falls where the falling input passes reset_v."""
    points = fit_afe.ramp_points()
    time = np.linspace(0.0, points[-1][0], 24001)
    vin = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    rising = time <= points[2][0]
    out = VDD * np.where(rising, vin > set_v, vin > reset_v) * (time >= points[1][0])
    lines = [" time vin v(out)"] + [f" {a:.8e} {b:.8e} {c:.8e}" for a, b, c in zip(time, vin, out)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_ramp_gives_the_latch_thresholds(tmp_path):
    threshold_folder(tmp_path)
    write_ramp(tmp_path / "ramp.txt", 5.4e-3, -5.6e-3)
    fit_afe.ramp_sweeps(tmp_path)
    found = fit_afe.fit_thresholds(tmp_path, VDD)
    assert found["set_trip_mv"] == pytest.approx(5.4, abs=0.05)
    assert found["reset_trip_mv"] == pytest.approx(-5.6, abs=0.05)
    assert found["set_mv"] == pytest.approx(5.0, abs=0.15)
    assert found["reset_mv"] == pytest.approx(6.0, abs=0.15)


def test_ramp_of_a_latch_with_swapped_thresholds_fails(tmp_path):
    threshold_folder(tmp_path)
    write_ramp(tmp_path / "ramp.txt", -4.1e-3, 4.4e-3)
    fit_afe.ramp_sweeps(tmp_path)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_thresholds(tmp_path, VDD)


def test_ramp_repeated_points_keep_the_sweep_in_order(tmp_path):
    threshold_folder(tmp_path)
    write_ramp(tmp_path / "ramp.txt", 5.4e-3, -5.6e-3)
    lines = (tmp_path / "ramp.txt").read_text().splitlines()
    (tmp_path / "ramp.txt").write_text("\n".join(lines[:5000] + lines[4999:]) + "\n")
    fit_afe.ramp_sweeps(tmp_path)
    assert fit_afe.fit_thresholds(tmp_path, VDD)["set_trip_mv"] == pytest.approx(5.4, abs=0.05)


@pytest.mark.parametrize("text", [
    "",
    " time vin\n 0 0\n 1 1\n",
    " time vin v(out)\n 0 0 0\n 1e-9 garbage 0\n",
    " time vin v(out)\n" + "".join(f" {k * 1e-9:.3e} 0 0\n" for k in range(100)),
])
def test_ramp_missing_garbled_or_short_fails(tmp_path, text):
    (tmp_path / "ramp.txt").write_text(text)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.ramp_sweeps(tmp_path)


# FRONT END PULSE RESPONSE

def latch(blank_set=0.0, blank_reset=0.0, hold=0.0, delay_rise=0.0, delay_fall=0.0):
    return fit_afe.Latch(blank_set, blank_reset, hold, delay_rise, delay_fall)


def test_latch_blanks_the_other_sign_until_after_the_detection():
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time > 0.5e-9) & (time < 0.7e-9)] = 0.01
    shaped[(time > 0.9e-9) & (time < 1.0e-9)] = -0.01
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(350e-12, 0.0, 0.0, 100e-12, 100e-12), False)
    assert [sign for _, sign in edges] == [1]
    assert edges[0][0] == pytest.approx(0.6e-9, abs=2e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(250e-12, 0.0, 0.0, 100e-12, 100e-12), False)
    assert [sign for _, sign in edges] == [1, -1]
    assert edges[1][0] == pytest.approx(1.05e-9, abs=2e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(100e-12, 0.0, 0.0, 100e-12, 100e-12), False)
    assert edges[1][0] == pytest.approx(1.0e-9, abs=2e-12)


@pytest.mark.parametrize("first_sign", [1, -1])
def test_each_sign_blanks_with_its_own_time(first_sign):
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time > 0.5e-9) & (time < 0.7e-9)] = 0.01 * first_sign
    shaped[(time > 0.9e-9) & (time < 1.0e-9)] = -0.01 * first_sign
    own, other = 350e-12, 100e-12
    blanks = (own, other) if first_sign > 0 else (other, own)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(*blanks), first_sign < 0)
    assert [sign for _, sign in edges] == [first_sign]
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(*reversed(blanks)), first_sign < 0)
    assert edges[1] == (pytest.approx(0.9e-9, abs=2e-12), -first_sign)


def test_hold_accepts_a_blocked_detection_after_it_ends():
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time > 0.5e-9) & (time < 0.7e-9)] = 0.01
    shaped[(time > 0.9e-9) & (time < 1.0e-9)] = -0.01
    blocked = latch(350e-12, 0.0, 40e-12)
    assert [sign for _, sign in fit_afe.latch_edges(time, shaped, 5.0, 5.0, blocked, False)] == [1]
    held = latch(350e-12, 0.0, 60e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, held, False)
    assert edges[1] == (pytest.approx(1.05e-9, abs=2e-12), -1)

    # A stretch of the other sign drops a held detection
    shaped[(time > 1.02e-9) & (time < 1.1e-9)] = 0.01
    assert [sign for _, sign in fit_afe.latch_edges(time, shaped, 5.0, 5.0, held, False)] == [1]


def test_rising_and_falling_edges_take_their_own_delay():
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time > 0.5e-9) & (time < 0.7e-9)] = 0.01
    shaped[(time > 1.5e-9) & (time < 1.7e-9)] = -0.01
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(delay_rise=300e-12, delay_fall=200e-12), False)
    assert edges == [(pytest.approx(0.8e-9, abs=2e-12), 1), (pytest.approx(1.7e-9, abs=2e-12), -1)]
    edges = fit_afe.latch_edges(time, -shaped, 5.0, 5.0, latch(delay_rise=300e-12, delay_fall=200e-12), True)
    assert edges == [(pytest.approx(0.7e-9, abs=2e-12), -1), (pytest.approx(1.8e-9, abs=2e-12), 1)]


def test_overdrive_charge_of_a_known_stretch():
    time = np.arange(0.0, 1e-9, 1e-12)
    shaped = np.where((time >= 100e-12) & (time < 300e-12), 0.015, 0.0)
    charge = fit_afe.overdrive_charge(time, shaped, 5e-3, 1)
    assert charge[-1] == pytest.approx(2000e-15, rel=0.01)
    assert fit_afe.overdrive_charge(time, -shaped, 5e-3, -1)[-1] == pytest.approx(2000e-15, rel=0.01)
    assert fit_afe.overdrive_charge(time, shaped, 5e-3, -1)[-1] == 0.0


def test_charge_moment_of_a_known_stretch():
    time = np.arange(0.0, 1e-9, 1e-12)
    shaped = np.where((time >= 100e-12) & (time < 300e-12), 0.015, 0.0)
    charge = fit_afe.overdrive_charge(time, shaped, 5e-3, 1)
    assert fit_afe.charge_moment(time, charge, 100e-12, 300e-12, 1000e-15) == pytest.approx(200e-12, abs=2e-12)
    assert fit_afe.charge_moment(time, charge, 200e-12, 300e-12, 500e-15) == pytest.approx(250e-12, abs=2e-12)
    assert fit_afe.charge_moment(time, charge, 100e-12, 300e-12, 0.0) == 100e-12
    assert fit_afe.charge_moment(time, charge, 100e-12, 300e-12, 3000e-15) is None


def opposite_stretches(first_sign):
    """10 mV past 5 mV thresholds: 200 ps of one sign from 0.5 ns, 300 ps of the other from 0.9 ns."""
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time >= 0.5e-9) & (time < 0.7e-9)] = 0.015 * first_sign
    shaped[(time >= 0.9e-9) & (time < 1.2e-9)] = -0.015 * first_sign
    return time, shaped


@pytest.mark.parametrize("first_sign", [1, -1])
def test_latch_needs_its_charge_and_only_an_accepted_detection_blanks(first_sign):
    time, shaped = opposite_stretches(first_sign)
    start_high = first_sign < 0
    delayed = latch(600e-12, 600e-12, 0.0, 100e-12, 100e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, delayed, start_high, 500.0)
    assert edges == [(pytest.approx(0.65e-9, abs=2e-12), first_sign)]

    # The charge runs from the crossing, so a stretch charged while blocked is accepted
    # the moment its blanking runs out
    delayed = latch(300e-12, 300e-12, 0.0, 100e-12, 100e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, delayed, start_high, 500.0)
    assert edges[1] == (pytest.approx(1.1e-9, abs=2e-12), -first_sign)
    delayed = latch(200e-12, 200e-12, 0.0, 100e-12, 100e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, delayed, start_high, 500.0)
    assert edges[1] == (pytest.approx(1.05e-9, abs=2e-12), -first_sign)

    # Too little charge in the first stretch, so it blanks nothing
    delayed = latch(600e-12, 600e-12, 0.0, 100e-12, 100e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, delayed, not start_high, 2500.0)
    assert edges == [(pytest.approx(1.25e-9, abs=2e-12), -first_sign)]
    assert fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(), start_high, 3500.0) == []


def test_ramp_lag_makes_the_model_read_the_ramp_threshold():
    assert fit_afe.ramp_lag_mv(500.0) == pytest.approx(math.sqrt(0.1), rel=1e-6)
    assert fit_afe.ramp_lag_mv(0.0) == 0.0
    time = np.arange(0.0, 100e-9, 2e-12)
    ramp = 1e-3 * fit_afe.RAMP_MV_NS * time / 1e-9
    for charge in (200.0, 2000.0):
        lag = fit_afe.ramp_lag_mv(charge)
        edges = fit_afe.latch_edges(time, ramp, 5.0 - lag, 5.0 - lag, latch(), False, charge)
        assert edges[0][0] == pytest.approx(50e-9, abs=0.05e-9)


AFE_BENCH = """`timescale 1ps/1fs
module tb_afe;
  logic tick = 1'b0;
  real now_ps = 0.0, received = 0.0, value;
  logic out;
  integer file, count;
  afe_model #(.SET_MV(5.0), .RESET_MV(5.0), .TAU_PS(%(tau)s), .CHARGE_MV_PS(%(charge)s),
              .BLANK_SET_PS(%(blank_set)s), .BLANK_RESET_PS(%(blank_reset)s), .HOLD_PS(%(hold)s),
              .DELAY_RISE_PS(130.0), .DELAY_FALL_PS(100.0), .STEP_PS(2.0)) dut
    (.tick(tick), .now_ps(now_ps), .received(received), .trim(6'd0), .hyst_en(1'b1), .out(out));
  initial begin
    file = $fopen("%(input)s", "r");
    while (!$feof(file)) begin
      count = $fscanf(file, "%%f\\n", value);
      #2.0 now_ps = $realtime;
      received = value;
      tick = ~tick;
    end
    $display("SLOPE %%0.6f", dut.least_slope_mv_ps);
    $display("OVERDRIVE %%0.6f", dut.least_overdrive_mv);
    $finish;
  end
  always @(out) if (out !== 1'bx) $display("EDGE %%0.3f %%0d", $realtime, out);
endmodule
"""


def run_afe_bench(tmp_path, received, charge, blank_set, blank_reset, hold, tau=0.0):
    """Output edges (time, direction) of afe_model on received, one value each 2 ps, and its
    slowest slope and smallest overdrive."""
    (tmp_path / "input.txt").write_text("\n".join(f"{value:.6e}" for value in received) + "\n")
    bench = AFE_BENCH % {"charge": charge, "blank_set": blank_set, "blank_reset": blank_reset, "hold": hold,
                         "tau": tau, "input": tmp_path / "input.txt"}
    (tmp_path / "tb_afe.sv").write_text(bench)
    root = Path(fitting.ROOT)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "afe.vvp"), str(root / "model/afe_model.sv"),
                    str(tmp_path / "tb_afe.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "afe.vvp")], check=True, capture_output=True, text=True)
    lines = [line.split() for line in done.stdout.splitlines()]
    edges = [(float(fields[1]) * 1e-12, 1 if fields[2] == "1" else -1) for fields in lines if fields[0] == "EDGE"]
    figures = {fields[0]: float(fields[1]) for fields in lines if fields[0] in ("SLOPE", "OVERDRIVE")}
    return edges, figures


@pytest.mark.parametrize("charge, blank_set, blank_reset, hold, sets", [
    (500.0, 250.0, 250.0, 0.0, 1), (500.0, 600.0, 600.0, 0.0, 0), (2500.0, 600.0, 600.0, 0.0, 1),
    (500.0, 600.0, 250.0, 0.0, 1), (500.0, 100.0, 550.0, 0.0, 0), (500.0, 100.0, 550.0, 100.0, 1),
    (500.0, 100.0, 380.0, 0.0, 1)])
def test_front_end_model_follows_the_fit_equations(tmp_path, charge, blank_set, blank_reset, hold, sets):
    time, shaped = opposite_stretches(1)
    time, shaped = time[::2], -shaped[::2]
    found, _ = run_afe_bench(tmp_path, shaped[1:], charge, blank_set, blank_reset, hold)
    expected = fit_afe.latch_edges(time, shaped, 5.0, 5.0, latch(blank_set * 1e-12, blank_reset * 1e-12,
                                                                 hold * 1e-12, 130e-12, 100e-12), False, charge)
    assert found[0] == (pytest.approx(0.0), -1)
    assert len(expected) == sets
    assert [sign for _, sign in found[1:]] == [sign for _, sign in expected]
    assert [moment for moment, _ in found[1:]] == pytest.approx([moment for moment, _ in expected], abs=4e-12)


def test_front_end_model_follows_the_fit_equations_on_the_replay(tmp_path):
    # The replay plan's pulses with a trailing lobe, through a slow pole, with blanking that
    # delays the train's sets and a hold that accepts some of them after their stretch
    replay, _ = fit_afe.replay_plan(SYNTHETIC_PULSE_TIME, SYNTHETIC_PULSE)
    time = np.array([point[0] for point in replay])
    grid, value = fitting.uniform(time, np.array([point[1] for point in replay]), 0.0, time[-1])
    found, _ = run_afe_bench(tmp_path, value[1:], 150.0, 300.0, 450.0, 50.0, tau=200.0)
    shaped = fit_afe.shaping(grid, value, 200e-12)
    expected = fit_afe.latch_edges(grid, shaped, 5.0, 5.0, latch(300e-12, 450e-12, 50e-12, 130e-12, 100e-12),
                                   False, 150.0)
    assert len(expected) > 20
    assert [sign for _, sign in found[1:]] == [sign for _, sign in expected]
    assert [moment for moment, _ in found[1:]] == pytest.approx([moment for moment, _ in expected], abs=4e-12)


def ramped_pulses(gap_ps):
    """A reset stretch that falls back through its threshold at 0.1 mV/ps, then a set
    stretch that rises through its own at 0.3 mV/ps gap_ps later, 2 ps a sample."""
    time = np.arange(0.0, 3000.0, 2.0)
    reset = np.interp(time, [400.0, 450.0, 600.0, 750.0], [0.0, -20.0, -20.0, 0.0])
    start = 750.0 + gap_ps
    setting = np.interp(time, [start, start + 50.0, start + 200.0, start + 250.0], [0.0, 15.0, 15.0, 0.0])
    return 1e-3 * (reset + setting)


def test_slope_of_a_detection_is_its_own_crossing_or_the_blanking_it_waited_for(tmp_path):
    # Reset crossings at 0.4 mV/ps, the set's at 0.3 mV/ps, the reset's end at 0.133 mV/ps
    _, figures = run_afe_bench(tmp_path, ramped_pulses(500.0), 0.0, 100.0, 100.0, 0.0)
    assert figures["SLOPE"] == pytest.approx(0.3, rel=0.02)
    assert figures["OVERDRIVE"] == pytest.approx(10.0, rel=0.01)
    edges, figures = run_afe_bench(tmp_path, ramped_pulses(100.0), 0.0, 100.0, 200.0, 0.0)
    assert [sign for _, sign in edges[1:]] == [1]
    assert figures["SLOPE"] == pytest.approx(20.0 / 150.0, rel=0.02)


SYNTHETIC_PULSE_TIME = np.arange(-0.1e-9, 1.6e-9, 1e-12)
SYNTHETIC_PULSE = (0.05 * np.exp(-((SYNTHETIC_PULSE_TIME - 0.1e-9) / 30e-12) ** 2)
                   - 0.02 * np.exp(-((SYNTHETIC_PULSE_TIME - 0.25e-9) / 60e-12) ** 2))


def synthetic_front_end(tau, charge, known):
    """The replay's input and the output of a model front end with 5 mV ramp thresholds."""
    replay, events = fit_afe.replay_plan(SYNTHETIC_PULSE_TIME, SYNTHETIC_PULSE)
    time = np.array([point[0] for point in replay])
    vin = np.array([point[1] for point in replay])
    grid, value = fitting.uniform(time, vin, 0.0, time[-1])
    lag = fit_afe.ramp_lag_mv(charge)
    shaped = fit_afe.shaping(grid, value, tau)
    edges = fit_afe.latch_edges(grid, shaped, 5.0 - lag, 5.0 - lag, known, False, charge)
    out = np.zeros_like(grid)
    for moment, sign in edges:
        out[grid >= moment] = VDD if sign > 0 else 0.0
    return grid, value, out, events, edges


THRESHOLDS = {"offset_mv": 0.0, "set_mv": 5.0, "reset_mv": 5.0}


def test_front_end_fit_recovers_a_known_charge():
    # A pole far faster than the pulse, so that the charge alone sets which pulses are seen
    grid, value, out, events, _ = synthetic_front_end(0.0, 800.0, latch(300e-12, 300e-12, 0.0, 200e-12, 200e-12))
    found = fit_afe.fit_front_end(grid, value, out, VDD, THRESHOLDS, events)
    assert found["mismatch"] < 0.5
    assert found["charge_mv_ps"] == pytest.approx(800.0, rel=0.35)
    assert found["set_mv"] == pytest.approx(5.0 - fit_afe.ramp_lag_mv(found["charge_mv_ps"]))
    assert found["ramp_set_mv"] == 5.0
    assert found["delay_rise_ps"] == pytest.approx(200.0, abs=20.0)
    assert found["delay_fall_ps"] == pytest.approx(200.0, abs=20.0)


@pytest.mark.parametrize("blanks", [(300e-12, 420e-12), (420e-12, 300e-12)])
def test_front_end_fit_recovers_known_shaping_blanking_and_delays(blanks):
    known = latch(*blanks, 50e-12, 230e-12, 200e-12)
    grid, value, out, events, edges = synthetic_front_end(60e-12, 0.0, known)
    found = fit_afe.fit_front_end(grid, value, out, VDD, THRESHOLDS, events)
    assert found["mismatch"] < 0.5
    assert found["tau_ps"] == pytest.approx(60.0, abs=15.0)
    assert found["delay_rise_ps"] == pytest.approx(230.0, abs=10.0)
    assert found["delay_fall_ps"] == pytest.approx(200.0, abs=10.0)
    assert (found["blank_set_ps"] - found["blank_reset_ps"]) * (blanks[0] - blanks[1]) > 0

    # The train's rising edges come later than the falling ones where sets are blanked longer
    duty = fit_afe.duty_error_ps(edges, *fit_afe.train_span(events))
    assert (duty > 40.0) == (blanks[1] > blanks[0])
    assert found["duty_ps"] == pytest.approx(duty, abs=2.0)
    assert found["model_duty_ps"] == pytest.approx(duty, abs=10.0)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_front_end(grid, value, VDD - out, VDD, THRESHOLDS, events)


def test_duty_error_of_a_known_train():
    events = [(1e-9 + index * fit_afe.UI, 1.0 if index % 2 else -1.0) for index in range(fit_afe.TRAIN_PULSES)]
    start, stop = fit_afe.train_span([(0.0, -1.0)] + events + [(stop_time, 1.0) for stop_time in (20e-9,)])
    assert (start, stop) == (pytest.approx(1e-9), pytest.approx(1e-9 + fit_afe.TRAIN_PULSES * fit_afe.UI))
    edges = [(start + 0.6e-9 + index * fit_afe.UI + (30e-12 if index % 2 else 0.0), 1 if index % 2 else -1)
             for index in range(fit_afe.TRAIN_PULSES)]
    assert fit_afe.duty_error_ps(edges, start, stop) == pytest.approx(30.0)
    swapped = [(time, -sign) for time, sign in edges]
    assert fit_afe.duty_error_ps(swapped, start, stop) == pytest.approx(-30.0)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.duty_error_ps(edges[:4], start, stop)
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.train_span(events[:5])


def unit_pulse_replay(gain):
    """Replay and pulse bench waveforms whose unit positive pulse lobes differ by gain."""
    pulse_time = np.arange(-0.1e-9, 1.6e-9, 1e-12)
    lobe = 0.05 * np.exp(-((pulse_time - 0.1e-9) / 30e-12) ** 2)
    replay, events = fit_afe.replay_plan(pulse_time, lobe)
    time = np.array([point[0] for point in replay])
    vin = gain * np.array([point[1] for point in replay])
    bench_time = np.arange(0.0, 3e-9, 1e-12)
    bench_vin = 0.05 * np.exp(-((bench_time - 1.1e-9) / 30e-12) ** 2)
    return time, vin, events, bench_time, bench_vin, 1.0e-9


def test_replay_lobe_ratio_of_a_faithful_replay():
    assert fit_afe.replay_lobe_ratio(*unit_pulse_replay(1.0)) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("gain", [0.5, 1.09, 2.0, -1.0])
def test_replay_lobe_ratio_rejects_a_replay_off_its_pulse(gain):
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.replay_lobe_ratio(*unit_pulse_replay(gain))


def test_replay_lobe_ratio_rejects_a_plan_without_a_unit_pulse():
    time, vin, events, bench_time, bench_vin, first = unit_pulse_replay(1.0)
    events = [(start, amplitude) for start, amplitude in events if amplitude != 1.0]
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.replay_lobe_ratio(time, vin, events, bench_time, bench_vin, first)


def test_replay_coil_keeps_the_receive_coil_and_the_facing_coupling():
    text = fit_afe.replay_coil()
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names[0] == "Ltd" and text.splitlines()[1].split()[1:3] == ["tp", "tn"]
    assert sorted(name for name in names if name.startswith("K")) == ["Ktd_rd"]
    assert {"Lrd", "Rrddc", "Rrdskin", "Lrdskin", "Crdp", "Crdn", "Crdw"} <= set(names)
    assert not any(name.startswith(("Rtd", "Ctd", "Ltdskin")) for name in names)


def test_replay_coil_rejects_a_pair_without_its_coupling(tmp_path):
    text = (fitting.COILS).read_text()
    (tmp_path / "coils.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("Ktd_rd")))
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.replay_coil(tmp_path / "coils.spice")


def test_replay_deck_has_no_voltage_source_at_the_front_end_input():
    deck = fit_afe.replay_deck("* header", "* cells", [(0.0, 0.0), (1e-9, 0.01)])
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "VvEeBb":
            assert not {"inp", "inn"} & set(fields[1:3]), line
    assert any(line.startswith("Xcoil tp tn inp inn") for line in deck.splitlines())


def test_edge_mismatch_counts_a_missing_edge():
    measured = [(1e-9, 1), (2e-9, -1)]
    cost, delays = fit_afe.edge_mismatch([(0.8e-9, 1), (1.8e-9, -1)], measured)
    assert cost < 0.01 and delays == (pytest.approx(0.2e-9), pytest.approx(0.2e-9))
    cost, delays = fit_afe.edge_mismatch([(0.7e-9, 1), (1.8e-9, -1)], measured)
    assert cost < 0.01 and delays == (pytest.approx(0.3e-9), pytest.approx(0.2e-9))
    cost, delays = fit_afe.edge_mismatch([(0.8e-9, 1), (1.7e-9, -1)], measured)
    assert cost < 0.01 and delays == (pytest.approx(0.2e-9), pytest.approx(0.3e-9))
    cost, _ = fit_afe.edge_mismatch([(0.8e-9, 1)], measured)
    assert cost >= 1
    cost, _ = fit_afe.edge_mismatch([(0.8e-9, -1), (1.8e-9, 1)], measured)
    assert cost >= 2


# NOISE

def test_noise_of_a_white_spectrum(tmp_path):
    frequency = np.logspace(6, np.log10(4e10), 400)
    density = np.full_like(frequency, 10e-9)
    lines = [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    tau = 100e-12
    expected = 1e3 * 10e-9 * math.sqrt(math.atan(2 * math.pi * 4e10 * tau) / (2 * math.pi * tau))
    assert fit_afe.noise_rms_mv(tmp_path, tau) == pytest.approx(expected, rel=0.02)
