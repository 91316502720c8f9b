// ------------------------------------------------------------------------
// jabsar_model.sv  real-number model of the converter
// ------------------------------------------------------------------------

`timescale 1ns/1ps

// Supplies and bias are pins only, because the model draws no current.
// Each input is watched for value changes and read again at the sampling
// instant, which lint takes for a flop with two clocks.
module jabsar_model (
  /* verilator lint_off UNUSEDSIGNAL */
  input  var real    vdd,
  /* verilator lint_on UNUSEDSIGNAL */
  input  var real    vss,
  input  var real    vref,
  input  var real    vcm,
  /* verilator lint_off SYNCASYNCNET */
  input  var real    vinp,
  input  var real    vinn,
  /* verilator lint_on SYNCASYNCNET */
  /* verilator lint_off UNUSEDSIGNAL */
  input  var real    ibias,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       clk,
  input  logic       rst_n,
  input  logic       single,
  input  logic       start,
  output logic [9:0] data,
  output logic       valid,
  output logic       busy,
  output logic       bias_en
);

  localparam bit  P           = 1'b0;
  localparam bit  N           = 1'b1;
  localparam int  UNITS       = 11;
  localparam int  TERMINATING = 10;
  localparam int  MSB         = 9;
  localparam int  MAX_POINTS  = 32;
  localparam real UNIT_CAP    = 9.25e-15;
  localparam real BOLTZMANN   = 1.380649e-23;
  localparam int  DRAW_SCALE  = 1000000;

  // ----------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------

  // Units 0 to 9 are bits 0 to 9, and unit 10 is the terminating unit.
  real temp_k;
  bit  sampled  [UNITS];
  real cap      [2][UNITS];
  real cpar     [2];
  int  ron_points;
  real ron_volts  [MAX_POINTS];
  real tau        [UNITS][MAX_POINTS];
  int  tau_points [UNITS];
  real offset_v;
  real noise_v;
  real gain1;
  real gain2;
  real cos1_f;
  real cos2_f;

  real cap_total [2];

  // Lint sees the seed of $dist_normal as written only
  /* verilator lint_off UNUSEDSIGNAL */
  int seed;
  /* verilator lint_on UNUSEDSIGNAL */

  // ----------------------------------------------------------------------
  // Controller
  // ----------------------------------------------------------------------

  logic       comp;
  logic       sample;
  logic       strobe;
  logic [9:0] dac_p;
  logic [9:0] dac_n;

  jabsar_sar controller (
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
  // Parameter file
  // ----------------------------------------------------------------------

  string params_file;
  int    params_line;
  string fields [$];
  string names_seen [$];
  real   values [$];

  task automatic set_defaults();
    temp_k     = 0.0;
    offset_v   = 0.0;
    noise_v    = 0.0;
    gain1      = 10.0;
    gain2      = 10.0;
    cos1_f     = 100.0e-15;
    cos2_f     = 100.0e-15;
    ron_points = 2;
    ron_volts[0] = 0.0;
    ron_volts[1] = 1.2;
    for (int side = 0; side < 2; side++) begin
      cpar[side] = 0.0;
      for (int unit = 0; unit < TERMINATING; unit++)
        cap[side][unit] = UNIT_CAP * real'(1 << unit);
      cap[side][TERMINATING] = UNIT_CAP;
    end
    for (int unit = 0; unit < UNITS; unit++) begin
      sampled[unit]    = 1'b1;
      tau_points[unit] = 2;
      tau[unit][0]     = 0.0;
      tau[unit][1]     = 0.0;
    end
  endtask

  // SystemVerilog has no escape for a carriage return, which is byte 13
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Plain decimal or exponent notation only, because $sscanf reads the
  // head of "1.5e-15x" as a number and would let the tail through. States:
  // 0 start, 1 sign, 2 integer, 3 point, 4 fraction, 5 e, 6 exponent sign,
  // 7 exponent.
  function automatic bit is_number(input string text);
    int  state;
    int  digits;
    bit  legal;
    byte character;

    state  = 0;
    digits = 0;
    legal  = 1'b1;
    for (int index = 0; index < text.len(); index++) begin
      character = text[index];
      if (is_digit(character)) begin
        if (state <= 2)
          state = 2;
        else if (state <= 4)
          state = 4;
        else
          state = 7;
        if (state != 7)
          digits++;
      end else if ((character == "+" || character == "-") && (state == 0 || state == 5)) begin
        state = state + 1;
      end else if (character == "." && state <= 2) begin
        state = 3;
      end else if ((character == "e" || character == "E") && state >= 2 && state <= 4 && digits > 0) begin
        state = 5;
      end else begin
        legal = 1'b0;
      end
    end
    return legal && digits > 0 && (state == 2 || state == 3 || state == 4 || state == 7);
  endfunction

  task automatic split_fields(input string line);
    int  field_start;
    byte character;

    fields.delete();
    field_start = -1;
    for (int index = 0; index <= line.len(); index++) begin
      if (index < line.len())
        character = line[index];
      else
        character = " ";
      if (is_space(character)) begin
        if (field_start >= 0)
          fields.push_back(line.substr(field_start, index - 1));
        field_start = -1;
      end else if (field_start < 0) begin
        field_start = index;
      end
    end
  endtask

  task automatic expect_count(input string name, input int count);
    if (values.size() != count)
      $fatal(1, "jabsar_model: %s line %0d: %s takes %0d values, %0d given",
             params_file, params_line, name, count, values.size());
  endtask

  task automatic expect_points(input string name);
    if (values.size() < 2 || values.size() > MAX_POINTS)
      $fatal(1, "jabsar_model: %s line %0d: %s takes 2 to %0d values, %0d given",
             params_file, params_line, name, MAX_POINTS, values.size());
  endtask

  // File order is bits 9 to 0, then the terminating unit.
  function automatic int unit_of_field(input int position);
    return position == TERMINATING ? TERMINATING : MSB - position;
  endfunction

  // tau_0 to tau_9 and tau_t, else -1
  function automatic int tau_unit(input string name);
    byte character;

    if (name.len() != 5 || name.substr(0, 3) != "tau_")
      return -1;
    character = name[4];
    if (character == "t")
      return TERMINATING;
    if (is_digit(character))
      return int'(character) - int'("0");
    return -1;
  endfunction

  task automatic apply_line(input string name);
    int unit;

    foreach (names_seen[index])
      if (names_seen[index] == name)
        $fatal(1, "jabsar_model: %s line %0d: %s is given twice", params_file, params_line, name);
    names_seen.push_back(name);

    unit = tau_unit(name);
    if (unit >= 0) begin
      expect_points(name);
      tau_points[unit] = values.size();
      foreach (values[index])
        tau[unit][index] = values[index];
    end else if (name == "temp_k") begin
      expect_count(name, 1);
      temp_k = values[0];
    end else if (name == "cap_p" || name == "cap_n") begin
      expect_count(name, UNITS);
      foreach (values[index])
        cap[name == "cap_n"][unit_of_field(index)] = values[index];
    end else if (name == "sampled") begin
      expect_count(name, UNITS);
      foreach (values[index]) begin
        if (values[index] != 0.0 && values[index] != 1.0)
          $fatal(1, "jabsar_model: %s line %0d: a sampled flag is 0 or 1, not %g",
                 params_file, params_line, values[index]);
        sampled[unit_of_field(index)] = values[index] == 1.0;
      end
    end else if (name == "cpar_p" || name == "cpar_n") begin
      expect_count(name, 1);
      cpar[name == "cpar_n"] = values[0];
    end else if (name == "ron_volts") begin
      expect_points(name);
      ron_points = values.size();
      foreach (values[index])
        ron_volts[index] = values[index];
    end else if (name == "offset_v") begin
      expect_count(name, 1);
      offset_v = values[0];
    end else if (name == "noise_v") begin
      expect_count(name, 1);
      noise_v = values[0];
    end else if (name == "gain1") begin
      expect_count(name, 1);
      gain1 = values[0];
    end else if (name == "gain2") begin
      expect_count(name, 1);
      gain2 = values[0];
    end else if (name == "cos1_f") begin
      expect_count(name, 1);
      cos1_f = values[0];
    end else if (name == "cos2_f") begin
      expect_count(name, 1);
      cos2_f = values[0];
    end else begin
      $fatal(1, "jabsar_model: %s line %0d: unknown parameter %s", params_file, params_line, name);
    end
  endtask

  task automatic read_params(input string path);
    int    file;
    string line;
    string name;
    real   value;
    byte   character;

    params_file = path;
    params_line = 0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "jabsar_model: cannot read the parameter file %s", path);

    // blank and comment lines are passed over
    while ($fgets(line, file) != 0) begin
      params_line++;
      split_fields(line);
      if (fields.size() > 0) begin
        name      = fields.pop_front();
        character = name[0];
        if (character != "#") begin
          values.delete();
          foreach (fields[index]) begin
            if (!is_number(fields[index]))
              $fatal(1, "jabsar_model: %s line %0d: %s is not a number",
                     path, params_line, fields[index]);
            value = fields[index].atoreal();
            values.push_back(value);
          end
          if (values.size() == 0)
            $fatal(1, "jabsar_model: %s line %0d: %s has no value", path, params_line, name);
          apply_line(name);
        end
      end
    end
    $fclose(file);
  endtask

  // ----------------------------------------------------------------------
  // Parameter checks
  // ----------------------------------------------------------------------

  task automatic check_params();
    for (int point = 1; point < ron_points; point++)
      if (ron_volts[point] <= ron_volts[point - 1])
        $fatal(1, "jabsar_model: ron_volts must ascend");
    if (!sampled[MSB] || !sampled[TERMINATING])
      $fatal(1, "jabsar_model: bit 9 and the terminating unit must be sampled");

    // An unsampled unit has no sampler gate, so its tau table is not read.
    for (int unit = 0; unit < UNITS; unit++) begin
      if (!sampled[unit])
        continue;
      if (tau_points[unit] != ron_points)
        $fatal(1, "jabsar_model: a tau table of unit %0d has %0d points, ron_volts %0d",
               unit, tau_points[unit], ron_points);
      for (int point = 0; point < ron_points; point++)
        if (tau[unit][point] < 0.0)
          $fatal(1, "jabsar_model: negative tau in unit %0d", unit);
    end
    for (int side = 0; side < 2; side++) begin
      if (cpar[side] < 0.0)
        $fatal(1, "jabsar_model: negative top-plate parasitic");
      for (int unit = 0; unit < UNITS; unit++)
        if (cap[side][unit] <= 0.0)
          $fatal(1, "jabsar_model: capacitor of unit %0d is not positive", unit);
    end
    if (temp_k < 0.0 || noise_v < 0.0)
      $fatal(1, "jabsar_model: negative temperature or noise");
    if (gain1 <= 0.0 || gain2 <= 0.0 || cos1_f <= 0.0 || cos2_f <= 0.0)
      $fatal(1, "jabsar_model: gains and storage capacitors must be positive");
  endtask

  initial begin
    set_defaults();
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if ($value$plusargs("params=%s", params_file))
      read_params(params_file);
    check_params();

    for (int side = 0; side < 2; side++) begin
      cap_total[side] = cpar[side];
      for (int unit = 0; unit < UNITS; unit++)
        cap_total[side] += cap[side][unit];
    end
  end

  // ----------------------------------------------------------------------
  // Random draws
  // ----------------------------------------------------------------------

  // Every draw comes from one stream in a fixed order, and a source that is
  // off still draws, so that one source never moves the draws of another.
  function automatic real gaussian();
    return real'($dist_normal(seed, 0, DRAW_SCALE)) / real'(DRAW_SCALE);
  endfunction

  // ----------------------------------------------------------------------
  // Input slopes
  // ----------------------------------------------------------------------

  // A slope is the step between the two latest value changes over their
  // time apart. A held input must be written once, or its last step stays
  // its slope.
  real slope      [2];
  real last_time  [2];
  real last_value [2];
  bit  seen       [2];

  always @(vinp) begin
    if (seen[P] && $realtime > last_time[P])
      slope[P] = (vinp - last_value[P]) / (1.0e-9 * ($realtime - last_time[P]));
    last_time[P]  = $realtime;
    last_value[P] = vinp;
    seen[P]       = 1'b1;
  end

  always @(vinn) begin
    if (seen[N] && $realtime > last_time[N])
      slope[N] = (vinn - last_value[N]) / (1.0e-9 * ($realtime - last_time[N]));
    last_time[N]  = $realtime;
    last_value[N] = vinn;
    seen[N]       = 1'b1;
  end

  // ----------------------------------------------------------------------
  // Tracking
  // ----------------------------------------------------------------------

  real held       [2][UNITS];
  real noise_top  [2];
  real noise_cos1;
  real noise_cos2;

  task automatic track(input bit side, input real volts);
    int  point;
    real fraction;
    real tau_now;

    // place in the tau tables, held at the ends
    point    = 0;
    fraction = 0.0;
    if (volts >= ron_volts[ron_points - 1]) begin
      point    = ron_points - 2;
      fraction = 1.0;
    end else if (volts > ron_volts[0]) begin
      while (volts > ron_volts[point + 1])
        point++;
      fraction = (volts - ron_volts[point]) / (ron_volts[point + 1] - ron_volts[point]);
    end

    // An unsampled unit sits on its switch at the side's bit-0 level.
    for (int unit = 0; unit < UNITS; unit++) begin
      if (sampled[unit]) begin
        tau_now = tau[unit][point] + fraction * (tau[unit][point + 1] - tau[unit][point]);
        held[side][unit] = volts - tau_now * slope[side];
      end else begin
        held[side][unit] = side == P ? vss : vref;
      end
    end
  endtask

  // The sampling instant is the fall of sample, when the top plates are
  // released. The storage switches open once a conversion, so the kT/C of
  // Cos1 and Cos2 holds for all ten decisions.
  always @(negedge sample) begin
    track(P, vinp);
    track(N, vinn);

    noise_top[P] <= $sqrt(BOLTZMANN * temp_k / cap_total[P]) * gaussian();
    noise_top[N] <= $sqrt(BOLTZMANN * temp_k / cap_total[N]) * gaussian();

    noise_cos1 <= $sqrt(2.0 * BOLTZMANN * temp_k / cos1_f) * gaussian();
    noise_cos2 <= $sqrt(2.0 * BOLTZMANN * temp_k / cos2_f) * gaussian();
  end

  // ----------------------------------------------------------------------
  // DAC
  // ----------------------------------------------------------------------

  function automatic real top_plate(input bit side, input logic [9:0] bits,
                                    input real terminating_level);
    real charge;

    charge = cap[side][TERMINATING] * (terminating_level - held[side][TERMINATING]);
    for (int unit = 0; unit < TERMINATING; unit++)
      charge += cap[side][unit] * ((bits[unit] ? vref : vss) - held[side][unit]);
    return vcm + charge / cap_total[side] + noise_top[side];
  endfunction

  // ----------------------------------------------------------------------
  // Comparator
  // ----------------------------------------------------------------------

  initial comp = 1'b0;

  always @(posedge strobe) begin
    real v_top_p;
    real v_top_n;
    real v_in;
    real noise_amp;
    real v_latch;

    v_top_p = top_plate(P, dac_p, vss);
    v_top_n = top_plate(N, dac_n, vref);
    v_in    = v_top_n - v_top_p;

    noise_amp = $sqrt(2.0) * noise_v * gaussian();
    v_latch   = gain2 * (gain1 * (v_in - offset_v + noise_amp) + noise_cos1) + noise_cos2;
    comp     <= (v_latch >= 0.0);
  end

endmodule
