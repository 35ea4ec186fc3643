// ------------------------------------------------------------------------------
// coeffshift_packer.sv : two rx words into one 16-bit word
// ------------------------------------------------------------------------------

module coeffshift_packer (
    input  logic        rx_clk,
    input  logic        rst_n,
    input  logic [7:0]  rx_data,
    input  logic [11:0] rx_err,
    output logic [15:0] data,
    output logic [23:0] errors,
    output logic        valid
);

    logic [7:0]  data_in;
    logic [11:0] errors_in;
    logic [7:0]  data_first;
    logic [11:0] errors_first;
    logic        second, primed;

    // Input capture. The data flops carry no reset: the reset release would
    // otherwise reach 40 of them within one rx_clk period, and no word that
    // holds a value from before the release is passed on (primed below).
    always_ff @(posedge rx_clk) begin
        data_in   <= rx_data;
        errors_in <= rx_err;
        if (!second) begin
            data_first   <= data_in;
            errors_first <= errors_in;
        end
    end

    // second marks the edge that completes a word. The first word after the
    // release would hold data_in from before it, so valid waits for the
    // second completed word, on the same phase as every word after it.
    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            second <= 1'b0;
            primed <= 1'b0;
        end else begin
            second <= !second;
            if (second) primed <= 1'b1;
        end
    end

    assign data   = {data_in, data_first};
    assign errors = {errors_in, errors_first};
    assign valid  = second && primed;

endmodule
