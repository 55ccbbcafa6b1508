// Testbench top that packs the controller's outputs into one word for the cocotb bench.
`timescale 1ns / 1ps

module omel_ctrl_bench (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [32:0] observe
);

    logic       lock, bias_en, pfd_rst, pump_en, preset, gate_en;
    logic [4:0] band;
    logic [3:0] div_p;
    logic [1:0] div_ext;

    omel_ctrl dut (
        .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .lock,
        .fb_clk, .bias_en, .pfd_rst, .pump_en, .preset, .band, .div_p, .div_ext, .gate_en
    );

    // Bits 32:17 watch the band search's trials through the hierarchy: a count that comes
    // back while the search is counting (state 2) belongs to the band on the pins.
    logic trial_done;

    assign trial_done = dut.search.counter_done && dut.search.state == 3'd2;
    assign observe = {trial_done, band, dut.search.count,
                      lock, bias_en, pfd_rst, pump_en, preset, gate_en, band, div_ext, div_p};

endmodule
