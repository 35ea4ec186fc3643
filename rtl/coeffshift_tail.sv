// ------------------------------------------------------------------------------
// coeffshift_tail.sv : tail amplitude LMS and pole search
// ------------------------------------------------------------------------------

module coeffshift_tail (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        drop,
    input  logic [6:0]  preset,
    input  logic [1:0]  step,
    input  logic [7:0]  adapt_units,
    input  logic [7:0]  count_units,
    input  logic        timed_out,

    // Stage 1 of coeffshift_lms
    input  logic        s_valid,
    input  logic        s_kept,
    input  logic [2:0]  s_position,
    input  logic        s_sign,
    input  logic        s_exp,
    input  logic [1:0]  s_tag,
    input  logic [15:0] s_data,

    output logic        hold,
    output logic        done,
    output logic        active,
    output logic        failed,
    output logic        applied,
    output logic [2:0]  pole,
    output logic [15:0] amp
);

    // Taps c[pole][j] = round(16 r^j) at the tail network's poles, 5 bits
    // each from j = 0 in the low bits, and their sums C[pole].
    localparam logic [599:0] TAPS = {
        75'({5'd4, 5'd4, 5'd4, 5'd5, 5'd6, 5'd6, 5'd7, 5'd8, 5'd8, 5'd9, 5'd10, 5'd12, 5'd13, 5'd14, 5'd16}),
        75'({5'd1, 5'd2, 5'd2, 5'd2, 5'd3, 5'd3, 5'd4, 5'd5, 5'd6, 5'd7, 5'd8, 5'd9, 5'd11, 5'd13, 5'd16}),
        75'({5'd1, 5'd1, 5'd1, 5'd1, 5'd2, 5'd2, 5'd3, 5'd3, 5'd4, 5'd5, 5'd6, 5'd8, 5'd10, 5'd13, 5'd16}),
        75'({5'd0, 5'd0, 5'd0, 5'd1, 5'd1, 5'd1, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5, 5'd7, 5'd9, 5'd12, 5'd16}),
        75'({5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd1, 5'd1, 5'd1, 5'd2, 5'd3, 5'd4, 5'd7, 5'd10, 5'd16}),
        75'({5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd1, 5'd1, 5'd2, 5'd3, 5'd5, 5'd9, 5'd16}),
        75'({5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd1, 5'd1, 5'd2, 5'd4, 5'd8, 5'd16}),
        75'({5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0, 5'd2, 5'd16})
    };
    localparam logic [55:0] TAP_SUMS = {7'd126, 7'd92, 7'd76, 7'd62, 7'd45, 7'd37, 7'd32, 7'd18};

    localparam int AMP_TOP = 65535;

    // ------------------------------------------------------------------------
    // Front end: role, hold and the search, one word a cycle in word order
    // ------------------------------------------------------------------------

    logic        searching;
    logic        counting;
    logic [10:0] kept_count;
    logic [9:0]  large_errors;
    logic [9:0]  best_errors;
    logic [9:0]  gap;
    logic [2:0]  best_pole;
    logic [15:0] previous;

    // Last sample of adaptation and of each pole code, from the settings,
    // so that the front end compares registers alone. A field of 0 is taken
    // as 1, four samples.
    logic [7:0]  adapt_taken, count_taken;
    logic [10:0] adapt_last, search_last;

    assign adapt_taken = (adapt_units == 8'd0) ? 8'd1 : adapt_units;
    assign count_taken = (count_units == 8'd0) ? 8'd1 : count_units;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            adapt_last  <= '0;
            search_last <= '0;
        end else begin
            adapt_last  <= {1'b0, adapt_taken, 2'd0} - 11'd1;
            search_last <= {1'b0, adapt_taken, 2'd0} + {1'b0, count_taken, 2'd0} - 11'd1;
        end
    end

    // The large errors of a pole code are compared with the best code's as
    // they are counted: gap holds best less large, stopped at 0, so the
    // test at a pole's last sample needs no adder.
    logic        valid, role_search, role_last, first;
    logic [2:0]  pole_used;
    logic [10:0] count_before;
    logic [9:0]  errors_before, errors_after;
    logic        counted, large_error, pole_end, better;

    assign valid       = s_valid && !drop;
    assign role_search = s_tag == 2'd1 && !done;
    assign role_last   = s_tag == 2'd2 || (s_tag == 2'd1 && done);
    assign hold        = s_valid && role_search;
    assign first       = role_search && !searching;

    always_comb begin
        pole_used     = first ? 3'd0 : pole;
        count_before  = first ? 11'd0 : kept_count;
        errors_before = first ? 10'd0 : large_errors;
        counted       = !first && counting;
        large_error   = s_exp && counted;
        errors_after  = errors_before + 10'(large_error);
        pole_end      = role_search && s_kept && count_before == search_last;
        better        = pole_used == 3'd0 || (large_error ? |gap[9:1] : |gap);
    end

    logic        f_valid, f_update, f_search, f_sign, f_exp;
    logic        f_reset_before, f_save_after, f_reset_after, f_restore_after;
    logic [2:0]  f_pole;
    logic [14:0] f_window;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching    <= 1'b0;
            done         <= 1'b0;
            pole         <= '0;
            counting     <= 1'b0;
            kept_count   <= '0;
            large_errors <= '0;
            best_errors  <= '0;
            gap          <= '0;
            best_pole    <= '0;
            previous     <= '0;
        end else if (start) begin
            // A training start clears the whole search.
            searching    <= 1'b0;
            done         <= 1'b0;
            pole         <= '0;
            counting     <= 1'b0;
            kept_count   <= '0;
            large_errors <= '0;
            best_errors  <= '0;
            gap          <= '0;
            best_pole    <= '0;
            previous     <= '0;
        end else if (valid) begin
            previous <= s_data;
            if (role_search) begin
                searching    <= 1'b1;
                pole         <= pole_used;
                counting     <= counted;
                kept_count   <= count_before;
                large_errors <= errors_before;
                if (first) gap <= '0;
                if (s_kept) begin
                    kept_count   <= count_before + 11'd1;
                    large_errors <= errors_after;
                    if (count_before == adapt_last) counting <= 1'b1;
                    if (large_error && gap != 10'd0) gap <= gap - 10'd1;
                end
                if (pole_end) begin
                    if (better) begin
                        best_errors <= errors_after;
                        best_pole   <= pole_used;
                    end
                    counting     <= 1'b0;
                    kept_count   <= '0;
                    large_errors <= '0;
                    gap          <= better ? errors_after : best_errors;
                    if (pole_used == 3'd7) begin
                        done      <= 1'b1;
                        searching <= 1'b0;
                        pole      <= better ? pole_used : best_pole;
                    end else begin
                        pole <= pole_used + 3'd1;
                    end
                end
            end
        end
    end

    // The 15 decisions before the kept sample, d(n-2) first, from this word
    // and the word before it.
    logic [31:0] decisions;
    logic [14:0] window;

    assign decisions = {s_data, previous};

    always_comb begin
        for (int j = 0; j < 15; j++) window[j] = decisions[14 + 2 * s_position - j];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f_valid         <= 1'b0;
            f_update        <= 1'b0;
            f_search        <= 1'b0;
            f_sign          <= 1'b0;
            f_exp           <= 1'b0;
            f_pole          <= '0;
            f_window        <= '0;
            f_reset_before  <= 1'b0;
            f_save_after    <= 1'b0;
            f_reset_after   <= 1'b0;
            f_restore_after <= 1'b0;
        end else begin
            f_valid <= valid && !start;
            if (valid) begin
                f_update        <= s_kept && (role_search || role_last);
                f_search        <= role_search;
                f_sign          <= s_sign;
                f_exp           <= s_exp;
                f_pole          <= pole_used;
                f_window        <= window;
                f_reset_before  <= first;
                f_save_after    <= pole_end && better;
                f_reset_after   <= pole_end && pole_used != 3'd7;
                f_restore_after <= pole_end && pole_used == 3'd7;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 2: ones of each bit plane of the taps
    // ------------------------------------------------------------------------

    // Every c[pole][0] is 16, so plane 4 holds d(n-2) alone. Each plane's
    // ones are added as a tree of pairs, bit by bit, because Icarus
    // mis-evaluates $countones of an expression.
    logic [15:0] plane [4];
    logic [1:0]  pairs [4][8];
    logic [2:0]  quads [4][4];
    logic [3:0]  octets [4][2];
    logic [3:0]  plane_ones [4];

    always_comb begin
        for (int k = 0; k < 4; k++) begin
            plane[k] = '0;
            for (int j = 1; j < 15; j++) plane[k][j] = f_window[j] && TAPS[75 * f_pole + 5 * j + k];
            for (int i = 0; i < 8; i++) pairs[k][i] = 2'(plane[k][2 * i]) + 2'(plane[k][2 * i + 1]);
            for (int i = 0; i < 4; i++) quads[k][i] = 3'(pairs[k][2 * i]) + 3'(pairs[k][2 * i + 1]);
            for (int i = 0; i < 2; i++) octets[k][i] = 4'(quads[k][2 * i]) + 4'(quads[k][2 * i + 1]);
            plane_ones[k] = octets[k][0] + octets[k][1];
        end
    end

    logic       c_valid, c_update, c_search, c_sign, c_exp, c_first;
    logic       c_reset_before, c_save_after, c_reset_after, c_restore_after;
    logic [2:0] c_pole;
    logic [3:0] c_ones [4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c_valid         <= 1'b0;
            c_update        <= 1'b0;
            c_search        <= 1'b0;
            c_sign          <= 1'b0;
            c_exp           <= 1'b0;
            c_first         <= 1'b0;
            c_pole          <= '0;
            c_reset_before  <= 1'b0;
            c_save_after    <= 1'b0;
            c_reset_after   <= 1'b0;
            c_restore_after <= 1'b0;
            for (int k = 0; k < 4; k++) c_ones[k] <= '0;
        end else begin
            c_valid <= f_valid && !start;
            if (f_valid) begin
                c_update        <= f_update;
                c_search        <= f_search;
                c_sign          <= f_sign;
                c_exp           <= f_exp;
                c_first         <= f_window[0];
                c_pole          <= f_pole;
                c_reset_before  <= f_reset_before;
                c_save_after    <= f_save_after;
                c_reset_after   <= f_reset_after;
                c_restore_after <= f_restore_after;
                for (int k = 0; k < 4; k++) c_ones[k] <= plane_ones[k];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 3: x = sum of c_j d_j = 2 S - C
    // ------------------------------------------------------------------------

    logic [7:0]        ones_sum;
    logic signed [8:0] x;

    always_comb begin
        ones_sum = {c_first, 4'd0} + 8'(c_ones[3]) * 8'd8 + 8'(c_ones[2]) * 8'd4
                 + 8'(c_ones[1]) * 8'd2 + 8'(c_ones[0]);
        x = $signed({ones_sum, 1'b0}) - $signed({2'b00, TAP_SUMS[7 * c_pole +: 7]});
    end

    logic              x_valid, x_update, x_search, x_sign, x_exp;
    logic              x_reset_before, x_save_after, x_reset_after, x_restore_after;
    logic signed [7:0] x_value;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x_valid         <= 1'b0;
            x_update        <= 1'b0;
            x_search        <= 1'b0;
            x_sign          <= 1'b0;
            x_exp           <= 1'b0;
            x_value         <= '0;
            x_reset_before  <= 1'b0;
            x_save_after    <= 1'b0;
            x_reset_after   <= 1'b0;
            x_restore_after <= 1'b0;
        end else begin
            x_valid <= c_valid && !start;
            if (c_valid) begin
                x_update        <= c_update;
                x_search        <= c_search;
                x_sign          <= c_sign;
                x_exp           <= c_exp;
                x_value         <= 8'(x);
                x_reset_before  <= c_reset_before;
                x_save_after    <= c_save_after;
                x_reset_after   <= c_reset_after;
                x_restore_after <= c_restore_after;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 4: |x|, and the step's exponent before Q(x), two more in the
    // search than in the last adaptation
    // ------------------------------------------------------------------------

    logic       m_valid, m_update, m_up;
    logic       m_reset_before, m_save_after, m_reset_after, m_restore_after;
    logic [2:0] m_base;
    logic [6:0] m_magnitude;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_valid         <= 1'b0;
            m_update        <= 1'b0;
            m_up            <= 1'b0;
            m_base          <= '0;
            m_magnitude     <= '0;
            m_reset_before  <= 1'b0;
            m_save_after    <= 1'b0;
            m_reset_after   <= 1'b0;
            m_restore_after <= 1'b0;
        end else begin
            m_valid <= x_valid && !start;
            if (x_valid) begin
                m_update        <= x_update && x_value != 8'sd0;
                m_up            <= x_sign == !x_value[7];
                m_base          <= 3'(step) + 3'(x_exp) + {x_search, 1'b0};
                m_magnitude     <= x_value[7] ? 7'(-x_value) : x_value[6:0];
                m_reset_before  <= x_reset_before;
                m_save_after    <= x_save_after;
                m_reset_after   <= x_reset_after;
                m_restore_after <= x_restore_after;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 5: Q(x), the nearest power of two
    // ------------------------------------------------------------------------

    logic [2:0] top_bit, q;

    always_comb begin
        top_bit = '0;
        for (int m = 1; m < 7; m++)
            if (m_magnitude[m]) top_bit = 3'(m);
        q = (top_bit != 3'd0 && m_magnitude[top_bit - 3'd1]) ? top_bit + 3'd1 : top_bit;
    end

    logic       q_valid, q_update, q_up;
    logic       q_reset_before, q_save_after, q_reset_after, q_restore_after;
    logic [3:0] q_shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_valid         <= 1'b0;
            q_update        <= 1'b0;
            q_up            <= 1'b0;
            q_shift         <= '0;
            q_reset_before  <= 1'b0;
            q_save_after    <= 1'b0;
            q_reset_after   <= 1'b0;
            q_restore_after <= 1'b0;
        end else begin
            q_valid <= m_valid && !start;
            if (m_valid) begin
                q_update        <= m_update;
                q_up            <= m_up;
                q_shift         <= 4'(m_base) + 4'(q);
                q_reset_before  <= m_reset_before;
                q_save_after    <= m_save_after;
                q_reset_after   <= m_reset_after;
                q_restore_after <= m_restore_after;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage 6: one saturating add of a one-hot step on the amplitude
    // ------------------------------------------------------------------------

    logic [15:0] base, delta, updated, best_amp;
    logic [16:0] sum;

    always_comb begin
        base  = q_reset_before ? {preset, 9'd0} : amp;
        delta = 16'd1 << q_shift;
        sum   = q_up ? {1'b0, base} + {1'b0, delta} : {1'b0, base} - {1'b0, delta};
        if (!q_update)
            updated = base;
        else if (sum[16])
            updated = q_up ? 16'(AMP_TOP) : 16'd0;
        else
            updated = sum[15:0];
    end

    assign applied = q_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            amp      <= '0;
            best_amp <= '0;
            active   <= 1'b0;
            failed   <= 1'b0;
        end else if (start) begin
            amp      <= '0;
            best_amp <= '0;
            active   <= 1'b0;
            failed   <= 1'b0;
        end else begin
            if (timed_out) failed <= 1'b1;
            if (q_valid) begin
                amp <= updated;
                if (q_reset_before) active <= 1'b1;
                if (q_save_after) best_amp <= updated;
                if (q_reset_after)
                    amp <= {preset, 9'd0};
                else if (q_restore_after)
                    amp <= q_save_after ? updated : best_amp;
            end
        end
    end

endmodule
