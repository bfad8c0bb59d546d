// ==========================================================================
// ant_2f.v   Antenna diodes model, two fingers, no logic
// ==========================================================================
// A only loads its net: no output. Rails join by abutment: no port of the model
`timescale 1ns/1ps
module ant_2f (A);
  input A;
endmodule
