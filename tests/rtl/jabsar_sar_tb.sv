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

  int unsigned target;
  logic        decision;
  int          checks;
  int          failures;
  int          unknown_outputs;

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
                                input logic [9:0] want_data, input logic want_valid,
                                input logic want_busy, input logic want_bias_en);
    logic [34:0] word;
    logic [9:0]  want_dac_n;

    word       = {sample, strobe, dac_p, dac_n, data, valid, busy, bias_en};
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
    expect_value({phase, " busy"},    int'(busy),    int'(want_busy));
    expect_value({phase, " bias_en"}, int'(bias_en), int'(want_bias_en));
  endtask

  function automatic logic [9:0] kept_above(input int unsigned code, input int bit_index);
    return 10'(code) & ~10'((1 << bit_index) - 1);
  endfunction

  // One conversion, checked a quarter period after every edge. The word of
  // the previous conversion (want_data, want_valid) shows in cycle 0, and
  // busy stays at want_busy throughout.
  task automatic convert(input int unsigned code, input logic [9:0] want_data,
                         input logic want_valid, input logic want_busy);
    logic [9:0] trial;
    int         bit_index;

    target = code;

    @(posedge clk) #(QUARTER);
    expect_outputs("cycle 0 high", 1'b1, 1'b0, MSB_TRIAL, want_data, want_valid, want_busy, 1'b1);
    @(negedge clk) #(QUARTER);
    expect_outputs("cycle 0 low", 1'b1, 1'b0, MSB_TRIAL, want_data, want_valid, want_busy, 1'b1);

    @(posedge clk) #(QUARTER);
    expect_outputs("cycle 1 high", 1'b0, 1'b0, MSB_TRIAL, want_data, 1'b0, want_busy, 1'b1);
    @(negedge clk) #(QUARTER);
    expect_outputs("cycle 1 low", 1'b0, 1'b0, MSB_TRIAL, want_data, 1'b0, want_busy, 1'b1);

    for (int cycle = 2; cycle <= 11; cycle++) begin
      bit_index = 11 - cycle;
      trial     = kept_above(code, bit_index + 1) | 10'(1 << bit_index);
      @(posedge clk) #(QUARTER);
      expect_outputs($sformatf("cycle %0d high", cycle), 1'b0, 1'b1, trial, want_data, 1'b0,
                     want_busy, 1'b1);

      trial = kept_above(code, bit_index);
      if (bit_index > 0)
        trial = trial | 10'(1 << (bit_index - 1));
      @(negedge clk) #(QUARTER);
      expect_outputs($sformatf("cycle %0d low", cycle), 1'b0, 1'b0, trial, want_data, 1'b0,
                     want_busy, 1'b1);
    end
  endtask

  task automatic expect_reset_state(input string phase);
    expect_outputs(phase, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0, 1'b0, !single);
  endtask

  // Idle for the given number of rising edges, start low. The last word
  // and its valid stay, because the gated clock stops every flop.
  task automatic expect_idle(input string phase, input int edges, input logic [9:0] want_data,
                             input logic want_valid);
    repeat (edges) begin
      @(posedge clk) #(QUARTER);
      expect_outputs({phase, " high"}, 1'b0, 1'b0, 10'd0, want_data, want_valid, 1'b0, 1'b0);
      expect_value({phase, " gated clock"}, int'(dut.gated_clk), 0);
      @(negedge clk) #(QUARTER);
      expect_outputs({phase, " low"}, 1'b0, 1'b0, 10'd0, want_data, want_valid, 1'b0, 1'b0);
    end
  endtask

  // One single-shot conversion, called a quarter period into a half cycle
  // while idle. start is raised at once, so the next rising edge wakes the
  // controller, and is dropped after that edge unless hold_start is set.
  // Returns a quarter period into the low half of the idle cycle that
  // follows the edge of valid.
  task automatic single_shot(input int unsigned code, input logic [9:0] want_data,
                             input bit hold_start);
    start = 1'b1;
    @(posedge clk) #(QUARTER);
    if (!hold_start)
      start = 1'b0;
    expect_outputs("wake high", 1'b0, 1'b0, 10'd0, want_data, 1'b0, 1'b1, 1'b1);
    @(negedge clk) #(QUARTER);
    expect_outputs("wake low", 1'b0, 1'b0, 10'd0, want_data, 1'b0, 1'b1, 1'b1);

    convert(code, want_data, 1'b0, 1'b1);

    @(posedge clk) #(QUARTER);
    expect_outputs("single-shot word high", 1'b0, 1'b0, 10'd0, 10'(code), 1'b1, 1'b0, 1'b0);
    @(negedge clk) #(QUARTER);
    expect_outputs("single-shot word low", 1'b0, 1'b0, 10'd0, 10'(code), 1'b1, 1'b0, 1'b0);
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
    single          = 1'b0;
    start           = 1'b0;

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
      convert(codes[index], 10'(previous), index > 0, 1'b0);
      previous = codes[index];
    end

    // Reset in the high half of cycle 6, released in a high half, so that a
    // falling edge passes before the new cycle 0
    target = 900;
    @(posedge clk) #(QUARTER);
    expect_outputs("last word", 1'b1, 1'b0, MSB_TRIAL, 10'(previous), 1'b1, 1'b0, 1'b1);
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

    convert(700, 10'd0, 1'b0, 1'b0);
    convert(300, 10'd700, 1'b1, 1'b0);
    @(posedge clk) #(QUARTER);
    expect_outputs("word after reset", 1'b1, 1'b0, MSB_TRIAL, 10'd300, 1'b1, 1'b0, 1'b1);

    // single raised in cycle 0: the conversion ends, its word shows and the
    // controller idles
    target = 450;
    single = 1'b1;
    repeat (12) @(posedge clk);
    #(QUARTER);
    expect_outputs("word as single-shot begins", 1'b0, 1'b0, 10'd0, 10'd450, 1'b1, 1'b0, 1'b0);
    @(negedge clk) #(QUARTER);
    expect_idle("idle after single rose", 3, 10'd450, 1'b1);

    // Single-shot conversions with idle cycles between
    previous = 450;
    foreach (codes[index]) begin
      single_shot(codes[index], 10'(previous), 1'b0);
      previous = codes[index];
      expect_idle("idle between conversions", index % 3, 10'(previous), 1'b1);
    end

    // start held high, so seen at every edge of a conversion and at the
    // edge of valid: conversions 14 cycles apart
    foreach (codes[index]) begin
      if (index < 4) begin
        single_shot(codes[index] ^ 10'h155, 10'(previous), 1'b1);
        previous = codes[index] ^ 10'h155;
      end
    end
    start = 1'b0;
    expect_idle("idle after start fell", 2, 10'(previous), 1'b1);

    // start over a rising edge in reset, then still high at release
    rst_n = 1'b0;
    #1;
    expect_reset_state("single-shot reset");
    start = 1'b1;
    @(posedge clk) #(QUARTER);
    expect_reset_state("single-shot reset, start over a rising edge");
    @(negedge clk) #(QUARTER);
    rst_n = 1'b1;
    #1;
    expect_reset_state("single-shot reset released with start high");
    single_shot(600, 10'd0, 1'b0);

    // reset while idle, released with start low
    rst_n = 1'b0;
    #1;
    expect_reset_state("reset while idle");
    @(posedge clk) #(QUARTER);
    rst_n = 1'b1;
    #1;
    expect_reset_state("reset while idle released");
    @(negedge clk) #(QUARTER);
    @(posedge clk) #(QUARTER);
    expect_outputs("first edge after reset", 1'b0, 1'b0, 10'd0, 10'd0, 1'b0, 1'b0, 1'b0);
    @(negedge clk) #(QUARTER);
    expect_idle("idle after reset", 3, 10'd0, 1'b0);
    single_shot(123, 10'd0, 1'b0);

    // single falls while idle: bias at once, a wake cycle, then free-running
    single = 1'b0;
    #1;
    expect_value("bias_en as single falls", int'(bias_en), 1);
    @(posedge clk) #(QUARTER);
    expect_outputs("free-running wake high", 1'b0, 1'b0, 10'd0, 10'd123, 1'b0, 1'b0, 1'b1);
    @(negedge clk) #(QUARTER);
    expect_outputs("free-running wake low", 1'b0, 1'b0, 10'd0, 10'd123, 1'b0, 1'b0, 1'b1);
    convert(987, 10'd123, 1'b0, 1'b0);
    convert(45, 10'd987, 1'b1, 1'b0);

    // single raised in the low half of cycle 11
    single = 1'b1;
    @(posedge clk) #(QUARTER);
    expect_outputs("word after single rose in cycle 11", 1'b0, 1'b0, 10'd0, 10'd45, 1'b1, 1'b0, 1'b0);
    @(negedge clk) #(QUARTER);
    expect_idle("idle after single rose in cycle 11", 2, 10'd45, 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0)
      $fatal(1, "jabsar_sar_tb: %0d failures", failures);
    $finish;
  end

endmodule
