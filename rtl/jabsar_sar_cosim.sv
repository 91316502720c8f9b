// ------------------------------------------------------------------------
// jabsar_sar_cosim.sv  controller wrapper for ngspice d_cosim
// ------------------------------------------------------------------------

// The port order that vlnggen gives d_cosim is that of the model header,
// which groups ports by width, so the controller is seen through one input
// and one output vector. The first node of each d_cosim port list is the most
// significant bit:
//   in  = {clk, rst_n, comp, single, start}
//   out = {sample, strobe, dac_p[9:0], data[9:0], valid, busy, bias_en}
// dac_n is left out because vlnggen's shim reads only 32 bits of a vector.
// The n-side DAC takes dac_p through inverted bridge inputs (~node).

module jabsar_sar_cosim (
  input  logic [4:0]  in,
  output logic [24:0] out
);

  logic [9:0] dac_p;
  logic [9:0] dac_n_unused;
  logic [9:0] data;
  logic       sample;
  logic       strobe;
  logic       valid;
  logic       busy;
  logic       bias_en;

  jabsar_sar controller (
    .clk     (in[4]),
    .rst_n   (in[3]),
    .comp    (in[2]),
    .single  (in[1]),
    .start   (in[0]),
    .sample  (sample),
    .strobe  (strobe),
    .dac_p   (dac_p),
    .dac_n   (dac_n_unused),
    .data    (data),
    .valid   (valid),
    .busy    (busy),
    .bias_en (bias_en)
  );

  assign out = {sample, strobe, dac_p, data, valid, busy, bias_en};

endmodule
