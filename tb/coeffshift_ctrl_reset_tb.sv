// ------------------------------------------------------------------------------
// coeffshift_ctrl_reset_tb.sv : unknown outputs through and after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module coeffshift_ctrl_reset_tb;

    localparam int OUTPUTS = 21;
    localparam int RESET_CYCLES = 10;
    localparam int RUN_CYCLES = 256;

    logic        clk = 1'b0;
    logic        rx_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  rx_data = '0;
    logic [11:0] rx_err = '0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    logic [15:0] reg_rdata, word, prbs_errors, pattern;
    logic [7:0]  thr_code_ep, thr_code_en, thr_code_op, thr_code_on;
    logic [7:0]  thr_code_el, thr_code_ec, thr_code_eh, vcal_code;
    logic [5:0]  dly_code;
    logic [6:0]  tail_code;
    logic [2:0]  pole_code;
    logic        cal_en, word_valid, train_done, cal_fail, pattern_valid;
    logic [4:0]  train_fail;

    logic [OUTPUTS-1:0] unknown = '0;
    int                 count;

    coeffshift_ctrl dut (.*);

    always #4.0 clk = !clk;
    initial begin
        #1.5;
        forever #2.0 rx_clk = !rx_clk;
    end

    // An x or z bit makes the reduction xor unknown
    task automatic sample();
        unknown[0]  |= (^reg_rdata)   === 1'bx;
        unknown[1]  |= (^thr_code_ep) === 1'bx;
        unknown[2]  |= (^thr_code_en) === 1'bx;
        unknown[3]  |= (^thr_code_op) === 1'bx;
        unknown[4]  |= (^thr_code_on) === 1'bx;
        unknown[5]  |= (^thr_code_el) === 1'bx;
        unknown[6]  |= (^thr_code_ec) === 1'bx;
        unknown[7]  |= (^thr_code_eh) === 1'bx;
        unknown[8]  |= (^vcal_code)   === 1'bx;
        unknown[9]  |= (^cal_en)      === 1'bx;
        unknown[10] |= (^dly_code)    === 1'bx;
        unknown[11] |= (^word)        === 1'bx;
        unknown[12] |= (^word_valid)  === 1'bx;
        unknown[13] |= (^train_done)  === 1'bx;
        unknown[14] |= (^cal_fail)    === 1'bx;
        unknown[15] |= (^prbs_errors) === 1'bx;
        unknown[16] |= (^train_fail)  === 1'bx;
        unknown[17] |= (^pattern)     === 1'bx;
        unknown[18] |= (^pattern_valid) === 1'bx;
        unknown[19] |= (^tail_code)   === 1'bx;
        unknown[20] |= (^pole_code)   === 1'bx;
    endtask

    initial begin
        #1.0 rst_n = 1'b0;
        #1.0 sample();

        // Every read-back address, during reset and after its release
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            reg_addr = reg_addr + 1'b1;
            #0.5 sample();
        end
        @(posedge clk);
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            reg_addr = reg_addr + 1'b1;
            #0.5 sample();
        end

        count = 0;
        for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $display("checked_outputs = %0d", OUTPUTS);
        if (count != 0) $display("unknown output mask %b", unknown);
        $finish;
    end

endmodule
