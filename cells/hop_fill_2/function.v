// hop_fill_2 function

`timescale 1ns/1ps
`celldefine
module hop_fill_2 ();
endmodule
`endcelldefine
