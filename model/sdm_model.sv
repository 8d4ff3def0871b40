// Real-number model of the mus2sdm loop, one update per clock cycle.
//
// The two integrators follow v1(n+1) = v1(n) + a (x(n) - y(n)) and
// v2(n+1) = v2(n) + c v1(n) - b y(n), with y(n+1) = sign(v2(n+1)), and carry
// what the block simulations at one corner give: capacitor ratios, leak from
// the op-amp's gain at the integrator's output swing, the settled step,
// offsets, kT/C and op-amp noise, and clipping where the gain table ends. Every value comes from the file
// named by +params=FILE, one "name value" pair a line, in volts and farads. A
// testbench can load another file with load(), for a change of temperature.
//
// With +chop the first integrator runs as with the CHOP pin high: the
// chopper swaps OTA1's inputs and outputs every cycle, so OTA1's offset and
// noise reach the summing nodes with alternating sign. +chop_start=1 starts
// it crossed (the circuit's divider may start in either state).
//
// ngspice has no periodic noise analysis and its devices are silent in
// transient, so the op-amp noise here is an estimate from .noise: a seeded
// white sequence at the folded in-band density, and a 1/f sequence shaped to
// the .noise spectrum by a bank of first-order sections.

`timescale 1ns / 1ps

function automatic string parameter_file();
  string path;
  if (!$value$plusargs("params=%s", path))
    $fatal(1, "sdm_model: no +params=FILE");
  return path;
endfunction

function automatic bit chop_mode();
  return $test$plusargs("chop");
endfunction

function automatic real model_param(input string path, input string name);
  integer fd;
  string line;
  string key;
  real value;

  fd = $fopen(path, "r");
  if (fd == 0)
    $fatal(1, "sdm_model: cannot open %s", path);
  while ($fgets(line, fd)) begin
    if (line.len() < 2 || line[0] == "#")
      continue;
    if ($sscanf(line, "%s %f", key, value) != 2)
      $fatal(1, "sdm_model: unreadable line in %s: %s", path, line);
    if (key == name) begin
      $fclose(fd);
      return value;
    end
  end
  $fclose(fd);
  $fatal(1, "sdm_model: %s has no %s", path, name);
  return 0.0;
endfunction

// One switched-capacitor integrator, fully differential, sampled as its
// integrating phase ends (clk rising). x is its input as the phase ends and
// y the DAC select of the phase.
module sdm_integrator #(
  parameter string NAME = "integ1",
  parameter bit CHOPPER = 1'b0,
  parameter integer SEED_SAMPLING = 1,
  parameter integer SEED_WHITE = 2,
  parameter integer SEED_FLICKER = 3
) (
  input  logic clk,
  input  real  x,
  input  logic y,
  output real  v
);
  localparam integer SECTIONS = 12;
  localparam real BOLTZMANN = 1.380649e-23;

  // $dist_normal returns an integer: draw with a deviation of 1e6 and scale back
  localparam integer SCALE = 1000000;

  // capacitors of one side, from the schematic and the extraction: the one
  // that samples x, the one that takes the DAC charge, all that switch onto the
  // summing node (Cs1 is both for the first integrator), the wiring at the
  // summing node, and the op-amp's input, which the chopper moves with it
  real c_sample;
  real c_dac;
  real c_top;
  real c_integrate;
  real c_parasitic;
  real c_input;

  // op-amp and block figures at the corner; chopped, the integrator's own
  // step and the share of v it loses each cycle
  real settled_step;
  real settled_step_chopped;
  real chopped_leak;
  real offset;
  real white_sigma;
  real flicker_kf;
  real reference;
  real temperature;

  // open-loop gain against output swing a side, from the op-amp's DC sweep,
  // and the differential output where the table ends
  localparam integer GAIN_POINTS = 64;
  integer gain_points;
  real gain_swing[GAIN_POINTS];
  real gain_db[GAIN_POINTS];
  real output_range;

  // derived loop coefficients
  real feedback;
  real settled;
  real pole;
  real ktc_sigma;
  real gain_now;
  real gain_next;
  real charge;

  // 1/f bank
  real flicker_pole[SECTIONS];
  real flicker_drive[SECTIONS];
  real flicker_state[SECTIONS];

  integer seed_sampling = SEED_SAMPLING;
  integer seed_white = SEED_WHITE;
  integer seed_flicker = SEED_FLICKER;
  bit noiseless;

  // chopper: the sign with which the op-amp's own error reaches the summing
  // nodes, now and in the previous integration
  bit chopped;
  bit crossed;
  real sign;
  real sign_before;
  real error_before;
  real summing_before;
  real step_now;
  real carried;

  real opamp_error;
  real summing_error;
  real sampling_error;
  real flicker;
  real next;
  integer k;
  integer pass;

  function automatic real gain_at(input real level);
    real swing;
    real fraction;
    integer point;
    swing = (level < 0.0 ? -level : level) / 2.0;
    for (point = 1; point < gain_points; point++)
      if (swing < gain_swing[point]) begin
        fraction = (swing - gain_swing[point - 1]) / (gain_swing[point] - gain_swing[point - 1]);
        return 10.0 ** ((gain_db[point - 1] + fraction * (gain_db[point] - gain_db[point - 1])) / 20.0);
      end
    return 10.0 ** (gain_db[gain_points - 1] / 20.0);
  endfunction

  task automatic load(input string path);
    c_sample = model_param(path, {NAME, "_c_sample"});
    c_dac = model_param(path, {NAME, "_c_dac"});
    c_top = model_param(path, {NAME, "_c_top"});
    c_integrate = model_param(path, {NAME, "_c_integrate"});
    c_parasitic = model_param(path, {NAME, "_c_parasitic"});
    c_input = model_param(path, {NAME, "_c_input"});
    if (chopped) begin
      settled_step_chopped = model_param(path, {NAME, "_settled_step_chopped"});
      chopped_leak = model_param(path, {NAME, "_chopped_leak"});
    end else begin
      settled_step = model_param(path, {NAME, "_settled_step"});
      chopped_leak = 0.0;
    end
    offset = model_param(path, {NAME, "_offset"});
    white_sigma = model_param(path, {NAME, "_white_sigma"});
    flicker_kf = model_param(path, {NAME, "_flicker_kf"});
    gain_points = $rtoi(model_param(path, {NAME, "_gain_points"}));
    if (gain_points < 2 || gain_points > GAIN_POINTS)
      $fatal(1, "sdm_model: %s gain table of %0d points", NAME, gain_points);
    for (k = 0; k < gain_points; k++) begin
      gain_swing[k] = model_param(path, $sformatf("%s_gain_swing_%0d", NAME, k));
      gain_db[k] = model_param(path, $sformatf("%s_gain_db_%0d", NAME, k));
    end
    output_range = 2.0 * gain_swing[gain_points - 1];
    reference = model_param(path, "reference");
    temperature = model_param(path, "temperature");

    feedback = c_integrate / (c_integrate + c_top + c_parasitic + c_input);

    // kT/C of both phases on both sides of every switched capacitor, as
    // charge, referred to the input through c_sample
    ktc_sigma = $sqrt(4.0 * BOLTZMANN * (temperature + 273.15) * c_top) / c_sample;

    // Lorentzians two a decade from 0.1 Hz carry Kf ln(sqrt(10)) each, which
    // sums to Kf/f within a fraction of a dB between them.
    for (k = 0; k < SECTIONS; k++) begin
      flicker_pole[k] = $exp(-2.0 * 3.14159265358979 * 0.1 * 10.0 ** (k / 2.0)
                             / model_param(path, "clock_hz"));
      flicker_drive[k] = $sqrt(flicker_kf * $ln(10.0) / 2.0 * (1.0 - flicker_pole[k] ** 2));
    end
  endtask

  // The integrator at a given output, with the chopper in the given state
  // for the next integration, and the op-amp at its offset before it.
  task automatic start_at(input real level, input bit crossed_next);
    v = level;
    crossed = chopped && crossed_next;
    sign_before = chopped && !crossed ? -1.0 : 1.0;
    error_before = offset;
    summing_before = sign_before * offset;
  endtask

  initial begin
    integer start_crossed;
    noiseless = $test$plusargs("noiseless");
    chopped = CHOPPER && chop_mode();
    load(parameter_file());
    for (k = 0; k < SECTIONS; k++)
      flicker_state[k] = $sqrt(flicker_kf * $ln(10.0) / 2.0) * $dist_normal(seed_flicker, 0, SCALE) / 1.0e6;
    if (!$value$plusargs("chop_start=%d", start_crossed))
      start_crossed = 0;
    start_at(0.0, start_crossed != 0);
  end

  always @(posedge clk) begin
    // op-amp error at the summing node, and sampled noise at the input
    flicker = 0.0;
    for (k = 0; k < SECTIONS; k++) begin
      flicker_state[k] = flicker_pole[k] * flicker_state[k]
                         + flicker_drive[k] * $dist_normal(seed_flicker, 0, SCALE) / 1.0e6;
      flicker += flicker_state[k];
    end
    opamp_error = offset;
    sampling_error = 0.0;
    if (!noiseless) begin
      opamp_error += flicker + white_sigma * $dist_normal(seed_white, 0, SCALE) / 1.0e6;
      sampling_error = ktc_sigma * $dist_normal(seed_sampling, 0, SCALE) / 1.0e6;
    end

    sign = crossed ? -1.0 : 1.0;
    summing_error = sign * opamp_error;
    step_now = chopped ? settled_step_chopped : settled_step;

    // Op-amp error e, as the summing nodes see it: Ct takes it as it ends the
    // integration, and Ci and the wiring take its change since the last one.
    // The op-amp's own input holds its charge across a swap of the chopper,
    // so it takes the change of e in the op-amp's own terms. Unchopped, a
    // steady offset reaches v through Ct alone; chopped, it adds about
    // (2 Ci + Ct)/Ci e with alternating sign, which two cycles cancel.
    charge = (c_sample * (x + sampling_error) - c_dac * (y ? reference : -reference)
              + c_top * summing_error
              + (c_integrate + c_parasitic) * (summing_error - summing_before)
              + c_input * sign * (opamp_error - error_before)) / c_integrate;

    // Finite gain: with the summing node at -v/A(v), the charge balance of
    // one integration gives v(n+1) (1 + 1/(A(v(n+1)) beta)) = v(n) (1 + (1 +
    // (Cp +/- Cin)/Ci)/A(v(n))) + input charge / Ci, with -Cin when the
    // chopper has swapped the op-amp since v(n), so the integrator leaks and
    // its gain falls, more so at large swing. A(v(n+1)) is found by iterating.
    // The settled step measured on the transistors takes up what is left.
    carried = 1.0 + (c_parasitic + sign * sign_before * c_input) / c_integrate;
    gain_now = gain_at(v);
    next = v + charge;
    for (pass = 0; pass < 3; pass++) begin
      gain_next = gain_at(next);
      settled = step_now / (1.0 + 1.0 / (gain_next * feedback));
      pole = (1.0 + carried / gain_now) / (1.0 + 1.0 / (gain_next * feedback)) - chopped_leak;
      next = pole * v + settled * charge;
    end
    sign_before = sign;
    error_before = opamp_error;
    summing_before = summing_error;
    if (chopped)
      crossed = !crossed;

    // clipping where the gain table ends
    if (next > output_range)
      next = output_range;
    if (next < -output_range)
      next = -output_range;
    v = next;
  end
endmodule

// The modulator: calibration mux, two integrators and the comparator.
module sdm_model (
  input  logic clk,
  input  real  vin,
  input  logic cal,
  output logic y
);
  real input_switch_offset;
  real cal_input;
  real comparator_offset;
  real sampled;
  real v1;
  real v2;

  // The calibration input is read from the parameter file in use when a
  // calibration first samples it, because only a bench that calibrates runs
  // the block deck that gives it (integ1_offsets_cal).
  string params_path;
  bit cal_input_read;

  // Chopped, the input carries the offset that chopping leaves in place of
  // the input switches' own.
  task automatic load_own(input string path);
    params_path = path;
    cal_input_read = 1'b0;
    input_switch_offset = model_param(path, chop_mode() ? "integ1_chopped_offset" : "integ1_switch_offset");
    comparator_offset = model_param(path, "comparator_offset");
  endtask

  task automatic load(input string path);
    load_own(path);
    integ1.load(path);
    integ2.load(path);
  endtask

  initial begin
    load_own(parameter_file());
    sampled = 0.0;
    y = 1'b0;
  end

  // Cs1 samples as P1 ends (clk falling); with CAL high its bottom plates
  // see the calibration short, which the transistors give at this corner.
  always @(negedge clk)
    if (cal) begin
      if (!cal_input_read) begin
        cal_input = model_param(params_path, chop_mode() ? "cal_input_chopped" : "cal_input");
        cal_input_read = 1'b1;
      end
      sampled = cal_input;
    end else begin
      sampled = vin + input_switch_offset;
    end

  sdm_integrator #(
    .NAME("integ1"),
    .CHOPPER(1'b1),
    .SEED_SAMPLING(11),
    .SEED_WHITE(12),
    .SEED_FLICKER(13)
  ) integ1 (
    .clk(clk),
    .x(sampled),
    .y(y),
    .v(v1)
  );

  // Cs2 holds v1 from the end of the previous integration; the nonblocking
  // order is kept by reading v1 before integ1 updates it.
  real v1_held;
  always @(negedge clk)
    v1_held = v1;

  sdm_integrator #(
    .NAME("integ2"),
    .SEED_SAMPLING(21),
    .SEED_WHITE(22),
    .SEED_FLICKER(23)
  ) integ2 (
    .clk(clk),
    .x(v1_held),
    .y(y),
    .v(v2)
  );

  // CLKC rises a few gate delays after P2 falls
  always @(posedge clk) begin
    #20;
    y = (v2 + comparator_offset) > 0.0;
  end
endmodule
