// ==============================================================================
// rtl_sequence_tb.sv  ilcm_logic around a behavioural ring and delay line
// ==============================================================================
`timescale 1ps/1fs

module rtl_sequence_tb;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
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

    always #5000 clk = ~clk;

    // -------------------------------------------------------------------------
    // Plant
    // -------------------------------------------------------------------------
    // Ring from 1169 MHz at band 0 and VREG 1.2 V, slower by 10 percent of the
    // band-0 period a band; delay line 1.95 to 4.68 ns over its code. VC1 is
    // held inside 0.4 to 1.4 V, so a drifting ring needs coarse VREFC steps.
    real    band_scale;
    real    drift;
    real    growth = 1.0;
    integer vrefc_low = 63;
    integer vrefc_high = 0;
    real    tau_scale;
    integer ratio;
    integer stop_periods;
    integer seed = 1;
    real    vc1 = 0.9;
    real    vc2 = 0.9;
    real    ring;
    real    tau;
    real    period_error;
    real    line_error;
    integer period = 0;
    integer lock_period = -1;

    function automatic real ring_hz(input integer code, input integer supply, input real fine);
        real vreg;
        vreg    = 1.0 + 0.45 * supply / 63.0 + (fine - 0.9) / 8.0;
        ring_hz = growth * band_scale * 1169e6 * (vreg / 1.2) ** 2.2 / (1.0 + 0.1 * code);
    endfunction

    function automatic real tau_s(input integer code, input real control);
        tau_s = tau_scale * (1.95e-9 + 0.39e-9 * code) * (1.0 - 0.1 * (control - 0.9));
    endfunction

    function automatic real noise_s;
        noise_s = 1e-12 * $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    // DER1 = 1 for a short ring period and moves VC1 down; DER2 = 1 for a
    // long line and moves VC2 up, which shortens it.
    always @(posedge clk) begin
        ring         = ring_hz(band, vrefc, vc1);
        tau          = tau_s(dl_code, vc2);
        period_error = 1.0 / ring - 10e-9 / ratio;
        if (inj_en)
            period_error = 0.02 * period_error;
        line_error   = tau - 2.0 * 10e-9 / ratio;

        der1 <= (-(ratio - 2) * period_error - line_error + noise_s()) > 0.0;
        der2 <= (line_error - 2.0 * period_error + noise_s()) > 0.0;
        der3 <= $dist_uniform(seed, 0, 1);

        if (preset) begin
            vc1 = 0.9;
            vc2 = 0.9;
        end
        if (en1) vc1 = vc1 - (der1 ? 1.0 : -1.0) * (gear ? 8.0 : 1.0) * 90e-6;
        if (en2) vc2 = vc2 + (der2 ? 1.0 : -1.0) * (gear ? 8.0 : 1.0) * 500e-6;
        if (vc1 < 0.4) vc1 = 0.4;
        if (vc1 > 1.4) vc1 = 1.4;

        if (lock_period >= 0) begin
            growth = growth * (1.0 + drift);
            if (vrefc < vrefc_low)  vrefc_low = vrefc;
            if (vrefc > vrefc_high) vrefc_high = vrefc;
        end

        period = period + 1;
        if (lock && lock_period < 0)
            lock_period = period;
    end

    // DIV16 output from the ring, or from the line closed into a ring
    real half;

    always begin
        if (div_en) begin
            half = sel ? 16.0 * tau_s(dl_code, vc2) : 8.0 / ring_hz(band, vrefc, vc1);
            #(half * 1e12) div_q = ~div_q;
        end else begin
            #1000;
        end
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("ratio=%d", ratio))             ratio = 7;
        if (!$value$plusargs("band_scale=%f", band_scale))   band_scale = 1.0;
        if (!$value$plusargs("tau_scale=%f", tau_scale))     tau_scale = 1.0;
        if (!$value$plusargs("stop=%d", stop_periods))       stop_periods = 10000;
        if (!$value$plusargs("drift=%f", drift))             drift = 0.0;

        #22000 rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // The behavioural ring's ACC2 step was sized for an update every 16 periods
        @(negedge clk);
        reg_addr  = 4'h2;
        reg_wdata = 8'd16;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;

        if (ratio != 7) begin
            @(negedge clk);
            reg_addr  = 4'h1;
            reg_wdata = ratio[7:0];
            reg_we    = 1'b1;
            @(negedge clk);
            reg_we    = 1'b0;
        end

        wait (period >= stop_periods);
        @(negedge clk) reg_addr = 4'h8;
        @(negedge clk);
        @(negedge clk);
        $display("lock_period = %0d", lock_period);
        $display("lock = %0d", lock);
        $display("cal_fail = %0d", cal_fail);
        $display("status = %0d", reg_rdata);
        $display("band = %0d", band);
        $display("vrefc = %0d", vrefc);
        $display("dl_code = %0d", dl_code);
        $display("ring_khz = %0d", $rtoi(ring / 1e3));
        $display("tau_fs = %0d", $rtoi(tau * 1e15));
        $display("vrefc_low = %0d", vrefc_low);
        $display("vrefc_high = %0d", vrefc_high);
        $finish;
    end

endmodule
