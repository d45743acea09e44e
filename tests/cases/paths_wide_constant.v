// Garbled: an assign drives a bus from a constant wider than one bit.
module wide(y);
  output [1:0] y;
  wire [1:0] y;
  assign y = 2'h1;
endmodule
