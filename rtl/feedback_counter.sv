// Counts feedback edges in a window of reference cycles.
`timescale 1ns / 1ps

module feedback_counter #(
    parameter int CYCLES = 256,   // reference cycles in the window
    parameter int WIDTH  = 10
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             fb_clk,
    input  logic             fb_rst_n,
    input  logic             start,      // ref_clk, taken only while ready
    output logic             ready,
    output logic             done,       // one ref_clk cycle, with count
    output logic [WIDTH-1:0] count
);

    localparam int TIMER_WIDTH = $clog2(CYCLES + 1);
    localparam int CLOSE_CYCLES = 4;

    typedef enum logic [1:0] {IDLE, OPEN, CLOSE} state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   window;       // ref_clk
    logic                   opened;       // the feedback side saw this window open
    logic                   window_back;  // the feedback side's window, seen in ref_clk

    logic                   window_fb;
    logic                   window_fb_last;
    logic [WIDTH-1:0]       edges;        // fb_clk, frozen once window_fb falls

    // REFERENCE SIDE
    // The count is read only once the feedback side's window is seen closed again, so the
    // bus has stopped for at least a cycle of ref_clk. A feedback clock that never opened
    // the window reads as zero edges.
    assign ready = (state == IDLE);

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state  <= IDLE;
            timer  <= '0;
            window <= 1'b0;
            opened <= 1'b0;
            done   <= 1'b0;
            count  <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state  <= OPEN;
                    timer  <= '0;
                    window <= 1'b1;
                    opened <= 1'b0;
                end
                OPEN: begin
                    if (window_back)
                        opened <= 1'b1;
                    if (timer == TIMER_WIDTH'(CYCLES - 1)) begin
                        state  <= CLOSE;
                        timer  <= '0;
                        window <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end
                CLOSE: begin
                    if (timer != TIMER_WIDTH'(CLOSE_CYCLES))
                        timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(CLOSE_CYCLES) && !window_back) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        count <= opened ? edges : '0;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    sync_level window_to_feedback (.clk(fb_clk), .rst_n(fb_rst_n), .in(window), .out(window_fb));
    sync_level window_to_reference (.clk(ref_clk), .rst_n(ref_rst_n), .in(window_fb), .out(window_back));

    // FEEDBACK SIDE
    // Every fb_clk edge that finds the window open counts, the first one as 1.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            window_fb_last <= 1'b0;
            edges          <= '0;
        end else begin
            window_fb_last <= window_fb;
            if (window_fb)
                edges <= window_fb_last ? edges + 1'b1 : WIDTH'(1);
        end
    end

endmodule
