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
    // Stage 1 sums the rising and the falling steps, stage 2 rounds their
    // difference, stage 3 scales Q(S) by u and forms every move, and stage 4
    // adds the moves, so a word's update lands four cycles after the word.
    // one - zero is always -u, 0 or +u, so stage 3 forms the level and Vref
    // moves for all three starting values, stage 4 adds all three and the
    // difference register picks one sum. The s_ outputs describe the word's
    // last kept sample.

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
    logic [1:0]               rises [8];
    logic [1:0]               falls [8];
    logic [2:0]               rise_pairs [4];
    logic [2:0]               fall_pairs [4];
    logic [3:0]               rise_quads [2];
    logic [3:0]               fall_quads [2];
    logic [4:0]               word_rise, word_fall;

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

        // Each step is sign * 2^exp, from -2 to +2. The rising and falling
        // steps are summed apart, in unsigned trees, and stage 2 takes the
        // difference.
        for (int i = 0; i < 8; i++) begin
            rises[i] = (kept_at[i] && errors[3 * i + 1]) ? (errors[3 * i + 2] ? 2'd2 : 2'd1) : 2'd0;
            falls[i] = (kept_at[i] && !errors[3 * i + 1]) ? (errors[3 * i] ? 2'd1 : 2'd2) : 2'd0;
        end
        for (int i = 0; i < 4; i++) begin
            rise_pairs[i] = 3'(rises[2 * i]) + 3'(rises[2 * i + 1]);
            fall_pairs[i] = 3'(falls[2 * i]) + 3'(falls[2 * i + 1]);
        end
        for (int i = 0; i < 2; i++) begin
            rise_quads[i] = 4'(rise_pairs[2 * i]) + 4'(rise_pairs[2 * i + 1]);
            fall_quads[i] = 4'(fall_pairs[2 * i]) + 4'(fall_pairs[2 * i + 1]);
        end
        word_rise = 5'(rise_quads[0]) + 5'(rise_quads[1]);
        word_fall = 5'(fall_quads[0]) + 5'(fall_quads[1]);
    end

    logic                     s_level_one, s_previous_wanted;
    logic [4:0]               s_rise, s_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s_valid           <= 1'b0;
            s_kept            <= 1'b0;
            s_position        <= '0;
            s_sign            <= 1'b0;
            s_exp             <= 1'b0;
            s_level_one       <= 1'b0;
            s_previous_wanted <= 1'b0;
            s_rise            <= '0;
            s_fall            <= '0;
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
                s_rise            <= word_rise;
                s_fall            <= word_fall;
                s_tag             <= tag;
                s_data            <= data;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: Q(S), the nearest power of two
    // ------------------------------------------------------------------------

    logic                     falling;
    logic [4:0]               sum_magnitude;
    logic [4:0]               magnitude;

    // Nearest power of two: the top set bit, one place up when the bit below
    // it is set too (3 gives 4, 5 gives 4, 6 gives 8)
    always_comb begin
        falling       = s_fall > s_rise;
        sum_magnitude = falling ? s_fall - s_rise : s_rise - s_fall;
        magnitude     = 5'(sum_magnitude[0]);
        for (int i = 1; i < 5; i++)
            if (sum_magnitude[i]) magnitude = sum_magnitude[i - 1] ? 5'(1 << (i + 1))
                                                                  : 5'(1 << i);
    end

    logic                     r_valid, r_adapt, r_level_one, r_h1_up, r_falling;
    logic [4:0]               r_magnitude;

    // A held word moves nothing but still applies and counts in its block.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_valid     <= 1'b0;
            r_adapt     <= 1'b0;
            r_level_one <= 1'b0;
            r_h1_up     <= 1'b0;
            r_falling   <= 1'b0;
            r_magnitude <= '0;
        end else begin
            r_valid <= s_valid && !preset && !restart;
            if (s_valid) begin
                r_adapt     <= s_kept && !hold;
                r_level_one <= s_level_one;
                r_h1_up     <= !falling == s_previous_wanted;
                r_falling   <= falling;
                r_magnitude <= magnitude;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: moves for each starting value of one - zero
    // ------------------------------------------------------------------------

    // one - zero moves by Q in both level cases. From a start D of -u, 0 or
    // +u it reaches D' = D + Q, and a rebalance R of D' / 2, truncated
    // toward zero, brings it back to -u, 0 or +u. Vref moves by -R, the
    // active level by Q - R (one) or R - Q (zero) and the other by -R or R,
    // so no move exceeds 9u.
    logic [10:0]              h1_step;
    logic signed [4:0]        rebalance [3];
    logic signed [4:0]        one_units [3];
    logic signed [4:0]        zero_units [3];
    logic signed [4:0]        vref_units [3];
    logic signed [1:0]        difference_after [3];

    // The signed power of two 2^power and one - zero reached from q - 1
    function automatic int step_of(input int power, input int negative);
        return negative != 0 ? -(1 << power) : 1 << power;
    endfunction

    function automatic int reached_of(input int q, input int power, input int negative);
        return q - 1 + step_of(power, negative);
    endfunction

    always_comb begin
        h1_step = 11'(r_magnitude) << shift;

        // The moves of each signed power of two are constants, so the
        // rounded step selects them rather than feeding adders. A step of 0
        // moves nothing.
        for (int q = 0; q < 3; q++) begin
            rebalance[q]        = '0;
            one_units[q]        = '0;
            zero_units[q]       = '0;
            vref_units[q]       = '0;
            difference_after[q] = 2'(q - 1);
        end
        for (int i = 0; i < 5; i++) begin
            for (int negative = 0; negative < 2; negative++) begin
                if (r_magnitude[i] && r_falling == negative[0]) begin
                    for (int q = 0; q < 3; q++) begin
                        rebalance[q]        = 5'(reached_of(q, i, negative) / 2);
                        one_units[q]        = 5'((r_level_one ? step_of(i, negative) : 0)
                                                 - reached_of(q, i, negative) / 2);
                        zero_units[q]       = 5'(reached_of(q, i, negative) / 2
                                                 - (r_level_one ? 0 : step_of(i, negative)));
                        vref_units[q]       = 5'(-(reached_of(q, i, negative) / 2));
                        difference_after[q] = 2'(reached_of(q, i, negative) % 2);
                    end
                end
            end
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
            // A restart drops the words of stages 1 to 3, and the word at
            // stage 4 still applies.
            m_valid <= r_valid && !preset && !restart;
            if (r_valid) begin
                m_adapt     <= r_adapt;
                m_level_one <= r_level_one;
                m_h1_up     <= r_h1_up;
                m_h1_step   <= h1_step;
                m_h1_limit  <= ~h1_step;
                for (int q = 0; q < 3; q++) begin
                    m_one_move[q]   <= 14'(one_units[q]) <<< shift;
                    m_zero_move[q]  <= 14'(zero_units[q]) <<< shift;
                    m_vref_move[q]  <= 14'(vref_units[q]) <<< shift;
                    m_difference[q] <= difference_after[q];
                end
            end
        end
    end

    assign apply = m_valid;

    // ------------------------------------------------------------------------
    // Stage 4: one move on each accumulator
    // ------------------------------------------------------------------------

    logic signed [1:0]        difference;
    logic [1:0]               start;
    logic [10:0]              h1_sum, h1_faced;
    logic                     h1_beyond;
    logic signed [13:0]       one_sums [3];
    logic signed [13:0]       zero_sums [3];
    logic [12:0]              vref_sums [3];
    logic                     one_inside, zero_inside;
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
        // Both levels are tested and the case picks one test after them.
        one_inside  = 15'(one) >= (15'sd24 <<< shift)
                   && 15'(one) <= 15'(LEVEL_TOP) - (15'sd24 <<< shift);
        zero_inside = 15'(zero) >= (15'sd24 <<< shift)
                   && 15'(zero) <= 15'(LEVEL_TOP) - (15'sd24 <<< shift);
        in_range    = (m_level_one ? one_inside : zero_inside)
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
