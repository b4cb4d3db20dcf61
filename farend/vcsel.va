// -----------------------------------------------------------------------------
// vcsel.va  Rate-equation 850 nm VCSEL
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vcsel(a, c, p);
    inout a, c, p;
    electrical a, c, p;
    electrical n, s;

    // Carrier and photon constants of an 850 nm oxide VCSEL. tau_n, tau_p, eta_i and beta
    // are typical values. n0 places the threshold at 0.5 mA and g0 the relaxation
    // frequency at 6.6 GHz at 4 mA before gain compression (6.4 GHz with it). eps sets
    // the damping (K about 0.7 ns), which gives 9 GHz and 3.3 dB of peaking at 4 mA,
    // 6.3 dB at 2 mA and 1.9 dB at 6 mA, so the light rings hardest at the low level.
    // eta_o gives 0.40 W/A.
    parameter real tau_n  = 2.0e-9    from (0:inf);
    parameter real tau_p  = 3.0e-12   from (0:inf);
    parameter real g0     = 1.0e5     from (0:inf);   // 1/s per carrier, confinement included
    parameter real n0     = 1.66e6    from [0:inf);
    parameter real eps    = 1.5e-6    from [0:inf);   // per photon
    parameter real beta   = 1.0e-4    from [0:1);
    parameter real eta_i  = 0.8       from (0:1];
    parameter real eta_o  = 0.345     from (0:1];
    parameter real lambda = 850e-9    from (0:inf);

    // junction, about 1.6 V at 4 mA
    parameter real is     = 1.4e-16   from (0:inf);
    parameter real nd     = 2.0       from (0:inf);
    parameter real vt     = 0.02585   from (0:inf);   // 300 K, the laser does not follow the die corner

    // state scaling and leaks
    parameter real nref   = 1.0e7     from (0:inf);
    parameter real sref   = 1.0e4     from (0:inf);
    parameter real gleak  = 1.0e-12   from [0:inf);   // photon node at zero bias
    parameter real gjunc  = 1.0e-9    from [0:inf);   // cathode before the junction turns on

    real vj, id, carriers, photons, gain, pout;

    analog begin
        vj = V(a, c);
        id = is * (limexp(vj / (nd * vt)) - 1.0);
        I(a, c) <+ id + gjunc * vj;

        // The photon number is the square of its node voltage so that it can never go
        // negative. A negative photon number gives a second, false operating point with
        // lasing suppressed.
        carriers = nref * V(n);
        photons  = sref * V(s) * V(s);
        gain     = g0 * (carriers - n0) / (1.0 + eps * photons);

        // carrier number, as a current
        I(n) <+ `P_Q * ddt(carriers);
        I(n) <+ `P_Q * (carriers / tau_n + gain * photons) - eta_i * id;

        // photon number, as a current
        I(s) <+ `P_Q * ddt(photons);
        I(s) <+ `P_Q * (photons / tau_p - gain * photons - beta * carriers / tau_n);
        I(s) <+ gleak * V(s);

        // optical power in mW, referred to ground
        pout = eta_o * (`P_H * `P_C / lambda) * photons / tau_p;
        V(p) <+ 1.0e3 * pout;
    end
endmodule
