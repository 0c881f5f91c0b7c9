module adder2 (input a0, a1, b0, b1, cin, output s0, s1, cout);
  assign {cout, s1, s0} = {a1, a0} + {b1, b0} + cin;
endmodule
