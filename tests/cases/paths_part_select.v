// Garbled: an assign takes a part select of a bus.
module part(a, y);
  input [3:0] a;
  wire [3:0] a;
  output [1:0] y;
  wire [1:0] y;
  assign y = a[1:0];
endmodule
