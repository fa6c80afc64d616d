// =============================================================================
// bench_top.sv  cocotb harness around the reference-domain logic
// =============================================================================
`timescale 1ps/1ps

module bench_top;

  // ---------------------------------------------------------------------------
  // Reference clock and register port
  // ---------------------------------------------------------------------------
  reg        clk       = 1'b1;
  reg        rst_n     = 1'b1;
  reg  [3:0] reg_addr  = 4'd0;
  reg  [7:0] reg_wdata = 8'd0;
  reg        reg_we    = 1'b0;
  wire [7:0] reg_rdata;

  // Rising edges at every 10 ns from 10 ns on
  always #5000 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Analog-side signals
  // ---------------------------------------------------------------------------
  reg        der1  = 1'b0;
  reg        der2  = 1'b0;
  reg        der3  = 1'b0;
  reg        pol   = 1'b0;
  reg        div_q = 1'b0;

  wire       lock, cal_fail;
  wire       en, inj_en, gear, preset, osc, sel, div_en;
  wire [3:0] band;
  wire [5:0] vrefc;
  wire [2:0] dl_code;
  wire       en1, en2, en3;

  ilcm_logic dut (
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

  // ---------------------------------------------------------------------------
  // Outputs, read once a period
  // ---------------------------------------------------------------------------
  wire [32:0] outputs = {reg_rdata, band, vrefc, dl_code, lock, cal_fail, en, inj_en,
                         gear, preset, osc, sel, div_en, en1, en2, en3};

  // ---------------------------------------------------------------------------
  // Plant events, written once a period
  // ---------------------------------------------------------------------------
  // Slots of 16 bits: 0 sequence, 1 levels and div_q event count, 2..5 delays
  // of der1 der2 der3 pol, 6..13 delays of div_q events, all in ps from now.
  // Every assignment carries its own delay, so events may run into the next
  // period without being cancelled by the next write.
  reg [223:0] stimulus = 224'd0;

  integer slot;

  always @(stimulus[15:0]) begin
    der1 <= #(stimulus[47:32]) stimulus[16];
    der2 <= #(stimulus[63:48]) stimulus[17];
    der3 <= #(stimulus[79:64]) stimulus[18];
    pol  <= #(stimulus[95:80]) stimulus[19];
    for (slot = 0; slot < 8; slot = slot + 1)
      if (slot < stimulus[23:20])
        div_q <= #(stimulus[96 + 16*slot +: 16]) stimulus[24 + slot];
  end

endmodule
