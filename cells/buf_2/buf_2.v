// ==========================================================================
// buf_2.v   Buffer x2 model
// ==========================================================================
// Rails join by abutment: no port of the model
`timescale 1ns/1ps
module buf_2 (X, A);
  output X;
  input A;

  buf (X, A);

  // Delays for plain simulation: tt Liberty (make liberty), 50 ps slew, 10 fF load
  specify
    (A => X) = (0.075, 0.079);
  endspecify
endmodule
