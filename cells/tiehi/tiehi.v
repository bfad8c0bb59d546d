// ==========================================================================
// tiehi.v   Tie-high model
// ==========================================================================
// HI held at VDD through a transistor; no input, no specify path
`timescale 1ns/1ps
module tiehi (HI);
  output HI;

  buf (HI, 1'b1);

  specify
  endspecify
endmodule
