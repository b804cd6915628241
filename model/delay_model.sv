// Switched-load delay cell: code 0 delay plus the weight of each bit that is set, each edge with its own offset.
`timescale 1ps/1fs
module delay_model #(
  parameter real BASE_PS = 2400.0,
  parameter real WEIGHT0_PS = 20.0,
  parameter real WEIGHT1_PS = 40.0,
  parameter real WEIGHT2_PS = 80.0,
  parameter real WEIGHT3_PS = 160.0,
  parameter real WEIGHT4_PS = 320.0,
  parameter real WEIGHT5_PS = 640.0,
  parameter real DUTY_PS = 0.0,        // rising input edge's delay less the falling one's
  parameter real OUTB_FALL_PS = 0.0,   // outb's falling edge less out's rising edge
  parameter real OUTB_RISE_PS = 0.0    // outb's rising edge less out's falling edge
) (
  input  logic       in,
  input  logic [5:0] code,
  input  real        extra_ps,
  output logic       out,
  output logic       outb
);

  function automatic real delay_ps(input logic [5:0] value);
    delay_ps = BASE_PS + WEIGHT0_PS * value[0] + WEIGHT1_PS * value[1] + WEIGHT2_PS * value[2]
             + WEIGHT3_PS * value[3] + WEIGHT4_PS * value[4] + WEIGHT5_PS * value[5];
  endfunction

  initial begin
    out = 1'b0;
    outb = 1'b1;
  end

  // Transport delay: every edge keeps its own delay, taken at the code it enters with.
  // The base delay is the mean of both edges, so each edge moves by half the duty error.
  always @(in) begin : launch
    real wait_ps;
    wait_ps = delay_ps(code) + extra_ps + (in ? DUTY_PS : -DUTY_PS) / 2.0;
    out <= #(wait_ps) in;
    outb <= #(wait_ps + (in ? OUTB_FALL_PS : OUTB_RISE_PS)) ~in;
  end

endmodule
