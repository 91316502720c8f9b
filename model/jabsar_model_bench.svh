// ------------------------------------------------------------------------
// jabsar_model_bench.svh  pins, clock and reset of the model testbenches
// ------------------------------------------------------------------------

// Included inside the module of a testbench, so it carries no include
// guard. Compile with -grelative-include, because Icarus otherwise looks
// for it only in the working folder and the -I folders.

  localparam real PERIOD = 1000.0 / 2.4;

  real  vdd;
  real  vss;
  real  vref;
  real  vcm;
  real  vinp;
  real  vinn;
  real  ibias;
  logic       clk;
  logic       rst_n;
  logic       single;
  logic       start;
  logic [9:0] data;
  logic       valid;
  logic       busy;
  logic       bias_en;

  jabsar_model dut (
    .vdd     (vdd),
    .vss     (vss),
    .vref    (vref),
    .vcm     (vcm),
    .vinp    (vinp),
    .vinn    (vinn),
    .ibias   (ibias),
    .clk     (clk),
    .rst_n   (rst_n),
    .single  (single),
    .start   (start),
    .data    (data),
    .valid   (valid),
    .busy    (busy),
    .bias_en (bias_en)
  );

  // ----------------------------------------------------------------------
  // Clock, fixed pins and reset
  // ----------------------------------------------------------------------

  // Every edge is placed from time zero, so that the 1 ps rounding of a
  // half period never builds up and a long record stays coherent.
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

  initial begin
    vss   = 0.0;
    ibias = 2.0e-6;
  end

  // reset released before the first rising edge, which starts cycle 0 when
  // free-running
  initial begin
    rst_n = 1'b0;
    #(PERIOD / 4.0);
    rst_n = 1'b1;
  end
