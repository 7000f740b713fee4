// Behavioural model of the hyatail-vco macro: phase on an internal node, no events.
`include "disciplines.vams"
`include "constants.vams"

module vco_model(outp, outn, vdd, vss, vtune, en_tail, \ln , b1, b0);
    inout outp, outn, vdd, vss, vtune, en_tail, \ln , b1, b0;
    electrical outp, outn, vdd, vss, vtune, en_tail, \ln , b1, b0;
    electrical phi, vlp, amp;

    // PINS AND SUPPLY
    parameter real vth   = 0.6;      // logic threshold, V (vdig 1.2 V)
    parameter real vsw   = 0.01;     // logic transition width, V
    parameter real vnom  = 1.2;      // supply at which the tuning curve is fitted, V
    parameter real vmid  = 0.6;      // centre of the tuning polynomial, V

    // TUNING CURVES, f = c0 + c1 x + c2 x^2 + c3 x^3, x = Vt - vmid (Hz, Hz/V, ...)
    // Defaults: typical-corner fit (bench model at tt, extracted core).
    parameter real ln00_c0 = 2.26361e+09, ln00_c1 = -2.26707e+08, ln00_c2 = -5.95256e+07, ln00_c3 = 2.37279e+08;
    parameter real ln01_c0 = 2.36343e+09, ln01_c1 = -2.489e+08, ln01_c2 = -6.27431e+07, ln01_c3 = 2.65903e+08;
    parameter real ln10_c0 = 2.47924e+09, ln10_c1 = -2.74853e+08, ln10_c2 = -6.66654e+07, ln10_c3 = 2.99715e+08;
    parameter real ln11_c0 = 2.60325e+09, ln11_c1 = -3.03925e+08, ln11_c2 = -7.14231e+07, ln11_c3 = 3.38842e+08;
    parameter real lp00_c0 = 2.26773e+09, lp00_c1 = -2.40722e+08, lp00_c2 = -6.99975e+07, lp00_c3 = 2.02599e+08;
    parameter real lp01_c0 = 2.37814e+09, lp01_c1 = -2.78568e+08, lp01_c2 = -7.75533e+07, lp01_c3 = 2.49017e+08;
    parameter real lp10_c0 = 2.5115e+09, lp10_c1 = -3.26477e+08, lp10_c2 = -8.67676e+07, lp10_c3 = 3.12075e+08;
    parameter real lp11_c0 = 2.65708e+09, lp11_c1 = -3.73106e+08, lp11_c2 = -9.7969e+07, lp11_c3 = 3.75191e+08;

    // SUPPLY PUSHING, Hz/V at constant Vt
    // fast: gates holding their charge, 30 mV step at Vtune 0.2 V (bench model, tt);
    // dc: gates settled, the worst DC figure of bench pushing at tt
    parameter real ln00_kf = 1.13e+07, ln01_kf = 1.62e+07, ln10_kf = 2.1e+07, ln11_kf = 2.58e+07;
    parameter real lp00_kf = 1.59e+06, lp01_kf = 4.13e+06, lp10_kf = 9.13e+06, lp11_kf = 1.82e+07;
    parameter real k_dc    = 10e6;
    // gates' R_b C_g: 4 Mohm and about 3 pF
    parameter real tau_g   = 12e-6;

    // CURRENT PUSHING
    // K_I (Hz/A) times the tail current's offset from nominal (A). Largest magnitude of
    // bench phase_noise at tt; its sign changes with Vtune, so di_tail defaults to 0.
    parameter real k_i     = 55e9;
    parameter real di_tail = 0;

    // AMPLITUDE
    // differential peak at the tank per mode (V; bench model at tt, median over Vtune);
    // tau_on from bench startup's t90 of 6.9 ns (ss_cold, LP) over ln 10
    parameter real a_ln    = 0.814;
    parameter real a_lp    = 0.435;
    parameter real tau_on  = 3e-9;
    parameter real tau_off = 3e-9;

    // scale of the internal nodes' equations (A per unit)
    parameter real cs      = 1e-12;

    real wl, w1, w0, we, x, vt, f_ln, f_lp, f, kf, a_set, tau_a;

    analog function real cubic;
        input x, c0, c1, c2, c3;
        real x, c0, c1, c2, c3;
        cubic = c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    analog function real band;
        input w1, w0, f00, f01, f10, f11;
        real w1, w0, f00, f01, f10, f11;
        band = (1 - w1) * ((1 - w0) * f00 + w0 * f01) + w1 * ((1 - w0) * f10 + w0 * f11);
    endfunction

    analog begin
        // LOGIC LEVELS, 0 to 1
        wl = 0.5 * (1 + tanh((V(\ln , vss) - vth) / vsw));
        w1 = 0.5 * (1 + tanh((V(b1, vss) - vth) / vsw));
        w0 = 0.5 * (1 + tanh((V(b0, vss) - vth) / vsw));
        we = 0.5 * (1 + tanh((V(en_tail, vss) - vth) / vsw));

        // TUNING, VDD-REFERRED
        vt = V(vtune, vss) - V(vdd, vss) + vnom;
        x = vt - vmid;
        f_ln = band(w1, w0, cubic(x, ln00_c0, ln00_c1, ln00_c2, ln00_c3),
                            cubic(x, ln01_c0, ln01_c1, ln01_c2, ln01_c3),
                            cubic(x, ln10_c0, ln10_c1, ln10_c2, ln10_c3),
                            cubic(x, ln11_c0, ln11_c1, ln11_c2, ln11_c3));
        f_lp = band(w1, w0, cubic(x, lp00_c0, lp00_c1, lp00_c2, lp00_c3),
                            cubic(x, lp01_c0, lp01_c1, lp01_c2, lp01_c3),
                            cubic(x, lp10_c0, lp10_c1, lp10_c2, lp10_c3),
                            cubic(x, lp11_c0, lp11_c1, lp11_c2, lp11_c3));
        kf = wl * band(w1, w0, ln00_kf, ln01_kf, ln10_kf, ln11_kf)
           + (1 - wl) * band(w1, w0, lp00_kf, lp01_kf, lp10_kf, lp11_kf);

        // SUPPLY LOW-PASS (the gates' charge), held as the offset from vnom
        // a run with uic starts it at 0, i.e. with the gates charged at vnom
        I(vlp) <+ cs * (tau_g * ddt(V(vlp)) + V(vlp) - (V(vdd, vss) - vnom));

        // FREQUENCY
        // k_dc at once plus the fast excess, which relaxes as the gates recharge
        f = wl * f_ln + (1 - wl) * f_lp
          + k_dc * (V(vdd, vss) - vnom) + (kf - k_dc) * (V(vdd, vss) - vnom - V(vlp))
          + k_i * di_tail;

        // PHASE, cycles
        // Trap from a uic start rings in this node's derivative until the next breakpoint,
        // which cuts the time step about fivefold: run with method=gear.
        I(phi) <+ cs * (ddt(V(phi)) - f);

        // AMPLITUDE, first order towards the mode's level
        a_set = we * (wl * a_ln + (1 - wl) * a_lp);
        tau_a = we * tau_on + (1 - we) * tau_off;
        I(amp) <+ cs * (tau_a * ddt(V(amp)) + V(amp) - a_set);

        // OUTPUT, differential sine around VDD
        V(outp, vdd) <+ 0.5 * V(amp) * sin(`M_TWO_PI * V(phi));
        V(outn, vdd) <+ -0.5 * V(amp) * sin(`M_TWO_PI * V(phi));
    end
endmodule
