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
    // The word's effect is therefore computed in closed form over five
    // pipeline stages, and one short step a cycle applies it:
    //   h1    saturating sum, max(h1 + S, M) near 0 or min(h1 + S, top + M')
    //         near the top, S and M from the word's prefix sums
    //   D     one - zero, always -u, 0 or +u, so the count of rebalances R is
    //         found for each of the three starting values in advance
    //   one, zero, Vref move by the word's level steps and by R.

    localparam int H1_TOP     = 2047;
    localparam int LEVEL_TOP  = 4095;
    localparam int VREF_TOP   = 8191;

    function automatic logic signed [4:0] clamp5(input logic signed [4:0] value,
                                                 input logic signed [4:0] low,
                                                 input logic signed [4:0] high);
        if (value < low)  return low;
        if (value > high) return high;
        return value;
    endfunction

    logic [2:0] shift;

    // ------------------------------------------------------------------------
    // Stage 1: level step of each kept sample, in u
    // ------------------------------------------------------------------------

    logic                     level_one, previous_wanted;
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
            if (word_in_block >= 10'(drop_words) && data[2 * i] == level_one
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
    end

    logic                     first_valid;
    logic                     first_level_one, first_previous_wanted;
    logic signed [5:0]        first_prefix [8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_valid           <= 1'b0;
            first_level_one       <= 1'b0;
            first_previous_wanted <= 1'b0;
            for (int i = 0; i < 8; i++) first_prefix[i] <= '0;
        end else begin
            first_valid <= step_valid && !preset && !restart;
            if (step_valid) begin
                first_level_one       <= step_level_one;
                first_previous_wanted <= step_previous_wanted;
                for (int i = 0; i < 8; i++) first_prefix[i] <= prefix[i];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: rebalance bounds after each sample, composed in pairs
    // ------------------------------------------------------------------------

    // Rebalances as a play operator: after sample k, R lies within floor and
    // ceil of (D/u + prefix) / 2 and moves as little as possible. Each sample
    // is a clamp, and clamps compose into a clamp, so a tree replaces the
    // chain: clamp(a, b) then clamp(c, d) is clamp(clamp(a, c, d), clamp(b, c, d)).
    logic signed [6:0]        target;
    logic signed [4:0]        step_low [3][8];
    logic signed [4:0]        step_high [3][8];
    logic signed [4:0]        pair_low [3][4];
    logic signed [4:0]        pair_high [3][4];
    logic signed [5:0]        suffix [8];
    logic signed [5:0]        pair_max [4];
    logic signed [5:0]        pair_min [4];

    always_comb begin
        for (int q = 0; q < 3; q++) begin
            for (int k = 0; k < 8; k++) begin
                target          = 7'(first_prefix[k]) + 7'(q - 1);
                step_low[q][k]  = 5'(target >>> 1);
                step_high[q][k] = 5'(target >>> 1) + 5'(target[0]);
            end
            for (int k = 0; k < 4; k++) begin
                pair_low[q][k]  = clamp5(step_low[q][2 * k], step_low[q][2 * k + 1],
                                         step_high[q][2 * k + 1]);
                pair_high[q][k] = clamp5(step_high[q][2 * k], step_low[q][2 * k + 1],
                                         step_high[q][2 * k + 1]);
            end
        end

        // Level steps after each sample, for the h1 bounds
        for (int j = 0; j < 8; j++) suffix[j] = first_prefix[7] - first_prefix[j];
        for (int k = 0; k < 4; k++) begin
            pair_max[k] = (suffix[2 * k] > suffix[2 * k + 1]) ? suffix[2 * k] : suffix[2 * k + 1];
            pair_min[k] = (suffix[2 * k] < suffix[2 * k + 1]) ? suffix[2 * k] : suffix[2 * k + 1];
        end
    end

    logic                     middle_valid;
    logic                     middle_level_one, middle_previous_wanted;
    logic signed [5:0]        middle_total;
    logic signed [4:0]        middle_low [3][4];
    logic signed [4:0]        middle_high [3][4];
    logic signed [5:0]        middle_max [4];
    logic signed [5:0]        middle_min [4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            middle_valid           <= 1'b0;
            middle_level_one       <= 1'b0;
            middle_previous_wanted <= 1'b0;
            middle_total           <= '0;
            for (int k = 0; k < 4; k++) begin
                middle_max[k] <= '0;
                middle_min[k] <= '0;
                for (int q = 0; q < 3; q++) begin
                    middle_low[q][k]  <= '0;
                    middle_high[q][k] <= '0;
                end
            end
        end else begin
            middle_valid <= first_valid && !preset && !restart;
            if (first_valid) begin
                middle_level_one       <= first_level_one;
                middle_previous_wanted <= first_previous_wanted;
                middle_total           <= first_prefix[7];
                for (int k = 0; k < 4; k++) begin
                    middle_max[k] <= pair_max[k];
                    middle_min[k] <= pair_min[k];
                    for (int q = 0; q < 3; q++) begin
                        middle_low[q][k]  <= pair_low[q][k];
                        middle_high[q][k] <= pair_high[q][k];
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 4: h1 bounds and rebalances for each starting D
    // ------------------------------------------------------------------------

    logic signed [4:0]        quad_low [3][2];
    logic signed [4:0]        quad_high [3][2];
    logic signed [4:0]        word_low, word_high;
    logic signed [4:0]        rebalances [3];
    logic signed [5:0]        quad_max [2];
    logic signed [5:0]        quad_min [2];
    logic signed [5:0]        suffix_max, suffix_min;
    logic signed [5:0]        h1_sum, h1_low, h1_high;
    logic signed [6:0]        h1_low_margin, h1_high_margin;

    always_comb begin
        for (int q = 0; q < 3; q++) begin
            for (int k = 0; k < 2; k++) begin
                quad_low[q][k]  = clamp5(middle_low[q][2 * k], middle_low[q][2 * k + 1],
                                         middle_high[q][2 * k + 1]);
                quad_high[q][k] = clamp5(middle_high[q][2 * k], middle_low[q][2 * k + 1],
                                         middle_high[q][2 * k + 1]);
            end
            word_low      = clamp5(quad_low[q][0], quad_low[q][1], quad_high[q][1]);
            word_high     = clamp5(quad_high[q][0], quad_low[q][1], quad_high[q][1]);
            rebalances[q] = clamp5(5'sd0, word_low, word_high);
        end

        for (int k = 0; k < 2; k++) begin
            quad_max[k] = (middle_max[2 * k] > middle_max[2 * k + 1]) ? middle_max[2 * k]
                                                                      : middle_max[2 * k + 1];
            quad_min[k] = (middle_min[2 * k] < middle_min[2 * k + 1]) ? middle_min[2 * k]
                                                                      : middle_min[2 * k + 1];
        end
        suffix_max = (quad_max[0] > quad_max[1]) ? quad_max[0] : quad_max[1];
        suffix_min = (quad_min[0] < quad_min[1]) ? quad_min[0] : quad_min[1];

        // h1 steps with s = +1 after a one and -1 after a zero
        h1_sum  = middle_previous_wanted ? middle_total : -middle_total;
        h1_low  = middle_previous_wanted ? suffix_max : -suffix_min;
        h1_high = middle_previous_wanted ? suffix_min : -suffix_max;

        // Saturation points less the move, for the compare on h1 alone
        h1_low_margin  = 7'(h1_low) - 7'(h1_sum);
        h1_high_margin = 7'(h1_high) - 7'(h1_sum);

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
            second_valid <= middle_valid && !preset && !restart;
            if (middle_valid) begin
                second_level_one <= middle_level_one;
                second_total     <= middle_total;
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
    // Stage 5: steps scaled by u, and the h1 saturation points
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
            third_valid <= second_valid && !preset && !restart;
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
    // Stage 6: one step a word on the accumulators
    // ------------------------------------------------------------------------

    logic signed [1:0]        difference;
    logic signed [4:0]        rebalance;
    logic [1:0]               start;
    logic signed [13:0]       one_sums [3];
    logic signed [13:0]       zero_sums [3];
    logic [12:0]              vref_sums [3];
    logic signed [12:0]       h1_value, h1_next;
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

        h1_value = $signed({2'b00, h1});
        if (h1[10])
            h1_next = (h1_value > third_h1_high_limit) ? third_h1_ceiling
                                                       : h1_value + third_h1_move;
        else
            h1_next = (h1_value < third_h1_low_limit) ? third_h1_floor
                                                      : h1_value + third_h1_move;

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
            previous_odd  <= 1'b0;
        end else if (restart || !enable) begin
            case_index    <= restart ? 2'd0 : case_index;
            code_case     <= '0;
            word_in_block <= restart ? 10'd0 : word_in_block;
            previous_odd  <= restart ? 1'b0 : previous_odd;
        end else if (word_valid) begin
            if (word_in_block == block_last) begin
                word_in_block <= '0;
                case_index    <= case_index + 1'b1;
            end else begin
                word_in_block <= word_in_block + 1'b1;
            end
            if (word_in_block == code_switch) code_case <= case_index + 1'b1;
            previous_odd <= data[15];
        end
    end

endmodule
