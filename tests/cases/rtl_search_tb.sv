// ==============================================================================
// rtl_search_tb.sv  successive approximation against a table of counts
// ==============================================================================
`timescale 1ns/1ps

module rtl_search_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  bits;
    logic        falling;
    logic        result = 1'b0;
    logic [12:0] count = 13'd0;
    logic [12:0] target;
    logic [5:0]  code;
    logic [2:0]  trial_bit;
    logic        active;
    logic        done;
    logic        final_keep;
    logic [12:0] final_count;

    ilcm_search dut (.*);

    always #5 clk = ~clk;

    logic [12:0] table_counts [0:63];
    string       table_file;
    integer      value;
    integer      trials = 0;
    integer      limit;

    initial begin
        if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no +table");
        if (!$value$plusargs("bits=%d", value)) $fatal(1, "no +bits");
        bits = value[2:0];
        if (!$value$plusargs("falling=%d", value)) $fatal(1, "no +falling");
        falling = value[0];
        if (!$value$plusargs("target=%d", value)) $fatal(1, "no +target");
        target = value[12:0];
        $readmemh(table_file, table_counts);

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // One count per trial, four cycles after the code is applied
        limit = 0;
        while (!done && limit < 20) begin
            repeat (4) @(negedge clk);
            if (!done) begin
                $display("trial code = %0d count = %0d bit = %0d", code, table_counts[code], trial_bit);
                count  = table_counts[code];
                result = 1'b1;
                trials = trials + 1;
                @(negedge clk) result = 1'b0;
            end
            limit = limit + 1;
        end

        $display("trials = %0d", trials);
        $display("final_code = %0d", code);
        $display("final_keep = %0d", final_keep);
        $display("final_count = %0d", final_count);
        $finish;
    end

endmodule
