"""Sensitivity of the gm-C ladder's ripple-band edge (fc, spec/conditions.tsv fc_definition) to
the conductance left at its nodes: the hand analysis behind the integrator design (#5).

The gm-C map of analysis/elliptic.py (per-output gm, differential capacitors) with an extra
conductance x*gm at node 1, node L (the gyrator's inductor node) and node 3. Real gm units leave
output conductance (x > 0, a loss) and excess phase (acting near fc like x < 0). The 0.1 dB
ripple-band edge is the last frequency below 70 MHz within 0.1 dB of the passband maximum.

usage: lossy_ladder.py ELLIPTIC_TSV OUT_TSV OUT_MD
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


def figures(f, h, ap=0.1, fsearch=70e6):
    pk = h[f < fsearch].max()
    inband = np.where((h >= pk - ap) & (f < fsearch))[0]
    fc = f[inband[-1]]
    ripple = h[f <= fc].max() - h[f <= fc].min()
    return fc, ripple, h[0] - np.interp(80e6, f, h)


def main(etsv, out_tsv, out_md):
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
    with open(out_md, "w") as m:
        m.write("\n".join(md) + "\n")
    print("\n".join(md))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: lossy_ladder.py ELLIPTIC_TSV OUT_TSV OUT_MD")
    main(*sys.argv[1:])
