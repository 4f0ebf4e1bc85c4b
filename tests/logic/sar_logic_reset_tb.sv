`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision = 1'b0;
    logic       pd = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       fb_on;
    logic       ref_on;
    logic       strobe;
    logic       done;

    // a second copy powered down from the start, released from power-down after reset
    logic       pd_held = 1'b1;
    logic [5:0] code_held;
    logic       half_held;
    logic       fb_on_held;
    logic       ref_on_held;
    logic       strobe_held;
    logic       done_held;

    logic checking = 1'b0;
    int unknowns = 0;
    int unknowns_held = 0;
    int samples = 0;
    int done_seen = 0;
    int done_seen_held = 0;
    int passed;
    int seed = 7;

    sar_logic dut (.*);

    sar_logic dut_held (
        .clk,
        .rst_n,
        .decision,
        .pd(pd_held),
        .code(code_held),
        .half(half_held),
        .fb_on(fb_on_held),
        .ref_on(ref_on_held),
        .strobe(strobe_held),
        .done(done_held)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // $isunknown on a concatenation misreads in icarus 13, so the reduction xor is used
    task automatic sample(input string where);
        samples++;
        if (^{code, half, fb_on, ref_on, strobe, done} === 1'bx) begin
            unknowns++;
            $display("FAIL unknown output %s at %0t ns, pd low: code %b half %b fb %b ref %b strobe %b done %b",
                     where, $time, code, half, fb_on, ref_on, strobe, done);
        end
        if (^{code_held, half_held, fb_on_held, ref_on_held, strobe_held, done_held} === 1'bx) begin
            unknowns_held++;
            $display("FAIL unknown output %s at %0t ns, pd high: code %b half %b fb %b ref %b strobe %b done %b",
                     where, $time, code_held, half_held, fb_on_held, ref_on_held, strobe_held, done_held);
        end
    endtask

    always @(clk)
        if (checking) begin
            #1;
            sample(clk ? "after rising edge" : "after falling edge");
        end

    always @(code, half, fb_on, ref_on, strobe, done, code_held, half_held, fb_on_held, ref_on_held, strobe_held,
             done_held)
        if (checking)
            sample("on change");

    always @(posedge clk)
        if (checking)
            decision <= $urandom(seed) % 2;

    initial begin
        // power-up with every register unknown
        decision = 1'bx;
        repeat (2) @(posedge clk);

        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        sample("at reset");

        repeat (3) @(posedge clk);
        @(negedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;

        // pd falls on the second copy ten cycles after release
        repeat (10) @(posedge clk);
        @(negedge clk);
        #(PERIOD * 0.3);
        pd_held = 1'b0;

        repeat (60) @(posedge clk);
        done_seen = done === 1'b1;
        if (!done_seen)
            $display("FAIL done not reached after reset, pd low");

        repeat (20) @(posedge clk);
        done_seen_held = done_held === 1'b1;
        if (!done_seen_held)
            $display("FAIL done not reached after reset and power-down");

        passed = int'(unknowns == 0 && done_seen) + int'(unknowns_held == 0 && done_seen_held);
        $display("reset_unknowns = %0d", unknowns + unknowns_held);
        $display("%0d passed, %0d failed", passed, 2 - passed);
        $finish;
    end

endmodule
