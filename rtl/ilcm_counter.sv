// ==============================================================================
// ilcm_counter.sv  DIV16 edge count over a reference-period window
// ==============================================================================

module ilcm_counter #(
    parameter int TIMEOUT = 255
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_q,
    input  logic        start,
    input  logic [9:0]  length,
    output logic        busy,
    output logic        open,
    output logic        done,
    output logic        stalled,
    output logic [11:0] count
);

    // -------------------------------------------------------------------------
    // DIV16 domain
    // -------------------------------------------------------------------------
    // These flops have no reset, because DIV16 is stopped while RST_N is low.
    // Every one of them is loaded from the window, so three DIV16 edges after
    // the reference domain leaves reset they hold known values.
    logic        window;
    logic        window_meta;
    logic        window_div;
    logic        window_last;
    logic [11:0] edges;
    logic [11:0] held;

    always_ff @(posedge div_q) begin
        window_meta <= window;
        window_div  <= window_meta;
        window_last <= window_div;

        if (!window_div)
            edges <= 12'd0;
        else if (edges != 12'hFFF)
            edges <= edges + 12'd1;

        if (window_last && !window_div)
            held <= edges;
    end

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] OPEN = 2'd1;
    localparam logic [1:0] WAIT = 2'd2;

    logic [1:0] phase;
    logic [9:0] remaining;
    logic [7:0] waited;
    logic       echo;
    logic       echo_seen;

    // The echo of window_last falls in the same DIV16 cycle that loads held,
    // so held is stable once the falling echo has crossed.
    ilcm_sync echo_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (window_last),
        .q     (echo)
    );

    assign busy = (phase != IDLE);
    assign open = window;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            window    <= 1'b0;
            remaining <= 10'd0;
            waited    <= 8'd0;
            echo_seen <= 1'b0;
            done      <= 1'b0;
            stalled   <= 1'b0;
            count     <= 12'd0;
        end else begin
            done <= 1'b0;

            case (phase)
                IDLE: begin
                    if (start) begin
                        window    <= 1'b1;
                        remaining <= length - 10'd1;
                        echo_seen <= 1'b0;
                        phase     <= OPEN;
                    end
                end
                OPEN: begin
                    if (echo)
                        echo_seen <= 1'b1;
                    if (remaining == 10'd0) begin
                        window <= 1'b0;
                        waited <= 8'd0;
                        phase  <= WAIT;
                    end else begin
                        remaining <= remaining - 10'd1;
                    end
                end
                WAIT: begin
                    if (echo)
                        echo_seen <= 1'b1;
                    if (echo_seen && !echo) begin
                        count   <= held;
                        stalled <= 1'b0;
                        done    <= 1'b1;
                        phase   <= IDLE;
                    end else if (waited == TIMEOUT[7:0]) begin
                        count   <= 12'd0;
                        stalled <= 1'b1;
                        done    <= 1'b1;
                        phase   <= IDLE;
                    end else begin
                        waited <= waited + 8'd1;
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

endmodule
