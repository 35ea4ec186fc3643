// ------------------------------------------------------------------------------
// coeffshift_regs.sv : register file of coeffshift_ctrl
// ------------------------------------------------------------------------------

module coeffshift_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Settings
    output logic        start,
    output logic        clear_errors,
    output logic        clear_flags,
    output logic        clear_overflow,
    output logic [2:0]  unit_shift,
    output logic [7:0]  error_offset,
    output logic [11:0] h1_presets,
    output logic [7:0]  vref_preset,
    output logic [6:0]  level_preset,
    output logic [5:0]  dly_preset,
    output logic        slip_write,
    output logic [15:0] align_pattern,
    output logic [15:0] first_words,
    output logic [15:0] second_words,
    output logic [7:0]  scan_words,
    output logic [7:0]  settle_words,
    output logic [15:0] timeout_cycles,
    output logic [15:0] align_timeout,
    output logic [7:0]  drop_words,
    output logic [9:0]  block_words,
    output logic [9:0]  cal_settle_words,
    output logic [6:0]  tail_preset,
    output logic [1:0]  tail_step,
    output logic [4:0]  tail_search_offset,
    output logic        tail_enable,
    output logic [7:0]  tail_adapt,
    output logic [7:0]  tail_count,
    output logic [15:0] tail_words,
    output logic [7:0]  tail_timeout,
    output logic        seed_write,
    output logic [6:0]  seed_load,
    output logic        pattern_enable,

    // Read back
    input  logic [15:0] status,
    input  logic [3:0]  slip,
    input  logic [34:0] trims,
    input  logic [6:0]  cal_failed,
    input  logic [63:0] codes,
    input  logic [5:0]  dly_code,
    input  logic [10:0] h1,
    input  logic [13:0] one,
    input  logic [13:0] zero,
    input  logic [12:0] vref,
    input  logic [5:0]  window_start,
    input  logic [6:0]  window_codes,
    input  logic [5:0]  first_window_start,
    input  logic [6:0]  first_window_codes,
    input  logic [15:0] phase_words,
    input  logic [15:0] prbs_errors,
    input  logic [6:0]  tail_code,
    input  logic [2:0]  pole
);

    // ------------------------------------------------------------------------
    // Address map
    // ------------------------------------------------------------------------

    localparam logic [5:0] CONTROL       = 6'h00;
    localparam logic [5:0] STATUS        = 6'h01;
    localparam logic [5:0] STEP          = 6'h02;
    localparam logic [5:0] OFFSET        = 6'h03;
    localparam logic [5:0] H1_PRESETS    = 6'h04;
    localparam logic [5:0] VREF_PRESET   = 6'h05;
    localparam logic [5:0] LEVEL_PRESET  = 6'h06;
    localparam logic [5:0] DLY_PRESET    = 6'h07;
    localparam logic [5:0] SLIP          = 6'h08;
    localparam logic [5:0] PATTERN       = 6'h09;
    localparam logic [5:0] FIRST_WORDS   = 6'h0a;
    localparam logic [5:0] SECOND_WORDS  = 6'h0b;
    localparam logic [5:0] SCAN          = 6'h0c;
    localparam logic [5:0] WORD_TIMEOUT  = 6'h0d;
    localparam logic [5:0] ALIGN_TIMEOUT = 6'h0e;
    localparam logic [5:0] DROP          = 6'h0f;
    localparam logic [5:0] TRIM_FIRST    = 6'h10;
    localparam logic [5:0] CAL_FAILED    = 6'h17;
    localparam logic [5:0] CODE_FIRST    = 6'h18;
    localparam logic [5:0] DLY_CODE      = 6'h20;
    localparam logic [5:0] H1            = 6'h21;
    localparam logic [5:0] ONE           = 6'h22;
    localparam logic [5:0] ZERO          = 6'h23;
    localparam logic [5:0] VREF          = 6'h24;
    localparam logic [5:0] WINDOW        = 6'h25;
    localparam logic [5:0] PHASE_WORDS   = 6'h26;
    localparam logic [5:0] PRBS_ERRORS   = 6'h27;
    localparam logic [5:0] BLOCK         = 6'h28;
    localparam logic [5:0] CAL_SETTLE    = 6'h29;
    localparam logic [5:0] PRBS          = 6'h2a;
    localparam logic [5:0] FIRST_WINDOW  = 6'h2b;
    localparam logic [5:0] TAIL          = 6'h2c;
    localparam logic [5:0] TAIL_SEARCH   = 6'h2d;
    localparam logic [5:0] TAIL_WORDS    = 6'h2e;
    localparam logic [5:0] TAIL_TIMEOUT  = 6'h2f;
    localparam logic [5:0] TAIL_STATE    = 6'h30;

    // ------------------------------------------------------------------------
    // Settings as written
    // ------------------------------------------------------------------------

    // k is held as 5 + k, so 0 is the smallest step (k = -5).
    logic [2:0]  step_field;
    logic [7:0]  offset_field, vref_field, scan_field, settle_field, drop_field;
    logic [11:0] h1_field;
    logic [6:0]  level_field;
    logic [5:0]  dly_field;
    logic [15:0] pattern_field, first_field, second_field, timeout_field, align_field;
    logic [9:0]  block_field, cal_settle_field, block_taken;
    logic [9:0]  drop_least, block_least;
    logic [6:0]  tail_preset_field;
    logic [1:0]  tail_step_field;
    logic [4:0]  tail_offset_field;
    logic        tail_enable_field;
    logic [15:0] tail_search_field, tail_words_field;
    logic [7:0]  tail_timeout_field;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_field       <= 3'd0;
            offset_field     <= 8'd8;
            h1_field         <= {6'd24, 6'd12};
            vref_field       <= 8'd83;
            level_field      <= 7'd40;
            dly_field        <= 6'd32;
            pattern_field    <= 16'h00ff;
            first_field      <= 16'd8192;
            second_field     <= 16'd16384;
            scan_field       <= 8'd16;
            settle_field     <= 8'd64;
            timeout_field    <= 16'd256;
            align_field      <= 16'd1024;
            drop_field       <= 8'd96;
            block_field      <= 10'd256;
            block_taken      <= 10'd256;
            cal_settle_field <= 10'd256;
            tail_preset_field  <= 7'd24;
            tail_step_field    <= 2'd0;
            tail_offset_field  <= 5'd4;
            tail_enable_field  <= 1'b1;
            tail_search_field  <= 16'h2040;
            tail_words_field   <= 16'd4096;
            tail_timeout_field <= 8'd64;
        end else if (reg_we) begin
            case (reg_addr)
                STEP:          step_field       <= (reg_wdata[2:0] > 3'd5) ? 3'd5 : reg_wdata[2:0];
                OFFSET:        offset_field     <= reg_wdata[7:0];
                H1_PRESETS:    h1_field         <= {reg_wdata[13:8], reg_wdata[5:0]};
                VREF_PRESET:   vref_field       <= reg_wdata[7:0];
                LEVEL_PRESET:  level_field      <= reg_wdata[6:0];
                DLY_PRESET:    dly_field        <= reg_wdata[5:0];
                PATTERN:       pattern_field    <= reg_wdata;
                FIRST_WORDS:   first_field      <= reg_wdata;
                SECOND_WORDS:  second_field     <= reg_wdata;
                SCAN:          {settle_field, scan_field} <= reg_wdata;
                WORD_TIMEOUT:  timeout_field    <= reg_wdata;
                ALIGN_TIMEOUT: align_field      <= reg_wdata;
                DROP: begin
                    drop_field  <= reg_wdata[7:0];
                    block_taken <= (block_field < drop_least) ? drop_least : block_field;
                end
                BLOCK: begin
                    block_field <= reg_wdata[9:0];
                    block_taken <= (reg_wdata[9:0] < block_least) ? block_least : reg_wdata[9:0];
                end
                CAL_SETTLE:    cal_settle_field <= reg_wdata[9:0];
                TAIL: begin
                    tail_preset_field <= reg_wdata[6:0];
                    tail_step_field   <= reg_wdata[9:8];
                    tail_offset_field <= reg_wdata[14:10];
                    tail_enable_field <= reg_wdata[15];
                end
                TAIL_SEARCH:   tail_search_field  <= reg_wdata;
                TAIL_WORDS:    tail_words_field   <= reg_wdata;
                TAIL_TIMEOUT:  tail_timeout_field <= reg_wdata[7:0];
                default: ;
            endcase
        end
    end

    // A case block is taken as at least DROP + 16 words, so that its kept
    // words see every PRBS7 phase. The larger of the two is formed when
    // either is written and held in block_taken, so that neither the
    // register read nor the start of a training compares them.
    assign drop_least  = 10'(reg_wdata[7:0]) + 10'd16;
    assign block_least = 10'(drop_field) + 10'd16;

    // ------------------------------------------------------------------------
    // Settings of the training under way
    // ------------------------------------------------------------------------

    // Taken when a training starts, so a write during training takes effect
    // at the next one. Reset starts a training with the reset values.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unit_shift       <= 3'd0;
            error_offset     <= 8'd8;
            h1_presets       <= {6'd24, 6'd12};
            vref_preset      <= 8'd83;
            level_preset     <= 7'd40;
            dly_preset       <= 6'd32;
            align_pattern    <= 16'h00ff;
            first_words      <= 16'd8192;
            second_words     <= 16'd16384;
            scan_words       <= 8'd16;
            settle_words     <= 8'd64;
            timeout_cycles   <= 16'd256;
            align_timeout    <= 16'd1024;
            drop_words       <= 8'd96;
            block_words      <= 10'd256;
            cal_settle_words <= 10'd256;
            tail_preset      <= 7'd24;
            tail_step        <= 2'd0;
            tail_search_offset <= 5'd4;
            tail_enable      <= 1'b1;
            {tail_count, tail_adapt} <= 16'h2040;
            tail_words       <= 16'd4096;
            tail_timeout     <= 8'd64;
        end else if (start) begin
            unit_shift       <= step_field;
            error_offset     <= offset_field;
            h1_presets       <= h1_field;
            vref_preset      <= vref_field;
            level_preset     <= level_field;
            dly_preset       <= dly_field;
            align_pattern    <= pattern_field;
            first_words      <= first_field;
            second_words     <= second_field;
            scan_words       <= scan_field;
            settle_words     <= settle_field;
            timeout_cycles   <= timeout_field;
            align_timeout    <= align_field;
            drop_words       <= drop_field;
            block_words      <= block_taken;
            cal_settle_words <= cal_settle_field;
            tail_preset      <= tail_preset_field;
            tail_step        <= tail_step_field;
            tail_search_offset <= tail_offset_field;
            tail_enable      <= tail_enable_field;
            {tail_count, tail_adapt} <= tail_search_field;
            tail_words       <= tail_words_field;
            tail_timeout     <= tail_timeout_field;
        end
    end

    // ------------------------------------------------------------------------
    // PRBS7 generator
    // ------------------------------------------------------------------------

    // A write restarts the generator from its seed. A zero seed would hold
    // the generator at zero, so it is taken as 0x7f.
    logic [6:0] seed;

    assign seed_load = (reg_wdata[6:0] == 7'd0) ? 7'h7f : reg_wdata[6:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seed           <= 7'h7f;
            pattern_enable <= 1'b0;
        end else if (seed_write) begin
            seed           <= seed_load;
            pattern_enable <= reg_wdata[15];
        end
    end

    // Command strobes
    assign start          = reg_we && reg_addr == CONTROL && reg_wdata[0];
    assign clear_errors   = reg_we && reg_addr == CONTROL && reg_wdata[1];
    assign clear_flags    = reg_we && reg_addr == CONTROL && reg_wdata[2];
    assign clear_overflow = reg_we && reg_addr == CONTROL && reg_wdata[3];
    assign slip_write     = reg_we && reg_addr == SLIP;
    assign seed_write     = reg_we && reg_addr == PRBS;

    // ------------------------------------------------------------------------
    // Read back
    // ------------------------------------------------------------------------

    logic [4:0] trim_read;
    logic [7:0] code_read;

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            STATUS:        reg_rdata = status;
            STEP:          reg_rdata = {13'd0, step_field};
            OFFSET:        reg_rdata = {8'd0, offset_field};
            H1_PRESETS:    reg_rdata = {2'd0, h1_field[11:6], 2'd0, h1_field[5:0]};
            VREF_PRESET:   reg_rdata = {8'd0, vref_field};
            LEVEL_PRESET:  reg_rdata = {9'd0, level_field};
            DLY_PRESET:    reg_rdata = {10'd0, dly_field};
            SLIP:          reg_rdata = {12'd0, slip};
            PATTERN:       reg_rdata = pattern_field;
            FIRST_WORDS:   reg_rdata = first_field;
            SECOND_WORDS:  reg_rdata = second_field;
            SCAN:          reg_rdata = {settle_field, scan_field};
            WORD_TIMEOUT:  reg_rdata = timeout_field;
            ALIGN_TIMEOUT: reg_rdata = align_field;
            DROP:          reg_rdata = {8'd0, drop_field};
            BLOCK:         reg_rdata = {6'd0, block_taken};
            CAL_SETTLE:    reg_rdata = {6'd0, cal_settle_field};
            PRBS:          reg_rdata = {pattern_enable, 8'd0, seed};
            FIRST_WINDOW:  reg_rdata = {1'b0, first_window_codes, 2'd0, first_window_start};
            TAIL:          reg_rdata = {tail_enable_field, tail_offset_field, tail_step_field, 1'b0,
                                        tail_preset_field};
            TAIL_SEARCH:   reg_rdata = tail_search_field;
            TAIL_WORDS:    reg_rdata = tail_words_field;
            TAIL_TIMEOUT:  reg_rdata = {8'd0, tail_timeout_field};
            TAIL_STATE:    reg_rdata = {5'd0, pole, 1'b0, tail_code};
            CAL_FAILED:    reg_rdata = {9'd0, cal_failed};
            DLY_CODE:      reg_rdata = {10'd0, dly_code};
            H1:            reg_rdata = {5'd0, h1};
            ONE:           reg_rdata = {{2{one[13]}}, one};
            ZERO:          reg_rdata = {{2{zero[13]}}, zero};
            VREF:          reg_rdata = {3'd0, vref};
            WINDOW:        reg_rdata = {1'b0, window_codes, 2'd0, window_start};
            PHASE_WORDS:   reg_rdata = phase_words;
            PRBS_ERRORS:   reg_rdata = prbs_errors;
            default: begin
                if (reg_addr[5:3] == TRIM_FIRST[5:3])
                    reg_rdata = 16'(signed'(trim_read));
                else if (reg_addr[5:3] == CODE_FIRST[5:3])
                    reg_rdata = {8'd0, code_read};
            end
        endcase
    end

    // Trims and codes each sit on an eight-aligned block, so the low address
    // bits pick one directly and the read path holds no subtractor.
    always_comb begin
        trim_read = '0;
        for (int i = 0; i < 7; i++)
            if (reg_addr[2:0] == 3'(i)) trim_read = trims[5 * i +: 5];
        code_read = codes[8 * reg_addr[2:0] +: 8];
    end

endmodule
