// ==========================================================================
// spare_1.v   Spare nand2, nor2 and inverter on a tie-low model
// ==========================================================================
// LO held at VSS through a transistor; every gate input on LO, outputs internal
`timescale 1ns/1ps
module spare_1 (LO);
  output LO;
  wire nand_y, nor_y, inv_y;

  buf (LO, 1'b0);
  nand (nand_y, LO, LO);
  nor (nor_y, LO, LO);
  not (inv_y, LO);

  // No input, so no path
  specify
  endspecify
endmodule
