`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] code,
    output logic       half,
    output logic       fb_on,
    output logic       ref_on,
    output logic       strobe,
    output logic       done
);

    // schedule, in clock edges counted from reset release
    localparam int SEARCH_FIRST = 9;
    localparam int SEARCH_LAST = 56;
    localparam int PRESET_CYCLES = 3;
    localparam int STROBE_PHASE = 7;
    localparam int DONE_EDGE = 59;

    logic [5:0] edge_count;
    logic [5:0] next_count;
    logic [5:0] search_step;
    logic [2:0] phase;
    logic       searching;
    logic [5:0] trial_bit;
    logic       clock_enable;
    logic       gated_clk;

    // clock gate, closed after done
    // instantiated because the flow's platform keeps sg13g2_lgcp_1 out of synthesis
    assign clock_enable = !done;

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
            trial_bit <= 6'b100000;
            code <= 6'b100000;
            half <= 1'b1;
            fb_on <= 1'b1;
            ref_on <= 1'b0;
            strobe <= 1'b0;
            done <= 1'b0;
        end else begin
            edge_count <= next_count;

            // decision at the end of the strobe cycle
            if (strobe) begin
                code <= (code & ~(decision ? trial_bit : 6'b0)) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
            end

            fb_on <= !searching || phase < 3'(PRESET_CYCLES);
            ref_on <= searching && phase >= 3'(PRESET_CYCLES);
            strobe <= searching && phase == 3'(STROBE_PHASE);
            half <= next_count <= 6'(SEARCH_LAST);
            done <= next_count == 6'(DONE_EDGE) && trial_bit == 6'b0;
        end
    end

endmodule
