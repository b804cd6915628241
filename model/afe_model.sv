// Receiver front end: shaping pole, offset and trim, hysteresis latch with overdrive charge, blanking and hold.
`timescale 1ps/1fs
module afe_model #(
  parameter real OFFSET_MV = 0.0,
  parameter real TRIM_STEP_SIGN0_MV = 2.5,
  parameter real TRIM_STEP_SIGN1_MV = -2.5,
  parameter real SET_MV = 5.0,
  parameter real RESET_MV = 5.0,
  parameter real TAU_PS = 60.0,
  parameter real CHARGE_MV_PS = 0.0,       // overdrive times time that a detection needs
  parameter real BLANK_SET_PS = 250.0,     // a set blocks resets this long after it ends
  parameter real BLANK_RESET_PS = 250.0,   // a reset blocks sets this long after it ends
  parameter real HOLD_PS = 0.0,            // a blocked detection may still be accepted this long after it ends
  parameter real DELAY_RISE_PS = 200.0,
  parameter real DELAY_FALL_PS = 200.0,
  parameter bit  STUCK = 1'b0,
  parameter real STEP_PS = 10.0,
  parameter real TRIM_SEARCH_STEPS = 0.5,  // DAC half step against the sign bit, hysteresis off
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

  // Latch state and the moment until which each sign is blocked, in ps
  logic state;
  real previous_decision, blocked_set, blocked_reset;

  // DETECTIONS
  // Index 1 is the set side, 0 the reset side. A stretch runs while the input is past
  // the side's threshold; it charges from its crossing and is accepted once charged and
  // no longer blocked. A charged stretch that ends while blocked is held for HOLD_PS.
  logic running [2];                 // stretch under way
  logic charged [2], accepted [2], held [2];
  real stretch_charge [2];           // mV ps since the crossing
  real charged_at [2], ended_at [2];
  real stretch_peak [2];             // largest overdrive past the threshold, mV
  real crossing_slope [2];           // at the stretch's crossing, mV/ps, or -1
  real release_slope [2];            // at the end that set the side's blocking, mV/ps
  real end_slope [2];                // at the stretch's end, mV/ps

  // Figures of the error-rate estimate: the smallest overdrive of an accepted detection
  // past its threshold, in mV, and the slowest slope at the crossing that timed an
  // accepted detection, its own or the end of the detection whose blanking it waited for.
  real least_overdrive_mv, least_slope_mv_ps;

  integer side;                      // index of the initial loop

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
    offset_total = OFFSET_MV + trim_mv(6'd0, 1'b1);
    previous_decision = 0.0;
    blocked_set = -1e30;
    blocked_reset = -1e30;
    for (side = 0; side < 2; side = side + 1) begin
      running[side] = 1'b0;
      charged[side] = 1'b0;
      accepted[side] = 1'b0;
      held[side] = 1'b0;
      stretch_charge[side] = 0.0;
      charged_at[side] = 0.0;
      ended_at[side] = 0.0;
      stretch_peak[side] = 0.0;
      crossing_slope[side] = -1.0;
      release_slope[side] = -1.0;
      end_slope[side] = -1.0;
    end
    state = 1'b0;
    out = 1'b0;
    least_overdrive_mv = 1e9;
    least_slope_mv_ps = 1e9;
  end

  // While hysteresis is off the DAC adds half a unit against its sign bit, which rounds
  // offset_cal's search to the nearest code.
  function automatic real trim_mv(input logic [5:0] code, input logic hysteresis);
    trim_mv = (code[5] ? TRIM_STEP_SIGN1_MV : TRIM_STEP_SIGN0_MV) * code[4:0];
    if (hysteresis !== 1'b1)
      trim_mv = trim_mv + (code[5] ? TRIM_STEP_SIGN0_MV : TRIM_STEP_SIGN1_MV) * TRIM_SEARCH_STEPS;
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
  always @(trim or hyst_en) offset_total = OFFSET_MV + trim_mv(trim, hyst_en);

  // A change never lands before one decided earlier. Two decisions in one time step (a
  // noise draw on a trim change) would otherwise leave out against the state whenever the
  // second edge's delay is the shorter.
  real out_at = 0.0;                 // when the last scheduled change lands, ps

  task automatic drive_out(input logic level, input real moment);
    real wait_ps;
    state = level;
    wait_ps = moment + (level ? DELAY_RISE_PS : DELAY_FALL_PS) - $realtime;
    if (wait_ps < 0.0) wait_ps = 0.0;
    if ($realtime + wait_ps < out_at) wait_ps = out_at - $realtime;
    out_at = $realtime + wait_ps;
    out <= #(wait_ps) (STUCK ? 1'b0 : level);
  endtask

  // Crossing time of a level between the previous step and this one
  function automatic real crossing(input real earlier, input real now_value, input real level);
    if (now_value == earlier) crossing = now_ps;
    else crossing = now_ps - STEP_PS * (now_value - level) / (now_value - earlier);
  endfunction

  // Overdrive past a threshold charges a stretch from its crossing, linear over each
  // step. Marks the side charged at the moment the charge reaches CHARGE_MV_PS.
  task automatic charge_stretch(input integer which, input real from_over, input real over, input real width);
    real added;
    added = 0.5 * (from_over + over) * width;
    if (stretch_charge[which] + added < CHARGE_MV_PS) begin
      stretch_charge[which] = stretch_charge[which] + added;
    end else begin
      charged[which] = 1'b1;
      if (added <= 0.0) charged_at[which] = now_ps - width;
      else charged_at[which] = now_ps - width * (stretch_charge[which] + added - CHARGE_MV_PS) / added;
    end
  endtask

  // An accepted stretch drives the latch to its side, unless it is there already, and
  // notes the slope that timed it.
  task automatic accept(input integer which, input real moment);
    accepted[which] = 1'b1;
    if (moment > charged_at[which]) begin
      if (release_slope[which] >= 0.0 && release_slope[which] < least_slope_mv_ps)
        least_slope_mv_ps = release_slope[which];
    end else if (crossing_slope[which] >= 0.0 && crossing_slope[which] < least_slope_mv_ps) begin
      least_slope_mv_ps = crossing_slope[which];
    end
    if (state != which) drive_out(which, moment);
  endtask

  // An accepted stretch that has ended blocks the other side from its end.
  task automatic blank_other(input integer which);
    if (which) blocked_reset = ended_at[which] + BLANK_SET_PS;
    else blocked_set = ended_at[which] + BLANK_RESET_PS;
    release_slope[1 - which] = end_slope[which];
    if (stretch_peak[which] < least_overdrive_mv) least_overdrive_mv = stretch_peak[which];
  endtask

  // One side's stretch, held detection and blanking at this step. The other side's
  // overdrive is below zero whenever this side's is above it.
  task step_side(input integer which, input real value, input real over, input real previous_over);
    real level, moment, blocked, slope;
    level = which ? SET_MV : -RESET_MV;
    blocked = which ? blocked_set : blocked_reset;

    // HELD DETECTION
    // Accepted where its blocking runs out within the hold, else dropped.
    if (held[which] && now_ps >= blocked) begin
      held[which] = 1'b0;
      if (blocked < ended_at[which] + HOLD_PS) begin
        accept(which, (charged_at[which] > blocked) ? charged_at[which] : blocked);
        blank_other(which);
      end
    end else if (held[which] && now_ps >= ended_at[which] + HOLD_PS) begin
      held[which] = 1'b0;
    end

    slope = ((value > previous_decision) ? value - previous_decision : previous_decision - value) / STEP_PS;
    if (over > 0.0) begin
      // STRETCH STARTS
      // A detection of the other side still held is dropped.
      if (!running[which]) begin
        running[which] = 1'b1;
        charged[which] = 1'b0;
        accepted[which] = 1'b0;
        stretch_charge[which] = 0.0;
        stretch_peak[which] = 0.0;
        held[1 - which] = 1'b0;
        if (previous_over <= 0.0) begin
          moment = crossing(previous_decision, value, level);
          crossing_slope[which] = slope;
          charge_stretch(which, 0.0, over, now_ps - moment);
        end else begin
          crossing_slope[which] = -1.0;
          charge_stretch(which, over, over, 0.0);
        end
      end else if (!charged[which]) begin
        charge_stretch(which, previous_over, over, STEP_PS);
      end
      if (over > stretch_peak[which]) stretch_peak[which] = over;
      if (charged[which] && !accepted[which] && now_ps >= blocked)
        accept(which, (charged_at[which] > blocked) ? charged_at[which] : blocked);
    end else if (running[which]) begin
      // STRETCH ENDS
      running[which] = 1'b0;
      ended_at[which] = crossing(previous_decision, value, level);
      end_slope[which] = slope;
      if (accepted[which]) blank_other(which);
      else if (charged[which]) held[which] = 1'b1;
    end
  endtask

  always @(tick) begin : step_latch
    real value, over_set, over_reset;
    shaped = a * shaped + b * (previous_in + received);
    previous_in = received;
    if (received == 0.0 && shaped * shaped < 1e-14) shaped = 0.0;
    value = 1e3 * shaped + offset_total + noise_mv;

    // A quiet input with nothing running or held is skipped.
    if (shaped == 0.0 && received == 0.0 && value == previous_decision && !running[0] && !running[1]
        && !held[0] && !held[1] && hyst_en === 1'b1)
      disable step_latch;

    if (hyst_en !== 1'b1) begin
      // Comparator on the sign, which the offset calibration reads
      if ((value > 0.0) != state)
        drive_out(value > 0.0, crossing(previous_decision, value, 0.0));
      running[0] = 1'b0;
      running[1] = 1'b0;
      held[0] = 1'b0;
      held[1] = 1'b0;
    end else begin
      over_set = value - SET_MV;
      over_reset = -value - RESET_MV;
      if (over_set > 0.0 || running[1] || held[1]) step_side(1, value, over_set, previous_decision - SET_MV);
      if (over_reset > 0.0 || running[0] || held[0]) step_side(0, value, over_reset, -previous_decision - RESET_MV);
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
