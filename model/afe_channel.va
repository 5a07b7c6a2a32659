// ------------------------------------------------------------------
// afe_channel.va -- rouse-afe channel, behavioural model
// ------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module afe_channel(vdd, vss, inp, inn, vcm, settle, out);
    inout vdd, vss, inp, inn, vcm, settle, out;
    electrical vdd, vss, inp, inn, vcm, settle, out;
    electrical vp, vn, mid_fb, amp;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------

    // capacitor array, each side
    parameter real c_in             = 100e-12  from (0:inf);    // F
    parameter real c_f              = 1e-12    from (0:inf);    // F
    parameter real c_node           = 0.5e-12  from [0:inf);    // F, vp and vn to vss

    // pseudo-resistors, settle low
    parameter real g_fb             = 2.3e-12  from (0:inf);    // S, out to vn
    parameter real i_sat_fb         = 110e-15  from (0:inf);    // A
    parameter real g_ref            = 2.3e-12  from (0:inf);    // S, vcm to vp
    parameter real i_sat_ref        = 110e-15  from (0:inf);    // A, vp above vcm

    // pseudo-resistors, settle high
    parameter real g_fb_settle      = 2.3e-9   from (0:inf);    // S
    parameter real i_sat_fb_settle  = 110e-12  from (0:inf);    // A
    parameter real g_ref_settle     = 2.3e-9   from (0:inf);    // S
    parameter real i_sat_ref_settle = 110e-12  from (0:inf);    // A

    // OTA
    parameter real ota_gain         = 3.0e4    from (0:inf);    // V/V, at DC
    parameter real ota_gbw          = 1.7e6    from (0:inf);    // Hz
    parameter real out_low          = 0.1      from (-inf:inf); // V, swing ends at out
    parameter real out_high         = 1.2      from (-inf:inf); // V
    parameter real noise_white      = 33e-9    from [0:inf);    // V/rtHz, at the input
    parameter real noise_flicker    = 2.3e-13  from [0:inf);    // V^2, density times f

    // buffer into the ADC load
    parameter real buf_gain         = 0.9      from (0:inf);    // V/V
    parameter real buf_bandwidth    = 1e6      from (0:inf);    // Hz, into c_load
    parameter real c_load           = 5e-12    from (0:inf);    // F

    // ------------------------------------------------------------------
    // Internal quantities
    // ------------------------------------------------------------------

    // amp is the OTA output in volts across a unit conductance
    real g_unit, tau_ota, g_clamp, v_soft, v_edge;
    real boost, g_fb_now, i_fb_now, g_ref_now, i_ref_now;
    real u_ref, u_fb, amp_low, amp_high, over, under, g_buf;

    analog function real softplus;
        input x, scale;
        real x, scale;
        if (x > 0)
            softplus = x + scale * ln(1 + exp(-x / scale));
        else
            softplus = scale * ln(1 + exp(x / scale));
    endfunction

    analog begin
        g_unit  = 1.0;
        tau_ota = ota_gain / (`M_TWO_PI * ota_gbw);
        g_clamp = 1e6;
        v_soft  = 5e-3;
        v_edge  = 25e-3;
        g_buf   = `M_TWO_PI * buf_bandwidth * c_load;

        // settle blends each element between its two states on a log scale
        boost     = 0.5 * (1 + tanh((V(settle, vss) - 0.5 * V(vdd, vss)) / v_edge));
        g_fb_now  = g_fb      * pow(g_fb_settle      / g_fb,      boost);
        i_fb_now  = i_sat_fb  * pow(i_sat_fb_settle  / i_sat_fb,  boost);
        g_ref_now = g_ref     * pow(g_ref_settle     / g_ref,     boost);
        i_ref_now = i_sat_ref * pow(i_sat_ref_settle / i_sat_ref, boost);

        // capacitor array
        I(inp, vp)  <+ c_in   * ddt(V(inp, vp));
        I(inn, vn)  <+ c_in   * ddt(V(inn, vn));
        I(vcm, vp)  <+ c_f    * ddt(V(vcm, vp));
        I(out, vn)  <+ c_f    * ddt(V(out, vn));
        I(vp, vss)  <+ c_node * ddt(V(vp, vss));
        I(vn, vss)  <+ c_node * ddt(V(vn, vss));

        // Feedback element, two halves in series, each referred to the node
        // that its gate line and body follow: out for the out half, vcm for
        // the vn half. A half passes at most i_sat toward its own side and
        // grows exponentially the other way, so the pair saturates both ways,
        // with g = i_sat / 2u at rest. The vn half's current falls as vn
        // rises above vcm.
        u_fb = i_fb_now / (2 * g_fb_now);
        I(out, mid_fb) <+ i_fb_now * (limexp(V(out, mid_fb) / u_fb) - 1);
        I(mid_fb, vn)  <+ i_fb_now * (limexp(V(vcm, vn) / u_fb) - limexp(V(vcm, mid_fb) / u_fb));

        // The vcm-side halves share one gate line and body on vcm, so they
        // act as one channel that saturates only while vp is above vcm.
        u_ref = i_ref_now / g_ref_now;
        I(vcm, vp) <+ i_ref_now * (limexp(V(vcm, vp) / u_ref) - 1);

        // The kit's cards give the halves about a fifteenth of 4kT/R in
        // .noise, so each element carries its full thermal noise here.
        I(vcm, vp) <+ white_noise(4 * `P_K * $temperature * g_ref_now, "pr_ref");
        I(out, vn) <+ white_noise(4 * `P_K * $temperature * g_fb_now,  "pr_fb");

        // OTA, one pole, output held between the swing ends
        amp_low  = out_low  / buf_gain;
        amp_high = out_high / buf_gain;
        over     = softplus(V(amp, vss) - amp_high, v_soft);
        under    = softplus(amp_low - V(amp, vss),  v_soft);
        I(amp, vss) <+ g_unit * (V(amp, vss) - ota_gain * V(vp, vn));
        I(amp, vss) <+ g_unit * tau_ota * ddt(V(amp, vss));
        I(amp, vss) <+ g_clamp * (over - under);

        // input noise, through the OTA's own gain
        I(amp, vss) <+ white_noise(pow(g_unit * ota_gain * noise_white, 2), "ota_white");
        I(amp, vss) <+ flicker_noise(pow(g_unit * ota_gain, 2) * noise_flicker, 1, "ota_flicker");

        // buffer
        I(out, vss) <+ g_buf * (V(out, vss) - buf_gain * V(amp, vss));
    end
endmodule
