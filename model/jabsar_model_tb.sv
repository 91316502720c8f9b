// ------------------------------------------------------------------------
// jabsar_model_tb.sv  self-checking logic bench around the model
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_model_tb;

  `include "jabsar_model_bench.svh"

  localparam real QUARTER   = PERIOD / 4.0;
  localparam real VREF      = 1.2;
  localparam real VIN_CM    = 0.6;
  localparam real LSB       = 2.0 * VREF / 1024.0;
  localparam int  RANDOM_VD = 256;

  int checks;
  int failures;

  task automatic expect_true(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ----------------------------------------------------------------------
  // Supplies and input
  // ----------------------------------------------------------------------

  initial begin
    vdd  = 1.8;
    vref = VREF;
    vcm  = 0.8;
    vinp = VIN_CM;
    vinn = VIN_CM;
  end

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  // Cycle count from the controller's own sample, read a quarter period
  // after each edge. cycle stays -1 until the first sample.
  int   cycle;
  int   conversions;
  int   strobe_pulses;
  int   valid_rises;
  real  last_rise;
  logic valid_before;

  initial begin
    cycle         = -1;
    conversions   = 0;
    strobe_pulses = 0;
    valid_rises   = 0;
    last_rise     = 0.0;
    valid_before  = 1'b0;
  end

  always @(posedge dut.controller.strobe) begin
    strobe_pulses++;
    expect_true(dut.controller.sample === 1'b0, "strobe rises while sample is high");
  end

  always @(posedge valid)
    valid_rises++;

  always @(posedge clk) begin
    last_rise    = $realtime;
    valid_before = valid;
  end

  // data may change only at the rising edge that raises valid
  always @(data) begin
    if (conversions > 0)
      expect_true($realtime == last_rise && valid_before === 1'b0,
                  $sformatf("data changes to %0d outside the start of a word", data));
  end

  always @(posedge clk) begin
    logic [10:0] word;

    #(QUARTER);
    word = {valid, data};
    if (dut.controller.sample === 1'b1) begin
      if (cycle >= 0) begin
        expect_true(cycle == 11, $sformatf("sample rises after cycle %0d, not 11", cycle));
        expect_true(strobe_pulses == 10, $sformatf("%0d strobe pulses in a conversion, not 10", strobe_pulses));
      end
      expect_true(valid_rises == (conversions > 0 ? 1 : 0),
                  $sformatf("valid rose %0d times before conversion %0d", valid_rises, conversions + 1));
      expect_true(valid === (conversions > 0), "valid in cycle 0");
      expect_true(!$isunknown(word), "unknown data or valid in cycle 0");
      expect_true(dut.controller.strobe === 1'b0, "strobe high while sample is high");
      cycle         = 0;
      conversions++;
      strobe_pulses = 0;
      valid_rises   = 0;
    end else if (cycle >= 0) begin
      cycle++;
      expect_true(cycle <= 11, $sformatf("no sample after cycle %0d", cycle - 1));
      expect_true(dut.controller.strobe === (cycle >= 2),
                  $sformatf("strobe is %b in the high half of cycle %0d", dut.controller.strobe, cycle));
      expect_true(valid === 1'b0, $sformatf("valid in cycle %0d", cycle));
    end
  end

  always @(negedge clk) begin
    #(QUARTER);
    if (cycle >= 0) begin
      expect_true(dut.controller.strobe === 1'b0,
                  $sformatf("strobe high in the low half of cycle %0d", cycle));
      expect_true(dut.controller.sample === (cycle == 0),
                  $sformatf("sample is %b in the low half of cycle %0d", dut.controller.sample, cycle));
    end
  end

  // ----------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------

  function automatic int ideal_code(input real vd);
    int code;

    code = int'($floor(vd / LSB)) + 512;
    if (code < 0)
      return 0;
    if (code > 1023)
      return 1023;
    return code;
  endfunction

  // Called a quarter period into cycle 0. The input is set for this
  // conversion, whose word shows at the start of the next one, where the
  // following input is set in turn.
  task automatic convert(input real vd, output int code, output real vd_applied);
    vinp       = VIN_CM + vd / 2.0;
    vinn       = VIN_CM - vd / 2.0;
    vd_applied = vinp - vinn;
    @(posedge valid);
    #(QUARTER);
    code = int'(data);
  endtask

  task automatic expect_ideal(input real vd);
    int  code;
    real vd_applied;

    convert(vd, code, vd_applied);
    expect_true(code == ideal_code(vd_applied),
                $sformatf("code %0d at vd %.9f V, ideal %0d", code, vd_applied, ideal_code(vd_applied)));
  endtask

  int unsigned seed;

  initial begin
    int  code;
    real vd_applied;

    checks   = 0;
    failures = 0;
    seed     = 32'd7321;

    @(posedge dut.controller.sample);
    #(QUARTER);

    // centre of every code
    for (int code_index = 0; code_index < 1024; code_index++)
      expect_ideal((real'(code_index - 512) + 0.5) * LSB);

    // a quarter LSB either side of every transition
    for (int transition = 1; transition < 1024; transition++) begin
      expect_ideal((real'(transition - 512) - 0.25) * LSB);
      expect_ideal((real'(transition - 512) + 0.25) * LSB);
    end

    // both ends, zero and clipping beyond full scale
    expect_ideal(-VREF);
    expect_ideal(-VREF + 0.25 * LSB);
    expect_ideal(VREF - 0.25 * LSB);
    expect_ideal(VREF);
    expect_ideal(0.0);
    expect_ideal(1.25);
    expect_ideal(-1.25);
    expect_ideal(1.5);
    expect_ideal(-1.5);
    expect_ideal(2.4);
    expect_ideal(-2.4);

    // fixed-seed random inputs over the range and a little beyond
    repeat (RANDOM_VD)
      expect_ideal(-1.25 + 2.5 * real'($urandom(seed)) / 4294967296.0);

    // sign of the transfer
    convert(0.25 * LSB, code, vd_applied);
    expect_true(code >= 512, $sformatf("code %0d for a positive input", code));
    convert(0.3, code, vd_applied);
    expect_true(code >= 512, $sformatf("code %0d for a positive input", code));
    convert(-0.25 * LSB, code, vd_applied);
    expect_true(code < 512, $sformatf("code %0d for a negative input", code));
    convert(-0.3, code, vd_applied);
    expect_true(code < 512, $sformatf("code %0d for a negative input", code));

    expect_true(conversions > 3000, $sformatf("only %0d conversions seen", conversions));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
