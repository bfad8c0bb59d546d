// ==========================================================================
// nand2_1.v   Two-input NAND x1 model
// ==========================================================================
// Rails join by abutment: no port of the model
`timescale 1ns/1ps
module nand2_1 (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);

  // Delays for plain simulation: tt Liberty (make liberty), 50 ps slew, 10 fF load
  specify
    (A => Y) = (0.061, 0.078);
    (B => Y) = (0.063, 0.081);
  endspecify
endmodule
