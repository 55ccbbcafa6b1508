// d_cosim wrapper that runs omel_ctrl under ngspice with Icarus, started in lock or from reset.
`timescale 1ns / 1ps

// d_cosim lists a vector's nodes most significant bit first: [rst_n_d ref_clk_d fb_clk_d]
// drives in[2] down to in[0], and the sixteen output nodes take out[15] down to out[0].
// Icarus drives every input to 0 at time zero, so the logic starts in reset.
module omel_ctrl_cosim #(
    parameter int N_INT      = 10,     // set with iverilog -P omel_ctrl_cosim.N_INT=...
    parameter int N_FRAC     = 19661,
    parameter int BAND       = 8,
    parameter int RELEASE_PS = 0,      // pfd_rst held high and pump_en low until then
    parameter int LOCKED     = 1,      // 0 leaves the logic in its reset state for the writes to start
    parameter int WRITE0_PS  = 0,      // register writes, 0 for none, in order of time
    parameter int WRITE1_PS  = 0,
    parameter int WRITE2_PS  = 0,
    parameter int WRITE3_PS  = 0,
    parameter int WRITE0     = 0,      // {reg_addr, reg_wdata}
    parameter int WRITE1     = 0,
    parameter int WRITE2     = 0,
    parameter int WRITE3     = 0
) (
    input  logic [2:0]  in,            // {rst_n, ref_clk, fb_clk}
    output logic [15:0] out            // {bias_en, pfd_rst, pump_en, preset, gate_en, band, div_ext, div_p}
);

    logic       bias_en, pfd_rst, pump_en, preset, gate_en, lock;
    logic [4:0] band;
    logic [3:0] div_p;
    logic [1:0] div_ext;
    logic [15:0] reg_rdata;
    logic       released;
    logic [1:0] reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic       reg_we    = 1'b0;

    omel_ctrl control (
        .ref_clk   (in[1]),
        .rst_n     (in[2]),
        .reg_addr,
        .reg_wdata,
        .reg_we,
        .reg_rdata,
        .lock,
        .fb_clk    (in[0]),
        .bias_en, .pfd_rst, .pump_en, .preset, .band, .div_p, .div_ext, .gate_en
    );

    assign out = {bias_en, pfd_rst | !released, pump_en & released, preset, gate_en, band, div_ext, div_p};

    // LOCKED STATE
    // Loaded when rst_n rises, over the reset values. The modulator is left in its reset
    // state, so it steps from the first fb_clk edge after rst_n rises.
    always @(posedge in[2]) if (LOCKED) begin
        control.reference_reset.stage        = 1'b1;
        control.reference_reset.rst_n_out    = 1'b1;
        control.feedback_reset.stage         = 1'b1;
        control.feedback_reset.rst_n_out     = 1'b1;

        control.registers.enable             = 1'b1;
        control.registers.out_en             = 1'b1;
        control.registers.n_int_written      = 4'(N_INT);
        control.registers.ratio              = {4'(N_INT), 16'(N_FRAC)};
        control.registers.transfer           = {4'(N_INT), 16'(N_FRAC)};
        control.registers.n_int_fb           = 4'(N_INT);
        control.registers.n_frac_fb          = 16'(N_FRAC);

        control.search.band                  = 5'(BAND);

        control.sequence_control.state       = control.sequence_control.LOCKED;
        control.sequence_control.searched    = {4'(N_INT), 16'(N_FRAC)};
        control.sequence_control.bias_en     = 1'b1;
        control.sequence_control.preset      = 1'b0;
        control.sequence_control.pfd_rst     = 1'b0;
        control.sequence_control.pump_en     = 1'b1;
        control.sequence_control.gate        = 1'b1;
        control.sequence_control.lock        = 1'b1;
        control.sequence_control.lock_run    = 1'b1;
        control.sequence_control.armed       = 1'b1;
        control.sequence_control.cal_done    = 1'b1;

        control.lock_detection.good_run      = 3'd4;
        control.lock_detection.locked        = 1'b1;

        control.monitor.armed_to_feedback.stage = 1'b1;
        control.monitor.armed_to_feedback.out   = 1'b1;
    end

    // RELEASE
    initial begin
        released = (RELEASE_PS == 0);
        if (!released) begin
            #(RELEASE_PS * 1.0e-3);
            released = 1'b1;
        end
    end

    // REGISTER WRITES
    // A write is presented 1 ps after the first ref_clk edge at or after its time and held for
    // one cycle, as a host in the ref_clk domain would drive it.
    task automatic write_at(input int at_ps, input int word);
        if (at_ps > 0) begin
            if (at_ps * 1.0e-3 > $realtime)
                #(at_ps * 1.0e-3 - $realtime);
            @(posedge in[1]);
            #0.001;
            {reg_addr, reg_wdata} = 18'(word);
            reg_we = 1'b1;
            @(posedge in[1]);
            #0.001;
            reg_we = 1'b0;
        end
    endtask

    initial begin
        write_at(WRITE0_PS, WRITE0);
        write_at(WRITE1_PS, WRITE1);
        write_at(WRITE2_PS, WRITE2);
        write_at(WRITE3_PS, WRITE3);
    end

endmodule
