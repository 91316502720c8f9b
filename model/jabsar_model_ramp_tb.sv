// ------------------------------------------------------------------------
// jabsar_model_ramp_tb.sv  slow ramp over full scale for the histogram
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_model_ramp_tb;

  `include "jabsar_model_bench.svh"

  localparam int OVERRANGE = 2;

  int    hits;
  int    conversions;
  real   lsb;
  real   vd_start;
  real   vd_step;
  real   vin_cm;
  string codes_path;
  int    codes_file;

  // ----------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------

  // The ramp runs from OVERRANGE LSB below -FS to OVERRANGE LSB above +FS,
  // so both end codes are overdriven and every inner code is crossed whole.
  // It starts half a step in, so that no step lands on an ideal transition.
  initial begin
    if (!$value$plusargs("hits=%d", hits))
      hits = 32;
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "jabsar_model_ramp_tb: +codes=FILE is required");
    if (hits < 1)
      $fatal(1, "jabsar_model_ramp_tb: hits must be positive");

    vdd    = 1.8;
    vref   = 1.2;
    vcm    = 0.8;
    vin_cm = 0.6;
    single = 1'b0;
    start  = 1'b0;

    lsb         = 2.0 * vref / 1024.0;
    conversions = (1024 + 2 * OVERRANGE) * hits;
    vd_step     = lsb / real'(hits);
    vd_start    = -vref - OVERRANGE * lsb + vd_step / 2.0;

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "jabsar_model_ramp_tb: cannot write %s", codes_path);
  end

  // ----------------------------------------------------------------------
  // Ramp
  // ----------------------------------------------------------------------

  // One step a conversion, a quarter period into cycle 0, so that the slope
  // between two steps is the ramp's own. The first conversion after reset
  // converts the start level and is left out.
  initial begin
    real vd;

    vd   = vd_start;
    vinp = vin_cm + vd / 2.0;
    vinn = vin_cm - vd / 2.0;
    @(posedge valid);
    for (int index = 0; index < conversions; index++) begin
      #(PERIOD / 4.0);
      vd   = vd_start + real'(index) * vd_step;
      vinp = vin_cm + vd / 2.0;
      vinn = vin_cm - vd / 2.0;
      @(posedge valid);
      #1;
      $fdisplay(codes_file, "%0d", data);
    end
    $fclose(codes_file);
    $finish;
  end

endmodule
