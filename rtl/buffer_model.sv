`timescale 1ns / 1ps

module buffer_model #(
    // stage 1, input pair into v1
    parameter real GM1 = 0.0,
    parameter real G1 = 0.0,
    parameter real C1 = 0.0,

    // stage 2, mn2 from v1 and mp2 from the bias line into v2
    parameter real GM2 = 0.0,
    parameter real GM_BIAS = 0.0,
    parameter real G2 = 0.0,
    parameter real C2 = 0.0,

    // stage 3, the d3 mirror from v2 and mnf from v1 into out
    parameter real GM3 = 0.0,
    parameter real TAU3 = 0.0,
    parameter real GMF = 0.0,
    parameter real G3 = 0.0,
    parameter real C3 = 0.0,

    // bias line, the diode mbias and the gates on it
    parameter real G_BIAS = 0.0,
    parameter real C_BIAS = 0.0,

    // compensation
    parameter real CC1 = 0.0,
    parameter real RC = 0.0,
    parameter real CC2 = 0.0,
    parameter real R2 = 0.0,
    parameter real CCB = 0.0,

    // gate-drain capacitance of mnf, mn2 and mp2, with the wiring between the same nodes
    parameter real C_V1_OUT = 0.0,
    parameter real C_V1_V2 = 0.0,
    parameter real C_BIAS_V2 = 0.0,

    // switches and the inverting input
    parameter real R_SWITCH = 0.0,
    parameter real C_INN = 0.0,

    // offset at the reset code (32 with the half step on) and the steps of the trim
    parameter real OFFSET = 0.0,
    parameter real WEIGHT0 = 0.0,
    parameter real WEIGHT1 = 0.0,
    parameter real WEIGHT2 = 0.0,
    parameter real WEIGHT3 = 0.0,
    parameter real WEIGHT4 = 0.0,
    parameter real WEIGHT5 = 0.0,
    parameter real WEIGHT_HALF = 0.0,

    // operating point, absolute volts
    parameter real VDD = 1.2,
    parameter real VREF0 = 0.3,
    parameter real V1_0 = 0.0,
    parameter real V2_0 = 0.0,
    parameter real OUT_LOW = 0.0,
    parameter real OUT_HIGH = 1.2,

    // power-down: the pull-down on out, 0.2 us into 50 pF, and the bias's restart after pd falls
    parameter real R_PULLDOWN = 4e3,
    parameter real WAKE_DELAY_NS = 3000.0,

    parameter real LOAD = 50e-12,
    parameter real TIME_STEP_NS = 1.0
) (
    input  real        vref,
    output real        out,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       fb_on,
    input  logic       ref_on,
    input  logic       strobe,
    output logic       decision,
    input  logic       done,
    input  logic       pd
);

    // node order of the state vector
    localparam int V1 = 0, V2 = 1, OUT = 2, BIAS = 3, C1_NODE = 4, C2_NODE = 5, D3 = 6, INN = 7;
    localparam int N = 8;

    localparam real DT = TIME_STEP_NS * 1e-9;

    // state, in volts from the operating point; out and inn count from VREF0
    real x [0:N-1];

    // exact for inputs held over a step: x' = P x + K b, with P = exp(F dt) and F = -inv(C) G
    localparam int M = 2 * N;
    real cap [0:N*N-1];
    real conductance [0:N*N-1];
    real propagate [0:3][0:N*N-1];
    real inject [0:3][0:N*N-1];
    real work [0:M*M-1];
    real power [0:M*M-1];
    real product [0:M*M-1];
    real result [0:M*M-1];
    real cap_inverse [0:N*N-1];
    logic [1:0] mode;

    // offsets and steps that a testbench can set per case
    real offset;
    real weight [0:5];
    real weight_half;
    real input_offset;

    initial begin
        offset = OFFSET;
        weight[0] = WEIGHT0;
        weight[1] = WEIGHT1;
        weight[2] = WEIGHT2;
        weight[3] = WEIGHT3;
        weight[4] = WEIGHT4;
        weight[5] = WEIGHT5;
        weight_half = WEIGHT_HALF;
        decision = 1'b0;
        for (int i = 0; i < N; i++)
            x[i] = 0.0;
        out = VREF0;
        for (int index = 0; index < 4; index++) begin
            build(index[1], index[0]);
            discretise(index);
        end
    end

    // input offset of the present code, against the reset code
    function automatic real trim_offset(input logic [5:0] trim_code, input logic trim_half);
        return offset - weight[5] + (trim_half ? 0.0 : -weight_half)
            + (trim_code[0] ? weight[0] : 0.0) + (trim_code[1] ? weight[1] : 0.0) + (trim_code[2] ? weight[2] : 0.0)
            + (trim_code[3] ? weight[3] : 0.0) + (trim_code[4] ? weight[4] : 0.0) + (trim_code[5] ? weight[5] : 0.0);
    endfunction

    function automatic void stamp_conductance(input int a, input int b, input real g);
        conductance[a * N + a] += g;
        if (b >= 0) begin
            conductance[b * N + b] += g;
            conductance[a * N + b] -= g;
            conductance[b * N + a] -= g;
        end
    endfunction

    function automatic void stamp_cap(input int a, input int b, input real c);
        cap[a * N + a] += c;
        if (b >= 0) begin
            cap[b * N + b] += c;
            cap[a * N + b] -= c;
            cap[b * N + a] -= c;
        end
    endfunction

    // current into row from a transconductance controlled by column
    function automatic void stamp_gm(input int row, input int column, input real gm);
        conductance[row * N + column] -= gm;
    endfunction

    function automatic void build(input logic closed, input logic tied);
        for (int i = 0; i < N * N; i++) begin
            cap[i] = 0.0;
            conductance[i] = 0.0;
        end

        // stage 1, inverting from inp to v1, the inverting input enters with the other sign
        stamp_conductance(V1, -1, G1);
        stamp_cap(V1, -1, C1);
        stamp_gm(V1, INN, GM1);

        // stage 2
        stamp_conductance(V2, -1, G2);
        stamp_cap(V2, -1, C2);
        stamp_gm(V2, V1, -GM2);
        stamp_gm(V2, BIAS, -GM_BIAS);

        // stage 3 with the lag of the d3 mirror
        cap[D3 * N + D3] = TAU3;
        conductance[D3 * N + D3] = 1.0;
        conductance[D3 * N + V2] = -1.0;
        stamp_conductance(OUT, -1, G3);
        stamp_cap(OUT, -1, C3 + LOAD);
        stamp_gm(OUT, D3, GM3);
        stamp_gm(OUT, V1, -GMF);

        // bias line
        stamp_conductance(BIAS, -1, G_BIAS);
        stamp_cap(BIAS, -1, C_BIAS);

        // compensation
        stamp_cap(V1, C1_NODE, CC1);
        stamp_conductance(C1_NODE, OUT, 1.0 / RC);
        stamp_cap(V1, C2_NODE, CC2);
        stamp_conductance(C2_NODE, V2, 1.0 / R2);
        stamp_cap(OUT, BIAS, CCB);

        // gate-drain capacitance across the stages
        stamp_cap(V1, OUT, C_V1_OUT);
        stamp_cap(V1, V2, C_V1_V2);
        stamp_cap(BIAS, V2, C_BIAS_V2);

        // switches onto the inverting input
        stamp_cap(INN, -1, C_INN);
        if (closed)
            stamp_conductance(INN, OUT, 1.0 / R_SWITCH);
        if (tied)
            stamp_conductance(INN, -1, 1.0 / R_SWITCH);
    endfunction

    // inverse of the N x N matrix cap into cap_inverse, gauss-jordan with partial pivoting
    function automatic void invert_cap();
        real matrix [0:N*N-1];
        real pivot;
        real factor;
        real swap;
        int best;
        for (int i = 0; i < N * N; i++) begin
            matrix[i] = cap[i];
            cap_inverse[i] = (i / N == i % N) ? 1.0 : 0.0;
        end
        for (int column = 0; column < N; column++) begin
            best = column;
            for (int row = column + 1; row < N; row++)
                if ($abs(matrix[row * N + column]) > $abs(matrix[best * N + column]))
                    best = row;
            if (matrix[best * N + column] == 0.0)
                $fatal(1, "buffer_model: a node has no capacitance, a parameter is zero");
            if (best != column)
                for (int k = 0; k < N; k++) begin
                    swap = matrix[column * N + k];
                    matrix[column * N + k] = matrix[best * N + k];
                    matrix[best * N + k] = swap;
                    swap = cap_inverse[column * N + k];
                    cap_inverse[column * N + k] = cap_inverse[best * N + k];
                    cap_inverse[best * N + k] = swap;
                end
            pivot = matrix[column * N + column];
            for (int k = 0; k < N; k++) begin
                matrix[column * N + k] /= pivot;
                cap_inverse[column * N + k] /= pivot;
            end
            for (int row = 0; row < N; row++)
                if (row != column) begin
                    factor = matrix[row * N + column];
                    for (int k = 0; k < N; k++) begin
                        matrix[row * N + k] -= factor * matrix[column * N + k];
                        cap_inverse[row * N + k] -= factor * cap_inverse[column * N + k];
                    end
                end
        end
    endfunction

    // result = work * power, M x M
    function automatic void multiply();
        for (int i = 0; i < M; i++)
            for (int j = 0; j < M; j++) begin
                product[i * M + j] = 0.0;
                for (int k = 0; k < M; k++)
                    product[i * M + j] += work[i * M + k] * power[k * M + j];
            end
    endfunction

    // exp of [[F dt, dt I], [0, 0]] gives P and the held-input integral, by scaling and squaring
    function automatic void discretise(input int index);
        real norm;
        real row_sum;
        int squarings;
        invert_cap();
        for (int i = 0; i < M * M; i++)
            work[i] = 0.0;
        for (int i = 0; i < N; i++) begin
            for (int j = 0; j < N; j++)
                for (int k = 0; k < N; k++)
                    work[i * M + j] -= cap_inverse[i * N + k] * conductance[k * N + j] * DT;
            work[i * M + N + i] = DT;
        end

        norm = 0.0;
        for (int i = 0; i < M; i++) begin
            row_sum = 0.0;
            for (int j = 0; j < M; j++)
                row_sum += $abs(work[i * M + j]);
            if (row_sum > norm)
                norm = row_sum;
        end
        squarings = 0;
        while (norm > 0.5) begin
            norm /= 2.0;
            squarings++;
        end
        for (int i = 0; i < M * M; i++)
            work[i] /= 2.0 ** squarings;

        // taylor series
        for (int i = 0; i < M * M; i++) begin
            result[i] = (i / M == i % M) ? 1.0 : 0.0;
            power[i] = result[i];
        end
        for (int term = 1; term <= 12; term++) begin
            multiply();
            for (int i = 0; i < M * M; i++) begin
                power[i] = product[i] / term;
                result[i] += power[i];
            end
        end

        for (int s = 0; s < squarings; s++) begin
            for (int i = 0; i < M * M; i++) begin
                work[i] = result[i];
                power[i] = result[i];
            end
            multiply();
            for (int i = 0; i < M * M; i++)
                result[i] = product[i];
        end

        // P, and K = (integral of exp(F t) over a step) inv(C) for injected currents
        for (int i = 0; i < N; i++)
            for (int j = 0; j < N; j++) begin
                propagate[index][i * N + j] = result[i * M + j];
                inject[index][i * N + j] = 0.0;
                for (int k = 0; k < N; k++)
                    inject[index][i * N + j] += result[i * M + N + k] * cap_inverse[k * N + j];
            end
    endfunction

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // bias off while pd is high and for WAKE_DELAY_NS after it falls
    logic bias_off = 1'b0;
    real bias_back_ns = 0.0;
    real pulldown_decay;

    initial pulldown_decay = $exp(-DT / (R_PULLDOWN * (C3 + LOAD)));

    always @(pd)
        if (pd !== 1'b0)
            bias_off = 1'b1;
        else
            bias_back_ns = $realtime + WAKE_DELAY_NS;

    // one time step, with the present switches' matrices copied out so that the
    // indices below are constants; icarus runs the step about ten times faster so
    real p [0:N*N-1];
    real k_v1 [0:N-1];
    real k_inn [0:N-1];
    real next [0:N-1];
    int mode_now = -1;

    `define BUFFER_MODEL_ROW(i) k_v1[i] * drive_v1 + k_inn[i] * drive_inn \
        + p[8 * i] * x[0] + p[8 * i + 1] * x[1] + p[8 * i + 2] * x[2] + p[8 * i + 3] * x[3] \
        + p[8 * i + 4] * x[4] + p[8 * i + 5] * x[5] + p[8 * i + 6] * x[6] + p[8 * i + 7] * x[7]

    always #(TIME_STEP_NS) begin
        real drive_v1;
        real drive_inn;

        mode = 2 * (fb_on === 1'b1) + (ref_on === 1'b1);
        if (mode != mode_now) begin
            for (int i = 0; i < N * N; i++)
                p[i] = propagate[mode][i];
            for (int i = 0; i < N; i++) begin
                k_v1[i] = inject[mode][i * N + V1];
                k_inn[i] = inject[mode][i * N + INN];
            end
            mode_now = mode;
        end

        // stage 1 sees inp = vref and the trimmed offset
        input_offset = trim_offset(code, half);
        drive_v1 = -GM1 * (vref - VREF0 + input_offset);
        drive_inn = mode[0] ? (vref - VREF0) / R_SWITCH : 0.0;

        next[0] = `BUFFER_MODEL_ROW(0);
        next[1] = `BUFFER_MODEL_ROW(1);
        next[2] = `BUFFER_MODEL_ROW(2);
        next[3] = `BUFFER_MODEL_ROW(3);
        next[4] = `BUFFER_MODEL_ROW(4);
        next[5] = `BUFFER_MODEL_ROW(5);
        next[6] = `BUFFER_MODEL_ROW(6);
        next[7] = `BUFFER_MODEL_ROW(7);

        // v1, v2 and out stop at their rails
        x[V1] = clamp(next[V1], -V1_0, VDD - V1_0);
        x[V2] = clamp(next[V2], -V2_0, VDD - V2_0);
        x[OUT] = clamp(next[OUT], OUT_LOW - VREF0, OUT_HIGH - VREF0);
        x[BIAS] = next[BIAS];
        x[C1_NODE] = next[C1_NODE];
        x[C2_NODE] = next[C2_NODE];
        x[D3] = next[D3];
        x[INN] = next[INN];

        // without bias only the pull-down acts, and the other nodes wait at the operating point;
        // the step also pushes the restart on while pd is high, since it may run before the
        // event of a fall at the same instant
        if (pd !== 1'b0) begin
            bias_off = 1'b1;
            bias_back_ns = $realtime + WAKE_DELAY_NS;
        end else if ($realtime >= bias_back_ns)
            bias_off = 1'b0;
        if (bias_off) begin
            x[OUT] = out * pulldown_decay - VREF0;
            x[C1_NODE] = x[OUT];
            if (ref_on === 1'b1)
                x[INN] = 0.0;
            else if (fb_on === 1'b1)
                x[INN] = x[OUT];
            x[V1] = 0.0;
            x[V2] = 0.0;
            x[BIAS] = 0.0;
            x[C2_NODE] = 0.0;
            x[D3] = 0.0;
        end
        out = VREF0 + x[OUT];
    end

    `undef BUFFER_MODEL_ROW

    // strongarm with its set-reset latch: decides on the strobe's rising edge and holds
    always @(posedge strobe)
        if (done !== 1'b1)
            decision <= out > vref;

endmodule
