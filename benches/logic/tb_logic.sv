// Closed-loop bench of both dies' logic around the lane.
`timescale 1ps / 1fs
module tb_logic;

    // Lane settings of the case, set at compile time; each reaches the lane only
    // with its LANE_ macro defined, so the lane keeps its own value otherwise. A trip
    // point is the offset in trim codes of the DAC half that takes it out, positive for
    // the sign-high half, so every case keeps its place in the range whatever the step.
    parameter real TRIP_DAT  = 1.0;
    parameter real TRIP_CLK  = -1.0;
    parameter bit  STUCK_DAT = 1'b0;
    parameter real SKEW_PS   = 0.0;
    parameter real STEP_PS   = 20.0;     // model step, closures within a code of a 10 ps step

`include "model_params.svh"
    localparam real TRIM_STEP_SIGN0_MV = `AFE_TRIM_STEP_SIGN0_MV;
    localparam real TRIM_STEP_SIGN1_MV = `AFE_TRIM_STEP_SIGN1_MV;
    localparam real OFFSET_DAT_MV = TRIP_DAT > 0.0 ? -TRIM_STEP_SIGN1_MV * TRIP_DAT : TRIM_STEP_SIGN0_MV * TRIP_DAT;
    localparam real OFFSET_CLK_MV = TRIP_CLK > 0.0 ? -TRIM_STEP_SIGN1_MV * TRIP_CLK : TRIM_STEP_SIGN0_MV * TRIP_CLK;

    // FRONT END NOISE
    // The comparator noise that .noise gives, each front end with a seed of its own.
    defparam harness.lane.afe_dat.NOISE_MV = `AFE_NOISE_MV;
    defparam harness.lane.afe_clk.NOISE_MV = `AFE_NOISE_MV;
    defparam harness.lane.afe_dat.SEED = 101;
    defparam harness.lane.afe_clk.SEED = 202;

    // RESET AND REGISTER PORT
    logic        rst_n;
    logic        reg_write = 1'b0, reg_read = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] reg_wdata = 32'd0;

    // Reset falls from unknown at time zero, so that every asynchronous reset sees its edge
    initial rst_n = 1'b0;

    // NARROW CLOSURE
    // The lane's edges spread over several delay steps, so a closure narrower than one
    // step is made here: the lane's clock delay is held at a clean code and the recovered
    // bits are slipped by one bit each time the trained code crosses a bit boundary.
    localparam int HOLD_CODE = 20;       // clean code of the lane's clock delay
    localparam int CODES_A_BIT = 25;     // about 500 ps at 20 ps a code
    localparam int SLIP_PHASE = 12;

    bit          narrow_closure = 1'b0;
    bit          inverted = 1'b0;       // every recovered bit inverted, so every code errs
    logic [5:0]  delay_clk, lane_delay_clk;
    logic [7:0]  deser_word, rx_deser_word;
    logic [23:0] recovered_bits = '0;    // oldest bit at the bottom

    always @(negedge harness.ck250r) recovered_bits <= {deser_word, recovered_bits[23:8]};

    always_comb begin
        int slip;
        slip = (delay_clk + SLIP_PHASE) / CODES_A_BIT;
        lane_delay_clk = narrow_closure ? 6'(HOLD_CODE) : delay_clk;
        rx_deser_word  = narrow_closure ? recovered_bits[16 - slip +: 8] : deser_word;
        if (inverted)
            rx_deser_word = ~deser_word;
    end

    lane_harness #(
        .STUCK_DAT(STUCK_DAT), .SKEW_PS(SKEW_PS), .STEP_PS(STEP_PS)
`ifdef LANE_TRIP_DAT
        , .OFFSET_DAT_MV(OFFSET_DAT_MV)
`endif
`ifdef LANE_TRIP_CLK
        , .OFFSET_CLK_MV(OFFSET_CLK_MV)
`endif
    ) harness (
        .rst_n(rst_n), .reg_write(reg_write), .reg_read(reg_read), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .lane_delay_clk(lane_delay_clk), .rx_deser_word(rx_deser_word),
        .delay_clk(delay_clk), .deser_word(deser_word)
    );

    // STATES AND CAUSES
    localparam logic [3:0] TRIM_CLK = 4'd1, TRIM_DAT = 4'd2, CLK_DETECT = 4'd3,
                           DAT_DETECT = 4'd4, SEARCH = 4'd5, RUN = 4'd6, FAILED = 4'd7;
    localparam logic [2:0] NOT_QUIET = 3'd1, OUT_OF_RANGE = 3'd2, TIMEOUT = 3'd3, NO_EYE = 3'd4;
    localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, TRIM_DATA_REG = 4'd2, TRIM_CLK_REG = 4'd3,
                           DELAY = 4'd4, ERRORS = 4'd5, TIMEOUT_REG = 4'd6;

    // CHECKS
    int checks = 0;
    int failed = 0;
    string case_name;

    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass)
            failed++;
        $display("CHECK %s %s %s %s", case_name, name, pass ? "PASS" : "FAIL", detail);
    endtask

    // REGISTER ACCESS
    task automatic write_reg(input logic [3:0] address, input logic [31:0] value);
        @(negedge harness.ref_clk);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge harness.ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [31:0] value);
        @(negedge harness.ref_clk);
        reg_addr = address;
        reg_read = 1'b1;
        @(negedge harness.ref_clk);
        reg_read = 1'b0;
        value = harness.reg_rdata;
    endtask

    // RESET TEST
    int unknown_outputs = 0;

    function automatic int count_unknown();
        logic [76:0] outputs;
        int count = 0;
        outputs = {harness.ser_word, harness.en_clk, harness.en_data, harness.reg_rdata,
                   harness.trim_dat, harness.trim_clk, delay_clk, harness.delay_dat, harness.hyst_en,
                   harness.rst_rx, harness.done, harness.fail, harness.fail_cause, harness.state};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    // Reset is held for about 100 ns and every output is read at each reference clock
    // in it and for 64 clocks after its release, while the case goes on; the worst
    // reading counts.
    localparam int RELEASE_CLOCKS = 64;
    int release_clocks_read = 0;

    task automatic read_outputs();
        @(negedge harness.ref_clk);
        if (count_unknown() > unknown_outputs)
            unknown_outputs = count_unknown();
    endtask

    task automatic reset_dies();
        rst_n = 1'b0;
        repeat (12) read_outputs();
        @(posedge harness.ref_clk);
        #1000;
        rst_n = 1'b1;
        fork
            repeat (RELEASE_CLOCKS) begin
                read_outputs();
                release_clocks_read++;
            end
        join_none

        // The register block leaves reset through its synchroniser
        repeat (8) @(posedge harness.ref_clk);
    endtask

    // HYSTERESIS AND QUIET WINDOW
    // Hysteresis is off only in a trim state, or on the clock after leaving one, and
    // never once the transmitter may be on.
    localparam int QUIET_CLOCKS = 1024;
    int  clocks_since_reset = 0;
    bit  trimming_before = 1'b0;
    int  hysteresis_faults = 0;
    int  quiet_faults = 0;

    always @(posedge harness.ref_clk) begin
        bit trimming;
        trimming = harness.state == TRIM_CLK || harness.state == TRIM_DAT;
        if (!rst_n) begin
            clocks_since_reset = 0;
        end else begin
            clocks_since_reset++;
            if (harness.hyst_en !== 1'b1 && !trimming && !trimming_before)
                hysteresis_faults++;
            if (harness.hyst_en !== 1'b1 && clocks_since_reset > QUIET_CLOCKS)
                quiet_faults++;
        end
        trimming_before = trimming;
    end

    // SEARCH TABLE
    // Errors of each code as the search reports them; the bench finds its own
    // centre from them and holds the trained code to it.
    int code_errors[64];
    int codes_seen = 0;

    task automatic clear_table();
        for (int code = 0; code < 64; code++)
            code_errors[code] = -1;
        codes_seen = 0;
    endtask

    always @(posedge harness.ref_clk)
        if (rst_n && harness.rx.search.code_checked) begin
            code_errors[harness.rx.search.code] = harness.rx.search.code_errors;
            codes_seen++;
        end

    // One character a code: '.' clean, a digit for fewer than ten errors, '#' for more
    function automatic string table_line();
        string line = "";
        for (int code = 0; code < 64; code++)
            if (code_errors[code] < 0)
                line = {line, "?"};
            else if (code_errors[code] == 0)
                line = {line, "."};
            else if (code_errors[code] < 10)
                line = {line, $sformatf("%0d", code_errors[code])};
            else
                line = {line, "#"};
        return line;
    endfunction

    function automatic int closures();
        int count = 0;
        for (int code = 0; code < 64; code++)
            if (code_errors[code] != 0 && (code == 0 || code_errors[code - 1] == 0))
                count++;
        return count;
    endfunction

    task automatic expected_eye(output int found, output int left, output int right, output int centre);
        int start = -1;
        int best = 0;
        bit closed = 0;
        found = 0;
        left = 0;
        right = 0;
        centre = 0;
        for (int code = 0; code < 64; code++) begin
            if (code_errors[code] == 0) begin
                if (start < 0)
                    start = code;
            end else begin
                if (closed && start >= 0 && code - start > best) begin
                    best = code - start;
                    left = start;
                    right = code - 1;
                end
                closed = 1;
                start = -1;
            end
        end
        found = best > 0;
        centre = left + (right - left) / 2;
    endtask

    // INDEPENDENT PRBS CHECK OF THE RECOVERED WORDS
    // A reference PRBS7 locked to the gearbox output, counting bit errors.
    logic [6:0] reference_history;
    bit         counting = 0;
    int         word_bit_errors = 0;
    int         words_checked = 0;

    always @(posedge harness.ck125r) begin
        logic [15:0] word;
        logic [6:0]  history;
        word = harness.rx.word;
        if (counting) begin
            history = reference_history;
            for (int i = 0; i < 16; i++) begin
                logic expected;
                expected = history[1] ^ history[0];
                if (word[i] !== expected)
                    word_bit_errors++;
                history = {expected, history[6:1]};
            end
            reference_history = history;
            words_checked++;
        end else begin
            reference_history = word[15:9];
        end
    end

    // RUNS
    int words_limit;
    int train_clocks;

    task automatic wait_for_end(input int limit_clocks);
        int clocks = 0;
        while (!harness.done && !harness.fail && clocks < limit_clocks) begin
            @(posedge harness.ref_clk);
            clocks++;
        end
        train_clocks = clocks;
    endtask

    task automatic expect_failure(input logic [2:0] cause, input logic [3:0] where);
        logic [31:0] status;
        read_reg(STATUS, status);
        check("fails", status[5] === 1'b1 && harness.fail === 1'b1 && harness.done === 1'b0,
              $sformatf("status %h", status));
        check("cause", status[8:6] === cause, $sformatf("cause %0d, expected %0d", status[8:6], cause));
        check("state", status[12:9] === where, $sformatf("failed in state %0d, expected %0d", status[12:9], where));
    endtask

    // The code nearest the trip point: the sign of the untrimmed latch and the
    // magnitude rounded. A trip point within about two noise rms of half a step past a
    // code may end on either code, so the cases keep their trip points out of that band.
    function automatic logic [5:0] expected_trim(input real trip);
        logic sign;
        real magnitude;
        int nearest;
        sign = trip > 0.0;
        magnitude = sign ? trip : -trip;
        nearest = $rtoi(magnitude + 0.5);
        if (nearest > 31)
            nearest = 31;
        return {sign, 5'(nearest)};
    endfunction

    function automatic real step_of(input logic [5:0] code);
        return code[5] ? TRIM_STEP_SIGN1_MV : TRIM_STEP_SIGN0_MV;
    endfunction

    function automatic real residual_mv(input real offset_mv, input logic [5:0] code);
        return offset_mv + step_of(code) * code[4:0];
    endfunction

    task automatic expect_trim(input string name, input real trip, input real offset_mv,
                               input logic [5:0] code, input logic [5:0] applied);
        logic [5:0] want;
        real residual, half;
        want = expected_trim(trip);
        residual = residual_mv(offset_mv, code);
        half = (code[5] ? -TRIM_STEP_SIGN1_MV : TRIM_STEP_SIGN0_MV) / 2.0;
        $display("TRIM %s %s %0d residual %.2f mV", case_name, name, code, residual);
        check(name, code == want && code == applied && residual <= half && residual >= -half,
              $sformatf("code %0d, expected %0d, residual %.2f mV against half a step of %.2f mV",
                        code, want, residual, half));
    endtask

    task automatic expect_trims();
        logic [31:0] code_dat, code_clk;
        read_reg(TRIM_DATA_REG, code_dat);
        read_reg(TRIM_CLK_REG, code_clk);
        expect_trim("trim_data", TRIP_DAT, OFFSET_DAT_MV, code_dat[5:0], harness.trim_dat);
        expect_trim("trim_clock", TRIP_CLK, OFFSET_CLK_MV, code_clk[5:0], harness.trim_clk);
    endtask

    task automatic expect_hysteresis();
        check("hysteresis", hysteresis_faults == 0 && quiet_faults == 0,
              $sformatf("%0d clocks with hysteresis off outside a trim, %0d after the quiet window",
                        hysteresis_faults, quiet_faults));
    endtask

    // Trims alone, ended once the sequencer leaves them
    task automatic wait_for_trims();
        int clocks = 0;
        while ((harness.state == 4'd0 || harness.state == TRIM_CLK || harness.state == TRIM_DAT)
               && clocks < 2000) begin
            @(posedge harness.ref_clk);
            clocks++;
        end
        check("trims_end", harness.state == CLK_DETECT,
              $sformatf("state %0d after %0d reference clocks", harness.state, clocks));
    endtask

    task automatic expect_training(input bit end_clipped);
        logic [31:0] status, delay, errors;
        int found, left, right, centre;
        read_reg(STATUS, status);
        check("trains", harness.done === 1'b1 && harness.fail === 1'b0 && status[3:0] == RUN,
              $sformatf("status %h after %0d reference clocks", status, train_clocks));
        check("all_codes", codes_seen == 64, $sformatf("%0d codes checked", codes_seen));
        expected_eye(found, left, right, centre);
        $display("TABLE %s %s", case_name, table_line());
        read_reg(DELAY, delay);
        check("eye", found && delay[13:8] == left && delay[21:16] == right,
              $sformatf("edges %0d..%0d, expected %0d..%0d", delay[13:8], delay[21:16], left, right));
        check("centre", delay[5:0] == centre && delay_clk == centre,
              $sformatf("code %0d, expected %0d", delay[5:0], centre));
        check("bounded", left > 0 && right < 63 && closures() >= 2,
              $sformatf("run %0d..%0d, %0d closures", left, right, closures()));
        if (end_clipped)
            check("end_clipped", code_errors[63] == 0 && code_errors[62] == 0 && right < 62,
                  "a clean run reaches the end of the range and is passed over");

        // Error-free PRBS through both gearboxes
        if (!harness.done) begin
            check("prbs_bench", 1'b0, "not trained");
            return;
        end
        repeat (8) @(posedge harness.ck125r);
        counting = 1;
        repeat (words_limit) @(posedge harness.ck125r);
        counting = 0;
        repeat (24) @(posedge harness.ref_clk);
        read_reg(ERRORS, errors);
        check("prbs_bench", words_checked >= words_limit && word_bit_errors == 0,
              $sformatf("%0d bit errors in %0d words", word_bit_errors, words_checked));
        check("prbs_register", errors == 0, $sformatf("ERRORS %0d", errors));
    endtask

    // A case that hangs ends here with a failed check
    initial begin
        #60us;
        check("finishes", 1'b0, "still running at 60 us");
        $display("RESET unknown_outputs %0d", unknown_outputs);
        $display("CASE %s checks %0d failed %0d", case_name, checks, failed);
        $finish;
    end

    // A state that the case waits for, or a failure before it
    task automatic wait_state(input logic [3:0] target);
        wait (harness.state == target || harness.fail === 1'b1);
        check("reaches_state", harness.state == target,
              $sformatf("state %0d, waiting for %0d", harness.state, target));
    endtask

    // A failure that a start must not clear
    task automatic expect_failure_holds(input logic [2:0] cause, input logic [3:0] where, input int clocks);
        int left = 0;
        write_reg(CTRL, 32'd1);
        repeat (clocks) begin
            @(posedge harness.ref_clk);
            if (harness.state !== FAILED || harness.done !== 1'b0)
                left++;
        end
        check("start_refused", left == 0, $sformatf("%0d clocks out of the failed state after a start", left));
        expect_failure(cause, where);
    endtask

    // A trim or search left running after a failure
    task automatic expect_stopped();
        repeat (2) @(posedge harness.ref_clk);
        check("stopped", harness.rx.trim_busy === 1'b0 && harness.rx.search_busy === 1'b0
              && harness.hyst_en === 1'b1,
              $sformatf("trim busy %b, search busy %b, hysteresis %b two clocks after the failure",
                        harness.rx.trim_busy, harness.rx.search_busy, harness.hyst_en));
    endtask

    initial begin
        logic [31:0] value;
        string name;
        if (!$value$plusargs("case=%s", case_name))
            case_name = "bringup";
        name = case_name;

        narrow_closure = name == "narrow_closure";

        // Transmitter faults of the cases, forced at the driver enables
        if (name == "early_tx") begin
            force harness.en_clk = 1'b1;
            force harness.en_data = 1'b1;
        end else if (name == "early_clock") begin
            force harness.en_clk = 1'b1;
        end else if (name == "timeout_clk_detect") begin
            force harness.en_clk = 1'b0;
            force harness.en_data = 1'b0;
        end else if (name == "timeout_dat_detect") begin
            force harness.en_data = 1'b0;
        end
        if (!$value$plusargs("words=%d", words_limit))
            words_limit = 256;
        clear_table();

        // Reset test: every output known during and after reset
        #20000;
        reset_dies();

        if (name == "bringup" || name == "eye_end" || name == "narrow_closure") begin
            wait_for_end(8000);
            $display("TRAIN %s clocks %0d", name, train_clocks);
            expect_training(name == "eye_end");
`ifdef LANE_TRIP_DAT
`ifdef LANE_TRIP_CLK
            expect_trims();
`endif
`endif
        end else if (name == "trim_codes") begin
            // Trip points on a code and at the top of the range, trimmed after three
            // resets, each with the noise drawn afresh
            for (int round = 0; round < 3; round++) begin
                if (round > 0)
                    reset_dies();
                wait_for_trims();
                expect_trims();
            end
        end else if (name == "trim_round") begin
            // Trip points just short of half a step past a code, where a quarter of the
            // decisions at the next code still keep the sign. The search must end on the
            // nearer code.
            wait_for_trims();
            expect_trims();
        end else if (name == "trim_select") begin
            // The lane select switched to the data lane for most of the clock lane's
            // search, with the two latches at different levels
            wait (harness.state == TRIM_CLK && harness.rx.trim.phase == 3'd4);
            check("levels_differ", harness.latch_dat !== harness.latch_clk,
                  $sformatf("data latch %b, clock latch %b", harness.latch_dat, harness.latch_clk));
            force harness.rx.trim_clock_lane = 1'b0;
            repeat (100) @(posedge harness.ref_clk);
            release harness.rx.trim_clock_lane;
            wait_for_trims();
            expect_trims();
        end else if (name == "restart_search") begin
            // A start 760 clocks after a search time-out, when the old search would still
            // run, with the recovered words inverted from then on: the new search must
            // check every code itself and end with no eye.
            wait_state(SEARCH);
            write_reg(TIMEOUT_REG, 32'd300);
            wait_for_end(8000);
            expect_failure(TIMEOUT, SEARCH);
            expect_stopped();
            write_reg(TIMEOUT_REG, 32'd4096);
            repeat (760) @(posedge harness.ref_clk);
            clear_table();
            inverted = 1'b1;
            write_reg(CTRL, 32'd1);
            repeat (4) @(posedge harness.ref_clk);
            wait_for_end(8000);
            check("all_codes", codes_seen == 64, $sformatf("%0d codes checked after the start", codes_seen));
            $display("TABLE %s %s", case_name, table_line());
            expect_failure(NO_EYE, SEARCH);
        end else if (name == "offset_range") begin
            wait_for_end(4000);
            expect_failure(OUT_OF_RANGE, TRIM_DAT);
        end else if (name == "early_tx") begin
            wait_for_end(4000);
            expect_failure(NOT_QUIET, TRIM_CLK);
            expect_stopped();
            expect_failure_holds(NOT_QUIET, TRIM_CLK, 100);
        end else if (name == "early_clock") begin
            // The clock lane alone pulsing, in lock with the reference
            wait_for_end(4000);
            expect_failure(NOT_QUIET, TRIM_CLK);
        end else if (name == "stuck_data") begin
            // A latch that never leaves low reads as an offset beyond the trim range
            wait_for_end(4000);
            expect_failure(OUT_OF_RANGE, TRIM_DAT);
        end else if (name == "stuck_data_late") begin
            // The latch sticks after the trims: no data is detected, and every
            // recovered word, having no transition, is counted as an error.
            wait_state(CLK_DETECT);
            force harness.latch_dat = 1'b0;
            force deser_word = 8'h00;
            wait_state(DAT_DETECT);
            write_reg(TIMEOUT_REG, 32'd600);
            wait_for_end(8000);
            read_reg(ERRORS, value);
            check("dead_words_counted", value > 100, $sformatf("ERRORS %0d", value));
            expect_failure(TIMEOUT, DAT_DETECT);
        end else if (name == "timeout_trim_clk") begin
            write_reg(TIMEOUT_REG, 32'd100);
            wait_for_end(4000);
            expect_failure(TIMEOUT, TRIM_CLK);
            expect_stopped();
            expect_failure_holds(TIMEOUT, TRIM_CLK, 600);
        end else if (name == "timeout_trim_dat") begin
            wait_state(TRIM_DAT);
            write_reg(TIMEOUT_REG, 32'd100);
            wait_for_end(4000);
            expect_failure(TIMEOUT, TRIM_DAT);
            expect_stopped();
        end else if (name == "timeout_clk_detect") begin
            write_reg(TIMEOUT_REG, 32'd1000);
            wait_for_end(4000);
            expect_failure(TIMEOUT, CLK_DETECT);
        end else if (name == "timeout_dat_detect") begin
            wait_state(DAT_DETECT);
            write_reg(TIMEOUT_REG, 32'd600);
            wait_for_end(4000);
            expect_failure(TIMEOUT, DAT_DETECT);
        end else if (name == "timeout_search") begin
            wait_state(SEARCH);
            write_reg(TIMEOUT_REG, 32'd300);
            wait_for_end(8000);
            expect_failure(TIMEOUT, SEARCH);
            expect_stopped();
        end else begin
            check("known_case", 1'b0, name);
        end

        expect_hysteresis();
        wait (release_clocks_read >= RELEASE_CLOCKS);
        $display("RESET unknown_outputs %0d", unknown_outputs);
        check("known_after_reset", unknown_outputs == 0 && release_clocks_read >= RELEASE_CLOCKS,
              $sformatf("%0d unknown in %0d clocks after release", unknown_outputs, release_clocks_read));
        $display("CASE %s checks %0d failed %0d", name, checks, failed);
        $finish;
    end

endmodule
