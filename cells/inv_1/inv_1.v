// inv_1: Y = !A. VDD, VSS and BIAS are rails joined by abutment, not ports of the model.
// The specify delays are the tt Liberty's at 50 ps input slew and 10 fF load (rise, fall);
// the Liberty tables are the timing, these are for a plain simulation.
`timescale 1ns/1ps
module inv_1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.058, 0.052);
  endspecify
endmodule
