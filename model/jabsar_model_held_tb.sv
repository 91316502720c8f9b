// ------------------------------------------------------------------------
// jabsar_model_held_tb.sv  one conversion of a held input
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module jabsar_model_held_tb;

  `include "jabsar_model_bench.svh"

  real vd;
  real vin_cm;

  // ----------------------------------------------------------------------
  // Conversion
  // ----------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("vd=%f", vd))
      $fatal(1, "jabsar_model_held_tb: +vd=VOLTS is required");
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.8;
    if (!$value$plusargs("vref=%f", vref))
      vref = 1.2;
    if (!$value$plusargs("vcm=%f", vcm))
      vcm = 0.8;
    if (!$value$plusargs("vin_cm=%f", vin_cm))
      vin_cm = 0.6;
    vinp = vin_cm + vd / 2.0;
    vinn = vin_cm - vd / 2.0;
    single = 1'b0;
    start  = 1'b0;

    @(posedge valid);
    #1;
    $display("code = %0d", data);
    $finish;
  end

  // A stalled controller must not hang the run
  initial begin
    #(30.0 * PERIOD);
    $fatal(1, "jabsar_model_held_tb: no valid word after 30 cycles");
  end

endmodule
