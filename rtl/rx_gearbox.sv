// Bytes on the recovered 250 MHz clock to sixteen-bit words on the recovered word clock.
module rx_gearbox (
    input  logic        ck250,
    input  logic        ck125,
    input  logic        byte_rst_n,
    input  logic        word_rst_n,
    input  logic [7:0]  deser_word,
    output logic [15:0] word,
    output logic        beat
);

    // Word clock phase, taken on the falling 250 MHz edge. The pair is written on
    // the 250 MHz edge in the middle of the word clock period, so the word clock
    // reads it half a period later and never on the edge that writes it.
    logic word_clock_high;
    logic [7:0]  older;
    logic [15:0] pair;

    always_ff @(negedge ck250 or negedge byte_rst_n) begin
        if (!byte_rst_n)
            word_clock_high <= 1'b0;
        else
            word_clock_high <= ck125;
    end

    always_ff @(posedge ck250 or negedge byte_rst_n) begin
        if (!byte_rst_n) begin
            older <= 8'h00;
            pair  <= 16'h0000;
        end else begin
            older <= deser_word;
            if (word_clock_high)
                pair <= {deser_word, older};
        end
    end

    // WORD CLOCK SIDE
    logic [2:0] beat_count;

    always_ff @(posedge ck125 or negedge word_rst_n) begin
        if (!word_rst_n) begin
            word       <= 16'h0000;
            beat_count <= 3'd0;
        end else begin
            word       <= pair;
            beat_count <= beat_count + 3'd1;
        end
    end

    assign beat = beat_count[2];

endmodule
