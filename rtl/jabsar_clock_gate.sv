// ------------------------------------------------------------------------
// jabsar_clock_gate.sv  controller clock gate, kit cell in synthesis
// ------------------------------------------------------------------------

module jabsar_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS

  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );

`else

  // Same function as the kit cell: the enable passes while clk is low and
  // is held while it is high, so gated_clk never carries a short pulse.
  logic enable_held;

  always_latch begin
    if (!clk)
      enable_held = enable;
  end

  assign gated_clk = clk & enable_held;

`endif

endmodule
