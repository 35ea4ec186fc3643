// ------------------------------------------------------------------------------
// coeffshift_train.sv : calibration, strobe scans and adaptation sequence
// ------------------------------------------------------------------------------

module coeffshift_train (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        word_valid,
    input  logic [15:0] data,
    input  logic [23:0] errors,
    input  logic        checked_valid,
    input  logic [4:0]  word_errors,

    input  logic        start,
    input  logic        clear_flags,
    input  logic [11:0] h1_presets,
    input  logic [5:0]  dly_preset,
    input  logic [15:0] first_words,
    input  logic [15:0] second_words,
    input  logic [7:0]  scan_words,
    input  logic [7:0]  settle_words,
    input  logic [9:0]  cal_settle_words,
    input  logic [15:0] timeout_cycles,
    input  logic        align_done,
    input  logic        align_failed,
    input  logic        tail_enable,
    input  logic [15:0] tail_words,
    input  logic [7:0]  tail_timeout,
    input  logic        search_done,

    output logic [3:0]  phase,
    output logic        calibrate,
    output logic [2:0]  cal_slicer,
    output logic [34:0] trims,
    output logic [6:0]  cal_failed,
    output logic [5:0]  dly_code,
    output logic        preset_index,
    output logic        lms_preset,
    output logic        lms_restart,
    output logic        lms_enable,
    output logic [1:0]  lms_tag,
    output logic        search_codes,
    output logic        align_start,
    output logic        align_search,
    output logic        prbs_count,
    output logic        train_done,
    output logic        scan_failed,
    output logic        align_flag,
    output logic        timed_out,
    output logic        search_timed_out,
    output logic [5:0]  window_start,
    output logic [6:0]  window_codes,
    output logic [5:0]  first_window_start,
    output logic [6:0]  first_window_codes,
    output logic [15:0] phase_words
);

    typedef enum logic [3:0] {
        IDLE          = 4'd0,
        CALIBRATE     = 4'd1,
        SCAN_PRESET   = 4'd2,
        ALIGN_SCANNED = 4'd3,
        ADAPT_FIRST   = 4'd4,
        SCAN_ADAPTED  = 4'd5,
        ADAPT_SECOND  = 4'd6,
        ALIGN_TRAINED = 4'd7,
        RUN           = 4'd8,
        FAILED        = 4'd9,
        SEARCH        = 4'd10,
        ADAPT_LAST    = 4'd11
    } phase_t;

    localparam int           CAL_WORDS = 4;
    localparam int           TRIM_LIMIT = 15;
    localparam logic [1:0]   DIRECTION_NONE = 2'd0, DIRECTION_UP = 2'd1, DIRECTION_DOWN = 2'd2;

    phase_t             state;
    logic               entering;
    logic               settling;
    logic [9:0]         count;
    logic [9:0]         settle_target;
    logic [5:0]         ones;
    logic [1:0]         direction;
    logic               confirming;
    logic               code_bad;
    logic [5:0]         run_start;
    logic [6:0]         run_codes;
    logic [15:0]        idle_cycles;
    logic signed [4:0]  trim [7];
    logic [3:0]         sample_ones;
    logic [7:0]         selected;
    logic               high;
    logic               active;
    logic [1:0]         way;
    logic               finished;
    logic               crossed;
    logic               bad;
    logic [5:0]         first;
    logic [6:0]         length;
    logic               finishing;
    logic               slicer_failing;
    logic [5:0]         centre;
    logic [5:0]         first_centre;
    logic               count_ends;
    logic               run_longer;
    logic [1:0]         chosen_words;

    assign phase = state;

    always_comb begin
        for (int i = 0; i < 7; i++) trims[5 * i +: 5] = trim[i];
    end

    // ------------------------------------------------------------------------
    // Decisions of the slicer under trim
    // ------------------------------------------------------------------------

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            case (cal_slicer)
                3'd0, 3'd1: selected[i] = data[2 * i];
                3'd2, 3'd3: selected[i] = data[2 * i + 1];
                3'd4:       selected[i] = errors[3 * i];
                3'd5:       selected[i] = errors[3 * i + 1];
                default:    selected[i] = errors[3 * i + 2];
            endcase
        end
        sample_ones = '0;
        for (int i = 0; i < 8; i++) sample_ones = sample_ones + 4'(selected[i]);
    end

    // The ones of a word are counted a cycle after it arrives.
    logic [3:0] word_ones;
    logic       ones_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_ones  <= '0;
            ones_valid <= 1'b0;
        end else begin
            ones_valid <= word_valid;
            if (word_valid) word_ones <= sample_ones;
        end
    end

    // Ones density of the last count, against one half
    assign high = (ones + word_ones) >= 6'(CAL_WORDS * 4);

    // A slicer's first count follows the step of its code from a parked
    // value (0 or 255) or from the codes before calibration, and waits out
    // the DAC's settling after that large step. The recount at the end of a
    // search waits as long, so that its threshold has settled.
    assign settle_target = (direction == DIRECTION_NONE || confirming) ? cal_settle_words
                                                                       : {2'd0, settle_words};

    // The trim under search and its limits, a cycle old. A trim and
    // cal_slicer change only at the end of a count, and the next count ends
    // at least one word later, so the copy is current wherever it is read.
    logic signed [4:0] current_trim;
    logic              at_top, at_bottom;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current_trim <= '0;
            at_top       <= 1'b0;
            at_bottom    <= 1'b0;
        end else begin
            current_trim <= trim[cal_slicer];
            at_top       <= trim[cal_slicer] == 5'(TRIM_LIMIT);
            at_bottom    <= trim[cal_slicer] == -5'sd15;
        end
    end

    // Step direction, fixed by the first density of each slicer
    always_comb begin
        way = (direction == DIRECTION_NONE) ? (high ? DIRECTION_DOWN : DIRECTION_UP) : direction;
        if (way == DIRECTION_UP)
            finished = high || at_top;
        else
            finished = !high || at_bottom;
        crossed = !confirming && direction != DIRECTION_NONE && (high == (way == DIRECTION_UP));
        if (way == DIRECTION_UP)
            slicer_failing = !confirming && !high && at_top;
        else
            slicer_failing = !confirming && high && at_bottom;
    end

    // Error-free run and the longest window so far, with the code being scanned
    always_comb begin
        bad        = code_bad || word_errors != 0;
        first      = (run_codes == 0) ? dly_code : run_start;
        length     = bad ? 7'd0 : run_codes + 1'b1;
        centre     = 6'((2 * 7'(window_start) + window_codes - 1) >> 1);
    end

    // Whether the run, one code longer, beats the window, a cycle old. Both
    // change only at the end of a scanned code, and the next code ends at
    // least two words later, so the copy is current wherever it is read.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) run_longer <= 1'b0;
        else        run_longer <= run_codes + 1'b1 > window_codes;
    end

    // ------------------------------------------------------------------------
    // Controls that follow the phase
    // ------------------------------------------------------------------------

    assign calibrate    = state == CALIBRATE;
    assign lms_enable   = (state == ADAPT_FIRST || state == ADAPT_SECOND || state == SEARCH
                           || state == ADAPT_LAST) && !entering;
    assign lms_tag      = (state == SEARCH) ? 2'd1 : (state == ADAPT_LAST) ? 2'd2 : 2'd0;
    assign align_search = (state == ALIGN_SCANNED || state == ALIGN_TRAINED) && !entering;
    assign prbs_count   = state == RUN;
    assign train_done   = state == RUN;
    assign active       = state != IDLE && state != FAILED;

    // The error slicers sit at the search offset on the words whose seventh
    // word before carries the search's tag, as training.py places them. The
    // register rises three words before the search. The search's end is not
    // known ahead, so the register falls once the search is done and SEARCH
    // keeps the tag on the next three words (chosen_words).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            search_codes <= 1'b0;
        else
            search_codes <= !start && ((state == SEARCH && !search_done)
                                       || (state == ADAPT_SECOND && !entering && tail_enable
                                           && 17'(phase_words) + 17'd3 >= 17'(second_words)));
    end

    always_comb begin
        lms_preset  = 1'b0;
        lms_restart = 1'b0;
        align_start = 1'b0;
        if (entering) begin
            lms_preset  = state == CALIBRATE || state == SCAN_PRESET;
            lms_restart = state == ADAPT_FIRST || state == ADAPT_SECOND;
            align_start = state == ALIGN_SCANNED || state == ALIGN_TRAINED;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= CALIBRATE;
            entering     <= 1'b1;
            settling     <= 1'b1;
            count        <= '0;
            ones         <= '0;
            direction    <= DIRECTION_NONE;
            confirming   <= 1'b0;
            code_bad     <= 1'b0;
            run_start    <= '0;
            run_codes    <= '0;
            cal_slicer   <= '0;
            cal_failed   <= '0;
            dly_code     <= '0;
            preset_index <= 1'b0;
            scan_failed  <= 1'b0;
            align_flag   <= 1'b0;
            timed_out    <= 1'b0;
            search_timed_out <= 1'b0;
            window_start <= '0;
            window_codes <= '0;
            phase_words  <= '0;
            idle_cycles  <= '0;
            finishing    <= 1'b0;
            count_ends   <= 1'b0;
            first_window_start <= '0;
            first_window_codes <= '0;
            first_centre       <= '0;
            chosen_words       <= '0;
            for (int i = 0; i < 7; i++) trim[i] <= '0;
        end else begin
            if (start) begin
                state        <= CALIBRATE;
                entering     <= 1'b1;
                dly_code     <= dly_preset;
                cal_failed   <= '0;
                preset_index <= 1'b0;
                scan_failed  <= 1'b0;
                align_flag   <= 1'b0;
                timed_out    <= 1'b0;
                search_timed_out <= 1'b0;
                idle_cycles  <= '0;
                first_window_start <= '0;
                first_window_codes <= '0;
            end else if (entering) begin
                // Every phase starts with a settle of settle_words words.
                entering    <= 1'b0;
                settling    <= 1'b1;
                finishing   <= 1'b0;
                count       <= '0;
                count_ends  <= settle_words <= 8'd1;
                ones        <= '0;
                code_bad    <= 1'b0;
                phase_words <= '0;
                case (state)
                    CALIBRATE: begin
                        dly_code   <= dly_preset;
                        cal_slicer <= '0;
                        direction  <= DIRECTION_NONE;
                        confirming <= 1'b0;
                        for (int i = 0; i < 7; i++) trim[i] <= '0;
                    end
                    SCAN_PRESET, SCAN_ADAPTED: begin
                        dly_code     <= '0;
                        run_start    <= '0;
                        run_codes    <= '0;
                        window_start <= '0;
                        window_codes <= '0;
                    end
                    default: ;
                endcase
            end else begin
                // Word time-out. Reads in run may pause, so run has none.
                if (word_valid || !active || state == RUN) begin
                    idle_cycles <= '0;
                end else if (idle_cycles >= timeout_cycles) begin
                    timed_out <= 1'b1;
                    state     <= FAILED;
                end else begin
                    idle_cycles <= idle_cycles + 1'b1;
                end

                if (word_valid && active) phase_words <= phase_words + 1'b1;

                case (state)
                    // Adaptation does not use the word boundary, so training goes
                    // on after a failed first alignment, but it ends in FAILED.
                    ALIGN_SCANNED: if (align_done) begin
                        if (align_failed) align_flag <= 1'b1;
                        state    <= ADAPT_FIRST;
                        entering <= 1'b1;
                    end

                    ALIGN_TRAINED: if (align_done) begin
                        if (align_failed) align_flag <= 1'b1;
                        if (align_failed || align_flag) begin
                            state <= FAILED;
                        end else begin
                            state    <= RUN;
                            entering <= 1'b1;
                        end
                    end

                    CALIBRATE: if (ones_valid) begin
                        if (settling) begin
                            count <= count + 1'b1;
                            if (count + 1'b1 >= settle_target) begin
                                settling <= 1'b0;
                                count    <= '0;
                                ones     <= '0;
                            end
                        end else if (count != 10'(CAL_WORDS - 1)) begin
                            count <= count + 1'b1;
                            ones  <= ones + 6'(word_ones);
                        end else begin
                            // One density measured: step, recount, stop or fail.
                            // A count after a short settle still sees the threshold
                            // short of its code, so the code before the crossing
                            // was found can read on the wrong side of it. The search
                            // steps back to it and counts it again after a long settle.
                            if (confirming) begin
                                if (!high) trim[cal_slicer] <= current_trim + 1'b1;
                            end else if (way == DIRECTION_UP) begin
                                if (high)
                                    trim[cal_slicer] <= current_trim - 1'b1;
                                else if (at_top)
                                    cal_failed[cal_slicer] <= 1'b1;
                                else
                                    trim[cal_slicer] <= current_trim + 1'b1;
                            end else begin
                                if (!high)
                                    trim[cal_slicer] <= current_trim + 1'b1;
                                else if (at_bottom)
                                    cal_failed[cal_slicer] <= 1'b1;
                                else
                                    trim[cal_slicer] <= current_trim - 1'b1;
                            end
                            confirming <= !confirming && crossed;
                            direction  <= (confirming || finished || crossed) ? DIRECTION_NONE : way;
                            settling   <= 1'b1;
                            count      <= '0;
                            if (confirming || (finished && !crossed)) begin
                                if (cal_slicer != 3'd6) begin
                                    cal_slicer <= cal_slicer + 1'b1;
                                end else if (cal_failed != 0 || slicer_failing) begin
                                    state <= FAILED;
                                end else begin
                                    state    <= SCAN_PRESET;
                                    entering <= 1'b1;
                                end
                            end
                        end
                    end

                    // Checker counts come one cycle after their word, and the
                    // window is judged a cycle after the last code.
                    SCAN_PRESET, SCAN_ADAPTED: if (finishing) begin
                        finishing <= 1'b0;
                        if (window_codes != 0) begin
                            dly_code <= centre;
                            state    <= phase_t'((state == SCAN_PRESET) ? ALIGN_SCANNED : ADAPT_SECOND);
                            entering <= 1'b1;
                            if (state == SCAN_PRESET) begin
                                first_window_start <= window_start;
                                first_window_codes <= window_codes;
                                first_centre       <= centre;
                            end
                        end else if (state == SCAN_PRESET && !preset_index) begin
                            preset_index <= 1'b1;
                            entering     <= 1'b1;
                        end else begin
                            // A failed second scan parks the strobe at the first centre.
                            if (state == SCAN_ADAPTED) dly_code <= first_centre;
                            scan_failed <= 1'b1;
                            state       <= FAILED;
                        end
                    end else if (checked_valid) begin
                        // count_ends holds count + 1 >= the settle or scan
                        // length, formed a word ahead so that the count's
                        // compare stays off the window registers.
                        if (settling) begin
                            count      <= count + 1'b1;
                            count_ends <= count + 10'd2 >= 10'(settle_words);
                            if (count_ends) begin
                                settling   <= 1'b0;
                                count      <= '0;
                                count_ends <= scan_words <= 8'd1;
                                code_bad   <= 1'b0;
                            end
                        end else if (!count_ends) begin
                            count      <= count + 1'b1;
                            count_ends <= count + 10'd2 >= 10'(scan_words);
                            code_bad   <= code_bad || word_errors != 0;
                        end else begin
                            // One code scanned: extend or end the error-free run
                            run_start <= first;
                            run_codes <= length;
                            if (!bad && run_longer) begin
                                window_start <= first;
                                window_codes <= length;
                            end
                            settling   <= 1'b1;
                            count      <= '0;
                            count_ends <= settle_words <= 8'd1;
                            if (dly_code != 6'd63) dly_code <= dly_code + 1'b1;
                            else                   finishing <= 1'b1;
                        end
                    end

                    ADAPT_FIRST: if (word_valid && phase_words + 1'b1 >= first_words) begin
                        state    <= SCAN_ADAPTED;
                        entering <= 1'b1;
                    end

                    // The search and the last adaptation follow the second
                    // adaptation with no restart and no entering cycle, so
                    // lms_enable stays high, no word in the LMS pipeline is
                    // dropped and the case blocks run on.
                    ADAPT_SECOND: if (word_valid && phase_words + 1'b1 >= second_words) begin
                        if (tail_enable) begin
                            state        <= SEARCH;
                            phase_words  <= '0;
                            chosen_words <= '0;
                        end else begin
                            state    <= ALIGN_TRAINED;
                            entering <= 1'b1;
                        end
                    end

                    SEARCH: if (search_done) begin
                        if (word_valid) chosen_words <= chosen_words + 1'b1;
                        if (word_valid && chosen_words == 2'd2) begin
                            state       <= ADAPT_LAST;
                            phase_words <= '0;
                        end
                    end else if (word_valid && phase_words + 1'b1 >= {tail_timeout, 8'd0}) begin
                        search_timed_out <= 1'b1;
                        state            <= FAILED;
                    end

                    ADAPT_LAST: if (word_valid && phase_words + 1'b1 >= tail_words) begin
                        state    <= ALIGN_TRAINED;
                        entering <= 1'b1;
                    end

                    default: ;
                endcase
            end

            // Flags cleared by register, over any flag raised in the same cycle
            if (clear_flags) begin
                cal_failed  <= '0;
                scan_failed <= 1'b0;
                align_flag  <= 1'b0;
                timed_out   <= 1'b0;
                search_timed_out <= 1'b0;
            end
        end
    end

endmodule
