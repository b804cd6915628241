// Offset trim of one front end by successive approximation on its latch sign.
module offset_cal #(
    parameter int QUIET_CLOCKS = 32,
    parameter int SETTLE       = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       latch,          // front end latch, asynchronous
    output logic       hyst_en,
    output logic [5:0] code,           // sign in bit 5, magnitude below
    output logic       busy,
    output logic       done,
    output logic       not_quiet,
    output logic       out_of_range
);

    // LATCH SYNCHRONISER AND EDGE CATCHERS
    // A latch toggling at a multiple of the reference rate reads the same on every
    // synchronised sample, so the quiet check also catches edges on the latch itself.
    logic [1:0] latch_sync;
    logic       decision;
    logic       catch_clear;
    logic       rise_seen;
    logic       fall_seen;
    logic [1:0] rise_sync;
    logic [1:0] fall_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            latch_sync <= 2'b00;
        else
            latch_sync <= {latch_sync[0], latch};
    end

    assign decision = latch_sync[1];

    always_ff @(posedge latch or posedge catch_clear) begin
        if (catch_clear)
            rise_seen <= 1'b0;
        else
            rise_seen <= 1'b1;
    end

    always_ff @(negedge latch or posedge catch_clear) begin
        if (catch_clear)
            fall_seen <= 1'b0;
        else
            fall_seen <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sync <= 2'b00;
            fall_sync <= 2'b00;
        end else begin
            rise_sync <= {rise_sync[0], rise_seen};
            fall_sync <= {fall_sync[0], fall_seen};
        end
    end

    // SEARCH
    typedef enum logic [2:0] {IDLE, QUIET_SETTLE, QUIET, SETTLE_STEP, DECIDE, FINISH} phase_t;

    phase_t     phase;
    logic [5:0] timer;
    logic [4:0] votes;            // latch high in the decisions of this step
    logic [3:0] taken;            // decisions taken in this step
    logic [2:0] step;             // 5 sign, 4..0 magnitude bit, 7 last decision
    logic       sign;
    logic [4:0] magnitude;
    logic [4:0] trial;            // magnitude with the bit of this step
    logic       quiet_level;
    logic       last_neighbour;   // the last decision is on magnitude plus one
    logic [3:0] first_same;       // same-sign decisions at the lower neighbour

    localparam logic [2:0] SIGN_STEP = 3'd5;
    localparam logic [2:0] LAST_STEP = 3'd7;

    // Votes with this decision, majority with ties to low, and the magnitude kept
    logic [4:0] total;
    logic       high;
    logic [4:0] kept;

    assign total = votes + {4'd0, decision};
    assign high  = total > 5'd8;
    assign kept  = (high == sign) ? trial : magnitude;

    assign trial = magnitude | (5'd1 << step);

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
            last_neighbour <= 1'b0;
            first_same     <= '0;
            hyst_en        <= 1'b1;
            code           <= 6'd0;
            busy           <= 1'b0;
            done           <= 1'b0;
            not_quiet      <= 1'b0;
            out_of_range   <= 1'b0;
            catch_clear    <= 1'b1;
        end else begin
            case (phase)
                IDLE: begin
                    hyst_en     <= 1'b1;
                    catch_clear <= 1'b1;
                    if (start) begin
                        phase        <= QUIET_SETTLE;
                        timer        <= '0;
                        code         <= 6'd0;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        not_quiet    <= 1'b0;
                        out_of_range <= 1'b0;
                        sign         <= 1'b0;
                        magnitude    <= '0;
                    end
                end

                // Quiet channel, hysteresis on
                QUIET_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 6'(SETTLE)) begin
                        catch_clear <= 1'b0;
                        quiet_level <= decision;
                        timer       <= '0;
                        phase       <= QUIET;
                    end
                end

                QUIET: begin
                    timer <= timer + 1'b1;
                    if (decision != quiet_level || rise_sync[1] || fall_sync[1]) begin
                        not_quiet <= 1'b1;
                        phase     <= FINISH;
                    end else if (timer == 6'(QUIET_CLOCKS - 1)) begin
                        hyst_en     <= 1'b0;
                        catch_clear <= 1'b1;
                        step        <= SIGN_STEP;
                        code        <= 6'd0;
                        timer       <= '0;
                        phase       <= SETTLE_STEP;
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
                    if (step == LAST_STEP && taken == 4'd7) begin
                        timer <= '0;
                        if (!last_neighbour) begin
                            first_same     <= sign ? total[3:0] : 4'(5'd8 - total);
                            last_neighbour <= 1'b1;
                            code           <= {sign, magnitude + 5'd1};
                            phase          <= SETTLE_STEP;
                        end else begin
                            // Same-sign decisions at both neighbours: more than half puts
                            // the trip point nearer the upper one.
                            if ({1'b0, first_same} + (sign ? total : 5'd8 - total) > 5'd8)
                                magnitude <= magnitude + 5'd1;
                            phase <= FINISH;
                        end
                    end else if (taken == 4'd15) begin
                        timer <= '0;
                        phase <= SETTLE_STEP;
                        if (step == SIGN_STEP) begin
                            sign <= high;
                            step <= 3'd4;
                            code <= {high, 5'b10000};
                        end else begin
                            magnitude <= kept;
                            if (step == 3'd0) begin
                                if (kept == 5'd31) begin
                                    out_of_range <= 1'b1;
                                    phase        <= FINISH;
                                end else begin
                                    step           <= LAST_STEP;
                                    last_neighbour <= 1'b0;
                                    code           <= {sign, kept};
                                end
                            end else begin
                                step <= step - 1'b1;
                                code <= {sign, kept | (5'd1 << (step - 1'b1))};
                            end
                        end
                    end
                end

                FINISH: begin
                    phase       <= IDLE;
                    hyst_en     <= 1'b1;
                    catch_clear <= 1'b1;
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    code        <= {sign, magnitude};
                end

                default: phase <= IDLE;
            endcase
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && done && !not_quiet && !out_of_range)
            assert (code[4:0] != 5'd31) else $error("ASSERT offset_cal: trim ended at full scale without a failure");
        if (rst_n && phase == DECIDE)
            assert (!hyst_en) else $error("ASSERT offset_cal: decision taken with hysteresis on");
    end
`endif

endmodule
