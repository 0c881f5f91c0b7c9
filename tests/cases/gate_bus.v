/* Bused netlist written by hand for the reader tests, in the form Yosys writes */

module bus(a, s, y);
  input [2:0] a;
  wire [2:0] a;
  input [0:1] s;
  wire [0:1] s;
  output [1:0] y;
  wire [1:0] y;
  wire _0_;
  wire _1_;
  wire _2_;
  wire \u_pair.low ;
  sg13g2_nand2_1 _3_ (
    .A(a[2]),
    .B(a[1]),
    .Y(_0_)
  );
  sg13g2_inv_1 _4_ (
    .A(\u_pair.low ),
    .Y(_1_)
  );
  sg13g2_mux2_1 _5_ (
    .A0(_1_),
    .A1(1'h1),
    .S(s[1]),
    .X(_2_)
  );
  assign \u_pair.low  = a[0];
  assign y = { _0_, _2_ };
endmodule
