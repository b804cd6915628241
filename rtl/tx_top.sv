// Transmit logic of the logic die.
module tx_top (
    input  logic       ck125t,
    input  logic       ck250t,
    input  logic       rst_n,
    output logic [7:0] ser_word,
    output logic       en_clk,
    output logic       en_data
);

    // RESET RELEASE
    logic [1:0] word_reset;
    logic [1:0] byte_reset;

    always_ff @(posedge ck125t or negedge rst_n) begin
        if (!rst_n)
            word_reset <= 2'b00;
        else
            word_reset <= {word_reset[0], 1'b1};
    end

    always_ff @(posedge ck250t or negedge rst_n) begin
        if (!rst_n)
            byte_reset <= 2'b00;
        else
            byte_reset <= {byte_reset[0], 1'b1};
    end

    // SCHEDULE AND DATA
    logic [15:0] word;

    tx_seq schedule (
        .clk    (ck125t),
        .rst_n  (word_reset[1]),
        .en_clk (en_clk),
        .en_data(en_data)
    );

    prbs7_gen generator (
        .clk  (ck125t),
        .rst_n(word_reset[1]),
        .word (word)
    );

    tx_gearbox gearbox (
        .ck125   (ck125t),
        .ck250   (ck250t),
        .rst_n   (byte_reset[1]),
        .word    (word),
        .ser_word(ser_word)
    );

endmodule
