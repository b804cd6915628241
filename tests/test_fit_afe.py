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

def test_latch_blanks_the_other_sign_until_after_the_detection():
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time > 0.5e-9) & (time < 0.7e-9)] = 0.01
    shaped[(time > 0.9e-9) & (time < 1.0e-9)] = -0.01
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, 350e-12, 100e-12, False)
    assert [sign for _, sign in edges] == [1]
    assert edges[0][0] == pytest.approx(0.6e-9, abs=2e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, 250e-12, 100e-12, False)
    assert [sign for _, sign in edges] == [1, -1]
    assert edges[1][0] == pytest.approx(1.05e-9, abs=2e-12)
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, 100e-12, 100e-12, False)
    assert edges[1][0] == pytest.approx(1.0e-9, abs=2e-12)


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
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, 600e-12, 100e-12, start_high, 500.0)
    assert edges == [(pytest.approx(0.65e-9, abs=2e-12), first_sign)]
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, 250e-12, 100e-12, start_high, 500.0)
    assert edges[1] == (pytest.approx(1.1e-9, abs=2e-12), -first_sign)

    # Too little charge in the first stretch, so it blanks nothing
    edges = fit_afe.latch_edges(time, shaped, 5.0, 5.0, 600e-12, 100e-12, not start_high, 2500.0)
    assert edges == [(pytest.approx(1.25e-9, abs=2e-12), -first_sign)]
    assert fit_afe.latch_edges(time, shaped, 5.0, 5.0, 0.0, 0.0, start_high, 3500.0) == []


def test_ramp_lag_makes_the_model_read_the_ramp_threshold():
    assert fit_afe.ramp_lag_mv(500.0) == pytest.approx(math.sqrt(0.1), rel=1e-6)
    assert fit_afe.ramp_lag_mv(0.0) == 0.0
    time = np.arange(0.0, 100e-9, 2e-12)
    ramp = 1e-3 * fit_afe.RAMP_MV_NS * time / 1e-9
    for charge in (200.0, 2000.0):
        lag = fit_afe.ramp_lag_mv(charge)
        edges = fit_afe.latch_edges(time, ramp, 5.0 - lag, 5.0 - lag, 0.0, 0.0, False, charge)
        assert edges[0][0] == pytest.approx(50e-9, abs=0.05e-9)


AFE_BENCH = """`timescale 1ps/1fs
module tb_afe;
  logic tick = 1'b0;
  real now_ps = 0.0, received = 0.0, value;
  logic out;
  integer file, count;
  afe_model #(.SET_MV(5.0), .RESET_MV(5.0), .TAU_PS(0.0), .CHARGE_MV_PS(%(charge)s), .BLANK_PS(%(blank)s),
              .DELAY_PS(100.0), .STEP_PS(2.0)) dut
    (.tick(tick), .now_ps(now_ps), .received(received), .trim(6'd0), .hyst_en(1'b1), .out(out));
  initial begin
    file = $fopen("%(input)s", "r");
    while (!$feof(file)) begin
      count = $fscanf(file, "%%f\\n", value);
      #2.0 now_ps = $realtime;
      received = value;
      tick = ~tick;
    end
    $finish;
  end
  always @(out) if (out !== 1'bx) $display("EDGE %%0.3f %%0d", $realtime, out);
endmodule
"""


@pytest.mark.parametrize("charge, blank, sets", [(500.0, 250.0, 1), (500.0, 600.0, 0), (2500.0, 600.0, 1)])
def test_front_end_model_follows_the_fit_equations(tmp_path, charge, blank, sets):
    time, shaped = opposite_stretches(1)
    time, shaped = time[::2], -shaped[::2]
    (tmp_path / "input.txt").write_text("\n".join(f"{value:.6e}" for value in shaped[1:]) + "\n")
    bench = AFE_BENCH % {"charge": charge, "blank": blank, "input": tmp_path / "input.txt"}
    (tmp_path / "tb_afe.sv").write_text(bench)
    root = Path(fitting.ROOT)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "afe.vvp"), str(root / "model/afe_model.sv"),
                    str(tmp_path / "tb_afe.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "afe.vvp")], check=True, capture_output=True, text=True)
    found = [(float(line.split()[1]) * 1e-12, 1 if line.split()[2] == "1" else -1)
             for line in done.stdout.splitlines() if line.startswith("EDGE")]
    expected = fit_afe.latch_edges(time, shaped, 5.0, 5.0, blank * 1e-12, 100e-12, False, charge)
    assert found[0] == (pytest.approx(0.0), -1)
    assert len(expected) == sets
    assert [sign for _, sign in found[1:]] == [sign for _, sign in expected]
    assert [moment for moment, _ in found[1:]] == pytest.approx([moment for moment, _ in expected], abs=4e-12)


def synthetic_front_end(tau, charge, blank, delay_s):
    pulse_time = np.arange(-0.1e-9, 1.6e-9, 1e-12)
    pulse = 0.05 * np.exp(-((pulse_time - 0.1e-9) / 30e-12) ** 2) - 0.02 * np.exp(-((pulse_time - 0.25e-9) / 60e-12) ** 2)
    replay, _ = fit_afe.replay_plan(pulse_time, pulse)
    time = np.array([point[0] for point in replay])
    vin = np.array([point[1] for point in replay])
    grid, value = fitting.uniform(time, vin, 0.0, time[-1])
    lag = fit_afe.ramp_lag_mv(charge)
    shaped = fit_afe.shaping(grid, value, tau)
    edges = fit_afe.latch_edges(grid, shaped, 5.0 - lag, 5.0 - lag, blank, delay_s, False, charge)
    out = np.zeros_like(grid)
    for moment, sign in edges:
        out[grid >= moment] = VDD if sign > 0 else 0.0
    return grid, value, out


def test_front_end_fit_recovers_a_known_charge():
    # A pole far faster than the pulse, so that the charge alone sets which pulses are seen
    grid, value, out = synthetic_front_end(0.0, 800.0, 300e-12, 200e-12)
    thresholds = {"offset_mv": 0.0, "set_mv": 5.0, "reset_mv": 5.0}
    found = fit_afe.fit_front_end(grid, value, out, VDD, thresholds)
    assert found["mismatch"] < 0.5
    assert found["charge_mv_ps"] == pytest.approx(800.0, rel=0.35)
    assert found["set_mv"] == pytest.approx(5.0 - fit_afe.ramp_lag_mv(found["charge_mv_ps"]))
    assert found["ramp_set_mv"] == 5.0
    assert found["delay_ps"] == pytest.approx(200.0, abs=20.0)


def test_front_end_fit_recovers_known_shaping_and_delay():
    pulse_time = np.arange(-0.1e-9, 1.6e-9, 1e-12)
    pulse = 0.05 * np.exp(-((pulse_time - 0.1e-9) / 30e-12) ** 2) - 0.02 * np.exp(-((pulse_time - 0.25e-9) / 60e-12) ** 2)
    replay, _ = fit_afe.replay_plan(pulse_time, pulse)
    time = np.array([point[0] for point in replay])
    vin = np.array([point[1] for point in replay])
    grid, value = fitting.uniform(time, vin, 0.0, time[-1])
    thresholds = {"offset_mv": 0.0, "set_mv": 5.0, "reset_mv": 5.0}
    shaped = fit_afe.shaping(grid, value, 60e-12)
    edges = fit_afe.latch_edges(grid, shaped, 5.0, 5.0, 300e-12, 200e-12, False)
    out = np.zeros_like(grid)
    for moment, sign in edges:
        out[grid >= moment] = VDD if sign > 0 else 0.0
    found = fit_afe.fit_front_end(grid, value, out, VDD, thresholds)
    assert found["tau_ps"] == pytest.approx(60.0, abs=15.0)
    assert found["delay_ps"] == pytest.approx(200.0, abs=10.0)
    assert found["mismatch"] < 0.5
    with pytest.raises(fitting.CharacterisationError):
        fit_afe.fit_front_end(grid, value, VDD - out, VDD, thresholds)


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
    cost, delay_s = fit_afe.edge_mismatch([(0.8e-9, 1), (1.8e-9, -1)], measured)
    assert cost < 0.01 and delay_s == pytest.approx(0.2e-9)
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
