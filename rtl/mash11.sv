// MASH 1-1 delta-sigma modulator that sets the feedback divider ratio.
`timescale 1ns / 1ps

module mash11 (
    input  logic        clk,      // fb_clk
    input  logic        rst_n,
    input  logic        hold,
    input  logic [3:0]  n_int,
    input  logic [15:0] n_frac,
    output logic [3:0]  div_p,
    output logic [1:0]  div_ext
);

    // The divider runs at this ratio from reset until the first fb_clk edge.
    localparam logic [4:0] RESET_RATIO = 5'd10;

    logic [15:0] acc1, acc2;
    logic        carry2_q;
    logic [16:0] sum1;
    logic [15:0] partial_sum;
    logic [16:0] partial_carry;
    logic [17:0] total;
    logic        carry2;
    logic [4:0]  ratio;

    // FIRST ACCUMULATOR
    assign sum1 = {1'b0, acc1} + {1'b0, n_frac};

    // SECOND ACCUMULATOR
    // acc2 + (acc1 + n_frac) mod 2^16 equals acc1 + n_frac + acc2 - carry1 * 2^16, so
    // both carries come out of one three-operand sum. A carry-save stage ahead of a
    // single adder keeps the path to the divider flops one adder long, where the two
    // adders in series missed 7 ns at the slow corner.
    assign partial_sum   = acc1 ^ n_frac ^ acc2;
    assign partial_carry = {(acc1 & n_frac) | (acc1 & acc2) | (n_frac & acc2), 1'b0};
    assign total         = {2'b0, partial_sum} + {1'b0, partial_carry};  // carry1 + carry2 in [17:16]
    assign carry2        = total[17] | (total[16] & ~sum1[16]);

    // NEXT RATIO
    // n_int + carry1 + carry2 - carry2_q, from -1 to 17 in five bits; the register
    // block keeps n_int within 8 to 11, so the result never wraps.
    assign ratio = {1'b0, n_int} + {3'b0, total[17:16]} - {4'b0, carry2_q};

    // STATE AND DIVIDER CONTROL
    // acc1 starts at 1 to break up short cycles on simple fractions. acc2 starts at 1
    // as well, which keeps carry2 low at the end of every 65536-cycle block, so each
    // block from reset counts exactly 65536 * n_int + n_frac.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1     <= 16'd1;
            acc2     <= 16'd1;
            carry2_q <= 1'b0;
            div_p    <= RESET_RATIO[3:0];
            div_ext  <= {RESET_RATIO[4], RESET_RATIO[4] | RESET_RATIO[3]};
        end else if (!hold) begin
            acc1     <= sum1[15:0];
            acc2     <= total[15:0];
            carry2_q <= carry2;
            div_p    <= ratio[3:0];
            div_ext  <= {ratio[4], ratio[4] | ratio[3]};  // {N >= 16, N >= 8}
        end
    end

endmodule
