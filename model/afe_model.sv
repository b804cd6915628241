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

  // One real pole of unity gain at DC, trapezoidal rule. A pole far faster than the
  // step leaves the input as it is, averaged over one step.
  localparam real A = TAU_PS > STEP_PS / 10.0
                      ? (1.0 - STEP_PS / (2.0 * TAU_PS)) / (1.0 + STEP_PS / (2.0 * TAU_PS)) : 0.0;
  localparam real B = TAU_PS > STEP_PS / 10.0
                      ? (STEP_PS / (2.0 * TAU_PS)) / (1.0 + STEP_PS / (2.0 * TAU_PS)) : 0.5;

  // STEP STATE
  // vvp reads a word of a real array directly but a real variable through its VPI
  // handle, several times slower, so whatever a step reads is kept in arrays. The
  // decision value is the shaped input plus offset, trim and noise, in mV.
  localparam integer RECEIVED = 0, INPUT = 1, SHAPED = 2, OFFSET = 3, NOISE = 4, VALUE = 5, DECISION = 6,
                     STATIC_VALUE = 7, NOW = 8, MOMENT = 9, CHARGE_FROM = 10, CHARGE_WIDTH = 11, ADDED = 12;
  localparam integer NODES = 13;
  real node [NODES];

  // Latch state
  logic state;

  // DETECTIONS
  // Index 1 is the set side, 0 the reset side. A stretch runs while the input is past
  // the side's threshold; it charges from its crossing and is accepted once charged and
  // no longer blocked. A charged stretch that ends while blocked is held for HOLD_PS.
  logic running [2];                 // stretch under way
  logic charged [2], accepted [2], held [2];
  real over [2], previous_over [2];  // past the threshold this step and the last, mV
  real blocked [2];                  // moment until which the side is blocked, ps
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

  integer index;

  initial begin
    for (index = 0; index < NODES; index = index + 1) node[index] = 0.0;
    node[OFFSET] = OFFSET_MV + trim_mv(6'd0, 1'b1);
    for (index = 0; index < 2; index = index + 1) begin
      running[index] = 1'b0;
      charged[index] = 1'b0;
      accepted[index] = 1'b0;
      held[index] = 1'b0;
      over[index] = 0.0;
      previous_over[index] = 0.0;
      blocked[index] = -1e30;
      stretch_charge[index] = 0.0;
      charged_at[index] = 0.0;
      ended_at[index] = 0.0;
      stretch_peak[index] = 0.0;
      crossing_slope[index] = -1.0;
      release_slope[index] = -1.0;
      end_slope[index] = -1.0;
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
  event noise_drawn;

  initial if (NOISE_MV > 0.0) forever begin
    if (hyst_en === 1'b1) begin
      node[NOISE] = 0.0;
      @(hyst_en);
    end else begin
      #(NOISE_PS);
      node[NOISE] = NOISE_MV * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
      -> noise_drawn;
    end
  end

  // DECISION
  // The latch compares the shaped input plus offset and trim, in mV.
  always @(trim or hyst_en) node[OFFSET] = OFFSET_MV + trim_mv(trim, hyst_en);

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

  // SIDES
  // Each side's steps are written once and made for both sides with a constant index,
  // because vvp looks up an array word by a variable index several times slower.
  for (genvar side = 0; side < 2; side = side + 1) begin : sides
    localparam integer OTHER = 1 - side;
    localparam real LEVEL_MV = side ? SET_MV : -RESET_MV;
    localparam real BLANK_PS = side ? BLANK_SET_PS : BLANK_RESET_PS;

    // Overdrive past the threshold charges a stretch from its crossing, linear over each
    // step, from node[CHARGE_FROM] to this step's overdrive across node[CHARGE_WIDTH].
    // Marks the side charged at the moment the charge reaches CHARGE_MV_PS.
    task charge;
      node[ADDED] = 0.5 * (node[CHARGE_FROM] + over[side]) * node[CHARGE_WIDTH];
      if (stretch_charge[side] + node[ADDED] < CHARGE_MV_PS) begin
        stretch_charge[side] = stretch_charge[side] + node[ADDED];
      end else begin
        charged[side] = 1'b1;
        if (node[ADDED] <= 0.0) charged_at[side] = node[NOW] - node[CHARGE_WIDTH];
        else charged_at[side] = node[NOW] - node[CHARGE_WIDTH] * (stretch_charge[side] + node[ADDED] - CHARGE_MV_PS)
                                           / node[ADDED];
      end
    endtask

    // An accepted stretch drives the latch to its side, unless it is there already, and
    // notes the slope that timed it.
    task accept(input real moment);
      accepted[side] = 1'b1;
      if (moment > charged_at[side]) begin
        if (release_slope[side] >= 0.0 && release_slope[side] < least_slope_mv_ps)
          least_slope_mv_ps = release_slope[side];
      end else if (crossing_slope[side] >= 0.0 && crossing_slope[side] < least_slope_mv_ps) begin
        least_slope_mv_ps = crossing_slope[side];
      end
      if (state != side) drive_out(side, moment);
    endtask

    // An accepted stretch that has ended blocks the other side from its end.
    task blank_other;
      blocked[OTHER] = ended_at[side] + BLANK_PS;
      release_slope[OTHER] = end_slope[side];
      if (stretch_peak[side] < least_overdrive_mv) least_overdrive_mv = stretch_peak[side];
    endtask

    // The stretch, held detection and blanking at this step. The other side's overdrive
    // is below zero whenever this side's is above it.
    task step;
      node[NOW] = now_ps;

      // HELD DETECTION
      // Accepted where its blocking runs out within the hold, else dropped.
      if (held[side] && node[NOW] >= blocked[side]) begin
        held[side] = 1'b0;
        if (blocked[side] < ended_at[side] + HOLD_PS) begin
          accept((charged_at[side] > blocked[side]) ? charged_at[side] : blocked[side]);
          blank_other;
        end
      end else if (held[side] && node[NOW] >= ended_at[side] + HOLD_PS) begin
        held[side] = 1'b0;
      end

      if (over[side] > 0.0) begin
        // STRETCH STARTS
        // A detection of the other side still held is dropped.
        if (!running[side]) begin
          running[side] = 1'b1;
          charged[side] = 1'b0;
          accepted[side] = 1'b0;
          stretch_charge[side] = 0.0;
          stretch_peak[side] = 0.0;
          held[OTHER] = 1'b0;
          if (previous_over[side] <= 0.0) begin
            node[MOMENT] = crossing(node[DECISION], node[VALUE], LEVEL_MV);
            crossing_slope[side] = ((node[VALUE] > node[DECISION]) ? node[VALUE] - node[DECISION]
                                                                    : node[DECISION] - node[VALUE]) / STEP_PS;
            node[CHARGE_FROM] = 0.0;
            node[CHARGE_WIDTH] = node[NOW] - node[MOMENT];
          end else begin
            crossing_slope[side] = -1.0;
            node[CHARGE_FROM] = over[side];
            node[CHARGE_WIDTH] = 0.0;
          end
          charge;
        end else if (!charged[side]) begin
          node[CHARGE_FROM] = previous_over[side];
          node[CHARGE_WIDTH] = STEP_PS;
          charge;
        end
        if (over[side] > stretch_peak[side]) stretch_peak[side] = over[side];
        if (charged[side] && !accepted[side] && node[NOW] >= blocked[side])
          accept((charged_at[side] > blocked[side]) ? charged_at[side] : blocked[side]);
      end else if (running[side]) begin
        // STRETCH ENDS
        running[side] = 1'b0;
        ended_at[side] = crossing(node[DECISION], node[VALUE], LEVEL_MV);
        end_slope[side] = ((node[VALUE] > node[DECISION]) ? node[VALUE] - node[DECISION]
                                                           : node[DECISION] - node[VALUE]) / STEP_PS;
        if (accepted[side]) blank_other;
        else if (charged[side]) held[side] = 1'b1;
      end
    endtask
  end

  always @(tick) begin
    node[RECEIVED] = received;
    node[SHAPED] = A * node[SHAPED] + B * (node[INPUT] + node[RECEIVED]);
    node[INPUT] = node[RECEIVED];
    if (node[RECEIVED] == 0.0 && node[SHAPED] * node[SHAPED] < 1e-14) node[SHAPED] = 0.0;
    node[VALUE] = 1e3 * node[SHAPED] + node[OFFSET] + node[NOISE];

    // With nothing running or held, and the input between the thresholds or quiet, the
    // latch only notes the decision value. A quiet input past a threshold starts no
    // stretch, as when hysteresis comes on with the lane at rest.
    if (hyst_en === 1'b1 && !running[0] && !running[1] && !held[0] && !held[1]
        && (node[VALUE] <= SET_MV && node[VALUE] >= -RESET_MV
            || node[SHAPED] == 0.0 && node[RECEIVED] == 0.0 && node[VALUE] == node[DECISION])) begin
      node[DECISION] = node[VALUE];
    end else begin
      if (hyst_en !== 1'b1) begin
        // Comparator on the sign, which the offset calibration reads
        if ((node[VALUE] > 0.0) != state)
          drive_out(node[VALUE] > 0.0, crossing(node[DECISION], node[VALUE], 0.0));
        running[0] = 1'b0;
        running[1] = 1'b0;
        held[0] = 1'b0;
        held[1] = 1'b0;
      end else begin
        over[1] = node[VALUE] - SET_MV;
        over[0] = -node[VALUE] - RESET_MV;
        previous_over[1] = node[DECISION] - SET_MV;
        previous_over[0] = -node[DECISION] - RESET_MV;
        if (over[1] > 0.0 || running[1] || held[1]) sides[1].step;
        if (over[0] > 0.0 || running[0] || held[0]) sides[0].step;
      end
      node[DECISION] = node[VALUE];
    end
  end

  // With the drivers off the lane may stop its tick, so trim and hysteresis changes
  // are decided here too.
  always @(trim or hyst_en or noise_drawn) begin
    #0;
    node[STATIC_VALUE] = 1e3 * node[SHAPED] + node[OFFSET] + node[NOISE];
    if (hyst_en !== 1'b1 && (node[STATIC_VALUE] > 0.0) != state)
      drive_out(node[STATIC_VALUE] > 0.0, $realtime);
    node[DECISION] = node[STATIC_VALUE];
  end

endmodule
