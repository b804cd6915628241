// Offset trim of one front end by successive approximation on its latch sign.
module offset_cal #(
    parameter int QUIET_CLOCKS = 32,
    parameter int SETTLE       = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,           // abandon a trim in progress
    input  logic       clock_lane,     // lane to trim, taken at start
    input  logic       latch_clk,      // front end latches, asynchronous
    input  logic       latch_dat,
    input  logic       beat,           // recovered word clock heartbeat, asynchronous
    output logic       listening,      // quiet check under way
    output logic       hyst_en,
    output logic [5:0] code,           // sign in bit 5, magnitude below
    output logic       busy,
    output logic       done,
    output logic       not_quiet,
    output logic       out_of_range
);

    // LATCH SYNCHRONISERS
    // Both latches are synchronised before any edge is looked for, and the lane is
    // chosen after the synchronisers, so no select sits in a clock or data path of an
    // asynchronous signal. The quiet check watches both lanes and the heartbeat. A clock
    // lane pulsing in lock with the reference reads the same on every latch sample, but
    // the receive dividers, released during the check, turn it into heartbeat edges.
    logic [2:0] clk_sync;
    logic [2:0] dat_sync;
    logic [2:0] beat_sync;
    logic       lane;
    logic       decision;
    logic       moved;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clk_sync  <= 3'b000;
            dat_sync  <= 3'b000;
            beat_sync <= 3'b000;
        end else begin
            clk_sync  <= {clk_sync[1:0], latch_clk};
            dat_sync  <= {dat_sync[1:0], latch_dat};
            beat_sync <= {beat_sync[1:0], beat};
        end
    end

    assign decision = lane ? clk_sync[1] : dat_sync[1];
    assign moved    = (clk_sync[2] != clk_sync[1]) || (dat_sync[2] != dat_sync[1])
                   || (beat_sync[2] != beat_sync[1]);

    // SEARCH
    typedef enum logic [2:0] {IDLE, QUIET_SETTLE, QUIET, SETTLE_STEP, DECIDE, FINISH} phase_t;

    phase_t     phase;
    logic [5:0] timer;
    logic [4:0] votes;            // latch high in the decisions of this step
    logic [3:0] taken;            // decisions taken in this step
    logic [2:0] step;             // 5 sign, 4..0 magnitude bit, 7 full-scale check
    logic       sign;
    logic [4:0] magnitude;
    logic [4:0] trial;            // magnitude with the bit of this step
    logic       quiet_level;
    logic       sign_left;        // a step has gone against the sign

    localparam logic [2:0] SIGN_STEP = 3'd5;
    localparam logic [2:0] FULL_SCALE_STEP = 3'd7;

    // Votes with this decision, majority with ties to low, and the magnitude kept
    logic [4:0] total;
    logic       high;
    logic [4:0] kept;
    logic [4:0] same;             // same-sign decisions of the full-scale check so far

    assign total = votes + {4'd0, decision};
    assign high  = total > 5'd8;
    assign kept  = (high == sign) ? trial : magnitude;
    assign same  = sign ? total : 5'd8 - total;

    assign trial     = magnitude | (5'd1 << step);
    assign listening = phase == QUIET_SETTLE || phase == QUIET;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            timer          <= '0;
            votes          <= '0;
            taken          <= '0;
            step           <= SIGN_STEP;
            sign           <= 1'b0;
            magnitude      <= '0;
            quiet_level    <= 1'b0;
            sign_left      <= 1'b0;
            lane           <= 1'b1;
            hyst_en        <= 1'b1;
            code           <= 6'd0;
            busy           <= 1'b0;
            done           <= 1'b0;
            not_quiet      <= 1'b0;
            out_of_range   <= 1'b0;
        end else if (stop && phase != IDLE) begin
            // A failure elsewhere ends the trim where it stands, hysteresis back on.
            phase   <= IDLE;
            hyst_en <= 1'b1;
            busy    <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    hyst_en <= 1'b1;
                    if (start && !stop) begin
                        phase        <= QUIET_SETTLE;
                        timer        <= '0;
                        lane         <= clock_lane;
                        code         <= 6'd0;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        not_quiet    <= 1'b0;
                        out_of_range <= 1'b0;
                        sign         <= 1'b0;
                        magnitude    <= '0;
                        sign_left    <= 1'b0;
                    end
                end

                // Quiet channel, hysteresis on
                QUIET_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 6'(SETTLE)) begin
                        quiet_level <= decision;
                        timer       <= '0;
                        phase       <= QUIET;
                    end
                end

                QUIET: begin
                    timer <= timer + 1'b1;
                    if (decision != quiet_level || moved) begin
                        not_quiet <= 1'b1;
                        phase     <= FINISH;
                    end else if (timer == 6'(QUIET_CLOCKS - 1)) begin
                        hyst_en <= 1'b0;
                        step    <= SIGN_STEP;
                        code    <= 6'd0;
                        timer   <= '0;
                        phase   <= SETTLE_STEP;
                    end
                end

                // Hysteresis off, one step of sixteen decisions
                SETTLE_STEP: begin
                    timer <= timer + 1'b1;
                    votes <= '0;
                    taken <= '0;
                    if (timer == 6'(SETTLE))
                        phase <= DECIDE;
                end

                DECIDE: begin
                    votes <= total;
                    taken <= taken + 1'b1;
                    if (step == FULL_SCALE_STEP && taken == 4'd7) begin
                        // Full scale is out of range only if these decisions keep the
                        // sign too, because a trip point within the noise of half a step
                        // short of code 31 splits the step's majority.
                        timer <= '0;
                        if (same == 5'd8)
                            out_of_range <= 1'b1;
                        else
                            sign_left <= 1'b1;
                        phase <= FINISH;
                    end else if (taken == 4'd15) begin
                        timer <= '0;
                        phase <= SETTLE_STEP;
                        if (step == SIGN_STEP) begin
                            sign <= high;
                            step <= 3'd4;
                            code <= {high, 5'b10000};
                        end else begin
                            magnitude <= kept;
                            if (high != sign)
                                sign_left <= 1'b1;
                            // The DAC's half step against the sign while hysteresis is
                            // off rounds the search, so it ends here below full scale.
                            if (step == 3'd0 && kept != 5'd31) begin
                                phase <= FINISH;
                            end else if (step == 3'd0) begin
                                step <= FULL_SCALE_STEP;
                                code <= {sign, kept};
                            end else begin
                                step <= step - 1'b1;
                                code <= {sign, kept | (5'd1 << (step - 1'b1))};
                            end
                        end
                    end
                end

                FINISH: begin
                    phase   <= IDLE;
                    hyst_en <= 1'b1;
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    code    <= {sign, magnitude};
                end

                default: phase <= IDLE;
            endcase
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && phase == FINISH && !not_quiet) begin
            assert (out_of_range || sign_left)
                else $error("ASSERT offset_cal: trim ended without the sign changing and without a failure");
            assert (!out_of_range || magnitude == 5'd31)
                else $error("ASSERT offset_cal: out of range reported at magnitude %0d", magnitude);
        end
        if (rst_n && phase == DECIDE)
            assert (!hyst_en) else $error("ASSERT offset_cal: decision taken with hysteresis on");
        if (rst_n)
            assert (hyst_en || busy) else $error("ASSERT offset_cal: hysteresis off with no trim running");
    end
`endif

endmodule
