// Model at one sine amplitude: the bitstream of a coherent record, for the SNDR

`timescale 1ns / 1ps

module sndr_tb;
  localparam real PERIOD_NS = 3906.25;
  localparam real FULL_SCALE = 0.9;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic cal = 1'b0;
  logic y;
  real vin = 0.0;

  sdm_model modulator (.clk(clk), .vin(vin), .cal(cal), .y(y));

  always #(PERIOD_NS / 2) clk = ~clk;

  real amplitude_dbfs;
  real amplitude;
  integer record;
  integer warmup;
  integer signal_bin;
  string path;
  integer out;
  integer n;
  real v1_peak;
  real v2_peak;

  initial begin
    if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)
        || !$value$plusargs("record=%d", record)
        || !$value$plusargs("warmup=%d", warmup)
        || !$value$plusargs("signal_bin=%d", signal_bin)
        || !$value$plusargs("out=%s", path))
      $fatal(1, "sndr_tb: needs +amplitude_dbfs +record +warmup +signal_bin +out");
    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "sndr_tb: cannot write %s", path);
    amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);

    $fdisplay(out, "# fs_hz = %.6f", 1.0e9 / PERIOD_NS);
    $fdisplay(out, "# signal_hz = %.10f", signal_bin * 1.0e9 / PERIOD_NS / record);
    $fdisplay(out, "# amplitude_dbfs = %.3f", amplitude_dbfs);

    v1_peak = 0.0;
    v2_peak = 0.0;
    for (n = 0; n < warmup + record; n++) begin
      // the input is held across the sampling edge (clk falling)
      @(posedge clk);
      vin = amplitude * $sin(2.0 * PI * signal_bin * n / record);
      #(PERIOD_NS / 4);
      if (n >= warmup) begin
        $fdisplay(out, "%0d", y);
        if ($abs(modulator.v1) > v1_peak)
          v1_peak = $abs(modulator.v1);
        if ($abs(modulator.v2) > v2_peak)
          v2_peak = $abs(modulator.v2);
      end
    end
    $fclose(out);

    // largest differential integrator outputs, against the clipping levels
    $display("v1_peak %.6f of %.6f", v1_peak, modulator.integ1.output_range);
    $display("v2_peak %.6f of %.6f", v2_peak, modulator.integ2.output_range);
    $finish;
  end
endmodule
