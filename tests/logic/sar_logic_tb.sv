`timescale 1ns / 1ps
`include "buffer_model_tt_1p20V_27C.svh"

module sar_logic_tb;

    localparam real PERIOD = 1000.0;
    localparam real MODEL_STEP_NS = 50.0;
    localparam int DONE_CYCLES = 58;
    localparam int WAKE_CYCLES = 12;
    localparam int SYNC_EDGES = 2;
    localparam real MARGIN_MV = 1e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision;
    logic       pd = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       fb_on;
    logic       ref_on;
    logic       strobe;
    logic       done;

    real offset_mv = 0.0;
    real step_mv = 0.5;
    real vref = 0.3;
    real out;

    int errors = 0;
    int passed = 0;
    int failed = 0;

    sar_logic dut (.*);
    buffer_model #(`BUFFER_MODEL_TT_1P20V_27C, .TIME_STEP_NS(MODEL_STEP_NS)) model (.*);

    // the clock stops at the level it has and restarts on the same grid
    bit clock_running = 1'b1;
    always #(PERIOD / 2.0)
        if (clock_running)
            clk = !clk;

    // rising edges of the gated clock, at the pin of the gate cell, which keeps its instance
    // name in the routed netlist
    int gated_edges = 0;
    always @(posedge dut.clock_gate.GCLK)
        gated_edges++;

    // the model's offset is counted at the reset code, where the half step is on;
    // offset_mv is the offset at the middle code with it off
    task automatic set_buffer(input real offset, input real step);
        offset_mv = offset;
        step_mv = step;
        model.offset = 1e-3 * (offset - step / 2.0);
        model.weight_half = -1e-3 * step / 2.0;
        for (int k = 0; k < 6; k++)
            model.weight[k] = 1e-3 * step * (2 ** k);
    endtask

    // switch overlap on both clock phases
    int overlaps = 0;
    always @(clk)
        if (fb_on === 1'b1 && ref_on === 1'b1)
            overlaps++;

    task automatic fail(input string message);
        $display("FAIL %s", message);
        errors++;
    endtask

    localparam logic [10:0] HOLD_STEP = {6'd32, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};

    // outputs of a calibrated buffer in power-down and in its wake count
    function automatic logic [10:0] kept(input logic [5:0] held);
        return {held, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
    endfunction

    task automatic check_outputs(input string label, input logic [10:0] expected);
        if ({code, half, fb_on, ref_on, strobe, done} !== expected)
            fail($sformatf("%s code %0d half %b fb %b ref %b strobe %b done %b, expected code %0d half %b fb %b ref %b strobe %b done %b",
                           label, code, half, fb_on, ref_on, strobe, done, expected[10:5], expected[4], expected[3],
                           expected[2], expected[1], expected[0]));
    endtask

    // outputs between edges, while pd holds them
    string watching = "";
    logic [10:0] watched;
    always @(code, half, fb_on, ref_on, strobe, done)
        if (watching != "")
            check_outputs($sformatf("%s at %.3f us", watching, $realtime / 1e3), watched);

    // code at the end of the range, or -1 where a nearest code exists
    function automatic int saturated_code(real offset, real step);
        int nearest;
        nearest = int'(32.0 - offset / step);
        if (nearest < 0)
            return 0;
        if (nearest > 63)
            return 63;
        return -1;
    endfunction

    // outputs expected after rising edge n of a calibration
    function automatic logic [4:0] schedule(input int n);
        int phase;
        logic fb_expected, ref_expected, strobe_expected;
        fb_expected = 1'b1;
        ref_expected = 1'b0;
        strobe_expected = 1'b0;
        if (n >= 9 && n <= 56) begin
            phase = (n - 9) % 8;
            fb_expected = phase < 3;
            ref_expected = phase >= 3;
            strobe_expected = phase == 7;
        end
        return {fb_expected, ref_expected, strobe_expected, 1'(n <= 56), 1'(n > DONE_CYCLES)};
    endfunction

    // how a calibration starts: rst_n rises, pd falls after a power-down, or pd falls in the
    // last low phase of a reset, a fifth of a period before rst_n rises
    typedef enum {FROM_RESET, FROM_PD, FROM_PD_IN_RESET} start_t;

    task automatic release_reset(input bit pd_falls = 1'b0);
        @(negedge clk);
        if (pd_falls) begin
            #(PERIOD * 0.1);
            pd = 1'b0;
            #(PERIOD * 0.2);
        end else
            #(PERIOD * 0.3);
        rst_n = 1'b1;
    endtask

    task automatic assert_reset(input int cycles);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        check_outputs("reset state not entered at once,", HOLD_STEP);
        repeat (cycles) @(posedge clk);
    endtask

    // pd falls, unless it fell with the clock stopped; the synchroniser and the wake count keep
    // the hold step up to the edge before cycle 1 of the new calibration
    task automatic release_pd(input string label);
        if (pd) begin
            @(negedge clk);
            #(PERIOD * 0.3);
            pd = 1'b0;
        end
        watching = $sformatf("%s wake", label);
        watched = HOLD_STEP;
        for (int n = 1; n < SYNC_EDGES + WAKE_CYCLES; n++) begin
            @(posedge clk);
            #1;
            check_outputs($sformatf("%s wake edge %0d", label, n), HOLD_STEP);
        end
        watching = "";
    endtask

    // one calibration from release, edge by edge, with hold cycles after done; ideal
    // weights let the code be checked against the nearest code
    task automatic calibrate(input string label, input int stop_edge, input bit ideal = 1'b1,
                             input start_t start = FROM_RESET);
        logic [4:0] expected;
        logic [5:0] held;
        int done_edge;
        int strobes;
        real residual;
        int limit_code;

        done_edge = 0;
        strobes = 0;
        overlaps = 0;
        if (start == FROM_PD)
            release_pd(label);
        else
            release_reset(start == FROM_PD_IN_RESET);

        for (int n = 1; n <= 70; n++) begin
            @(posedge clk);
            #1;
            if (n == stop_edge)
                return;

            if (^{code, half, fb_on, ref_on, strobe, done} === 1'bx)
                fail($sformatf("%s edge %0d unknown output, code %b half %b fb %b ref %b strobe %b done %b",
                               label, n, code, half, fb_on, ref_on, strobe, done));
            expected = schedule(n);
            if ({fb_on, ref_on, strobe, half, done} !== expected)
                fail($sformatf("%s edge %0d fb ref strobe half done %b, expected %b",
                               label, n, {fb_on, ref_on, strobe, half, done}, expected));

            strobes += strobe;
            if (done === 1'b1 && done_edge == 0) begin
                done_edge = n;
                held = code;
            end
            if (done_edge != 0 && code !== held)
                fail($sformatf("%s code moved after done", label));
        end

        if (done_edge - 1 != DONE_CYCLES)
            fail($sformatf("%s done after %0d cycles", label, done_edge - 1));
        if (strobes != 6)
            fail($sformatf("%s %0d strobes", label, strobes));
        if (overlaps != 0)
            fail($sformatf("%s fb_on and ref_on both high", label));

        if (!ideal)
            return;
        residual = offset_mv + ($itor(code) - 32.0) * step_mv;
        limit_code = saturated_code(offset_mv, step_mv);
        if (limit_code >= 0 ? code !== limit_code
                            : residual > step_mv / 2.0 + MARGIN_MV || residual < -step_mv / 2.0 - MARGIN_MV)
            fail($sformatf("%s offset %.2f mV step %.3f mV code %0d residual %.3f mV",
                           label, offset_mv, step_mv, code, residual));
    endtask

    function automatic string phase_name(input bit low_phase, input bit clock_stopped);
        string name;
        name = low_phase ? "low phase" : "high phase";
        if (clock_stopped)
            name = {name, ", clock stopped"};
        return name;
    endfunction

    // pd in the step after edge stop_edge, in the clock's high or low phase, with the clock
    // running or stopped; the search starts again after the wake count
    task automatic pd_in_search(input int stop_edge, input bit low_phase, input bit clock_stopped);
        string label;
        int gated;
        label = $sformatf("pd after edge %0d in the %s", stop_edge, phase_name(low_phase, clock_stopped));
        calibrate(label, stop_edge);
        #(PERIOD * (low_phase ? 0.7 : 0.2));
        if (clock_stopped)
            clock_running = 1'b0;
        gated = gated_edges;
        pd = 1'b1;
        #1;
        check_outputs($sformatf("%s at once", label), HOLD_STEP);
        watching = label;
        watched = HOLD_STEP;

        if (clock_stopped) begin
            #(PERIOD * 20);
            pd = 1'b0;
            #(PERIOD * 20);
            clock_running = 1'b1;
        end else
            repeat (5) @(posedge clk);

        watching = "";
        if (gated_edges != gated)
            fail($sformatf("%s %0d gated clock edges in power-down", label, gated_edges - gated));
        calibrate($sformatf("%s, new calibration", label), 0, 1'b1, FROM_PD);
    endtask

    // pd after done for pd_cycles, or with the clock stopped: the code is kept, done falls at
    // once and rises on the edge that ends the wake count, and the gate opens only for the count
    task automatic pd_after_done(input string label, input bit low_phase, input bit clock_stopped, input int pd_cycles);
        logic [5:0] held;
        int gated;
        calibrate(label, 0);
        held = code;
        #(PERIOD * (low_phase ? 0.7 : 0.2));
        if (clock_stopped)
            clock_running = 1'b0;
        gated = gated_edges;
        pd = 1'b1;
        #1;
        check_outputs($sformatf("%s at once", label), kept(held));
        watching = label;
        watched = kept(held);

        if (clock_stopped) begin
            #(PERIOD * 10);
            pd = 1'b0;
            #(PERIOD * 30);
            clock_running = 1'b1;
        end else begin
            for (int n = 1; n <= pd_cycles; n++) begin
                @(posedge clk);
                #1;
                check_outputs($sformatf("%s pd cycle %0d", label, n), kept(held));
            end
            @(negedge clk);
            #(PERIOD * 0.3);
            pd = 1'b0;
        end
        if (gated_edges != gated)
            fail($sformatf("%s %0d gated clock edges in power-down", label, gated_edges - gated));
        wake_after_done(label, held, gated_edges);
    endtask

    task automatic wake_after_done(input string label, input logic [5:0] held, input int gated);
        watching = $sformatf("%s wake", label);
        for (int n = 1; n < SYNC_EDGES + WAKE_CYCLES; n++) begin
            @(posedge clk);
            #1;
            check_outputs($sformatf("%s wake edge %0d", label, n), kept(held));
        end
        watching = "";
        @(posedge clk);
        #1;
        check_outputs($sformatf("%s done not back on wake edge %0d,", label, SYNC_EDGES + WAKE_CYCLES),
                      kept(held) | 11'b1);
        if (gated_edges - gated != WAKE_CYCLES)
            fail($sformatf("%s %0d gated clock edges in the wake count", label, gated_edges - gated));

        gated = gated_edges;
        watching = $sformatf("%s after the wake", label);
        watched = kept(held) | 11'b1;
        repeat (10) @(posedge clk);
        #1;
        watching = "";
        if (gated_edges != gated)
            fail($sformatf("%s %0d gated clock edges after the wake", label, gated_edges - gated));
    endtask

    // pd again within the wake count, which starts again
    task automatic pd_in_wake(input bit after_done);
        string label;
        logic [5:0] held;
        if (after_done)
            label = "pd in the wake after done";
        else
            label = "pd in the wake before done";
        calibrate(label, after_done ? 0 : 20);
        held = code;
        #(PERIOD * 0.2);
        pd = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #(PERIOD * 0.3);
        pd = 1'b0;
        repeat (8) @(posedge clk);
        #(PERIOD * 0.2);
        pd = 1'b1;
        #1;
        check_outputs($sformatf("%s at once", label), after_done ? kept(held) : HOLD_STEP);
        repeat (3) @(posedge clk);
        if (after_done) begin
            @(negedge clk);
            #(PERIOD * 0.3);
            pd = 1'b0;
            wake_after_done(label, held, gated_edges);
        end else
            calibrate($sformatf("%s, new calibration", label), 0, 1'b1, FROM_PD);
    endtask

    // reset asserted and released in power-down, before or after done; the calibration
    // follows the wake count
    task automatic reset_in_pd(input int stop_edge);
        string label;
        int gated;
        if (stop_edge == 0)
            label = "reset in pd after done";
        else
            label = $sformatf("reset in pd after edge %0d", stop_edge);
        calibrate(label, stop_edge);
        #(PERIOD * 0.2);
        pd = 1'b1;
        repeat (3) @(posedge clk);
        assert_reset(3);
        release_reset();
        gated = gated_edges;
        watching = $sformatf("%s, released", label);
        watched = HOLD_STEP;
        repeat (5) @(posedge clk);
        watching = "";
        if (gated_edges != gated)
            fail($sformatf("%s %0d gated clock edges in power-down", label, gated_edges - gated));
        calibrate($sformatf("%s, new calibration", label), 0, 1'b1, FROM_PD);
    endtask

    // a pd pulse within reset leaves no wake count after release
    task automatic pd_within_reset;
        calibrate("pd within reset", 0);
        assert_reset(1);
        pd = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        #(PERIOD * 0.3);
        pd = 1'b0;
        repeat (4) @(posedge clk);
        calibrate("pd within reset, released", 0);
    endtask

    // pd rising in the search and falling in reset, with no edge of clk between its fall and the
    // release: rst_n clears pd_seen as pd falls, so done follows 58 cycles after release with no
    // wake count, and the code is the nearest
    task automatic pd_falls_in_reset;
        calibrate("pd falls in reset", 30);
        #(PERIOD * 0.2);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        assert_reset(2);
        calibrate("pd falls in reset, released", 0, 1'b1, FROM_PD_IN_RESET);
    endtask

    task automatic score;
        if (errors == 0)
            passed++;
        else
            failed++;
        errors = 0;
    endtask

    // random offsets over the trim range and step errors, against the specification's 1 mV
    localparam int RECORD_CASES = 1000;
    localparam real RECORD_LIMIT_MV = 1.0;
    int record_seed = 11;
    int record_in_range = 0;
    int record_misses = 0;
    real record_worst_mv = 0.0;

    task automatic record_case(input int n);
        real scale;
        real low_mv, high_mv, residual_mv;
        real offset;
        offset = $dist_uniform(record_seed, -16000, 16000) / 1000.0;
        scale = 1.0 + $dist_uniform(record_seed, -100, 100) / 1000.0;
        set_buffer(offset, 0.5 * scale);
        for (int k = 0; k < 6; k++)
            model.weight[k] *= 1.0 + $dist_normal(record_seed, 0, 200) / 10000.0;

        calibrate($sformatf("record %0d", n), 0, 1'b0);
        residual_mv = 1e3 * model.trim_offset(code, 1'b0);
        low_mv = 1e3 * model.trim_offset(6'd0, 1'b0);
        high_mv = 1e3 * model.trim_offset(6'd63, 1'b0);

        if (low_mv <= 0.0 && high_mv >= 0.0) begin
            record_in_range++;
            if ($abs(residual_mv) > record_worst_mv)
                record_worst_mv = $abs(residual_mv);
            if ($abs(residual_mv) > RECORD_LIMIT_MV) begin
                record_misses++;
                fail($sformatf("record %0d offset %.3f mV step %.3f mV code %0d residual %.3f mV",
                               n, offset_mv, step_mv, code, residual_mv));
            end
        end else if (code !== (low_mv > 0.0 ? 6'd0 : 6'd63)) begin
            record_misses++;
            fail($sformatf("record %0d offset %.3f mV out of range, code %0d", n, offset_mv, code));
        end
    endtask

    // Power-up with pd low and a reset of the datasheet's least length, on copies of the logic
    // that start at time 0 with every register unknown and every decision 0. On the RTL the
    // synchroniser is placed in each of its four states as rst_n falls; in the routed netlist it
    // is two cells of the kit, whose state cannot be assigned, so there it stays unknown, as the
    // kit's cell models start every flip-flop and latch. rst_n is low over one of three spans.
    // Each copy fails on an output other than the hold step while rst_n is low, an unknown
    // output on any edge after the release, or a done that does not rise on the fifty-ninth
    // edge, 58 cycles after the first edge after the release.
    localparam int POWERUP_UNKNOWN = 4;
    localparam int POWERUP_RESETS = 3;
    localparam int POWERUP_EDGES = 80;
`ifdef ROUTED_NETLIST
    localparam int POWERUP_FIRST_STATE = POWERUP_UNKNOWN;
    localparam int POWERUP_LAST_STATE = POWERUP_UNKNOWN;
`else
    localparam int POWERUP_FIRST_STATE = 0;
    localparam int POWERUP_LAST_STATE = 3;
`endif
    localparam int POWERUP_CASES = (POWERUP_LAST_STATE - POWERUP_FIRST_STATE + 1) * POWERUP_RESETS;
    int powerup_finished = 0;

    // rst_n low from 0.9 to 1.4 us with no rising edge of clk inside, from 1 ns to 1.4 us over the
    // edge at 0.5 us, or from 1 ns to 1.001 us over that edge, released just after the falling edge
    function automatic real powerup_fall_ns(input int span);
        return span == 0 ? 900.0 : 1.0;
    endfunction

    function automatic real powerup_rise_ns(input int span);
        return span == 2 ? 1001.0 : 1400.0;
    endfunction

    function automatic string powerup_label(input int state, input int span);
        string placed;
        if (state == POWERUP_UNKNOWN)
            placed = "unknown";
        else
            placed = $sformatf("%b", 2'(state));
        return $sformatf("power-up, pd_sync %s, rst_n low %.3f to %.3f us", placed,
                         powerup_fall_ns(span) / 1e3, powerup_rise_ns(span) / 1e3);
    endfunction

    for (genvar state = POWERUP_FIRST_STATE; state <= POWERUP_LAST_STATE; state++) begin : powerup_state
        for (genvar span = 0; span < POWERUP_RESETS; span++) begin : powerup_span
            logic        rst_n_copy = 1'b1;
            // code, half, fb_on, ref_on, strobe and done, in the order of HOLD_STEP
            logic [10:0] outputs_copy;

            sar_logic copy (
                .clk,
                .rst_n(rst_n_copy),
                .decision(1'b0),
                .pd(1'b0),
                .code(outputs_copy[10:5]),
                .half(outputs_copy[4]),
                .fb_on(outputs_copy[3]),
                .ref_on(outputs_copy[2]),
                .strobe(outputs_copy[1]),
                .done(outputs_copy[0])
            );

            initial begin
                string label;
                int copy_errors;
                int done_edge;
                int unknown_edges;
                label = powerup_label(state, span);
                copy_errors = 0;
                done_edge = 0;
                unknown_edges = 0;
                #(powerup_fall_ns(span));
`ifndef ROUTED_NETLIST
                copy.pd_sync = 2'(state);
`endif
                rst_n_copy = 1'b0;
                #1;
                if (outputs_copy !== HOLD_STEP) begin
                    $display("FAIL %s: not the hold step in reset", label);
                    copy_errors++;
                end
                #(powerup_rise_ns(span) - powerup_fall_ns(span) - 2.0);
                if (outputs_copy !== HOLD_STEP) begin
                    $display("FAIL %s: not the hold step at the end of reset", label);
                    copy_errors++;
                end
                #1;
                rst_n_copy = 1'b1;

                for (int n = 1; n <= POWERUP_EDGES; n++) begin
                    @(posedge clk);
                    #1;
                    if (^outputs_copy === 1'bx) begin
                        if (unknown_edges == 0)
                            $display("FAIL %s: edge %0d unknown output, code %b half %b fb %b ref %b strobe %b done %b",
                                     label, n, outputs_copy[10:5], outputs_copy[4], outputs_copy[3], outputs_copy[2],
                                     outputs_copy[1], outputs_copy[0]);
                        unknown_edges++;
                    end
                    if (outputs_copy[0] === 1'b1 && done_edge == 0)
                        done_edge = n;
                end
                if (unknown_edges != 0) begin
                    $display("FAIL %s: an unknown output on %0d of %0d edges", label, unknown_edges, POWERUP_EDGES);
                    copy_errors++;
                end
                if (done_edge == 0) begin
                    $display("FAIL %s: done not high %0d edges after the release", label, POWERUP_EDGES);
                    copy_errors++;
                end else if (done_edge - 1 != DONE_CYCLES) begin
                    $display("FAIL %s: done %0d cycles after the first edge, on edge %0d", label, done_edge - 1,
                             done_edge);
                    copy_errors++;
                end

                if (copy_errors == 0)
                    passed++;
                else
                    failed++;
                powerup_finished++;
            end
        end
    end

    real steps[3] = '{0.5, 0.475, 0.525};
    int restart_edges[7] = '{3, 11, 14, 16, 40, 57, 64};

    initial begin
        assert_reset(3);
        score();

        // offset sweep at three step sizes
        foreach (steps[s]) begin
            for (int i = -160; i <= 160; i++) begin
                set_buffer(i * 0.1, steps[s]);
                calibrate("sweep", 0);
                assert_reset(2);
                score();
            end
        end

        // restart from reset asserted mid-sequence
        foreach (restart_edges[r]) begin
            set_buffer(-7.3 + r * 2.1, 0.5);
            calibrate("restart", restart_edges[r]);
            assert_reset(3);
            calibrate($sformatf("restart at edge %0d", restart_edges[r]), 0);
            assert_reset(2);
            score();
        end

        // power-down in every step of the search, with the clock running and stopped
        for (int stop = 1; stop <= DONE_CYCLES; stop++) begin
            set_buffer(-9.6 + stop * 0.33, 0.5);
            pd_in_search(stop, stop % 2, 1'b0);
            assert_reset(2);
            score();
        end
        for (int stop = 1; stop <= DONE_CYCLES; stop++) begin
            set_buffer(9.4 - stop * 0.31, 0.5);
            pd_in_search(stop, !(stop % 2), 1'b1);
            assert_reset(2);
            score();
        end

        // power-down after done
        for (int k = 0; k < 4; k++) begin
            set_buffer(-6.2 + k * 4.3, 0.5);
            pd_after_done($sformatf("pd after done in the %s", phase_name(k % 2, k / 2)), k % 2, k / 2, 5);
            assert_reset(2);
            score();
        end
        set_buffer(3.7, 0.5);
        pd_after_done("pd after done held 100 cycles", 1'b1, 1'b0, 100);
        assert_reset(2);
        score();

        // pd within the wake count
        for (int k = 0; k < 2; k++) begin
            set_buffer(-4.4 + k * 9.1, 0.5);
            pd_in_wake(k);
            assert_reset(2);
            score();
        end

        // reset and power-down together
        set_buffer(5.3, 0.5);
        reset_in_pd(20);
        assert_reset(2);
        score();
        set_buffer(-7.9, 0.5);
        reset_in_pd(0);
        assert_reset(2);
        score();
        set_buffer(2.6, 0.5);
        pd_within_reset();
        assert_reset(2);
        score();
        set_buffer(-3.1, 0.5);
        pd_falls_in_reset();
        assert_reset(2);
        score();

        // calibration record
        for (int n = 0; n < RECORD_CASES; n++) begin
            record_case(n);
            assert_reset(2);
            score();
        end
        wait (powerup_finished == POWERUP_CASES);
`ifdef ROUTED_NETLIST
        $display("note: the routed netlist's synchroniser cannot be placed in a state, so its power-up cases start it unknown");
`endif
        $display("powerup_cases = %0d", POWERUP_CASES);

        $display("record_cases = %0d", RECORD_CASES);
        $display("record_in_range = %0d", record_in_range);
        $display("record_misses = %0d", record_misses);
        $display("record_worst_mv = %.4f", record_worst_mv);

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
