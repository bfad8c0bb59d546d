// ==========================================================================
// fill4.v   Filler x4 model, no logic
// ==========================================================================
// No port: VDD, VSS and BIAS join by abutment and the block's global connections
`timescale 1ns/1ps
module fill4 ();
endmodule
