// An output bit that nothing drives.
module undriven (
    input  logic [1:0] data,
    output logic [2:0] copy
);

    assign copy[1:0] = data;

endmodule
