// ------------------------------------------------------------------------
// jabsar_sar_cosim.sv  controller wrapper for ngspice d_cosim
// ------------------------------------------------------------------------

// The port order that vlnggen gives d_cosim is that of the model header,
// which groups ports by width, so the controller is seen through one input
// and one output vector. The first node of each d_cosim port list is the most
// significant bit:
//   in  = {clk, rst_n, comp}
//   out = {sample, strobe, dac_p[9:0], data[9:0], valid}
// dac_n is left out because vlnggen's shim reads only 32 bits of a vector.
// The n-side DAC takes dac_p through inverted bridge inputs (~node).

module jabsar_sar_cosim (
  input  logic [2:0]  in,
  output logic [22:0] out
);

  logic [9:0] dac_p;
  logic [9:0] dac_n_unused;
  logic [9:0] data;
  logic       sample;
  logic       strobe;
  logic       valid;

  jabsar_sar controller (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .comp   (in[0]),
    .sample (sample),
    .strobe (strobe),
    .dac_p  (dac_p),
    .dac_n  (dac_n_unused),
    .data   (data),
    .valid  (valid)
  );

  assign out = {sample, strobe, dac_p, data, valid};

endmodule
