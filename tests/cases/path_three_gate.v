/* Three-gate netlist written by hand for the timed-path tests, in the form Yosys writes */

module three(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  wire _2_;
  sg13g2_inv_1 _10_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_nand2_1 _11_ (
    .A(_0_),
    .B(b),
    .Y(_1_)
  );
  sg13g2_nand2_1 _12_ (
    .A(c),
    .B(_1_),
    .Y(_2_)
  );
  assign y = _2_;
endmodule
