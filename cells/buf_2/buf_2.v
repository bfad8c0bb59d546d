// buf_2: X = A. VDD, VSS and BIAS are rails joined by abutment, not ports of the model.
// The specify delays are the tt Liberty's at 50 ps input slew and 10 fF load (rise, fall);
// the Liberty tables are the timing, these are for a plain simulation.
`timescale 1ns/1ps
module buf_2 (X, A);
  output X;
  input A;

  buf (X, A);

  specify
    (A => X) = (0.075, 0.079);
  endspecify
endmodule
