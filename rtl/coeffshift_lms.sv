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
    input  logic [1:0]         tag,
    input  logic               hold,

    output logic [1:0]         case_index,
    output logic [1:0]         code_case,
    output logic [9:0]         word_in_block,
    output logic               previous_odd,
    output logic               apply,
    output logic               out_of_range,
    output logic [10:0]        h1,
    output logic signed [13:0] one,
    output logic signed [13:0] zero,
    output logic [12:0]        vref,

    output logic               s_valid,
    output logic               s_kept,
    output logic [2:0]         s_position,
    output logic               s_sign,
    output logic               s_exp,
    output logic [1:0]         s_tag,
    output logic [15:0]        s_data
);

    // A word updates the accumulators once, by the sum S of its kept
    // samples' steps in units u, rounded to a signed power of two Q(S).
    // Stage 1 sums the steps, stage 2 rounds the sum, scales Q(S) by u and
    // forms every move, and stage 3 adds the moves, so a word's update lands
    // three cycles after the word. one - zero is always -u, 0 or +u, so
    // stage 2 forms the level and Vref moves for all three starting values,
    // stage 3 adds all three and the difference register picks one sum. The
    // s_ outputs describe the word's last kept sample.

    localparam int H1_TOP     = 2047;
    localparam int LEVEL_TOP  = 4095;
    localparam int VREF_TOP   = 8191;

    logic [2:0] shift;

    // ------------------------------------------------------------------------
    // Stage 1: the word's kept samples
    // ------------------------------------------------------------------------

    logic                     level_one, previous_wanted;

    // The word's samples count from DROP on. past_drop follows the block
    // counter a word ahead, so the comparison stays off the sample path.
    logic                     past_drop;
    logic [7:0]               kept_at;
    logic                     kept;
    logic [2:0]               position;
    logic                     previous;
    logic signed [2:0]        steps [8];
    logic signed [3:0]        pair_sums [4];
    logic signed [4:0]        quad_sums [2];
    logic signed [5:0]        word_sum;

    assign level_one       = !case_index[1];
    assign previous_wanted = !case_index[0];

    always_comb begin
        kept     = 1'b0;
        position = '0;
        for (int i = 0; i < 8; i++) begin
            previous   = (i == 0) ? previous_odd : data[2 * i - 1];
            kept_at[i] = past_drop && data[2 * i] == level_one && previous == previous_wanted;
            if (kept_at[i]) begin
                kept     = 1'b1;
                position = 3'(i);
            end
        end

        // Each step is sign * 2^exp, from -2 to +2
        for (int i = 0; i < 8; i++) begin
            if (!kept_at[i])
                steps[i] = 3'sd0;
            else if (errors[3 * i + 1])
                steps[i] = errors[3 * i + 2] ? 3'sd2 : 3'sd1;
            else
                steps[i] = errors[3 * i] ? -3'sd1 : -3'sd2;
        end

        // Adder tree
        for (int i = 0; i < 4; i++) pair_sums[i] = 4'(steps[2 * i]) + 4'(steps[2 * i + 1]);
        for (int i = 0; i < 2; i++) quad_sums[i] = 5'(pair_sums[2 * i]) + 5'(pair_sums[2 * i + 1]);
        word_sum = 6'(quad_sums[0]) + 6'(quad_sums[1]);
    end

    logic                     s_level_one, s_previous_wanted;
    logic signed [5:0]        s_sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_valid           <= 1'b0;
            s_kept            <= 1'b0;
            s_position        <= '0;
            s_sign            <= 1'b0;
            s_exp             <= 1'b0;
            s_level_one       <= 1'b0;
            s_previous_wanted <= 1'b0;
            s_sum             <= '0;
            s_tag             <= '0;
            s_data            <= '0;
        end else begin
            s_valid <= enable && word_valid && !preset && !restart;
            if (enable && word_valid) begin
                s_kept            <= kept;
                s_position        <= position;
                s_sign            <= errors[3 * position + 1];
                s_exp             <= errors[3 * position + 1] ? errors[3 * position + 2]
                                                              : !errors[3 * position];
                s_level_one       <= level_one;
                s_previous_wanted <= previous_wanted;
                s_sum             <= word_sum;
                s_tag             <= tag;
                s_data            <= data;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: moves for each starting value of one - zero
    // ------------------------------------------------------------------------

    // one - zero moves by Q in both level cases. From a start D of -u, 0 or
    // +u it reaches D' = D + Q, and a rebalance R of D' / 2, truncated
    // toward zero, brings it back to -u, 0 or +u. Vref moves by -R, the
    // active level by Q - R (one) or R - Q (zero) and the other by -R or R,
    // so no move exceeds 9u.
    logic                     adapt;
    logic                     h1_up;
    logic [4:0]               sum_magnitude;
    logic [4:0]               magnitude;
    logic signed [5:0]        step;
    logic [10:0]              h1_step;
    logic signed [6:0]        reached;
    logic signed [4:0]        rebalance [3];
    logic signed [4:0]        one_units [3];
    logic signed [4:0]        zero_units [3];

    // A held word moves nothing but still applies and counts in its block.
    always_comb begin
        // Nearest power of two: the top set bit, one place up when the bit
        // below it is set too (3 gives 4, 5 gives 4, 6 gives 8)
        sum_magnitude = 5'(s_sum[5] ? -s_sum : s_sum);
        magnitude     = 5'(sum_magnitude[0]);
        for (int i = 1; i < 5; i++)
            if (sum_magnitude[i]) magnitude = sum_magnitude[i - 1] ? 5'(1 << (i + 1))
                                                                  : 5'(1 << i);
        step = s_sum[5] ? -6'(magnitude) : 6'(magnitude);

        adapt   = s_kept && !hold;
        h1_up   = !s_sum[5] == s_previous_wanted;
        h1_step = 11'(magnitude) << shift;
        for (int q = 0; q < 3; q++) begin
            reached       = 7'(q - 1) + 7'(step);
            rebalance[q]  = 5'((reached + (reached < 0 ? 7'sd1 : 7'sd0)) >>> 1);
            one_units[q]  = 5'((s_level_one ? 7'(step) : 7'sd0) - 7'(rebalance[q]));
            zero_units[q] = 5'(7'(rebalance[q]) - (s_level_one ? 7'sd0 : 7'(step)));
        end
    end

    logic                     m_valid, m_adapt, m_level_one, m_h1_up;
    logic [10:0]              m_h1_step, m_h1_limit;
    logic signed [13:0]       m_one_move [3];
    logic signed [13:0]       m_zero_move [3];
    logic signed [13:0]       m_vref_move [3];
    logic signed [1:0]        m_difference [3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_valid     <= 1'b0;
            m_adapt     <= 1'b0;
            m_level_one <= 1'b0;
            m_h1_up     <= 1'b0;
            m_h1_step   <= '0;
            m_h1_limit  <= '0;
            for (int q = 0; q < 3; q++) begin
                m_one_move[q]   <= '0;
                m_zero_move[q]  <= '0;
                m_vref_move[q]  <= '0;
                m_difference[q] <= '0;
            end
        end else begin
            // A restart drops the words of stages 1 and 2, and the word at
            // stage 3 still applies.
            m_valid <= s_valid && !preset && !restart;
            if (s_valid) begin
                m_adapt     <= adapt;
                m_level_one <= s_level_one;
                m_h1_up     <= h1_up;
                m_h1_step   <= h1_step;
                m_h1_limit  <= ~h1_step;
                for (int q = 0; q < 3; q++) begin
                    m_one_move[q]   <= 14'(one_units[q]) <<< shift;
                    m_zero_move[q]  <= 14'(zero_units[q]) <<< shift;
                    m_vref_move[q]  <= -(14'(rebalance[q]) <<< shift);
                    m_difference[q] <= 2'(7'(q - 1) + 7'(step) - 7'(2 * rebalance[q]));
                end
            end
        end
    end

    assign apply = m_valid;

    // ------------------------------------------------------------------------
    // Stage 3: one move on each accumulator
    // ------------------------------------------------------------------------

    logic signed [1:0]        difference;
    logic [1:0]               start;
    logic [10:0]              h1_sum, h1_faced;
    logic                     h1_beyond;
    logic signed [13:0]       one_sums [3];
    logic signed [13:0]       zero_sums [3];
    logic [12:0]              vref_sums [3];
    logic signed [14:0]       active;
    logic                     in_range;

    always_comb begin
        start = $unsigned(difference) + 2'd1;

        // h1 + step passes the top where h1 exceeds top - step, and h1 - step
        // passes 0 where top - h1 exceeds the same limit, so one compare on
        // h1 or its complement sits beside the adder.
        h1_sum    = m_h1_up ? h1 + m_h1_step : h1 - m_h1_step;
        h1_faced  = m_h1_up ? h1 : ~h1;
        h1_beyond = h1_faced > m_h1_limit;

        // Each start's sum is formed and the difference picks one after the
        // adders, so that the difference register does not sit in front of
        // them.
        for (int q = 0; q < 3; q++) begin
            one_sums[q]  = one + m_one_move[q];
            zero_sums[q] = zero + m_zero_move[q];
            vref_sums[q] = 13'($signed({2'b00, vref}) + 15'(m_vref_move[q]));
        end

        // A word moves a level by at most 9u and Vref by at most 8u, and the
        // other level sits within u of the active one, so no word can leave
        // these bounds.
        active   = m_level_one ? 15'(one) : 15'(zero);
        in_range = active >= (15'sd24 <<< shift)
                && active <= 15'(LEVEL_TOP) - (15'sd24 <<< shift)
                && $signed({2'b00, vref}) >= (15'sd9 <<< shift)
                && $signed({2'b00, vref}) <= 15'(VREF_TOP) - (15'sd9 <<< shift);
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
        end else if (m_valid) begin
            if (m_adapt) h1 <= h1_beyond ? {11{m_h1_up}} : h1_sum;
            if (!in_range) begin
                // Adaptation stops rather than leave the equations of lms.py.
                out_of_range <= 1'b1;
            end else if (m_adapt) begin
                one        <= one_sums[start];
                zero       <= zero_sums[start];
                vref       <= vref_sums[start];
                difference <= m_difference[start];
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
