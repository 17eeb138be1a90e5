// Clock gate of the calibration logic on the kit's latch-based gating cell.
`timescale 1ns/1ps

module skiramp_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  // Latch transparent while clk is low, as in the cell, so the enable only moves while the gated clock is low.
  logic latched;

  always_latch begin
    if (!clk)
      latched = enable;
  end

  assign gated_clk = clk & latched;
`endif

endmodule
