// Sixteen-bit words on the word clock to bytes on the 250 MHz clock.
module tx_gearbox (
    input  logic        ck125,
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [7:0]  ser_word
);

    // Word clock phase, taken on the falling 250 MHz edge so that the word is
    // read in the middle of its period and never on the edge that replaces it.
    logic word_clock_high;
    logic [7:0] upper;

    always_ff @(negedge ck250 or negedge rst_n) begin
        if (!rst_n)
            word_clock_high <= 1'b0;
        else
            word_clock_high <= ck125;
    end

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            upper    <= 8'h00;
            ser_word <= 8'h00;
        end else if (word_clock_high) begin
            upper    <= word[15:8];
            ser_word <= word[7:0];
        end else begin
            ser_word <= upper;
        end
    end

endmodule
