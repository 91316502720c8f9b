// ------------------------------------------------------------------------
// jabsar_reset_tb.sv  reset of the controller at start and mid-conversion
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_reset_tb;

  localparam real PERIOD  = 1000.0 / 2.4;
  localparam real QUARTER = PERIOD / 4.0;

  logic       clk;
  logic       rst_n;
  logic       comp;
  logic       sample;
  logic       strobe;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic [9:0] data;
  logic       valid;

  int checks;
  int failures;
  int unknown_outputs;
  int target;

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
    int edge_index;

    clk        = 1'b0;
    edge_index = 0;
    forever begin
      edge_index++;
      #(real'(edge_index) * PERIOD / 2.0 - $realtime);
      clk = ~clk;
    end
  end

  // ideal comparator for an input at the centre of code target
  initial comp = 1'b0;

  always @(posedge strobe)
    comp = (target >= int'(dac_p));

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------

  task automatic expect_true(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // The outputs are copied into one word before the bits are tested,
  // because Icarus misreads $isunknown of the wide concatenation itself.
  function automatic int unknown_bits();
    logic [32:0] word;
    int          count;

    word  = {sample, strobe, dac_p, dac_n, data, valid};
    count = 0;
    for (int index = 0; index < 33; index++)
      if (word[index] !== 1'b0 && word[index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic expect_known(input string phase);
    int count;

    count = unknown_bits();
    unknown_outputs += count;
    expect_true(count == 0, $sformatf("%s: %0d unknown output bits", phase, count));
  endtask

  task automatic expect_reset_state(input string phase);
    logic [32:0] word;

    expect_known(phase);
    word = {sample, strobe, dac_p, dac_n, data, valid};
    expect_true(word === {1'b0, 1'b0, 10'h000, 10'h3ff, 10'h000, 1'b0},
                $sformatf("%s: outputs %b, not the reset values", phase, word));
  endtask

  // After release: every output known a quarter period after each edge up
  // to the 13th rising edge, which starts the second conversion and shows
  // the word of the first.
  task automatic expect_recovery(input string phase);
    int rises;

    rises = 0;
    while (rises < 13) begin
      @(clk);
      if (clk === 1'b1)
        rises++;
      #(QUARTER);
      expect_known($sformatf("%s, %0d rising edges after release", phase, rises));
    end
    expect_true(valid === 1'b1 && int'(data) == target,
                $sformatf("%s: word %0d (valid %b) after release, %0d expected", phase, data, valid, target));
  endtask

  // Reset asserted a quarter period into the given half of the given cycle
  // of a running conversion, held over one rising and one falling edge,
  // and released a quarter period into a high or a low half.
  task automatic reset_mid_conversion(input int cycle, input bit high_half, input bit release_high);
    string phase;
    string asserted_in;
    string released_in;

    asserted_in = "low";
    released_in = "low";
    if (high_half)
      asserted_in = "high";
    if (release_high)
      released_in = "high";
    phase = $sformatf("reset in the %s half of cycle %0d, released in a %s half",
                      asserted_in, cycle, released_in);

    @(posedge sample);
    repeat (cycle) @(posedge clk);
    if (!high_half)
      @(negedge clk);
    #(QUARTER);
    rst_n = 1'b0;
    #1;
    expect_reset_state({phase, ", asserted"});

    @(posedge clk) #(QUARTER);
    expect_reset_state({phase, ", held over a rising edge"});
    @(negedge clk) #(QUARTER);
    expect_reset_state({phase, ", held over a falling edge"});

    if (release_high)
      @(posedge clk) #(QUARTER);
    rst_n = 1'b1;
    #1;
    expect_reset_state({phase, ", released"});
    expect_recovery(phase);
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  initial begin
    checks          = 0;
    failures        = 0;
    unknown_outputs = 0;
    target          = 700;

    // power-up, reset from time zero
    rst_n = 1'b0;
    #1;
    expect_reset_state("power-up reset");
    @(posedge clk) #(QUARTER);
    expect_reset_state("power-up reset over a rising edge");
    @(negedge clk) #(QUARTER);
    expect_reset_state("power-up reset over a falling edge");
    rst_n = 1'b1;
    #1;
    expect_reset_state("power-up reset released");
    expect_recovery("power-up reset");

    // mid-conversion, both halves of the sampling, settling and bit cycles
    target = 341;
    reset_mid_conversion(0, 1'b1, 1'b0);
    target = 682;
    reset_mid_conversion(0, 1'b0, 1'b1);
    target = 1023;
    reset_mid_conversion(1, 1'b1, 1'b1);
    target = 0;
    reset_mid_conversion(2, 1'b1, 1'b0);
    target = 513;
    reset_mid_conversion(6, 1'b0, 1'b0);
    target = 511;
    reset_mid_conversion(10, 1'b1, 1'b1);
    target = 256;
    reset_mid_conversion(11, 1'b0, 1'b1);
    target = 900;
    reset_mid_conversion(11, 1'b1, 1'b0);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
