// ==============================================================================
// ilcm_search.sv  successive approximation on window counts
// ==============================================================================

module ilcm_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  bits,
    input  logic        falling,
    input  logic        result,
    input  logic [12:0] count,
    input  logic [12:0] target,
    output logic [5:0]  code,
    output logic [2:0]  trial_bit,
    output logic        active,
    output logic        done,
    output logic        final_keep,
    output logic [12:0] final_count
);

    // -------------------------------------------------------------------------
    // Trial bookkeeping
    // -------------------------------------------------------------------------
    logic [5:0]  trial;
    logic [5:0]  kept;
    logic        keep_valid;
    logic [5:0]  keep_code;
    logic [12:0] keep_diff;
    logic [12:0] keep_count;
    logic        drop_valid;
    logic [5:0]  drop_code;
    logic [12:0] drop_diff;
    logic [12:0] drop_count;

    // -------------------------------------------------------------------------
    // Decision on the current trial
    // -------------------------------------------------------------------------
    logic        keep_now;
    logic [12:0] diff_now;
    logic [5:0]  kept_next;
    logic        keep_better;
    logic        drop_better;
    logic        keep_valid_next;
    logic        drop_valid_next;
    logic [5:0]  keep_code_next;
    logic [12:0] keep_diff_next;
    logic [12:0] keep_count_next;
    logic [5:0]  drop_code_next;
    logic [12:0] drop_diff_next;
    logic [12:0] drop_count_next;

    // A trial bit is kept while the ring is still on the far side of the
    // target, so the result is the last code before the count crosses it.
    always_comb begin
        if (falling)
            keep_now = (count >= target);
        else
            keep_now = (count <= target);

        diff_now  = (count >= target) ? (count - target) : (target - count);
        kept_next = keep_now ? (kept | trial) : kept;

        keep_better = keep_now && (!keep_valid || diff_now <= keep_diff);
        drop_better = !keep_now && (!drop_valid || diff_now < drop_diff);

        keep_valid_next = keep_valid || keep_now;
        drop_valid_next = drop_valid || !keep_now;
        keep_code_next  = keep_better ? code : keep_code;
        keep_diff_next  = keep_better ? diff_now : keep_diff;
        keep_count_next = keep_better ? count : keep_count;
        drop_code_next  = drop_better ? code : drop_code;
        drop_diff_next  = drop_better ? diff_now : drop_diff;
        drop_count_next = drop_better ? count : drop_count;
    end

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= 6'd0;
            trial       <= 6'd0;
            trial_bit   <= 3'd0;
            kept        <= 6'd0;
            active      <= 1'b0;
            done        <= 1'b0;
            final_keep  <= 1'b0;
            final_count <= 13'd0;
            keep_valid  <= 1'b0;
            keep_code   <= 6'd0;
            keep_diff   <= 13'd0;
            keep_count  <= 13'd0;
            drop_valid  <= 1'b0;
            drop_code   <= 6'd0;
            drop_diff   <= 13'd0;
            drop_count  <= 13'd0;
        end else begin
            done <= 1'b0;

            if (start) begin
                trial      <= 6'd1 << (bits - 3'd1);
                code       <= 6'd1 << (bits - 3'd1);
                trial_bit  <= bits - 3'd1;
                kept       <= 6'd0;
                active     <= 1'b1;
                keep_valid <= 1'b0;
                drop_valid <= 1'b0;
            end else if (active && result) begin
                kept       <= kept_next;
                keep_valid <= keep_valid_next;
                keep_code  <= keep_code_next;
                keep_diff  <= keep_diff_next;
                keep_count <= keep_count_next;
                drop_valid <= drop_valid_next;
                drop_code  <= drop_code_next;
                drop_diff  <= drop_diff_next;
                drop_count <= drop_count_next;

                if (trial == 6'd1) begin
                    active <= 1'b0;
                    done   <= 1'b1;

                    // Nearer of the two codes that bracket the target; with
                    // every trial on one side the end code stands, unmeasured
                    // when it is 0.
                    if (keep_valid_next && drop_valid_next && drop_diff_next < keep_diff_next) begin
                        code        <= drop_code_next;
                        final_keep  <= 1'b0;
                        final_count <= drop_count_next;
                    end else if (keep_valid_next) begin
                        code        <= keep_code_next;
                        final_keep  <= 1'b1;
                        final_count <= keep_count_next;
                    end else begin
                        code        <= kept_next;
                        final_keep  <= 1'b0;
                        final_count <= 13'd0;
                    end
                end else begin
                    trial     <= trial >> 1;
                    trial_bit <= trial_bit - 3'd1;
                    code      <= kept_next | (trial >> 1);
                end
            end
        end
    end

endmodule
