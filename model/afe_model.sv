// Receiver front end: shaping pole, offset and trim, hysteresis latch with overdrive charge and blanking.
`timescale 1ps/1fs
module afe_model #(
  parameter real OFFSET_MV = 0.0,
  parameter real TRIM_STEP_SIGN0_MV = 2.5,
  parameter real TRIM_STEP_SIGN1_MV = -2.5,
  parameter real SET_MV = 5.0,
  parameter real RESET_MV = 5.0,
  parameter real TAU_PS = 60.0,
  parameter real CHARGE_MV_PS = 0.0,       // overdrive times time that a detection needs
  parameter real BLANK_PS = 250.0,
  parameter real DELAY_PS = 200.0,
  parameter bit  STUCK = 1'b0,
  parameter real STEP_PS = 10.0,
  parameter real TRIM_OFFSET_STEPS = 0.0,  // DAC output at magnitude 0, in steps of its sign
  parameter real NOISE_MV = 0.0,           // comparator noise rms, hysteresis off
  parameter integer SEED = 1
) (
  input  logic       tick,
  input  real        now_ps,         // time of this tick
  input  real        received,       // differential input, V
  input  logic [5:0] trim,           // sign in bit 5
  input  logic       hyst_en,
  output logic       out
);

  // One real pole of unity gain at DC, trapezoidal rule
  real a, b, shaped, previous_in;
  real offset_total;                 // offset and trim, mV

  // Latch state and blanking, in ps
  logic state;
  real previous_decision, blocked_set, blocked_reset;
  logic setting, resetting;

  // Overdrive charge of a detection not yet accepted, in mV ps
  logic set_pending, reset_pending;
  real pending_from, pending_charge, pending_slope;

  // Figures of the error-rate estimate: the smallest overdrive of an accepted detection
  // past its threshold, in mV, and the slowest slope at a threshold crossing, in mV/ps.
  real stretch_peak, least_overdrive_mv, least_slope_mv_ps;

  initial begin
    // A pole far faster than the step leaves the input as it is, averaged over one step.
    if (TAU_PS > STEP_PS / 10.0) begin
      a = (1.0 - STEP_PS / (2.0 * TAU_PS)) / (1.0 + STEP_PS / (2.0 * TAU_PS));
      b = (STEP_PS / (2.0 * TAU_PS)) / (1.0 + STEP_PS / (2.0 * TAU_PS));
    end else begin
      a = 0.0;
      b = 0.5;
    end
    shaped = 0.0;
    previous_in = 0.0;
    offset_total = OFFSET_MV + trim_mv(6'd0);
    previous_decision = 0.0;
    blocked_set = -1.0;
    blocked_reset = -1.0;
    setting = 1'b0;
    resetting = 1'b0;
    set_pending = 1'b0;
    reset_pending = 1'b0;
    pending_charge = 0.0;
    state = 1'b0;
    out = 1'b0;
    stretch_peak = 0.0;
    least_overdrive_mv = 1e9;
    least_slope_mv_ps = 1e9;
  end

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  task automatic note_slope(input real slope);
    if (slope >= 0.0 && slope < least_slope_mv_ps) least_slope_mv_ps = slope;
  endtask

  task automatic note_end(input real overdrive);
    if (overdrive < least_overdrive_mv) least_overdrive_mv = overdrive;
  endtask

  function automatic real trim_mv(input logic [5:0] code);
    trim_mv = (code[5] ? TRIM_STEP_SIGN1_MV : TRIM_STEP_SIGN0_MV) * (code[4:0] + TRIM_OFFSET_STEPS);
  endfunction

  // COMPARATOR NOISE
  // Only the comparator with hysteresis off sees it, where it decides the trim; against
  // the thresholds it is negligible. A fresh sample every two shaping time constants is
  // close to independent of the last one.
  localparam real NOISE_PS = 2.0 * TAU_PS;
  integer noise_seed = SEED;
  real noise_mv = 0.0;
  event noise_drawn;

  initial if (NOISE_MV > 0.0) forever begin
    if (hyst_en === 1'b1) begin
      noise_mv = 0.0;
      @(hyst_en);
    end else begin
      #(NOISE_PS);
      noise_mv = NOISE_MV * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      -> noise_drawn;
    end
  end

  // DECISION
  // The latch compares the shaped input plus offset and trim, in mV.
  always @(trim) offset_total = OFFSET_MV + trim_mv(trim);

  task automatic drive_out(input logic level, input real moment);
    real wait_ps;
    state = level;
    wait_ps = moment + DELAY_PS - $realtime;
    if (wait_ps < 0.0) wait_ps = 0.0;
    out <= #(wait_ps) (STUCK ? 1'b0 : level);
  endtask

  // Crossing time of a level between the previous step and this one
  function automatic real crossing(input real earlier, input real now_value, input real level);
    if (now_value == earlier) crossing = now_ps;
    else crossing = now_ps - STEP_PS * (now_value - level) / (now_value - earlier);
  endfunction

  // Overdrive past a threshold charges the latch from the moment blanking lets it,
  // linear over each step. Returns the moment the charge reaches CHARGE_MV_PS, or -1
  // while it falls short.
  function automatic real charge_to(input real from_over, input real over, input real width);
    real added;
    added = 0.5 * (from_over + over) * width;
    if (pending_charge + added < CHARGE_MV_PS) begin
      pending_charge = pending_charge + added;
      charge_to = -1.0;
    end else if (added <= 0.0) begin
      charge_to = now_ps - width;
    end else begin
      charge_to = now_ps - width * (pending_charge + added - CHARGE_MV_PS) / added;
    end
  endfunction

  always @(tick) begin : step_latch
    real value, moment;
    logic crossed;
    shaped = a * shaped + b * (previous_in + received);
    previous_in = received;
    if (received == 0.0 && shaped * shaped < 1e-14) shaped = 0.0;
    value = 1e3 * shaped + offset_total + noise_mv;

    // A quiet input with nothing pending is skipped.
    if (shaped == 0.0 && received == 0.0 && value == previous_decision && !setting && !resetting
        && !set_pending && !reset_pending && now_ps > blocked_set && now_ps > blocked_reset
        && hyst_en === 1'b1)
      disable step_latch;

    if (hyst_en !== 1'b1) begin
      // Comparator on the sign, which the offset calibration reads
      if ((value > 0.0) != state)
        drive_out(value > 0.0, crossing(previous_decision, value, 0.0));
      setting = 1'b0;
      resetting = 1'b0;
      set_pending = 1'b0;
      reset_pending = 1'b0;
    end else begin
      // SET DETECTION
      // A detection is accepted once its overdrive charge reaches CHARGE_MV_PS, and it
      // then blocks the other sign until BLANK_PS after it ends.
      if (value > SET_MV && now_ps >= blocked_set) begin
        if (!setting && !set_pending) begin
          crossed = (previous_decision <= SET_MV);
          pending_from = crossed ? crossing(previous_decision, value, SET_MV) : now_ps;
          if (pending_from < blocked_set) pending_from = blocked_set;
          pending_slope = crossed ? magnitude(value - previous_decision) / STEP_PS : -1.0;
          pending_charge = 0.0;
          stretch_peak = value;
          set_pending = 1'b1;
          moment = charge_to(crossed ? 0.0 : value - SET_MV, value - SET_MV, now_ps - pending_from);
        end else if (set_pending) begin
          moment = charge_to(previous_decision - SET_MV, value - SET_MV, STEP_PS);
        end
        if (set_pending && moment >= 0.0) begin
          set_pending = 1'b0;
          setting = 1'b1;
          note_slope(pending_slope);
          if (!state) drive_out(1'b1, moment);
        end
        if (value > stretch_peak) stretch_peak = value;
        if (setting) blocked_reset = now_ps + BLANK_PS;
      end else begin
        if (setting) begin
          note_end(stretch_peak - SET_MV);
          blocked_reset = crossing(previous_decision, value, SET_MV) + BLANK_PS;
        end
        setting = 1'b0;
        set_pending = 1'b0;
      end

      // RESET DETECTION
      if (value < -RESET_MV && now_ps >= blocked_reset) begin
        if (!resetting && !reset_pending) begin
          crossed = (previous_decision >= -RESET_MV);
          pending_from = crossed ? crossing(previous_decision, value, -RESET_MV) : now_ps;
          if (pending_from < blocked_reset) pending_from = blocked_reset;
          pending_slope = crossed ? magnitude(value - previous_decision) / STEP_PS : -1.0;
          pending_charge = 0.0;
          stretch_peak = value;
          reset_pending = 1'b1;
          moment = charge_to(crossed ? 0.0 : -value - RESET_MV, -value - RESET_MV, now_ps - pending_from);
        end else if (reset_pending) begin
          moment = charge_to(-previous_decision - RESET_MV, -value - RESET_MV, STEP_PS);
        end
        if (reset_pending && moment >= 0.0) begin
          reset_pending = 1'b0;
          resetting = 1'b1;
          note_slope(pending_slope);
          if (state) drive_out(1'b0, moment);
        end
        if (value < stretch_peak) stretch_peak = value;
        if (resetting) blocked_set = now_ps + BLANK_PS;
      end else begin
        if (resetting) begin
          note_end(-stretch_peak - RESET_MV);
          blocked_set = crossing(previous_decision, value, -RESET_MV) + BLANK_PS;
        end
        resetting = 1'b0;
        reset_pending = 1'b0;
      end
    end
    previous_decision = value;
  end

  // With the drivers off the lane may stop its tick, so trim and hysteresis changes
  // are decided here too.
  always @(trim or hyst_en or noise_drawn) begin : static_decision
    real value;
    #0;
    value = 1e3 * shaped + offset_total + noise_mv;
    if (hyst_en !== 1'b1 && (value > 0.0) != state)
      drive_out(value > 0.0, $realtime);
    previous_decision = value;
  end

endmodule
