// ==========================================================================
// ant_1f.v   Antenna diodes model, one finger, no logic
// ==========================================================================
// A only loads its net: no output. Rails join by abutment: no port of the model
`timescale 1ns/1ps
module ant_1f (A);
  input A;
endmodule
