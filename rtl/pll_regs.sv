// APB3 registers
`timescale 1ns / 1ps

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        lock,
    input  logic        fail,
    input  logic [1:0]  cause,
    input  logic        lock_lost,
    input  logic        ref_lost,
    input  logic        ref_gap,
    input  logic [2:0]  band_now,
    input  logic [2:0]  state,

    output logic        enable,
    output logic [1:0]  ratio,
    output logic        auto_relock,
    output logic        oe_force,
    output logic        override,
    output logic [2:0]  band,
    output logic [3:0]  trim,
    output logic        restart
);

    localparam logic [1:0] CTRL = 2'd0, BAND = 2'd1, DUTY = 2'd2, STATUS = 2'd3;
    localparam logic [1:0] RATIO_REFUSED = 2'd3;

    // Decode
    logic access, write, misaligned, ratio_refused;
    logic [1:0] index;

    assign index         = paddr[3:2];
    assign misaligned    = paddr[1:0] != 2'b00;
    assign access        = psel && penable;
    assign ratio_refused = pwrite && index == CTRL && pwdata[2:1] == RATIO_REFUSED;

    assign pready  = 1'b1;
    assign pslverr = access && (misaligned || ratio_refused);
    assign write   = access && pwrite && !pslverr;

    // Control registers
    logic lol, reflost;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable      <= 1'b1;
            ratio       <= 2'd2;
            auto_relock <= 1'b1;
            oe_force    <= 1'b0;
            override    <= 1'b0;
            band        <= 3'd0;
            trim        <= 4'd0;
            restart     <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write && index == CTRL) begin
                enable      <= pwdata[0];
                ratio       <= pwdata[2:1];
                auto_relock <= pwdata[4];
                oe_force    <= pwdata[5];
                // A new ratio, RESTART or EN rising restarts the sequence
                restart <= pwdata[3] || pwdata[2:1] != ratio || (pwdata[0] && !enable);
            end
            if (write && index == BAND) begin
                override <= pwdata[4];
                band     <= pwdata[2:0];
                restart  <= 1'b1;
            end
            if (write && index == DUTY)
                trim <= pwdata[3:0];
        end

    // Sticky status; a new event wins over a clear in the same cycle. A REF gap ridden
    // through sets REFLOST alone, since LOCK was kept.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lol     <= 1'b0;
            reflost <= 1'b0;
        end else begin
            if (lock_lost || ref_lost)
                lol <= 1'b1;
            else if (write && index == STATUS && pwdata[4])
                lol <= 1'b0;
            if (ref_lost || ref_gap)
                reflost <= 1'b1;
            else if (write && index == STATUS && pwdata[4])
                reflost <= 1'b0;
        end

    // Read
    always_comb begin
        prdata = '0;
        if (psel && !misaligned)
            case (index)
                CTRL:    prdata[5:0] = {oe_force, auto_relock, 1'b0, ratio, enable};
                BAND:    prdata[4:0] = {override, 1'b0, band};
                DUTY:    prdata[3:0] = trim;
                STATUS:  prdata[14:0] = {state, 1'b0, band_now, 2'b00, reflost, lol, cause, fail, lock};
                default: prdata = '0;
            endcase
    end

endmodule
