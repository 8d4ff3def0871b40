// decim_bench: the decimator on the model's bitstream against a direct sinc3 reference

`timescale 1ns/1ps

module decim_bench;

    localparam real    CLOCK_PERIOD_NS = 3906.25;
    localparam real    FULL_SCALE_V    = 0.9;
    localparam int     DECIMATION      = 256;
    localparam int     TAPS            = 3 * DECIMATION - 2;
    localparam longint MID_SCALE       = 8388608;
    localparam longint WORD_MAX        = 8388608;
    localparam longint WORD_MIN        = -8388608;
    localparam longint OFFSET_LIMIT    = 83886;
    localparam int     SETTLE_WORDS    = 3;
    localparam int     AVERAGE_WORDS   = 16;
    localparam int     FILL_WORDS      = 3;

    // A word delivered after rising edge k holds the bits registered up to the
    // falling edge before rising edge k - 4 (input register, integrators, comb, output).
    localparam int     NEWEST_BIT_LAG  = 4;

    // A CHOP change restarts the filter on the third rising edge that samples it (two
    // synchroniser flops, then the restart), and the filter then starts as after reset.
    localparam int     RESTART_EDGES   = 3;

    localparam int     HISTORY_LENGTH  = 1 << 17;
    localparam int     CYCLE_LIMIT     = 100000;

    typedef enum {REF_IDLE, REF_SHORTED, REF_AVERAGING, REF_OPEN} reference_state_t;

    // Clock, stimulus and the device
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real  vin = 0.0;
    logic cal_start = 1'b0;
    logic use_model = 1'b1;
    logic forced_bit = 1'b0;
    logic cal_pin_open = 1'b0;
    logic chop = 1'b0;

    logic model_y;
    logic model_cal;
    logic bit_in;
    logic cal_short;
    logic signed [24:0] data;
    logic data_valid;
    logic cal_busy;
    logic cal_error;
    logic cal_aborted;
    logic offset_stale;

    // With cal_pin_open set, the model keeps sampling vin while cal_short is high,
    // so a small vin stands in for an offset of the modulator.
    assign model_cal = cal_short && !cal_pin_open;
    assign bit_in    = use_model ? model_y : forced_bit;

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    sdm_model model (
        .clk (clk),
        .vin (vin),
        .cal (model_cal),
        .y   (model_y)
    );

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

    // Reference state
    longint           weight [TAPS];
    bit               history [HISTORY_LENGTH];
    bit               chop_history [HISTORY_LENGTH];
    bit               checking = 1'b0;
    int               edge_count;
    bit               start_sampled;
    bit               chop_sampled;
    int               filter_base;
    int               held_words;
    bit               reference_chop;
    bit               offset_measured;
    bit               offset_chop;
    reference_state_t reference_state;
    int               reference_words;
    longint           reference_sum;
    longint           reference_offset;
    longint           candidate_offset;
    bit               expected_valid;
    bit               expected_short;
    bit               expected_busy;
    bit               expected_error;
    bit               expected_aborted;
    bit               expected_stale;
    longint           expected_data;
    longint           last_word;
    int               starts_on_word_edge = 0;

    string  case_name = "start";
    string  params_file;
    integer params_fd;
    int     failures = 0;
    int     checked_words = 0;
    int     cycles = 0;
    int     delivered_words = 0;

    // Sinc3 weights
    // The impulse response of three 256-tap boxcars in cascade, built by convolution.
    task automatic build_weights();
        longint stage [TAPS];
        longint next_stage [TAPS];
        longint total;

        for (int t = 0; t < TAPS; t++)
            stage[t] = t < DECIMATION ? 1 : 0;
        repeat (2) begin
            for (int t = 0; t < TAPS; t++) begin
                next_stage[t] = 0;
                for (int j = 0; j < DECIMATION && j <= t; j++)
                    next_stage[t] += stage[t - j];
            end
            for (int t = 0; t < TAPS; t++)
                stage[t] = next_stage[t];
        end

        total = 0;
        for (int t = 0; t < TAPS; t++) begin
            weight[t] = stage[t];
            total += stage[t];
        end
        if (total != 2 * MID_SCALE)
            $fatal(1, "decim_bench: sinc3 weights sum to %0d, not 2^24", total);
    endtask

    // The filter holds no bit from before its last reset or restart.
    function automatic longint reference_word(int newest);
        longint sum = 0;
        for (int t = 0; t < TAPS && newest - t >= filter_base; t++)
            sum += weight[t] * history[newest - t];
        return sum;
    endfunction

    function automatic longint floor_divide(longint value, longint divisor);
        longint quotient = value / divisor;
        if (value % divisor != 0 && value < 0)
            quotient -= 1;
        return quotient;
    endfunction

    function automatic longint clip(longint value);
        if (value > WORD_MAX)
            return WORD_MAX;
        if (value < WORD_MIN)
            return WORD_MIN;
        return value;
    endfunction

    task automatic reset_reference();
        edge_count       = 0;
        start_sampled    = 1'b0;
        chop_sampled     = 1'b0;
        filter_base      = 0;
        held_words       = 0;
        reference_chop   = 1'b0;
        offset_measured  = 1'b0;
        offset_chop      = 1'b0;
        reference_state  = REF_IDLE;
        reference_words  = 0;
        reference_sum    = 0;
        reference_offset = 0;
        expected_valid   = 1'b0;
        expected_short   = 1'b0;
        expected_busy    = 1'b0;
        expected_error   = 1'b0;
        expected_aborted = 1'b0;
        expected_stale   = 1'b1;
    endtask

    task automatic start_reference_calibration(int edge_index);
        if (edge_index - filter_base >= DECIMATION && (edge_index - filter_base) % DECIMATION == 0)
            starts_on_word_edge++;
        reference_state  = REF_SHORTED;
        reference_words  = 0;
        reference_sum    = 0;
        expected_short   = 1'b1;
        expected_busy    = 1'b1;
        expected_error   = 1'b0;
        expected_aborted = 1'b0;
    endtask

    // Reference of one rising edge
    task automatic reference_step(int edge_index);
        longint word;
        int     since;
        bit     restart;

        expected_valid = 1'b0;
        chop_history[edge_index] = chop_sampled;
        restart = edge_index >= RESTART_EDGES &&
                  chop_history[edge_index - RESTART_EDGES + 1] != chop_history[edge_index - RESTART_EDGES];
        since = edge_index - filter_base;

        if (restart) begin
            filter_base = edge_index + 1;
            held_words  = 0;
            if (reference_state != REF_IDLE) begin
                reference_state  = REF_IDLE;
                expected_short   = 1'b0;
                expected_busy    = 1'b0;
                expected_aborted = 1'b1;
            end else if (start_sampled) begin
                start_reference_calibration(edge_index);
            end
        end else if (reference_state == REF_IDLE && start_sampled) begin
            start_reference_calibration(edge_index);
        end else if (since >= DECIMATION && since % DECIMATION == 0) begin
            word = reference_word(edge_index - NEWEST_BIT_LAG) - MID_SCALE;
            case (reference_state)
                REF_IDLE:
                    if (since / DECIMATION > FILL_WORDS) begin
                        expected_valid = 1'b1;
                        expected_data  = clip(word - reference_offset);
                    end else begin
                        held_words++;
                    end

                REF_SHORTED: begin
                    reference_words++;
                    if (reference_words == SETTLE_WORDS) begin
                        reference_state = REF_AVERAGING;
                        reference_words = 0;
                    end
                end

                REF_AVERAGING: begin
                    reference_sum += word;
                    reference_words++;
                    if (reference_words == AVERAGE_WORDS) begin
                        candidate_offset = floor_divide(reference_sum, AVERAGE_WORDS);
                        if (candidate_offset <= OFFSET_LIMIT && candidate_offset >= -OFFSET_LIMIT) begin
                            reference_offset = candidate_offset;
                            offset_measured  = 1'b1;
                            offset_chop      = reference_chop;
                        end else begin
                            expected_error = 1'b1;
                        end
                        expected_short  = 1'b0;
                        reference_state = REF_OPEN;
                        reference_words = 0;
                    end
                end

                REF_OPEN: begin
                    reference_words++;
                    if (reference_words == SETTLE_WORDS) begin
                        reference_state = REF_IDLE;
                        expected_busy   = 1'b0;
                    end
                end
            endcase
        end

        // The mode in use is the one that the last restart saw, or the first
        // synchronised sample after reset.
        if (edge_index >= RESTART_EDGES - 1)
            reference_chop = chop_history[edge_index - RESTART_EDGES + 1];
        expected_stale = !offset_measured || offset_chop != reference_chop;
    endtask

    task automatic fail_bit(string signal, logic value, bit expected);
        failures++;
        $display("FAIL %s: %s is %b at falling edge %0d after reset, expected %b",
                 case_name, signal, value, edge_count, expected);
    endtask

    task automatic compare_outputs();
        if (expected_valid) begin
            checked_words++;
            last_word = expected_data;
            if (data_valid !== 1'b1) begin
                failures++;
                $display("FAIL %s: no data_valid at falling edge %0d after reset, expected word %0d",
                         case_name, edge_count, expected_data);
            end else if (data !== expected_data) begin
                failures++;
                $display("FAIL %s: word at falling edge %0d after reset is %0d, expected %0d",
                         case_name, edge_count, data, expected_data);
            end
        end else if (data_valid !== 1'b0) begin
            fail_bit("data_valid", data_valid, 1'b0);
        end

        if (cal_short !== expected_short)
            fail_bit("cal_short", cal_short, expected_short);
        if (cal_busy !== expected_busy)
            fail_bit("cal_busy", cal_busy, expected_busy);
        if (cal_error !== expected_error)
            fail_bit("cal_error", cal_error, expected_error);
        if (cal_aborted !== expected_aborted)
            fail_bit("cal_aborted", cal_aborted, expected_aborted);
        if (offset_stale !== expected_stale)
            fail_bit("offset_stale", offset_stale, expected_stale);
    endtask

    // Checker
    // The device registers bit_in on this edge, and cal_start and chop on the next rising one.
    always @(negedge clk)
        if (checking) begin
            if (edge_count >= HISTORY_LENGTH)
                $fatal(1, "decim_bench: bit history full after %0d cycles", edge_count);
            history[edge_count] = bit_in;
            if (edge_count > 0)
                reference_step(edge_count - 1);
            compare_outputs();
            start_sampled = cal_start;
            chop_sampled  = chop;
            edge_count++;
        end

    // Words that the device delivers, counted apart from the reference
    always @(negedge clk)
        if (checking && data_valid === 1'b1)
            delivered_words++;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "decim_bench: not finished after %0d clock cycles", CYCLE_LIMIT);
    end

    // Stimulus helpers
    // Every input moves just after clk rises, as Y does.
    task automatic next_cycle();
        @(posedge clk);
        #10;
    endtask

    task automatic apply_reset();
        next_cycle();
        checking = 1'b0;
        rst_n    = 1'b0;
        repeat (4)
            next_cycle();
        #90;
        rst_n = 1'b1;
        reset_reference();
        checking = 1'b1;
    endtask

    task automatic run_words(int count);
        int seen = 0;
        int waited = 0;

        while (seen < count) begin
            @(negedge clk);
            #1;
            if (expected_valid)
                seen++;
            waited++;
            if (waited > (count + 4) * DECIMATION)
                $fatal(1, "decim_bench: %s waited %0d cycles for %0d words", case_name, waited, count);
        end
        next_cycle();
    endtask

    task automatic pulse_cal_start();
        cal_start = 1'b1;
        next_cycle();
        cal_start = 1'b0;
    endtask

    task automatic finish_calibration();
        int waited = 0;

        do begin
            next_cycle();
            waited++;
            if (waited > 30 * DECIMATION)
                $fatal(1, "decim_bench: %s calibration not over after %0d cycles", case_name, waited);
        end while (reference_state != REF_IDLE);
    endtask

    task automatic calibrate();
        pulse_cal_start();
        finish_calibration();
    endtask

    // Clock cycles from now to the next word from the device, counting the edge that
    // delivers it; the checker has seen that word on return.
    task automatic cycles_to_word(output int count);
        count = 0;
        do begin
            @(posedge clk);
            #1;
            count++;
            if (count > (FILL_WORDS + 2) * DECIMATION + RESTART_EDGES)
                $fatal(1, "decim_bench: %s saw no word in %0d cycles", case_name, count);
        end while (data_valid !== 1'b1);
        next_cycle();
    endtask

    // Case checks on the reference
    // These hold the stimulus and the reference to known answers, so that a bench
    // fault cannot hide behind an exact match.
    task automatic expect_near(string what, longint value, longint target, longint tolerance);
        if (value > target + tolerance || value < target - tolerance) begin
            failures++;
            $display("FAIL %s: %s is %0d, expected %0d within %0d",
                     case_name, what, value, target, tolerance);
        end else begin
            $display("case %s: %s is %0d (expected %0d within %0d)",
                     case_name, what, value, target, tolerance);
        end
    endtask

    task automatic expect_equal(string what, longint value, longint target);
        if (value != target) begin
            failures++;
            $display("FAIL %s: %s is %0d, expected %0d", case_name, what, value, target);
        end else begin
            $display("case %s: %s is %0d as expected", case_name, what, value);
        end
    endtask

    function automatic longint volts_to_lsb(real volts);
        return longint'(volts / FULL_SCALE_V * real'(WORD_MAX));
    endfunction

    longint model_offset;
    longint kept_offset;
    int     cycles_waited;
    int     words_before;

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "decim_bench: +params=FILE is missing");
        params_fd = $fopen(params_file, "r");
        if (params_fd == 0)
            $fatal(1, "decim_bench: cannot read %s", params_file);
        $fclose(params_fd);
        build_weights();

        // First word after reset, once the filter holds a full impulse response
        case_name = "fill";
        vin = 0.3;
        apply_reset();
        cycles_to_word(cycles_waited);
        expect_equal("cycles from reset to the first word", cycles_waited,
                     (FILL_WORDS + 1) * DECIMATION + 1);
        expect_equal("words held back", held_words, FILL_WORDS);
        expect_near("first word", last_word, volts_to_lsb(0.3), volts_to_lsb(0.0045));

        // DC through the model
        case_name = "dc";
        run_words(16);
        expect_near("last word", last_word, volts_to_lsb(0.3), volts_to_lsb(0.0045));

        // Full-scale bitstreams
        case_name = "all_ones";
        use_model  = 1'b0;
        forced_bit = 1'b1;
        run_words(5);
        expect_equal("last word", last_word, WORD_MAX);

        case_name  = "all_zeros";
        forced_bit = 1'b0;
        run_words(5);
        expect_equal("last word", last_word, WORD_MIN);

        // Calibration on the model's own short
        case_name = "cal_short";
        use_model = 1'b1;
        vin = 0.25;
        calibrate();
        expect_equal("error flag", expected_error, 0);
        model_offset = reference_offset;
        run_words(6);
        expect_near("last word", last_word, volts_to_lsb(0.25), volts_to_lsb(0.0045));

        // Negative offset, then all ones must clip
        case_name    = "cal_negative";
        cal_pin_open = 1'b1;
        vin = -0.004;
        calibrate();
        cal_pin_open = 1'b0;
        expect_near("stored offset", reference_offset, model_offset + volts_to_lsb(-0.004), 3000);
        vin = -0.5;
        run_words(6);
        expect_near("last word", last_word, volts_to_lsb(-0.5) + model_offset - reference_offset,
                    volts_to_lsb(0.0045));

        case_name  = "clip_high";
        use_model  = 1'b0;
        forced_bit = 1'b1;
        run_words(5);
        expect_equal("last word", last_word, WORD_MAX);

        // Positive offset, then all zeros must clip
        case_name    = "cal_positive";
        use_model    = 1'b1;
        cal_pin_open = 1'b1;
        vin = 0.004;
        calibrate();
        cal_pin_open = 1'b0;
        expect_near("stored offset", reference_offset, model_offset + volts_to_lsb(0.004), 3000);

        case_name  = "clip_low";
        use_model  = 1'b0;
        forced_bit = 1'b0;
        run_words(5);
        expect_equal("last word", last_word, WORD_MIN);

        // Over-range through the model
        case_name = "over_range";
        use_model = 1'b1;
        vin = 1.0;
        run_words(8);
        expect_near("last word", last_word, clip(WORD_MAX - reference_offset), volts_to_lsb(0.009));
        vin = -1.0;
        run_words(8);
        expect_near("last word", last_word, clip(WORD_MIN - reference_offset), volts_to_lsb(0.009));

        // Bitstream stuck at 1 during calibration
        case_name   = "cal_stuck";
        kept_offset = reference_offset;
        vin = 0.1;
        use_model  = 1'b0;
        forced_bit = 1'b1;
        calibrate();
        use_model  = 1'b1;
        expect_equal("error flag", expected_error, 1);
        expect_equal("refused offset", candidate_offset, WORD_MAX);
        expect_equal("stored offset", reference_offset, kept_offset);
        run_words(6);

        // A start on the edge that completes a word, a second cal_start while busy,
        // and cal_error cleared
        case_name = "cal_repeat";
        repeat (DECIMATION - 2)
            next_cycle();
        pulse_cal_start();
        repeat (2 * DECIMATION)
            next_cycle();
        pulse_cal_start();
        finish_calibration();
        expect_equal("starts on a word edge", starts_on_word_edge, 1);
        expect_equal("error flag", expected_error, 0);
        expect_near("stored offset", reference_offset, model_offset, 3000);
        run_words(6);

        // CHOP raised after a calibration
        case_name   = "chop_raised";
        kept_offset = reference_offset;
        expect_equal("offset_stale before the change", expected_stale, 0);
        repeat (100)
            next_cycle();
        chop = 1'b1;
        cycles_to_word(cycles_waited);
        expect_equal("cycles from the change to the next word", cycles_waited,
                     RESTART_EDGES + (FILL_WORDS + 1) * DECIMATION + 1);
        expect_equal("words held back", held_words, FILL_WORDS);
        expect_equal("offset_stale", expected_stale, 1);
        expect_equal("cal_aborted", expected_aborted, 0);
        expect_equal("stored offset", reference_offset, kept_offset);
        expect_near("first word", last_word, volts_to_lsb(0.1), volts_to_lsb(0.0045));
        run_words(4);

        // CHOP lowered again, back in the mode of the stored offset
        case_name = "chop_lowered";
        repeat (30)
            next_cycle();
        chop = 1'b0;
        cycles_to_word(cycles_waited);
        expect_equal("cycles from the change to the next word", cycles_waited,
                     RESTART_EDGES + (FILL_WORDS + 1) * DECIMATION + 1);
        expect_equal("offset_stale", expected_stale, 0);
        run_words(2);

        // CHOP raised in the third settling word of a calibration
        case_name    = "chop_in_cal";
        kept_offset  = reference_offset;
        words_before = delivered_words;
        pulse_cal_start();
        while (!(reference_state == REF_SHORTED && reference_words == SETTLE_WORDS - 1))
            next_cycle();
        repeat (DECIMATION / 2)
            next_cycle();
        chop = 1'b1;
        cycles_to_word(cycles_waited);
        expect_equal("cycles from the change to the next word", cycles_waited,
                     RESTART_EDGES + (FILL_WORDS + 1) * DECIMATION + 1);
        expect_equal("words delivered since the start", delivered_words - words_before, 1);
        expect_equal("cal_aborted", expected_aborted, 1);
        expect_equal("cal_busy", expected_busy, 0);
        expect_equal("cal_short", expected_short, 0);
        expect_equal("offset_stale", expected_stale, 1);
        expect_equal("stored offset", reference_offset, kept_offset);
        expect_near("first word", last_word, volts_to_lsb(0.1), volts_to_lsb(0.0045));
        run_words(4);

        // A calibration in the new mode clears both flags
        case_name = "cal_chopped";
        calibrate();
        expect_equal("cal_aborted", expected_aborted, 0);
        expect_equal("offset_stale", expected_stale, 0);
        expect_near("stored offset", reference_offset, model_offset, 3000);
        run_words(6);

        // Reset in the middle of a calibration, with CHOP held high through it
        case_name = "cal_reset";
        pulse_cal_start();
        repeat (8 * DECIMATION)
            next_cycle();
        apply_reset();
        run_words(6);
        expect_near("last word", last_word, volts_to_lsb(0.1), volts_to_lsb(0.0045));

        checking = 1'b0;
        $display("failures = %0d", failures);
        $display("checked_words = %0d", checked_words);
        $finish;
    end

endmodule
