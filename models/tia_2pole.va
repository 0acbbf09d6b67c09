//-----------------------------------------------------------------------------
// tia_2pole.va    Two-pole differential transimpedance of the tia
//-----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module tia_2pole(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical x1, x2;

    // transfer
    parameter real tz0  = 3000    from (0:inf);
    parameter real f0   = 500e6   from (0:inf);
    parameter real q    = 0.7     from (0:inf);
    parameter real fz   = 0       from [0:inf);

    // ports
    parameter real rin  = 1e-3    from (0:inf);
    parameter real rout = 1e-3    from (0:inf);
    parameter real vicm = 0.55;
    parameter real vocm = 0.55;

    real w0, kz, iin, y;

    analog begin
        w0 = 2 * `M_PI * f0;

        // A zero frequency of 0 stands for no zero.
        kz = (fz > 0) ? f0 / fz : 0;

        // Current entering at inp and leaving at inn is positive, so
        // V(outp) - V(outn) = tz0 for 1 A in that sense at low frequency.
        I(inp) <+ (V(inp) - vicm) / rin;
        I(inn) <+ (V(inn) - vicm) / rin;
        iin = (V(inp) - V(inn)) / (2 * rin);

        // Each state node has a 1 S branch to ground, so its equation reads in
        // volts: x2 = (dx1/dt) / w0, and x1 + x2 / q + (dx2/dt) / w0 = tz0 iin.
        I(x2) <+ V(x2) - ddt(V(x1)) / w0;
        I(x1) <+ V(x1) + V(x2) / q + ddt(V(x2)) / w0 - tz0 * iin;

        // right-half-plane zero
        y = V(x1) - kz * V(x2);

        // output
        I(outp) <+ (V(outp) - vocm - y / 2) / rout;
        I(outn) <+ (V(outn) - vocm + y / 2) / rout;
    end
endmodule
