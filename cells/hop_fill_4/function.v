// hop_fill_4 function

`timescale 1ns/1ps
`celldefine
module hop_fill_4 ();
endmodule
`endcelldefine
