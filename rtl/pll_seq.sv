// Start-up sequencer and band search
`timescale 1ns / 1ps

module pll_seq #(
    parameter int WIDTH = 8,
    parameter int BIAS_CYCLES = 32,
    parameter int SETTLE_CYCLES = 8,
    parameter int COUNT_CYCLES = 32,
    parameter int REACH = 8,
    parameter int NO_FB_COUNT = 4,
    parameter int EN_LOW_CYCLES = 4,
    parameter int ACQUIRE_CYCLES = 256,
    parameter int RELOCKS = 2,
    parameter int LOCK_HELD_CYCLES = 4096
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             enable,
    input  logic             restart,
    input  logic             auto_relock,
    input  logic             override,
    input  logic [2:0]       band_override,

    input  logic [WIDTH-1:0] fb_count,
    input  logic             lock,
    input  logic             lock_lost,
    input  logic             ref_lost,

    output logic             ring_enable,
    output logic             fast,
    output logic             loop_enable,
    output logic             pfd_enable,
    output logic [2:0]       band,
    output logic             locked,
    output logic             fail,
    output logic [1:0]       cause,
    output logic [2:0]       state_code,
    output logic             lol_event,
    output logic             reflost_event
);

    typedef enum logic [2:0] {
        OFF      = 3'd0,
        BIAS     = 3'd1,
        SEARCH   = 3'd2,
        ACQUIRE  = 3'd3,
        LOCKED   = 3'd4,
        HOLDOVER = 3'd5,
        FAILED   = 3'd6,
        RETRY    = 3'd7
    } state_t;

    localparam logic [1:0] CAUSE_LOST = 2'd0, CAUSE_LOW = 2'd1, CAUSE_HIGH = 2'd2, CAUSE_NO_FB = 2'd3;
    localparam logic [WIDTH-1:0] TARGET = WIDTH'(COUNT_CYCLES);
    localparam logic [8:0] SETTLE_END = 9'(SETTLE_CYCLES - 1);
    localparam logic [8:0] COUNT_END = 9'(SETTLE_CYCLES + COUNT_CYCLES - 1);
    localparam logic [2:0] FIRST_TRIAL = 3'd4;

    // An override holds its band from the restart on
    logic [2:0] first_band;

    assign first_band = override ? band_override : FIRST_TRIAL;

    state_t           state, state_next;
    logic [8:0]       tick, tick_next;
    logic [1:0]       step, step_next;
    logic [2:0]       band_next, last_band, last_band_next;
    logic [WIDTH-1:0] count_start, count_start_next, last_count, last_count_next;
    logic             retried, retried_next;
    logic [1:0]       relocks, relocks_next, relocks_now;
    logic             fail_next;
    logic [1:0]       cause_next;
    logic             lol_next, reflost_next;

    // Count of the window, and its distance from the target
    logic [WIDTH-1:0] count;

    assign count = fb_count - count_start;

    function automatic logic [WIDTH-1:0] error_of(input logic [WIDTH-1:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    // Band kept at the end of the search; a tie keeps the lower band
    logic [2:0]       kept_band;
    logic [WIDTH-1:0] kept_count;
    logic             take_last, search_done;

    assign take_last   = error_of(last_count) < error_of(count) ||
                         (error_of(last_count) == error_of(count) && last_band < band);
    assign kept_band   = step == 2'd3 && take_last ? last_band : band;
    assign kept_count  = step == 2'd3 && take_last ? last_count : count;
    assign search_done = step == 2'd3 || (step == 2'd2 && count <= TARGET && band == 3'd7);

    logic band_top;

    assign band_top = band[2];

    // Relocks are forgiven once LOCK has held LOCK_HELD_CYCLES, so that only losses that
    // follow one another add up to FAIL; a holdover drops LOCK and restarts the count
    localparam int HELD_WIDTH = $clog2(LOCK_HELD_CYCLES);
    localparam logic [HELD_WIDTH-1:0] HELD_END = HELD_WIDTH'(LOCK_HELD_CYCLES - 1);

    logic [HELD_WIDTH-1:0] held, held_next;

    assign held_next   = state != LOCKED ? '0 : held == HELD_END ? held : held + 1'b1;
    assign relocks_now = state == LOCKED && held == HELD_END ? 2'd0 : relocks;

    // Loss of lock: a slip, PERR held, or no lock within the acquire time
    logic loss;

    assign loss = !ref_lost && ((state == LOCKED && lock_lost) ||
                                (state == ACQUIRE && !lock && tick == 9'(ACQUIRE_CYCLES)));

    // Outputs
    assign ring_enable = state != OFF && state != RETRY;
    assign fast        = state == BIAS || state == RETRY;
    assign loop_enable = state == ACQUIRE || state == LOCKED || state == HOLDOVER;
    assign pfd_enable  = (state == ACQUIRE && tick != 9'd0) || state == LOCKED;
    assign locked      = state == LOCKED;
    assign state_code  = state;

    // Next state
    always_comb begin
        state_next       = state;
        tick_next        = tick + 1'b1;
        step_next        = step;
        band_next        = band;
        count_start_next = count_start;
        last_count_next  = last_count;
        last_band_next   = last_band;
        retried_next     = retried;
        relocks_next     = relocks_now;
        fail_next        = fail;
        cause_next       = cause;
        lol_next         = 1'b0;
        reflost_next     = 1'b0;

        case (state)
            OFF: tick_next = '0;

            // Bias with FAST; after a retry, count the same band again
            BIAS:
                if (tick == 9'(BIAS_CYCLES - 1)) begin
                    state_next = SEARCH;
                    tick_next  = '0;
                    if (!retried) begin
                        step_next = '0;
                        band_next = first_band;
                    end
                end

            // Settle, count, decide one bit; then count the neighbour
            SEARCH:
                if (ref_lost) begin
                    tick_next = '0;
                    step_next = '0;
                    band_next = first_band;
                end else if (override) begin
                    state_next = ACQUIRE;
                    tick_next  = '0;
                    band_next  = band_override;
                end else if (tick == SETTLE_END) begin
                    count_start_next = fb_count;
                end else if (tick == COUNT_END) begin
                    tick_next = '0;
                    step_next = step + 1'b1;
                    if (count < WIDTH'(NO_FB_COUNT)) begin
                        step_next = step;
                        if (!retried) begin
                            state_next   = RETRY;
                            retried_next = 1'b1;
                        end else begin
                            state_next = FAILED;
                            fail_next  = 1'b1;
                            cause_next = CAUSE_NO_FB;
                        end
                    end else if (search_done) begin
                        band_next = kept_band;
                        if (kept_count + WIDTH'(REACH) < TARGET) begin
                            state_next = FAILED;
                            fail_next  = 1'b1;
                            cause_next = CAUSE_LOW;
                        end else if (kept_count > TARGET + WIDTH'(REACH)) begin
                            state_next = FAILED;
                            fail_next  = 1'b1;
                            cause_next = CAUSE_HIGH;
                        end else
                            state_next = ACQUIRE;
                    end else begin
                        // A count above the target clears the bit on trial
                        case (step)
                            2'd0: band_next = {count <= TARGET, 2'b10};
                            2'd1: band_next = {band_top, count <= TARGET, 1'b1};
                            default: begin
                                last_count_next = count;
                                last_band_next  = band;
                                band_next       = count > TARGET ? band - 1'b1 : band + 1'b1;
                            end
                        endcase
                    end
                end

            // EN low once, then bias again with FAST
            RETRY:
                if (tick == 9'(EN_LOW_CYCLES - 1)) begin
                    state_next = BIAS;
                    tick_next  = '0;
                end

            // Loop closed; PFDEN follows LOOPEN by one cycle
            ACQUIRE:
                if (lock && !ref_lost)
                    state_next = LOCKED;

            LOCKED: tick_next = tick;

            // PFD off, Vd held until REF is back
            HOLDOVER:
                if (!ref_lost) begin
                    state_next = ACQUIRE;
                    tick_next  = '0;
                end

            default: tick_next = tick;
        endcase

        // REF lost with the loop closed: holdover on the same band
        if ((state == ACQUIRE || state == LOCKED) && ref_lost) begin
            state_next   = HOLDOVER;
            tick_next    = '0;
            lol_next     = 1'b1;
            reflost_next = 1'b1;
        end

        // Search again, at most RELOCKS times; without AUTO_RELOCK stay closed
        if (loss) begin
            lol_next = 1'b1;
            if (!auto_relock) begin
                state_next = ACQUIRE;
                tick_next  = 9'd1;
            end else if (relocks_now == 2'(RELOCKS)) begin
                state_next = FAILED;
                fail_next  = 1'b1;
                cause_next = CAUSE_LOST;
            end else begin
                relocks_next = relocks_now + 1'b1;
                state_next   = SEARCH;
                tick_next    = '0;
                step_next    = '0;
                band_next    = first_band;
            end
        end

        // Restart on a register write; EN low turns everything off
        if (!enable) begin
            state_next = OFF;
            tick_next  = '0;
        end else if (restart || state == OFF) begin
            state_next   = BIAS;
            tick_next    = '0;
            step_next    = '0;
            band_next    = first_band;
            retried_next = 1'b0;
            relocks_next = '0;
            fail_next    = 1'b0;
            cause_next   = CAUSE_LOST;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= BIAS;
            tick          <= '0;
            step          <= '0;
            band          <= FIRST_TRIAL;
            count_start   <= '0;
            last_count    <= '0;
            last_band     <= '0;
            retried       <= 1'b0;
            relocks       <= '0;
            held          <= '0;
            fail          <= 1'b0;
            cause         <= CAUSE_LOST;
            lol_event     <= 1'b0;
            reflost_event <= 1'b0;
        end else begin
            state         <= state_next;
            tick          <= tick_next;
            step          <= step_next;
            band          <= band_next;
            count_start   <= count_start_next;
            last_count    <= last_count_next;
            last_band     <= last_band_next;
            retried       <= retried_next;
            relocks       <= relocks_next;
            held          <= held_next;
            fail          <= fail_next;
            cause         <= cause_next;
            lol_event     <= lol_next;
            reflost_event <= reflost_next;
        end

endmodule
