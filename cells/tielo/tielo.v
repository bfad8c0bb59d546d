// tielo: LO is held at VSS through a transistor; no input, so no path in specify.
`timescale 1ns/1ps
module tielo (LO);
  output LO;

  buf (LO, 1'b0);

  specify
  endspecify
endmodule
