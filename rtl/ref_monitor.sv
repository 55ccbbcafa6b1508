// Reference-loss monitor, run from the feedback clock.
`timescale 1ns / 1ps

module ref_monitor (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,

    input  logic armed,          // ref_clk: the loop is locked or relocking
    input  logic acknowledge,    // ref_clk: a copy of loss_toggle once the sequencer has seen it

    output logic tristate,       // fb_clk: pump off, detector in reset
    output logic lost,           // fb_clk: band and modulator frozen
    output logic suspend,        // fb_clk: gate and lock held low until the sequencer has seen the loss
    output logic loss_toggle     // fb_clk: flips at each declared loss
);

    localparam logic [3:0] TRISTATE_EMPTY = 4'd2;
    localparam logic [3:0] LOSS_EMPTY = 4'd8;
    localparam logic [2:0] RETURN_PRESENT = 3'd4;

    logic [2:0] ref_gray;        // ref_clk
    logic [2:0] capture;
    logic [2:0] previous;
    logic       seen;
    logic [3:0] empty_run;
    logic [2:0] present_run;
    logic       armed_fb;
    logic       acknowledge_fb;

    function automatic logic [2:0] next_gray(input logic [2:0] gray);
        logic [2:0] binary;
        binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]} + 1'b1;
        return binary ^ (binary >> 1);
    endfunction

    // REFERENCE EDGE CAPTURE
    // A Gray count of reference edges crosses into fb_clk, so two edges in one feedback
    // period still show as a change; a toggle would lose both. capture is the first
    // synchroniser stage, and seen reads it a whole fb_clk period after it was loaded.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_gray <= '0;
        else
            ref_gray <= next_gray(ref_gray);
    end

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            capture  <= '0;
            previous <= '0;
        end else begin
            capture  <= ref_gray;
            previous <= capture;
        end
    end

    assign seen = (capture != previous);

    sync_level armed_to_feedback (.clk(fb_clk), .rst_n(fb_rst_n), .in(armed), .out(armed_fb));
    sync_level acknowledge_to_feedback (.clk(fb_clk), .rst_n(fb_rst_n), .in(acknowledge), .out(acknowledge_fb));

    // RUNS OF EMPTY AND FULL PERIODS
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            empty_run   <= '0;
            present_run <= '0;
        end else begin
            if (seen) begin
                empty_run <= '0;
                if (present_run != RETURN_PRESENT)
                    present_run <= present_run + 1'b1;
            end else begin
                present_run <= '0;
                if (empty_run != LOSS_EMPTY)
                    empty_run <= empty_run + 1'b1;
            end
        end
    end

    // PUMP, FREEZE AND GATE
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            tristate    <= 1'b0;
            lost        <= 1'b0;
            suspend     <= 1'b0;
            loss_toggle <= 1'b0;
        end else if (!armed_fb) begin
            tristate <= 1'b0;
            lost     <= 1'b0;
            suspend  <= 1'b0;
        end else begin
            if (!seen && empty_run >= TRISTATE_EMPTY - 1'b1)
                tristate <= 1'b1;
            else if (seen && present_run >= RETURN_PRESENT - 1'b1)
                tristate <= 1'b0;

            if (!seen && empty_run >= LOSS_EMPTY - 1'b1 && !lost) begin
                lost        <= 1'b1;
                suspend     <= 1'b1;
                loss_toggle <= ~loss_toggle;
            end else if (seen && present_run >= RETURN_PRESENT - 1'b1) begin
                lost <= 1'b0;
            end

            if (suspend && !lost && acknowledge_fb == loss_toggle)
                suspend <= 1'b0;
        end
    end

endmodule
