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

    input  logic               word_valid,
    input  logic [15:0]        data,
    input  logic [23:0]        errors,

    output logic [1:0]         case_index,
    output logic [5:0]         word_in_block,
    output logic               previous_odd,
    output logic [10:0]        h1,
    output logic signed [13:0] one,
    output logic signed [13:0] zero,
    output logic [12:0]        vref
);

    localparam int FRACTION   = 5;
    localparam int DROP_WORDS = 8;

    // The active level is the one that the case adapts, the other level
    // only follows the Vref rebalance.
    logic signed [12:0] h1_next;
    logic signed [14:0] active, other, vref_next, difference;
    logic signed [7:0]  unit, step, h1_step, level_step, shift;
    logic               level_one, previous_wanted, previous, positive, exponent, down, up;

    always_comb begin
        level_one       = !case_index[1];
        previous_wanted = !case_index[0];
        unit            = 8'sd1 <<< unit_shift;
        h1_next         = {2'd0, h1};
        active          = level_one ? 15'(one) : 15'(zero);
        other           = level_one ? 15'(zero) : 15'(one);
        vref_next       = {2'd0, vref};
        previous        = 1'b0;
        positive        = 1'b0;
        exponent        = 1'b0;
        step            = '0;
        h1_step         = '0;
        level_step      = '0;
        difference      = '0;
        shift           = '0;
        down            = 1'b0;
        up              = 1'b0;

        // The samples run in sequence within one cycle because the Vref
        // rebalance after each one depends on the order of the updates.
        for (int i = 0; i < 8; i++) begin
            previous = (i == 0) ? previous_odd : data[2 * i - 1];
            if (word_in_block >= DROP_WORDS && data[2 * i] == level_one
                    && previous == previous_wanted) begin
                positive   = errors[3 * i + 1];
                exponent   = positive ? errors[3 * i + 2] : !errors[3 * i];
                step       = unit <<< exponent;
                h1_step    = (positive == previous_wanted) ? step : -step;
                level_step = (positive == level_one) ? step : -step;

                // Saturating h1 and level updates
                h1_next = h1_next + h1_step;
                if (h1_next[12])      h1_next = '0;
                else if (h1_next[11]) h1_next = 13'sd2047;
                active = active + level_step;
                if (active[14])       active = '0;
                else if (active[12])  active = 15'sd4095;

                // Vref to the midpoint, both levels held in absolute terms
                difference = active - other;
                down       = level_one ? difference >= 15'(2 * unit)
                                       : difference <= -15'(2 * unit);
                up         = level_one ? difference <= -15'(2 * unit)
                                       : difference >= 15'(2 * unit);
                shift      = down ? -unit : unit;
                if (down || up) begin
                    vref_next = vref_next + shift;
                    active    = active + (level_one ? shift : -shift);
                    other     = other - (level_one ? shift : -shift);
                end
                if (vref_next[14])      vref_next = '0;
                else if (vref_next[13]) vref_next = 15'sd8191;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Accumulators and case blocks
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            h1   <= '0;
            one  <= '0;
            zero <= '0;
            vref <= '0;
        end else if (preset) begin
            h1   <= {h1_preset, 5'd0};
            one  <= {2'd0, level_preset, 5'd0};
            zero <= {2'd0, level_preset, 5'd0};
            vref <= {vref_preset, 5'd0};
        end else if (enable && word_valid) begin
            h1   <= h1_next[10:0];
            one  <= level_one ? active[13:0] : other[13:0];
            zero <= level_one ? other[13:0] : active[13:0];
            vref <= vref_next[12:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            case_index    <= '0;
            word_in_block <= '0;
            previous_odd  <= 1'b0;
        end else if (restart) begin
            case_index    <= '0;
            word_in_block <= '0;
            previous_odd  <= 1'b0;
        end else if (enable && word_valid) begin
            word_in_block <= word_in_block + 1'b1;
            if (&word_in_block) case_index <= case_index + 1'b1;
            previous_odd <= data[15];
        end
    end

endmodule
