// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module pll_lockdet #(
    parameter int WIDTH = 8,
    parameter int CLEAN_CYCLES = 32,
    parameter int PERR_CYCLES = 64,
    parameter int PERR_BEFORE = 4,
    parameter int GAP_QUIET = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] fb_count,
    input  logic             perr,
    input  logic             active,
    output logic             lock,
    output logic             lock_lost,
    output logic             ref_gap
);

    // PERR from the PFD into REF
    logic perr_meta, perr_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            perr_meta <= 1'b0;
            perr_sync <= 1'b0;
        end else begin
            perr_meta <= perr;
            perr_sync <= perr_meta;
        end

    // PERR of the samples before this one. This sample is left out: PERR changes a reset delay
    // after a REF edge, so it still carries the compare before the gap, and the gap's own long
    // DN pulse reaches perr_sync an edge later.
    logic [PERR_BEFORE-1:0] perr_history;
    logic                   perr_before;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) perr_history <= '0;
        else        perr_history <= {perr_history[PERR_BEFORE-2:0], perr_sync};

    assign perr_before = |perr_history;

    // FB edges between the last two REF falling edges, and the running FB minus REF difference
    // One REF edge a cycle, so the difference moves by the FB edges seen less one.
    // It is held to +-4, which is all that the tests on +-1 and +-2 need.
    logic [WIDTH-1:0]  fb_count_last, fb_step;
    logic signed [3:0] difference, difference_next;
    logic signed [WIDTH+1:0] difference_wide, step_wide, sum;
    logic signed [3:0]       sum_low;
    logic slip, gap, slip_after_gap;

    assign fb_step         = fb_count - fb_count_last;
    assign difference_wide = difference;
    assign step_wide       = {2'b00, fb_step};
    assign sum             = difference_wide + step_wide - 1;
    assign sum_low         = sum[3:0];

    always_comb begin
        if (sum > 4)       difference_next = 4'sd4;
        else if (sum < -4) difference_next = -4'sd4;
        else               difference_next = sum_low;
    end

    assign slip = sum > 1 || sum < -1;

    // Two or more FB edges in one interval with PERR clear before it: REF missed a pulse.
    // The PFD then pairs REF with the FB edge before, and the loop gives back one FB cycle.
    assign gap            = fb_step >= WIDTH'(2) && !perr_before;
    assign slip_after_gap = sum > 0 || sum < -1;

    // Clean cycles before lock, PERR cycles in lock, clean cycles that end a gap
    logic [$clog2(CLEAN_CYCLES+1)-1:0] clean;
    logic [$clog2(PERR_CYCLES+1)-1:0]  perr_run;
    logic [$clog2(GAP_QUIET+1)-1:0]    quiet;
    logic                              after_gap;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fb_count_last <= '0;
            difference    <= '0;
            clean         <= '0;
            perr_run      <= '0;
            quiet         <= '0;
            after_gap     <= 1'b0;
            lock          <= 1'b0;
            lock_lost     <= 1'b0;
            ref_gap       <= 1'b0;
        end else begin
            fb_count_last <= fb_count;
            lock_lost     <= 1'b0;
            ref_gap       <= 1'b0;
            if (!active) begin
                difference <= '0;
                clean      <= '0;
                perr_run   <= '0;
                quiet      <= '0;
                after_gap  <= 1'b0;
                lock       <= 1'b0;
            end else if (!lock) begin
                // Acquire: restart the clean run and its reference on any fault
                if (perr_sync || slip) begin
                    difference <= '0;
                    clean      <= '0;
                end else begin
                    difference <= difference_next;
                    clean      <= clean + 1'b1;
                    if (clean == CLEAN_CYCLES - 1)
                        lock <= 1'b1;
                end
            end else begin
                // Locked: a slip, or PERR held past the loop's own recovery; a REF gap
                // re-zeroes the difference and is reported once PERR has stayed clear
                difference <= difference_next;
                perr_run   <= perr_sync ? perr_run + 1'b1 : '0;
                if (!after_gap && gap) begin
                    difference <= '0;
                    after_gap  <= 1'b1;
                    quiet      <= '0;
                end else if (after_gap && !perr_sync && quiet == GAP_QUIET - 1) begin
                    difference <= '0;
                    after_gap  <= 1'b0;
                    ref_gap    <= 1'b1;
                end else if (after_gap)
                    quiet <= perr_sync ? '0 : quiet + 1'b1;
                if ((after_gap ? slip_after_gap : slip && !gap) ||
                    (perr_sync && perr_run == PERR_CYCLES - 1)) begin
                    lock       <= 1'b0;
                    lock_lost  <= 1'b1;
                    difference <= '0;
                    clean      <= '0;
                    perr_run   <= '0;
                    quiet      <= '0;
                    after_gap  <= 1'b0;
                end
            end
        end

endmodule
