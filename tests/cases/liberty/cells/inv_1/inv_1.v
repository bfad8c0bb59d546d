// ==========================================================================
// inv_1.v   Inverter model for the leakage agreement tests
// ==========================================================================
module inv_1 (Y, A);
  output Y;
  input A;
  not (Y, A);
endmodule
