import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit_channel, fit_driver, fitting

ROOT = Path(fitting.ROOT)
PEAK_MA = 19.0
DAMPING = 1.1
NATURAL_GRAD_S = 12.0
EDGE_PS = 40.0
DELAY_PS = 60.0
MUTUAL_PH = 128.0
COIL_GRAD_S = 45.0
COIL_DAMPING = 0.7
NEIGHBOUR_RATIO = -0.026
STEP_PS = 1.0
RISE_PS = 200.0
FALL_PS = 1700.0
STOP_PS = 3500.0

# The facing driver toggles its data, or with facing=0 the neighbour does, one sample
# a tick of the facing driver's current and the received voltage.
BENCH = """`timescale 1ps/1fs
module tb_lane_parts;
  logic tick_drive = 1'b0, tick_coil = 1'b0;
  real now_ps = 0.0;
  logic d = 1'b0, quiet = 1'b0;
  real current, slope, neighbour_current, neighbour_slope, received;
  driver_model #(.PEAK_MA(%(peak)s), .DAMPING(%(damping)s), .NATURAL_GRAD_S(%(natural)s), .EDGE_PS(%(edge)s),
                 .DELAY_PS(%(delay)s), .STEP_PS(%(step)s))
    facing (.tick(tick_drive), .now_ps(now_ps), .d(%(facing_d)s), .en(1'b1), .current(current), .current_slope(slope));
  driver_model #(.PEAK_MA(%(peak)s), .DAMPING(%(damping)s), .NATURAL_GRAD_S(%(natural)s), .EDGE_PS(%(edge)s),
                 .DELAY_PS(%(delay)s), .STEP_PS(%(step)s))
    neighbour (.tick(tick_drive), .now_ps(now_ps), .d(%(neighbour_d)s), .en(1'b1), .current(neighbour_current),
               .current_slope(neighbour_slope));
  channel_model #(.MUTUAL_PH(%(mutual)s), .NEIGHBOUR_RATIO(%(ratio)s), .NATURAL_GRAD_S(%(coil)s),
                  .DAMPING(%(coil_damping)s), .STEP_PS(%(step)s))
    coil (.tick(tick_coil), .current_slope(slope), .left_slope(neighbour_slope), .right_slope(0.0), .received(received));
  initial begin
    #(%(rise)s) d = 1'b1;
    #(%(fall)s - %(rise)s) d = 1'b0;
  end
  initial begin
    while ($realtime < %(stop)s) begin
      #(%(step)s - 0.001);
      now_ps = $realtime;
      tick_drive = ~tick_drive;
      #0.001;
      tick_coil = ~tick_coil;
      $display("SAMPLE %%.3f %%.9e %%.9e", now_ps, current, received);
    end
    $display("SETTLED %%0d", current == 0.0 && received == 0.0 && coil.coil[coil.SLOPE] == 0.0);
    $finish;
  end
endmodule
"""


def run_parts(tmp_path, peak=PEAK_MA, facing=True, stop=STOP_PS):
    """Times in s, the facing driver's current in A and the received voltage in V, and
    whether both have settled to exactly zero at the end."""
    bench = BENCH % {"peak": peak, "damping": DAMPING, "natural": NATURAL_GRAD_S, "edge": EDGE_PS,
                     "delay": DELAY_PS, "step": STEP_PS, "mutual": MUTUAL_PH, "ratio": NEIGHBOUR_RATIO,
                     "coil": COIL_GRAD_S, "coil_damping": COIL_DAMPING, "rise": RISE_PS, "fall": FALL_PS,
                     "stop": stop, "facing_d": "d" if facing else "1'b0", "neighbour_d": "1'b0" if facing else "d"}
    (tmp_path / "tb_lane_parts.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "parts.vvp"), "-s", "tb_lane_parts",
                    str(ROOT / "model/driver_model.sv"), str(ROOT / "model/channel_model.sv"),
                    str(tmp_path / "tb_lane_parts.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "parts.vvp")], check=True, capture_output=True, text=True)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("SAMPLE")]
    settled = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("SETTLED")]
    if not rows or len(settled) != 1:
        raise AssertionError(f"the bench printed no samples or no end line: {done.stdout[-300:]}")
    data = np.array(rows, dtype=float)
    return data[:, 0] * 1e-12, data[:, 1], data[:, 2], settled[0] == "1"


def expected(time, peak=PEAK_MA):
    transitions = [(RISE_PS * 1e-12, 1), (FALL_PS * 1e-12, -1)]
    current = fit_driver.coil_current(time, transitions, peak * 1e-3, DAMPING, NATURAL_GRAD_S * 1e9,
                                      EDGE_PS * 1e-12, DELAY_PS * 1e-12)
    received = fit_channel.received_voltage(time, current, MUTUAL_PH * 1e-12, COIL_GRAD_S * 1e9, COIL_DAMPING)
    return current, received


def test_driver_and_coil_models_follow_the_fit_equations(tmp_path):
    time, current, received, _ = run_parts(tmp_path)
    want_current, want_received = expected(time)
    assert np.max(np.abs(current - want_current)) < 0.02 * PEAK_MA * 1e-3
    assert np.max(np.abs(received - want_received)) < 0.03 * np.max(np.abs(want_received))


def test_each_transition_drives_a_pulse_of_its_own_sign_and_peak(tmp_path):
    time, current, received, _ = run_parts(tmp_path)
    rising = (time > RISE_PS * 1e-12) & (time < FALL_PS * 1e-12)
    falling = time > FALL_PS * 1e-12
    assert current[rising].max() == pytest.approx(PEAK_MA * 1e-3, rel=0.01)
    assert -current[falling].min() == pytest.approx(PEAK_MA * 1e-3, rel=0.01)
    assert np.argmax(received[rising]) < np.argmin(received[rising])
    assert np.argmin(received[falling]) < np.argmax(received[falling])


def test_current_follows_a_peak_twice_as_large(tmp_path):
    time, current, received, _ = run_parts(tmp_path)
    _, doubled, doubled_received, _ = run_parts(tmp_path, peak=2 * PEAK_MA)
    assert np.max(np.abs(doubled - 2 * current)) < 1e-6 * PEAK_MA
    assert np.max(np.abs(doubled_received - 2 * received)) < 1e-6 * np.max(np.abs(received))


def test_neighbour_couples_by_its_ratio_with_its_sign(tmp_path):
    time, _, facing, _ = run_parts(tmp_path)
    _, current, neighbour, _ = run_parts(tmp_path, facing=False)
    assert np.all(current == 0.0)
    assert np.max(np.abs(neighbour - NEIGHBOUR_RATIO * facing)) < 1e-6 * np.max(np.abs(facing))


def test_loop_and_coil_come_to_rest(tmp_path):
    *_, settled = run_parts(tmp_path, stop=FALL_PS + 8000.0)
    assert settled
    *_, settled = run_parts(tmp_path)
    assert not settled
