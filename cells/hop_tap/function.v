// hop_tap function

`timescale 1ns/1ps
`celldefine
module hop_tap ();
endmodule
`endcelldefine
