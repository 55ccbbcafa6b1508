// A synchroniser whose reset input is left open.
module open_input (
    input  logic clk,
    output logic ready
);

    reset_sync stage (.clk, .rst_n(), .rst_n_out(ready));

endmodule
