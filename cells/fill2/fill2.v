// ==========================================================================
// fill2.v   Filler x2 model, no logic
// ==========================================================================
// No port: VDD, VSS and BIAS join by abutment and the block's global connections
`timescale 1ns/1ps
module fill2 ();
endmodule
