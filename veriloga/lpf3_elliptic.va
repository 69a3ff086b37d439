// lpf3_elliptic: behavioural model of the third-order elliptic Gm-C low-pass (fc 40 MHz) with the
// pins of the transistor block (cells/sky130/lpf3_elliptic.spice), to drop into a system simulation
// in its place.
//
// Pins: inp inn outp outn vcm vdd vss
//   inp, inn    differential input (the input transconductor's gates); bias it at vcm
//   outp, outn  differential output = node 3 of the ladder (no output buffer)
//   vcm         CM ground, an OUTPUT as in the transistor block (vcm_gen through a follower): driven
//               to vcm0 through rvcm; the units refer their CM to this pin, as the block's replicas do
//   vdd         outer 1.8 V rail: draws the seven units' currents (iq0 from their local rails, which
//               the pass devices take from vdd, plus idd0 of their output sources), the four rails'
//               CM replicas (irep0) and iaux (reference, tuning loop, CM ground: 0 unless given);
//               a static current (the pass devices are current sources)
//   vss         ground
//
// Built from seven transconductors with exactly the equations of gm_cell.va (shared functions in
// gm_func.vams) on the block's four local rails (input_gm's, integrators 1, L, 3). The tuning loop
// holds the rails at the lock rail vl0 in DC (gm0 x gmrel); at signal frequencies each rail is a
// node of its own: the pass device is a current source (output conductance gpass, scaled by the
// rail's load current for the integrators' wider pass devices, which run at the same current
// density), the CM replica a conductance grep, the decoupling MIM (crdg, crdi, read from
// rail_pass.spice and integrator.spice) with the capacitance the units and the replica put on it.
// The units draw iq(VL) + q(vid) from it, q even in vid (the branch currents), so the rail ripples
// at 2f and moves gm through gm(VL): at tt, 0.3 Vpp, input_gm's rail ripples 15 mV p-p, and with
// every rail held stiff the transistor block's HD3 falls from -40 to -54 dBc. The output sources'
// lag behind the branch currents (kq, fq in gm_cell.va) is the other large-signal term the block
// shows: it makes the nodes' CM ripple at 2f (6 mV at node 1), which gm's dependence on the input
// CM (kv) mixes back into the signal.
// Each integrator node carries a CM feedback (cm_fb, when cells/sky130/integrator.spice has one:
// cmfb = 1, set by tcl/va_lpf3.tcl): its sense gates load the node (cfb each side to vss, cfbx
// across, extracted with the cell) and it holds the node's CM at vcm in DC; modelled as an
// integrating loop of crossover ffb (0.5 MHz: the cm_fb step settles in 0.2..0.5 us, its header),
// slow against the signal, so only the DC CM (and through gm's dependence on the input CM, kv, the
// units' gm: 2 % per 10 mV at ss/0 C) depends on it.
// gm-C map of analysis/elliptic.py (build/analysis/elliptic.{tsv,md}), currents per output,
// capacitors differential:
//   node 1:  s(C1+C2) V1 - s C2 V3 = gi Vin - gt1 V1 - gb1 VL
//   node L:  s CL VL = ga1 V1 - ga3 V3                          (gyrator)
//   node 3:  s(C3+C2) V3 - s C2 V1 = gb3 VL - gt3 V3
//
// Capacitors: the MIMs of the transistor netlist, not the design values. cmim1, cmiml, cmim3 are
// the node capacitors as cells/sky130/lpf3_elliptic.spice draws them (integrator nu, wt; MIM model
// of the filter stage), differential equivalent = one side / 2, realised as there: one capacitor
// of 2 cmim from each side of the node to vss (so the nodes' common mode carries them too). cmim2
// is C2 (XC2*), two capacitors of 2 cmim2, n1p-outp and n1n-outn. tcl/va_lpf3.tcl reads them from
// the netlist (lpf3::netlist_caps, lpf3::mim_fit); the ideal-cell check passes the design values.
// The rest of each node's capacitance comes from the units themselves (their port capacitances
// ci, cix, co, cox, cf and the pole/zero pair of the units whose input sits on the node) and from
// the node's cm_fb sense gates (cfb, cfbx). Measured at tt_27_1v80, differential current into the
// node, imag(Y)/w at 40 MHz, the other nodes held: the cap plan's node benches
// (benches/sky130/lpf3_node_*.inc, tcl/cap_plan.tcl) on the transistor cells, and the same
// topology with gm_cell.va units on the extracted parameters, plus cfb/2 + cfbx = 6.8 fF:
//            transistor cells (cap plan)   model units + cm_fb    conductance G, transistor / model
//   node 1   88.9 fF                       80.9 + 6.8 = 87.7 fF   280.6 / 281.1 uS
//   node L   117.0 fF                      110.3 + 6.8 = 117.1 fF 21.0 / 20.9 uS
//   node 3   74.6 fF                       66.5 + 6.8 = 73.3 fF   270.1 / 270.6 uS
// So MIM + model parasitics = the transistor block's node capacitance within 1.3 fF (0.15 %), with no
// trim. The earlier trim (design value less the sum of the units' port capacitances, 3 co' + 2 ci'
// = 138 fF at node 1) double-counted: that sum leaves out the termination unit's excess phase,
// which at nodes 1 and 3 acts as a negative capacitance gm (1/wz - 1/wp) = -44 fF (a termination's
// input is its own node), and the cap plan's measured parasitics include it.
`include "constants.vams"
`include "disciplines.vams"

// one transconductor: inputs (ip, in), outputs (op, on), internal states xf (pole/zero) and xq (the
// output sources' low-passed copy of the rail current q), on the local rail vr
`define GMU(ip, in, op, on, xf, xq, vr) \
    I(xf) <+ V(xf) - gm_odd(V(ip, in), c3, c5, c7, vdmax); \
    I(xf) <+ ddt(V(xf)) / wp; \
    I(xq) <+ V(xq) - 1e6 * gm_even(V(ip, in), qe2, qe4, vdmax); \
    I(xq) <+ ddt(V(xq)) / wq; \
    I(vss, op) <+ i0 + gm_even(V(ip, in), e2, e4, vdmax) \
        + kq * (gm_even(V(ip, in), qe2, qe4, vdmax) - 1e-6 * V(xq)) \
        + poly3c((V(ip, vss) + V(in, vss)) / 2.0 - V(vcm, vss), gc1, gc2, gc3, vcmax) \
        + poly3c((V(op, vss) + V(on, vss)) / 2.0 - V(vcm, vss), io1, io2, io3, vomax) \
        + g * (1.0 + poly3c(V(vr, vss) - vl0, gma1, gma2, gma3, dvl)) \
            * exp(poly4c((V(ip, vss) + V(in, vss)) / 2.0 - V(vcm, vss), kv1, kv2, kv3, kv4, vcmax)) \
            * (kz * gm_odd(V(ip, in), c3, c5, c7, vdmax) + (1.0 - kz) * V(xf)) + cf * ddt(V(ip, in)); \
    I(vss, on) <+ i0 + gm_even(V(ip, in), e2, e4, vdmax) \
        + kq * (gm_even(V(ip, in), qe2, qe4, vdmax) - 1e-6 * V(xq)) \
        + poly3c((V(ip, vss) + V(in, vss)) / 2.0 - V(vcm, vss), gc1, gc2, gc3, vcmax) \
        + poly3c((V(op, vss) + V(on, vss)) / 2.0 - V(vcm, vss), io1, io2, io3, vomax) \
        - g * (1.0 + poly3c(V(vr, vss) - vl0, gma1, gma2, gma3, dvl)) \
            * exp(poly4c((V(ip, vss) + V(in, vss)) / 2.0 - V(vcm, vss), kv1, kv2, kv3, kv4, vcmax)) \
            * (kz * gm_odd(V(ip, in), c3, c5, c7, vdmax) + (1.0 - kz) * V(xf)) - cf * ddt(V(ip, in)); \
    I(op, on) <+ gox * V(op, on); \
    I(ip, vss) <+ ci * ddt(V(ip, vss)); \
    I(in, vss) <+ ci * ddt(V(in, vss)); \
    I(ip, in) <+ cix * ddt(V(ip, in)); \
    I(op, vss) <+ co * ddt(V(op, vss)); \
    I(on, vss) <+ co * ddt(V(on, vss)); \
    I(op, on) <+ cox * ddt(V(op, on)); \
    I(vr, vss) <+ iq0 * poly3c(V(vr, vss) - vl0, iqa1, iqa2, 0.0, dvl) \
        + gm_even(V(ip, in), qe2, qe4, vdmax) + crailu * ddt(V(vr, vss));

// CM feedback of one node (op, on) with state f; cmfb = 0 leaves the node open (f held at 0)
`define CMFB(op, on, f) \
    I(f) <+ V(f) * (1.0 - cmfb) - cmfb * ((V(op, vss) + V(on, vss)) / 2.0 - V(vcm, vss)); \
    I(f) <+ cmfb * ddt(V(f)) / (`M_TWO_PI * ffb); \
    I(op, vss) <+ cmfb * (gfb * V(f) + cfb * ddt(V(op, vss))); \
    I(on, vss) <+ cmfb * (gfb * V(f) + cfb * ddt(V(on, vss))); \
    I(op, on) <+ cmfb * cfbx * ddt(V(op, on));

module lpf3_elliptic(inp, inn, outp, outn, vcm, vdd, vss);
    inout inp, inn, outp, outn, vcm, vdd, vss;
    electrical inp, inn, outp, outn, vcm, vdd, vss;
    electrical n1p, n1n, nlp, nln;                           // ladder nodes 1 and L
    electrical xi, xt1, xb1, xa1, xa3, xb3, xt3;             // pole/zero states of the seven units
    electrical qi, qt1, qb1, qa1, qa3, qb3, qt3;             // output-source states of the seven units
    electrical rgi, r1, rl, r3;                              // local rails: input_gm, integrators 1, L, 3
    electrical f1, fl, f3;                                   // CM feedback states of nodes 1, L, 3

`include "gm_func.vams"

    // MIM capacitors of the transistor netlist (tcl/va_lpf3.tcl), F, differential equivalent
    // (defaults: cells/sky130/lpf3_elliptic.spice of the cap plan at its writing)
    parameter real cmim1 = 7.59e-13 from (0:inf);            // node 1 (C1 + C2 less parasitics)
    parameter real cmiml = 7.48e-13 from (0:inf);            // node L
    parameter real cmim3 = 7.74e-13 from (0:inf);            // node 3
    parameter real cmim2 = 2.96e-13 from (0:inf);            // C2 between nodes 1 and 3
    parameter real crdg = 1.82e-12 from [0:inf);             // F, decoupling MIM of input_gm's rail (rail_pass)
    parameter real crdi = 1.82e-12 from [0:inf);             // F, decoupling MIM of an integrator's rail
    parameter real gmrel = 1.0 from (0:inf);                  // locked gm error (1 = exact lock)
    // CM ground output: the extracted CM ground of the corner (vcmg) behind the follower's output
    // resistance (transistor block: about 16 kOhm)
    parameter real vcm0 = 0.714 from (0:inf);                 // V
    parameter real rvcm = 16e3 from (0:inf);                  // Ohm
    parameter real iaux = 0 from [0:inf);                     // A, reference/loop/CM ground from vdd
    // transconductor at the lock point: names, units and meaning as in gm_cell.va
    // (defaults: tt_27_1v80)
    parameter real vl0 = 1.27 from (0:inf);
    parameter real gm0 = 0.00025 from (0:inf);
    parameter real gma1 = 3.83;
    parameter real gma2 = 4.59;
    parameter real gma3 = -0.605;
    parameter real dvl = 0.10 from (0:inf);
    parameter real c3 = 0.912;
    parameter real c5 = -0.0801;
    parameter real c7 = -1.83;
    parameter real vdmax = 0.30 from (0:inf);
    parameter real e2 = -1.15e-05;
    parameter real e4 = -3.11e-05;
    parameter real i0 = -1.16e-08;
    parameter real gc1 = 7.05e-08;
    parameter real gc2 = -0.000161;
    parameter real gc3 = 0.000214;
    parameter real kv1 = -1.25;
    parameter real kv2 = 28.4;
    parameter real kv3 = 5.39;
    parameter real kv4 = -317;
    parameter real vcmax = 0.20 from (0:inf);
    parameter real io1 = -4.31e-05;
    parameter real io2 = -4.12e-05;
    parameter real io3 = -5.03e-06;
    parameter real vomax = 0.20 from (0:inf);
    parameter real gox = 1.05e-05 from [0:inf);
    parameter real fp = 1.13e+09 from (0:inf);
    parameter real fz = -4.38e+09 exclude 0;
    parameter real cf = 4.6e-16;
    parameter real ci = 1.3e-13 from [0:inf);
    parameter real cix = -2.43e-14;
    parameter real co = 1.99e-14 from [0:inf);
    parameter real cox = 4.44e-15;
    parameter real iq0 = 4.71e-05 from [0:inf);                // A, unit current from its local rail
    parameter real iqa1 = 4.71;
    parameter real iqa2 = 8.64;
    parameter real idd0 = 0.000187 from [0:inf);                // A, unit current from vdd (output sources)
    parameter real qe2 = 0.000271;
    parameter real qe4 = 1.36e-05;
    parameter real kq = -1.36;
    parameter real fq = 4.73e+07 from (0:inf);
    // local rail (names as in the parameter files)
    parameter real irep0 = 2.36e-05 from [0:inf);              // A, CM replica current from its rail
    parameter real grep = 0.000111 from [0:inf);                // S, CM replica rail current slope
    parameter real crailu = 6.56e-14 from [0:inf);            // F, a unit's capacitance on its rail
    parameter real crailr = 3.26e-14 from [0:inf);            // F, the replica's
    parameter real gpass = 5.92e-05 from [0:inf);              // S, rail_pass at iq0 + irep0
    // CM feedback of the integrator nodes (cm_fb)
    parameter real cmfb = 1 from [0:1];                       // 1: the nodes have cm_fb
    parameter real cfb = 7.09e-15 from [0:inf);                // F, a sense gate, each side to vss
    parameter real cfbx = 3.2e-15;                            // F, between the sides
    parameter real gfb = 100e-6 from (0:inf);                 // S, loop's CM current per volt of state
    parameter real ffb = 0.5e6 from (0:inf);                  // Hz, loop crossover (about gfb / node CM conductance)

    real g, kz, wp, wq, gpi;

    analog begin
        g  = gm0 * gmrel;
        kz = fp / fz;
        wp = `M_TWO_PI * fp;
        wq = `M_TWO_PI * fq;
        // an integrator's pass device carries two units and a replica at rail_pass's current density
        gpi = gpass * (2.0 * iq0 + irep0) / (iq0 + irep0);

        `GMU(inp, inn, n1p, n1n, xi, qi, rgi)        // gi : +g Vin  into node 1
        `GMU(n1p, n1n, n1n, n1p, xt1, qt1, r1)       // gt1: -g V1   into node 1 (termination)
        `GMU(nlp, nln, n1n, n1p, xb1, qb1, r1)       // gb1: -g VL   into node 1
        `GMU(n1p, n1n, nlp, nln, xa1, qa1, rl)       // ga1: +g V1   into node L
        `GMU(outp, outn, nln, nlp, xa3, qa3, rl)     // ga3: -g V3   into node L
        `GMU(nlp, nln, outp, outn, xb3, qb3, r3)     // gb3: +g VL   into node 3
        `GMU(outp, outn, outn, outp, xt3, qt3, r3)   // gt3: -g V3   into node 3 (termination)

        // local rails: pass device (current source, its output conductance) and CM replica about
        // the lock point, decoupling MIM and the replica's capacitance; the units' currents above
        I(rgi, vss) <+ (gpass + grep) * (V(rgi, vss) - vl0) + (crdg + crailr) * ddt(V(rgi, vss));
        I(r1, vss)  <+ (gpi + grep) * (V(r1, vss) - vl0) + (crdi + crailr) * ddt(V(r1, vss));
        I(rl, vss)  <+ (gpi + grep) * (V(rl, vss) - vl0) + (crdi + crailr) * ddt(V(rl, vss));
        I(r3, vss)  <+ (gpi + grep) * (V(r3, vss) - vl0) + (crdi + crailr) * ddt(V(r3, vss));

        // CM feedback of the three integrator nodes: the state integrates the node's CM error
        // (V(f) = 2 pi ffb int (voc - vcm) dt), the node sinks gfb V(f) on each side
        `CMFB(n1p, n1n, f1)
        `CMFB(nlp, nln, fl)
        `CMFB(outp, outn, f3)

        // node capacitors, one from each side to vss (2 cmim a side), C2 p to p and n to n
        I(n1p, vss)   <+ 2.0 * cmim1 * ddt(V(n1p, vss));
        I(n1n, vss)   <+ 2.0 * cmim1 * ddt(V(n1n, vss));
        I(nlp, vss)   <+ 2.0 * cmiml * ddt(V(nlp, vss));
        I(nln, vss)   <+ 2.0 * cmiml * ddt(V(nln, vss));
        I(outp, vss)  <+ 2.0 * cmim3 * ddt(V(outp, vss));
        I(outn, vss)  <+ 2.0 * cmim3 * ddt(V(outn, vss));
        I(n1p, outp)  <+ 2.0 * cmim2 * ddt(V(n1p, outp));
        I(n1n, outn)  <+ 2.0 * cmim2 * ddt(V(n1n, outn));
        // CM ground output and supply
        I(vcm, vss)   <+ (V(vcm, vss) - vcm0) / rvcm;
        I(vdd, vss)   <+ 7.0 * (iq0 + idd0) + 4.0 * irep0 + iaux;
    end
endmodule
