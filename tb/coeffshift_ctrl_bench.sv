// ------------------------------------------------------------------------------
// coeffshift_ctrl_bench.sv : clocks and rx words around coeffshift_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module coeffshift_ctrl_bench;

    // ------------------------------------------------------------------------
    // Driven by the cocotb bench
    // ------------------------------------------------------------------------

    logic        rst_n;
    logic        rx_run;
    logic [39:0] rx_next;               // {err, data} of two rx words, first word low
    logic [5:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    logic clk = 1'b1;
    logic rx_free = 1'b0;
    logic rx_gate = 1'b1;
    logic rx_clk;

    always #4.0 clk = !clk;

    // rx_clk rises 1.5 ns after clk
    initial begin
        #1.5;
        forever begin
            rx_free = 1'b1;
            #2.0 rx_free = 1'b0;
            #2.0;
        end
    end

    // A stop or restart takes effect after the next rising edge
    always @(negedge rx_free) rx_gate <= rx_run;
    assign rx_clk = rx_free && rx_gate;

    // ------------------------------------------------------------------------
    // rx words
    // ------------------------------------------------------------------------

    // Both words of a pair are written once a clk cycle. The first goes out on
    // the rx_clk edge while clk is high and the second on the edge after, so
    // the packer takes each one edge later, as from the deserialisers.
    logic [7:0]  rx_data = '0;
    logic [11:0] rx_err = '0;
    logic [19:0] rx_held = '0;

    always @(posedge rx_clk) begin
        if (clk) begin
            {rx_err, rx_data} <= rx_next[19:0];
            rx_held           <= rx_next[39:20];
        end else begin
            {rx_err, rx_data} <= rx_held;
        end
    end

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

    logic [15:0] reg_rdata, word, prbs_errors, pattern;
    logic [7:0]  thr_code_ep, thr_code_en, thr_code_op, thr_code_on;
    logic [7:0]  thr_code_el, thr_code_ec, thr_code_eh, vcal_code;
    logic [5:0]  dly_code;
    logic [6:0]  tail_code;
    logic [2:0]  pole_code;
    logic        cal_en, word_valid, train_done, cal_fail, pattern_valid;
    logic [4:0]  train_fail;

    coeffshift_ctrl ctrl (.*);

    // ------------------------------------------------------------------------
    // Monitor word, read once a clk cycle
    // ------------------------------------------------------------------------

    // Fields from the top bit down
    wire [272:0] probe = {
        ctrl.phase,                                     // 4
        ctrl.valid, ctrl.word_valid,                    // 2
        ctrl.lms_enable, ctrl.lms.apply,                // 2
        ctrl.case_index, ctrl.word_in_block,            // 12
        ctrl.previous_odd,                              // 1
        ctrl.h1, ctrl.one, ctrl.zero, ctrl.vref,        // 52
        ctrl.errors, ctrl.data,                         // 40
        word,                                           // 16
        cal_en, dly_code,                               // 7
        vcal_code, thr_code_eh, thr_code_ec, thr_code_el,
        thr_code_on, thr_code_op, thr_code_en, thr_code_ep,     // 64
        reg_addr, reg_rdata,                            // 22
        train_done, cal_fail,                           // 2
        prbs_errors,                                    // 16
        tail_code, pole_code,                           // 10
        ctrl.lms_tag, ctrl.tail.valid,                  // 3
        ctrl.tail.applied, ctrl.pole, ctrl.amp          // 20
    };

    // Ports added with the generator, read only by the cases that use them
    wire [21:0] probe_pattern = {train_fail, pattern_valid, pattern};

endmodule
