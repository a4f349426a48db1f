// hop_tiehi function

`timescale 1ns/1ps
`celldefine
module hop_tiehi (H);
  output H;

  buf (H, 1'b1);
endmodule
`endcelldefine
