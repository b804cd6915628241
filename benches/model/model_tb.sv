// Bring-up, training and a PRBS run of both dies' logic on the lane model.
`timescale 1ps / 1fs
module model_tb;

    parameter integer TRAIN_LIMIT = 6000;   // word clocks allowed for training
    parameter integer RUN_WORDS   = 160;    // 16-bit words of the PRBS run
    parameter integer SEED        = 1;

    // RESET AND REGISTER PORT
    logic        rst_n = 1'b1;
    logic        reg_write = 1'b0, reg_read = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] reg_wdata = 32'd0;
    logic [5:0]  delay_clk;
    logic [7:0]  deser_word;

    lane_harness #(.SEED(SEED)) harness (
        .rst_n(rst_n), .reg_write(reg_write), .reg_read(reg_read), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .lane_delay_clk(delay_clk), .rx_deser_word(deser_word),
        .delay_clk(delay_clk), .deser_word(deser_word)
    );

    // PRBS RUN RECORDS
    // Recovered words, the delay cells' outputs with their new levels and the received
    // pulses, from the end of training to the end of the run.
    integer words_file, edges_file;
    logic logging = 1'b0;
    real pulse_start = 0.0, pulse_peak = 0.0, least_pulse_mv = 1e9;
    integer pulse_sign = 0;
    localparam real WATCH_OPEN_PS = `DRIVER_DELAY_PS - 1.0;
    logic watching = 1'b0;

    always @(posedge harness.ck250r)
        if (logging) #2000 $fdisplay(words_file, "%b", deser_word);

    always @(harness.lane.dat)
        if (logging) $fdisplay(edges_file, "data %.3f %0d", $realtime, harness.lane.dat);

    always @(harness.lane.ckr)
        if (logging) $fdisplay(edges_file, "clock %.3f %0d", $realtime, harness.lane.ckr);

    always @(harness.lane.ckrb)
        if (logging) $fdisplay(edges_file, "clockb %.3f %0d", $realtime, harness.lane.ckrb);

    // Leading lobe of each data transition, looked for from the driver's delay to 400 ps
    // after it, as the lane bench looks at the transistor lane.
    always @(harness.lane.serial_data) begin
        if (logging && pulse_sign != 0 && pulse_peak < least_pulse_mv) least_pulse_mv = pulse_peak;
        pulse_sign = harness.lane.serial_data ? 1 : -1;
        pulse_start = $realtime + `DRIVER_DELAY_PS;
        pulse_peak = 0.0;
        if (WATCH_OPEN_PS > 0.0) begin
            watching <= #(WATCH_OPEN_PS) 1'b1;
            watching <= #(`DRIVER_DELAY_PS + 401.0) 1'b0;
        end else begin
            watching = 1'b1;
        end
    end

    // The lobe is read at each front-end tick only while watching, which starts 1 ps
    // before the window and ends 1 ps after it, so a tick on either end is read as
    // before. Transitions come at least one bit time apart, so windows never overlap. A
    // driver delay under 1 ps leaves watching on for good.
    always @(posedge watching)
        while (watching) begin
            @(harness.lane.tick_front);
            if (pulse_sign != 0 && $realtime >= pulse_start && $realtime <= pulse_start + 400.0
                && 1e3 * pulse_sign * harness.lane.received_dat > pulse_peak)
                pulse_peak = 1e3 * pulse_sign * harness.lane.received_dat;
        end

    // BRING-UP TRACE
    // With +trace=FILE, one line a reference clock after reset and one a checked delay code.
    integer trace_file = 0;
    integer trace_clocks = 0;
    string trace_name;

    initial
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace_file = $fopen(trace_name, "w");
            if (trace_file == 0) $display("error: cannot open the trace file %s", trace_name);
        end

    always @(negedge harness.ref_clk)
        if (trace_file != 0 && rst_n) begin
            trace_clocks = trace_clocks + 1;
            $fdisplay(trace_file, "clock %0d %0d %0d %0d %0d %0d %0d %0d", trace_clocks, harness.state,
                      harness.rx.trim_clock_lane, harness.rx.trim_busy, harness.rx.trim_code,
                      harness.trim_clk, harness.trim_dat, delay_clk);
        end

    // Read on the rising edge, before the search moves to the next code
    always @(posedge harness.ref_clk)
        if (trace_file != 0 && harness.rx.search.code_checked)
            $fdisplay(trace_file, "code %0d %0d", harness.rx.search.code, harness.rx.search.code_errors);

    // REGISTER READ
    task automatic read_register(input logic [3:0] address, output logic [31:0] value);
        @(negedge harness.ref_clk);
        reg_addr = address;
        reg_read = 1'b1;
        @(negedge harness.ref_clk);
        reg_read = 1'b0;
        @(negedge harness.ref_clk);
        value = harness.reg_rdata;
    endtask

    // BRING-UP, TRAINING AND RUN
    integer clocks;
    logic [31:0] errors_before, errors_after;

    initial begin
        words_file = $fopen("words.txt", "w");
        edges_file = $fopen("edges.txt", "w");
        // A falling edge of the power-on reset reaches every asynchronous reset.
        #1000;
        rst_n = 1'b0;
        #19000;
        @(negedge harness.ref_clk);
        rst_n = 1'b1;

        clocks = 0;
        while (!harness.done && !harness.fail && clocks < TRAIN_LIMIT) begin
            @(posedge harness.ref_clk);
            clocks = clocks + 1;
        end
        $display("train_clocks = %0d", clocks);
        $display("trained = %0d", harness.done);
        $display("failed = %0d", harness.fail);
        $display("fail_cause = %0d", harness.fail_cause);
        $display("state = %0d", harness.state);
        $display("trim_dat = %0d", harness.trim_dat);
        $display("trim_clk = %0d", harness.trim_clk);
        $display("delay_clk = %0d", delay_clk);
        $display("delay_dat = %0d", harness.delay_dat);
        if (trace_file != 0)
            $fdisplay(trace_file, "search %0d %0d %0d %0d %0d", harness.done, harness.rx.search.no_eye,
                      harness.rx.search.left_edge, harness.rx.search.right_edge, delay_clk);

        if (harness.done) begin
            read_register(4'd5, errors_before);
            harness.lane.afe_dat.least_overdrive_mv = 1e9;
            harness.lane.afe_clk.least_overdrive_mv = 1e9;
            harness.lane.afe_dat.least_slope_mv_ps = 1e9;
            harness.lane.afe_clk.least_slope_mv_ps = 1e9;
            logging = 1'b1;
            repeat (RUN_WORDS) @(posedge harness.ref_clk);
            logging = 1'b0;
            read_register(4'd5, errors_after);
            $display("checker_errors = %0d", errors_after[15:0] - errors_before[15:0]);
            $display("pulse_mv = %.4f", least_pulse_mv);
            $display("overdrive_dat_mv = %.4f", harness.lane.afe_dat.least_overdrive_mv);
            $display("overdrive_clk_mv = %.4f", harness.lane.afe_clk.least_overdrive_mv);
            $display("slope_dat_mv_ps = %.5f", harness.lane.afe_dat.least_slope_mv_ps);
            $display("slope_clk_mv_ps = %.5f", harness.lane.afe_clk.least_slope_mv_ps);
        end
        $fclose(words_file);
        $fclose(edges_file);
        if (trace_file != 0) $fclose(trace_file);
        $finish;
    end

endmodule
