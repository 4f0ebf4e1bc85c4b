`timescale 1ns / 1ps
`include "buffer_model_tt_1p20V_27C.svh"

module buffer_linearity_tb;

    localparam real SETTLE_NS = 5000.0;

    real vref = 0.3;
    real out;
    logic [5:0] code = 6'd0;
    logic half = 1'b0;
    logic fb_on = 1'b1;
    logic ref_on = 1'b0;
    logic strobe = 1'b0;
    logic done = 1'b1;
    logic pd = 1'b0;
    logic decision;

    buffer_model #(`BUFFER_MODEL_TT_1P20V_27C, .TIME_STEP_NS(50.0)) model (.*);

    real level_mv [0:63];
    real lsb_mv;
    real dnl, inl;
    real worst_dnl = 0.0;
    real worst_inl = 0.0;
    real widest_step_mv = 0.0;
    int failures = 0;
    int pd_failures = 0;
    real level_before;

    // the follower's level at every code, half step off
    initial begin
        for (int k = 0; k < 64; k++) begin
            code = k;
            #(SETTLE_NS);
            level_mv[k] = 1e3 * (out - vref);
        end

        lsb_mv = (level_mv[63] - level_mv[0]) / 63.0;
        for (int k = 1; k < 64; k++) begin
            dnl = (level_mv[k] - level_mv[k - 1]) / lsb_mv - 1.0;
            inl = (level_mv[k] - level_mv[0]) / lsb_mv - k;
            if ($abs(dnl) > $abs(worst_dnl))
                worst_dnl = dnl;
            if ($abs(inl) > $abs(worst_inl))
                worst_inl = inl;
            if (level_mv[k] - level_mv[k - 1] > widest_step_mv)
                widest_step_mv = level_mv[k] - level_mv[k - 1];

            // a falling step or one of 2 mV leaves more than 1 mV after trim
            if (dnl <= -1.0) begin
                $display("FAIL code %0d level falls, dnl %.3f lsb", k, dnl);
                failures++;
            end
            if (level_mv[k] - level_mv[k - 1] >= 2.0) begin
                $display("FAIL code %0d step %.3f mV", k, level_mv[k] - level_mv[k - 1]);
                failures++;
            end
        end

        $display("linearity_lsb_mv = %.4f", lsb_mv);
        $display("linearity_dnl_lsb = %.4f", worst_dnl);
        $display("linearity_inl_lsb = %.4f", worst_inl);
        $display("linearity_widest_step_mv = %.4f", widest_step_mv);

        // power-down: out within 1 % of vss 1 us after pd rises, there until the wake delay has
        // run from the fall of pd, and back at its level after it
        code = 6'd32;
        #(SETTLE_NS);
        level_before = out;
        pd = 1'b1;
        #(1000.0);
        if (out > 0.01 * level_before) begin
            $display("FAIL out %.4f V 1 us into power-down", out);
            pd_failures++;
        end
        #(2000.0);
        pd = 1'b0;
        #(model.WAKE_DELAY_NS - 100.0);
        if (out > 0.01 * level_before) begin
            $display("FAIL out %.4f V before the wake delay has run", out);
            pd_failures++;
        end
        #(100.0 + SETTLE_NS);
        if ($abs(out - level_before) > 1e-4) begin
            $display("FAIL out %.4f V after the wake, %.4f V before power-down", out, level_before);
            pd_failures++;
        end

        $display("%0d passed, %0d failed", int'(failures == 0) + int'(pd_failures == 0),
                 int'(failures != 0) + int'(pd_failures != 0));
        $finish;
    end

endmodule
