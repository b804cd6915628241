// Clock delay search over every code for the centre of the longest clean run.
module delay_search #(
    parameter int WORDS  = 32,
    parameter int SETTLE = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        stop,           // abandon a search in progress
    output logic        busy,
    output logic        done,
    output logic        no_eye,
    output logic [5:0]  code,
    output logic [5:0]  left_edge,
    output logic [5:0]  right_edge,
    output logic        code_checked,   // one clock for each code, with its errors
    output logic [15:0] code_errors,
    output logic [15:0] errors,         // saturating count since the last reseed
    // checker read-out
    output logic        request,
    output logic        clear,
    input  logic        acknowledge,
    input  logic [15:0] count_held
);

    // READ-OUT HANDSHAKE
    logic [2:0] acknowledge_sync;
    logic       answered;
    logic       waiting;

    assign answered = acknowledge_sync[2] ^ acknowledge_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acknowledge_sync <= 3'b000;
        else
            acknowledge_sync <= {acknowledge_sync[1:0], acknowledge};
    end

    // SEARCH
    typedef enum logic [2:0] {IDLE, FIRST_SETTLE, RESEED, DWELL, READ, NEXT, FINAL_SETTLE, FINAL_RESEED} phase_t;

    phase_t      phase;
    logic [5:0]  timer;
    logic [15:0] previous;
    logic [6:0]  run_start;
    logic [6:0]  run_length;
    logic [6:0]  best_start;
    logic [6:0]  best_length;
    logic        closure_seen;
    logic        ask;          // request a read-out on the next clock

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            timer        <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            no_eye       <= 1'b0;
            code         <= 6'd32;
            left_edge    <= 6'd0;
            right_edge   <= 6'd0;
            code_checked <= 1'b0;
            code_errors  <= 16'h0000;
            errors       <= 16'h0000;
            previous     <= 16'h0000;
            run_start    <= '0;
            run_length   <= '0;
            best_start   <= '0;
            best_length  <= '0;
            closure_seen <= 1'b0;
            request      <= 1'b0;
            clear        <= 1'b0;
            waiting      <= 1'b0;
            ask          <= 1'b0;
        end else begin
            code_checked <= 1'b0;

            // Read-outs, continuous outside the search for the error register
            if (ask && !waiting) begin
                request <= ~request;
                waiting <= 1'b1;
                ask     <= 1'b0;
            end else if (waiting && answered) begin
                waiting <= 1'b0;
                clear   <= 1'b0;
                if (!busy)
                    errors <= count_held;
            end else if (!busy && !waiting) begin
                ask <= 1'b1;
            end

            if (stop && phase != IDLE) begin
                // A failure elsewhere ends the search; the read-out in flight completes.
                phase <= IDLE;
                busy  <= 1'b0;
            end else case (phase)
                IDLE: begin
                    if (start && !stop) begin
                        phase        <= FIRST_SETTLE;
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        no_eye       <= 1'b0;
                        code         <= 6'd0;
                        timer        <= '0;
                        run_length   <= '0;
                        best_length  <= '0;
                        closure_seen <= 1'b0;
                    end
                end

                FIRST_SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer >= 6'(SETTLE) && !waiting && !ask) begin
                        clear <= 1'b1;
                        ask   <= 1'b1;
                        phase <= RESEED;
                    end
                end

                RESEED: begin
                    if (waiting && answered) begin
                        previous <= 16'h0000;
                        timer    <= '0;
                        phase    <= DWELL;
                    end
                end

                // The code changes only after the last read-out is taken, so the
                // words around each change fall inside the next code's count.
                DWELL: begin
                    timer <= timer + 1'b1;
                    if (timer == 6'(WORDS - 1)) begin
                        ask   <= 1'b1;
                        phase <= READ;
                    end
                end

                READ: begin
                    if (waiting && answered) begin
                        code_errors  <= count_held - previous;
                        code_checked <= 1'b1;
                        previous     <= count_held;
                        phase        <= NEXT;
                    end
                end

                NEXT: begin
                    if (code_errors == 16'h0000) begin
                        if (run_length == 7'd0)
                            run_start <= {1'b0, code};
                        run_length <= run_length + 1'b1;
                    end else begin
                        if (closure_seen && run_length > best_length) begin
                            best_length <= run_length;
                            best_start  <= run_start;
                        end
                        closure_seen <= 1'b1;
                        run_length   <= 7'd0;
                    end
                    timer <= '0;
                    if (code == 6'd63) begin
                        phase <= FINAL_SETTLE;
                    end else begin
                        code  <= code + 1'b1;
                        phase <= DWELL;
                    end
                end

                // A clean run that reaches the end of the range has no closure there and is left out.
                FINAL_SETTLE: begin
                    if (timer == 6'd0) begin
                        if (best_length == 7'd0) begin
                            no_eye <= 1'b1;
                            busy   <= 1'b0;
                            done   <= 1'b1;
                            phase  <= IDLE;
                        end else begin
                            left_edge  <= best_start[5:0];
                            right_edge <= 6'(best_start + best_length - 1'b1);
                            code       <= 6'(best_start + ((best_length - 1'b1) >> 1));
                        end
                    end
                    timer <= timer + 1'b1;
                    if (timer >= 6'(SETTLE) && !waiting && !ask) begin
                        clear <= 1'b1;
                        ask   <= 1'b1;
                        phase <= FINAL_RESEED;
                    end
                end

                // Reseeded at the trained code, so the slip of the last change is not counted
                FINAL_RESEED: begin
                    if (waiting && answered) begin
                        errors <= 16'h0000;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        phase  <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && done && !no_eye && !busy) begin
            assert (left_edge <= code && code <= right_edge)
                else $error("ASSERT delay_search: trained code %0d outside its run %0d..%0d", code, left_edge, right_edge);
            assert (left_edge > 6'd0 && right_edge < 6'd63)
                else $error("ASSERT delay_search: clean run %0d..%0d not bounded by closures", left_edge, right_edge);
        end
    end
`endif

endmodule
