// Garbled: an instance connects its pins by position.
module positional(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 _0_ (a, y);
endmodule
