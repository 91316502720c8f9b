// ------------------------------------------------------------------------
// jabsar_model_tb.sv  self-checking logic bench around the model
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_model_tb;

  `include "jabsar_model_bench.svh"

  localparam real        DRIVE     = PERIOD / 8.0;
  localparam real        QUARTER   = PERIOD / 4.0;
  localparam real        VREF      = 1.2;
  localparam real        VIN_CM    = 0.6;
  localparam real        LSB       = 2.0 * VREF / 1024.0;
  localparam int         RANDOM_VD = 256;
  localparam int         SHOTS     = 48;
  localparam int         LAST      = 11;
  localparam logic [9:0] MSB_TRIAL = 10'b10_0000_0000;

  int checks;
  int failures;

  task automatic expect_true(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic expect_level(input logic got, input logic want, input string name,
                              input string where);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %0.3f ns: %s is %b in %s, %b expected", $realtime, name, got, where, want);
    end
  endtask

  // ----------------------------------------------------------------------
  // Supplies and input
  // ----------------------------------------------------------------------

  initial begin
    vdd    = 1.8;
    vref   = VREF;
    vcm    = 0.8;
    vinp   = VIN_CM;
    vinn   = VIN_CM;
    single = 1'b0;
    start  = 1'b0;
  end

  // ----------------------------------------------------------------------
  // Expected sequence
  // ----------------------------------------------------------------------

  // The controller's state as the mode's rules give it, stepped at every
  // rising edge from the pins seen at that edge. single, start and rst_n
  // are driven an eighth of a period after an edge and the outputs are
  // checked a quarter period after every edge, so neither races an edge.
  typedef enum int {IN_RESET, IDLE, WAKE, CONVERTING} phase_t;

  phase_t phase;
  int     cycle;
  logic   want_busy;
  logic   want_valid;
  bit     enabled;
  bit     valid_edge;
  int     rises;
  int     conversions;
  int     valid_rise;
  real    last_rise;
  real    last_mode_change;

  initial begin
    phase            = IN_RESET;
    cycle            = 0;
    want_busy        = 1'b0;
    want_valid       = 1'b0;
    enabled          = 1'b1;
    valid_edge       = 1'b0;
    rises            = 0;
    conversions      = 0;
    valid_rise       = -1;
    last_rise        = -1.0;
    last_mode_change = -1.0;
  end

  function automatic string phase_name();
    case (phase)
      IN_RESET: return "reset";
      IDLE:     return "idle";
      WAKE:     return "the wake cycle";
      default:  return $sformatf("cycle %0d", cycle);
    endcase
  endfunction

  always @(negedge rst_n) begin
    phase      = IN_RESET;
    want_busy  = 1'b0;
    want_valid = 1'b0;
  end

  always @(single)
    last_mode_change = $realtime;

  always @(posedge clk) begin
    rises++;
    last_rise  = $realtime;
    valid_edge = 1'b0;

    if (rst_n !== 1'b1) begin
      enabled = 1'b1;
      phase   = IN_RESET;
    end else begin
      enabled    = !(phase == IDLE && single && !start);
      valid_edge = phase == CONVERTING && cycle == LAST;

      case (phase)
        IN_RESET: begin
          if (!single) begin
            phase = CONVERTING;
            cycle = 0;
            conversions++;
          end else if (start) begin
            phase     = WAKE;
            want_busy = 1'b1;
          end else begin
            phase = IDLE;
          end
        end
        IDLE: begin
          if (!single || start) begin
            phase     = WAKE;
            want_busy = single && start;
          end
        end
        WAKE: begin
          phase = CONVERTING;
          cycle = 0;
          conversions++;
        end
        CONVERTING: begin
          if (cycle < LAST) begin
            cycle++;
          end else begin
            want_busy = 1'b0;
            if (single) begin
              phase = IDLE;
            end else begin
              cycle = 0;
              conversions++;
            end
          end
        end
      endcase

      // valid holds while the gate is shut, so after a single-shot word it
      // stays high through idle until the next wake edge
      if (enabled)
        want_valid = valid_edge;
    end

    #(QUARTER);
    check_outputs(1'b1);
  end

  always @(negedge clk) begin
    #(QUARTER);
    check_outputs(1'b0);
  end

  // Every output and the controller's own sample, strobe and DAC lines.
  // The gated clock must carry no pulse at an edge that finds the
  // controller idle with start low.
  task automatic check_outputs(input bit high_half);
    string       where;
    logic [34:0] word;
    bit          converting;
    int          unknown;

    if (high_half)
      where = {"the high half of ", phase_name()};
    else
      where = {"the low half of ", phase_name()};
    converting = phase == CONVERTING;

    word    = {dut.controller.sample, dut.controller.strobe, dut.controller.dac_p,
               dut.controller.dac_n, data, valid, busy, bias_en};
    unknown = 0;
    for (int index = 0; index < 35; index++)
      if (word[index] !== 1'b0 && word[index] !== 1'b1)
        unknown++;
    expect_true(unknown == 0, $sformatf("%0d unknown output bits in %s", unknown, where));

    expect_level(dut.controller.sample, converting && cycle == 0, "sample", where);
    expect_level(dut.controller.strobe, converting && cycle >= 2 && high_half, "strobe", where);
    expect_level(valid, want_valid, "valid", where);
    expect_level(busy, want_busy, "busy", where);
    expect_level(bias_en, !single || (phase != IDLE && phase != IN_RESET), "bias_en", where);
    expect_level(dut.controller.gated_clk, high_half && enabled, "the gated clock", where);

    checks++;
    if (dut.controller.dac_n !== ~dut.controller.dac_p) begin
      failures++;
      $display("FAIL %0.3f ns: dac_n %b is not the complement of dac_p %b in %s",
               $realtime, dut.controller.dac_n, dut.controller.dac_p, where);
    end
    if (!converting || cycle == 0) begin
      checks++;
      if (dut.controller.dac_p !== (converting ? MSB_TRIAL : 10'd0)) begin
        failures++;
        $display("FAIL %0.3f ns: dac_p is %b in %s", $realtime, dut.controller.dac_p, where);
      end
    end
  endtask

  // ----------------------------------------------------------------------
  // Output edges
  // ----------------------------------------------------------------------

  always @(posedge valid) begin
    valid_rise = rises;
    expect_true($realtime == last_rise && valid_edge, "valid rises outside the edge that ends cycle 11");
  end

  always @(posedge dut.controller.strobe) begin
    expect_true(dut.controller.sample === 1'b0, "strobe rises while sample is high");
    expect_true($realtime == last_rise && phase == CONVERTING && cycle >= 2,
                $sformatf("strobe rises outside a bit cycle, in %s", phase_name()));
  end

  // data may change only at the rising edge that raises valid
  always @(data) begin
    if (rst_n === 1'b1)
      expect_true($realtime == last_rise && valid_edge,
                  $sformatf("data changes to %0d outside the start of a word", data));
  end

  always @(busy) begin
    if (rst_n === 1'b1)
      expect_true($realtime == last_rise, $sformatf("busy changes to %b between rising edges", busy));
  end

  // bias_en follows single at once, and otherwise moves only at an edge
  always @(bias_en) begin
    if (rst_n === 1'b1)
      expect_true($realtime == last_rise || $realtime == last_mode_change,
                  $sformatf("bias_en changes to %b between rising edges", bias_en));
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

  task automatic set_input(input real vd, output real vd_applied);
    vinp       = VIN_CM + vd / 2.0;
    vinn       = VIN_CM - vd / 2.0;
    vd_applied = vinp - vinn;
  endtask

  task automatic expect_code(input int code, input real vd_applied, input string mode);
    expect_true(code == ideal_code(vd_applied),
                $sformatf("%s code %0d at vd %.9f V, ideal %0d", mode, code, vd_applied,
                          ideal_code(vd_applied)));
  endtask

  // Called a quarter period into cycle 0. The input is set for this
  // conversion, whose word shows at the start of the next one, where the
  // following input is set in turn.
  task automatic convert(input real vd, output int code, output real vd_applied);
    set_input(vd, vd_applied);
    @(posedge valid);
    #(QUARTER);
    code = int'(data);
  endtask

  task automatic expect_ideal(input real vd);
    int  code;
    real vd_applied;

    convert(vd, code, vd_applied);
    expect_code(code, vd_applied, "free-running");
  endtask

  // ----------------------------------------------------------------------
  // Single-shot steps
  // ----------------------------------------------------------------------

  // Every step below ends an eighth of a period after a rising edge, where
  // the pins are driven.
  task automatic next_rise();
    @(posedge clk);
    #(DRIVE);
  endtask

  task automatic next_fall();
    @(negedge clk);
    #(DRIVE);
  endtask

  // Waits a bounded number of edges for a word newer than the one that
  // rose at edge previous_word, so that a lost start counts as a failure
  // rather than stalling the bench.
  task automatic wait_word(input int previous_word, input int limit, input string what,
                           output bit found);
    found = valid_rise != previous_word;
    for (int edge_count = 0; edge_count < limit && !found; edge_count++) begin
      next_rise();
      found = valid_rise != previous_word;
    end
    expect_true(found, $sformatf("no word %0d rising edges after %s", limit, what));
  endtask

  // No word and no conversion for a few edges
  task automatic expect_idle(input int edge_count, input string what);
    int previous_word;

    previous_word = valid_rise;
    repeat (edge_count)
      next_rise();
    expect_true(valid_rise == previous_word, $sformatf("a word without a start after %s", what));
    expect_true(phase == IDLE, $sformatf("not idle after %s", what));
  endtask

  // One start pulse seen at exactly one rising edge, raised in the high or
  // the low half before it, and the word checked 13 edges after that edge.
  task automatic single_shot(input real vd, input bit raise_low, input string what);
    int  start_rise;
    int  code;
    real vd_applied;
    bit  found;

    set_input(vd, vd_applied);
    if (raise_low)
      next_fall();
    start = 1'b1;
    next_rise();
    start      = 1'b0;
    start_rise = rises;

    wait_word(valid_rise, 20, what, found);
    if (found) begin
      code = int'(data);
      expect_true(valid_rise - start_rise == 13,
                  $sformatf("word %0d rising edges after the start edge, not 13, in %s",
                            valid_rise - start_rise, what));
      expect_code(code, vd_applied, what);
    end
  endtask

  // A second start seen only at the rising edge that ends the given step
  // of a running conversion (0 the wake cycle, 1 to 12 cycles 0 to 11, so
  // 12 is the edge of valid) must change nothing.
  task automatic start_in_conversion(input int step, input real vd);
    string what;
    int    previous_word;
    int    start_rise;
    int    code;
    real   vd_applied;
    bit    found;

    if (step == 0)
      what = "a start in the wake cycle";
    else
      what = $sformatf("a start in cycle %0d", step - 1);
    set_input(vd, vd_applied);
    previous_word = valid_rise;
    start         = 1'b1;
    next_rise();
    start_rise = rises;
    if (step > 0) begin
      start = 1'b0;
      repeat (step)
        next_rise();
      start = 1'b1;
    end
    next_rise();
    start = 1'b0;

    wait_word(previous_word, 20, what, found);
    if (found) begin
      code = int'(data);
      expect_true(valid_rise - start_rise == 13,
                  $sformatf("word %0d rising edges after the start edge, not 13, with %s",
                            valid_rise - start_rise, what));
      expect_code(code, vd_applied, what);
    end
    expect_idle(4, what);
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------

  int unsigned seed;

  initial begin
    int  code;
    real vd_applied;
    int  previous_rise;
    int  wake_rise;
    bit  found;

    checks   = 0;
    failures = 0;
    seed     = 32'd7321;

    // Free-running from reset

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

    expect_true(conversions > 3000, $sformatf("only %0d free-running conversions seen", conversions));

    // single raised in cycle 5: the conversion ends and the controller idles

    set_input(0.37, vd_applied);
    repeat (5)
      next_rise();
    single = 1'b1;
    wait_word(valid_rise, 12, "single rose in cycle 5", found);
    if (found)
      expect_code(int'(data), vd_applied, "last free-running");
    expect_idle(5, "single rose in cycle 5");

    // single-shot conversions from idle, start raised in either half

    single_shot(-VREF, 1'b0, "single-shot at -full scale");
    single_shot(VREF - 0.25 * LSB, 1'b1, "single-shot at +full scale");
    single_shot(0.25 * LSB, 1'b0, "single-shot above zero");
    single_shot(-0.25 * LSB, 1'b1, "single-shot below zero");
    for (int shot = 0; shot < SHOTS; shot++) begin
      single_shot(-1.25 + 2.5 * real'($urandom(seed)) / 4294967296.0, shot % 2 == 1,
                  $sformatf("single-shot %0d", shot));
      repeat (shot % 4)
        next_rise();
    end

    // a second start in every step of a conversion

    for (int step = 0; step <= 12; step++)
      start_in_conversion(step, (real'(97 * step - 600) + 0.5) * LSB);

    // start held from its edge over the edge of valid, dropped before the
    // next edge, so that no second conversion starts
    set_input(-0.42, vd_applied);
    start = 1'b1;
    next_rise();
    wake_rise = rises;
    wait_word(valid_rise, 20, "start held to the edge of valid", found);
    start = 1'b0;
    if (found) begin
      expect_true(valid_rise - wake_rise == 13, "start held to the edge of valid moved the word");
      expect_code(int'(data), vd_applied, "start held to the edge of valid");
    end
    expect_idle(4, "start held to the edge of valid");

    // start held high: words 14 edges apart

    set_input(0.61, vd_applied);
    start         = 1'b1;
    previous_rise = -1;
    for (int shot = 0; shot < 5; shot++) begin
      wait_word(valid_rise, 20, "start held high", found);
      if (found) begin
        expect_code(int'(data), vd_applied, $sformatf("back-to-back %0d", shot));
        if (previous_rise >= 0)
          expect_true(valid_rise - previous_rise == 14,
                      $sformatf("back-to-back words %0d rising edges apart, not 14",
                                valid_rise - previous_rise));
        previous_rise = valid_rise;
      end
      if (shot == 4)
        start = 1'b0;
      set_input(-0.9 + 0.45 * real'(shot), vd_applied);
    end
    expect_idle(4, "start dropped after a word");

    // start in the reset state: none while reset is held, a wake at the
    // first edge after release

    rst_n = 1'b0;
    next_rise();
    start = 1'b1;
    repeat (2)
      next_rise();
    set_input(0.2, vd_applied);
    rst_n = 1'b1;
    next_rise();
    start     = 1'b0;
    wake_rise = rises;
    expect_true(busy === 1'b1, "busy low after a start at the first edge after reset");
    wait_word(valid_rise, 20, "a start at the first edge after reset", found);
    if (found) begin
      expect_true(valid_rise - wake_rise == 13, "word after a start at the first edge after reset moved");
      expect_code(int'(data), vd_applied, "start at the first edge after reset");
    end
    expect_idle(3, "a start at the first edge after reset");

    // reset in cycle 6, released with start low: idle at the first edge

    start = 1'b1;
    next_rise();
    start = 1'b0;
    repeat (7)
      next_rise();
    rst_n = 1'b0;
    next_rise();
    rst_n = 1'b1;
    expect_idle(4, "reset in cycle 6");
    single_shot(0.8, 1'b0, "single-shot after reset");

    // single falls while idle, in a low and then a high half: bias at once,
    // a wake cycle, then free-running words 12 edges apart

    for (int pass = 0; pass < 2; pass++) begin
      set_input(-0.05 + 0.3 * real'(pass), vd_applied);
      if (pass == 0)
        next_fall();
      single = 1'b0;
      #1;
      expect_true(bias_en === 1'b1, "bias_en low after single fell");
      next_rise();
      wake_rise     = rises;
      previous_rise = -1;
      for (int word_index = 0; word_index < 3; word_index++) begin
        wait_word(valid_rise, 20, "single fell while idle", found);
        if (found) begin
          expect_code(int'(data), vd_applied, "free-running after idle");
          expect_true(valid_rise - (previous_rise < 0 ? wake_rise : previous_rise)
                      == (previous_rise < 0 ? 13 : 12),
                      $sformatf("free-running word %0d after idle at the wrong edge", word_index));
          previous_rise = valid_rise;
        end
        set_input(0.5 - 0.4 * real'(word_index), vd_applied);
      end

      // single raised in cycle 11, just before the edge of valid
      repeat (11)
        next_rise();
      single = 1'b1;
      wait_word(valid_rise, 3, "single rose in cycle 11", found);
      if (found)
        expect_code(int'(data), vd_applied, "free-running before idle");
      expect_idle(4, "single rose in cycle 11");
    end

    single_shot(-0.7, 1'b1, "single-shot after free-running");
    expect_idle(3, "the last single-shot");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
