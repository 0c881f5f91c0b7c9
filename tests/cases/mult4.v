// ==============================================================================
// mult4.v  Four-by-four unsigned array multiplier
// ==============================================================================

module mult4(a, b, p);
  input  [3:0] a, b;
  output [7:0] p;

  // partial products
  wire [3:0] row0 = a & {4{b[0]}};
  wire [3:0] row1 = a & {4{b[1]}};
  wire [3:0] row2 = a & {4{b[2]}};
  wire [3:0] row3 = a & {4{b[3]}};

  // first row
  wire [3:0] sum1;
  wire [3:0] carry1;
  half_adder u_r1_b0 (.a(row0[1]), .b(row1[0]),               .sum(sum1[0]), .carry(carry1[0]));
  full_adder u_r1_b1 (.a(row0[2]), .b(row1[1]), .c(carry1[0]), .sum(sum1[1]), .carry(carry1[1]));
  full_adder u_r1_b2 (.a(row0[3]), .b(row1[2]), .c(carry1[1]), .sum(sum1[2]), .carry(carry1[2]));
  half_adder u_r1_b3 (.a(row1[3]),              .b(carry1[2]), .sum(sum1[3]), .carry(carry1[3]));

  // second row
  wire [3:0] sum2;
  wire [3:0] carry2;
  half_adder u_r2_b0 (.a(sum1[1]),   .b(row2[0]),               .sum(sum2[0]), .carry(carry2[0]));
  full_adder u_r2_b1 (.a(sum1[2]),   .b(row2[1]), .c(carry2[0]), .sum(sum2[1]), .carry(carry2[1]));
  full_adder u_r2_b2 (.a(sum1[3]),   .b(row2[2]), .c(carry2[1]), .sum(sum2[2]), .carry(carry2[2]));
  full_adder u_r2_b3 (.a(carry1[3]), .b(row2[3]), .c(carry2[2]), .sum(sum2[3]), .carry(carry2[3]));

  // third row
  wire [3:0] sum3;
  wire [3:0] carry3;
  half_adder u_r3_b0 (.a(sum2[1]),   .b(row3[0]),               .sum(sum3[0]), .carry(carry3[0]));
  full_adder u_r3_b1 (.a(sum2[2]),   .b(row3[1]), .c(carry3[0]), .sum(sum3[1]), .carry(carry3[1]));
  full_adder u_r3_b2 (.a(sum2[3]),   .b(row3[2]), .c(carry3[1]), .sum(sum3[2]), .carry(carry3[2]));
  full_adder u_r3_b3 (.a(carry2[3]), .b(row3[3]), .c(carry3[2]), .sum(sum3[3]), .carry(carry3[3]));

  assign p = {carry3[3], sum3, sum2[0], sum1[0], row0[0]};
endmodule

module full_adder(a, b, c, sum, carry);
  input  a, b, c;
  output sum, carry;
  wire   half;

  assign half  = a ^ b;
  assign sum   = half ^ c;
  assign carry = (a & b) | (half & c);
endmodule

module half_adder(a, b, sum, carry);
  input  a, b;
  output sum, carry;

  assign sum   = a ^ b;
  assign carry = a & b;
endmodule
