// ==========================================================================
// inv_1.v   Inverter x1 model
// ==========================================================================
// Rails join by abutment: no port of the model
// Specify for plain simulation: tt Liberty (make liberty), 50 ps slew, 10 fF load
`timescale 1ns/1ps
module inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.058, 0.052);
  endspecify
endmodule
