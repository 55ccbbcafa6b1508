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
    localparam logic [5:0] RESET_CODE = {RESET_RATIO[4], RESET_RATIO[4] | RESET_RATIO[3], RESET_RATIO[3:0]};

    logic [15:0] acc1, acc2;
    logic        carry2_q;
    logic [16:0] sum1;
    logic [15:0] partial_sum;
    logic [16:0] partial_carry;
    logic [17:0] total;
    logic        carry2;
    logic [5:0]  candidate [4];   // codes of n_int - 1 to n_int + 2, stored form
    logic [5:0]  code;
    logic [5:0]  code_q;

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
    // n_int + carry1 + carry2 - carry2_q runs from n_int - 1 to n_int + 2. The four codes
    // come from n_int alone, so the carries only select one of them, where an adder after
    // the carries missed 7 ns at the slow corner. The register block keeps n_int within
    // 8 to 11, so no candidate wraps.
    function automatic logic [5:0] stored(input logic [4:0] ratio);
        return {ratio[4], ratio[4] | ratio[3], ratio[3:0]} ^ RESET_CODE;
    endfunction

    always_comb begin
        for (int step = 0; step < 4; step++)
            candidate[step] = stored({1'b0, n_int} + 5'(step) - 5'd1);
        case ({total[17:16], carry2_q})
            3'b001:         code = candidate[0];
            3'b000, 3'b011: code = candidate[1];
            3'b010, 3'b101: code = candidate[2];
            default:        code = candidate[3];
        endcase
    end

    // STATE AND DIVIDER CONTROL
    // acc1 starts at 1 to break up short cycles on simple fractions. acc2 starts at 1
    // as well, which keeps carry2 low at the end of every 65536-cycle block, so each
    // block from reset counts exactly 65536 * n_int + n_frac.
    // code_q holds the divider code XOR its reset value, so every divider flop resets to 0
    // and none is the kit's set flop, which is 0.4 ns slower at the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1     <= 16'd1;
            acc2     <= 16'd1;
            carry2_q <= 1'b0;
            code_q   <= '0;
        end else if (!hold) begin
            acc1     <= sum1[15:0];
            acc2     <= total[15:0];
            carry2_q <= carry2;
            code_q   <= code;
        end
    end

    assign {div_ext, div_p} = code_q ^ RESET_CODE;  // {N >= 16, N >= 8, N[3:0]}

endmodule
