// Band search: successive approximation over the band code, then the nearer neighbour.
`timescale 1ns / 1ps

module band_search (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       fb_clk,
    input  logic       fb_rst_n,

    input  logic       start,         // begins a search, and restarts one under way
    input  logic       force_band,
    input  logic [4:0] force_value,

    output logic [4:0] band,
    output logic       done,          // one cycle, with fail
    output logic       fail
);

    localparam int         SETTLE_CYCLES = 16;
    localparam logic [9:0] TARGET = 10'd256;  // edges in 256 reference cycles at the ratio
    localparam logic [9:0] LIMIT = 10'd8;     // half the largest band step plus the count's resolution

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, CHOOSE, COMPARE} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [2:0] bit_index;        // successive approximation, 4 down to 0
    logic       neighbour;        // the trial under way is the extra one of band 0
    logic [4:0] code;
    logic [9:0] count_code;       // count of code, the last trial kept
    logic [9:0] count_before;     // count of the code kept before that
    logic [9:0] count_refused;    // count of the last trial refused

    logic [4:0] lower, upper;     // the two bands compared at the end
    logic [9:0] count_lower, count_upper;
    logic [9:0] error_lower, error_upper;

    logic       counter_start, counter_ready, counter_done;
    logic [9:0] count;

    feedback_counter #(.CYCLES(256), .WIDTH(10)) counter (
        .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
        .start (counter_start),
        .ready (counter_ready),
        .done  (counter_done),
        .count (count)
    );

    function automatic logic [9:0] distance(input logic [9:0] value);
        return value >= TARGET ? value - TARGET : TARGET - value;
    endfunction

    assign counter_start = (state == SETTLE) && timer == 5'(SETTLE_CYCLES - 1) && counter_ready;
    assign error_lower   = distance(count_lower);
    assign error_upper   = distance(count_upper);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            bit_index     <= '0;
            neighbour     <= 1'b0;
            code          <= '0;
            count_code    <= '0;
            count_before  <= '0;
            count_refused <= '0;
            lower         <= '0;
            upper         <= '0;
            count_lower   <= '0;
            count_upper   <= '0;
            band          <= '0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start && force_band) begin
                state <= IDLE;
                band  <= force_value;
                done  <= 1'b1;
                fail  <= 1'b0;
            end else if (start) begin
                state     <= SETTLE;
                timer     <= '0;
                bit_index <= 3'd4;
                neighbour <= 1'b0;
                code      <= '0;
                band      <= 5'b10000;
                fail      <= 1'b0;
            end else begin
                case (state)
                    // A restart may find the counter still busy with the old window, so
                    // the trial waits for it as well.
                    SETTLE: begin
                        if (timer != 5'(SETTLE_CYCLES - 1))
                            timer <= timer + 1'b1;
                        else if (counter_ready)
                            state <= COUNT;
                    end

                    COUNT: if (counter_done) begin
                        if (neighbour) begin
                            lower       <= 5'd0;
                            upper       <= 5'd1;
                            count_lower <= count;
                            count_upper <= count_refused;
                            state       <= COMPARE;
                        end else begin
                            if (count >= TARGET) begin
                                code         <= band;
                                count_code   <= count;
                                count_before <= count_code;
                            end else begin
                                count_refused <= count;
                            end
                            if (bit_index == 3'd0) begin
                                state <= CHOOSE;
                            end else begin
                                band      <= (count >= TARGET ? band : code) | (5'd1 << (bit_index - 1'b1));
                                bit_index <= bit_index - 1'b1;
                                timer     <= '0;
                                state     <= SETTLE;
                            end
                        end
                    end

                    // The neighbour's count is already held except when every trial ran
                    // slow: code+1 was the last trial refused, and code-1 of code 31 was
                    // the code kept before it. Only band 0 needs a trial of its own.
                    CHOOSE: begin
                        if (code == 5'd0) begin
                            band      <= 5'd0;
                            neighbour <= 1'b1;
                            timer     <= '0;
                            state     <= SETTLE;
                        end else if (code == 5'd31) begin
                            lower       <= 5'd30;
                            upper       <= 5'd31;
                            count_lower <= count_before;
                            count_upper <= count_code;
                            state       <= COMPARE;
                        end else begin
                            lower       <= code;
                            upper       <= code + 1'b1;
                            count_lower <= count_code;
                            count_upper <= count_refused;
                            state       <= COMPARE;
                        end
                    end

                    // A tie keeps the faster band.
                    COMPARE: begin
                        state <= IDLE;
                        done  <= 1'b1;
                        if (error_upper < error_lower) begin
                            band <= upper;
                            fail <= error_upper > LIMIT;
                        end else begin
                            band <= lower;
                            fail <= error_lower > LIMIT;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
