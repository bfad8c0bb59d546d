// ==========================================================================
// nand2_1.v   Two-input NAND model for the leakage tests
// ==========================================================================
module nand2_1 (Y, A, B);
  output Y;
  input A, B;
  nand (Y, A, B);
endmodule
