// hop_tielo function

`timescale 1ns/1ps
`celldefine
module hop_tielo (L);
  output L;

  buf (L, 1'b0);
endmodule
`endcelldefine
