// ==========================================================================
// nor2_1.v   Two-input NOR x1 model
// ==========================================================================
// Rails join by abutment: no port of the model
`timescale 1ns/1ps
module nor2_1 (Y, A, B);
  output Y;
  input A, B;

  nor (Y, A, B);

  // Delays for plain simulation: tt Liberty (make liberty), 50 ps slew, 10 fF load
  specify
    (A => Y) = (0.102, 0.056);
    (B => Y) = (0.099, 0.054);
  endspecify
endmodule
