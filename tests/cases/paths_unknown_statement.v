// Garbled: an always block, which a combinational netlist never holds.
module unknown(a, y);
  input a;
  wire a;
  output y;
  wire y;
  always @(a)
    y = a;
endmodule
