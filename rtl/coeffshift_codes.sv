// ------------------------------------------------------------------------------
// coeffshift_codes.sv : saturating threshold code sums
// ------------------------------------------------------------------------------

module coeffshift_codes (
    input  logic              clk,
    input  logic              rst_n,

    input  logic              calibrate,
    input  logic [2:0]        cal_slicer,
    input  logic [34:0]       trims,
    input  logic [7:0]        vref,
    input  logic [5:0]        h1,
    input  logic signed [8:0] one,
    input  logic signed [8:0] zero,
    input  logic [1:0]        case_index,
    input  logic [7:0]        offset,

    output logic [7:0]        code_ep,
    output logic [7:0]        code_en,
    output logic [7:0]        code_op,
    output logic [7:0]        code_on,
    output logic [7:0]        code_el,
    output logic [7:0]        code_ec,
    output logic [7:0]        code_eh,
    output logic [7:0]        code_vcal
);

    // Slicer order of trims and cal_slicer
    localparam int EP = 0, EN = 1, OP = 2, ON = 3, EL = 4, EC = 5, EH = 6;

    // The sums are only as wide as their ranges need, which keeps the carry
    // chains short: vref - h1 + trim spans -79 to 333, and an error centre
    // with its offset -590 to 844.
    function automatic logic [7:0] saturate(input logic signed [10:0] value);
        if (value < 0)   return 8'd0;
        if (value > 255) return 8'd255;
        return value[7:0];
    endfunction

    logic signed [9:0]  trim [7];
    logic signed [9:0]  vref_term, h1_term;
    logic signed [10:0] one_term, zero_term;
    logic signed [10:0] one_negated, zero_held;
    logic signed [10:0] terms [3];
    logic signed [10:0] vref_above [3];
    logic signed [10:0] vref_below [3];
    logic signed [10:0] centres [3][4];
    logic signed [10:0] selected [3];
    logic signed [9:0]  data_sum [4];
    logic [7:0]         next [7];

    always_comb begin
        for (int i = 0; i < 7; i++) trim[i] = 10'(signed'(trims[5 * i +: 5]));
        vref_term = {2'd0, vref};
        h1_term   = {4'd0, h1};
        one_term  = 11'(one);
        zero_term = 11'(zero);
    end

    // Each error slicer sits at its case's centre plus its offset and trim.
    // The offset and trim terms are registered first and then added to Vref
    // and h1, so that the case and the level meet one adder and the codes
    // none. The terms take four cycles to the codes, one more than the
    // accumulators.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            one_negated <= '0;
            zero_held   <= '0;
            for (int s = 0; s < 3; s++) begin
                terms[s]      <= '0;
                vref_above[s] <= '0;
                vref_below[s] <= '0;
            end
        end else begin
            one_negated <= -one_term;
            zero_held   <= zero_term;
            terms[0]    <= 11'({2'd0, offset}) + 11'(trim[EL]);
            terms[1]    <= 11'(trim[EC]);
            terms[2]    <= 11'(trim[EH]) - 11'({2'd0, offset});
            for (int s = 0; s < 3; s++) begin
                vref_above[s] <= 11'(vref_term) + 11'(h1_term) + terms[s];
                vref_below[s] <= 11'(vref_term) - 11'(h1_term) + terms[s];
            end
        end
    end

    // Cases 0 and 1 sit about the one level, 2 and 3 about the zero level,
    // odd cases above it by h1 and even cases below. All four sums are
    // formed and the case picks one, so the case register stays off the
    // adders.
    always_comb begin
        for (int s = 0; s < 3; s++) begin
            centres[s][0] = vref_below[s] + one_negated;
            centres[s][1] = vref_above[s] + one_negated;
            centres[s][2] = vref_below[s] + zero_held;
            centres[s][3] = vref_above[s] + zero_held;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < 3; s++) selected[s] <= '0;
        end else begin
            for (int s = 0; s < 3; s++) selected[s] <= centres[s][case_index];
        end
    end

    // Calibration takes h1 and the error offsets out. Both sums of every
    // slicer are formed and calibrate picks one after them, so that its
    // wide fan-out stays off the adders.
    always_comb begin
        data_sum[EP] = vref_term - h1_term + trim[EP];
        data_sum[EN] = vref_term + h1_term + trim[EN];
        data_sum[OP] = vref_term - h1_term + trim[OP];
        data_sum[ON] = vref_term + h1_term + trim[ON];
        for (int i = EP; i <= ON; i++)
            next[i] = calibrate ? saturate(11'(vref_term + trim[i])) : saturate(11'(data_sum[i]));
        for (int s = 0; s < 3; s++)
            next[EL + s] = calibrate ? saturate(11'(vref_term + trim[EL + s])) : saturate(selected[s]);

        // The other half's decisions select the data slicer under trim.
        if (calibrate) begin
            case (cal_slicer)
                EP: begin next[OP] = 8'd255; next[ON] = 8'd255; end
                EN: begin next[OP] = 8'd0;   next[ON] = 8'd0;   end
                OP: begin next[EP] = 8'd255; next[EN] = 8'd255; end
                ON: begin next[EP] = 8'd0;   next[EN] = 8'd0;   end
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_ep   <= '0;
            code_en   <= '0;
            code_op   <= '0;
            code_on   <= '0;
            code_el   <= '0;
            code_ec   <= '0;
            code_eh   <= '0;
            code_vcal <= '0;
        end else begin
            code_ep   <= next[EP];
            code_en   <= next[EN];
            code_op   <= next[OP];
            code_on   <= next[ON];
            code_el   <= next[EL];
            code_ec   <= next[EC];
            code_eh   <= next[EH];
            code_vcal <= vref;
        end
    end

endmodule
