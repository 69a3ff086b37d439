"""Sensitivity of the gm-C ladder's ripple-band edge (fc, spec/conditions.tsv fc_definition) to
the conductance left at its nodes: the hand analysis behind the integrator design (#5).

The gm-C map of analysis/elliptic.py (per-output gm, differential capacitors) with an extra
conductance x*gm at node 1, node L (the gyrator's inductor node) and node 3. Real gm units leave
output conductance (x > 0, a loss) and excess phase (acting near fc like x < 0). The 0.1 dB
ripple-band edge is the last frequency below 70 MHz within 0.1 dB of the passband maximum.

Second part, the noise budget: every unit's input-referred noise vn (white) enters as a current
gm*vn at the node its output drives (node 1: gi gt1 gb1, node L: ga1 ga3, node 3: gb3 gt3); the
output noise integrated from 1 kHz to 40 MHz and referred to the input through the passband gain
(0.5) gives the unit noise that the spec row's 150 uVrms allows.

usage: lossy_ladder.py ELLIPTIC_TSV OUT_TSV OUT_MD [GM_NOISE_TSV]
  GM_NOISE_TSV: the gm_noise bench of the unit at tt (make corners), shown beside the budget
"""
import sys

import numpy as np


def read_tsv(path):
    d = {}
    with open(path) as f:
        for line in f:
            c = line.split("\t")
            if len(c) >= 2 and not line.startswith("#"):
                try:
                    d[c[0]] = float(c[1])
                except ValueError:
                    pass
    return d


def response(f, g, c1, c2, c3, cl, x1, xl, x3):
    """|H| in dB of the ladder (node 3 over the input) with extra node conductances x*g."""
    out = []
    for s in 2j * np.pi * f:
        a = np.array([[s * (c1 + c2) + g * (1 + x1), g, -s * c2],
                      [-g, s * cl + g * xl, g],
                      [-s * c2, -g, s * (c3 + c2) + g * (1 + x3)]], complex)
        out.append(np.linalg.solve(a, np.array([g, 0, 0]))[2])
    return 20 * np.log10(np.abs(np.array(out)))


def read_tsv_kv(path):
    """'name value' lines (the benches' result files)."""
    d = {}
    with open(path) as f:
        for line in f:
            c = line.split()
            if len(c) == 2:
                d[c[0]] = float(c[1])
    return d


def figures(f, h, ap=0.1, fsearch=70e6):
    pk = h[f < fsearch].max()
    inband = np.where((h >= pk - ap) & (f < fsearch))[0]
    fc = f[inband[-1]]
    ripple = h[f <= fc].max() - h[f <= fc].min()
    return fc, ripple, h[0] - np.interp(80e6, f, h)


def noise_gain2(g, c1, c2, c3, cl, f):
    """Integral over f of the sum over the seven units of |output / (unit's input noise)|^2."""
    tot = np.zeros_like(f)
    for node, units in ((0, 3), (1, 2), (2, 2)):
        h = []
        for s in 2j * np.pi * f:
            a = np.array([[s * (c1 + c2) + g, g, -s * c2], [-g, s * cl, g], [-s * c2, -g, s * (c3 + c2) + g]], complex)
            b = np.zeros(3, complex)
            b[node] = g
            h.append(np.linalg.solve(a, b)[2])
        tot += units * np.abs(np.array(h)) ** 2
    return np.trapezoid(tot, f)


def main(etsv, out_tsv, out_md, gm_noise=None):
    d = read_tsv(etsv)
    g = d["gm_unit"]
    c1, c2, c3, cl = (d[k] * 1e-12 for k in ("C1_pF", "C2_pF", "C3_pF", "CL_pF"))
    f = np.linspace(1e6, 100e6, 6000)
    rows = []
    for xl in (-0.04, -0.02, -0.01, 0.0, 0.005, 0.01, 0.02, 0.04):
        fc, rip, rej = figures(f, response(f, g, c1, c2, c3, cl, 0, xl, 0))
        rows.append(("node L", xl, fc, rip, rej))
    for x in (-0.04, 0.04, 0.12):
        fc, rip, rej = figures(f, response(f, g, c1, c2, c3, cl, x, 0, x))
        rows.append(("nodes 1 and 3", x, fc, rip, rej))
    with open(out_tsv, "w") as t:
        t.write("where\tx\tfc_MHz\tripple_dB\trej_2fc_dB\n")
        for w, x, fc, rip, rej in rows:
            t.write(f"{w}\t{x:g}\t{fc/1e6:.3f}\t{rip:.3f}\t{rej:.2f}\n")
    md = ["# Ripple-band edge against node conductance (analysis/lossy_ladder.py)", "",
          "Extra conductance x*gm at the named node(s) of the ideal gm-C ladder (gm = "
          f"{g*1e6:.0f} uA/V, the milestone-1 capacitors). A loss of only +1 % of gm at the gyrator "
          "node L drops the second passband peak below the 0.1 dB line and the ripple-band edge falls "
          "to the first dip; a net negative conductance of a few % keeps the edge near 40 MHz with "
          "more ripple. Nodes 1 and 3 (the terminations) tolerate several %.", "",
          "| node | x (of gm) | fc (MHz) | ripple (dB) | rejection at 80 MHz (dB) |", "|---|---|---|---|---|"]
    md += [f"| {w} | {x:+.3f} | {fc/1e6:.2f} | {rip:.3f} | {rej:.1f} |" for w, x, fc, rip, rej in rows]
    kt4 = 4 * 1.380649e-23 * 300.15
    vn_ideal = np.sqrt(kt4 * (2 / 3) / g)       # one ideal device of gm, gamma = 2/3
    k2 = noise_gain2(g, c1, c2, c3, cl, np.linspace(1e3, 40e6, 20000))
    h0 = 0.5
    vn_spec = 150e-6 * h0 / np.sqrt(k2)
    md += ["", "## Noise budget", "",
           "| unit input-referred noise (nV/rtHz) | filter input-referred noise, 1 kHz..40 MHz (uVrms) |", "|---|---|"]
    rows_n = [(vn_ideal, "one ideal device, gm = 250 uA/V, gamma 2/3"), (vn_spec, "allowed by the 150 uVrms row")]
    if gm_noise:
        rows_n.append((read_tsv_kv(gm_noise)["vn_unit"] * 1e-9, "gm_unit as measured at tt, 10 MHz (gm_noise bench)"))
    for vn, what in rows_n:
        md.append(f"| {vn*1e9:.1f} ({what}) | {np.sqrt(k2)*vn/h0*1e6:.0f} |")
    md += ["", f"The row asks for units within {vn_spec/vn_ideal:.2f}x the noise of a single ideal device of the "
           "same gm: a transconductor with diodes, mirrors and current sources on its outputs cannot, at the "
           "fixed gm of 250 uA/V (gm_locked). Meeting it would take a higher gm and proportionally larger "
           "capacitors (noise ~ 1/sqrt(gm))."]
    with open(out_md, "w") as m:
        m.write("\n".join(md) + "\n")
    print("\n".join(md))


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: lossy_ladder.py ELLIPTIC_TSV OUT_TSV OUT_MD [GM_NOISE_TSV]")
    main(*sys.argv[1:])
