// First integrator of the model, driven by the transistors' bitstream

`timescale 1ns / 1ps

module match_tb;
  localparam real PERIOD_NS = 3906.25;

  logic clk = 1'b0;
  logic y = 1'b0;
  real x = 0.0;
  real v1;

  // noiseless, as the transistors are in a transient
  sdm_integrator #(.NAME("integ1"), .CHOPPER(1'b1)) integ1 (.clk(clk), .x(x), .y(y), .v(v1));

  always #(PERIOD_NS / 2) clk = ~clk;

  string stream_path;
  string out_path;
  integer stream;
  integer out;
  real vin;
  real start;
  integer crossed_first;
  integer select;
  integer count;

  initial begin
    if (!$value$plusargs("stream=%s", stream_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("vin=%f", vin) || !$value$plusargs("start=%f", start))
      $fatal(1, "match_tb: needs +stream +out +vin +start");
    if (chop_mode() && !$value$plusargs("crossed_first=%d", crossed_first))
      $fatal(1, "match_tb: with +chop, needs +crossed_first, the chop state of the first integration");
    stream = $fopen(stream_path, "r");
    out = $fopen(out_path, "w");
    if (stream == 0 || out == 0)
      $fatal(1, "match_tb: cannot open %s or %s", stream_path, out_path);

    // the pins' input as Cs1 samples it, with the input switches' own offset
    // or, chopped, the offset that chopping leaves
    x = vin + model_param(parameter_file(), chop_mode() ? "integ1_chopped_offset" : "integ1_switch_offset");

    // the clock's first edge rises; the run starts once it has passed
    @(posedge clk);
    #1 integ1.start_at(start, chop_mode() && crossed_first != 0);

    count = 0;
    while ($fscanf(stream, "%d\n", select) == 1) begin
      @(negedge clk);
      y = select;
      @(posedge clk);
      #1 $fdisplay(out, "%.9f", v1);
      count++;
    end
    if (!$feof(stream))
      $fatal(1, "match_tb: unreadable line in %s", stream_path);
    $display("integrations %0d", count);
    $finish;
  end
endmodule
