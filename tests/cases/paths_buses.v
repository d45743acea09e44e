// Two small buses through an inverter and a NAND2, with constant and renamed output bits.

module buses(a, s, y, z);
  /* a is declared high to low
     and s low to high */
  input [1:0] a;
  wire [1:0] a;
  input [0:1] s;
  wire [0:1] s;
  output [3:0] y;
  wire [3:0] y;
  output [1:0] z;
  wire [1:0] z;
  wire [1:0] n;
  sg13g2_inv_1 _0_ (
    .A(a[1]),
    .Y(n[1])
  );
  sg13g2_nand2_1 _1_ (
    .A(a[0]),  // the NAND2 pairs a[0] with s[1]
    .B(s[1]),
    .Y(n[0])
  );
  assign y[3] = 1'h0;
  assign y[2] = 1'b1;
  assign y[1] = n[1];
  assign y[0] = s[0];
  assign z = n;
endmodule
