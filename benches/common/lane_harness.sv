// Both dies' logic on the lane model, run from the bench clocks.
`timescale 1ps / 1fs
`include "model_params.svh"
module lane_harness #(
    parameter real    OFFSET_DAT_MV = `AFE_OFFSET_MV,
    parameter real    OFFSET_CLK_MV = `AFE_OFFSET_MV,
    parameter bit     STUCK_DAT     = 1'b0,
    parameter real    SKEW_PS       = 0.0,
    parameter real    STEP_PS       = 10.0,
    parameter integer SEED          = 1
) (
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic [5:0]  lane_delay_clk,   // clock delay code as the lane receives it
    input  logic [7:0]  rx_deser_word,    // recovered word as the receiving die receives it
    output logic [5:0]  delay_clk,        // clock delay code that the receiving die sets
    output logic [7:0]  deser_word        // recovered word that the lane delivers
);

    // CLOCKS
    // Both reference clocks come from one source, so the 125 MHz edges keep a
    // fixed phase to the 1 GHz clock, as they do in the stack.
    logic clk_1g = 1'b0;
    logic ref_clk = 1'b0;

    always #500 clk_1g = ~clk_1g;
    initial begin
        #1250;
        forever #4000 ref_clk = ~ref_clk;
    end

    // DIES AND LANE
    logic [7:0]  ser_word;
    logic        en_clk, en_data;
    logic        ck250t, ck125t, ck250r, ck125r;
    logic        latch_dat, latch_clk;
    logic [31:0] reg_rdata;
    logic [5:0]  trim_dat, trim_clk, delay_dat;
    logic        hyst_en, rst_rx, done, fail;
    logic [2:0]  fail_cause;
    logic [3:0]  state;

    tx_top tx (
        .ck125t(ck125t), .ck250t(ck250t), .rst_n(rst_n),
        .ser_word(ser_word), .en_clk(en_clk), .en_data(en_data)
    );

    lane_model #(
        .OFFSET_DAT_MV(OFFSET_DAT_MV), .OFFSET_CLK_MV(OFFSET_CLK_MV),
        .STUCK_DAT(STUCK_DAT), .SKEW_PS(SKEW_PS), .STEP_PS(STEP_PS), .SEED(SEED)
    ) lane (
        .clk_1g(clk_1g), .rst_tx(~rst_n), .ser_word(ser_word),
        .en_clk(en_clk), .en_data(en_data), .hyst_en(hyst_en),
        .trim_dat(trim_dat), .trim_clk(trim_clk), .delay_dat(delay_dat), .delay_clk(lane_delay_clk),
        .rst_rx(rst_rx),
        .ck250t(ck250t), .ck125t(ck125t), .latch_dat(latch_dat), .latch_clk(latch_clk),
        .ck250r(ck250r), .ck125r(ck125r), .deser_word(deser_word)
    );

    rx_top rx (
        .ref_clk(ref_clk), .rst_n(rst_n), .ck250r(ck250r), .ck125r(ck125r),
        .deser_word(rx_deser_word), .latch_dat(latch_dat), .latch_clk(latch_clk),
        .reg_write(reg_write), .reg_read(reg_read), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .trim_dat(trim_dat), .trim_clk(trim_clk), .delay_clk(delay_clk), .delay_dat(delay_dat),
        .hyst_en(hyst_en), .rst_rx(rst_rx),
        .done(done), .fail(fail), .fail_cause(fail_cause), .state(state)
    );

endmodule
