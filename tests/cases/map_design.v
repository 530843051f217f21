module map_design (
  input  [3:0] a,
  input  [3:0] b,
  input        sel,
  output [3:0] sum,
  output       carry,
  output       odd,
  output       pick
);
  assign {carry, sum} = a + b;
  assign odd = ^(a ^ b);
  assign pick = sel ? (a[0] & b[0]) : ~(a[3] | b[3]);
endmodule
