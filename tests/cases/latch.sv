// A level-sensitive hold that synthesis must refuse as a latch.
module latch (
    input  logic enable,
    input  logic data,
    output logic held
);

    always_comb
        if (enable)
            held = data;

endmodule
