// ==========================================================================
// decap4.v   Decoupling capacitor x4 model, no logic
// ==========================================================================
// No port: VDD, VSS and BIAS join by abutment and the block's global connections
`timescale 1ns/1ps
module decap4 ();
endmodule
