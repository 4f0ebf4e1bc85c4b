`timescale 1ns / 1ps

module sar_logic #(
    parameter int WAKE_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       pd,
    output logic [5:0] code,
    output logic       half,
    output logic       fb_on,
    output logic       ref_on,
    output logic       strobe,
    output logic       done
);

    // schedule, in clock edges counted from reset release or from the end of the wake count
    localparam int SEARCH_FIRST = 9;
    localparam int SEARCH_LAST = 56;
    localparam int PRESET_CYCLES = 3;
    localparam int STROBE_PHASE = 7;
    localparam int DONE_EDGE = 59;
    localparam logic [5:0] MIDDLE_CODE = 6'b100000;
    localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

    logic [1:0] pd_sync;
    logic       pd_seen;
    logic       asleep;
    logic       wake_pending;
    logic       wake_reset_n;
    logic [WAKE_WIDTH-1:0] wake_count;
    logic       wake_last;
    logic       waking;
    logic       hold_step;

    logic [5:0] edge_count;
    logic [5:0] next_count;
    logic [5:0] search_step;
    logic [2:0] phase;
    logic       searching;
    logic [5:0] trial_bit;
    logic [5:0] code_reg;
    logic       half_reg;
    logic       fb_on_reg;
    logic       ref_on_reg;
    logic       strobe_reg;
    logic       calibrated;
    logic       clock_enable;
    logic       gated_clk;

    // pd synchroniser, set at once by pd and cleared on the second edge of clk after its fall
    always_ff @(posedge clk or posedge pd)
        if (pd)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};

    // pd seen since the last reset, held in a latch because the kit has no plain flip-flop with
    // both a set and a reset: transparent to its tied-high input while pd is high, cleared while
    // rst_n is low with pd low. A reset of any length thus clears whatever the synchroniser holds
    // from power-up or from a pd that falls within the reset, and pd takes precedence over rst_n.
    // The kit's cell is instantiated, as the clock gate is; its gate is pd, so no path through it
    // is timed.
    sg13g2_dlhrq_1 pd_latch (
        .D(1'b1),
        .GATE(pd),
        .RESET_B(rst_n || pd),
        .Q(pd_seen)
    );

    assign asleep = pd_seen && pd_sync[1];

    // wake count
    // the flag runs on clk itself, since it must see the synchronised fall while the gate is
    // closed; every fall of pd with rst_n high leaves it two edges of clk that find asleep high
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wake_pending <= 1'b0;
        else if (asleep)
            wake_pending <= 1'b1;
        else if (wake_last)
            wake_pending <= 1'b0;

    // asleep clears the count without a clock, and falls on an edge of clk a cycle before the
    // count's first edge
    assign wake_reset_n = rst_n && !asleep;
    assign wake_last = wake_count == WAKE_WIDTH'(WAKE_CYCLES - 1);
    assign waking = asleep || (wake_pending && !wake_last);

    always_ff @(posedge gated_clk or negedge wake_reset_n)
        if (!wake_reset_n)
            wake_count <= '0;
        else if (wake_pending && !wake_last)
            wake_count <= wake_count + 1'b1;

    // clock gate, open while calibrating or counting the wake and closed in power-down
    // instantiated because the flow's platform keeps sg13g2_lgcp_1 out of synthesis
    assign clock_enable = !asleep && (!calibrated || wake_pending);

    sg13g2_lgcp_1 clock_gate (
        .CLK(clk),
        .GATE(clock_enable),
        .GCLK(gated_clk)
    );

    // next state decode
    assign next_count = edge_count + 6'd1;
    assign search_step = next_count - 6'(SEARCH_FIRST);
    assign phase = search_step[2:0];
    assign searching = next_count >= 6'(SEARCH_FIRST) && next_count <= 6'(SEARCH_LAST);

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= '0;
            trial_bit <= MIDDLE_CODE;
            code_reg <= MIDDLE_CODE;
            half_reg <= 1'b1;
            fb_on_reg <= 1'b1;
            ref_on_reg <= 1'b0;
            strobe_reg <= 1'b0;
            calibrated <= 1'b0;
        end else if (!calibrated && waking) begin
            edge_count <= '0;
            trial_bit <= MIDDLE_CODE;
            code_reg <= MIDDLE_CODE;
            half_reg <= 1'b1;
            fb_on_reg <= 1'b1;
            ref_on_reg <= 1'b0;
            strobe_reg <= 1'b0;
        end else if (!calibrated) begin
            edge_count <= next_count;

            // decision at the end of the strobe cycle
            if (strobe_reg) begin
                code_reg <= (code_reg & ~(decision ? trial_bit : 6'b0)) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
            end

            fb_on_reg <= !searching || phase < 3'(PRESET_CYCLES);
            ref_on_reg <= searching && phase >= 3'(PRESET_CYCLES);
            strobe_reg <= searching && phase == 3'(STROBE_PHASE);
            half_reg <= next_count <= 6'(SEARCH_LAST);
            calibrated <= next_count == 6'(DONE_EDGE) && trial_bit == 6'b0;
        end
    end

    // outputs
    // pd before done forces the hold step without a clock; the registers load the same values
    // in the wake count and again on the first edge of the new calibration, so the release of
    // the force moves no output
    assign hold_step = !calibrated && (asleep || wake_pending);
    assign code = hold_step ? MIDDLE_CODE : code_reg;
    assign half = hold_step || half_reg;
    assign fb_on = hold_step || fb_on_reg;
    assign ref_on = !hold_step && ref_on_reg;
    assign strobe = !hold_step && strobe_reg;
    assign done = calibrated && !asleep && !wake_pending;

endmodule
