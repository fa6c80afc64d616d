// ==============================================================================
// ilcm_logic.sv  reference-domain logic of the clock multiplier
// ==============================================================================

module ilcm_logic (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       lock,
    output logic       cal_fail,

    input  logic       der1,
    input  logic       der2,
    input  logic       der3,
    input  logic       pol,
    input  logic       div_q,

    output logic       en,
    output logic       inj_en,
    output logic       gear,
    output logic       preset,
    output logic       osc,
    output logic       sel,
    output logic       div_en,
    output logic [3:0] band,
    output logic [5:0] vrefc,
    output logic [2:0] dl_code,
    output logic       en1,
    output logic       en2,
    output logic       en3
);

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------
    logic rst_sync_n;

    ilcm_reset_sync reset_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // -------------------------------------------------------------------------
    // Asynchronous inputs
    // -------------------------------------------------------------------------
    logic der1_sync;
    logic der2_sync;
    logic der3_sync;
    logic pol_sync;

    ilcm_sync der1_sync_flops (.clk(clk), .rst_n(rst_sync_n), .d(der1), .q(der1_sync));
    ilcm_sync der2_sync_flops (.clk(clk), .rst_n(rst_sync_n), .d(der2), .q(der2_sync));
    ilcm_sync der3_sync_flops (.clk(clk), .rst_n(rst_sync_n), .d(der3), .q(der3_sync));
    ilcm_sync pol_sync_flops  (.clk(clk), .rst_n(rst_sync_n), .d(pol),  .q(pol_sync));

    // -------------------------------------------------------------------------
    // DIV16 window counter
    // -------------------------------------------------------------------------
    logic        count_start;
    logic [9:0]  count_length;
    logic        count_busy;
    logic        count_open;
    logic        count_done;
    logic        count_stalled;
    logic [11:0] count_value;

    ilcm_counter counter (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .div_q       (div_q),
        .start       (count_start),
        .length      (count_length),
        .busy        (count_busy),
        .open        (count_open),
        .done        (count_done),
        .stalled     (count_stalled),
        .count       (count_value)
    );

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic        enable;
    logic        cal_freq;
    logic        cal_offset;
    logic        cal_slope;
    logic [1:0]  gear_override;
    logic        manual;
    logic [2:0]  mode;
    logic [7:0]  m2;
    logic [7:0]  m3;
    logic [7:0]  der2_window;
    logic [3:0]  man_band;
    logic [5:0]  man_vrefc;
    logic [2:0]  man_dl;
    logic        mode_written;
    logic        slope_settled;
    logic [1:0]  attempts;
    logic        unreachable;
    logic [3:0]  state;
    logic [11:0] last_count;
    logic [1:0]  last_window;
    logic [6:0]  der1_ones;
    logic [6:0]  der2_ones;

    ilcm_regs regs (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .cal_freq      (cal_freq),
        .cal_offset    (cal_offset),
        .cal_slope     (cal_slope),
        .gear_override (gear_override),
        .manual        (manual),
        .mode          (mode),
        .m2            (m2),
        .m3            (m3),
        .der2_window   (der2_window),
        .man_band      (man_band),
        .man_vrefc     (man_vrefc),
        .man_dl        (man_dl),
        .mode_written  (mode_written),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .slope_settled (slope_settled),
        .attempts      (attempts),
        .unreachable   (unreachable),
        .state         (state),
        .injection     (inj_en),
        .acquisition   (gear),
        .polarity      (pol_sync),
        .stalled       (count_stalled),
        .band          (band),
        .dl_code       (dl_code),
        .vrefc         (vrefc),
        .count_low     (last_count[7:0]),
        .count_high    (last_count[11:8]),
        .window        (last_window),
        .der1_ones     (der1_ones),
        .der2_ones     (der2_ones)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    ilcm_sequencer sequencer (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .cal_freq      (cal_freq),
        .cal_offset    (cal_offset),
        .cal_slope     (cal_slope),
        .gear_override (gear_override),
        .manual        (manual),
        .mode          (mode),
        .mode_written  (mode_written),
        .m2            (m2),
        .m3            (m3),
        .der2_window   (der2_window),
        .man_band      (man_band),
        .man_vrefc     (man_vrefc),
        .man_dl        (man_dl),
        .der1          (der1_sync),
        .der2          (der2_sync),
        .der3          (der3_sync),
        .pol           (pol_sync),
        .count_start   (count_start),
        .count_length  (count_length),
        .count_busy    (count_busy),
        .count_open    (count_open),
        .count_done    (count_done),
        .count_value   (count_value),
        .en            (en),
        .inj_en        (inj_en),
        .gear          (gear),
        .preset        (preset),
        .osc           (osc),
        .sel           (sel),
        .div_en        (div_en),
        .band          (band),
        .vrefc         (vrefc),
        .dl_code       (dl_code),
        .en1           (en1),
        .en2           (en2),
        .en3           (en3),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .slope_settled (slope_settled),
        .attempts      (attempts),
        .unreachable   (unreachable),
        .state         (state),
        .last_count    (last_count),
        .last_window   (last_window),
        .der1_ones     (der1_ones),
        .der2_ones     (der2_ones)
    );

endmodule
