// FB counter and REF watchdog
`timescale 1ns / 1ps

module pll_fcount #(
    parameter int WIDTH = 8,
    parameter int REF_QUIET = 4
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             fb_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] fb_count,
    output logic             ref_lost,
    output logic             ref_lost_sync
);

    // FB-domain reset: asserted with RSTN, released on FB
    logic [1:0] fb_reset_pipe;
    logic       fb_rst_n;

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) fb_reset_pipe <= 2'b00;
        else        fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

    assign fb_rst_n = fb_reset_pipe[1];

    // Free-running Gray count of FB edges
    logic [WIDTH-1:0] fb_binary, fb_binary_next, fb_gray;

    assign fb_binary_next = fb_binary + 1'b1;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // Gray count into REF; a dead FB reads as no count
    // The first flop samples on REF's falling edge, away from FB's edges in lock (REF's duty
    // 25 to 80 %), so that each interval's count is exact there; it settles over REF's low time.
    // The second flop takes it on REF's next rising edge, which leaves whole-cycle paths to the
    // logic that reads the count.
    logic [WIDTH-1:0] fb_gray_meta, fb_gray_sync;

    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) fb_gray_meta <= '0;
        else            fb_gray_meta <= fb_gray;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) fb_gray_sync <= '0;
        else            fb_gray_sync <= fb_gray_meta;

    always_comb
        for (int i = 0; i < WIDTH; i++)
            fb_count[i] = ^(fb_gray_sync >> i);

    // Gray count of REF edges for the watchdog
    logic [3:0] ref_binary, ref_binary_next, ref_gray;

    assign ref_binary_next = ref_binary + 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_binary <= '0;
            ref_gray   <= '0;
        end else begin
            ref_binary <= ref_binary_next;
            ref_gray   <= ref_binary_next ^ (ref_binary_next >> 1);
        end

    // REF count and acknowledge into FB
    logic [3:0] ref_gray_meta, ref_gray_sync, ref_gray_last;
    logic       acknowledge_meta, acknowledge_sync;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            ref_gray_meta    <= '0;
            ref_gray_sync    <= '0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
        end else begin
            ref_gray_meta    <= ref_gray;
            ref_gray_sync    <= ref_gray_meta;
            acknowledge_meta <= ref_lost_sync;
            acknowledge_sync <= acknowledge_meta;
        end

    // Watchdog: REF missing for REF_QUIET FB cycles
    // ref_lost stays set until REF is back and the REF domain has seen it, so that
    // the REF domain enters holdover before it acts on the FB count of the gap.
    logic       ref_seen;
    logic [2:0] quiet;

    assign ref_seen = ref_gray_sync != ref_gray_last;

    always_ff @(posedge fb_clk or negedge fb_rst_n)
        if (!fb_rst_n) begin
            ref_gray_last <= '0;
            quiet         <= '0;
            ref_lost      <= 1'b0;
        end else begin
            ref_gray_last <= ref_gray_sync;
            if (ref_seen)
                quiet <= '0;
            else if (quiet != 3'(REF_QUIET))
                quiet <= quiet + 1'b1;
            if (!ref_lost && !ref_seen && quiet == 3'(REF_QUIET - 1))
                ref_lost <= 1'b1;
            else if (ref_lost && ref_seen && acknowledge_sync)
                ref_lost <= 1'b0;
        end

    // Loss of REF into REF; the synchronised flag is also the acknowledge
    logic ref_lost_meta;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_lost_meta <= 1'b0;
            ref_lost_sync <= 1'b0;
        end else begin
            ref_lost_meta <= ref_lost;
            ref_lost_sync <= ref_lost_meta;
        end

endmodule
