`timescale 1ns / 1ps
`ifndef BUFFER_MODEL_PARAMETERS
`error "define BUFFER_MODEL_PARAMETERS to the model's parameter list"
`endif

module model_ugb_tb;

    localparam real STEP_NS = 0.5;
    localparam real AMPLITUDE = 1e-4;
    localparam real PI = 3.141592653589793;

    real vref;
    real out;
    logic [5:0] code = 6'b100000;
    logic half = 1'b1;
    logic fb_on = 1'b1;
    logic ref_on = 1'b0;
    logic strobe = 1'b0;
    logic done = 1'b0;
    logic decision;

    buffer_model #(`BUFFER_MODEL_PARAMETERS, .LOAD(50e-12), .TIME_STEP_NS(STEP_NS)) model (.*);

    initial vref = model.VREF0;

    // open-loop gain from the follower's response, a = t / (1 - t), by correlation over whole
    // periods; the window's mean is taken off, since out carries vref and the offset
    task automatic loop_gain(input real frequency, output real magnitude);
        real omega;
        real settle_ns;
        real measure_ns;
        real in_re, in_im, out_re, out_im;
        real out_sum, cos_sum, sin_sum;
        int samples;
        real t_re, t_im, d_re, d_im, a_re, a_im, denominator;
        real phase, sine, cosine;
        int periods;
        omega = 2.0 * PI * frequency;
        periods = 4 + int'(2e-6 * frequency);
        settle_ns = 3000.0;
        measure_ns = periods * 1e9 / frequency;
        in_re = 0.0;
        in_im = 0.0;
        out_re = 0.0;
        out_im = 0.0;
        out_sum = 0.0;
        cos_sum = 0.0;
        sin_sum = 0.0;
        samples = 0;
        for (real t = 0.0; t < settle_ns + measure_ns; t += STEP_NS) begin
            phase = omega * t * 1e-9;
            sine = $sin(phase);
            cosine = $cos(phase);
            vref = model.VREF0 + AMPLITUDE * sine;
            #(STEP_NS);
            if (t >= settle_ns) begin
                in_re += (vref - model.VREF0) * cosine;
                in_im -= (vref - model.VREF0) * sine;
                out_re += out * cosine;
                out_im -= out * sine;
                out_sum += out;
                cos_sum += cosine;
                sin_sum += sine;
                samples++;
            end
        end
        out_re -= out_sum / samples * cos_sum;
        out_im += out_sum / samples * sin_sum;
        // t = out / in
        denominator = in_re * in_re + in_im * in_im;
        t_re = (out_re * in_re + out_im * in_im) / denominator;
        t_im = (out_im * in_re - out_re * in_im) / denominator;
        d_re = 1.0 - t_re;
        d_im = -t_im;
        denominator = d_re * d_re + d_im * d_im;
        a_re = (t_re * d_re + t_im * d_im) / denominator;
        a_im = (t_im * d_re - t_re * d_im) / denominator;
        magnitude = $sqrt(a_re * a_re + a_im * a_im);
    endtask

    real low = 0.3e6;
    real high = 100e6;
    real middle;
    real gain_low;
    real gain_high;
    real gain;

    initial begin
        #(STEP_NS / 2.0);
        loop_gain(low, gain_low);
        loop_gain(high, gain_high);
        if (!(gain_low > 1.0 && gain_high < 1.0)) begin
            $display("model_ugb: no unity crossing between %.3g and %.3g Hz (gain %.3g and %.3g)",
                     low, high, gain_low, gain_high);
            $fatal(1);
        end

        // bisection on a log scale
        for (int i = 0; i < 20; i++) begin
            middle = $sqrt(low * high);
            loop_gain(middle, gain);
            if (gain > 1.0)
                low = middle;
            else
                high = middle;
        end
        $display("model_ugb_mhz = %.6f", $sqrt(low * high) / 1e6);
        $finish;
    end

endmodule
