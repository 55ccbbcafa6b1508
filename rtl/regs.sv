// Register block, with the ratio handed to the feedback clock domain.
`timescale 1ns / 1ps

module regs (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        fb_clk,
    input  logic        fb_rst_n,

    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        ref_lost,     // already in ref_clk
    input  logic [4:0]  band,

    output logic        enable,
    output logic        out_en,
    output logic        band_force,
    output logic [4:0]  band_value,
    output logic [19:0] ratio,        // committed {n_int, n_frac}
    output logic        commit,       // one cycle, with the new ratio

    output logic [3:0]  n_int_fb,     // fb_clk
    output logic [15:0] n_frac_fb
);

    localparam logic [1:0] CTRL = 2'd0, N_INT = 2'd1, N_FRAC = 2'd2, STATUS = 2'd3;
    localparam logic [3:0] RESET_INT = 4'd10;  // the modulator's reset ratio
    localparam logic [3:0] LOWEST_INT = 4'd8, HIGHEST_INT = 4'd11;

    logic [3:0]  n_int_written;
    logic        int_accepted;
    logic        bad_ratio;

    logic [19:0] transfer;
    logic        pending;
    logic        request;
    logic        acknowledge;
    logic        acknowledge_ref;
    logic        request_fb;

    assign int_accepted = reg_wdata[3:0] >= LOWEST_INT && reg_wdata[3:0] <= HIGHEST_INT
                          && reg_wdata[15:4] == '0;

    // WRITES
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable        <= 1'b0;
            out_en        <= 1'b0;
            band_force    <= 1'b0;
            band_value    <= '0;
            n_int_written <= RESET_INT;
            ratio         <= {RESET_INT, 16'd0};
            commit        <= 1'b0;
            bad_ratio     <= 1'b0;
        end else begin
            commit <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        enable     <= reg_wdata[0];
                        out_en     <= reg_wdata[1];
                        band_force <= reg_wdata[2];
                        band_value <= reg_wdata[8:4];
                    end
                    N_INT: begin
                        bad_ratio <= !int_accepted;
                        if (int_accepted)
                            n_int_written <= reg_wdata[3:0];
                    end
                    N_FRAC: begin
                        ratio  <= {n_int_written, reg_wdata};
                        commit <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CTRL:    reg_rdata <= {7'd0, band_value, 1'b0, band_force, out_en, enable};
                N_INT:   reg_rdata <= {12'd0, n_int_written};
                N_FRAC:  reg_rdata <= ratio[15:0];
                STATUS:  reg_rdata <= {6'd0, band, bad_ratio, ref_lost, cal_fail, cal_done, locked};
            endcase
        end
    end

    // RATIO HANDSHAKE
    // transfer stays still from the request toggle until the acknowledge comes back, so the
    // feedback side takes all 20 bits on one edge. A commit made meanwhile waits in pending.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            transfer <= {RESET_INT, 16'd0};
            pending  <= 1'b0;
            request  <= 1'b0;
        end else begin
            if (commit)
                pending <= 1'b1;
            if (pending && !commit && request == acknowledge_ref) begin
                transfer <= ratio;
                request  <= ~request;
                pending  <= 1'b0;
            end
        end
    end

    sync_level request_to_feedback (.clk(fb_clk), .rst_n(fb_rst_n), .in(request), .out(request_fb));
    sync_level acknowledge_to_reference (.clk(ref_clk), .rst_n(ref_rst_n), .in(acknowledge), .out(acknowledge_ref));

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            n_int_fb    <= RESET_INT;
            n_frac_fb   <= '0;
            acknowledge <= 1'b0;
        end else if (request_fb != acknowledge) begin
            {n_int_fb, n_frac_fb} <= transfer;
            acknowledge           <= request_fb;
        end
    end

endmodule
