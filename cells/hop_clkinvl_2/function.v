// hop_clkinvl_2 function

`timescale 1ns/1ps
`celldefine
module hop_clkinvl_2 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
