#!/usr/bin/env python3
"""Where the filter's fc spread under mismatch comes from (hand analysis, numpy): the ideal gm-C
ladder of elliptic.py with random unit gm errors, fc taken as the simulations take it (the
ripple-band edge: last frequency below 70 MHz within 0.1 dB of the passband peak).

Two measured inputs (ngspice, tt_mm):
  local   the gm spread of one gm_unit at a fixed rail (tcl/gm_mc.tcl: gm_sigma_pct): each of
          the seven units of the ladder draws its own error
  global  the tuning loop's lock-rail spread (tcl/lpf3_mc.tcl: vlr_sigma_mV) times the slope of
          gm against the rail at tt (gm_mc.tcl, vl_lock +-20 mV: gm_rail_slope_pct_per_mV): every
          unit moves together
Cases: local only (a perfect tuning loop), global only, both. For each: mean, sigma, 1st and
99th percentile of fc and the share of draws inside the fc row (38..42 MHz).
usage: mc_fc.py GM_MC_SUMMARY LPF3_MC_SUMMARY OUT_MD
"""
import sys

import numpy as np

import elliptic as E

N_DRAWS = 2000
F = np.linspace(1e6, 70e6, 1400)


def read_kv(path):
    out = {}
    with open(path) as f:
        for line in f:
            p = line.split()
            if len(p) == 2:
                out[p[0]] = float(p[1])
    return out


def fc_edge(caps, gms, ap=0.1):
    h = E.gmc_db(caps, gms, F)
    inband = np.where(h >= h.max() - ap)[0]
    return None if inband[-1] == len(F) - 1 else F[inband[-1]] / 1e6


def spread(caps, sig_local, sig_global, rng):
    fcs, none = [], 0
    for _ in range(N_DRAWS):
        g0 = 1.0 + sig_global * rng.standard_normal()
        gms = {k: E.GM * g0 * (1.0 + sig_local * rng.standard_normal()) for k in E.GM_NAMES}
        fc = fc_edge(caps, gms)
        if fc is None:
            none += 1
        else:
            fcs.append(fc)
    a = np.array(fcs)
    return dict(mean=a.mean(), sigma=a.std(ddof=1), p1=np.percentile(a, 1), p99=np.percentile(a, 99),
                inside=np.mean((a >= 38.0) & (a <= 42.0)) * len(a) / N_DRAWS, none=none)


def main(gm_mc, lpf3_mc, out_md):
    u, m = read_kv(gm_mc), read_kv(lpf3_mc)
    slope = u["gm_rail_slope_pct_per_mV"]
    sig_local = u["gm_sigma_pct"] / 100.0
    sig_global = m["vlr_sigma_mV"] * slope / 100.0
    caps = E.design()["caps"]
    rng = np.random.default_rng(5)
    rows = [("local only (perfect tuning loop)", sig_local, 0.0),
            ("global only (lock-rail spread)", 0.0, sig_global),
            ("both", sig_local, sig_global)]
    md = ["# fc spread under mismatch: causes (analysis/mc_fc.py)", "",
          f"Ideal gm-C ladder (analysis/elliptic.py), {N_DRAWS} draws per case. Unit gm spread {100*sig_local:.2f} % "
          f"(gm_mc, fixed rail); lock-rail sigma {m['vlr_sigma_mV']:.1f} mV x {slope:.3f} %/mV = {100*sig_global:.1f} % common "
          "gm error. fc is the ripple-band edge (0.1 dB).", "",
          "| case | unit sigma | common sigma | fc mean | fc sigma | 1st..99th pct | inside 38..42 | no edge |",
          "|---|---|---|---|---|---|---|---|"]
    for name, sl, sg in rows:
        r = spread(caps, sl, sg, rng)
        md.append(f"| {name} | {100*sl:.2f} % | {100*sg:.1f} % | {r['mean']:.2f} | {r['sigma']:.2f} | "
                  f"{r['p1']:.1f}..{r['p99']:.1f} | {100*r['inside']:.0f} % | {r['none']} |")
        print(f"{name:36s} mean {r['mean']:.2f} sigma {r['sigma']:.2f} inside {100*r['inside']:.0f} % none {r['none']}")
    with open(out_md, "w") as f:
        f.write("\n".join(md) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: mc_fc.py GM_MC_SUMMARY LPF3_MC_SUMMARY OUT_MD")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
