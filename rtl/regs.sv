// Register block of the receiving die.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic        reg_read,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    // control
    output logic        restart,
    output logic        manual,
    output logic [15:0] timeout,
    output logic [5:0]  manual_trim_dat,
    output logic [5:0]  manual_trim_clk,
    output logic [5:0]  manual_delay,
    // status
    input  logic [3:0]  state,
    input  logic        done,
    input  logic        fail,
    input  logic [2:0]  fail_cause,
    input  logic [3:0]  fail_state,
    input  logic [5:0]  trim_dat,
    input  logic [5:0]  trim_clk,
    input  logic [5:0]  delay_clk,
    input  logic [5:0]  left_edge,
    input  logic [5:0]  right_edge,
    input  logic [15:0] errors
);

    localparam logic [3:0] CTRL      = 4'd0;
    localparam logic [3:0] STATUS    = 4'd1;
    localparam logic [3:0] TRIM_DATA = 4'd2;
    localparam logic [3:0] TRIM_CLK  = 4'd3;
    localparam logic [3:0] DELAY     = 4'd4;
    localparam logic [3:0] ERRORS    = 4'd5;
    localparam logic [3:0] TIMEOUT   = 4'd6;

    localparam logic [15:0] TIMEOUT_RESET = 16'd4096;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart         <= 1'b0;
            manual          <= 1'b0;
            timeout         <= TIMEOUT_RESET;
            manual_trim_dat <= 6'd0;
            manual_trim_clk <= 6'd0;
            manual_delay    <= 6'd32;
        end else begin
            restart <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CTRL: begin
                        restart <= reg_wdata[0];
                        manual  <= reg_wdata[1];
                    end
                    TRIM_DATA: manual_trim_dat <= reg_wdata[5:0];
                    TRIM_CLK:  manual_trim_clk <= reg_wdata[5:0];
                    DELAY:     manual_delay    <= reg_wdata[5:0];
                    TIMEOUT:   timeout         <= reg_wdata[15:0];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 32'h0000_0000;
        end else if (reg_read) begin
            case (reg_addr)
                CTRL:      reg_rdata <= {30'd0, manual, 1'b0};
                STATUS:    reg_rdata <= {19'd0, fail_state, fail_cause, fail, done, state};
                TRIM_DATA: reg_rdata <= {26'd0, trim_dat};
                TRIM_CLK:  reg_rdata <= {26'd0, trim_clk};
                DELAY:     reg_rdata <= {10'd0, right_edge, 2'd0, left_edge, 2'd0, delay_clk};
                ERRORS:    reg_rdata <= {16'd0, errors};
                TIMEOUT:   reg_rdata <= {16'd0, timeout};
                default:   reg_rdata <= 32'h0000_0000;
            endcase
        end
    end

endmodule
