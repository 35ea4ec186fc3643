// ------------------------------------------------------------------------------
// coeffshift_prbs.sv : PRBS7 checker with lock and error count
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
    output logic        locked,
    output logic [15:0] total,
    output logic        saturated
);

    localparam logic [1:0] LOCK_WORDS = 2'd3;   // consistent words before lock, less one
    localparam logic [4:0] LOSS_BITS  = 5'd4;   // wrong bits that make a word bad
    localparam logic [1:0] LOSS_WORDS = 2'd3;   // bad words in a row before loss, less one

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic        mismatched;
    logic [4:0]  count;
    logic [15:0] expected;
    logic [15:0] wrong;
    logic [4:0]  wrong_count;
    logic [1:0]  consistent;
    logic [1:0]  bad_words;
    logic        acquire;
    logic        compared_valid;
    logic [4:0]  bit_errors;
    logic [16:0] sum;

    // ------------------------------------------------------------------------
    // Self-synchronising check
    // ------------------------------------------------------------------------

    // Each bit is predicted from the received bits 7 and 6 before it, so a
    // wrong bit shows up to three times. The scans need only whether a word
    // holds an error, which this gives without a lock.
    assign stream = {data, history};

    // The lock asks only whether any bit is wrong, so it takes the OR of the
    // mismatches and not the count, which would lengthen its path. Ones are
    // added as a tree of pairs.
    logic [1:0]  mismatch_pairs [8];
    logic [2:0]  mismatch_quads [4];
    logic [3:0]  mismatch_octets [2];

    always_comb begin
        for (int i = 0; i < 16; i++) mismatch[i] = stream[i + 7] ^ stream[i] ^ stream[i + 1];
        for (int i = 0; i < 8; i++)
            mismatch_pairs[i] = 2'(mismatch[2 * i]) + 2'(mismatch[2 * i + 1]);
        for (int i = 0; i < 4; i++)
            mismatch_quads[i] = 3'(mismatch_pairs[2 * i]) + 3'(mismatch_pairs[2 * i + 1]);
        for (int i = 0; i < 2; i++)
            mismatch_octets[i] = 4'(mismatch_quads[2 * i]) + 4'(mismatch_quads[2 * i + 1]);
        mismatched = |mismatch;
        count      = 5'(mismatch_octets[0]) + 5'(mismatch_octets[1]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history       <= '0;
            checked_valid <= 1'b0;
            word_errors   <= '0;
        end else begin
            checked_valid <= word_valid;
            if (word_valid) begin
                history     <= data[15:9];
                word_errors <= count;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock and comparison with the checker's own generator
    // ------------------------------------------------------------------------

    // An all-zero stream is consistent too, so the lock also needs a nonzero
    // state, which a PRBS7 stream always has.
    assign acquire = word_valid && count_enable && !locked && !mismatched
                     && consistent == LOCK_WORDS && data[15:9] != 0;

    coeffshift_prbs_gen #(.RESET_BITS(7'h7f)) reference (
        .clk(clk), .rst_n(rst_n), .load(acquire), .load_bits(data[15:9]),
        .advance(word_valid && locked), .next_word(expected)
    );

    logic [1:0]  wrong_pairs [8];
    logic [2:0]  wrong_quads [4];
    logic [3:0]  wrong_octets [2];

    always_comb begin
        wrong = data ^ expected;
        for (int i = 0; i < 8; i++)
            wrong_pairs[i] = 2'(wrong[2 * i]) + 2'(wrong[2 * i + 1]);
        for (int i = 0; i < 4; i++)
            wrong_quads[i] = 3'(wrong_pairs[2 * i]) + 3'(wrong_pairs[2 * i + 1]);
        for (int i = 0; i < 2; i++)
            wrong_octets[i] = 4'(wrong_quads[2 * i]) + 4'(wrong_quads[2 * i + 1]);
        wrong_count = 5'(wrong_octets[0]) + 5'(wrong_octets[1]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            consistent <= '0;
            bad_words  <= '0;
        end else if (!count_enable) begin
            locked     <= 1'b0;
            consistent <= '0;
            bad_words  <= '0;
        end else if (word_valid) begin
            if (!locked) begin
                bad_words <= '0;
                if (mismatched)                    consistent <= '0;
                else if (consistent != LOCK_WORDS) consistent <= consistent + 1'b1;
                if (acquire)                       locked     <= 1'b1;
            end else if (wrong_count >= LOSS_BITS) begin
                bad_words <= bad_words + 1'b1;
                if (bad_words == LOSS_WORDS) begin
                    locked     <= 1'b0;
                    consistent <= '0;
                end
            end else begin
                bad_words <= '0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Error count
    // ------------------------------------------------------------------------

    // Wrong bits of a compared word are added a cycle later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            compared_valid <= 1'b0;
            bit_errors     <= '0;
        end else begin
            compared_valid <= word_valid && locked && count_enable;
            if (word_valid) bit_errors <= wrong_count;
        end
    end

    assign sum = 17'(total) + 17'(bit_errors);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total     <= '0;
            saturated <= 1'b0;
        end else if (clear) begin
            total     <= '0;
            saturated <= 1'b0;
        end else if (compared_valid) begin
            if (sum[16]) begin
                total     <= 16'hffff;
                saturated <= 1'b1;
            end else begin
                total <= sum[15:0];
            end
        end
    end

endmodule
