// Retiming flop: samples at its window centre, a random bit for a transition inside the window.
`timescale 1ps/1fs
module flop_model #(
  parameter real CENTRE_PS = 0.0,
  parameter real WINDOW_PS = 10.0,
  parameter real CLK_Q_PS = 150.0,
  parameter integer SEED = 1
) (
  input  logic d,
  input  logic ck,
  output logic q
);

  // The last data transitions, newest first
  localparam integer KEPT = 8;
  real changed_at [KEPT];
  logic changed_to [KEPT];
  integer seed, k;

  initial begin
    seed = SEED;
    q = 1'b0;
    for (k = 0; k < KEPT; k = k + 1) begin
      changed_at[k] = -1e30;
      changed_to[k] = 1'b0;
    end
  end

  always @(d) begin
    for (k = KEPT - 1; k > 0; k = k - 1) begin
      changed_at[k] = changed_at[k - 1];
      changed_to[k] = changed_to[k - 1];
    end
    changed_at[0] = $realtime;
    changed_to[0] = d;
  end

  // The decision waits until the window has closed, which a clock-to-q longer than the
  // window's far side guarantees.
  always @(posedge ck) begin : sample
    real sampling, settle;
    logic level, unsure;
    integer index;
    sampling = $realtime + CENTRE_PS;
    settle = CENTRE_PS + WINDOW_PS / 2.0;
    if (settle < CLK_Q_PS) settle = CLK_Q_PS;
    #(settle);
    level = d;
    unsure = 1'b0;
    for (index = 0; index < KEPT; index = index + 1) begin
      if (changed_at[index] > sampling) level = ~changed_to[index];
      if (changed_at[index] > sampling - WINDOW_PS / 2.0 && changed_at[index] < sampling + WINDOW_PS / 2.0)
        unsure = 1'b1;
    end
    if (unsure) level = $random(seed);
    q <= level;
  end

endmodule
