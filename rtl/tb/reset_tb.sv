// ==============================================================================
// reset_tb.sv  unknown outputs of ilcm_logic after reset
// ==============================================================================
`timescale 1ns/1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Settings, from the command line
    // -------------------------------------------------------------------------
    // +level=0 or +level=1 holds every input there; +level=2 holds them at 0
    // through reset and drives them from a fixed-seed LFSR after release.
    // +trace prints every output at each checked cycle.
    integer level;
    integer reset_cycles;
    integer check_cycles;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic       der1;
    logic       der2;
    logic       der3;
    logic       pol;
    logic       div_q;

    wire  [7:0] reg_rdata;
    wire        lock;
    wire        cal_fail;
    wire        en;
    wire        inj_en;
    wire        gear;
    wire        preset;
    wire        osc;
    wire        sel;
    wire        div_en;
    wire  [3:0] band;
    wire  [5:0] vrefc;
    wire  [2:0] dl_code;
    wire        en1;
    wire        en2;
    wire        en3;

    ilcm_logic dut (.*);

    always #5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    localparam int OUTPUTS = 16;

    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] now;
    integer             checked = 0;
    integer             index;

    function automatic logic bad(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    always_comb begin
        now[0]  = bad(reg_rdata);
        now[1]  = bad({7'd0, lock});
        now[2]  = bad({7'd0, cal_fail});
        now[3]  = bad({7'd0, en});
        now[4]  = bad({7'd0, inj_en});
        now[5]  = bad({7'd0, gear});
        now[6]  = bad({7'd0, preset});
        now[7]  = bad({7'd0, osc});
        now[8]  = bad({7'd0, sel});
        now[9]  = bad({7'd0, div_en});
        now[10] = bad({4'd0, band});
        now[11] = bad({2'd0, vrefc});
        now[12] = bad({5'd0, dl_code});
        now[13] = bad({7'd0, en1});
        now[14] = bad({7'd0, en2});
        now[15] = bad({7'd0, en3});
    end

    function automatic string output_name(input integer position);
        case (position)
            0:       return "reg_rdata";
            1:       return "lock";
            2:       return "cal_fail";
            3:       return "en";
            4:       return "inj_en";
            5:       return "gear";
            6:       return "preset";
            7:       return "osc";
            8:       return "sel";
            9:       return "div_en";
            10:      return "band";
            11:      return "vrefc";
            12:      return "dl_code";
            13:      return "en1";
            14:      return "en2";
            default: return "en3";
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Inputs
    // -------------------------------------------------------------------------
    logic [15:0] lfsr = 16'hACE1;

    task automatic hold(input logic value);
        reg_addr  = {4{value}};
        reg_wdata = {8{value}};
        reg_we    = value;
        der1      = value;
        der2      = value;
        der3      = value;
        pol       = value;
        div_q     = value;
    endtask

    // DIV16 is driven at a rate unrelated to the reference.
    always #7.3 if (level == 2 && rst_n) div_q = ~div_q;

    always @(negedge clk) begin
        if (level == 2 && rst_n) begin
            lfsr      = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            reg_addr  = lfsr[3:0];
            reg_wdata = lfsr[11:4];
            reg_we    = lfsr[15] & lfsr[14] & lfsr[13];
            der1      = lfsr[5];
            der2      = lfsr[9];
            der3      = lfsr[2];
            pol       = lfsr[7] | lfsr[8];
        end
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("level=%d", level))        level = 0;
        if (!$value$plusargs("reset=%d", reset_cycles)) reset_cycles = 8;
        if (!$value$plusargs("check=%d", check_cycles)) check_cycles = 2000;

        hold(level == 1);
        repeat (reset_cycles) @(posedge clk);
        #2 rst_n = 1'b1;

        repeat (check_cycles) begin
            @(negedge clk);
            #1;
            unknown = unknown | now;
            checked = checked + 1;
            if ($test$plusargs("trace"))
                $display("trace %0d %h %b %h %h %h %b", checked, reg_rdata,
                         {lock, cal_fail, en, inj_en, gear, preset, osc, sel, div_en},
                         band, vrefc, dl_code, {en1, en2, en3});
        end

        for (index = 0; index < OUTPUTS; index = index + 1)
            if (unknown[index])
                $display("unknown %s", output_name(index));
        $display("reset_check level = %0d cycles = %0d outputs = %0d", level, checked, OUTPUTS);
        $finish;
    end

endmodule
