// Control logic of the PLL: sequencer, band search, lock detect, reference monitor, registers and modulator.
`timescale 1ns / 1ps

module omel_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        lock,

    input  logic        fb_clk,
    output logic        bias_en,
    output logic        pfd_rst,
    output logic        pump_en,
    output logic        preset,
    output logic [4:0]  band,
    output logic [3:0]  div_p,
    output logic [1:0]  div_ext,
    output logic        gate_en
);

    logic        ref_rst_n, fb_rst_n;

    logic        enable, out_en, band_force, commit;
    logic [4:0]  band_value;
    logic [19:0] ratio;
    logic [3:0]  n_int_fb;
    logic [15:0] n_frac_fb;

    logic        search_start, search_done, search_fail;

    logic        locked, loss, lock_run, blank;

    logic        armed, acknowledge;
    logic        tristate, lost, suspend, loss_toggle;
    logic        loss_toggle_ref, lost_ref;

    logic        sequence_pfd_rst, sequence_pump_en, sequence_gate, sequence_lock;
    logic        cal_done, cal_fail;

    // RESETS
    reset_sync reference_reset (.clk(ref_clk), .rst_n, .rst_n_out(ref_rst_n));
    reset_sync feedback_reset (.clk(fb_clk), .rst_n, .rst_n_out(fb_rst_n));

    // REGISTERS AND MODULATOR
    regs registers (
        .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .locked   (lock),
        .cal_done, .cal_fail,
        .ref_lost (lost_ref),
        .band,
        .enable, .out_en, .band_force, .band_value,
        .ratio, .commit,
        .n_int_fb, .n_frac_fb
    );

    mash11 modulator (
        .clk     (fb_clk),
        .rst_n   (fb_rst_n),
        .hold    (lost),
        .n_int   (n_int_fb),
        .n_frac  (n_frac_fb),
        .div_p,
        .div_ext
    );

    // SEQUENCE
    sequencer sequence_control (
        .ref_clk, .ref_rst_n,
        .enable, .out_en, .ratio, .commit,
        .search_start, .search_done, .search_fail,
        .locked, .loss, .lock_run, .blank,
        .loss_toggle (loss_toggle_ref),
        .ref_lost    (lost_ref),
        .armed, .acknowledge,
        .bias_en, .preset,
        .pfd_rst (sequence_pfd_rst),
        .pump_en (sequence_pump_en),
        .gate    (sequence_gate),
        .lock    (sequence_lock),
        .cal_done, .cal_fail
    );

    band_search search (
        .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
        .start       (search_start),
        .force_band  (band_force),
        .force_value (band_value),
        .band,
        .done        (search_done),
        .fail        (search_fail)
    );

    lock_detect lock_detection (
        .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
        .run (lock_run), .blank, .locked, .loss
    );

    // REFERENCE MONITOR
    ref_monitor monitor (
        .ref_clk, .ref_rst_n, .fb_clk, .fb_rst_n,
        .armed, .acknowledge,
        .tristate, .lost, .suspend, .loss_toggle
    );

    sync_level #(.WIDTH(2)) monitor_to_reference (
        .clk (ref_clk), .rst_n (ref_rst_n),
        .in  ({loss_toggle, lost}),
        .out ({loss_toggle_ref, lost_ref})
    );

    // OUTPUTS
    // Each is a flip-flop or one gate of two flip-flops. The monitor's term acts while
    // ref_clk is missing, which is why it is not retimed into the reference domain.
    assign pump_en = sequence_pump_en & ~tristate;
    assign pfd_rst = sequence_pfd_rst | tristate;
    assign gate_en = sequence_gate & ~suspend;
    assign lock    = sequence_lock & ~suspend;

endmodule
