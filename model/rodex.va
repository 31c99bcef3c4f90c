// -----------------------------------------------------------------------------
// rodex.va  behavioural model of the Rodex LNA
// -----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// OpenVAF dropped small-signal terms that were divided by a parameter and
// multiplied back, as in (V(outn, gnd) + 0.5 * limited) * 2 / rout or an
// inductor state scaled by z0. Terms are written out one by one, and
// tests/test_model.py checks the small-signal transfer.

module rodex(rfin, outp, outn, pd, vcc, gnd);
    inout rfin, outp, outn, pd, vcc, gnd;
    electrical rfin, outp, outn, pd, vcc, gnd;
    electrical series, inner, shunt, capacitor, trap, trapcap;
    electrical x1, w1, x2, w2, x3, w3, x4, w4, x5, w5, x6, w6;
    electrical wake;

    // input network, rtr, ltr and ctr in series across the port, beside rin
    // and lin in series, then lsh beside rsh and csh
    parameter real rin     = 5        from [0:inf);
    parameter real lin     = 100e-12  from [0:inf);
    parameter real lsh     = 400e-12  from (0:inf);
    parameter real rsh     = 50       from [0:inf);
    parameter real csh     = 1e-12    from (0:inf);
    parameter real rtr     = 1e6      from [0:inf);
    parameter real ltr     = 0        from [0:inf);
    parameter real ctr     = 1e-12    from (0:inf);
    parameter real z0      = 50       from (0:inf);

    // transfer from the incident wave to the output wave, six sections
    parameter real f1      = 24e9     from (0:inf);
    parameter real q1      = 1        from (0:inf);
    parameter real c1      = 0;
    parameter real d1      = 0;
    parameter real f2      = 24e9     from (0:inf);
    parameter real q2      = 1        from (0:inf);
    parameter real c2      = 0;
    parameter real d2      = 0;
    parameter real f3      = 24e9     from (0:inf);
    parameter real q3      = 1        from (0:inf);
    parameter real c3      = 0;
    parameter real d3      = 0;
    parameter real f4      = 24e9     from (0:inf);
    parameter real q4      = 1        from (0:inf);
    parameter real c4      = 0;
    parameter real d4      = 0;
    parameter real f5      = 24e9     from (0:inf);
    parameter real q5      = 1        from (0:inf);
    parameter real c5      = 0;
    parameter real d5      = 0;
    parameter real f6      = 24e9     from (0:inf);
    parameter real q6      = 1        from (0:inf);
    parameter real c6      = 0;
    parameter real d6      = 0;

    // limiter, output and supply
    parameter real vsat    = 1        from (0:inf);
    parameter real rout    = 100      from (0:inf);
    parameter real iq      = 20e-3    from [0:inf);
    parameter real kdrive  = 0        from [0:inf);
    parameter real ileak   = 0        from [0:inf);

    // wake-up
    parameter real tau     = 10e-9    from (0:inf);
    parameter real vslope  = 0.03     from (0:inf);

    real current, incident, outgoing, emf, limited, enable, state;

    analog begin
        // input network, V(series), V(shunt) and V(trap) are the inductor
        // currents, V(capacitor) the voltage on csh and V(trapcap) on ctr
        I(series)      <+ lin * ddt(V(series)) + rin * V(series) - V(rfin, inner);
        I(shunt)       <+ lsh * ddt(V(shunt)) - V(inner, gnd);
        I(capacitor)   <+ rsh * csh * ddt(V(capacitor)) + V(capacitor) - V(inner, gnd);
        I(trap)        <+ ltr * ddt(V(trap)) + rtr * V(trap) + V(trapcap) - V(rfin, gnd);
        I(trapcap)     <+ ctr * ddt(V(trapcap)) - V(trap);
        I(rfin, inner) <+ V(series);
        I(inner, gnd)  <+ V(shunt) + csh * ddt(V(capacitor));
        I(rfin, gnd)   <+ V(trap);
        current = V(series) + V(trap);

        // incident wave at the input
        incident = (V(rfin, gnd) + z0 * current) / (2 * sqrt(z0));

        // sections H = (c n + d) / (n^2 + n / q + 1), n = s / (2 pi f)
        I(x1) <+ ddt(V(x1)) / (`M_TWO_PI * f1) + V(x1) / q1 - V(w1) - c1 * incident;
        I(w1) <+ ddt(V(w1)) / (`M_TWO_PI * f1) + V(x1) - d1 * incident;
        I(x2) <+ ddt(V(x2)) / (`M_TWO_PI * f2) + V(x2) / q2 - V(w2) - c2 * incident;
        I(w2) <+ ddt(V(w2)) / (`M_TWO_PI * f2) + V(x2) - d2 * incident;
        I(x3) <+ ddt(V(x3)) / (`M_TWO_PI * f3) + V(x3) / q3 - V(w3) - c3 * incident;
        I(w3) <+ ddt(V(w3)) / (`M_TWO_PI * f3) + V(x3) - d3 * incident;
        I(x4) <+ ddt(V(x4)) / (`M_TWO_PI * f4) + V(x4) / q4 - V(w4) - c4 * incident;
        I(w4) <+ ddt(V(w4)) / (`M_TWO_PI * f4) + V(x4) - d4 * incident;
        I(x5) <+ ddt(V(x5)) / (`M_TWO_PI * f5) + V(x5) / q5 - V(w5) - c5 * incident;
        I(w5) <+ ddt(V(w5)) / (`M_TWO_PI * f5) + V(x5) - d5 * incident;
        I(x6) <+ ddt(V(x6)) / (`M_TWO_PI * f6) + V(x6) / q6 - V(w6) - c6 * incident;
        I(w6) <+ ddt(V(w6)) / (`M_TWO_PI * f6) + V(x6) - d6 * incident;
        outgoing = V(x1) + V(x2) + V(x3) + V(x4) + V(x5) + V(x6);

        // first-order wake-up from a smooth pd threshold at half supply
        enable = 0.5 * (1 - tanh((V(pd, gnd) - 0.5 * V(vcc, gnd)) / vslope));
        I(wake) <+ tau * ddt(V(wake)) + V(wake) - enable;
        state = V(wake);

        // soft limiter on the Thevenin EMF behind rout
        emf = 2 * sqrt(rout) * outgoing;
        limited = state * vsat * tanh(emf / vsat);
        I(outp, gnd) <+ 2 * V(outp, gnd) / rout - limited / rout;
        I(outn, gnd) <+ 2 * V(outn, gnd) / rout + limited / rout;

        // supply current
        I(vcc, gnd) <+ ileak + state * iq + kdrive * limited * limited;
    end
endmodule
