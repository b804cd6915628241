// Real-number model of the lane: serialiser, drivers, coils, front ends, delay cells, retiming and deserialiser.
`timescale 1ps/1fs
`include "model_params.svh"
module lane_model #(
  parameter real OFFSET_DAT_MV = `AFE_OFFSET_MV,
  parameter real OFFSET_CLK_MV = `AFE_OFFSET_MV,
  parameter bit  STUCK_DAT = 1'b0,
  parameter real SKEW_PS = 0.0,
  parameter real TRANSITION_PS = `FLOP_WINDOW_PS,
  parameter real STEP_PS = 10.0,
  parameter integer SEED = 1
) (
  input  logic       clk_1g,
  input  logic       rst_tx,
  input  logic [7:0] ser_word,
  input  logic       en_clk,
  input  logic       en_data,
  input  logic       hyst_en,
  input  logic [5:0] trim_dat,
  input  logic [5:0] trim_clk,
  input  logic [5:0] delay_dat,
  input  logic [5:0] delay_clk,
  input  logic       rst_rx,
  output logic       ck250t,
  output logic       ck125t,
  output logic       latch_dat,
  output logic       latch_clk,
  output logic       ck250r,
  output logic       ck125r,
  output logic [7:0] deser_word
);

  localparam real UI_PS = 500.0;
  localparam real LOGIC_PS = 40.0;         // divider and flop clock-to-q outside the characterised cells
  localparam real QUIET_PS = 5000.0;       // after the last driver is disabled the coils are still

  // TICK
  // One step of every analog model. The drivers step first, the coils a femtosecond
  // later and the front ends after them, so each reads its input of the same step. The
  // tick stops while both drivers have been off for a while.
  logic tick_drive = 1'b0, tick_coil = 1'b0, tick_front = 1'b0;
  real now_ps = 0.0;
  real quiet_since = 0.0;

  always @(en_clk or en_data)
    if (en_clk !== 1'b1 && en_data !== 1'b1) quiet_since = $realtime;

  initial forever begin
    if (en_clk !== 1'b1 && en_data !== 1'b1 && $realtime > quiet_since + QUIET_PS)
      @(en_clk or en_data);
    #(STEP_PS - 0.002);
    now_ps = $realtime;
    tick_drive = ~tick_drive;
    #0.001;
    tick_coil = ~tick_coil;
    #0.001;
    tick_front = ~tick_front;
  end

  // TRANSMIT DIVIDERS
  // Each divider moves on the falling edge of the faster clock, as in the transmitter.
  logic ck500t = 1'b0;
  initial begin
    ck250t = 1'b0;
    ck125t = 1'b0;
  end
  always @(negedge clk_1g or posedge rst_tx)
    if (rst_tx) ck500t <= 1'b0;
    else ck500t <= #(LOGIC_PS) ~ck500t;
  always @(negedge ck500t or posedge rst_tx)
    if (rst_tx) ck250t <= 1'b0;
    else ck250t <= #(LOGIC_PS) ~ck250t;
  always @(negedge ck250t or posedge rst_tx)
    if (rst_tx) ck125t <= 1'b0;
    else ck125t <= #(LOGIC_PS) ~ck125t;

  // SERIALISER
  // The word is taken on the falling edge of ck250t, and its bits leave on the next
  // eight edges of the bench clock, bit 0 first. The clock lane's replica mux passes the
  // bench clock with the same delay.
  logic [7:0] shift = 8'h00;
  integer sent = 8;
  logic serial_data = 1'b0, serial_clock = 1'b0;

  always @(negedge ck250t) begin
    shift = ser_word;
    sent = 0;
  end

  always @(clk_1g) begin
    serial_clock <= #(LOGIC_PS) clk_1g;
    if (sent < 8) begin
      serial_data <= #(LOGIC_PS) shift[sent];
      sent = sent + 1;
    end
  end

  // AGGRESSOR
  // A neighbouring stack carries PRBS7 of its own, at its own phase, while the clock
  // driver is on. Its driver stands for the outer neighbour of both lanes, so each lane
  // sees one outer aggressor as in the stack, and one model driver serves both.
  logic aggressor = 1'b0;
  logic [6:0] aggressor_state = 7'h35;

  initial begin
    #170.0;
    forever begin
      #(UI_PS);
      aggressor_state = {aggressor_state[5:0], aggressor_state[6] ^ aggressor_state[5]};
      aggressor = aggressor_state[0];
    end
  end

  // DRIVERS
  real current_dat, slope_dat, current_clk, slope_clk, current_aggressor, slope_aggressor;

  driver_model #(.PEAK_MA(`DRIVER_PEAK_MA), .DAMPING(`DRIVER_DAMPING), .NATURAL_GRAD_S(`DRIVER_NATURAL_GRAD_S),
                 .EDGE_PS(`DRIVER_EDGE_PS), .DELAY_PS(`DRIVER_DELAY_PS), .STEP_PS(STEP_PS))
    driver_dat (.tick(tick_drive), .now_ps(now_ps), .d(serial_data), .en(en_data), .current(current_dat), .current_slope(slope_dat));
  driver_model #(.PEAK_MA(`DRIVER_PEAK_MA), .DAMPING(`DRIVER_DAMPING), .NATURAL_GRAD_S(`DRIVER_NATURAL_GRAD_S),
                 .EDGE_PS(`DRIVER_EDGE_PS), .DELAY_PS(`DRIVER_DELAY_PS), .STEP_PS(STEP_PS))
    driver_clk (.tick(tick_drive), .now_ps(now_ps), .d(serial_clock), .en(en_clk), .current(current_clk), .current_slope(slope_clk));
  driver_model #(.PEAK_MA(`DRIVER_PEAK_MA), .DAMPING(`DRIVER_DAMPING), .NATURAL_GRAD_S(`DRIVER_NATURAL_GRAD_S),
                 .EDGE_PS(`DRIVER_EDGE_PS), .DELAY_PS(`DRIVER_DELAY_PS), .STEP_PS(STEP_PS))
    driver_aggressor (.tick(tick_drive), .now_ps(now_ps), .d(aggressor), .en(en_clk), .current(current_aggressor),
                      .current_slope(slope_aggressor));

  // COILS
  // The stacks stand in the order aggressor, data, clock, aggressor.
  real received_dat, received_clk;

  channel_model #(.MUTUAL_PH(`CHANNEL_MUTUAL_PH), .NEIGHBOUR_RATIO(`CHANNEL_NEIGHBOUR_RATIO),
                  .NATURAL_GRAD_S(`CHANNEL_NATURAL_GRAD_S), .DAMPING(`CHANNEL_DAMPING), .STEP_PS(STEP_PS))
    coils_dat (.tick(tick_coil), .current_slope(slope_dat), .left_slope(slope_aggressor), .right_slope(slope_clk),
               .received(received_dat));
  channel_model #(.MUTUAL_PH(`CHANNEL_MUTUAL_PH), .NEIGHBOUR_RATIO(`CHANNEL_NEIGHBOUR_RATIO),
                  .NATURAL_GRAD_S(`CHANNEL_NATURAL_GRAD_S), .DAMPING(`CHANNEL_DAMPING), .STEP_PS(STEP_PS))
    coils_clk (.tick(tick_coil), .current_slope(slope_clk), .left_slope(slope_dat), .right_slope(slope_aggressor),
               .received(received_clk));

  // FRONT ENDS
  afe_model #(.OFFSET_MV(OFFSET_DAT_MV), .TRIM_STEP_SIGN0_MV(`AFE_TRIM_STEP_SIGN0_MV),
              .TRIM_STEP_SIGN1_MV(`AFE_TRIM_STEP_SIGN1_MV), .SET_MV(`AFE_SET_MV), .RESET_MV(`AFE_RESET_MV),
              .TAU_PS(`AFE_TAU_PS), .CHARGE_MV_PS(`AFE_CHARGE_MV_PS), .BLANK_SET_PS(`AFE_BLANK_SET_PS),
              .BLANK_RESET_PS(`AFE_BLANK_RESET_PS), .HOLD_PS(`AFE_HOLD_PS), .DELAY_RISE_PS(`AFE_DELAY_RISE_PS),
              .DELAY_FALL_PS(`AFE_DELAY_FALL_PS), .STUCK(STUCK_DAT), .STEP_PS(STEP_PS))
    afe_dat (.tick(tick_front), .now_ps(now_ps), .received(received_dat), .trim(trim_dat), .hyst_en(hyst_en), .out(latch_dat));
  afe_model #(.OFFSET_MV(OFFSET_CLK_MV), .TRIM_STEP_SIGN0_MV(`AFE_TRIM_STEP_SIGN0_MV),
              .TRIM_STEP_SIGN1_MV(`AFE_TRIM_STEP_SIGN1_MV), .SET_MV(`AFE_SET_MV), .RESET_MV(`AFE_RESET_MV),
              .TAU_PS(`AFE_TAU_PS), .CHARGE_MV_PS(`AFE_CHARGE_MV_PS), .BLANK_SET_PS(`AFE_BLANK_SET_PS),
              .BLANK_RESET_PS(`AFE_BLANK_RESET_PS), .HOLD_PS(`AFE_HOLD_PS), .DELAY_RISE_PS(`AFE_DELAY_RISE_PS),
              .DELAY_FALL_PS(`AFE_DELAY_FALL_PS), .STUCK(1'b0), .STEP_PS(STEP_PS))
    afe_clk (.tick(tick_front), .now_ps(now_ps), .received(received_clk), .trim(trim_clk), .hyst_en(hyst_en), .out(latch_clk));

  // DELAY CELLS
  logic dat, datb, ckr, ckrb;
  real skew_ps = SKEW_PS, no_skew_ps = 0.0;

  delay_model #(.BASE_PS(`DELAY_BASE_PS), .WEIGHT0_PS(`DELAY_WEIGHT0_PS), .WEIGHT1_PS(`DELAY_WEIGHT1_PS),
                .WEIGHT2_PS(`DELAY_WEIGHT2_PS), .WEIGHT3_PS(`DELAY_WEIGHT3_PS), .WEIGHT4_PS(`DELAY_WEIGHT4_PS),
                .WEIGHT5_PS(`DELAY_WEIGHT5_PS), .DUTY_PS(`DELAY_DUTY_PS), .OUTB_FALL_PS(`DELAY_OUTB_FALL_PS),
                .OUTB_RISE_PS(`DELAY_OUTB_RISE_PS))
    delay_dat_cell (.in(latch_dat), .code(delay_dat), .extra_ps(skew_ps), .out(dat), .outb(datb));
  delay_model #(.BASE_PS(`DELAY_BASE_PS), .WEIGHT0_PS(`DELAY_WEIGHT0_PS), .WEIGHT1_PS(`DELAY_WEIGHT1_PS),
                .WEIGHT2_PS(`DELAY_WEIGHT2_PS), .WEIGHT3_PS(`DELAY_WEIGHT3_PS), .WEIGHT4_PS(`DELAY_WEIGHT4_PS),
                .WEIGHT5_PS(`DELAY_WEIGHT5_PS), .DUTY_PS(`DELAY_DUTY_PS), .OUTB_FALL_PS(`DELAY_OUTB_FALL_PS),
                .OUTB_RISE_PS(`DELAY_OUTB_RISE_PS))
    delay_clk_cell (.in(latch_clk), .code(delay_clk), .extra_ps(no_skew_ps), .out(ckr), .outb(ckrb));

  // RETIMING ON BOTH CLOCK EDGES
  logic qe, qo;

  flop_model #(.CENTRE_PS(`FLOP_CENTRE_PS), .WINDOW_PS(TRANSITION_PS), .CLK_Q_PS(`FLOP_CLK_Q_PS), .SEED(SEED))
    flop_even (.d(dat), .ck(ckr), .q(qe));
  flop_model #(.CENTRE_PS(`FLOP_CENTRE_PS), .WINDOW_PS(TRANSITION_PS), .CLK_Q_PS(`FLOP_CLK_Q_PS), .SEED(SEED + 1))
    flop_odd (.d(dat), .ck(ckrb), .q(qo));

  // RECEIVE DIVIDERS
  // They run from the falling edge of the recovered clock, so that the parallel capture
  // lands half a period after the shift registers move.
  logic ck500r = 1'b0, ck250i = 1'b0;
  initial ck125r = 1'b0;
  always @(posedge ckrb or posedge rst_rx)
    if (rst_rx) ck500r <= 1'b0;
    else ck500r <= #(LOGIC_PS) ~ck500r;
  always @(posedge ck500r or posedge rst_rx)
    if (rst_rx) ck250i <= 1'b0;
    else ck250i <= #(LOGIC_PS) ~ck250i;
  always @(posedge ck250i or posedge rst_rx)
    if (rst_rx) ck125r <= 1'b0;
    else ck125r <= #(LOGIC_PS) ~ck125r;
  always @(ck250i) ck250r <= #(LOGIC_PS) ck250i;
  initial ck250r = 1'b0;

  // SHIFT REGISTERS, EVEN AND ODD BITS
  logic [3:0] even = 4'h0, odd = 4'h0;
  always @(posedge ckr) begin
    even <= #(LOGIC_PS) {even[2:0], qe};
    odd <= #(LOGIC_PS) {odd[2:0], qo};
  end

  // PARALLEL CAPTURE
  // w0 is the oldest bit of the word.
  initial deser_word = 8'h00;
  always @(posedge ck250r)
    deser_word <= #(LOGIC_PS) {odd[0], even[0], odd[1], even[1], odd[2], even[2], odd[3], even[3]};

endmodule
