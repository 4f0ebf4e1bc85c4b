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
    logic pd = 1'b0;
    logic decision;

    buffer_model #(`BUFFER_MODEL_PARAMETERS, .LOAD(50e-12), .TIME_STEP_NS(STEP_NS)) model (.*);

    initial vref = model.VREF0;

    // open-loop gain in the follower as out / (vref - inn). t / (1 - t) would take in the pole
    // that the feedback switch and C_INN put between out and inn.
    //
    // the model holds vref over each of its steps, so vref is set to the sine at the step's
    // middle and the state is read at the step's end against the phase of that instant
    task automatic loop_gain(input real frequency, output real magnitude);
        real omega;
        int settle_steps;
        int steps;
        real now_ns;
        real phase, sine, cosine, input_now;
        real out_re, out_im, error_re, error_im;
        real out_sum, error_sum, cos_sum, sin_sum;
        int samples;
        real denominator;
        omega = 2.0 * PI * frequency;
        settle_steps = int'(3000.0 / STEP_NS);
        steps = settle_steps + int'((4 + int'(2e-6 * frequency)) * 1e9 / frequency / STEP_NS);
        out_re = 0.0;
        out_im = 0.0;
        error_re = 0.0;
        error_im = 0.0;
        out_sum = 0.0;
        error_sum = 0.0;
        cos_sum = 0.0;
        sin_sum = 0.0;
        samples = 0;
        for (int k = 0; k < steps; k++) begin
            // the model stepped half a step ago
            now_ns = k * STEP_NS;
            if (k >= settle_steps) begin
                phase = omega * now_ns * 1e-9;
                sine = $sin(phase);
                cosine = $cos(phase);
                input_now = AMPLITUDE * sine - model.x[model.INN];
                out_re += out * cosine;
                out_im -= out * sine;
                error_re += input_now * cosine;
                error_im -= input_now * sine;
                out_sum += out;
                error_sum += input_now;
                cos_sum += cosine;
                sin_sum += sine;
                samples++;
            end
            vref = model.VREF0 + AMPLITUDE * $sin(omega * (now_ns + STEP_NS / 2.0) * 1e-9);
            #(STEP_NS);
        end

        // the window's mean is taken off, since out and inn carry vref and the offset
        out_re -= out_sum / samples * cos_sum;
        out_im += out_sum / samples * sin_sum;
        error_re -= error_sum / samples * cos_sum;
        error_im += error_sum / samples * sin_sum;
        denominator = error_re * error_re + error_im * error_im;
        magnitude = $sqrt((out_re * out_re + out_im * out_im) / denominator);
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
