// Glitch-free clock gate: the enable is caught by a latch while the clock is low and passes the
// next high phase. In the flow it is the platform's OPENROAD_CLKGATE, which the flow maps to the
// kit's latch clock gate sg13g2_lgcp_1; in simulation it is the same latch and AND.
module clock_gate (
  input  logic clk, enable,
  output logic gated
);
`ifdef SYNTHESIS
  OPENROAD_CLKGATE icg (.CK(clk), .E(enable), .GCK(gated));
`else
  logic held;
  always_latch if (!clk) held = enable;
  assign gated = clk & held;
`endif
endmodule
