// Lock and loss-of-lock detection from feedback counts in 32-cycle windows.
`timescale 1ns / 1ps

module lock_detect (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,

    input  logic run,           // windows are judged only while high; low clears lock
    input  logic blank,         // ratio commit: no loss for the next 2 us
    output logic locked,
    output logic loss           // one cycle
);

    localparam int         BLANK_CYCLES = 200;
    localparam logic [5:0] TARGET = 6'd32;

    logic       counter_start, counter_ready, counter_done;
    logic [5:0] count;
    logic       fresh;          // the window under way started during this run
    logic [7:0] blank_timer;
    logic [2:0] good_run;
    logic [1:0] bad_run;
    logic       good;

    feedback_counter #(.CYCLES(32), .WIDTH(6)) counter (
        .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
        .start (counter_start),
        .ready (counter_ready),
        .done  (counter_done),
        .count (count)
    );

    assign counter_start = run && counter_ready;
    assign good          = count >= TARGET - 1'b1 && count <= TARGET + 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            fresh       <= 1'b0;
            blank_timer <= '0;
            good_run    <= '0;
            bad_run     <= '0;
            locked      <= 1'b0;
            loss        <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (blank)
                blank_timer <= 8'(BLANK_CYCLES);
            else if (blank_timer != '0)
                blank_timer <= blank_timer - 1'b1;

            if (!run) begin
                fresh    <= 1'b0;
                good_run <= '0;
                bad_run  <= '0;
                locked   <= 1'b0;
            end else begin
                if (counter_start)
                    fresh <= 1'b1;
                if (counter_done && fresh) begin
                    if (good) begin
                        bad_run <= '0;
                        if (good_run != 3'd4)
                            good_run <= good_run + 1'b1;
                        if (good_run == 3'd3)
                            locked <= 1'b1;
                    end else begin
                        good_run <= '0;
                        if (!locked || blank_timer != '0) begin
                            bad_run <= '0;
                        end else if (bad_run == 2'd1) begin
                            bad_run <= '0;
                            locked  <= 1'b0;
                            loss    <= 1'b1;
                        end else begin
                            bad_run <= bad_run + 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
