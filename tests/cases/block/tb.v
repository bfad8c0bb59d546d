// ==========================================================================
// tb.v   Bench of the proof block's logic
// ==========================================================================
// Every chain carries an even number of inversions, so with en high and hold low y = a.
// en low holds each chain's last nand2_1 at 1, and hold high its last nor2_1 at 0: both
// give y = 1 after the even stages and the closing inv_1. tiehi chains give 1 and tielo
// chains 0 on every output.
`timescale 1ns/1ps
module tb;
  reg [7:0] a;
  reg en, hold;
  wire [7:0] y, hi, lo;
  integer i, errors;
  isotap_block dut (.en(en), .hold(hold),
    .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]), .a4(a[4]), .a5(a[5]), .a6(a[6]), .a7(a[7]),
    .y0(y[0]), .y1(y[1]), .y2(y[2]), .y3(y[3]), .y4(y[4]), .y5(y[5]), .y6(y[6]), .y7(y[7]),
    .hi0(hi[0]), .hi1(hi[1]), .hi2(hi[2]), .hi3(hi[3]), .hi4(hi[4]), .hi5(hi[5]), .hi6(hi[6]), .hi7(hi[7]),
    .lo0(lo[0]), .lo1(lo[1]), .lo2(lo[2]), .lo3(lo[3]), .lo4(lo[4]), .lo5(lo[5]), .lo6(lo[6]), .lo7(lo[7]));
  initial begin
    errors = 0;
    // Walking ones and zeros, all-equal; then en low, hold high, both
    for (i = 0; i < 24; i = i + 1) begin
      a = (i < 8) ? (8'h01 << i) : (i < 16) ? ~(8'h01 << (i - 8)) : (i[0] ? 8'hff : 8'h00);
      en   = !(i == 18 || i == 19 || i == 22 || i == 23);
      hold = (i == 20 || i == 21 || i == 22 || i == 23);
      #10;
      // Outputs follow a while enabled, else 1; ties hold
      if (y !== ((en && !hold) ? a : 8'hff)) begin
        errors = errors + 1; $display("FAIL a=%b en=%b hold=%b y=%b", a, en, hold, y);
      end
      if (hi !== 8'hff || lo !== 8'h00) begin errors = errors + 1; $display("FAIL hi=%b lo=%b", hi, lo); end
    end
    if (errors == 0) $display("PASS 24 vectors");
    $finish;
  end
endmodule
