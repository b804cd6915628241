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
  real m11, m12, m21, m22, g1, g2;
  real open_circuit, previous_open, slope;

  initial begin : coefficients
    real h, w, det;
    h = STEP_PS * 1e-12;
    w = 2.0 / h * $tan(NATURAL_GRAD_S * 1e9 * h / 2.0);
    det = 1.0 + h * DAMPING * w + h * h * w * w / 4.0;
    m11 = (1.0 + h * DAMPING * w - h * h * w * w / 4.0) / det;
    m12 = h / det;
    m21 = -h * w * w / det;
    m22 = (1.0 - h * DAMPING * w - h * h * w * w / 4.0) / det;
    g1 = h * h * w * w / 4.0 / det;
    g2 = h * w * w / 2.0 / det;
    open_circuit = 0.0;
    previous_open = 0.0;
    slope = 0.0;
    received = 0.0;
  end

  // A quiet coil is skipped.
  always @(tick) begin : step_coil
    real next_received;
    open_circuit = MUTUAL_PH * 1e-12 * (current_slope + NEIGHBOUR_RATIO * (left_slope + right_slope));
    if (open_circuit != 0.0 || previous_open != 0.0 || received != 0.0 || slope != 0.0) begin
      next_received = m11 * received + m12 * slope + g1 * (previous_open + open_circuit);
      slope = m21 * received + m22 * slope + g2 * (previous_open + open_circuit);
      received = next_received;
      previous_open = open_circuit;
      if (open_circuit == 0.0 && received * received < 1e-14 && slope * slope < 1e4) begin
        received = 0.0;
        slope = 0.0;
      end
    end
  end

endmodule
