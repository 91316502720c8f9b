// ------------------------------------------------------------------------
// jabsar_sar.sv  successive-approximation conversion controller
// ------------------------------------------------------------------------

module jabsar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  output logic       sample,
  output logic       strobe,
  output logic [9:0] dac_p,
  output logic [9:0] dac_n,
  output logic [9:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [9:0] MSB_TRIAL  = 10'b10_0000_0000;

  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       running;
  logic       strobe_rise;
  logic       strobe_fall;
  logic [9:0] code;
  logic [9:0] trial;

  assign cycle_next = (!running || cycle >= LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

  // ----------------------------------------------------------------------
  // Rising edge: cycle count, sampling, output word
  // ----------------------------------------------------------------------

  // Every flop resets to zero, and the first rising edge after reset starts
  // cycle 0. A model whose reset edge was never seen (Verilator inside
  // d_cosim, which passes only input changes) then starts in the same state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= '0;
      running     <= 1'b0;
      sample      <= 1'b0;
      strobe_rise <= 1'b0;
      data        <= '0;
      valid       <= 1'b0;
    end else begin
      cycle   <= cycle_next;
      running <= 1'b1;
      sample  <= (cycle_next == 4'd0);
      valid   <= running && (cycle_next == 4'd0);

      if (cycle_next >= 4'd2)
        strobe_rise <= ~strobe_rise;

      if (cycle_next == 4'd0)
        data <= code;
    end
  end

  // ----------------------------------------------------------------------
  // Falling edge: bit decisions
  // ----------------------------------------------------------------------

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_fall <= 1'b0;
      code        <= '0;
      trial       <= '0;
    end else begin
      strobe_fall <= strobe_rise;

      if (sample) begin
        code  <= MSB_TRIAL;
        trial <= MSB_TRIAL;
      end else if (strobe) begin
        code  <= (code & ~trial) | (comp ? trial : '0) | (trial >> 1);
        trial <= trial >> 1;
      end
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------

  // strobe is high from a bit cycle's rising edge to its falling edge. Only
  // one XOR input changes at each edge, so strobe cannot glitch.
  assign strobe = strobe_rise ^ strobe_fall;

  // The MSB trial code is forced while sampling, because the decision
  // register only loads it at the falling edge of cycle 0.
  assign dac_p = sample ? MSB_TRIAL : code;
  assign dac_n = ~dac_p;

endmodule
