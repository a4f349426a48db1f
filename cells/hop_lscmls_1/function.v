// hop_lscmls_1 function

`timescale 1ns/1ps
`celldefine
module hop_lscmls_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
