// ------------------------------------------------------------------------
// idle_activity.sv  single-shot idle activity of the routed controller
// ------------------------------------------------------------------------

`timescale 1ns / 1ps

module idle_activity;

  localparam real    HALF_PERIOD   = 208.3335;
  localparam integer SETTLE_CYCLES = 4;
  localparam integer IDLE_CYCLES   = 2000;

  reg        clk    = 1'b0;
  reg        rst_n  = 1'b0;
  reg        comp   = 1'b0;
  reg        single = 1'b1;
  reg        start  = 1'b0;
  wire       sample;
  wire       strobe;
  wire [9:0] dac_p;
  wire [9:0] dac_n;
  wire [9:0] data;
  wire       valid;
  wire       busy;
  wire       bias_en;

  reg [1023:0] vcd_file;
  reg          window = 1'b0;
  integer      changes = 0;
  integer      cycle;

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

  always #(HALF_PERIOD) clk = ~clk;

  // ----------------------------------------------------------------------
  // Idle check
  // ----------------------------------------------------------------------

  task check_idle;
    begin
      if (sample !== 1'b0 || strobe !== 1'b0 || valid !== 1'b0 || busy !== 1'b0
          || bias_en !== 1'b0 || dac_p !== 10'd0 || dac_n !== 10'h3ff) begin
        $display("idle_activity: not idle at %0.1f ns: sample %b strobe %b valid %b busy %b bias_en %b dac_p %b dac_n %b",
                 $realtime, sample, strobe, valid, busy, bias_en, dac_p, dac_n);
        $fatal(1);
      end
    end
  endtask

  always @(sample or strobe or dac_p or dac_n or data or valid or busy or bias_en)
    if (window)
      changes = changes + 1;

  // ----------------------------------------------------------------------
  // Reset, idle, dump
  // ----------------------------------------------------------------------

  // rst_n is released 20 ns after a rising edge, as the microcontroller's
  // synchroniser does, and the first rising edge after it enters idle.
  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) begin
      $display("idle_activity: no +vcd=FILE given");
      $fatal(1);
    end

    repeat (2) @(posedge clk);
    #20 rst_n = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    #20 check_idle;

    // The window starts and ends 20 ns after a rising edge, so that it
    // holds whole clock periods.
    $dumpfile(vcd_file);
    $dumpvars(2, dut);
    window = 1'b1;
    for (cycle = 0; cycle < IDLE_CYCLES; cycle = cycle + 1)
      @(posedge clk);
    #20 window = 1'b0;
    check_idle;

    if (changes != 0) begin
      $display("idle_activity: %0d output changes while idle", changes);
      $fatal(1);
    end
    $display("idle_activity: %0d idle cycles dumped", IDLE_CYCLES);
    $finish;
  end

endmodule
