// ==============================================================================
// loop_logic.sv  reference-domain logic inside the transistor loop
// ==============================================================================
// d_cosim passes one input vector and one output vector, most significant bit
// first in the instance's node lists.

`timescale 1ps/1ps

module loop_logic (
    input  wire [5:0]  in,
    output wire [25:0] out
);

    wire refb  = in[5];
    wire der1  = in[4];
    wire der2  = in[3];
    wire der3  = in[2];
    wire div_q = in[1];
    wire pol   = in[0];

    // -------------------------------------------------------------------------
    // Bring-up before the first reference edge
    // -------------------------------------------------------------------------
    // The register writes of the bring-up override are clocked by a private
    // 500 GHz clock while REF_CLK is still low, so the run starts in tracking
    // without spending reference periods on them. The manual bit is written
    // first, so PRESET is asserted for one tick only.

    parameter integer GATED_EDGE = 6;

    reg        boot;
    reg        boot_clk;
    reg        rst_n;
    reg [3:0]  reg_addr;
    reg [7:0]  reg_wdata;
    reg        reg_we;
    wire [7:0] reg_rdata;

    wire clk = boot ? boot_clk : refb;

    task automatic tick;
        begin
            #1 boot_clk = 1'b1;
            #1 boot_clk = 1'b0;
        end
    endtask

    task automatic write(input [3:0] address, input [7:0] data);
        begin
            reg_addr  = address;
            reg_wdata = data;
            reg_we    = 1'b1;
            tick;
            reg_we    = 1'b0;
        end
    endtask

    // The gating counters of ACC2 and ACC3 free-run from reset. Their phase is
    // set here so that both pumps get their pulse after reference edge
    // GATED_EDGE, inside the run.
    integer gate2_goal;
    integer gate3_goal;

    initial begin
        boot      = 1'b1;
        boot_clk  = 1'b0;
        rst_n     = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        repeat (2) tick;
        rst_n = 1'b1;
        repeat (4) tick;
        `include "bringup.svh"
        gate2_goal = (core.m2 - GATED_EDGE % core.m2) % core.m2;
        gate3_goal = (8 * core.m3 - GATED_EDGE % (8 * core.m3)) % (8 * core.m3);
        repeat (2048)
            if (core.sequencer.gate2 != gate2_goal || core.sequencer.gate3 != gate3_goal)
                tick;
        boot = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Logic under test
    // -------------------------------------------------------------------------

    wire       lock, cal_fail;
    wire       en, inj_en, gear, preset, osc, sel, div_en;
    wire [3:0] band;
    wire [5:0] vrefc;
    wire [2:0] dl_code;
    wire       en1, en2, en3;

    ilcm_logic core (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .der1      (der1),
        .der2      (der2),
        .der3      (der3),
        .pol       (pol),
        .div_q     (div_q),
        .en        (en),
        .inj_en    (inj_en),
        .gear      (gear),
        .preset    (preset),
        .osc       (osc),
        .sel       (sel),
        .div_en    (div_en),
        .band      (band),
        .vrefc     (vrefc),
        .dl_code   (dl_code),
        .en1       (en1),
        .en2       (en2),
        .en3       (en3)
    );

    assign out = {lock, cal_fail, en, inj_en, gear, preset, osc, sel, div_en,
                  band, vrefc, dl_code, en1, en2, en3, boot};

endmodule
