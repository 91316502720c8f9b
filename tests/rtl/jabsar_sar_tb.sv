// ------------------------------------------------------------------------
// jabsar_sar_tb.sv  self-checking Icarus testbench of the controller
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_sar_tb;

  localparam real        PERIOD    = 1000.0 / 2.4;
  localparam real        QUARTER   = PERIOD / 4.0;
  localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

  logic       clk;
  logic       rst_n;
  logic       comp;
  logic       sample;
  logic       strobe;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic [9:0] data;
  logic       valid;

  int unsigned target;
  logic        decision;
  int          checks;
  int          failures;
  int          unknown_outputs;

  jabsar_sar dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .comp   (comp),
    .sample (sample),
    .strobe (strobe),
    .dac_p  (dac_p),
    .dac_n  (dac_n),
    .data   (data),
    .valid  (valid)
  );

  // ----------------------------------------------------------------------
  // Clock and comparator
  // ----------------------------------------------------------------------

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // The input sits at the centre of code target, so a trial is kept when
  // target >= trial. Outside the window from the decision to just after the
  // falling edge, comp shows the wrong answer, so that a capture on any
  // other edge fails.
  initial begin
    decision = 1'b0;
    comp     = 1'b1;
  end

  always @(posedge strobe) begin
    #20;
    decision = (target >= int'(dac_p));
    comp     = decision;
  end

  always @(negedge clk) begin
    #10;
    comp = ~decision;
  end

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic expect_value(input string what, input int got, input int want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %0t ns: %s = %0d, %0d expected", $time, what, got, want);
    end
  endtask

  // Every output known and dac_n the complement of dac_p, then each
  // output against its expected value
  // The outputs are copied into one word first because Icarus reports
  // $isunknown of this wide concatenation as true even when every bit is known.
  task automatic expect_outputs(input string phase, input logic want_sample,
                                input logic want_strobe, input logic [9:0] want_dac,
                                input logic [9:0] want_data, input logic want_valid);
    logic [32:0] word;
    logic [9:0]  want_dac_n;

    word       = {sample, strobe, dac_p, dac_n, data, valid};
    want_dac_n = ~want_dac;
    checks++;
    if ($isunknown(word)) begin
      unknown_outputs++;
      failures++;
      $display("FAIL %0t ns: %s unknown output", $time, phase);
    end
    expect_value({phase, " sample"}, int'(sample), int'(want_sample));
    expect_value({phase, " strobe"}, int'(strobe), int'(want_strobe));
    expect_value({phase, " dac_p"},  int'(dac_p),  int'(want_dac));
    expect_value({phase, " dac_n"},  int'(dac_n),  int'(want_dac_n));
    expect_value({phase, " data"},   int'(data),   int'(want_data));
    expect_value({phase, " valid"},  int'(valid),  int'(want_valid));
  endtask

  function automatic logic [9:0] kept_above(input int unsigned code, input int bit_index);
    return 10'(code) & ~10'((1 << bit_index) - 1);
  endfunction

  // One conversion, checked a quarter period after every edge. The word of
  // the previous conversion (want_data, want_valid) shows in cycle 0.
  task automatic convert(input int unsigned code, input logic [9:0] want_data,
                         input logic want_valid);
    logic [9:0] trial;
    int         bit_index;

    target = code;

    @(posedge clk) #(QUARTER);
    expect_outputs("cycle 0 high", 1'b1, 1'b0, MSB_TRIAL, want_data, want_valid);
    @(negedge clk) #(QUARTER);
    expect_outputs("cycle 0 low", 1'b1, 1'b0, MSB_TRIAL, want_data, want_valid);

    @(posedge clk) #(QUARTER);
    expect_outputs("cycle 1 high", 1'b0, 1'b0, MSB_TRIAL, want_data, 1'b0);
    @(negedge clk) #(QUARTER);
    expect_outputs("cycle 1 low", 1'b0, 1'b0, MSB_TRIAL, want_data, 1'b0);

    for (int cycle = 2; cycle <= 11; cycle++) begin
      bit_index = 11 - cycle;
      trial     = kept_above(code, bit_index + 1) | 10'(1 << bit_index);
      @(posedge clk) #(QUARTER);
      expect_outputs($sformatf("cycle %0d high", cycle), 1'b0, 1'b1, trial, want_data, 1'b0);

      trial = kept_above(code, bit_index);
      if (bit_index > 0)
        trial = trial | 10'(1 << (bit_index - 1));
      @(negedge clk) #(QUARTER);
      expect_outputs($sformatf("cycle %0d low", cycle), 1'b0, 1'b0, trial, want_data, 1'b0);
    end
  endtask

  task automatic expect_reset_state(input string phase);
    expect_outputs(phase, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0);
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  int unsigned codes[$];
  int unsigned previous;
  int unsigned seed;

  initial begin
    checks          = 0;
    failures        = 0;
    unknown_outputs = 0;
    target          = 0;
    seed            = 32'd20511;

    // Reset from power-up, held over two rising edges
    rst_n = 1'b0;
    #1;
    expect_reset_state("power-up reset");
    repeat (2) @(posedge clk);
    #(QUARTER);
    expect_reset_state("reset over a rising edge");
    @(negedge clk) #(QUARTER);
    rst_n = 1'b1;
    #1;
    expect_reset_state("reset released");

    // Corner codes, then a fixed-seed random set
    codes = '{0, 1, 511, 512, 1023, 682, 341, 2, 1022, 510, 513, 256, 768};
    repeat (8)
      codes.push_back($urandom(seed) % 1024);

    previous = 0;
    foreach (codes[index]) begin
      convert(codes[index], 10'(previous), index > 0);
      previous = codes[index];
    end

    // Reset in the high half of cycle 6, released in a high half, so that a
    // falling edge passes before the new cycle 0
    target = 900;
    @(posedge clk) #(QUARTER);
    expect_outputs("last word", 1'b1, 1'b0, MSB_TRIAL, 10'(previous), 1'b1);
    repeat (6) @(posedge clk);
    #(QUARTER);
    rst_n = 1'b0;
    #1;
    expect_reset_state("reset in cycle 6");
    @(posedge clk) #(QUARTER);
    rst_n = 1'b1;
    #1;
    expect_reset_state("reset released in a high half");
    @(negedge clk) #(QUARTER);
    expect_reset_state("falling edge after release");

    convert(700, 10'd0, 1'b0);
    convert(300, 10'd700, 1'b1);
    @(posedge clk) #(QUARTER);
    expect_outputs("word after reset", 1'b1, 1'b0, MSB_TRIAL, 10'd300, 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0)
      $fatal(1, "jabsar_sar_tb: %0d failures", failures);
    $finish;
  end

endmodule
