// ==========================================================================
// decap8.v   Decoupling capacitor x8 model, no logic
// ==========================================================================
// No port: VDD, VSS and BIAS join by abutment and the block's global connections
`timescale 1ns/1ps
module decap8 ();
endmodule
