// Bring-up sequence of the receiving die on the reference clock.
module sequencer #(
    parameter int RESET_CLOCKS = 16,
    parameter int QUIET_CLOCKS = 1024,  // transmitter off after reset
    parameter int DETECT_EDGES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,        // retrain the delay, trims kept
    input  logic        manual,
    input  logic [15:0] timeout,        // word clocks in any waiting state
    // trim
    output logic        trim_start,
    output logic        trim_stop,
    output logic        trim_clock_lane,
    input  logic        trim_busy,
    input  logic        trim_listening,
    input  logic        trim_done,
    input  logic        trim_not_quiet,
    input  logic        trim_out_of_range,
    input  logic [5:0]  trim_code,
    output logic [5:0]  trim_clk,
    output logic [5:0]  trim_dat,
    // detection
    input  logic        beat,           // recovered word clock heartbeat, asynchronous
    input  logic        latch_dat,      // asynchronous
    // delay search
    output logic        search_start,
    output logic        search_stop,
    input  logic        search_busy,
    input  logic        search_done,
    input  logic        search_no_eye,
    // status
    output logic        rst_rx,
    output logic [3:0]  state,
    output logic [3:0]  fail_state,
    output logic        done,
    output logic        fail,
    output logic [2:0]  fail_cause
);

    localparam logic [3:0] RESET      = 4'd0;
    localparam logic [3:0] TRIM_CLK   = 4'd1;
    localparam logic [3:0] TRIM_DAT   = 4'd2;
    localparam logic [3:0] CLK_DETECT = 4'd3;
    localparam logic [3:0] DAT_DETECT = 4'd4;
    localparam logic [3:0] SEARCH     = 4'd5;
    localparam logic [3:0] RUN        = 4'd6;
    localparam logic [3:0] FAILED     = 4'd7;
    localparam logic [3:0] MANUAL     = 4'd8;

    localparam logic [2:0] CAUSE_NONE         = 3'd0;
    localparam logic [2:0] CAUSE_NOT_QUIET    = 3'd1;
    localparam logic [2:0] CAUSE_OUT_OF_RANGE = 3'd2;
    localparam logic [2:0] CAUSE_TIMEOUT      = 3'd3;
    localparam logic [2:0] CAUSE_NO_EYE       = 3'd4;

    // SYNCHRONISERS
    logic [2:0] beat_sync;
    logic [2:0] data_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            beat_sync <= 3'b000;
            data_sync <= 3'b000;
        end else begin
            beat_sync <= {beat_sync[1:0], beat};
            data_sync <= {data_sync[1:0], latch_dat};
        end
    end

    // TIMERS
    logic [15:0] timer;          // clocks in this state
    logic [10:0] since_reset;    // clocks since reset, saturating
    logic [3:0]  edges;
    logic        waiting_state;
    logic        timed_out;
    logic        changed;       // edge of the lane being detected
    logic        trim_failed;   // a trim failed; held until reset
    logic        idle;          // neither trim nor search running

    assign changed = (state == CLK_DETECT) ? (beat_sync[2] != beat_sync[1]) : (data_sync[2] != data_sync[1]);

    assign waiting_state = state == TRIM_CLK || state == TRIM_DAT || state == CLK_DETECT
                        || state == DAT_DETECT || state == SEARCH;
    assign timed_out     = waiting_state && timer >= timeout;

    // Trim and search run only in their own states, so a failure or a change of
    // state stops them, and a start waits until both have stopped.
    assign trim_stop   = state != TRIM_CLK && state != TRIM_DAT;
    assign search_stop = state != SEARCH;
    assign idle        = !trim_busy && !search_busy;

    // STATES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= RESET;
            fail_state      <= RESET;
            timer           <= '0;
            since_reset     <= '0;
            edges           <= '0;
            rst_rx          <= 1'b1;
            trim_start      <= 1'b0;
            trim_clock_lane <= 1'b1;
            trim_clk        <= 6'd0;
            trim_dat        <= 6'd0;
            search_start    <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            fail_cause      <= CAUSE_NONE;
            trim_failed     <= 1'b0;
        end else begin
            trim_start   <= 1'b0;
            search_start <= 1'b0;
            timer        <= timer + 1'b1;
            if (since_reset != 11'h7ff)
                since_reset <= since_reset + 1'b1;

            if (timed_out) begin
                fail_state <= state;
                fail_cause <= CAUSE_TIMEOUT;
                fail       <= 1'b1;
                state      <= FAILED;
                if (state == TRIM_CLK || state == TRIM_DAT)
                    trim_failed <= 1'b1;
            end else begin
                case (state)
                    RESET: begin
                        rst_rx <= 1'b1;
                        if (manual) begin
                            state <= MANUAL;
                        end else if (timer == 16'(RESET_CLOCKS - 1)) begin
                            state           <= TRIM_CLK;
                            timer           <= '0;
                            trim_clock_lane <= 1'b1;
                            trim_start      <= 1'b1;
                        end
                    end

                    // The receive dividers run only while a quiet check listens for them.
                    TRIM_CLK, TRIM_DAT: begin
                        rst_rx <= !trim_listening;
                        if (state == TRIM_CLK)
                            trim_clk <= trim_code;
                        else
                            trim_dat <= trim_code;
                        if (trim_done && !trim_busy && !trim_start) begin
                            if (trim_not_quiet || trim_out_of_range) begin
                                fail_state  <= state;
                                fail_cause  <= trim_not_quiet ? CAUSE_NOT_QUIET : CAUSE_OUT_OF_RANGE;
                                fail        <= 1'b1;
                                state       <= FAILED;
                                trim_failed <= 1'b1;
                            end else if (state == TRIM_CLK) begin
                                state           <= TRIM_DAT;
                                timer           <= '0;
                                trim_clock_lane <= 1'b0;
                                trim_start      <= 1'b1;
                            end else begin
                                state  <= CLK_DETECT;
                                timer  <= '0;
                                edges  <= '0;
                                rst_rx <= 1'b1;
                            end
                        end else if (since_reset >= 11'(QUIET_CLOCKS)) begin
                            // The transmitter is on from here, so a trim still running is void.
                            fail_state  <= state;
                            fail_cause  <= CAUSE_TIMEOUT;
                            fail        <= 1'b1;
                            state       <= FAILED;
                            trim_failed <= 1'b1;
                        end
                    end

                    CLK_DETECT, DAT_DETECT: begin
                        if (timer >= 16'd4)
                            rst_rx <= 1'b0;
                        if (changed)
                            edges <= edges + 1'b1;
                        if (edges == 4'(DETECT_EDGES)) begin
                            timer <= '0;
                            edges <= '0;
                            if (state == CLK_DETECT) begin
                                state <= DAT_DETECT;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_done && !search_busy && !search_start) begin
                            if (search_no_eye) begin
                                fail_state <= state;
                                fail_cause <= CAUSE_NO_EYE;
                                fail       <= 1'b1;
                                state      <= FAILED;
                            end else begin
                                done  <= 1'b1;
                                state <= RUN;
                            end
                        end
                    end

                    // The quiet window follows power-on reset only, so a trim failure
                    // holds until reset and a start retrains the delay only.
                    RUN, FAILED: begin
                        if (manual) begin
                            state <= MANUAL;
                        end else if (restart && idle && !trim_failed) begin
                            state      <= CLK_DETECT;
                            timer      <= '0;
                            edges      <= '0;
                            rst_rx     <= 1'b1;
                            done       <= 1'b0;
                            fail       <= 1'b0;
                            fail_cause <= CAUSE_NONE;
                            fail_state <= RESET;
                        end
                    end

                    MANUAL: begin
                        rst_rx <= 1'b0;
                        done   <= 1'b0;
                        fail   <= 1'b0;
                        if (!manual && restart && idle) begin
                            if (trim_failed) begin
                                state <= FAILED;
                                fail  <= 1'b1;
                            end else begin
                                state      <= CLK_DETECT;
                                timer      <= '0;
                                edges      <= '0;
                                rst_rx     <= 1'b1;
                                fail_cause <= CAUSE_NONE;
                                fail_state <= RESET;
                            end
                        end
                    end

                    default: state <= FAILED;
                endcase
            end
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n) begin
            // A failure stops the trim on the next clock, and the trim drops busy on the one after.
            assert (!trim_busy || since_reset <= 11'(QUIET_CLOCKS + 2))
                else $error("ASSERT sequencer: trim running outside the quiet window");
            assert (!(trim_failed && (done || state == CLK_DETECT || state == DAT_DETECT || state == SEARCH)))
                else $error("ASSERT sequencer: lane trained after a trim failure");
            assert (!waiting_state || timer <= timeout)
                else $error("ASSERT sequencer: state %0d ran past its time-out", state);
            assert (!(done && fail)) else $error("ASSERT sequencer: done and fail together");
        end
    end
`endif

endmodule
