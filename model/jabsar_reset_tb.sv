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
  logic       single;
  logic       start;
  logic       sample;
  logic       strobe;
  logic [9:0] dac_p;
  logic [9:0] dac_n;
  logic [9:0] data;
  logic       valid;
  logic       busy;
  logic       bias_en;

  int checks;
  int failures;
  int unknown_outputs;
  int target;

  jabsar_sar dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .comp    (comp),
    .single  (single),
    .start   (start),
    .sample  (sample),
    .strobe  (strobe),
    .dac_p   (dac_p),
    .dac_n   (dac_n),
    .data    (data),
    .valid   (valid),
    .busy    (busy),
    .bias_en (bias_en)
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
    logic [34:0] word;
    int          count;

    word  = {sample, strobe, dac_p, dac_n, data, valid, busy, bias_en};
    count = 0;
    for (int index = 0; index < 35; index++)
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

  // bias_en is high in reset only when free-running
  task automatic expect_reset_state(input string phase);
    logic [34:0] word;

    expect_known(phase);
    word = {sample, strobe, dac_p, dac_n, data, valid, busy, bias_en};
    expect_true(word === {1'b0, 1'b0, 10'h000, 10'h3ff, 10'h000, 1'b0, 1'b0, !single},
                $sformatf("%s: outputs %b, not the reset values", phase, word));
  endtask

  // After release: every output known a quarter period after each edge up
  // to the edge that shows the first word. Free-running, that is the 13th
  // rising edge, which starts the second conversion. In single-shot mode a
  // start is seen at rising edge wake_at (1 when start is already high at
  // release), and the word shows 13 edges later with busy and bias_en low.
  task automatic expect_recovery(input string phase, input int wake_at);
    int   rises;
    int   word_at;
    logic converting;

    word_at = single ? wake_at + 13 : 13;
    rises   = 0;
    while (rises < word_at) begin
      @(clk);
      if (clk === 1'b1)
        rises++;
      #(QUARTER);
      expect_known($sformatf("%s, %0d rising edges after release", phase, rises));

      if (clk === 1'b1) begin
        converting = single && rises >= wake_at && rises < word_at;
        expect_true(busy === converting && bias_en === (!single || converting),
                    $sformatf("%s: busy %b and bias_en %b %0d rising edges after release",
                              phase, busy, bias_en, rises));
        if (single && rises + 1 == wake_at)
          start = 1'b1;
        if (rises == wake_at)
          start = 1'b0;
      end
    end
    expect_true(valid === 1'b1 && int'(data) == target,
                $sformatf("%s: word %0d (valid %b) after release, %0d expected", phase, data, valid, target));
    expect_true(busy === 1'b0 && bias_en === !single,
                $sformatf("%s: busy %b and bias_en %b with the word", phase, busy, bias_en));
  endtask

  // Reset asserted a quarter period into the given half of the given step
  // (-2 idle, -1 the wake cycle, 0 to 11 a conversion cycle), held over one
  // rising and one falling edge, and released a quarter period into a high
  // or a low half. In single-shot mode start is high at release or is
  // raised for the third edge after it. Called a quarter period after a
  // rising edge, idle when in single-shot mode.
  task automatic reset_in_step(input int step, input bit high_half, input bit release_high,
                               input bit start_at_release);
    string phase;
    string step_name;
    string asserted_in;
    string released_in;

    asserted_in = "low";
    released_in = "low";
    if (high_half)
      asserted_in = "high";
    if (release_high)
      released_in = "high";
    if (step == -2)
      step_name = "idle";
    else if (step == -1)
      step_name = "the wake cycle";
    else
      step_name = $sformatf("cycle %0d", step);
    phase = $sformatf("reset in the %s half of %s, released in a %s half",
                      asserted_in, step_name, released_in);
    if (!single)
      phase = {"free-running ", phase};
    else if (start_at_release)
      phase = {"single-shot ", phase, " with start high"};
    else
      phase = {"single-shot ", phase, " with start low"};

    if (!single) begin
      @(posedge sample);
      repeat (step) @(posedge clk);
    end else if (step == -2) begin
      @(posedge clk);
    end else begin
      start = 1'b1;
      @(posedge clk);
      start <= #(QUARTER) 1'b0;
      repeat (step + 1) @(posedge clk);
    end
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
    start = single && start_at_release;
    rst_n = 1'b1;
    #1;
    expect_reset_state({phase, ", released"});
    expect_recovery(phase, start_at_release ? 1 : 3);
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  initial begin
    checks          = 0;
    failures        = 0;
    unknown_outputs = 0;
    target          = 700;
    single          = 1'b0;
    start           = 1'b0;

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
    expect_recovery("power-up reset", 0);

    // mid-conversion, both halves of the sampling, settling and bit cycles
    target = 341;
    reset_in_step(0, 1'b1, 1'b0, 1'b0);
    target = 682;
    reset_in_step(0, 1'b0, 1'b1, 1'b0);
    target = 1023;
    reset_in_step(1, 1'b1, 1'b1, 1'b0);
    target = 0;
    reset_in_step(2, 1'b1, 1'b0, 1'b0);
    target = 513;
    reset_in_step(6, 1'b0, 1'b0, 1'b0);
    target = 511;
    reset_in_step(10, 1'b1, 1'b1, 1'b0);
    target = 256;
    reset_in_step(11, 1'b0, 1'b1, 1'b0);
    target = 900;
    reset_in_step(11, 1'b1, 1'b0, 1'b0);

    // single-shot mode chosen while reset is held, then a start at the
    // third edge after release
    target = 612;
    @(posedge clk) #(QUARTER);
    rst_n = 1'b0;
    #1;
    single = 1'b1;
    #1;
    expect_reset_state("single-shot chosen in reset");
    @(posedge clk) #(QUARTER);
    expect_reset_state("single-shot reset over a rising edge");
    @(negedge clk) #(QUARTER);
    expect_reset_state("single-shot reset over a falling edge");
    rst_n = 1'b1;
    #1;
    expect_reset_state("single-shot reset released");
    expect_recovery("single-shot reset", 3);

    // idle, wake, sampling, settling and bit cycles, released with start
    // high or low
    target = 77;
    reset_in_step(-2, 1'b1, 1'b0, 1'b0);
    target = 1023;
    reset_in_step(-2, 1'b0, 1'b1, 1'b1);
    target = 0;
    reset_in_step(-1, 1'b1, 1'b1, 1'b0);
    target = 345;
    reset_in_step(-1, 1'b0, 1'b0, 1'b1);
    target = 512;
    reset_in_step(0, 1'b1, 1'b0, 1'b1);
    target = 511;
    reset_in_step(1, 1'b0, 1'b1, 1'b0);
    target = 800;
    reset_in_step(6, 1'b1, 1'b1, 1'b1);
    target = 123;
    reset_in_step(11, 1'b0, 1'b0, 1'b0);
    target = 999;
    reset_in_step(11, 1'b1, 1'b1, 1'b1);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
