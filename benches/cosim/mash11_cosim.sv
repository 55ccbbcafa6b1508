// d_cosim wrapper that runs mash11 under ngspice with Icarus.
`timescale 1ns / 1ps

// d_cosim lists the nodes of a vector most significant bit first, like a Verilog
// concatenation: in the deck, [rst_n fb_clk] drives in[1] and in[0], and
// [ext1 ext0 p3 p2 p1 p0] takes out[5] down to out[0]. Icarus drives every input
// to 0 at time zero, so the modulator starts in reset.
module mash11_cosim #(
    parameter int N_INT  = 10,     // set with iverilog -P mash11_cosim.N_INT=...
    parameter int N_FRAC = 19661
) (
    input  logic [1:0] in,         // {rst_n, fb_clk}
    output logic [5:0] out         // {div_ext, div_p}
);

    mash11 modulator (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .hold    (1'b0),
        .n_int   (4'(N_INT)),
        .n_frac  (16'(N_FRAC)),
        .div_p   (out[3:0]),
        .div_ext (out[5:4])
    );

endmodule
