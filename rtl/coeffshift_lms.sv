// ------------------------------------------------------------------------------
// coeffshift_lms.sv : log-log LMS of h1, levels and Vref
// ------------------------------------------------------------------------------

module coeffshift_lms (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               preset,
    input  logic [5:0]         h1_preset,
    input  logic [6:0]         level_preset,
    input  logic [7:0]         vref_preset,
    input  logic               restart,
    input  logic               enable,
    input  logic [2:0]         unit_shift,
    input  logic [7:0]         drop_words,
    input  logic [9:0]         block_words,

    input  logic               word_valid,
    input  logic [15:0]        data,
    input  logic [23:0]        errors,

    output logic [1:0]         case_index,
    output logic [1:0]         code_case,
    output logic [9:0]         word_in_block,
    output logic               previous_odd,
    output logic               apply,
    output logic               out_of_range,
    output logic [10:0]        h1,
    output logic signed [13:0] one,
    output logic signed [13:0] zero,
    output logic [12:0]        vref
);

    // The eight samples of a word update the accumulators in order, and the
    // Vref rebalance after each one makes the result depend on that order.
    // The word's effect is therefore computed in closed form over six
    // pipeline stages, and one short step a cycle applies it:
    //   h1    saturating sum, max(h1 + S, M) near 0 or min(h1 + S, top + M')
    //         near the top, S and M from the word's prefix sums
    //   D     one - zero, always -u, 0 or +u. After the word it is 0 when
    //         D/u plus the word's level steps is even, and otherwise u with
    //         the sign of the last kept step (D itself if none was kept).
    //         The count of rebalances R follows for each starting D.
    //   one, zero, Vref move by the word's level steps and by R.

    localparam int H1_TOP     = 2047;
    localparam int LEVEL_TOP  = 4095;
    localparam int VREF_TOP   = 8191;

    logic [2:0] shift;

    // ------------------------------------------------------------------------
    // Stage 1: level step of each kept sample, in u
    // ------------------------------------------------------------------------

    logic                     level_one, previous_wanted;

    // The word's steps count from DROP on. past_drop follows the block
    // counter a word ahead, so the comparison stays off the step path.
    logic                     past_drop;
    logic signed [2:0]        step [8];
    logic                     previous, positive, exponent;

    assign level_one       = !case_index[1];
    assign previous_wanted = !case_index[0];

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            previous = (i == 0) ? previous_odd : data[2 * i - 1];
            positive = errors[3 * i + 1];
            exponent = positive ? errors[3 * i + 2] : !errors[3 * i];
            step[i]  = '0;
            if (past_drop && data[2 * i] == level_one
                    && previous == previous_wanted)
                step[i] = positive ? (exponent ? 3'sd2 : 3'sd1) : (exponent ? -3'sd2 : -3'sd1);
        end
    end

    logic                     step_valid;
    logic                     step_level_one, step_previous_wanted;
    logic signed [2:0]        step_value [8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_valid           <= 1'b0;
            step_level_one       <= 1'b0;
            step_previous_wanted <= 1'b0;
            for (int i = 0; i < 8; i++) step_value[i] <= '0;
        end else begin
            step_valid <= enable && word_valid && !preset && !restart;
            if (enable && word_valid) begin
                step_level_one       <= level_one;
                step_previous_wanted <= previous_wanted;
                for (int i = 0; i < 8; i++) step_value[i] <= step[i];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: prefix sums of the steps, as a tree
    // ------------------------------------------------------------------------

    logic signed [5:0]        pair_sum [4];
    logic signed [5:0]        quad_sum [2];
    logic signed [5:0]        prefix [8];
    logic                     last_up, last_down;

    always_comb begin
        for (int k = 0; k < 4; k++)
            pair_sum[k] = 6'(step_value[2 * k]) + 6'(step_value[2 * k + 1]);
        for (int k = 0; k < 2; k++)
            quad_sum[k] = pair_sum[2 * k] + pair_sum[2 * k + 1];
        prefix[0] = 6'(step_value[0]);
        prefix[1] = pair_sum[0];
        prefix[2] = pair_sum[0] + 6'(step_value[2]);
        prefix[3] = quad_sum[0];
        prefix[4] = quad_sum[0] + 6'(step_value[4]);
        prefix[5] = quad_sum[0] + pair_sum[2];
        prefix[6] = quad_sum[0] + pair_sum[2] + 6'(step_value[6]);
        prefix[7] = quad_sum[0] + quad_sum[1];

        // Sign of the last kept sample's step
        last_up   = 1'b0;
        last_down = 1'b0;
        for (int i = 0; i < 8; i++) begin
            if (step_value[i] != 3'sd0) begin
                last_up   = !step_value[i][2];
                last_down = step_value[i][2];
            end
        end
    end

    logic                     first_valid;
    logic                     first_level_one, first_previous_wanted;
    logic                     first_last_up, first_last_down;
    logic signed [5:0]        first_prefix [8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_valid           <= 1'b0;
            first_level_one       <= 1'b0;
            first_previous_wanted <= 1'b0;
            first_last_up         <= 1'b0;
            first_last_down       <= 1'b0;
            for (int i = 0; i < 8; i++) first_prefix[i] <= '0;
        end else begin
            first_valid <= step_valid && !preset && !restart;
            if (step_valid) begin
                first_level_one       <= step_level_one;
                first_previous_wanted <= step_previous_wanted;
                first_last_up         <= last_up;
                first_last_down       <= last_down;
                for (int i = 0; i < 8; i++) first_prefix[i] <= prefix[i];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: h1 saturation points of each sample, extremes in pairs
    // ------------------------------------------------------------------------

    // h1 steps with s = +1 after a one and -1 after a zero. Sample j's margin
    // -s * prefix and its bound s * suffix differ by the word's h1 sum alone,
    // so one compare on the margins picks both, and no subtraction follows
    // the extremes.
    logic signed [5:0]        margin [8];
    logic signed [5:0]        bound [8];
    logic                     first_above [4];
    logic signed [5:0]        pair_margin_max [4];
    logic signed [5:0]        pair_margin_min [4];
    logic signed [5:0]        pair_bound_max [4];
    logic signed [5:0]        pair_bound_min [4];

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            margin[j] = first_previous_wanted ? -first_prefix[j] : first_prefix[j];
            bound[j]  = first_previous_wanted ? first_prefix[7] - first_prefix[j]
                                              : first_prefix[j] - first_prefix[7];
        end
        for (int k = 0; k < 4; k++) begin
            first_above[k] = first_previous_wanted ? first_prefix[2 * k] < first_prefix[2 * k + 1]
                                                   : first_prefix[2 * k] > first_prefix[2 * k + 1];
            pair_margin_max[k] = first_above[k] ? margin[2 * k] : margin[2 * k + 1];
            pair_margin_min[k] = first_above[k] ? margin[2 * k + 1] : margin[2 * k];
            pair_bound_max[k]  = first_above[k] ? bound[2 * k] : bound[2 * k + 1];
            pair_bound_min[k]  = first_above[k] ? bound[2 * k + 1] : bound[2 * k];
        end
    end

    logic                     middle_valid;
    logic                     middle_level_one, middle_previous_wanted;
    logic                     middle_last_up, middle_last_down;
    logic signed [5:0]        middle_total;
    logic signed [5:0]        middle_margin_max [4];
    logic signed [5:0]        middle_margin_min [4];
    logic signed [5:0]        middle_bound_max [4];
    logic signed [5:0]        middle_bound_min [4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            middle_valid           <= 1'b0;
            middle_level_one       <= 1'b0;
            middle_previous_wanted <= 1'b0;
            middle_last_up         <= 1'b0;
            middle_last_down       <= 1'b0;
            middle_total           <= '0;
            for (int k = 0; k < 4; k++) begin
                middle_margin_max[k] <= '0;
                middle_margin_min[k] <= '0;
                middle_bound_max[k]  <= '0;
                middle_bound_min[k]  <= '0;
            end
        end else begin
            middle_valid <= first_valid && !preset && !restart;
            if (first_valid) begin
                middle_level_one       <= first_level_one;
                middle_previous_wanted <= first_previous_wanted;
                middle_last_up         <= first_last_up;
                middle_last_down       <= first_last_down;
                middle_total           <= first_prefix[7];
                for (int k = 0; k < 4; k++) begin
                    middle_margin_max[k] <= pair_margin_max[k];
                    middle_margin_min[k] <= pair_margin_min[k];
                    middle_bound_max[k]  <= pair_bound_max[k];
                    middle_bound_min[k]  <= pair_bound_min[k];
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 4: h1 extremes of each half word
    // ------------------------------------------------------------------------

    logic                     upper [2];
    logic                     lower [2];
    logic signed [5:0]        half_margin_max [2];
    logic signed [5:0]        half_margin_min [2];
    logic signed [5:0]        half_bound_max [2];
    logic signed [5:0]        half_bound_min [2];

    always_comb begin
        for (int k = 0; k < 2; k++) begin
            upper[k] = middle_margin_max[2 * k] > middle_margin_max[2 * k + 1];
            lower[k] = middle_margin_min[2 * k] < middle_margin_min[2 * k + 1];
            half_margin_max[k] = upper[k] ? middle_margin_max[2 * k] : middle_margin_max[2 * k + 1];
            half_bound_max[k]  = upper[k] ? middle_bound_max[2 * k] : middle_bound_max[2 * k + 1];
            half_margin_min[k] = lower[k] ? middle_margin_min[2 * k] : middle_margin_min[2 * k + 1];
            half_bound_min[k]  = lower[k] ? middle_bound_min[2 * k] : middle_bound_min[2 * k + 1];
        end
    end

    logic                     extreme_valid;
    logic                     extreme_level_one, extreme_previous_wanted;
    logic                     extreme_last_up, extreme_last_down;
    logic signed [5:0]        extreme_total;
    logic signed [5:0]        extreme_margin_max [2];
    logic signed [5:0]        extreme_margin_min [2];
    logic signed [5:0]        extreme_bound_max [2];
    logic signed [5:0]        extreme_bound_min [2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            extreme_valid           <= 1'b0;
            extreme_level_one       <= 1'b0;
            extreme_previous_wanted <= 1'b0;
            extreme_last_up         <= 1'b0;
            extreme_last_down       <= 1'b0;
            extreme_total           <= '0;
            for (int k = 0; k < 2; k++) begin
                extreme_margin_max[k] <= '0;
                extreme_margin_min[k] <= '0;
                extreme_bound_max[k]  <= '0;
                extreme_bound_min[k]  <= '0;
            end
        end else begin
            extreme_valid <= middle_valid && !preset && !restart;
            if (middle_valid) begin
                extreme_level_one       <= middle_level_one;
                extreme_previous_wanted <= middle_previous_wanted;
                extreme_last_up         <= middle_last_up;
                extreme_last_down       <= middle_last_down;
                extreme_total           <= middle_total;
                for (int k = 0; k < 2; k++) begin
                    extreme_margin_max[k] <= half_margin_max[k];
                    extreme_margin_min[k] <= half_margin_min[k];
                    extreme_bound_max[k]  <= half_bound_max[k];
                    extreme_bound_min[k]  <= half_bound_min[k];
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 5: h1 bounds and rebalances for each starting D
    // ------------------------------------------------------------------------

    logic                     word_upper, word_lower;
    logic signed [5:0]        h1_sum, h1_low, h1_high;
    logic signed [6:0]        h1_low_margin, h1_high_margin;
    logic signed [4:0]        half;
    logic signed [4:0]        rebalances [3];

    always_comb begin
        word_upper = extreme_margin_max[0] > extreme_margin_max[1];
        word_lower = extreme_margin_min[0] < extreme_margin_min[1];

        // Saturation points less the move, for the compare on h1 alone
        h1_low_margin  = 7'(word_upper ? extreme_margin_max[0] : extreme_margin_max[1]);
        h1_high_margin = 7'(word_lower ? extreme_margin_min[0] : extreme_margin_min[1]);
        h1_low         = word_upper ? extreme_bound_max[0] : extreme_bound_max[1];
        h1_high        = word_lower ? extreme_bound_min[0] : extreme_bound_min[1];
        h1_sum         = extreme_previous_wanted ? extreme_total : -extreme_total;

        // R = (D/u + total - D after the word) / 2 for D/u = -1, 0, +1
        half = 5'(extreme_total >>> 1);
        if (!extreme_total[0]) begin
            rebalances[0] = extreme_last_up ? half - 5'sd1 : half;
            rebalances[1] = half;
            rebalances[2] = extreme_last_down ? half + 5'sd1 : half;
        end else begin
            rebalances[0] = half;
            rebalances[1] = extreme_last_down ? half + 5'sd1 : half;
            rebalances[2] = half + 5'sd1;
        end
    end

    logic                     second_valid;
    logic                     second_level_one;
    logic signed [5:0]        second_total, second_h1_sum, second_h1_low, second_h1_high;
    logic signed [6:0]        second_h1_low_margin, second_h1_high_margin;

    logic signed [4:0]        second_rebalances [3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second_valid     <= 1'b0;
            second_level_one <= 1'b0;
            second_total     <= '0;
            second_h1_sum    <= '0;
            second_h1_low    <= '0;
            second_h1_high   <= '0;
            second_h1_low_margin  <= '0;
            second_h1_high_margin <= '0;
            for (int q = 0; q < 3; q++) second_rebalances[q] <= '0;
        end else begin
            second_valid <= extreme_valid && !preset && !restart;
            if (extreme_valid) begin
                second_level_one <= extreme_level_one;
                second_total     <= extreme_total;
                second_h1_sum    <= h1_sum;
                second_h1_low    <= h1_low;
                second_h1_high   <= h1_high;
                second_h1_low_margin  <= h1_low_margin;
                second_h1_high_margin <= h1_high_margin;
                for (int q = 0; q < 3; q++) second_rebalances[q] <= rebalances[q];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 6: steps scaled by u, and the h1 saturation points
    // ------------------------------------------------------------------------

    // h1 + move saturates where h1 itself passes floor - move or ceiling -
    // move, so the last stage compares h1 alone, beside its adder.
    logic signed [12:0]       h1_move, h1_floor, h1_ceiling;
    logic signed [6:0]        one_units [3];
    logic signed [6:0]        zero_units [3];

    always_comb begin
        // Whole moves of the word in u for each starting D
        for (int q = 0; q < 3; q++) begin
            one_units[q]  = (second_level_one ? 7'(second_total) : 7'sd0)
                          - 7'(second_rebalances[q]);
            zero_units[q] = 7'(second_rebalances[q])
                          - (second_level_one ? 7'sd0 : 7'(second_total));
        end
        h1_move    = 13'(second_h1_sum) <<< shift;
        h1_floor   = 13'(second_h1_low) <<< shift;
        h1_ceiling = 13'(H1_TOP) + (13'(second_h1_high) <<< shift);
    end

    logic                     third_valid;
    logic                     third_level_one;
    logic signed [5:0]        third_total;
    logic signed [4:0]        third_rebalances [3];
    logic signed [14:0]       third_one_moves [3];
    logic signed [14:0]       third_zero_moves [3];
    logic signed [14:0]       third_vref_moves [3];
    logic signed [12:0]       third_h1_move, third_h1_floor, third_h1_ceiling;
    logic signed [12:0]       third_h1_low_limit, third_h1_high_limit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            third_valid         <= 1'b0;
            third_level_one     <= 1'b0;
            third_total         <= '0;
            third_h1_move       <= '0;
            third_h1_floor      <= '0;
            third_h1_ceiling    <= '0;
            third_h1_low_limit  <= '0;
            third_h1_high_limit <= '0;
            for (int q = 0; q < 3; q++) begin
                third_rebalances[q] <= '0;
                third_one_moves[q]  <= '0;
                third_zero_moves[q] <= '0;
                third_vref_moves[q] <= '0;
            end
        end else begin
            // A restart drops the five newest words, and the word here
            // still applies.
            third_valid <= second_valid && !preset;
            if (second_valid) begin
                third_level_one     <= second_level_one;
                third_total         <= second_total;
                third_h1_move       <= h1_move;
                third_h1_floor      <= h1_floor;
                third_h1_ceiling    <= h1_ceiling;
                third_h1_low_limit  <= 13'(second_h1_low_margin) <<< shift;
                third_h1_high_limit <= 13'(H1_TOP) + (13'(second_h1_high_margin) <<< shift);
                // Whole moves of the word for each starting D
                for (int q = 0; q < 3; q++) begin
                    third_rebalances[q] <= second_rebalances[q];
                    third_one_moves[q]  <= 15'(one_units[q]) <<< shift;
                    third_zero_moves[q] <= 15'(zero_units[q]) <<< shift;
                    third_vref_moves[q] <= 15'(-7'(second_rebalances[q])) <<< shift;
                end
            end
        end
    end

    assign apply = third_valid;

    // ------------------------------------------------------------------------
    // Stage 7: one step a word on the accumulators
    // ------------------------------------------------------------------------

    logic signed [1:0]        difference;
    logic signed [4:0]        rebalance;
    logic [1:0]               start;
    logic signed [13:0]       one_sums [3];
    logic signed [13:0]       zero_sums [3];
    logic [12:0]              vref_sums [3];
    logic signed [12:0]       h1_value, h1_next;
    logic                     below_low, above_high;
    logic signed [14:0]       active;
    logic                     in_range;

    always_comb begin
        start     = $unsigned(difference) + 2'd1;
        rebalance = third_rebalances[start];

        // All three outcomes are added at once, and D selects one after.
        for (int q = 0; q < 3; q++) begin
            one_sums[q]  = 14'(15'(one) + third_one_moves[q]);
            zero_sums[q] = 14'(15'(zero) + third_zero_moves[q]);
            vref_sums[q] = 13'($signed({2'b00, vref}) + third_vref_moves[q]);
        end

        // Each limit test is split at bit 6, so that it is two short
        // comparisons and a select rather than one 13-bit carry chain in the
        // loop from h1 back to h1.
        h1_value  = $signed({2'b00, h1});
        below_low = $signed(h1_value[12:6]) < $signed(third_h1_low_limit[12:6])
                 || (h1_value[12:6] == third_h1_low_limit[12:6]
                     && h1_value[5:0] < third_h1_low_limit[5:0]);
        above_high = $signed(h1_value[12:6]) > $signed(third_h1_high_limit[12:6])
                  || (h1_value[12:6] == third_h1_high_limit[12:6]
                      && h1_value[5:0] > third_h1_high_limit[5:0]);
        if (h1[10])
            h1_next = above_high ? third_h1_ceiling : h1_value + third_h1_move;
        else
            h1_next = below_low ? third_h1_floor : h1_value + third_h1_move;

        // No saturation of a level or of Vref can occur within the word.
        active   = third_level_one ? 15'(one) : 15'(zero);
        in_range = active >= (15'sd24 <<< shift)
                && active <= 15'(LEVEL_TOP) - (15'sd24 <<< shift)
                && $signed({2'b00, vref}) >= (15'sd8 <<< shift)
                && $signed({2'b00, vref}) <= 15'(VREF_TOP) - (15'sd8 <<< shift);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            h1           <= '0;
            one          <= '0;
            zero         <= '0;
            vref         <= '0;
            difference   <= '0;
            shift        <= '0;
            out_of_range <= 1'b0;
        end else if (preset) begin
            h1           <= {h1_preset, 5'd0};
            one          <= {2'd0, level_preset, 5'd0};
            zero         <= {2'd0, level_preset, 5'd0};
            vref         <= {vref_preset, 5'd0};
            difference   <= '0;
            shift        <= unit_shift;
            out_of_range <= 1'b0;
        end else if (third_valid) begin
            h1 <= h1_next[10:0];
            if (in_range) begin
                one        <= one_sums[start];
                zero       <= zero_sums[start];
                vref       <= vref_sums[start];
                difference <= 2'(7'(difference) + 7'(third_total) - 7'(2 * rebalance));
            end else begin
                // Adaptation stops rather than leave the equations of lms.py.
                out_of_range <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Case blocks
    // ------------------------------------------------------------------------

    // The codes take the next case after word BLOCK - 3 of a block. Two
    // register stages later they reach the slicers as the block's last word
    // is counted. Outside adaptation they hold the first case.
    logic [9:0] block_last, code_switch;

    assign block_last  = block_words - 10'd1;
    assign code_switch = block_words - 10'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            case_index    <= '0;
            code_case     <= '0;
            word_in_block <= '0;
            past_drop     <= 1'b0;
            previous_odd  <= 1'b0;
        end else if (restart || !enable) begin
            case_index    <= restart ? 2'd0 : case_index;
            code_case     <= '0;
            word_in_block <= restart ? 10'd0 : word_in_block;
            past_drop     <= restart ? drop_words == 8'd0 : past_drop;
            previous_odd  <= restart ? 1'b0 : previous_odd;
        end else if (word_valid) begin
            if (word_in_block == block_last) begin
                word_in_block <= '0;
                past_drop     <= drop_words == 8'd0;
                case_index    <= case_index + 1'b1;
            end else begin
                word_in_block <= word_in_block + 1'b1;
                past_drop     <= past_drop || word_in_block + 10'd1 == 10'(drop_words);
            end
            if (word_in_block == code_switch) code_case <= case_index + 1'b1;
            previous_odd <= data[15];
        end
    end

endmodule
