// ==========================================================================
// tielo.v   Tie-low model
// ==========================================================================
// LO held at VSS through a transistor; no input, no specify path
`timescale 1ns/1ps
module tielo (LO);
  output LO;

  buf (LO, 1'b0);

  specify
  endspecify
endmodule
