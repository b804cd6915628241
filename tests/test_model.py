import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
from akesil import model  # noqa: E402

VDD = 1.2
TRANSITIONS = [(1.0e-9, 1), (3.0e-9, -1), (5.0e-9, 1), (6.0e-9, -1), (6.5e-9, 1)]


# DRIVER AND CHANNEL

def driver_waveform(peak=0.02, damping=1.1, natural=12.5e9, edge=60e-12, delay_s=150e-12):
    time = np.arange(0.0, 9e-9, 1e-12)
    return time, characterise.coil_current(time, TRANSITIONS, peak, damping, natural, edge, delay_s)


def test_driver_fit_recovers_a_known_pulse():
    time, current = driver_waveform()
    found = characterise.fit_driver(time, current, TRANSITIONS)
    assert found["peak_ma"] == pytest.approx(20.0, rel=0.02)
    assert found["damping"] == pytest.approx(1.1, rel=0.05)
    assert found["delay_ps"] == pytest.approx(150.0, abs=10.0)


def test_driver_fit_follows_a_current_twice_as_large():
    time, current = driver_waveform()
    found = characterise.fit_driver(time, 2 * current, TRANSITIONS)
    assert found["peak_ma"] == pytest.approx(40.0, rel=0.02)


def test_driver_fit_sees_a_swapped_sign():
    time, current = driver_waveform()
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_driver(time, -current, TRANSITIONS)


def test_driver_fit_rejects_no_current():
    time, _ = driver_waveform()
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_driver(time, np.zeros_like(time), TRANSITIONS)


def test_lobe_peaks_of_a_known_pulse():
    time = np.arange(0.0, 8e-9, 1e-12)
    value = np.zeros_like(time)
    for moment, sign in TRANSITIONS[:3]:
        value += sign * 0.05 * np.exp(-((time - moment - 100e-12) / 30e-12) ** 2)
        value -= sign * 0.02 * np.exp(-((time - moment - 250e-12) / 40e-12) ** 2)
    peak, trail = characterise.lobe_peaks(time, value, TRANSITIONS[:3])
    assert peak == pytest.approx(0.05, rel=0.01)
    assert trail == pytest.approx(0.4, rel=0.02)
    with pytest.raises(characterise.CharacterisationError):
        characterise.lobe_peaks(time, -value, TRANSITIONS[:3])


def test_channel_fit_recovers_a_known_mutual_inductance():
    time, current = driver_waveform()
    received = characterise.received_voltage(time, current, 150e-12, 50e9, 0.4)
    driver = characterise.fit_driver(time, current, TRANSITIONS)
    found = characterise.fit_channel(time, received, TRANSITIONS, driver)
    assert found["model_peak_mv"] == pytest.approx(found["measured_peak_mv"], rel=0.03)
    assert found["mutual_ph"] == pytest.approx(150.0, rel=0.1)
    doubled = characterise.fit_channel(time, 2 * received, TRANSITIONS, driver)
    assert doubled["mutual_ph"] == pytest.approx(300.0, rel=0.1)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_channel(time, -received, TRANSITIONS, driver)


# THRESHOLDS AND TRIM

def write_sweep(path, start, stop, trip, rising_output=True):
    sweep = np.linspace(start, stop, 1201)
    high = sweep > trip if rising_output else sweep < trip
    lines = [" v-sweep  v(out)"] + [f" {x:.8e} {VDD * level:.8e}" for x, level in zip(sweep, high)]
    Path(path).write_text("\n".join(lines) + "\n")


def threshold_folder(tmp_path, trip=0.4e-3, step=2.5e-3, set_mv=5.0, reset_mv=6.0):
    probe = characterise.TRIM_PROBE
    write_sweep(tmp_path / "trip0.txt", -0.06, 0.06, trip)
    write_sweep(tmp_path / "trip1.txt", -0.06, 0.06, trip - probe * step)
    write_sweep(tmp_path / "trip2.txt", -0.06, 0.06, trip + probe * step)
    offset = -trip
    write_sweep(tmp_path / "rising.txt", -0.06, 0.06, (set_mv * 1e-3) - offset)
    write_sweep(tmp_path / "falling.txt", 0.06, -0.06, -(reset_mv * 1e-3) - offset)
    return tmp_path


def test_thresholds_of_known_sweeps(tmp_path):
    found = characterise.fit_thresholds(threshold_folder(tmp_path), VDD)
    assert found["offset_mv"] == pytest.approx(-0.4, abs=0.11)
    assert found["trim_step_sign0_mv"] == pytest.approx(2.5, abs=0.05)
    assert found["trim_step_sign1_mv"] == pytest.approx(-2.5, abs=0.05)
    assert found["set_mv"] == pytest.approx(5.0, abs=0.11)
    assert found["reset_mv"] == pytest.approx(6.0, abs=0.11)


def test_thresholds_follow_a_step_twice_as_large(tmp_path):
    found = characterise.fit_thresholds(threshold_folder(tmp_path, step=5e-3), VDD)
    assert found["trim_step_sign0_mv"] == pytest.approx(5.0, abs=0.05)


def test_thresholds_catch_a_swapped_trim_sign(tmp_path):
    found = characterise.fit_thresholds(threshold_folder(tmp_path, step=-2.5e-3), VDD)
    assert found["trim_step_sign0_mv"] < 0 < found["trim_step_sign1_mv"]


def test_thresholds_reject_an_inverted_output(tmp_path):
    threshold_folder(tmp_path)
    write_sweep(tmp_path / "trip0.txt", -0.06, 0.06, 0.0, rising_output=False)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_thresholds(tmp_path, VDD)


def test_thresholds_reject_a_missing_or_garbled_sweep(tmp_path):
    threshold_folder(tmp_path)
    (tmp_path / "rising.txt").unlink()
    with pytest.raises(OSError):
        characterise.fit_thresholds(tmp_path, VDD)
    threshold_folder(tmp_path)
    (tmp_path / "falling.txt").write_text(" v-sweep  v(out)\n 0.01 1.2\n nan garbage\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_thresholds(tmp_path, VDD)


def test_thresholds_reject_a_latch_without_hysteresis(tmp_path):
    threshold_folder(tmp_path)
    write_sweep(tmp_path / "falling.txt", 0.06, -0.06, 8e-3)
    write_sweep(tmp_path / "rising.txt", -0.06, 0.06, 8e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_thresholds(tmp_path, VDD)


def test_sweep_that_never_trips_fails(tmp_path):
    threshold_folder(tmp_path)
    write_sweep(tmp_path / "trip1.txt", -0.06, 0.06, 0.1)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_thresholds(tmp_path, VDD)


def write_ramp(path, set_v, reset_v):
    """A ramp file as the threshold deck writes it, from an output that rises where the
    rising input passes set_v and falls where the falling input passes reset_v."""
    points = characterise.ramp_points()
    time = np.linspace(0.0, points[-1][0], 24001)
    vin = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    rising = time <= points[2][0]
    out = VDD * np.where(rising, vin > set_v, vin > reset_v) * (time >= points[1][0])
    lines = [" time vin v(out)"] + [f" {a:.8e} {b:.8e} {c:.8e}" for a, b, c in zip(time, vin, out)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_ramp_gives_the_latch_thresholds(tmp_path):
    threshold_folder(tmp_path)
    write_ramp(tmp_path / "ramp.txt", 5.4e-3, -5.6e-3)
    characterise.ramp_sweeps(tmp_path)
    found = characterise.fit_thresholds(tmp_path, VDD)
    assert found["set_trip_mv"] == pytest.approx(5.4, abs=0.05)
    assert found["reset_trip_mv"] == pytest.approx(-5.6, abs=0.05)
    assert found["set_mv"] == pytest.approx(5.0, abs=0.15)
    assert found["reset_mv"] == pytest.approx(6.0, abs=0.15)


def test_ramp_of_a_latch_with_swapped_thresholds_fails(tmp_path):
    threshold_folder(tmp_path)
    write_ramp(tmp_path / "ramp.txt", -4.1e-3, 4.4e-3)
    characterise.ramp_sweeps(tmp_path)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_thresholds(tmp_path, VDD)


def test_ramp_repeated_points_keep_the_sweep_in_order(tmp_path):
    threshold_folder(tmp_path)
    write_ramp(tmp_path / "ramp.txt", 5.4e-3, -5.6e-3)
    lines = (tmp_path / "ramp.txt").read_text().splitlines()
    (tmp_path / "ramp.txt").write_text("\n".join(lines[:5000] + lines[4999:]) + "\n")
    characterise.ramp_sweeps(tmp_path)
    assert characterise.fit_thresholds(tmp_path, VDD)["set_trip_mv"] == pytest.approx(5.4, abs=0.05)


@pytest.mark.parametrize("text", [
    "",
    " time vin\n 0 0\n 1 1\n",
    " time vin v(out)\n 0 0 0\n 1e-9 garbage 0\n",
    " time vin v(out)\n" + "".join(f" {k * 1e-9:.3e} 0 0\n" for k in range(100)),
])
def test_ramp_missing_garbled_or_short_fails(tmp_path, text):
    (tmp_path / "ramp.txt").write_text(text)
    with pytest.raises(characterise.CharacterisationError):
        characterise.ramp_sweeps(tmp_path)


# FRONT END PULSE RESPONSE

def test_latch_blanks_the_other_sign_until_after_the_detection():
    time = np.arange(0.0, 3e-9, 1e-12)
    shaped = np.zeros_like(time)
    shaped[(time > 0.5e-9) & (time < 0.7e-9)] = 0.01
    shaped[(time > 0.9e-9) & (time < 1.0e-9)] = -0.01
    edges = characterise.latch_edges(time, shaped, 5.0, 5.0, 350e-12, 100e-12, False)
    assert [sign for _, sign in edges] == [1]
    assert edges[0][0] == pytest.approx(0.6e-9, abs=2e-12)
    edges = characterise.latch_edges(time, shaped, 5.0, 5.0, 250e-12, 100e-12, False)
    assert [sign for _, sign in edges] == [1, -1]
    assert edges[1][0] == pytest.approx(1.05e-9, abs=2e-12)
    edges = characterise.latch_edges(time, shaped, 5.0, 5.0, 100e-12, 100e-12, False)
    assert edges[1][0] == pytest.approx(1.0e-9, abs=2e-12)


def test_overdrive_charge_of_a_known_stretch():
    time = np.arange(0.0, 1e-9, 1e-12)
    shaped = np.where((time >= 100e-12) & (time < 300e-12), 0.015, 0.0)
    charge = characterise.overdrive_charge(time, shaped, 5e-3, 1)
    assert charge[-1] == pytest.approx(2000e-15, rel=0.01)
    assert characterise.overdrive_charge(time, -shaped, 5e-3, -1)[-1] == pytest.approx(2000e-15, rel=0.01)
    assert characterise.overdrive_charge(time, shaped, 5e-3, -1)[-1] == 0.0


def test_charge_moment_of_a_known_stretch():
    time = np.arange(0.0, 1e-9, 1e-12)
    shaped = np.where((time >= 100e-12) & (time < 300e-12), 0.015, 0.0)
    charge = characterise.overdrive_charge(time, shaped, 5e-3, 1)
    assert characterise.charge_moment(time, charge, 100e-12, 300e-12, 1000e-15) == pytest.approx(200e-12, abs=2e-12)
    assert characterise.charge_moment(time, charge, 200e-12, 300e-12, 500e-15) == pytest.approx(250e-12, abs=2e-12)
    assert characterise.charge_moment(time, charge, 100e-12, 300e-12, 0.0) == 100e-12
    assert characterise.charge_moment(time, charge, 100e-12, 300e-12, 3000e-15) is None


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
    edges = characterise.latch_edges(time, shaped, 5.0, 5.0, 600e-12, 100e-12, start_high, 500.0)
    assert edges == [(pytest.approx(0.65e-9, abs=2e-12), first_sign)]
    edges = characterise.latch_edges(time, shaped, 5.0, 5.0, 250e-12, 100e-12, start_high, 500.0)
    assert edges[1] == (pytest.approx(1.1e-9, abs=2e-12), -first_sign)

    # Too little charge in the first stretch, so it blanks nothing
    edges = characterise.latch_edges(time, shaped, 5.0, 5.0, 600e-12, 100e-12, not start_high, 2500.0)
    assert edges == [(pytest.approx(1.25e-9, abs=2e-12), -first_sign)]
    assert characterise.latch_edges(time, shaped, 5.0, 5.0, 0.0, 0.0, start_high, 3500.0) == []


def test_ramp_lag_makes_the_model_read_the_ramp_threshold():
    assert characterise.ramp_lag_mv(500.0) == pytest.approx(math.sqrt(0.1), rel=1e-6)
    assert characterise.ramp_lag_mv(0.0) == 0.0
    time = np.arange(0.0, 100e-9, 2e-12)
    ramp = 1e-3 * characterise.RAMP_MV_NS * time / 1e-9
    for charge in (200.0, 2000.0):
        lag = characterise.ramp_lag_mv(charge)
        edges = characterise.latch_edges(time, ramp, 5.0 - lag, 5.0 - lag, 0.0, 0.0, False, charge)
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
    root = Path(characterise.ROOT)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "afe.vvp"), str(root / "model/afe_model.sv"),
                    str(tmp_path / "tb_afe.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "afe.vvp")], check=True, capture_output=True, text=True)
    found = [(float(line.split()[1]) * 1e-12, 1 if line.split()[2] == "1" else -1)
             for line in done.stdout.splitlines() if line.startswith("EDGE")]
    expected = characterise.latch_edges(time, shaped, 5.0, 5.0, blank * 1e-12, 100e-12, False, charge)
    assert found[0] == (pytest.approx(0.0), -1)
    assert len(expected) == sets
    assert [sign for _, sign in found[1:]] == [sign for _, sign in expected]
    assert [moment for moment, _ in found[1:]] == pytest.approx([moment for moment, _ in expected], abs=4e-12)


def synthetic_front_end(tau, charge, blank, delay_s):
    pulse_time = np.arange(-0.1e-9, 1.6e-9, 1e-12)
    pulse = 0.05 * np.exp(-((pulse_time - 0.1e-9) / 30e-12) ** 2) - 0.02 * np.exp(-((pulse_time - 0.25e-9) / 60e-12) ** 2)
    replay, _ = characterise.replay_plan(pulse_time, pulse)
    time = np.array([point[0] for point in replay])
    vin = np.array([point[1] for point in replay])
    grid, value = characterise.uniform(time, vin, 0.0, time[-1])
    lag = characterise.ramp_lag_mv(charge)
    shaped = characterise.shaping(grid, value, tau)
    edges = characterise.latch_edges(grid, shaped, 5.0 - lag, 5.0 - lag, blank, delay_s, False, charge)
    out = np.zeros_like(grid)
    for moment, sign in edges:
        out[grid >= moment] = VDD if sign > 0 else 0.0
    return grid, value, out


def test_front_end_fit_recovers_a_known_charge():
    # A pole far faster than the pulse, so that the charge alone sets which pulses are seen
    grid, value, out = synthetic_front_end(0.0, 800.0, 300e-12, 200e-12)
    thresholds = {"offset_mv": 0.0, "set_mv": 5.0, "reset_mv": 5.0}
    found = characterise.fit_front_end(grid, value, out, VDD, thresholds)
    assert found["mismatch"] < 0.5
    assert found["charge_mv_ps"] == pytest.approx(800.0, rel=0.35)
    assert found["set_mv"] == pytest.approx(5.0 - characterise.ramp_lag_mv(found["charge_mv_ps"]))
    assert found["ramp_set_mv"] == 5.0
    assert found["delay_ps"] == pytest.approx(200.0, abs=20.0)


def test_front_end_fit_recovers_known_shaping_and_delay():
    pulse_time = np.arange(-0.1e-9, 1.6e-9, 1e-12)
    pulse = 0.05 * np.exp(-((pulse_time - 0.1e-9) / 30e-12) ** 2) - 0.02 * np.exp(-((pulse_time - 0.25e-9) / 60e-12) ** 2)
    replay, _ = characterise.replay_plan(pulse_time, pulse)
    time = np.array([point[0] for point in replay])
    vin = np.array([point[1] for point in replay])
    grid, value = characterise.uniform(time, vin, 0.0, time[-1])
    thresholds = {"offset_mv": 0.0, "set_mv": 5.0, "reset_mv": 5.0}
    shaped = characterise.shaping(grid, value, 60e-12)
    edges = characterise.latch_edges(grid, shaped, 5.0, 5.0, 300e-12, 200e-12, False)
    out = np.zeros_like(grid)
    for moment, sign in edges:
        out[grid >= moment] = VDD if sign > 0 else 0.0
    found = characterise.fit_front_end(grid, value, out, VDD, thresholds)
    assert found["tau_ps"] == pytest.approx(60.0, abs=15.0)
    assert found["delay_ps"] == pytest.approx(200.0, abs=10.0)
    assert found["mismatch"] < 0.5
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_front_end(grid, value, VDD - out, VDD, thresholds)


def unit_pulse_replay(gain):
    """Replay and pulse bench waveforms whose unit positive pulse lobes differ by gain."""
    pulse_time = np.arange(-0.1e-9, 1.6e-9, 1e-12)
    lobe = 0.05 * np.exp(-((pulse_time - 0.1e-9) / 30e-12) ** 2)
    replay, events = characterise.replay_plan(pulse_time, lobe)
    time = np.array([point[0] for point in replay])
    vin = gain * np.array([point[1] for point in replay])
    bench_time = np.arange(0.0, 3e-9, 1e-12)
    bench_vin = 0.05 * np.exp(-((bench_time - 1.1e-9) / 30e-12) ** 2)
    return time, vin, events, bench_time, bench_vin, 1.0e-9


def test_replay_lobe_ratio_of_a_faithful_replay():
    assert characterise.replay_lobe_ratio(*unit_pulse_replay(1.0)) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("gain", [0.5, 1.09, 2.0, -1.0])
def test_replay_lobe_ratio_rejects_a_replay_off_its_pulse(gain):
    with pytest.raises(characterise.CharacterisationError):
        characterise.replay_lobe_ratio(*unit_pulse_replay(gain))


def test_replay_lobe_ratio_rejects_a_plan_without_a_unit_pulse():
    time, vin, events, bench_time, bench_vin, first = unit_pulse_replay(1.0)
    events = [(start, amplitude) for start, amplitude in events if amplitude != 1.0]
    with pytest.raises(characterise.CharacterisationError):
        characterise.replay_lobe_ratio(time, vin, events, bench_time, bench_vin, first)


def test_replay_coil_keeps_the_receive_coil_and_the_facing_coupling():
    text = characterise.replay_coil()
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names[0] == "Ltd" and text.splitlines()[1].split()[1:3] == ["tp", "tn"]
    assert sorted(name for name in names if name.startswith("K")) == ["Ktd_rd"]
    assert {"Lrd", "Rrddc", "Rrdskin", "Lrdskin", "Crdp", "Crdn", "Crdw"} <= set(names)
    assert not any(name.startswith(("Rtd", "Ctd", "Ltdskin")) for name in names)


def test_replay_coil_rejects_a_pair_without_its_coupling(tmp_path):
    text = (characterise.COILS).read_text()
    (tmp_path / "coils.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("Ktd_rd")))
    with pytest.raises(characterise.CharacterisationError):
        characterise.replay_coil(tmp_path / "coils.spice")


def test_replay_deck_has_no_voltage_source_at_the_front_end_input():
    deck = characterise.replay_deck("* header", "* cells", [(0.0, 0.0), (1e-9, 0.01)])
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "VvEeBb":
            assert not {"inp", "inn"} & set(fields[1:3]), line
    assert any(line.startswith("Xcoil tp tn inp inn") for line in deck.splitlines())


def test_edge_mismatch_counts_a_missing_edge():
    measured = [(1e-9, 1), (2e-9, -1)]
    cost, delay_s = characterise.edge_mismatch([(0.8e-9, 1), (1.8e-9, -1)], measured)
    assert cost < 0.01 and delay_s == pytest.approx(0.2e-9)
    cost, _ = characterise.edge_mismatch([(0.8e-9, 1)], measured)
    assert cost >= 1
    cost, _ = characterise.edge_mismatch([(0.8e-9, -1), (1.8e-9, 1)], measured)
    assert cost >= 2


# DELAY, NOISE, PARAMETER FILE

def delay_figures(weights=(20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12)):
    found = {"delay0": 2.4e-9, "step": 21e-12, "range": 1.26e-9}
    found.update({f"weight{bit}": weight for bit, weight in enumerate(weights)})
    return found


def test_delay_params_of_known_weights():
    found = characterise.delay_params(delay_figures())
    assert found["base_ps"] == pytest.approx(2400.0)
    assert found["weights_ps"] == pytest.approx([20, 40, 80, 160, 320, 640])


def test_delay_params_reject_a_missing_or_negative_weight():
    found = delay_figures()
    del found["weight3"]
    with pytest.raises(ValueError):
        characterise.delay_params(found)
    with pytest.raises(characterise.CharacterisationError):
        characterise.delay_params(delay_figures((20e-12, -40e-12, 80e-12, 160e-12, 320e-12, 640e-12)))


def test_noise_of_a_white_spectrum(tmp_path):
    frequency = np.logspace(6, np.log10(4e10), 400)
    density = np.full_like(frequency, 10e-9)
    lines = [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    tau = 100e-12
    expected = 1e3 * 10e-9 * math.sqrt(math.atan(2 * math.pi * 4e10 * tau) / (2 * math.pi * tau))
    assert characterise.noise_rms_mv(tmp_path, tau) == pytest.approx(expected, rel=0.02)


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
                              "tau_ps", "charge_mv_ps", "blank_ps", "delay_ps", "noise_mv"], 1.0),
        "delay": {"base_ps": 1.0, "weights_ps": [1.0] * 6},
        "flop": dict.fromkeys(["centre_ps", "window_ps", "clk_q_ps"], 1.0),
    }


def test_parameter_file_carries_the_detection_charge():
    params = full_params()
    params["afe"]["charge_mv_ps"] = 308.0
    lines = characterise.svh_text(params, "test").splitlines()
    names = [line.split()[1] for line in lines if line.startswith("`define AFE_")]
    assert names.index("AFE_CHARGE_MV_PS") == names.index("AFE_BLANK_PS") - 1
    assert "`define AFE_CHARGE_MV_PS 308 // overdrive integrated over time that accepts a detection" in lines
    del params["afe"]["charge_mv_ps"]
    with pytest.raises(KeyError):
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


def test_eye_margins_of_known_edges(tmp_path):
    data = [index * 500e-12 for index in range(1, 40)]
    clock = [index * 500e-12 + 200e-12 for index in range(1, 40)]
    lines = [f"data {1e12 * t:.3f}" for t in data] + [f"clock {1e12 * t:.3f}" for t in clock]
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    margin = model.eye_margins(model.read_edges(tmp_path / "edges.txt"))
    assert margin["setup_ui"] == pytest.approx(0.4, abs=0.01)
    assert margin["hold_ui"] == pytest.approx(0.6, abs=0.01)
    (tmp_path / "edges.txt").write_text("data 1.0\nclock x\n")
    with pytest.raises((model.BenchError, ValueError)):
        model.read_edges(tmp_path / "edges.txt")


def test_error_rate_grows_with_jitter_and_with_noise():
    low = model.error_rate(0.3, 0.3, 10.0, 1.0, 10.0)
    assert model.error_rate(0.3, 0.3, 10.0, 1.0, 20.0) > low
    assert model.error_rate(0.3, 0.3, 10.0, 2.0, 10.0) > low
    assert model.error_rate(0.3, 0.1, 10.0, 1.0, 10.0) > low
    assert model.error_rate(0.1, 0.3, 10.0, 1.0, 10.0) == pytest.approx(model.error_rate(0.3, 0.1, 10.0, 1.0, 10.0))
    with pytest.raises(model.BenchError):
        model.error_rate(0.3, 0.3, 10.0, 0.0, 10.0)


# FLOP WINDOW AND COUPLING

def ideal_flop_waves(path, centre, clock_to_q=150e-12, vdd=1.2, ramp=10e-12):
    """window.txt of a flop that samples d exactly centre after each rising clock edge."""
    toggles, stop = characterise.window_plan()
    time = np.arange(0.0, stop, 1e-12)
    edges = characterise.WINDOW_FIRST_EDGE + characterise.WINDOW_PERIOD * np.arange(
        int(round((stop - characterise.WINDOW_FIRST_EDGE) / characterise.WINDOW_PERIOD)) + 1)

    def levels(changes, start):
        value = np.full_like(time, start)
        for moment, level in changes:
            value = np.where(time >= moment + ramp / 2, level, value)
            inside = (time > moment - ramp / 2) & (time < moment + ramp / 2)
            value[inside] = (level * (time[inside] - moment + ramp / 2) / ramp
                             + (1 - level) * (moment + ramp / 2 - time[inside]) / ramp)
        return vdd * value

    data_changes = [(moment, int(rising)) for moment, rising, _ in toggles]
    clock_changes = []
    for edge in edges:
        clock_changes += [(edge, 1), (edge + characterise.WINDOW_PERIOD / 2, 0)]
    d = levels(data_changes, 0)
    state, q_changes = 0, []
    for edge in edges:
        sampled = int(np.interp(edge + centre, time, d) > vdd / 2)
        if sampled != state:
            q_changes.append((edge + clock_to_q, sampled))
            state = sampled
    ck = levels(clock_changes, 0)
    q = levels(q_changes, 0)
    rows = np.column_stack([time, ck, time, d, time, q])
    np.savetxt(path / "window.txt", rows[::2])


@pytest.mark.parametrize("centre", [-12e-12, 16e-12])
def test_fit_window_finds_a_known_sampling_instant(tmp_path, centre):
    ideal_flop_waves(tmp_path, centre)
    found = characterise.fit_window(tmp_path, 1.2)
    assert found["window_centre_ps"] == pytest.approx(1e12 * centre, abs=1e12 * characterise.WINDOW_STEP)
    assert found["clk_q_ps"] == pytest.approx(150.0, abs=3.0)


def test_fit_window_rejects_a_missing_or_short_run(tmp_path):
    with pytest.raises((OSError, ValueError)):
        characterise.fit_window(tmp_path, 1.2)
    ideal_flop_waves(tmp_path, 0.0)
    lines = (tmp_path / "window.txt").read_text().splitlines()
    (tmp_path / "window.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_window(tmp_path, 1.2)


def test_neighbour_ratio_of_a_known_file(tmp_path):
    path = tmp_path / "coils.spice"
    path.write_text("Ktd_rd Ltd Lrd 0.04\nKta_rd Lta Lrd -0.001\nKtc_rc Ltc Lrc 0.04\n")
    assert characterise.neighbour_ratio(path) == pytest.approx(-0.025)
    path.write_text("Ktd_rd Ltd Lrd 0.04\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.neighbour_ratio(path)


@pytest.mark.parametrize("order", [(0.05, 0.03), (0.03, 0.05)])
def test_lobe_peaks_takes_the_smallest_lobe_in_either_order(order):
    time = np.arange(0.0, 8e-9, 1e-12)
    value = np.zeros_like(time)
    transitions = TRANSITIONS[:2]
    for (moment, sign), size in zip(transitions, order):
        value += sign * size * np.exp(-((time - moment - 100e-12) / 30e-12) ** 2)
        value -= sign * 0.4 * size * np.exp(-((time - moment - 250e-12) / 40e-12) ** 2)
    peak, trail = characterise.lobe_peaks(time, value, transitions)
    assert peak == pytest.approx(0.03, rel=0.01)
    assert trail == pytest.approx(0.4, rel=0.02)
