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
    logic        second;

    // Input capture
    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            data_in   <= '0;
            errors_in <= '0;
        end else begin
            data_in   <= rx_data;
            errors_in <= rx_err;
        end
    end

    // The earlier rx word fills the low half, so bit 0 stays the earliest
    // bit. The pair goes to the FIFO straight from the capture flops.
    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            second       <= 1'b0;
            data_first   <= '0;
            errors_first <= '0;
        end else begin
            second <= !second;
            if (!second) begin
                data_first   <= data_in;
                errors_first <= errors_in;
            end
        end
    end

    assign data   = {data_in, data_first};
    assign errors = {errors_in, errors_first};
    assign valid  = second;

endmodule
