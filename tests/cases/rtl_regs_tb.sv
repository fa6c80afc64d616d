// ==============================================================================
// rtl_regs_tb.sv  register writes, legal and illegal, through ilcm_logic
// ==============================================================================
`timescale 1ns/1ps

module rtl_regs_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic       der1 = 1'b0;
    logic       der2 = 1'b0;
    logic       der3 = 1'b0;
    logic       pol = 1'b1;
    logic       div_q = 1'b0;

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
    // Port access
    // -------------------------------------------------------------------------
    localparam logic [3:0] CTRL        = 4'h0;
    localparam logic [3:0] MODE        = 4'h1;
    localparam logic [3:0] M2          = 4'h2;
    localparam logic [3:0] M3          = 4'h3;
    localparam logic [3:0] DER2_WINDOW = 4'h4;
    localparam logic [3:0] MAN_BAND    = 4'h5;
    localparam logic [3:0] MAN_VREFC   = 4'h6;
    localparam logic [3:0] MAN_DL      = 4'h7;
    localparam logic [3:0] STATUS      = 4'h8;
    localparam logic [3:0] STATE       = 4'h9;

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic show(input string name, input logic [3:0] address);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        $display("%s = %0d", name, reg_rdata);
    endtask

    task automatic wait_cycles(input integer cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Script
    // -------------------------------------------------------------------------
    initial begin
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(4);

        show("reset_ctrl", CTRL);
        show("reset_mode", MODE);
        show("reset_m2", M2);
        show("reset_m3", M3);
        show("reset_der2_window", DER2_WINDOW);
        show("reset_status", STATUS);

        // Illegal mode, rejected without a restart
        wait_cycles(250);
        show("state_before", STATE);
        write_register(MODE, 8'd4);
        show("mode_after_4", MODE);
        show("status_after_4", STATUS);
        show("state_after_4", STATE);
        write_register(STATUS, 8'h08);
        show("status_cleared", STATUS);

        // Legal mode, restart at power-up
        write_register(MODE, 8'd5);
        show("mode_after_5", MODE);
        show("state_after_5", STATE);
        show("status_after_5", STATUS);

        // Gating ratios and loss window
        write_register(M2, 8'd0);
        show("m2_after_0", M2);
        write_register(M2, 8'd64);
        show("m2_after_64", M2);
        write_register(M3, 8'd0);
        show("m3_after_0", M3);
        write_register(M3, 8'd128);
        show("m3_after_128", M3);
        write_register(DER2_WINDOW, 8'd0);
        show("der2_window_after_0", DER2_WINDOW);
        show("status_after_zeros", STATUS);
        write_register(STATUS, 8'h08);

        // Gear override 3 is illegal
        write_register(CTRL, 8'h3F);
        show("ctrl_after_gear_3", CTRL);
        show("status_after_gear_3", STATUS);
        write_register(STATUS, 8'h08);

        // Write to a read-only address
        write_register(STATE, 8'h00);
        show("status_after_read_only", STATUS);
        write_register(STATUS, 8'h08);
        show("status_end", STATUS);

        // Bring-up override
        write_register(MAN_BAND, 8'd3);
        write_register(MAN_VREFC, 8'd21);
        write_register(MAN_DL, 8'd5);
        write_register(CTRL, 8'h4F);
        wait_cycles(3);
        show("state_manual", STATE);
        $display("manual_band = %0d", band);
        $display("manual_vrefc = %0d", vrefc);
        $display("manual_dl_code = %0d", dl_code);
        $display("manual_inj_en = %0d", inj_en);
        $display("manual_preset = %0d", preset);
        $display("manual_en1 = %0d", en1);

        // Disable
        write_register(CTRL, 8'h0E);
        wait_cycles(3);
        show("state_disabled", STATE);
        $display("disabled_en = %0d", en);
        $display("disabled_inj_en = %0d", inj_en);
        $finish;
    end

endmodule
