// ==========================================================================
// ant_3f.v   Antenna diodes model, three fingers, no logic
// ==========================================================================
// A only loads its net: no output. Rails join by abutment: no port of the model
`timescale 1ns/1ps
module ant_3f (A);
  input A;
endmodule
