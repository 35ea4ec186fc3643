// ------------------------------------------------------------------------------
// coeffshift_fifo.sv : Gray-pointer FIFO from rx_clk to clk
// ------------------------------------------------------------------------------

module coeffshift_fifo #(
    parameter int WIDTH = 40,
    parameter int DEPTH_LOG2 = 3
) (
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write_en,
    input  logic [WIDTH-1:0] write_data,
    output logic             overflow,

    input  logic             read_clk,
    input  logic             read_rst_n,
    input  logic             overflow_clear,
    output logic [WIDTH-1:0] read_data,
    output logic             read_valid
);

    localparam int DEPTH = 1 << DEPTH_LOG2;

    logic [WIDTH-1:0]    memory [DEPTH];
    logic [DEPTH_LOG2:0] write_binary, write_gray, write_gray_synced;
    logic [DEPTH_LOG2:0] read_binary, read_gray, read_gray_synced;
    logic [DEPTH_LOG2:0] write_binary_next, read_binary_next;
    logic                full, empty;
    logic [DEPTH-1:0]    write_slot;
    logic                clear_toggle, clear_synced, clear_seen;

    function automatic logic [DEPTH_LOG2:0] gray(input logic [DEPTH_LOG2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    // ------------------------------------------------------------------------
    // Write side
    // ------------------------------------------------------------------------

    assign write_binary_next = write_binary + 1'b1;
    assign full = write_gray == {~read_gray_synced[DEPTH_LOG2:DEPTH_LOG2-1],
                                 read_gray_synced[DEPTH_LOG2-2:0]};

    // The writer cannot wait, so a write into a full FIFO goes ahead and is
    // flagged. Leaving full out of the write enable keeps the memory's enable
    // off the pointer synchroniser's path.
    always_ff @(posedge write_clk) begin
        for (int i = 0; i < DEPTH; i++)
            if (write_en && write_slot[i]) memory[i] <= write_data;
    end

    // One-hot copy of the write address, for the memory's enables
    always_ff @(posedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n)  write_slot <= DEPTH'(1);
        else if (write_en) write_slot <= {write_slot[DEPTH-2:0], write_slot[DEPTH-1]};
    end

    always_ff @(posedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else if (write_en) begin
            write_binary <= write_binary_next;
            write_gray   <= gray(write_binary_next);
        end
    end

    // Overflow flag, cleared by a toggle from the read side. The clear takes
    // effect only while write_clk runs.
    always_ff @(posedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            overflow   <= 1'b0;
            clear_seen <= 1'b0;
        end else begin
            clear_seen <= clear_synced;
            if (write_en && full)                overflow <= 1'b1;
            else if (clear_synced != clear_seen) overflow <= 1'b0;
        end
    end

    coeffshift_sync clear_sync (
        .clk(write_clk), .rst_n(write_rst_n), .in(clear_toggle), .out(clear_synced)
    );

    coeffshift_sync #(.WIDTH(DEPTH_LOG2 + 1)) read_pointer_sync (
        .clk(write_clk), .rst_n(write_rst_n), .in(read_gray), .out(read_gray_synced)
    );

    // ------------------------------------------------------------------------
    // Read side
    // ------------------------------------------------------------------------

    assign read_binary_next = read_binary + 1'b1;
    assign empty = read_gray == write_gray_synced;

    coeffshift_sync #(.WIDTH(DEPTH_LOG2 + 1)) write_pointer_sync (
        .clk(read_clk), .rst_n(read_rst_n), .in(write_gray), .out(write_gray_synced)
    );

    always_ff @(posedge read_clk or negedge read_rst_n) begin
        if (!read_rst_n)         clear_toggle <= 1'b0;
        else if (overflow_clear) clear_toggle <= !clear_toggle;
    end

    always_ff @(posedge read_clk or negedge read_rst_n) begin
        if (!read_rst_n) begin
            read_binary <= '0;
            read_gray   <= '0;
            read_data   <= '0;
            read_valid  <= 1'b0;
        end else begin
            read_valid <= !empty;
            if (!empty) begin
                read_data   <= memory[read_binary[DEPTH_LOG2-1:0]];
                read_binary <= read_binary_next;
                read_gray   <= gray(read_binary_next);
            end
        end
    end

endmodule
