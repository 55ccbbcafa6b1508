// A latch written as such, which synthesis must refuse.
module flop_latch (
    input  logic enable,
    input  logic data,
    output logic held
);

    always_latch
        if (enable)
            held <= data;

endmodule
