// ------------------------------------------------------------------------------
// coeffshift_align.sv : bit slip of the output word
// ------------------------------------------------------------------------------

module coeffshift_align (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        word_valid,
    input  logic [15:0] data,

    input  logic        start,
    input  logic        search,
    input  logic [15:0] pattern,
    input  logic [7:0]  settle_words,
    input  logic [15:0] timeout_words,
    input  logic        slip_write,
    input  logic [3:0]  slip_value,

    output logic [15:0] word,
    output logic        word_out_valid,
    output logic [3:0]  slip,
    output logic        locked,
    output logic        failed,
    output logic        done
);

    localparam logic [1:0] MATCHES_TO_LOCK = 2'd3;

    logic [15:0] previous;
    logic [31:0] stream;
    logic [15:0] aligned;
    logic [15:0] words;
    logic [7:0]  wait_words;
    logic [1:0]  match_count;

    // Bit 0 is the earliest bit, so slip s starts the word s bits later.
    assign stream  = {data, previous};
    assign aligned = stream[slip +: 16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous       <= '0;
            word           <= '0;
            word_out_valid <= 1'b0;
        end else begin
            word_out_valid <= word_valid;
            if (word_valid) begin
                previous <= data;
                word     <= aligned;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Search: one slip at a time until four words in a row match
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slip       <= '0;
            locked     <= 1'b0;
            failed     <= 1'b0;
            done       <= 1'b0;
            words      <= '0;
            wait_words <= '0;
            match_count    <= '0;
        end else if (slip_write) begin
            slip <= slip_value;
        end else if (start) begin
            locked     <= 1'b0;
            failed     <= 1'b0;
            done       <= 1'b0;
            words      <= '0;
            wait_words <= settle_words;
            match_count    <= '0;
        end else if (search && !done && word_valid) begin
            words <= words + 1'b1;
            if (words >= timeout_words) begin
                failed <= 1'b1;
                done   <= 1'b1;
            end else if (wait_words != 0) begin
                wait_words <= wait_words - 1'b1;
            end else if (aligned == pattern) begin
                match_count <= match_count + 1'b1;
                if (match_count == MATCHES_TO_LOCK) begin
                    locked <= 1'b1;
                    done   <= 1'b1;
                end
            end else begin
                slip       <= slip + 1'b1;
                match_count    <= '0;
                wait_words <= 8'd1;
            end
        end
    end

endmodule
