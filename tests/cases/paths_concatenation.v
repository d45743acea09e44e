// Garbled: an assign drives a bus from a concatenation.
module concatenation(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  assign y = { a, b };
endmodule
