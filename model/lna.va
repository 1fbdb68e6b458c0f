// Behavioural model of the common-base LNA for long sweeps, with parameters fitted at one corner
`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, en, vdd, vss);
    inout rfin, rfout, en, vdd, vss;
    electrical rfin, rfout, en, vdd, vss;
    electrical e, b, bt, choke, ch, lf, loop, state;
    branch (bt, vss) base_coil, base_rest;
    branch (b, bt) base_series;
    branch (vdd, rfout) coil, coil_loss;

    // junction, emitter current against the base-emitter excursion
    parameter real i_bias = 0.53e-3 from (0:inf);
    parameter real a1 = 20e-3;
    parameter real a2 = 0.4;
    parameter real a3 = 5.0;
    // Fourth and fifth order: once a2 and a3 cancel, what is left at -30 dBm per tone is theirs
    // in part, and without them the model's IM3 grew faster than the transistors'.
    parameter real a4 = 0;
    parameter real a5 = 0;
    parameter real alpha = 0.98 from (0:1.2);
    // junction charge (diffusion and depletion) against the same excursion
    parameter real q1 = 0 from [0:inf);
    parameter real q2 = 0;
    parameter real q3 = 0;

    // base side at the carrier and its harmonic
    parameter real r_b = 0 from [0:inf);
    parameter real g_t = 1 from [0:inf);
    parameter real l_t = 10e-12 from (0:inf);
    parameter real c_t = 100e-12 from [0:inf);

    // input network
    parameter real c_c = 8e-12 from (0:inf);
    parameter real c_x = 0.1e-12 from [0:inf);
    // g_x is what the emitter node loses beyond the choke's own loss; a corner where the choke
    // model loses more than the node does gives it a small negative value, which adds no noise.
    parameter real g_x = 0;

    // choke
    parameter real l_ch = 13e-9 from (0:inf);
    parameter real r_dc = 0.8 from (0:inf);
    parameter real r_p = 2076 from (0:inf);

    // baseband network behind the choke
    parameter real r_lf = 17 from (0:inf);
    parameter real c_lf = 30e-12 from [0:inf);
    parameter real r_s = 0 from [0:inf);
    parameter real c_loop = 1e-6 from (0:inf);
    parameter real r_loop = 1e6 from (0:inf);

    // output network
    parameter real l_out = 4e-9 from (0:inf);
    parameter real c_out = 1e-12 from [0:inf);
    parameter real g_out = 1e-3 from [0:inf);

    // noise, wake and supply
    parameter real g_noise = 0 from [0:inf);
    parameter real tau = 0.1e-6 from (0:inf);
    parameter real v_on = 0.6;
    parameter real i_rest = 0.4e-3 from [0:inf);
    parameter real i_off = 0 from [0:inf);

    real kt4, on, x, v, ie, q;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // bias state
        // en is read through a steep logistic rather than a comparator, so the model stays
        // continuous; the state then follows it through one time constant.
        on = 1 / (1 + exp(-(V(en, vss) - v_on) / 20e-3));
        I(state, vss) <+ V(state, vss) - on;
        I(state, vss) <+ ddt(tau * V(state, vss));
        x = V(state, vss);

        // junction
        // Only the excursion flows in the emitter network, because the loop holds the mean
        // emitter current. The bias loop's share at baseband is in the baseband network.
        v = V(b, e);
        ie = x * (a1 * v + a2 * v * v + a3 * v * v * v + a4 * v * v * v * v + a5 * v * v * v * v * v);
        I(rfout, e) <+ alpha * ie;
        I(vss, e) <+ (1 - alpha) * ie;
        I(rfout, vss) <+ alpha * x * i_bias;
        I(rfout, e) <+ white_noise(2 * `P_Q * x * i_bias, "shot");
        // The charge is fed from the base, so its current joins the base current and not the
        // collector's; at the carrier it is a fifth of the junction's conductance.
        q = x * (q1 * v + q2 * v * v + q3 * v * v * v);
        I(vss, e) <+ ddt(q);

        // base side
        // What the junction sees on its base side is the base network over beta + 1. It is drawn
        // here as a series resistance and a parallel tank carrying the whole emitter current, so
        // that its voltage is that impedance times the emitter current. The coil shorts the tank at
        // baseband.
        I(b, vss) <+ ie + ddt(q);
        V(base_series) <+ r_b * I(base_series);
        V(base_coil) <+ ddt(l_t * I(base_coil));
        I(base_rest) <+ g_t * V(base_rest) + ddt(c_t * V(base_rest));

        // input network
        I(rfin, e) <+ ddt(c_c * V(rfin, e));
        I(e, vss) <+ g_x * V(e, vss) + ddt(c_x * V(e, vss));
        I(e, vss) <+ white_noise(kt4 * (max(g_x, 0) + g_noise), "input");

        // choke
        V(e, choke) <+ ddt(l_ch * I(e, choke));
        I(choke, ch) <+ V(choke, ch) / r_dc;
        I(e, ch) <+ V(e, ch) / r_p;
        I(choke, ch) <+ white_noise(kt4 / r_dc, "choke");
        I(e, ch) <+ white_noise(kt4 / r_p, "choke");

        // baseband network
        I(ch, loop) <+ V(ch, loop) / r_lf;
        I(ch, loop) <+ white_noise(kt4 / r_lf, "baseband");
        // C_LF behind its series resistance, the wiring of C_E on the extraction
        if (r_s > 0) begin
            I(ch, lf) <+ V(ch, lf) / r_s;
            I(ch, lf) <+ white_noise(kt4 / r_s, "baseband");
        end else begin
            V(ch, lf) <+ 0;
        end
        I(lf, loop) <+ ddt(c_lf * V(lf, loop));
        I(loop, vss) <+ V(loop, vss) / r_loop + ddt(c_loop * V(loop, vss));

        // output tank
        V(coil) <+ ddt(l_out * I(coil));
        I(coil_loss) <+ g_out * V(coil_loss);
        I(coil_loss) <+ white_noise(kt4 * g_out, "tank");
        I(rfout, vss) <+ ddt(c_out * V(rfout, vss));

        // supply
        I(vdd, vss) <+ x * i_rest + i_off;
    end
endmodule
