// Behavioural lane with the ports of the lane model, for unit runs of the logic.
`timescale 1ps / 1fs
module lane_standin #(
    parameter real OFFSET_DAT_MV = 6.0,
    parameter real OFFSET_CLK_MV = -9.0,
    parameter real TRIM_STEP_MV  = 2.5,
    parameter bit  STUCK_DAT     = 1'b0,
    parameter real SKEW_PS       = 0.0,
    parameter real TRANSITION_PS = 40.0,
    parameter real DELAY_BASE_PS = 123.7,
    parameter real DELAY_STEP_PS = 20.0,
    parameter int  SEED          = 7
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

    // TRANSMIT DIVIDERS AND SERIALISER
    logic [2:0] tx_divider;
    logic       tx_bit;

    always @(posedge clk_1g or posedge rst_tx)
        if (rst_tx)
            tx_divider <= 3'd0;
        else
            tx_divider <= tx_divider + 3'd1;

    assign ck250t = tx_divider[1];
    assign ck125t = tx_divider[2];

    initial tx_bit = 1'b0;

    always @(posedge ck250t) begin
        logic [7:0] word;
        word = ser_word;
        for (int i = 0; i < 8; i++)
            tx_bit <= #(1000.0 + 500.0 * i) word[i];
    end

    // FRONT ENDS
    function automatic real trim_mv(input logic [5:0] code);
        trim_mv = (code[5] ? -1.0 : 1.0) * TRIM_STEP_MV * code[4:0];
    endfunction

    logic data_line;
    logic clock_line;

    always @(tx_bit) data_line <= #300 tx_bit;
    always @(clk_1g) clock_line <= #300 clk_1g;

    initial begin
        latch_dat = 1'b0;
        latch_clk = 1'b0;
    end

    always @(data_line or en_data or hyst_en or trim_dat)
        if (STUCK_DAT)
            latch_dat = 1'b0;
        else if (en_data)
            latch_dat = data_line;
        else if (!hyst_en)
            latch_dat = OFFSET_DAT_MV + trim_mv(trim_dat) > 0.0;

    always @(clock_line or en_clk or hyst_en or trim_clk)
        if (en_clk)
            latch_clk = clock_line;
        else if (!hyst_en)
            latch_clk = OFFSET_CLK_MV + trim_mv(trim_clk) > 0.0;

    // DELAYS AND RETIMING
    logic data_at_flop;
    logic clock_at_flop;
    realtime data_changed;
    int seed;

    initial begin
        data_changed = 0.0;
        seed = SEED;
    end

    always @(latch_dat) data_at_flop <= #(DELAY_BASE_PS + DELAY_STEP_PS * delay_dat + SKEW_PS) latch_dat;
    always @(data_at_flop) data_changed = $realtime;
    always @(latch_clk) clock_at_flop <= #(120.0 + DELAY_STEP_PS * delay_clk + TRANSITION_PS / 2.0) latch_clk;

    // Both edges of the recovered clock sample; inside the transition region the bit is random.
    logic       sampled;
    logic [7:0] shift;
    logic [2:0] rx_divider;

    always @(clock_at_flop) begin
        logic [31:0] draw;
        draw = $random(seed);
        if ($realtime - data_changed < TRANSITION_PS)
            sampled = draw[9];
        else
            sampled = data_at_flop;
        shift = {sampled, shift[7:1]};
    end

    always @(posedge clock_at_flop or posedge rst_rx)
        if (rst_rx)
            rx_divider <= 3'd0;
        else
            rx_divider <= rx_divider + 3'd1;

    assign ck250r = rx_divider[1];
    assign ck125r = rx_divider[2];

    initial deser_word = 8'h00;

    always @(posedge ck250r) deser_word <= shift;

endmodule
