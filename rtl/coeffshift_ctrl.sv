// ------------------------------------------------------------------------------
// coeffshift_ctrl.sv : receiver controller top level
// ------------------------------------------------------------------------------

module coeffshift_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        rx_clk,
    input  logic [7:0]  rx_data,
    input  logic [11:0] rx_err,

    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic [7:0]  thr_code_ep,
    output logic [7:0]  thr_code_en,
    output logic [7:0]  thr_code_op,
    output logic [7:0]  thr_code_on,
    output logic [7:0]  thr_code_el,
    output logic [7:0]  thr_code_ec,
    output logic [7:0]  thr_code_eh,
    output logic [7:0]  vcal_code,
    output logic        cal_en,
    output logic [5:0]  dly_code,
    output logic [6:0]  tail_code,
    output logic [2:0]  pole_code,

    output logic [15:0] word,
    output logic        word_valid,
    output logic        train_done,
    output logic        cal_fail,
    output logic [4:0]  train_fail,
    output logic [15:0] prbs_errors,

    output logic [15:0] pattern,
    output logic        pattern_valid
);

    logic        rst_clk_n, rst_rx_n;

    logic [15:0] packed_data;
    logic [23:0] packed_errors;
    logic        packed_valid;
    logic        overflow, overflow_synced;

    logic [15:0] data;
    logic [23:0] errors;
    logic        valid;

    logic        start, clear_errors, clear_flags, clear_overflow, slip_write;
    logic [2:0]  unit_shift;
    logic [7:0]  error_offset, vref_preset, scan_words, settle_words;
    logic [11:0] h1_presets;
    logic [6:0]  level_preset;
    logic [5:0]  dly_preset;
    logic [15:0] align_pattern, first_words, second_words, timeout_cycles, align_timeout;
    logic [7:0]  drop_words;
    logic [9:0]  block_words, cal_settle_words;
    logic [6:0]  tail_preset;
    logic [1:0]  tail_step;
    logic [4:0]  tail_search_offset;
    logic        tail_enable;
    logic [7:0]  tail_adapt, tail_count, tail_timeout;
    logic [15:0] tail_words;

    logic [3:0]  phase;
    logic        calibrate, calibrate_code;
    logic [2:0]  cal_slicer;
    logic [34:0] trims;
    logic [6:0]  cal_failed;
    logic        preset_index, lms_preset, lms_restart, lms_enable;
    logic        align_start, align_search, prbs_count;
    logic        scan_failed, align_flag, timed_out, search_timed_out;
    logic [1:0]  lms_tag;
    logic        search_codes;
    logic [7:0]  code_offset;
    logic [5:0]  window_start, first_window_start;
    logic [6:0]  window_codes, first_window_codes;
    logic [15:0] phase_words;

    logic [3:0]  slip;
    logic        align_locked, align_failed, align_done;
    logic        checked_valid;
    logic [4:0]  word_errors;
    logic        prbs_locked, prbs_saturated;

    logic        seed_write, pattern_enable;
    logic [6:0]  seed_load;
    logic [15:0] generated;

    logic [1:0]         case_index, code_case;
    logic [9:0]         word_in_block;
    logic               previous_odd;
    logic [10:0]        h1;
    logic signed [13:0] one, zero;
    logic [12:0]        vref;
    logic               out_of_range;

    logic               s_valid, s_kept, s_sign, s_exp;
    logic [2:0]         s_position;
    logic [1:0]         s_tag;
    logic [15:0]        s_data;
    logic               hold, search_done, tail_active, tail_failed;
    logic [2:0]         pole;
    logic [15:0]        amp;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    coeffshift_reset_sync clk_reset (.clk(clk),    .rst_n(rst_n), .rst_sync_n(rst_clk_n));
    coeffshift_reset_sync rx_reset  (.clk(rx_clk), .rst_n(rst_n), .rst_sync_n(rst_rx_n));

    // ------------------------------------------------------------------------
    // rx_clk domain and crossing
    // ------------------------------------------------------------------------

    coeffshift_packer packer (
        .rx_clk(rx_clk), .rst_n(rst_rx_n), .rx_data(rx_data), .rx_err(rx_err),
        .data(packed_data), .errors(packed_errors), .valid(packed_valid)
    );

    coeffshift_fifo #(.WIDTH(40), .DEPTH_LOG2(3)) fifo (
        .write_clk(rx_clk), .write_rst_n(rst_rx_n), .write_en(packed_valid),
        .write_data({packed_errors, packed_data}), .overflow(overflow),
        .read_clk(clk), .read_rst_n(rst_clk_n), .overflow_clear(clear_overflow),
        .read_data({errors, data}), .read_valid(valid)
    );

    coeffshift_sync overflow_sync (
        .clk(clk), .rst_n(rst_clk_n), .in(overflow), .out(overflow_synced)
    );

    // ------------------------------------------------------------------------
    // Words, checker and sequence
    // ------------------------------------------------------------------------

    coeffshift_align word_align (
        .clk(clk), .rst_n(rst_clk_n), .word_valid(valid), .data(data),
        .start(align_start), .search(align_search), .pattern(align_pattern),
        .settle_words(settle_words), .timeout_words(align_timeout),
        .slip_write(slip_write), .slip_value(reg_wdata[3:0]),
        .word(word), .word_out_valid(word_valid), .slip(slip),
        .locked(align_locked), .failed(align_failed), .done(align_done)
    );

    coeffshift_prbs prbs (
        .clk(clk), .rst_n(rst_clk_n), .word_valid(valid), .data(data),
        .count_enable(prbs_count), .clear(clear_errors || start),
        .checked_valid(checked_valid), .word_errors(word_errors), .locked(prbs_locked),
        .total(prbs_errors), .saturated(prbs_saturated)
    );

    coeffshift_train train (
        .clk(clk), .rst_n(rst_clk_n), .word_valid(valid), .data(data), .errors(errors),
        .checked_valid(checked_valid), .word_errors(word_errors), .start(start),
        .clear_flags(clear_flags),
        .h1_presets(h1_presets),
        .dly_preset(dly_preset), .first_words(first_words), .second_words(second_words),
        .scan_words(scan_words), .settle_words(settle_words),
        .cal_settle_words(cal_settle_words), .timeout_cycles(timeout_cycles),
        .align_done(align_done), .align_failed(align_failed),
        .tail_enable(tail_enable), .tail_words(tail_words), .tail_timeout(tail_timeout),
        .search_done(search_done),
        .phase(phase), .calibrate(calibrate), .cal_slicer(cal_slicer), .trims(trims),
        .cal_failed(cal_failed), .dly_code(dly_code), .preset_index(preset_index),
        .lms_preset(lms_preset), .lms_restart(lms_restart), .lms_enable(lms_enable),
        .lms_tag(lms_tag), .search_codes(search_codes), .align_start(align_start), .align_search(align_search), .prbs_count(prbs_count),
        .train_done(train_done), .scan_failed(scan_failed), .align_flag(align_flag),
        .timed_out(timed_out), .search_timed_out(search_timed_out), .window_start(window_start), .window_codes(window_codes),
        .first_window_start(first_window_start), .first_window_codes(first_window_codes),
        .phase_words(phase_words)
    );

    // ------------------------------------------------------------------------
    // Adaptation and codes
    // ------------------------------------------------------------------------

    coeffshift_lms lms (
        .clk(clk), .rst_n(rst_clk_n), .preset(lms_preset),
        .h1_preset(preset_index ? h1_presets[11:6] : h1_presets[5:0]),
        .level_preset(level_preset), .vref_preset(vref_preset), .restart(lms_restart),
        .enable(lms_enable), .unit_shift(unit_shift), .drop_words(drop_words),
        .block_words(block_words), .word_valid(valid), .data(data),
        .errors(errors), .tag(lms_tag), .hold(hold), .case_index(case_index),
        .code_case(code_case), .word_in_block(word_in_block),
        .previous_odd(previous_odd), .apply(), .out_of_range(out_of_range),
        .h1(h1), .one(one), .zero(zero), .vref(vref),
        .s_valid(s_valid), .s_kept(s_kept), .s_position(s_position), .s_sign(s_sign),
        .s_exp(s_exp), .s_tag(s_tag), .s_data(s_data)
    );

    coeffshift_tail tail (
        .clk(clk), .rst_n(rst_clk_n), .start(start), .drop(lms_preset || lms_restart),
        .preset(tail_preset), .step(tail_step), .adapt_units(tail_adapt),
        .count_units(tail_count), .timed_out(search_timed_out), .s_valid(s_valid),
        .s_kept(s_kept), .s_position(s_position), .s_sign(s_sign), .s_exp(s_exp),
        .s_tag(s_tag), .s_data(s_data), .hold(hold), .done(search_done),
        .active(tail_active), .failed(tail_failed), .applied(), .pole(pole), .amp(amp)
    );

    // Error slicers at L -+ SEARCH_OFFSET through the pole search
    assign code_offset = search_codes ? 8'(tail_search_offset) : error_offset;

    coeffshift_codes codes (
        .clk(clk), .rst_n(rst_clk_n), .calibrate(calibrate_code), .cal_slicer(cal_slicer),
        .trims(trims), .vref(vref[12:5]), .h1(h1[10:5]), .one(one[13:5]), .zero(zero[13:5]),
        .case_index(code_case), .offset(code_offset),
        .code_ep(thr_code_ep), .code_en(thr_code_en), .code_op(thr_code_op),
        .code_on(thr_code_on), .code_el(thr_code_el), .code_ec(thr_code_ec),
        .code_eh(thr_code_eh), .code_vcal(vcal_code)
    );

    // The codes follow the phase a cycle late, and cal_en moves with them.
    // The tail code is 0 whenever cal_en is high, so that calibration never
    // trims the tail into the offsets, and after a search that timed out.
    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            calibrate_code <= 1'b0;
            cal_en         <= 1'b0;
            tail_code      <= '0;
            pole_code      <= '0;
        end else begin
            calibrate_code <= calibrate;
            cal_en         <= calibrate_code;
            tail_code      <= (tail_active && !tail_failed && !calibrate_code) ? amp[15:9] : 7'd0;
            pole_code      <= pole;
        end
    end

    assign cal_fail   = |cal_failed;
    assign train_fail = {search_timed_out, timed_out, cal_fail, scan_failed, align_flag};

    // ------------------------------------------------------------------------
    // PRBS7 generator for a write path or a loop-back
    // ------------------------------------------------------------------------

    coeffshift_prbs_gen generator (
        .clk(clk), .rst_n(rst_clk_n), .load(seed_write),
        .load_bits({seed_load[0], seed_load[1], seed_load[2], seed_load[3], seed_load[4],
                    seed_load[5], seed_load[6]}),
        .advance(pattern_enable), .next_word(generated)
    );

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            pattern       <= '0;
            pattern_valid <= 1'b0;
        end else begin
            pattern_valid <= pattern_enable;
            if (pattern_enable) pattern <= generated;
        end
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    coeffshift_regs regs (
        .clk(clk), .rst_n(rst_clk_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .start(start), .clear_errors(clear_errors),
        .clear_flags(clear_flags), .clear_overflow(clear_overflow),
        .unit_shift(unit_shift), .error_offset(error_offset), .h1_presets(h1_presets),
        .vref_preset(vref_preset), .level_preset(level_preset), .dly_preset(dly_preset),
        .slip_write(slip_write), .align_pattern(align_pattern), .first_words(first_words),
        .second_words(second_words), .scan_words(scan_words), .settle_words(settle_words),
        .timeout_cycles(timeout_cycles), .align_timeout(align_timeout),
        .drop_words(drop_words), .block_words(block_words),
        .cal_settle_words(cal_settle_words), .tail_preset(tail_preset),
        .tail_step(tail_step), .tail_search_offset(tail_search_offset),
        .tail_enable(tail_enable), .tail_adapt(tail_adapt),
        .tail_count(tail_count), .tail_words(tail_words), .tail_timeout(tail_timeout),
        .seed_write(seed_write), .seed_load(seed_load),
        .pattern_enable(pattern_enable),
        .status({search_timed_out, prbs_locked, prbs_saturated, out_of_range, overflow_synced, preset_index, align_locked, timed_out, align_flag,
                 scan_failed, cal_fail, train_done, phase}),
        .slip(slip), .trims(trims), .cal_failed(cal_failed),
        .codes({vcal_code, thr_code_eh, thr_code_ec, thr_code_el, thr_code_on, thr_code_op,
                thr_code_en, thr_code_ep}),
        .dly_code(dly_code), .h1(h1), .one(one), .zero(zero), .vref(vref),
        .window_start(window_start), .window_codes(window_codes),
        .first_window_start(first_window_start), .first_window_codes(first_window_codes),
        .phase_words(phase_words),
        .prbs_errors(prbs_errors), .tail_code(amp[15:9]), .pole(pole)
    );

endmodule
