// ============================================================================
// xo_core.va               sustaining amplifier and amplitude detector model
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

// One module holds both blocks, because each OSDI instance costs about as
// much per Newton iteration as the crystal's own elements, and the model
// runs cover many crystal seconds.

module xo_core_model (xi, xo, vdd, vss, code0, code1, code2, code3, en, ok);
    inout  xi, xo, vdd, vss;
    input  code0, code1, code2, code3, en;
    output ok;
    electrical xi, xo, vdd, vss, code0, code1, code2, code3, en, ok;
    electrical valley, stage, mean, compare, xi_mean, xo_mean;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // M0
    parameter real is        = 1e-6   from (0:inf);   // specific current, A
    parameter real n         = 1.3    from (0:inf);   // slope factor
    parameter real vt0       = 0.5;                   // threshold voltage, V

    // bias current into XO
    parameter real ibit0     = 10e-9  from [0:inf);   // DAC current of each bit, A
    parameter real ibit1     = 20e-9  from [0:inf);
    parameter real ibit2     = 40e-9  from [0:inf);
    parameter real ibit3     = 80e-9  from [0:inf);
    parameter real ipair     = 0      from [0:inf);   // feedback pair current into XO, A

    // pins
    parameter real rfb       = 100e6  from (0:inf);   // feedback resistor at DC, Ohm
    parameter real gx        = 0;                     // added conductance XI to XO, S
    parameter real grect     = 0;                     // feedback current per volt squared, S/V
    parameter real vsat      = 10     from (0:inf);   // swing at which gx saturates, V
    parameter real gin       = 0;                     // conductance XI to VSS, S
    parameter real gout      = 0;                     // conductance XO to VSS, S
    parameter real gout_bias = 0;                     // its part per ampere of bias, S/A
    parameter real tau_pin   = 10e-3  from (0:inf);   // pin mean for the conductances, s
    parameter real cin       = 5e-12  from [0:inf);   // capacitance XI to VSS, F
    parameter real cout      = 10e-12 from [0:inf);   // capacitance XO to VSS, F
    parameter real cx        = 0      from [0:inf);   // capacitance XI to XO, F

    // detector
    parameter real trip      = 0.25   from (0:inf);   // mean less valley, cycle average, at the threshold, V
    parameter real tau_cmp   = 0.5e-3 from (0:inf);   // comparator's averaging time, s
    parameter real np        = 1.3    from (0:inf);   // valley follower slope factor
    parameter real droop     = 1.0    from (0:inf);   // valley droop between valleys, V/s
    parameter real tau       = 1e-3   from (0:inf);   // mean reference 63 % time at tau_swing, s
    parameter real tau_swing = 0.3    from (0:inf);   // XI swing amplitude of that time, V
    parameter real tau_lag   = 0.1e-3 from (0:inf);   // second stage's part of it, s
    parameter real error     = 0;                     // mean reference less the XI mean, V
    parameter real gain      = 200    from (0:inf);   // comparator gain, 1/V

    // logic inputs
    parameter real vlogic    = 0.02   from (0:inf);   // width of a logic input's edge, V

    real ut, half, ibias, pinch, forward, reverse;
    real follow, enable, rate;

    analog function real softplus;
        input x;
        real x;
        softplus = x > 40 ? x : ln(1 + exp(x));
    endfunction

    analog function real logic_level;
        input v, half, width;
        real v, half, width;
        logic_level = 0.5 * (1 + tanh((v - half) / width));
    endfunction


    analog begin
        ut   = $vt;
        half = V(vdd, vss) / 2;

        // --------------------------------------------------------------------
        // Sustaining amplifier
        // --------------------------------------------------------------------
        ibias = ibit0 * logic_level(V(code0, vss), half, vlogic)
              + ibit1 * logic_level(V(code1, vss), half, vlogic)
              + ibit2 * logic_level(V(code2, vss), half, vlogic)
              + ibit3 * logic_level(V(code3, vss), half, vlogic)
              + ipair;

        // EKV drain current, forward less reverse
        pinch   = (V(xi, vss) - vt0) / n;
        forward = pow(softplus(pinch / (2 * ut)), 2);
        reverse = pow(softplus((pinch - V(xo, vss)) / (2 * ut)), 2);

        I(vdd, xo) <+ ibias;
        I(xo, vss) <+ is * (forward - reverse);
        I(xi, xo)  <+ V(xi, xo) / rfb + grect * V(xi, xo) * V(xi, xo) + cx * ddt(V(xi, xo));
        I(xi, vss) <+ cin * ddt(V(xi, vss));
        I(xo, vss) <+ cout * ddt(V(xo, vss));

        // The feedback pair and the pin loads differ at the crystal frequency
        // from their DC values, so these conductances act on each pin's swing
        // about its own mean and draw no DC current.
        I(xi_mean, vss) <+ 1e-12 * ((V(xi_mean, vss) - V(xi, vss)) / tau_pin + ddt(V(xi_mean, vss)));
        I(xo_mean, vss) <+ 1e-12 * ((V(xo_mean, vss) - V(xo, vss)) / tau_pin + ddt(V(xo_mean, vss)));
        I(xi, vss) <+ gin * V(xi, xi_mean);
        I(xo, vss) <+ (gout + gout_bias * ibias) * V(xo, xo_mean);
        I(xi, xo)  <+ gx * vsat * tanh((V(xi, xi_mean) - V(xo, xo_mean)) / vsat);

        // --------------------------------------------------------------------
        // Amplitude detector
        // --------------------------------------------------------------------
        // The valley node V follows XI's valleys: dV/dt = droop (1 - exp((V - XI) / np UT)).
        // Between valleys it droops, so the comparator averages the mean less V
        // over a few cycles, as the circuit's slow comparator does, and trips at
        // that average's value at the threshold amplitude. Each node carries 1 pF
        // so that its equation reads in volts per second.
        follow = exp(min((V(valley, vss) - V(xi, vss)) / (np * ut), 40));
        I(valley, vss) <+ 1e-12 * (droop * (follow - 1) + ddt(V(valley, vss)));

        // mean reference, two transconductor followers in series
        // first: dS/dt = rate tanh((XI - S) / 2 np UT), a saturated pair that
        // gives a 63 % time of pi A / (2 rate) over a swing A
        // second: dM/dt = (S + error - M) / tau_lag
        rate = `M_PI * tau_swing / (2 * max(tau - tau_lag, 0.1 * tau));
        I(stage, vss) <+ 1e-12 * (-rate * tanh((V(xi, vss) - V(stage, vss)) / (2 * np * ut))
                                  + ddt(V(stage, vss)));
        I(mean, vss)  <+ 1e-12 * ((V(mean, vss) - V(stage, vss) - error) / tau_lag + ddt(V(mean, vss)));

        // comparator, low while the detector is disabled. The model's mean
        // follows XI while disabled too, so its AMP_OK is valid from the enable,
        // where the circuit's is valid within 3.8 ms of it.
        I(compare, vss) <+ 1e-12 * ((V(compare, vss) - V(mean, vss) + V(valley, vss)) / tau_cmp
                                    + ddt(V(compare, vss)));
        enable = logic_level(V(en, vss), half, vlogic);
        V(ok, vss) <+ V(vdd, vss) * enable * 0.5 * (1 + tanh(gain * (V(compare, vss) - trip)));
    end
endmodule
