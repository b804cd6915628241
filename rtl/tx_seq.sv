// Fixed schedule of the clock and data driver enables after reset.
module tx_seq #(
    parameter int QUIET_WORDS = 1024,
    parameter int DATA_LAG    = 256
) (
    input  logic clk,
    input  logic rst_n,
    output logic en_clk,
    output logic en_data
);

    localparam int LAST = QUIET_WORDS + DATA_LAG;

    logic [$clog2(LAST + 1) - 1:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            en_clk  <= 1'b0;
            en_data <= 1'b0;
        end else begin
            if (count != LAST)
                count <= count + 1'b1;
            en_clk  <= count >= QUIET_WORDS;
            en_data <= count >= LAST;
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && en_data)
            assert (en_clk) else $error("ASSERT tx_seq: data driver on before the clock driver");
    end
`endif

endmodule
