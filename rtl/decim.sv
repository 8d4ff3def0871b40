// Sinc3 decimator by 256 with zero-scale calibration for the mus2sdm bitstream.
// Three integrators run at the 256 kHz clock and three combs at 1 kHz, and each word has
// mid-scale and the stored offset removed and is clipped to +/-2^23 before data_valid pulses.
// The three words that fill the filter after reset or a change of CHOP are held back, as is
// every word of a calibration, which shorts the modulator input through cal_short and keeps
// the mean of 16 words as the offset unless it exceeds 1% of full scale (cal_error).
// A CHOP change aborts a running calibration (cal_aborted) and leaves the old offset, and
// offset_stale is high while that offset was not measured in the CHOP mode in use.

module decim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    input  logic               cal_start,
    input  logic               chop,
    output logic               cal_short,
    output logic signed [24:0] data,
    output logic               data_valid,
    output logic               cal_busy,
    output logic               cal_error,
    output logic               cal_aborted,
    output logic               offset_stale
);

    localparam int CIC_WIDTH     = 25;
    localparam int SETTLE_WORDS  = 3;
    localparam int AVERAGE_WORDS = 16;
    localparam int FILL_WORDS    = 3;

    localparam logic signed [25:0] MID_SCALE    = 26'sd8388608;
    localparam logic signed [25:0] WORD_MAX     = 26'sd8388608;
    localparam logic signed [25:0] WORD_MIN     = -26'sd8388608;

    // 1% of full scale, rounded down, so every accepted offset fits in 18 bits
    localparam logic signed [28:0] OFFSET_LIMIT = 29'sd83886;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE_SHORTED,
        ACCUMULATE,
        SETTLE_OPEN
    } cal_state_t;

    logic                        bit_sample;
    logic [1:0]                  chop_sync;
    logic [2:0]                  chop_known;
    logic                        chop_mode;
    logic                        restart;
    logic [1:0]                  fill_count;
    logic [7:0]                  phase;
    logic [CIC_WIDTH-1:0]        integrator1, integrator2, integrator3;
    logic [CIC_WIDTH-1:0]        comb_delay1, comb_delay2, comb_delay3;
    logic [CIC_WIDTH-1:0]        comb1, comb2, comb3;
    logic [CIC_WIDTH-1:0]        raw_word;
    logic                        word_ready;

    cal_state_t                  state;
    logic [3:0]                  word_count;
    logic signed [28:0]          offset_sum;
    logic signed [17:0]          offset;
    logic                        offset_measured;
    logic                        offset_chop;

    logic signed [25:0]          centered;
    logic signed [25:0]          corrected;
    logic signed [24:0]          clipped;
    logic signed [28:0]          offset_sum_next;
    logic signed [28:0]          offset_mean;
    logic                        offset_in_range;
    logic                        start;
    logic                        deliver;

    // Y moves just after clk rises, so it is registered on the falling edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            bit_sample <= 1'b0;
        else
            bit_sample <= bit_in;

    // CHOP synchroniser and restart
    // A restart clears the filter as a reset does, so that no word after it mixes the two
    // modes. chop_known holds it off until chop_mode has taken its first synchronised
    // sample, so that a pin tied high does not restart the filter just after reset.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            chop_sync  <= '0;
            chop_known <= '0;
            chop_mode  <= 1'b0;
        end else begin
            chop_sync  <= {chop_sync[0], chop};
            chop_known <= {chop_known[1:0], 1'b1};
            chop_mode  <= chop_sync[1];
        end

    assign restart = chop_known[2] && chop_sync[1] != chop_mode;

    // Integrators
    // They wrap modulo 2^25. The combs undo the wrap exactly because every word
    // lies between 0 and 2^24.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
        end else if (restart) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase       <= '0;
        end else begin
            integrator1 <= integrator1 + CIC_WIDTH'(bit_sample);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            phase       <= phase + 8'd1;
        end

    // Combs at the word rate
    assign comb1 = integrator3 - comb_delay1;
    assign comb2 = comb1 - comb_delay2;
    assign comb3 = comb2 - comb_delay3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            comb_delay1 <= '0;
            comb_delay2 <= '0;
            comb_delay3 <= '0;
            raw_word    <= '0;
            word_ready  <= 1'b0;
        end else if (restart) begin
            comb_delay1 <= '0;
            comb_delay2 <= '0;
            comb_delay3 <= '0;
            raw_word    <= '0;
            word_ready  <= 1'b0;
        end else begin
            word_ready <= phase == 8'hff;
            if (phase == 8'hff) begin
                comb_delay1 <= integrator3;
                comb_delay2 <= comb1;
                comb_delay3 <= comb2;
                raw_word    <= comb3;
            end
        end

    // Offset removal and clipping
    assign centered  = $signed({1'b0, raw_word}) - MID_SCALE;
    assign corrected = centered - 26'(offset);
    assign clipped   = corrected > WORD_MAX ? WORD_MAX[24:0] :
                       corrected < WORD_MIN ? WORD_MIN[24:0] : corrected[24:0];

    // Offset average
    assign offset_sum_next = offset_sum + 29'(centered);
    assign offset_mean     = offset_sum_next >>> 4;
    assign offset_in_range = offset_mean <= OFFSET_LIMIT && offset_mean >= -OFFSET_LIMIT;

    // Filter fill
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            fill_count <= '0;
        else if (restart)
            fill_count <= '0;
        else if (word_ready && fill_count != 2'(FILL_WORDS))
            fill_count <= fill_count + 2'd1;

    // A word that completes on the start edge is dropped and not counted.
    assign start   = state == IDLE && cal_start;
    assign deliver = word_ready && fill_count == 2'(FILL_WORDS) && state == IDLE
                     && !start && !restart;

    // Output words
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data       <= '0;
            data_valid <= 1'b0;
        end else begin
            data_valid <= deliver;
            if (deliver)
                data <= clipped;
        end

    // Calibration sequence
    // A restart aborts a calibration, because the words after it would mix the two
    // CHOP modes into the average. The offset in store stays as it was.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state           <= IDLE;
            word_count      <= '0;
            offset_sum      <= '0;
            offset          <= '0;
            offset_measured <= 1'b0;
            offset_chop     <= 1'b0;
            cal_short       <= 1'b0;
            cal_busy        <= 1'b0;
            cal_error       <= 1'b0;
            cal_aborted     <= 1'b0;
        end else if (restart && state != IDLE) begin
            state       <= IDLE;
            word_count  <= '0;
            cal_short   <= 1'b0;
            cal_busy    <= 1'b0;
            cal_aborted <= 1'b1;
        end else if (start) begin
            state       <= SETTLE_SHORTED;
            word_count  <= '0;
            offset_sum  <= '0;
            cal_short   <= 1'b1;
            cal_busy    <= 1'b1;
            cal_error   <= 1'b0;
            cal_aborted <= 1'b0;
        end else if (word_ready) begin
            case (state)
                SETTLE_SHORTED:
                    if (word_count == 4'(SETTLE_WORDS - 1)) begin
                        state      <= ACCUMULATE;
                        word_count <= '0;
                    end else begin
                        word_count <= word_count + 4'd1;
                    end

                ACCUMULATE: begin
                    offset_sum <= offset_sum_next;
                    if (word_count == 4'(AVERAGE_WORDS - 1)) begin
                        if (offset_in_range) begin
                            offset          <= offset_mean[17:0];
                            offset_measured <= 1'b1;
                            offset_chop     <= chop_mode;
                        end else begin
                            cal_error <= 1'b1;
                        end
                        cal_short  <= 1'b0;
                        state      <= SETTLE_OPEN;
                        word_count <= '0;
                    end else begin
                        word_count <= word_count + 4'd1;
                    end
                end

                SETTLE_OPEN:
                    if (word_count == 4'(SETTLE_WORDS - 1)) begin
                        state    <= IDLE;
                        cal_busy <= 1'b0;
                    end else begin
                        word_count <= word_count + 4'd1;
                    end

                default: ;
            endcase
        end

    // Mode of the stored offset
    assign offset_stale = !offset_measured || offset_chop != chop_mode;

endmodule
