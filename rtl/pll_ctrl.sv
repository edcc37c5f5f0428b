// PLL control logic
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        REF,
    input  logic        FB,
    input  logic        PERR,
    input  logic        RSTN,

    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [3:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    output logic        EN,
    output logic        FAST,
    output logic        LOOPEN,
    output logic        PFDEN,
    output logic [2:0]  B,
    output logic        R6,
    output logic        R7,
    output logic        R8,
    output logic [3:0]  D,
    output logic        OE,
    output logic        LOCK
);

    localparam int WIDTH = 8;

    // Reset: asserted with RSTN, released on REF
    logic [1:0] reset_pipe;
    logic       rst_n;

    always_ff @(posedge REF or negedge RSTN)
        if (!RSTN) reset_pipe <= 2'b00;
        else       reset_pipe <= {reset_pipe[0], 1'b1};

    assign rst_n = reset_pipe[1];

    // FB count and REF watchdog
    logic [WIDTH-1:0] fb_count;
    logic             ref_lost, ref_lost_sync;

    pll_fcount #(.WIDTH(WIDTH)) fcount (
        .ref_clk       (REF),
        .ref_rst_n     (rst_n),
        .fb_clk        (FB),
        .rst_n         (RSTN),
        .fb_count      (fb_count),
        .ref_lost      (ref_lost),
        .ref_lost_sync (ref_lost_sync)
    );

    // Registers
    logic       enable, auto_relock, oe_force, override, restart;
    logic [1:0] ratio;
    logic [2:0] band_override;
    logic       fail, lol_event, reflost_event;
    logic [1:0] cause;
    logic [2:0] state_code;
    logic       lock, lock_lost, ref_gap;

    pll_regs regs (
        .clk         (REF),
        .rst_n       (rst_n),
        .psel        (PSEL),
        .penable     (PENABLE),
        .pwrite      (PWRITE),
        .paddr       (PADDR),
        .pwdata      (PWDATA),
        .prdata      (PRDATA),
        .pready      (PREADY),
        .pslverr     (PSLVERR),
        .lock        (LOCK),
        .fail        (fail),
        .cause       (cause),
        .lock_lost   (lol_event),
        .ref_lost    (reflost_event),
        .ref_gap     (ref_gap),
        .band_now    (B),
        .state       (state_code),
        .enable      (enable),
        .ratio       (ratio),
        .auto_relock (auto_relock),
        .oe_force    (oe_force),
        .override    (override),
        .band        (band_override),
        .trim        (D),
        .restart     (restart)
    );

    // Sequencer
    logic ring_enable, pfd_enable, locked;

    pll_seq #(.WIDTH(WIDTH)) seq (
        .clk           (REF),
        .rst_n         (rst_n),
        .enable        (enable),
        .restart       (restart),
        .auto_relock   (auto_relock),
        .override      (override),
        .band_override (band_override),
        .fb_count      (fb_count),
        .lock          (lock),
        .lock_lost     (lock_lost),
        .ref_lost      (ref_lost_sync),
        .ring_enable   (ring_enable),
        .fast          (FAST),
        .loop_enable   (LOOPEN),
        .pfd_enable    (pfd_enable),
        .band          (B),
        .locked        (locked),
        .fail          (fail),
        .cause         (cause),
        .state_code    (state_code),
        .lol_event     (lol_event),
        .reflost_event (reflost_event)
    );

    // Lock detector
    pll_lockdet #(.WIDTH(WIDTH)) lockdet (
        .clk       (REF),
        .rst_n     (rst_n),
        .fb_count  (fb_count),
        .perr      (PERR),
        .active    (pfd_enable),
        .lock      (lock),
        .lock_lost (lock_lost),
        .ref_gap   (ref_gap)
    );

    // Outputs; the FB-domain watchdog acts at once, without REF
    assign EN     = enable && ring_enable;
    assign PFDEN  = pfd_enable && !ref_lost;
    assign LOCK   = locked && lock && !ref_lost && !fail;
    assign OE     = LOCK || oe_force;
    assign R6     = ratio == 2'd0;
    assign R7     = ratio == 2'd1;
    assign R8     = ratio == 2'd2;

endmodule
