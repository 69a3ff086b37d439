// gm_cell: behavioural model of the SKY130 transconductor gm_unit (cells/sky130/gm_unit.spice)
// with its replica CM loop, for system simulation. Parameters are extracted per corner from the
// transistor cell by `make va-extract` (tcl/va_extract.tcl -> veriloga/params/<corner>.tsv) and
// turned into a .model card by tcl/va_model.tcl. Defaults below are the tt_27_1v80 extraction,
// rounded, so that an instance without a card still behaves like the typical cell.
//
// Pins: inp inn outp outn vcm vl gnd
//   inp, inn    differential input (high impedance: ci, cix only)
//   outp, outn  output currents; gm per output: i(outp) = gm * (v(inp) - v(inn)), i(outn) = -i(outp)
//               (current delivered by the cell into the output node)
//   vcm         CM ground (sense only, no current): the level inputs and outputs are referred to
//   vl          local rail = the tuning input; gm(VL) is the transistor cell's gm-vs-rail curve, and
//               the cell draws its unit current iq(VL) from this pin
//   gnd         ground
//
// Signal path, per output (vd = v(inp) - v(inn)):
//   i(outp) = gm(VL) kv(vic) Hpz{ gm_odd(vd) } + gm_even(vd) + icm + cf d(vd)/dt
//   i(outn) = -gm(VL) kv(vic) Hpz{ gm_odd(vd) } + gm_even(vd) + icm - cf d(vd)/dt
//   kv(vic) = exp(kv1 x + kv2 x^2 + kv3 x^3 + kv4 x^4), x = vic - vcm: gm against the input CM
//   Hpz(s) = (1 + s/wz) / (1 + s/wp): the cell's dominant pole/zero pair (thesis p1, z1),
//            applied after the static odd nonlinearity (Hammerstein form)
//   icm    = i0 + gc(vic - vcm) + io(voc - vcm) + kq (q - Lq{q}): the output common-mode current,
//            cubic in the input CM offset (the branch currents' dependence on it, half of which the
//            tracking output sources cancel) and in the output CM offset (the output devices'
//            conductance); the replica loop that sets vcmc is static. The last term is dynamic:
//            q(vd) = qe2 vd^2 + qe4 vd^4 is the even part of the branch currents I1 + I2 (drawn
//            from vl), which the NMOS output mirrors pass at once and the output sources only
//            through their bias node vbp (Lq: low-pass at fq), so at signal frequencies the two
//            stop cancelling: kq (near -2.75/2) is the CM current per amp of q they then leave
//   plus gox between the outputs and the port capacitances ci, cix, co, cox. The rail current is
//   iq(VL) + q(vd).
`include "constants.vams"
`include "disciplines.vams"

module gm_cell(inp, inn, outp, outn, vcm, vl, gnd);
    inout inp, inn, outp, outn, vcm, vl, gnd;
    electrical inp, inn, outp, outn, vcm, vl, gnd;
    electrical xf;  // internal: Hpz low-pass state of the odd signal, in volts of vid
    electrical xq;  // internal: q low-passed at fq, in uA as volts

`include "gm_func.vams"

    // tuning: gm(VL) = gm0 (1 + gma1 d + gma2 d^2 + gma3 d^3), d = VL - vl0 (tangent beyond dvl)
    parameter real vl0 = 1.27 from (0:inf);        // V, lock rail of the extraction
    parameter real gm0 = 0.00025 from (0:inf);       // A/V, gm per output at vl0
    parameter real gma1 = 3.83;                     // 1/V
    parameter real gma2 = 4.59;                     // 1/V^2
    parameter real gma3 = -0.605;                     // 1/V^3
    parameter real dvl = 0.10 from (0:inf);         // V, half-width of the fitted rail window
    // static nonlinearity of the differential current
    parameter real c3 = 0.912;                      // 1/V^2, cubic term / gm (> 0 expansion)
    parameter real c5 = -0.0801;                     // 1/V^4, fifth-order term / gm
    parameter real c7 = -1.83;                      // 1/V^6, seventh-order term / gm
    parameter real vdmax = 0.30 from (0:inf);       // V, vid range of the fit
    parameter real e2 = -1.15e-05;                    // A/V^2, even-order current on both outputs
    parameter real e4 = -3.11e-05;                   // A/V^4
    // output common mode
    parameter real i0 = -1.16e-08;                    // A, output current at rest, per output
    parameter real gc1 = 7.05e-08;                  // A/V, per volt of input CM offset
    parameter real gc2 = -0.000161;                    // A/V^2
    parameter real gc3 = 0.000214;                   // A/V^3
    parameter real kv1 = -1.25;                     // 1/V, gm x exp(kv1 x + .. + kv4 x^4),
    parameter real kv2 = 28.4;                     // 1/V^2   x = input CM offset
    parameter real kv3 = 5.39;                      // 1/V^3
    parameter real kv4 = -317;                     // 1/V^4
    parameter real vcmax = 0.20 from (0:inf);       // V, input CM range of the fit
    parameter real io1 = -4.31e-05;                  // A/V, per volt of output CM offset (< 0: conductance)
    parameter real io2 = -4.12e-05;                    // A/V^2
    parameter real io3 = -5.03e-06;                   // A/V^3
    parameter real vomax = 0.20 from (0:inf);       // V, output CM range of the fit
    parameter real gox = 1.05e-05 from [0:inf);      // S, between outp and outn
    // dynamics and ports
    parameter real fp = 1.13e+09 from (0:inf);         // Hz, pole of the transadmittance
    parameter real fz = -4.38e+09 exclude 0;           // Hz, zero (negative: right half plane)
    parameter real cf = 4.6e-16;                   // F, input-to-output feed-through
    parameter real ci = 1.3e-13 from [0:inf);      // F, each input to ground
    parameter real cix = -2.43e-14;                  // F, between the inputs
    parameter real co = 1.99e-14 from [0:inf);      // F, each output to ground
    parameter real cox = 4.44e-15;                  // F, between the outputs
    // supply
    parameter real iq0 = 4.71e-05 from [0:inf);       // A, unit current from vl at vl0
    parameter real iqa1 = 4.71;                     // 1/V
    parameter real iqa2 = 8.64;                     // 1/V^2
    parameter real qe2 = 0.000271;                    // A/V^2, rail current against vd (even)
    parameter real qe4 = 1.36e-05;                   // A/V^4
    parameter real kq = -1.36;                      // CM current per amp of q - Lq{q}
    parameter real fq = 4.73e+07 from (0:inf);        // Hz, pole of the output sources' tracking

    real vd, vic, voc, d, g, u, kz, iodd, icm, iq, q;

    analog begin
        vd  = V(inp, inn);
        vic = (V(inp, gnd) + V(inn, gnd)) / 2.0 - V(vcm, gnd);
        voc = (V(outp, gnd) + V(outn, gnd)) / 2.0 - V(vcm, gnd);
        d   = V(vl, gnd) - vl0;
        g   = gm0 * (1.0 + poly3c(d, gma1, gma2, gma3, dvl));
        if (g < 0.0) g = 0.0;   // below the fitted window the cell is simply off
        // static odd nonlinearity, then the pole/zero pair:
        // Hpz = kz + (1 - kz)/(1 + s/wp), kz = wp/wz
        u = gm_odd(vd, c3, c5, c7, vdmax);
        I(xf) <+ V(xf) - u;
        I(xf) <+ ddt(V(xf)) / (`M_TWO_PI * fp);
        kz = fp / fz;
        // gm also depends on the input CM (the balance point is not where A(Vcm) is flat): a
        // common-mode ripple at a filter node mixes into the differential current through it
        iodd = g * exp(poly4c(vic, kv1, kv2, kv3, kv4, vcmax)) * (kz * u + (1.0 - kz) * V(xf));
        // even part of the branch currents, and its low-passed copy (the output sources' share)
        q = gm_even(vd, qe2, qe4, vdmax);
        I(xq) <+ V(xq) - 1e6 * q;
        I(xq) <+ ddt(V(xq)) / (`M_TWO_PI * fq);
        icm = i0 + gm_even(vd, e2, e4, vdmax) + poly3c(vic, gc1, gc2, gc3, vcmax)
                 + poly3c(voc, io1, io2, io3, vomax) + kq * (q - 1e-6 * V(xq));
        // currents delivered into the outputs
        I(gnd, outp) <+ icm + iodd + cf * ddt(vd);
        I(gnd, outn) <+ icm - iodd - cf * ddt(vd);
        I(outp, outn) <+ gox * V(outp, outn);
        // port capacitances
        I(inp, gnd)  <+ ci * ddt(V(inp, gnd));
        I(inn, gnd)  <+ ci * ddt(V(inn, gnd));
        I(inp, inn)  <+ cix * ddt(V(inp, inn));
        I(outp, gnd) <+ co * ddt(V(outp, gnd));
        I(outn, gnd) <+ co * ddt(V(outn, gnd));
        I(outp, outn) <+ cox * ddt(V(outp, outn));
        // unit current drawn from the local rail
        iq = iq0 * (1.0 + poly3c(d, iqa1, iqa2, 0.0, dvl));
        I(vl, gnd) <+ (iq > 0.0 ? iq : 0.0) + q;
    end
endmodule
