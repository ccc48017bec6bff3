// Mapli DAC behavioural model

`include "constants.vams"
`include "disciplines.vams"

module mapli_dac(VDDD, VSS, VREFH, VREFL, D0, D1, D2, D3, D4, D5, D6, D7, OUT);
    inout VDDD, VSS, VREFH, VREFL, D0, D1, D2, D3, D4, D5, D6, D7, OUT;
    electrical VDDD, VSS, VREFH, VREFL, D0, D1, D2, D3, D4, D5, D6, D7, OUT;
    // inp: the selected tap at the buffer's input; x1: dominant (slewing) stage;
    // x2, x3: the nondominant pair's output and its rate state; hp, hn: the damping stage's
    // hold after an upward and a downward slew
    electrical inp, x1, x2, x3, hp, hn;

    // code bits: threshold at VDDD/2, smoothed over vbit
    parameter real vbit = 20e-3 from (0:inf);
    // string: resistance VREFH to VREFL; tap source resistance rtap0 + rtapk k (256 - k) / 256
    parameter real rstr = 50e3 from (0:inf);
    parameter real rtap0 = 2e3 from (0:inf);
    parameter real rtapk = 200 from [0:inf);
    // capacitance at the buffer's input (column line, switch junctions, input pair)
    parameter real ctap = 1e-12 from (0:inf);
    // amplifier: loaded DC gain, dominant pole, slew rates up and down
    parameter real a0 = 1e5 from (1:inf);
    parameter real fp1 = 20 from (0:inf);
    parameter real srp = 1e6 from (0:inf);
    parameter real srn = 1e6 from (0:inf);
    // nondominant complex pair: natural frequency and damping; a zero at fz ahead of it
    // (fz = 0: none)
    parameter real fn = 5e6 from (0:inf);
    parameter real zeta = 0.7 from (0:inf);
    parameter real fz = 0 from [0:inf);
    // closed-loop output resistance, systematic offset (OUT - INP)
    parameter real rout = 1 from (0:inf);
    parameter real vos = 0;
    // large-signal recovery of the damping stage after a slew up (p) and down (n): a hold h
    // set to 1 while the dominant stage slews runs down to 0 in td; as it passes 1/2 it adds
    // the input-referred error a (4 h (1 - h))^k, a bump whose width falls as k rises
    parameter real ap = 0;
    parameter real tdp = 1e-6 from (0:inf);
    parameter real kp = 1 from [1:inf);
    parameter real an = 0;
    parameter real tdn = 1e-6 from (0:inf);
    parameter real kn = 1 from [1:inf);

    // the dominant stage's capacitance and the pair's node conductance (scaling only)
    localparam real c1 = 1e-12;
    localparam real gn = 1e-3;
    // the hold's set-up time while slewing, and its end (h within 0.02 of 0)
    localparam real tset = 10e-9;
    localparam real hend = 0.02;

    real b0, b1, b2, b3, b4, b5, b6, b7, vt, code, vth, rth;
    real r1, gm, ip, in, ve, is, tn, tz, u, gup, gdn, h1, h2;

    analog begin
        // registered code, from the bits' voltages
        vt = V(VDDD, VSS) / 2;
        b0 = 0.5 * (1 + tanh((V(D0, VSS) - vt) / vbit));
        b1 = 0.5 * (1 + tanh((V(D1, VSS) - vt) / vbit));
        b2 = 0.5 * (1 + tanh((V(D2, VSS) - vt) / vbit));
        b3 = 0.5 * (1 + tanh((V(D3, VSS) - vt) / vbit));
        b4 = 0.5 * (1 + tanh((V(D4, VSS) - vt) / vbit));
        b5 = 0.5 * (1 + tanh((V(D5, VSS) - vt) / vbit));
        b6 = 0.5 * (1 + tanh((V(D6, VSS) - vt) / vbit));
        b7 = 0.5 * (1 + tanh((V(D7, VSS) - vt) / vbit));
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4 + 32 * b5 + 64 * b6 + 128 * b7;

        // string: its current between the references, and tap k = VREFL + k / 256 of the span
        I(VREFH, VREFL) <+ V(VREFH, VREFL) / rstr;
        vth = V(VREFL, VSS) + V(VREFH, VREFL) * code / 256;
        rth = rtap0 + rtapk * code * (256 - code) / 256;
        // tap impedance into the buffer's input
        I(inp, VSS) <+ (V(inp, VSS) - vth) / rth + ctap * ddt(V(inp, VSS));

        // buffer in unity gain: error against the pair's output, with the recovery's error
        h1 = max(V(hp, VSS), 0);
        h2 = max(V(hn, VSS), 0);
        ve = V(inp, VSS) + vos + ap * pow(4 * h1 * max(1 - h1, 0), kp)
             + an * pow(4 * h2 * max(1 - h2, 0), kn) - V(x2, VSS);
        // dominant stage: gm into c1 || r1 (gain a0, pole fp1), current limited to c1 srp
        // upwards and c1 srn downwards (Imax tanh); u is the drive against that limit
        r1 = 1 / (`M_TWO_PI * fp1 * c1);
        gm = a0 / r1;
        ip = c1 * srp;
        in = c1 * srn;
        if (ve >= 0)
            u = gm * ve / ip;
        else
            u = gm * ve / in;
        if (ve >= 0)
            is = ip * tanh(u);
        else
            is = in * tanh(u);
        I(x1, VSS) <+ -is + V(x1, VSS) / r1 + c1 * ddt(V(x1, VSS));

        // nondominant pair: x2 = x1 (1 + s tz) / (1 + 2 zeta s tn + s^2 tn^2),
        // tn = 1 / (2 pi fn), tz = 1 / (2 pi fz)
        tn = 1 / (`M_TWO_PI * fn);
        if (fz > 0)
            tz = 1 / (`M_TWO_PI * fz);
        else
            tz = 0;
        I(x2, VSS) <+ gn * (tn * ddt(V(x2, VSS)) - V(x3, VSS));
        I(x3, VSS) <+ gn * (tn * ddt(V(x3, VSS)) - V(x1, VSS) - tz * ddt(V(x1, VSS))
                            + V(x2, VSS) + 2 * zeta * V(x3, VSS));

        // recovery: while slewing (|u| beyond 1) the hold rises to 1 in tset, then falls at
        // 1 / td until it ends
        gup = 0.5 * (1 + tanh((u - 1) / 0.1));
        gdn = 0.5 * (1 + tanh((-u - 1) / 0.1));
        I(hp, VSS) <+ gn * (ddt(V(hp, VSS)) - gup * (1 - V(hp, VSS)) / tset
                            + (1 - gup) * tanh(V(hp, VSS) / hend) / tdp);
        I(hn, VSS) <+ gn * (ddt(V(hn, VSS)) - gdn * (1 - V(hn, VSS)) / tset
                            + (1 - gdn) * tanh(V(hn, VSS) / hend) / tdn);

        // output behind the closed-loop output resistance
        I(OUT, VSS) <+ (V(OUT, VSS) - V(x2, VSS)) / rout;
    end
endmodule
