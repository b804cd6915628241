// PRBS7 source, sixteen bits a word with bit 0 sent first.
module prbs7_gen (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    logic [6:0]  state;  // last seven bits, bit 6 the newest
    logic [22:0] stream;

    // b[n] = b[n-6] xor b[n-7], oldest bit at the bottom of the stream
    assign stream[6:0] = state;

    for (genvar i = 0; i < 16; i++) begin : next_bit
        assign stream[i + 7] = stream[i + 1] ^ stream[i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            word  <= 16'h0000;
        end else begin
            state <= stream[22:16];
            word  <= stream[22:7];
        end
    end

endmodule
