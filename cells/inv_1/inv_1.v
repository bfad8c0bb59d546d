// ==========================================================================
// inv_1.v   Inverter x1 model
// ==========================================================================
// Rails join by abutment: no port of the model
`timescale 1ns/1ps
module inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  // Delays for plain simulation: tt Liberty (make liberty), 50 ps slew, 10 fF load
  specify
    (A => Y) = (0.058, 0.052);
  endspecify
endmodule
