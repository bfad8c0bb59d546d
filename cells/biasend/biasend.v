// biasend: a physical row cell with no logic. VDD, VSS and BIAS are the row's rails and
// shared bias line, joined by abutment and by the block's global connections, so the
// model has no port.
`timescale 1ns/1ps
module biasend ();
endmodule
