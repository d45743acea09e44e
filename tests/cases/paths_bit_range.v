// Garbled: an instance reads a bit outside the declared range of its bus.
module outside(a, y);
  input [3:0] a;
  wire [3:0] a;
  output y;
  wire y;
  sg13g2_inv_1 _0_ (
    .A(a[4]),
    .Y(y)
  );
endmodule
