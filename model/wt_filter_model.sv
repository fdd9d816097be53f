// Wiltune filter, complex-envelope model

`timescale 1ns/1fs

module wt_filter_model #(
    // Carrier and integration step
    parameter real FC = 2.44e9,           // Hz
    parameter real STEP_NS = 0.02,

    // Transconductor: I1 = GM (Vin + 3/4 GM_C3 |Vin|^2 Vin), Vin at the pins
    parameter real GM_RE = -9.0e-3,       // A/V
    parameter real GM_IM = 1.0e-3,
    parameter real GM_C3 = -2.0,          // 1/V^2

    // Tanks at the trim code: centre, loaded Q and net parallel resistance, differential
    parameter real F1 = 2.44e9,
    parameter real Q1 = 30.0,
    parameter real R1 = 1.0e3,
    parameter real F2 = 2.44e9,
    parameter real Q2 = 30.0,
    parameter real R2 = 1.0e3,
    // Coupling, Y21 = G12 + j B12 with B12 = -w K sqrt(C1 C2)
    parameter real K = 0.025,             // Cc / sqrt(C1 C2)
    parameter real G12 = 0.0,             // S, differential

    // Net conductance against the DAC code: G(code) = G(TRIM) + slope * (TRIM - code)
    parameter integer TRIM = 30,
    parameter real G1_SLOPE_BELOW = 40e-6,    // S per code, code < TRIM
    parameter real G1_SLOPE_ABOVE = 40e-6,    // S per code, code > TRIM
    parameter real G2_SLOPE_BELOW = 40e-6,
    parameter real G2_SLOPE_ABOVE = 40e-6,

    // Pair compression: current drawn from each tank adds 3/4 PAIR_A3 |V|^2 V
    parameter real PAIR1_A3 = 0.1,        // A/V^3
    parameter real PAIR2_A3 = 0.1,

    // Follower: Vout = AB (V2 + 3/4 BUF_C3 |V2|^2 V2), into the mixer load
    parameter real AB_RE = 0.8,
    parameter real AB_IM = 0.0,
    parameter real BUF_C3 = -0.5,         // 1/V^2
    parameter real MUTE_GAIN = 0.01       // output ratio with MUTE high
) (
    input  real        in_re,             // input envelope, differential peak volts
    input  real        in_im,
    input  logic       biasen,
    input  logic       mute,
    input  logic [5:0] code,
    output real        out_re,            // output envelope into the mixer load
    output real        out_im
);

    localparam real PI = 3.14159265358979;

    // Susceptance slopes (S/Hz), tank capacitances and coupling susceptance
    localparam real S1 = 2.0 * Q1 / (R1 * F1);
    localparam real S2 = 2.0 * Q2 / (R2 * F2);
    localparam real C1 = S1 / (4.0 * PI);
    localparam real C2 = S2 / (4.0 * PI);
    localparam real B12 = -2.0 * PI * FC * K * $sqrt(C1 * C2);

    // Envelope capacitance: j S df becomes S / (2 pi) d/dt
    localparam real CE1 = S1 / (2.0 * PI);
    localparam real CE2 = S2 / (2.0 * PI);

    // Detuning susceptance at the carrier
    localparam real B1 = S1 * (FC - F1);
    localparam real B2 = S2 * (FC - F2);

    real v1_re, v1_im, v2_re, v2_im;
    real g1, g2;
    real i_re, i_im;
    real k1[0:3], k2[0:3], k3[0:3], k4[0:3];
    real dt;

    // Net conductance at a code
    function automatic real net_conductance(input real g_trim, input real below, input real above,
                                            input integer value);
        if (value <= TRIM)
            return g_trim + below * (TRIM - value);
        return g_trim - above * (value - TRIM);
    endfunction

    // State derivatives: d[v1re v1im v2re v2im]/dt
    task automatic derivative(input real a_re, input real a_im, input real b_re, input real b_im,
                              output real d1_re, output real d1_im,
                              output real d2_re, output real d2_im);
        real m1, m2, l1_re, l1_im, l2_re, l2_im;
        m1 = 0.75 * PAIR1_A3 * (a_re * a_re + a_im * a_im);
        m2 = 0.75 * PAIR2_A3 * (b_re * b_re + b_im * b_im);

        // Tank 1: CE1 dV1/dt = I - (g1 + m1 + j B1) V1 - Y21 V2
        l1_re = i_re - (g1 + m1) * a_re + B1 * a_im - G12 * b_re + B12 * b_im;
        l1_im = i_im - (g1 + m1) * a_im - B1 * a_re - G12 * b_im - B12 * b_re;

        // Tank 2: CE2 dV2/dt = -(g2 + m2 + j B2) V2 - Y21 V1
        l2_re = -(g2 + m2) * b_re + B2 * b_im - G12 * a_re + B12 * a_im;
        l2_im = -(g2 + m2) * b_im - B2 * b_re - G12 * a_im - B12 * a_re;

        d1_re = l1_re / CE1;
        d1_im = l1_im / CE1;
        d2_re = l2_re / CE2;
        d2_im = l2_im / CE2;
    endtask

    initial begin
        v1_re = 0.0; v1_im = 0.0; v2_re = 0.0; v2_im = 0.0;
        out_re = 0.0; out_im = 0.0;
        dt = STEP_NS * 1e-9;
    end

    // Integrate one step (RK4), inputs held over the step
    always #(STEP_NS) begin
        real m, f_re, f_im, o_re, o_im, scale;

        g1 = net_conductance(1.0 / R1, G1_SLOPE_BELOW, G1_SLOPE_ABOVE, code);
        g2 = net_conductance(1.0 / R2, G2_SLOPE_BELOW, G2_SLOPE_ABOVE, code);

        // Transconductor current with its cubic, off without bias
        if (biasen) begin
            m = 1.0 + 0.75 * GM_C3 * (in_re * in_re + in_im * in_im);
            f_re = in_re * m;
            f_im = in_im * m;
            i_re = GM_RE * f_re - GM_IM * f_im;
            i_im = GM_RE * f_im + GM_IM * f_re;
        end else begin
            i_re = 0.0;
            i_im = 0.0;
        end

        derivative(v1_re, v1_im, v2_re, v2_im, k1[0], k1[1], k1[2], k1[3]);
        derivative(v1_re + 0.5 * dt * k1[0], v1_im + 0.5 * dt * k1[1],
                   v2_re + 0.5 * dt * k1[2], v2_im + 0.5 * dt * k1[3], k2[0], k2[1], k2[2], k2[3]);
        derivative(v1_re + 0.5 * dt * k2[0], v1_im + 0.5 * dt * k2[1],
                   v2_re + 0.5 * dt * k2[2], v2_im + 0.5 * dt * k2[3], k3[0], k3[1], k3[2], k3[3]);
        derivative(v1_re + dt * k3[0], v1_im + dt * k3[1],
                   v2_re + dt * k3[2], v2_im + dt * k3[3], k4[0], k4[1], k4[2], k4[3]);
        v1_re = v1_re + dt / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]);
        v1_im = v1_im + dt / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]);
        v2_re = v2_re + dt / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2]);
        v2_im = v2_im + dt / 6.0 * (k1[3] + 2.0 * k2[3] + 2.0 * k3[3] + k4[3]);

        // Follower with its cubic and the mute
        m = 1.0 + 0.75 * BUF_C3 * (v2_re * v2_re + v2_im * v2_im);
        o_re = (AB_RE * v2_re - AB_IM * v2_im) * m;
        o_im = (AB_RE * v2_im + AB_IM * v2_re) * m;
        scale = !biasen ? 0.0 : (mute ? MUTE_GAIN : 1.0);
        out_re = o_re * scale;
        out_im = o_im * scale;
    end

endmodule
