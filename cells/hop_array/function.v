// hop_array function

`timescale 1ns/1ps
`celldefine
module hop_array ();
endmodule
`endcelldefine
