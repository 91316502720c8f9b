// ------------------------------------------------------------------------
// jabsar_model_sine_tb.sv  coherent sine record for the ENOB
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_model_sine_tb;

  `include "jabsar_model_bench.svh"

  localparam real PI = 3.14159265358979323846;

  real   frequency;
  real   amplitude;
  real   vin_cm;
  real   step_ns;
  int    samples;
  string codes_path;
  int    codes_file;

  // ----------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("freq=%f", frequency))
      frequency = 2039.0 / 4096.0 * 200.0e3;
    if (!$value$plusargs("amp=%f", amplitude))
      amplitude = 1.2 * 10.0 ** (-0.1 / 20.0);
    if (!$value$plusargs("samples=%d", samples))
      samples = 4096;
    if (!$value$plusargs("step_ns=%f", step_ns))
      step_ns = 5.0;
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "jabsar_model_sine_tb: +codes=FILE is required");
    if (samples < 1 || step_ns <= 0.0)
      $fatal(1, "jabsar_model_sine_tb: samples and step_ns must be positive");

    vdd    = 1.8;
    vref   = 1.2;
    vcm    = 0.8;
    vin_cm = 0.6;
    single = 1'b0;
    start  = 1'b0;
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "jabsar_model_sine_tb: cannot write %s", codes_path);
  end

  // ----------------------------------------------------------------------
  // Input
  // ----------------------------------------------------------------------

  // The grid sits half a step off the clock edges, because a sampling
  // instant falls on a whole multiple of 5 ns and must not race an update.
  initial begin
    real half_swing;

    #(step_ns / 2.0);
    forever begin
      half_swing = amplitude / 2.0 * $sin(2.0 * PI * frequency * 1.0e-9 * $realtime);
      vinp = vin_cm + half_swing;
      vinn = vin_cm - half_swing;
      #(step_ns);
    end
  end

  // ----------------------------------------------------------------------
  // Record
  // ----------------------------------------------------------------------

  // The first word after reset is left out
  initial begin
    @(posedge valid);
    for (int index = 0; index < samples; index++) begin
      @(posedge valid);
      #1;
      $fdisplay(codes_file, "%0d", data);
    end
    $fclose(codes_file);
    $finish;
  end

endmodule
