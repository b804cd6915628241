// Coupled coils: M di/dt of the facing coil and its neighbours through the receive coil's band limit.
`timescale 1ps/1fs
module channel_model #(
  parameter real MUTUAL_PH = 128.0,
  parameter real NEIGHBOUR_RATIO = -0.026,
  parameter real NATURAL_GRAD_S = 45.0,
  parameter real DAMPING = 0.7,
  parameter real STEP_PS = 10.0
) (
  input  logic tick,
  input  real  current_slope,       // facing transmit coil, A/s
  input  real  left_slope,          // neighbouring transmit coils, A/s
  input  real  right_slope,
  output real  received             // differential voltage at the receiver input, V
);

  // RECEIVE COIL
  // The open-circuit voltage M di/dt, each neighbour coupling by a stated share of the
  // facing coupling, through the pole pair of the receive coil against its load:
  //   v'' + 2 zeta wn v' + wn^2 v = wn^2 M di/dt
  // stepped by the trapezoidal rule with the natural frequency prewarped.
  localparam real H = STEP_PS * 1e-12;
  localparam real W = 2.0 / H * $tan(NATURAL_GRAD_S * 1e9 * H / 2.0);
  localparam real DET = 1.0 + H * DAMPING * W + H * H * W * W / 4.0;
  localparam real M11 = (1.0 + H * DAMPING * W - H * H * W * W / 4.0) / DET;
  localparam real M12 = H / DET;
  localparam real M21 = -H * W * W / DET;
  localparam real M22 = (1.0 - H * DAMPING * W - H * H * W * W / 4.0) / DET;
  localparam real G1 = H * H * W * W / 4.0 / DET;
  localparam real G2 = H * W * W / 2.0 / DET;

  // STATE
  // Kept in an array, which vvp reads faster than real variables.
  localparam integer VOLTAGE = 0, SLOPE = 1, OPEN = 2, PREVIOUS_OPEN = 3, NEXT_VOLTAGE = 4;
  real coil [5];
  integer index;

  initial begin
    for (index = 0; index < 5; index = index + 1) coil[index] = 0.0;
    received = 0.0;
  end

  // A quiet coil is skipped.
  always @(tick) begin
    coil[OPEN] = MUTUAL_PH * 1e-12 * (current_slope + NEIGHBOUR_RATIO * (left_slope + right_slope));
    if (coil[OPEN] != 0.0 || coil[PREVIOUS_OPEN] != 0.0 || coil[VOLTAGE] != 0.0 || coil[SLOPE] != 0.0) begin
      coil[NEXT_VOLTAGE] = M11 * coil[VOLTAGE] + M12 * coil[SLOPE] + G1 * (coil[PREVIOUS_OPEN] + coil[OPEN]);
      coil[SLOPE] = M21 * coil[VOLTAGE] + M22 * coil[SLOPE] + G2 * (coil[PREVIOUS_OPEN] + coil[OPEN]);
      coil[VOLTAGE] = coil[NEXT_VOLTAGE];
      coil[PREVIOUS_OPEN] = coil[OPEN];
      if (coil[OPEN] == 0.0 && coil[VOLTAGE] * coil[VOLTAGE] < 1e-14 && coil[SLOPE] * coil[SLOPE] < 1e4) begin
        coil[VOLTAGE] = 0.0;
        coil[SLOPE] = 0.0;
      end
      received = coil[VOLTAGE];
    end
  end

endmodule
