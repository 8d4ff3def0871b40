// decim_reset: every output of the decimator is known from reset on

`timescale 1ns/1ps

module decim_reset;

    localparam real CLOCK_PERIOD_NS = 3906.25;
    localparam int  OUTPUT_BITS     = 31;
    localparam int  CALIBRATION_CYCLES = 6500;

    typedef enum {HELD_LOW, HELD_HIGH, ALTERNATING} bit_pattern_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic bit_in = 1'b0;
    logic cal_start = 1'b0;
    logic chop = 1'b0;
    bit_pattern_t pattern = HELD_LOW;

    logic cal_short;
    logic signed [24:0] data;
    logic data_valid;
    logic cal_busy;
    logic cal_error;
    logic cal_aborted;
    logic offset_stale;

    logic [OUTPUT_BITS-1:0] outputs;

    int unknown_outputs = 0;
    int samples = 0;
    int expected_samples = 0;
    bit checking = 1'b0;
    string scenario = "start";

    assign outputs = {cal_short, data, data_valid, cal_busy, cal_error, cal_aborted, offset_stale};

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    decim dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .bit_in       (bit_in),
        .cal_start    (cal_start),
        .chop         (chop),
        .cal_short    (cal_short),
        .data         (data),
        .data_valid   (data_valid),
        .cal_busy     (cal_busy),
        .cal_error    (cal_error),
        .cal_aborted  (cal_aborted),
        .offset_stale (offset_stale)
    );

    // Bit source
    // bit_in moves 10 ns after clk rises, as the modulator's Y does.
    always @(posedge clk) begin
        #10;
        case (pattern)
            HELD_LOW:    bit_in <= 1'b0;
            HELD_HIGH:   bit_in <= 1'b1;
            ALTERNATING: bit_in <= ~bit_in;
        endcase
    end

    task automatic sample(string where);
        int unknown = 0;

        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        samples++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("FAIL %s: %0d unknown output bits %s (%b)", scenario, unknown, where, outputs);
        end
    endtask

    // Output checks
    // Sampled 1 ns after each clock edge while checking runs.
    always @(posedge clk)
        if (checking) begin
            #1;
            sample("after a rising edge");
        end

    always @(negedge clk)
        if (checking) begin
            #1;
            sample("after a falling edge");
        end

    // Reset is asserted away from both clock edges, checked at once, and released
    // 100 ns after a rising edge.
    task automatic apply_reset();
        @(negedge clk);
        if (checking)
            expected_samples++;
        #500;
        rst_n = 1'b0;
        #1;
        sample("right after reset was asserted");
        expected_samples++;
        checking = 1'b1;
        repeat (4)
            @(posedge clk);
        #100;
        rst_n = 1'b1;
        expected_samples += 7;
    endtask

    task automatic run_cycles(int count);
        repeat (count)
            @(posedge clk);
        #20;
        expected_samples += 2 * count;
    endtask

    task automatic pulse_cal_start();
        @(posedge clk);
        #10;
        cal_start = 1'b1;
        @(posedge clk);
        #10;
        cal_start = 1'b0;
        expected_samples += 4;
    endtask

    initial begin
        scenario = "bit_in low";
        pattern = HELD_LOW;
        apply_reset();
        run_cycles(1000);

        scenario = "bit_in high";
        pattern = HELD_HIGH;
        apply_reset();
        run_cycles(1000);

        scenario = "calibration accepted";
        pattern = ALTERNATING;
        apply_reset();
        run_cycles(10);
        pulse_cal_start();
        run_cycles(CALIBRATION_CYCLES);

        scenario = "calibration refused";
        pattern = HELD_HIGH;
        apply_reset();
        run_cycles(10);
        pulse_cal_start();
        run_cycles(CALIBRATION_CYCLES);

        scenario = "CHOP raised during calibration";
        pattern = ALTERNATING;
        apply_reset();
        run_cycles(10);
        pulse_cal_start();
        run_cycles(1000);
        chop = 1'b1;
        run_cycles(2000);

        scenario = "cal_start high through reset, CHOP high";
        pattern = ALTERNATING;
        cal_start = 1'b1;
        apply_reset();
        run_cycles(20);
        cal_start = 1'b0;
        run_cycles(2000);

        scenario = "reset during calibration";
        pattern = HELD_LOW;
        apply_reset();
        run_cycles(1000);

        checking = 1'b0;
        if (samples != expected_samples)
            $fatal(1, "decim_reset: %0d output samples taken, %0d expected", samples, expected_samples);
        $display("decim_reset: %0d output bits checked at %0d sample points", OUTPUT_BITS, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
