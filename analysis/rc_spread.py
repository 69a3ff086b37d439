"""R*C spread of the Gm-C filter and the resistor-tap trim that brings fc back to 40 MHz.

The tuning loop locks gm = k/R (R = N series res_xhigh_po units), so fc = gm/(2 pi C) goes as
1/(R*C). Input: the simulated unit values per (lib section, temperature), rc_meas.tsv from
tcl/rc_spread.tcl. Output: build/analysis/rc_spread.tsv and rc_spread.md.

Temperature: ngspice drops the tc1/tc2 of the kit's res_xhigh_po body, because the body resistor
is written as an expression of v(t1,t2) (voltage coefficient) and ngspice ignores model tc1/tc2 on
such a resistor (a plain r= value with the same model does follow them). The simulated unit is
therefore flat with temperature, which silicon is not. The body temperature factor is taken from
the kit model card (parsed from the kit file, not retyped) and applied here; see the .md.

usage: rc_spread.py MEAS_TSV PDK_ROOT OUT_TSV OUT_MD
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

SECTIONS = ["tt", "ll", "hh", "hl", "lh", "ss", "ff", "sf", "fs"]
TEMPS = [-40.0, 27.0, 85.0]
UNIT = "r069_ohm"          # chosen unit: res_xhigh_po_0p69, l=10 (reasons in the .md)
FC_TOL = 0.05              # spec: fc = 40 MHz within 5 %
RESIDUAL_GOAL = 0.02       # trim quantisation residual allowed, leaving 3 % for everything else
W_UNITS = {"r035_ohm": 0.35, "r069_ohm": 0.69}
L_UNIT = 10.0


def read_meas(path):
    rows = [ln.split("\t") for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    head, body = rows[0], rows[1:]
    table = {}
    for r in body:
        rec = dict(zip(head, r))
        table[(rec["section"], float(rec["temp_C"]))] = {k: float(rec[k]) for k in head[2:]}
    missing = [(s, t) for s in SECTIONS for t in TEMPS if (s, t) not in table]
    if missing:
        sys.exit(f"rc_spread.py: ERROR: cases missing from {path}: {missing}")
    return table


def kit_res_tempco(pdk):
    """Body tc1 (as a + b*rs), tc2, tnom of res_xhigh_po and rs of each section, from the kit."""
    comb = Path(pdk) / "sky130A/libs.tech/combined"
    models = (comb / "continuous/models_resistors.spice").read_text()
    num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    m = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{{num}\s*{num}\*"
                  rf"sw_sky130_fd_pr__res_xhigh_po_rs\}}\s+tc2\s*=\s*{num}\s+tnom\s*=\s*{num}",
                  models)
    if not m:
        sys.exit("rc_spread.py: ERROR: resbody tc line of res_xhigh_po not found in the kit")
    a, b, tc2, tnom = (float(x) for x in m.groups())
    lib = (comb / "sky130.lib.spice").read_text()
    rs = {}
    for sec in SECTIONS:
        blk = re.search(rf"^\.lib\s+{sec}\s*$(.*?)^\.endl", lib, re.M | re.S)
        inc = re.search(r"parameters_res_(\w+)\.spice", blk.group(1)).group(1)
        par = (comb / f"continuous/parameters_res_{inc}.spice").read_text()
        v = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([-0-9.eE]+)\+corner_factor\*"
                      r"([-0-9.eE]+)\}", par)
        rs[sec] = float(v.group(1)) + float(v.group(2))      # corner_factor = 1 in every section
    return a, b, tc2, tnom, rs


def kit_sections(pdk):
    """Which parameter set (fet / res / cap) each section pulls in, read from the lib."""
    lib = (Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice").read_text()
    out = {}
    for sec in SECTIONS:
        blk = re.search(rf"^\.lib\s+{sec}\s*$(.*?)^\.endl", lib, re.M | re.S).group(1)
        out[sec] = tuple(re.search(rf"parameters_{k}_(\w+)\.spice", blk).group(1)
                         for k in ("fet", "res", "cap"))
    return out


def pick_taps(rc_rel, n_nom, n_lo, n_hi):
    """Tap N (units in the sensed string) that puts fc closest to target: fc_rel = n_nom/(RC*N)."""
    ns = np.arange(n_lo, n_hi + 1)
    err = np.abs(n_nom / (rc_rel[:, None] * ns[None, :]) - 1.0)
    return ns[np.argmin(err, axis=1)]


def design_trim(rc_rel):
    """Smallest nominal unit count whose best tap keeps fc within RESIDUAL_GOAL for ANY R*C in the
    corner envelope, not only at the simulated corners (those may land near a tap by luck)."""
    rc_any = np.linspace(rc_rel.min(), rc_rel.max(), 4001)
    for n_nom in range(4, 400):
        n_lo = math.floor(n_nom / rc_rel.max())
        n_hi = math.ceil(n_nom / rc_rel.min())
        n = pick_taps(rc_any, n_nom, n_lo, n_hi)
        resid = n_nom / (rc_any * n) - 1.0
        if np.max(np.abs(resid)) <= RESIDUAL_GOAL:
            return n_nom, n_lo, n_hi, float(np.max(np.abs(resid)))
    sys.exit("rc_spread.py: ERROR: no tap design reaches the residual goal")


def main(meas_path, pdk, out_tsv, out_md):
    table = read_meas(meas_path)
    a, b, tc2, tnom, rs = kit_res_tempco(pdk)
    secmap = kit_sections(pdk)
    cases = [(s, t) for s in SECTIONS for t in TEMPS]
    names = [f"{s}_{t:g}" for s, t in cases]

    r_sim = np.array([table[c][UNIT] for c in cases])
    c_ff = np.array([table[c]["c_ff"] for c in cases])
    # kit body tempco the simulator dropped; applied to the whole unit (the heads, 0.6 % of a
    # 0p69 l=10 unit, follow their own smaller tc in the simulation: error of this shortcut < 0.1 %)
    dt = np.array([t for _, t in cases]) - tnom
    tc1 = np.array([a + b * rs[s] for s, _ in cases])
    r_fac = 1.0 + tc1 * dt + tc2 * dt ** 2
    r = r_sim * r_fac

    i0 = cases.index(("tt", 27.0))
    r_rel = r / r[i0]
    c_rel = c_ff / c_ff[i0]
    rc_rel = r_rel * c_rel
    fc_rel = 1.0 / rc_rel
    gm_rel = 1.0 / r_rel               # gm locked to k/R
    gmr = gm_rel * r_rel               # = k in the ideal loop: 1 by construction here

    n_nom, n_lo, n_hi, resid_env = design_trim(rc_rel)
    # two spare taps each end: margin for Monte Carlo tails beyond the corner envelope (~ +-5 % R*C)
    n_lo_c, n_hi_c = n_lo - 2, n_hi + 2
    bits = math.ceil(math.log2(n_hi_c - n_lo_c + 1))
    n = pick_taps(rc_rel, n_nom, n_lo_c, n_hi_c)
    code = n - n_nom
    fc_trim = n_nom / (rc_rel * n)

    # one trim at 27 C (production test), then the part sees -40..85 C with that code
    fc_fact = np.empty_like(fc_trim)
    code_27 = {}
    for k, (s, t) in enumerate(cases):
        j = cases.index((s, 27.0))
        code_27[s] = int(code[j])
        fc_fact[k] = n_nom / (rc_rel[k] * n[j])

    out = Path(out_tsv)
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = ["case\tR_ohm\tC_fF\tRC_rel\tfc_rel\tgm_rel\ttrim_code\tfc_rel_trimmed"]
    for k, nm in enumerate(names):
        lines.append(f"{nm}\t{r[k]:.1f}\t{c_ff[k]:.3f}\t{rc_rel[k]:.4f}\t{fc_rel[k]:.4f}\t"
                     f"{gm_rel[k]:.4f}\t{int(code[k])}\t{fc_trim[k]:.4f}")
    out.write_text("\n".join(lines) + "\n")

    # --- summary -------------------------------------------------------------------------
    tt = {k: table[("tt", 27.0)][k] for k in ("r035_ohm", "r069_ohm")}
    unit_rows = []
    for k, w in W_UNITS.items():
        naive = 2000.0 * L_UNIT / w
        sq = L_UNIT / w
        lo = table[("ll", 27.0)][k] / tt[k] - 1
        hi = table[("hh", 27.0)][k] / tt[k] - 1
        # kit mismatch: sigma(dR/R) = sw_mm/sqrt(w*l), sw_mm = 4.64e-2 um (models_global.spice)
        sig = 4.64e-2 / math.sqrt(w * L_UNIT)
        unit_rows.append(f"| _{str(w).replace('.', 'p')} l=10 | {tt[k]:.0f} | {naive:.0f} | "
                         f"{tt[k] / sq:.0f} | {lo * 100:+.1f} / {hi * 100:+.1f} | "
                         f"{sig * 100:.2f} | {tt[k] / (w * L_UNIT) / 1e3:.1f} |")
    ratio = np.array([table[c][UNIT] / table[c]["r035_ohm"] for c in cases])

    def span(x):
        return f"{(x.min() - 1) * 100:+.1f} % .. {(x.max() - 1) * 100:+.1f} %"

    proc = np.array([t == 27.0 for _, t in cases])
    tc_tt = [r_fac[cases.index(("tt", t))] / r_fac[i0] for t in TEMPS]
    sim_tt = [r_sim[cases.index(("tt", t))] / r_sim[i0] for t in TEMPS]
    worst_hi, worst_lo = names[int(np.argmax(rc_rel))], names[int(np.argmin(rc_rel))]
    untrimmed_ok = bool(np.all(np.abs(fc_rel - 1) <= FC_TOL))
    fact_ok = bool(np.all(np.abs(fc_fact - 1) <= FC_TOL))
    step_nom = 100.0 / n_nom

    md = []
    md.append("# R/C spread and fc trim (sky130 res_xhigh_po, mim_m3_1)\n")
    md.append("## What the combined-lib sections vary (read from `combined/sky130.lib.spice`)\n")
    md.append("| section | fet params | res params | cap params |\n|---|---|---|---|")
    for s in SECTIONS:
        md.append(f"| {s} | {secmap[s][0]} | {secmap[s][1]} | {secmap[s][2]} |")
    md.append(f"\nFirst letter = resistors, second = capacitors (ll: R low, C low; hl: R high, C low; "
              f"lh: R low, C high). res_xhigh_po sheet: rs = {rs['ll']:.0f} / {rs['tt']:.0f} / "
              f"{rs['hh']:.0f} ohm/sq (low/nom/high), head factor 0.875/1/1.125; MIM: Ca and dw move "
              "(cap_low/high). ss/ff/sf/fs keep nominal R and C; the only R term they touch is "
              "sw_polycd (+-5.5e-9 in um units), which is invisible: the simulated R and C of ss/ff/sf/fs "
              "equal tt to all printed digits.\n")
    md.append("## Units at tt, 27 C (simulated)\n")
    md.append("| unit | R sim (ohm) | 2000*L/W (ohm) | ohm per drawn sq | ll / hh | sigma mismatch (%, kit formula) | kohm per um^2 body |")
    md.append("|---|---|---|---|---|---|---|")
    md += unit_rows
    naive_err = {k: 2000.0 * L_UNIT / w / tt[k] - 1 for k, w in W_UNITS.items()}
    dens = {k: tt[k] / (w * L_UNIT) for k, w in W_UNITS.items()}
    sig = {k: 4.64e-2 / math.sqrt(w * L_UNIT) for k, w in W_UNITS.items()}
    # equal resistance: L scales with R, so sigma goes as 1/sqrt(w*L) with L = R/(R per um)
    l_eq = L_UNIT * tt["r035_ohm"] / tt["r069_ohm"]
    sig_eq = 4.64e-2 / math.sqrt(0.69 * l_eq)
    # dR/R per um of width error = 1/Weff (kit Weff incl. the crowding term below 0.69 um)
    cd = {k: 1.0 / (w - 0.056 - 0.0672 * max(0.69 - w, 0.0)) for k, w in W_UNITS.items()}
    md.append(f"\nThe kit formula uses Leff = L-0.0592, Weff = W-0.056 (less a current-crowding term "
              f"below W=0.69) and two heads of 188.2/(Weff+1.41) ohm: the naive 2000*L/W is "
              f"{naive_err['r035_ohm'] * 100:+.0f} % off for 0p35 and {naive_err['r069_ohm'] * 100:+.0f} % "
              f"for 0p69. Chosen unit: **_0p69 l=10** ({tt['r069_ohm']:.0f} ohm): no crowding term, "
              f"{cd['r035_ohm'] / cd['r069_ohm']:.1f}x less relative width-CD sensitivity, and mismatch {sig['r069_ohm'] * 100:.2f} % per unit "
              f"against {sig['r035_ohm'] * 100:.2f} % (at equal resistance, a 0p69 l={l_eq:.1f} unit: "
              f"{sig_eq * 100:.2f} %), for {dens['r035_ohm'] / dens['r069_ohm']:.1f}x the body area per ohm "
              f"of _0p35. The process ratio is the same for both widths (0p69/0p35 varies "
              f"{span(ratio / ratio[i0])}). MIM 10x10: {c_ff[i0]:.2f} fF at tt.\n")
    md.append("## Temperature\n")
    md.append(f"Simulated unit R at -40/27/85 C relative to 27 C: "
              f"{' / '.join(f'{x:.4f}' for x in sim_tt)} (flat: only the heads follow their tc). "
              f"The kit model card gives the body tc1 = {a:g}{b:+g}*rs = {a + b * rs['tt']:.3e} /K "
              f"(tt), tc2 = {tc2:g}, tnom = {tnom:g} C, but ngspice ignores model tc1/tc2 on a resistor "
              f"whose value is an expression of node voltages (checked on a one-resistor deck: the "
              f"same .model on a constant r= follows the tc). Applying the kit tc by hand: R(-40)/R(27) "
              f"= {tc_tt[0]:.3f}, R(85)/R(27) = {tc_tt[2]:.3f}, i.e. fc moves "
              f"{(1 / tc_tt[0] - 1) * 100:+.1f} % / {(1 / tc_tt[2] - 1) * 100:+.1f} % over -40..85 C from the "
              f"resistor alone. The MIM model has no temperature term (C flat). **The table below uses "
              f"the tc-corrected R.**\n")
    md.append("## Spreads (relative to tt, 27 C)\n")
    md.append(f"- R: process only {span(r_rel[proc])}; with temperature {span(r_rel)}")
    md.append(f"- C: {span(c_rel)} (process only)")
    md.append(f"- R*C: process only {span(rc_rel[proc])}; with temperature {span(rc_rel)} "
              f"(worst high {worst_hi}, worst low {worst_lo})")
    md.append(f"- fc untrimmed: process only {span(fc_rel[proc])}; with temperature {span(fc_rel)}. "
              f"**Untrimmed fc {'stays' if untrimmed_ok else 'does not stay'} within 5 %.**")
    md.append(f"- locked gm (1/R): {span(gm_rel)}; gm*R = {gmr.min():.4f}..{gmr.max():.4f} "
              "(1 by construction of the ideal loop: a check of the real loop needs the transistor-level "
              "replica and its offset, not done here)\n")
    md.append("## Trim: resistor taps sensed through the switches\n")
    md.append(f"R is a string of identical _0p69 units; the loop senses the voltage at tap N (units "
              f"from ground) through a tap multiplexer into its high-impedance amplifier input, so the "
              f"MOS switches carry no DC current and their Ron (and its own spread and tempco) stays "
              f"out of R; units above the tap only cost headroom. Switches that short units in the "
              f"current path would add Ron in series instead (a 10/0.15 nfet at 1.8 V gate drive is "
              f"of order 100-200 ohm, about 0.5 % of one unit per closed switch, not modelled here).\n")
    md.append(f"- nominal N = {n_nom} units (code 0); needed taps {n_lo}..{n_hi}; "
              f"taps built N = {n_lo_c}..{n_hi_c} (codes {n_lo_c - n_nom}..{n_hi_c - n_nom}: "
              f"{n_hi_c - n_lo_c + 1} taps, two spare at each end, a {bits}-bit code with unused values). "
              f"The string holds {n_hi_c} units; the unit value is R_nom/{n_nom}, set by the gm sizing "
              f"(a shorter unit keeps these relative figures)")
    md.append(f"- step = 1 unit = {step_nom:.2f} % of nominal R ({100 / n_hi:.2f} % at the longest tap, "
              f"{100 / n_lo:.2f} % at the shortest); design goal: residual <= "
              f"{RESIDUAL_GOAL * 100:.0f} % for any R*C in the envelope {rc_rel.min():.3f}..{rc_rel.max():.3f}, "
              f"achieved {resid_env * 100:.2f} % worst (largest error at the shortest taps, where one "
              f"unit is the biggest relative step)")
    md.append(f"- trimmed (code chosen at the operating temperature): fc {span(fc_trim)} "
              f"-> {'within' if np.all(np.abs(fc_trim - 1) <= FC_TOL) else 'OUTSIDE'} 5 %")
    md.append(f"- trimmed once at 27 C and then taken to -40/85 C: fc {span(fc_fact)} -> "
              f"{'within' if fact_ok else '**OUTSIDE** 5 %'}"
              + ("" if fact_ok else ": the xhigh_po tempco alone exceeds the budget, so a one-time "
                 "production trim is not enough; the code must be re-chosen at temperature (periodic "
                 "or background calibration against a reference clock) or the resistor tempco "
                 "compensated. The trim_code column assumes the first option.") + "\n")
    md.append("| case | R (ohm) | C (fF) | RC_rel | fc_rel | gm_rel | code | fc trimmed | fc, 27 C code |")
    md.append("|---|---|---|---|---|---|---|---|---|")
    for k, nm in enumerate(names):
        md.append(f"| {nm} | {r[k]:.0f} | {c_ff[k]:.2f} | {rc_rel[k]:.4f} | {fc_rel[k]:.4f} | "
                  f"{gm_rel[k]:.4f} | {int(code[k])} | {fc_trim[k]:.4f} | {fc_fact[k]:.4f} |")
    Path(out_md).write_text("\n".join(md) + "\n")
    print(f"rc_spread.py: {len(names)} cases, N_nom={n_nom}, taps {n_lo_c}..{n_hi_c}, "
          f"fc trimmed {span(fc_trim)} -> {out_tsv}, {out_md}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
