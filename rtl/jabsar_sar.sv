// ------------------------------------------------------------------------
// jabsar_sar.sv  successive-approximation conversion controller
// ------------------------------------------------------------------------

module jabsar_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic       single,
  input  logic       start,
  output logic       sample,
  output logic       strobe,
  output logic [9:0] dac_p,
  output logic [9:0] dac_n,
  output logic [9:0] data,
  output logic       valid,
  output logic       busy,
  output logic       bias_en
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [9:0] MSB_TRIAL  = 10'b10_0000_0000;

  logic       gated_clk;
  logic       clock_enable;
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       running;
  logic       idle;
  logic       wake;
  logic       bias_on;
  logic       last;
  logic       to_conversion;
  logic       to_wake;
  logic       to_idle;
  logic       strobe_rise;
  logic       strobe_fall;
  logic [9:0] code;
  logic [9:0] trial;

  // ----------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------

  // After reset the controller waits in neither state. Free-running, the
  // first rising edge starts cycle 0, as before the single-shot mode. In
  // single-shot mode it goes idle, or wakes if start is already high.
  // Leaving idle always passes one wake cycle, whose only change is the
  // bias, also when single falls while idle.
  assign last          = running && cycle >= LAST_CYCLE;
  assign to_wake       = (idle && (!single || start)) || (!running && !idle && !wake && single && start);
  assign to_idle       = (last && single) || (!running && !idle && !wake && single && !start)
                       || (idle && single && !start);
  assign to_conversion = !to_wake && !to_idle;
  assign cycle_next    = (to_conversion && running && !last) ? cycle + 4'd1 : 4'd0;

  // ----------------------------------------------------------------------
  // Clock gate
  // ----------------------------------------------------------------------

  // Idle in single-shot mode, a rising edge has nothing to do unless start
  // is high, so the gate stops every flop below until then.
  assign clock_enable = !idle || !single || start;

  jabsar_clock_gate gate (
    .clk       (clk),
    .enable    (clock_enable),
    .gated_clk (gated_clk)
  );

  // ----------------------------------------------------------------------
  // Rising edge: cycle count, sampling, output word
  // ----------------------------------------------------------------------

  // Every flop resets to zero. A model whose reset edge was never seen
  // (Verilator inside d_cosim, which passes only input changes) then starts
  // in the same state.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= '0;
      running     <= 1'b0;
      idle        <= 1'b0;
      wake        <= 1'b0;
      bias_on     <= 1'b0;
      busy        <= 1'b0;
      sample      <= 1'b0;
      strobe_rise <= 1'b0;
      data        <= '0;
      valid       <= 1'b0;
    end else begin
      cycle   <= cycle_next;
      running <= to_conversion;
      idle    <= to_idle;
      wake    <= to_wake;
      bias_on <= !to_idle;
      busy    <= (to_wake && single && start) || (busy && !last);
      sample  <= to_conversion && cycle_next == 4'd0;
      valid   <= last;

      if (to_conversion && cycle_next >= 4'd2)
        strobe_rise <= ~strobe_rise;

      if (last)
        data <= code;
    end
  end

  // ----------------------------------------------------------------------
  // Falling edge: bit decisions
  // ----------------------------------------------------------------------

  always_ff @(negedge gated_clk or negedge rst_n) begin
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
  // register only loads it at the falling edge of cycle 0. Out of a
  // conversion every p-side bit is low, so the bottom plates rest at vss on
  // the p side and at vref on the n side.
  assign dac_p = sample ? MSB_TRIAL : (running ? code : '0);
  assign dac_n = ~dac_p;

  // single is static, so the bias enable cannot glitch. It rises with the
  // wake cycle and falls with valid in single-shot mode.
  assign bias_en = !single || bias_on;

endmodule
