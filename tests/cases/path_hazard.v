/* Hazard netlist written by hand for the timed-path tests, in the form Yosys writes */
/* With e low, g glitches low on a rising x, because n2 rises before the slow m falls, */
/* so y falls, rises and falls again; with e high, m is held low and y falls once.     */

module hazard(x, e, y);
  input x;
  wire x;
  input e;
  wire e;
  output y;
  wire y;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire m;
  wire g;
  wire _0_;
  sg13g2_inv_1 _1_ (
    .A(x),
    .Y(n1)
  );
  sg13g2_inv_1 _2_ (
    .A(n1),
    .Y(n2)
  );
  sg13g2_inv_1 _3_ (
    .A(n2),
    .Y(n3)
  );
  sg13g2_inv_1 _4_ (
    .A(n3),
    .Y(n4)
  );
  sg13g2_inv_1 _5_ (
    .A(n4),
    .Y(n5)
  );
  sg13g2_mux2_1 _6_ (
    .A0(n5),
    .A1(1'h0),
    .S(e),
    .X(m)
  );
  sg13g2_nand2_1 _7_ (
    .A(n2),
    .B(m),
    .Y(g)
  );
  sg13g2_nand2_1 _8_ (
    .A(x),
    .B(g),
    .Y(_0_)
  );
  assign y = _0_;
endmodule
