// Model and decimator through a calibration cycle at zero input, logging every word

`timescale 1ns / 1ps

module offset_tb;
  localparam real PERIOD_NS = 3906.25;
  localparam real LSB_UV = 0.9e6 / 8388608.0;
  localparam integer WORD_CLOCKS = 256;
  localparam integer FILL_WORDS = 0;
  localparam integer LOGGED_WORDS = 20;
  localparam integer LATER_SETTLE_WORDS = 3;
  localparam integer TIMEOUT_CLOCKS = 200 * WORD_CLOCKS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic y;
  logic cal_short;
  logic signed [24:0] data;
  logic data_valid;
  logic cal_busy;
  logic cal_error;

  sdm_model modulator (.clk(clk), .vin(0.0), .cal(cal_short), .y(y));

  decim decimator (
    .clk(clk),
    .rst_n(rst_n),
    .bit_in(y),
    .cal_start(cal_start),
    .chop(1'b0),
    .cal_short(cal_short),
    .data(data),
    .data_valid(data_valid),
    .cal_busy(cal_busy),
    .cal_error(cal_error)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  integer clocks = 0;
  always @(posedge clk) begin
    clocks++;
    if (clocks > TIMEOUT_CLOCKS)
      $fatal(1, "offset_tb: no end after %0d clocks", TIMEOUT_CLOCKS);
  end

  integer index = 0;

  // one line a word: the word itself, or while calibrating (no data_valid) a
  // placeholder every 256 clocks, so that the log shows the calibration's length
  task automatic log_words(input integer out, input integer count, input bit through_calibration);
    integer logged;
    integer busy_clocks;
    logged = 0;
    busy_clocks = 0;
    while (logged < count || (through_calibration && cal_busy)) begin
      @(posedge clk);
      #1;
      if (data_valid) begin
        $fdisplay(out, "%0d %0d %0d %0d", index, data, cal_busy, cal_error);
        index++;
        if (!cal_busy)
          logged++;
      end else if (cal_busy) begin
        busy_clocks++;
        if (busy_clocks % WORD_CLOCKS == 0) begin
          $fdisplay(out, "%0d 0 1 %0d", index, cal_error);
          index++;
        end
      end
    end
  endtask

  task automatic skip_words(input integer count);
    integer seen;
    seen = 0;
    while (seen < count) begin
      @(posedge clk);
      #1;
      if (data_valid)
        seen++;
    end
  endtask

  function automatic integer open_log(input string name);
    string path;
    integer out;
    if (!$value$plusargs({name, "=%s"}, path))
      $fatal(1, "offset_tb: no +%s", name);
    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "offset_tb: cannot write %s", path);
    $fdisplay(out, "# lsb_uv = %.12f", LSB_UV);
    return out;
  endfunction

  // drift: the same modulator and stored offset at another temperature
  task automatic later(input string name);
    string path;
    integer out;
    if (!$value$plusargs({"params_", name, "=%s"}, path))
      return;
    modulator.load(path);
    skip_words(LATER_SETTLE_WORDS);
    out = open_log({"words_", name});
    index = 0;
    log_words(out, LOGGED_WORDS, 1'b0);
    $fclose(out);
  endtask

  integer words;

  initial begin
    words = open_log("words");
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;

    skip_words(FILL_WORDS);
    log_words(words, LOGGED_WORDS, 1'b0);

    @(negedge clk);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    log_words(words, LOGGED_WORDS, 1'b1);
    $fclose(words);

    later("cold");
    later("hot");
    $finish;
  end
endmodule
