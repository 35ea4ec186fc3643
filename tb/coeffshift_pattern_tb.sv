// ------------------------------------------------------------------------------
// coeffshift_pattern_tb.sv : PRBS7 generator words of coeffshift_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module coeffshift_pattern_tb;

    localparam logic [5:0] PRBS = 6'h2a;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] pattern;
    logic        pattern_valid;
    int          words;
    int          seed;
    int          printed;

    always #4.0 clk = !clk;

    coeffshift_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .rx_clk(clk), .rx_data(8'd0), .rx_err(12'd0),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(),
        .thr_code_ep(), .thr_code_en(), .thr_code_op(), .thr_code_on(), .thr_code_el(),
        .thr_code_ec(), .thr_code_eh(), .vcal_code(), .cal_en(), .dly_code(),
        .tail_code(), .pole_code(), .word(), .word_valid(), .train_done(), .cal_fail(), .train_fail(), .prbs_errors(),
        .pattern(pattern), .pattern_valid(pattern_valid)
    );

    // One word a line, bit 0 (the earliest) first
    initial begin
        if (!$value$plusargs("words=%d", words)) words = 8;
        if (!$value$plusargs("seed=%h", seed)) seed = 'h7f;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        reg_addr  = PRBS;
        reg_wdata = {1'b1, 8'd0, 7'(seed)};
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;

        printed = 0;
        while (printed < words) begin
            @(negedge clk);
            if (pattern_valid) begin
                for (int i = 0; i < 16; i++) $write("%0d", pattern[i]);
                $write("\n");
                printed++;
            end
        end
        $finish;
    end

endmodule
