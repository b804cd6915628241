// Receive logic of the memory die.
module rx_top (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        ck250r,
    input  logic        ck125r,
    input  logic [7:0]  deser_word,
    input  logic        latch_dat,
    input  logic        latch_clk,
    // register port
    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    // front ends and delays
    output logic [5:0]  trim_dat,
    output logic [5:0]  trim_clk,
    output logic [5:0]  delay_clk,
    output logic [5:0]  delay_dat,
    output logic        hyst_en,
    output logic        rst_rx,
    // status
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_cause,
    output logic [3:0]  state
);

    // RESET RELEASE
    // The recovered clocks stop while the receive dividers are held, so their
    // domains stay in reset until those clocks run.
    logic [1:0] ref_reset;
    logic [1:0] byte_reset;
    logic [1:0] word_reset;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_reset <= 2'b00;
        else
            ref_reset <= {ref_reset[0], 1'b1};
    end

    always_ff @(posedge ck250r or negedge rst_n) begin
        if (!rst_n)
            byte_reset <= 2'b00;
        else
            byte_reset <= {byte_reset[0], 1'b1};
    end

    always_ff @(posedge ck125r or negedge rst_n) begin
        if (!rst_n)
            word_reset <= 2'b00;
        else
            word_reset <= {word_reset[0], 1'b1};
    end

    // RECOVERED WORDS AND CHECK
    logic [15:0] word;
    logic        beat;
    logic        request;
    logic        clear;
    logic        acknowledge;
    logic [15:0] count_held;

    rx_gearbox gearbox (
        .ck250     (ck250r),
        .ck125     (ck125r),
        .byte_rst_n(byte_reset[1]),
        .word_rst_n(word_reset[1]),
        .deser_word(deser_word),
        .word      (word),
        .beat      (beat)
    );

    prbs7_check check (
        .clk        (ck125r),
        .rst_n      (word_reset[1]),
        .word       (word),
        .request    (request),
        .clear      (clear),
        .acknowledge(acknowledge),
        .count_held (count_held)
    );

    // CONTROL
    logic        restart;
    logic        manual;
    logic [15:0] timeout;
    logic [5:0]  manual_trim_dat;
    logic [5:0]  manual_trim_clk;
    logic [5:0]  manual_delay;
    logic [3:0]  fail_state;
    logic        trim_start;
    logic        trim_stop;
    logic        trim_clock_lane;
    logic        trim_busy;
    logic        trim_listening;
    logic        trim_done;
    logic        trim_not_quiet;
    logic        trim_out_of_range;
    logic        trim_hyst_en;
    logic [5:0]  trim_code;
    logic [5:0]  trained_trim_dat;
    logic [5:0]  trained_trim_clk;
    logic        search_start;
    logic        search_stop;
    logic        search_busy;
    logic        search_done;
    logic        search_no_eye;
    logic [5:0]  search_code;
    logic [5:0]  left_edge;
    logic [5:0]  right_edge;
    logic        code_checked;
    logic [15:0] code_errors;
    logic [15:0] errors;
    logic        in_manual;

    regs registers (
        .clk            (ref_clk),
        .rst_n          (ref_reset[1]),
        .reg_write      (reg_write),
        .reg_read       (reg_read),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .restart        (restart),
        .manual         (manual),
        .timeout        (timeout),
        .manual_trim_dat(manual_trim_dat),
        .manual_trim_clk(manual_trim_clk),
        .manual_delay   (manual_delay),
        .state          (state),
        .done           (done),
        .fail           (fail),
        .fail_cause     (fail_cause),
        .fail_state     (fail_state),
        .trim_dat       (trim_dat),
        .trim_clk       (trim_clk),
        .delay_clk      (delay_clk),
        .left_edge      (left_edge),
        .right_edge     (right_edge),
        .errors         (errors)
    );

    sequencer control (
        .clk              (ref_clk),
        .rst_n            (ref_reset[1]),
        .restart          (restart),
        .manual           (manual),
        .timeout          (timeout),
        .trim_start       (trim_start),
        .trim_stop        (trim_stop),
        .trim_clock_lane  (trim_clock_lane),
        .trim_busy        (trim_busy),
        .trim_listening   (trim_listening),
        .trim_done        (trim_done),
        .trim_not_quiet   (trim_not_quiet),
        .trim_out_of_range(trim_out_of_range),
        .trim_code        (trim_code),
        .trim_clk         (trained_trim_clk),
        .trim_dat         (trained_trim_dat),
        .beat             (beat),
        .latch_dat        (latch_dat),
        .search_start     (search_start),
        .search_stop      (search_stop),
        .search_busy      (search_busy),
        .search_done      (search_done),
        .search_no_eye    (search_no_eye),
        .rst_rx           (rst_rx),
        .state            (state),
        .fail_state       (fail_state),
        .done             (done),
        .fail             (fail),
        .fail_cause       (fail_cause)
    );

    offset_cal trim (
        .clk         (ref_clk),
        .rst_n       (ref_reset[1]),
        .start       (trim_start),
        .stop        (trim_stop),
        .clock_lane  (trim_clock_lane),
        .latch_clk   (latch_clk),
        .latch_dat   (latch_dat),
        .beat        (beat),
        .listening   (trim_listening),
        .hyst_en     (trim_hyst_en),
        .code        (trim_code),
        .busy        (trim_busy),
        .done        (trim_done),
        .not_quiet   (trim_not_quiet),
        .out_of_range(trim_out_of_range)
    );

    delay_search search (
        .clk         (ref_clk),
        .rst_n       (ref_reset[1]),
        .start       (search_start),
        .stop        (search_stop),
        .busy        (search_busy),
        .done        (search_done),
        .no_eye      (search_no_eye),
        .code        (search_code),
        .left_edge   (left_edge),
        .right_edge  (right_edge),
        .code_checked(code_checked),
        .code_errors (code_errors),
        .errors      (errors),
        .request     (request),
        .clear       (clear),
        .acknowledge (acknowledge),
        .count_held  (count_held)
    );

    // OUTPUTS
    assign in_manual = state == 4'd8;
    assign trim_dat  = in_manual ? manual_trim_dat : trained_trim_dat;
    assign trim_clk  = in_manual ? manual_trim_clk : trained_trim_clk;
    assign delay_clk = in_manual ? manual_delay : search_code;
    assign delay_dat = 6'd32;
    assign hyst_en   = trim_hyst_en;

`ifndef SYNTHESIS
    // Hysteresis is off only in a trim state, or on the clock after a failure left one.
    logic trimming, was_trimming;

    assign trimming = state == 4'd1 || state == 4'd2;

    always @(posedge ref_clk) begin
        was_trimming <= trimming;
        if (ref_reset[1])
            assert (trim_hyst_en || trimming || was_trimming)
                else $error("ASSERT rx_top: hysteresis off outside the trims in state %0d", state);
    end
`endif

endmodule
