// tiehi: HI is held at VDD through a transistor; no input, so no path in specify.
`timescale 1ns/1ps
module tiehi (HI);
  output HI;

  buf (HI, 1'b1);

  specify
  endspecify
endmodule
