// hop_fill_1 function

`timescale 1ns/1ps
`celldefine
module hop_fill_1 ();
endmodule
`endcelldefine
