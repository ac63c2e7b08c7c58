/* mapped netlist of the converter tests, written for them */
module half(a, b, s, co);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output s;
  wire s;
  output co;
  wire co;
  wire _0_;
  tcell_xor2 _1_ (
    .A(a[1]),
    .B(b),
    .X(s)
  );
  tcell_nand2 _2_ (
    .A(a[0]),
    .B(b),
    .Y(_0_)
  );
  tcell_nand2 _3_ (
    .A(_0_),
    .B(1'h1),
    .Y(co)
  );
endmodule
