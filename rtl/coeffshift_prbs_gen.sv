// ------------------------------------------------------------------------------
// coeffshift_prbs_gen.sv : PRBS7 generator, 16 bits a word
// ------------------------------------------------------------------------------

module coeffshift_prbs_gen #(
    parameter logic [6:0] RESET_BITS = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [6:0]  load_bits,
    input  logic        advance,
    output logic [15:0] next_word
);

    // x^7 + x^6 + 1 over the last seven bits, bit 0 the earliest, so bit
    // i + 7 of the stream is bit i xor bit i + 1.
    logic [6:0]  history;
    logic [22:0] stream;

    always_comb begin
        stream = {16'd0, history};
        for (int i = 0; i < 16; i++) stream[i + 7] = stream[i] ^ stream[i + 1];
    end

    assign next_word = stream[22:7];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       history <= RESET_BITS;
        else if (load)    history <= load_bits;
        else if (advance) history <= next_word[15:9];
    end

endmodule
