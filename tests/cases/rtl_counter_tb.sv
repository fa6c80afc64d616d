// ==============================================================================
// rtl_counter_tb.sv  DIV16 count across the clock domains
// ==============================================================================
`timescale 1ps/1ps

module rtl_counter_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_q = 1'b0;
    logic        start = 1'b0;
    logic [9:0]  length;
    logic        busy;
    logic        open;
    logic        done;
    logic        stalled;
    logic [11:0] count;

    ilcm_counter dut (.*);

    always #5000 clk = ~clk;

    // DIV16 half periods in ps, one per window; 0 stops it
    integer half [0:3];
    integer window;
    integer value;
    logic   running = 1'b0;

    always begin
        if (running && half[window] > 0) begin
            #(half[window]) div_q = ~div_q;
        end else begin
            #1000;
        end
    end

    initial begin
        if (!$value$plusargs("length=%d", value)) $fatal(1, "no +length");
        length = value[9:0];
        if (!$value$plusargs("half0=%d", value)) $fatal(1, "no +half0");
        half[0] = value;
        if (!$value$plusargs("half1=%d", value)) $fatal(1, "no +half1");
        half[1] = value;
        if (!$value$plusargs("half2=%d", value)) $fatal(1, "no +half2");
        half[2] = value;
        if (!$value$plusargs("half3=%d", value)) $fatal(1, "no +half3");
        half[3] = value;

        window = 0;
        repeat (4) @(posedge clk);
        #1200 rst_n = 1'b1;
        running = 1'b1;

        for (window = 0; window < 4; window = window + 1) begin
            repeat (20) @(posedge clk);
            #1000 start = 1'b1;
            @(posedge clk) #1000 start = 1'b0;
            @(posedge done);
            #1000 $display("window %0d count = %0d stalled = %0d", window, count, stalled);
        end
        $finish;
    end

endmodule
