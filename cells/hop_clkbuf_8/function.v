// hop_clkbuf_8 function

`timescale 1ns/1ps
`celldefine
module hop_clkbuf_8 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
