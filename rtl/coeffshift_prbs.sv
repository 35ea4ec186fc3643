// ------------------------------------------------------------------------------
// coeffshift_prbs.sv : self-synchronising PRBS7 checker
// ------------------------------------------------------------------------------

module coeffshift_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        word_valid,
    input  logic [15:0] data,
    input  logic        count_enable,
    input  logic        clear,
    output logic        checked_valid,
    output logic [4:0]  word_errors,
    output logic [15:0] total
);

    // x^7 + x^6 + 1: each bit is predicted from the bits 7 and 6 before it.
    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  count;

    assign stream = {data, history};

    always_comb begin
        count = '0;
        for (int i = 0; i < 16; i++) begin
            mismatch[i] = stream[i + 7] ^ stream[i] ^ stream[i + 1];
            count = count + 5'(mismatch[i]);
        end
    end

    // The count of a word is registered and comes with its own valid.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            checked_valid <= 1'b0;
            word_errors   <= '0;
        end else begin
            checked_valid <= word_valid;
            if (word_valid) word_errors <= count;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            total   <= '0;
        end else begin
            if (word_valid) history <= data[15:9];
            if (clear)
                total <= '0;
            else if (checked_valid && count_enable)
                total <= (17'(total) + 17'(word_errors) > 17'hffff) ? 16'hffff
                                                                    : total + 16'(word_errors);
        end
    end

endmodule
