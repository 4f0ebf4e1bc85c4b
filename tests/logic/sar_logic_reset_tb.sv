`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision = 1'b0;
    logic [5:0] code;
    logic       half;
    logic       fb_on;
    logic       ref_on;
    logic       strobe;
    logic       done;

    logic checking = 1'b0;
    int unknowns = 0;
    int samples = 0;
    int done_seen = 0;
    int seed = 7;

    sar_logic dut (.*);

    always #(PERIOD / 2.0) clk = !clk;

    // $isunknown on a concatenation misreads in icarus 13, so the reduction xor is used
    task automatic sample(input string where);
        samples++;
        if (^{code, half, fb_on, ref_on, strobe, done} === 1'bx) begin
            unknowns++;
            $display("FAIL unknown output %s at %0t ns: code %b half %b fb %b ref %b strobe %b done %b",
                     where, $time, code, half, fb_on, ref_on, strobe, done);
        end
    endtask

    always @(clk)
        if (checking) begin
            #1;
            sample(clk ? "after rising edge" : "after falling edge");
        end

    always @(code, half, fb_on, ref_on, strobe, done)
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

        repeat (70) @(posedge clk);
        done_seen = done === 1'b1;
        if (!done_seen)
            $display("FAIL done not reached after reset");

        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", unknowns == 0 && done_seen, !(unknowns == 0 && done_seen));
        $finish;
    end

endmodule
