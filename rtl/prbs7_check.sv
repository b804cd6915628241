// Self-synchronising PRBS7 check of the recovered words with a handshake read-out.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        request,    // toggles once for each read-out, reference clock
    input  logic        clear,      // static while request toggles
    output logic        acknowledge,
    output logic [15:0] count_held
);

    // CHECK
    logic [6:0]  history;  // last seven bits received, bit 6 the newest
    logic        history_valid;
    logic [15:0] mismatch;
    logic        word_error;

    logic [22:0] stream;

    assign stream = {word, history};

    for (genvar i = 0; i < 16; i++) begin : bit_check
        assign mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    end

    // A word with no transition is an error, because an all-zero stream
    // satisfies the recurrence and a dead lane would otherwise check clean.
    assign word_error = history_valid && ((mismatch != 16'h0000) || (word == 16'h0000) || (word == 16'hffff));

    // HANDSHAKE
    logic [2:0]  request_sync;
    logic [1:0]  clear_sync;
    logic        read_out;
    logic [15:0] count;

    assign read_out = request_sync[2] ^ request_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_sync <= 3'b000;
            clear_sync   <= 2'b00;
        end else begin
            request_sync <= {request_sync[1:0], request};
            clear_sync   <= {clear_sync[0], clear};
        end
    end

    // The history runs on across every read-out that does not clear it, so a
    // one-bit slip between two read-outs is counted as errors at its junction.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history       <= 7'h00;
            history_valid <= 1'b0;
            count         <= 16'h0000;
            count_held    <= 16'h0000;
            acknowledge   <= 1'b0;
        end else begin
            history <= {word[15:9]};
            if (read_out && clear_sync[1]) begin
                history_valid <= 1'b0;
                count         <= 16'h0000;
                count_held    <= 16'h0000;
            end else begin
                history_valid <= 1'b1;
                if (word_error && count != 16'hffff)
                    count <= count + 16'h0001;
                if (read_out)
                    count_held <= count;
            end
            if (read_out)
                acknowledge <= ~acknowledge;
        end
    end

endmodule
