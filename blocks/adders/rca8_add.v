// -----------------------------------------------------------------------------
// rca8_add.v : 8-bit addition for the kit reference adder
// -----------------------------------------------------------------------------
module rca8_add (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);

    assign {co, s} = a + b + ci;

endmodule
