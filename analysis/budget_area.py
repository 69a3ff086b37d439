#!/usr/bin/env python3
"""Area model of the filter block (lpf3_elliptic) against the area row (make budget-floorplan):
hand analysis from the cells' device lists, the floorplan sketch of the unit and the kit's MIM fit.

Parts (every one from its cell's device lines under cells/sky130/, expanded from lpf3_elliptic):
  gm_unit      the unit's box from its floorplan sketch (analysis/budget_floorplan.py): today's
               drawing style, the dense sketch, or the dense sketch routed under MIM (met3/met4
               free); count G (input stage) + 6 N (ladder) + the tuning loop's replica(s)
  other cells  cm_replica, cm_fb, rail_pass, the integrators' own pass device, ibias_ref, vcm_gen,
               tune_loop, bias_top: their MOS devices placed by the same dense sketch (rows of
               lib/rows.tcl, a region per body, rings, outer ring: the cell's layout factor is the
               sketch's box over its gate area), their res_xhigh_po as the kit generator draws them
               (tcl/budget/kit_boxes.tcl: head length and array pitch), their own MIM (compensation,
               rail capacitors) as plates with the capm rules
  ladder MIM   the elliptic ladder's capacitors (analysis/elliptic.py design(), times N), laid out by
               elliptic.cap_layout with the kit's MIM fit (the density bench): either grounded as
               today (two single-ended 2C per differential C: 4C of plate) or floating anti-parallel
               pairs across each differential pair (C of plate, a quarter; C2, between two node
               pairs, stays p-p / n-n)
  MIM above    with the unit routed under MIM, the capacitors may sit on 5 um unit plates over the
               cells (capm.11: 1.34 um from the cell edge, where block routing may run on met3):
               whatever does not fit goes beside
  assembly     1 um around every cell (a 2 um channel between cells for the block's wiring)
Scaling with G and N: the pass device of a rail widens with its load ((2k + 1)/(2k0 + 1), k units
on the rail, as tcl/budget/ladder_gain_cells.tcl does), one CM replica and one cm_fb per
integrator whatever N, the ladder capacitors times N.

usage: budget_area.py CELLS_DIR UNIT_FLOORPLAN_TSV MIM_DENSITY_TSV KIT_BOXES_TSV OUT_DIR [G N]
writes OUT_DIR/area.tsv and area.md
"""
import collections
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget_floorplan as bf  # noqa: E402
import elliptic  # noqa: E402

SPEC_UM2 = 30000.0            # spec/sky130.tsv area row: 0.03 mm2, filter plus bias
MARGIN = 0.15                 # the budget's margin: total <= 0.85 x the row
ASSEMBLY_UM = 1.0             # around every cell: half of a 2 um channel
UNIT_CAP_UM = elliptic.UNIT_W_UM
TOP = "lpf3_elliptic"
LADDER_CAPS = {"integrator": ("XCp", "XCn", "XCtp", "XCtn"), "lpf3_elliptic": ("XC2p", "XC2n", "XC2tp", "XC2tn")}
PARTS = ("gm_unit", "cm_replica", "cm_fb", "rail_pass", "integrator", "ibias_ref", "vcm_gen", "tune_loop", "bias_top")


def die(msg):
    raise SystemExit(f"ERROR: budget_area.py: {msg}")


# ---------------------------------------------------------------------------------------------
# netlists
# ---------------------------------------------------------------------------------------------
def read_cells(cdir):
    cells = {}
    for fn in sorted(os.listdir(cdir)):
        if not fn.endswith(".spice"):
            continue
        lines = bf.spice_lines(open(os.path.join(cdir, fn)).read())
        cur = None
        for line in lines:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                cur = t[1]
                pins = [p for p in t[2:] if "=" not in p]
                defs = dict(p.split("=", 1) for p in t[2:] if "=" in p)
                cells[cur] = dict(pins=pins, defs=defs, body=[])
            elif t[0].lower() == ".ends":
                cur = None
            elif cur:
                cells[cur]["body"].append(t)
    if TOP not in cells:
        die(f"{cdir}: no {TOP}")
    return cells


def subst(v, params):
    m = re.fullmatch(r"\{(\w+)\}", v)
    return params[m.group(1)] if m else v


def expand(cells, name, params=None, path="", owner=None, out=None):
    """Leaf devices of cell `name`: (owner cell, instance path, model, nets, params)."""
    out = [] if out is None else out
    c = cells[name]
    pr = dict(c["defs"])
    pr.update(params or {})
    owner = name if name in PARTS or owner is None else owner
    for t in c["body"]:
        if not t[0][0] in "Xx":
            continue
        model = next((x for x in t[1:] if x.startswith("sky130_fd_pr__")), None)
        if model:
            i = t.index(model)
            par = {k: subst(v, pr) for k, v in (p.split("=", 1) for p in t[i + 1:] if "=" in p)}
            out.append(dict(owner=owner, cell=name, name=t[0], path=path + t[0], model=model.replace("sky130_fd_pr__", ""),
                            nets=t[1:i], par=par))
            continue
        sub = next((x for x in t[1:] if x in cells), None)
        if sub is None:
            die(f"{name}: {t[0]}: no device model and no known subckt")
        i = t.index(sub)
        sp = dict(p.split("=", 1) for p in t[i + 1:] if "=" in p)
        expand(cells, sub, sp, path + t[0] + ".", sub if sub in PARTS else owner, out)
    return out


def mos(d):
    p = d["par"]
    w, l = float(p["w"]), float(p["l"])
    nf = int(float(p.get("nf", 1)))
    m = int(float(p.get("m", 1)))
    dd, g, s, b = d["nets"]
    return dict(name=d["name"], model=d["model"], kind=bf.KINDS[d["model"]], d=dd, g=g, s=s, b=b,
                fw=w / nf if nf > 1 else w, l=l, fingers=nf * m)


# ---------------------------------------------------------------------------------------------
# areas
# ---------------------------------------------------------------------------------------------
def read_tsv(path):
    out = {}
    with open(path) as f:
        for line in f:
            c = line.rstrip("\n").split("\t")
            if len(c) >= 2 and c[0] != "name":
                out[c[0]] = c[1:]
    return out


def res_box(kit, W, l, n):
    """An array of n res_xhigh_po of width W and length l, as the kit generator draws it: its head
    length and array pitch from the generator's boxes (0.69 um wide units)."""
    b1, b10, b4 = kit["xhigh_0p69_l5_nx1"], kit["xhigh_0p69_l10_nx1"], kit["xhigh_0p69_l5_nx4"]
    head = float(b1[1]) - 5.0
    if abs((float(b10[1]) - 10.0) - head) > 0.05:
        die("kit resistor boxes: the head length depends on l (kit_boxes.tsv)")
    pitch = (float(b4[0]) - float(b1[0])) / 3.0 - 0.69 + W
    w0 = float(b1[0]) - 0.69 + W
    return (w0 + (n - 1) * pitch) * (l + head)


def plate_box(w, l):
    """One MIM plate with its met3 surround and the clearance to unrelated met3 (capm rules)."""
    return (w + 2 * elliptic.MIM_M3_SURROUND_UM + elliptic.MIM_M3_UNRELATED_UM) * \
           (l + 2 * elliptic.MIM_M3_SURROUND_UM + elliptic.MIM_M3_UNRELATED_UM)


def slots_for(fit, c_ff):
    """5 um unit plates of equal capacitance (a capacitor spread over unit plates)."""
    return math.ceil(c_ff / elliptic.mim_cap_ff(fit, UNIT_CAP_UM, UNIT_CAP_UM) - 1e-9)


def slots_over(w, h):
    """Unit plates a cell box of w x h holds: capm 0.84 apart, 1.34 um from the box edge (block
    routing on met3 may pass there, capm.11)."""
    p = UNIT_CAP_UM + elliptic.MIM_SPACE_UM
    n = lambda a: max(0, int((a - 2 * elliptic.MIM_M3_UNRELATED_UM + elliptic.MIM_SPACE_UM) // p))
    return n(w) * n(h)


def cell_parts(leaves, kit, fit):
    """Per cell instance (owner path): its MOS devices, its resistors, its own MIM (not the
    ladder's), each cell's sketch box and MIM."""
    inst = collections.OrderedDict()
    for d in leaves:
        owner = d["owner"]
        path = d["path"].rsplit(".", 1)[0] if "." in d["path"] else ""
        key = (owner, path if owner != TOP else "")
        # the integrator's own devices belong to the integrator, not to its subcells
        e = inst.setdefault(key, dict(owner=owner, mos=[], res=collections.Counter(), mim=[], ladder=[]))
        m = d["model"]
        if m.startswith("cap_mim"):
            w, l = float(d["par"]["w"]), float(d["par"]["l"])
            mult = int(float(d["par"].get("m", 1)))
            if d["name"] in LADDER_CAPS.get(d["cell"], ()):
                e["ladder"].append((w, l, mult))
            else:
                e["mim"].append((d["name"], w, l, mult))
        elif m.startswith("res_xhigh_po"):
            W = float(re.search(r"_(\d)p(\d+)$", m).group(0)[1:].replace("p", "."))
            e["res"][(W, float(d["par"]["l"]))] += int(float(d["par"].get("m", 1)))
        else:
            e["mos"].append(mos(d))
    return inst


def sketch_box(devs, cache={}):
    key = tuple(sorted((d["kind"], d["d"], d["g"], d["s"], d["b"], d["fw"], d["l"], d["fingers"]) for d in devs))
    if key not in cache:
        sk = bf.sketch(devs)
        cache[key] = (sk["w"], sk["h"], sum(d["fw"] * d["l"] * d["fingers"] for d in devs))
    return cache[key]


def main(argv):
    if len(argv) not in (6, 8):
        raise SystemExit(__doc__)
    cdir, fp_tsv, mim_tsv, kit_tsv, outdir = argv[1:6]
    G, N = (int(argv[6]), int(argv[7])) if len(argv) == 8 else (1, 1)
    cells = read_cells(cdir)
    fpu = {k: float(v[0]) for k, v in read_tsv(fp_tsv).items()}
    kit = read_tsv(kit_tsv)
    fit = elliptic.fit_mim(elliptic.read_mim_bench(mim_tsv))
    leaves = expand(cells, TOP)
    inst = cell_parts(leaves, kit, fit)

    # units: counted from the netlists (G = 1, N = 1 is the block as it is)
    n_units_now = sum(1 for (o, _) in inst if o == "gm_unit")
    n_ladder_now = sum(1 for (o, p) in inst if o == "gm_unit" and re.match(r"^Xi[0-9A-Za-z]+\.", p + "."))
    n_input_now = sum(1 for (o, p) in inst if o == "gm_unit" and p.startswith("Xgi"))
    n_tune = n_units_now - n_ladder_now - n_input_now
    if n_ladder_now != 6 or n_input_now != 1:
        die(f"expected 1 input unit and 6 ladder units in {TOP}, found {n_input_now} and {n_ladder_now}")
    n_units = G + 6 * N + n_tune

    # other cells by the dense sketch (their MOS), resistors, own MIM
    rows = []
    for (owner, path), e in inst.items():
        if owner == "gm_unit":
            continue
        mos_ = e["mos"]
        scale = 1.0
        if owner == "integrator":
            scale = (4 * N + 1) / 5.0           # its pass device: 2N units and the replica's half
        if owner == "rail_pass" and path.startswith("Xgi"):
            scale = (2 * G + 1) / 3.0
        if scale != 1.0:
            mos_ = [dict(d, fingers=max(1, round(d["fingers"] * scale))) for d in mos_]
        if mos_:
            w, h, ga = sketch_box(mos_)
            act = w * h
        else:
            w = h = ga = act = 0.0
        res = sum(res_box(kit, W, l, n) for (W, l), n in e["res"].items())
        mim = sum(plate_box(w_, l_) * m for _, w_, l_, m in e["mim"])
        mim_slots = sum(slots_for(fit, elliptic.mim_cap_ff(fit, w_, l_)) * m for _, w_, l_, m in e["mim"])
        rows.append(dict(part=owner, path=path or TOP, active=act, w=w, h=h, gate=ga, res=res, mim=mim,
                         mim_slots=mim_slots, mim_what=", ".join(f"{n} {w_:g}x{l_:g}" + (f" x{m}" if m > 1 else "")
                                                                for n, w_, l_, m in e["mim"])))
    # the ladder's capacitors (design values, times N)
    caps = {k: v * N for k, v in elliptic.design()["caps"].items()}
    grounded = {k: 4 * v for k, v in caps.items()}            # two single-ended 2C per differential C
    floating = {k: (4 * v if k == "C2" else v) for k, v in caps.items()}
    lad_g, area_g, cu = elliptic.cap_layout(grounded, fit, UNIT_CAP_UM)
    lad_f, area_f, _ = elliptic.cap_layout(floating, fit, UNIT_CAP_UM)
    slots_g = sum(v["units"] + (2 if v["trim_um"] else 0) for v in lad_g.values())
    slots_f = sum(v["units"] + (2 if v["trim_um"] else 0) for v in lad_f.values())
    drawn = collections.defaultdict(float)
    for e in inst.values():
        for w_, l_, m in e["ladder"]:
            drawn["now"] += elliptic.mim_cap_ff(fit, w_, l_) * m

    # the variants
    unit_dense = fpu["dense_area"]
    unit_under = fpu["dense_mim_area"]
    others_act = sum(r["active"] + r["res"] for r in rows)
    others_mim = sum(r["mim"] for r in rows)
    others_slots = sum(r["mim_slots"] for r in rows)
    under_ratio = unit_under / unit_dense

    def assembly(boxes):
        return sum((w + 2 * ASSEMBLY_UM) * (h + 2 * ASSEMBLY_UM) - w * h for w, h in boxes)
    other_boxes = [(r["w"], r["h"]) for r in rows if r["active"] > 0]

    variants = []
    p_ = UNIT_CAP_UM + elliptic.MIM_SPACE_UM

    def array_area(n):
        """n unit plates beside the cells: one near-square array with its rims (cap_layout's rules)."""
        if n <= 0:
            return 0.0
        cols = math.ceil(math.sqrt(n))
        rws = math.ceil(n / cols)
        rim = 2 * elliptic.MIM_M3_SURROUND_UM + elliptic.MIM_M3_UNRELATED_UM - elliptic.MIM_SPACE_UM
        return (cols * p_ + rim) * (rws * p_ + rim)

    for label, unit, lad_area, lad_slots, above, under_all in (
            ("today's unit drawing, MIM beside, ladder grounded", "today", area_g, slots_g, False, False),
            ("dense unit, MIM beside, ladder grounded", "dense", area_g, slots_g, False, False),
            ("dense unit, MIM beside, ladder floating", "dense", area_f, slots_f, False, False),
            ("dense unit under MIM, ladder floating, MIM above the units", "dense_mim", area_f, slots_f, True, False),
            ("dense unit under MIM, ladder floating, MIM above every cell", "dense_mim", area_f, slots_f, True, True)):
        ub = (fpu[f"{unit}_w"], fpu[f"{unit}_h"])
        grow = under_ratio if under_all else 1.0
        parts = collections.OrderedDict()
        parts[f"gm_unit x {n_units}"] = n_units * ub[0] * ub[1]
        for r in rows:
            if r["active"] + r["res"] > 0:
                key = f"{r['part']}"
                parts[key] = parts.get(key, 0.0) + r["active"] * grow + r["res"]
        boxes = [ub] * n_units + [(w * math.sqrt(grow), h * math.sqrt(grow)) for w, h in other_boxes]
        if above:
            cap_slots = n_units * slots_over(*ub)
            if under_all:
                cap_slots += sum(slots_over(w, h) for w, h in boxes[n_units:])
            need = lad_slots + others_slots
            over = max(0, need - cap_slots)
            parts["MIM beside (what does not fit above)"] = array_area(over)
            note = f"{need} unit plates wanted, {cap_slots} fit over the cells, {over} beside"
        else:
            parts["ladder MIM beside"] = lad_area
            parts["cells' own MIM beside"] = others_mim
            note = "all MIM beside the cells"
        parts["assembly (1 um around every cell)"] = assembly(boxes)
        total = sum(parts.values())
        variants.append(dict(label=label, unit=ub[0] * ub[1], units=parts[f"gm_unit x {n_units}"],
                             others=sum(v for k, v in parts.items() if not k.startswith(("gm_unit", "MIM", "ladder", "cells'", "assembly"))),
                             mim=sum(v for k, v in parts.items() if "MIM" in k), asm=parts["assembly (1 um around every cell)"],
                             total=total, note=note, parts=parts))

    os.makedirs(outdir, exist_ok=True)
    limit = SPEC_UM2 * (1 - MARGIN)
    with open(os.path.join(outdir, "area.tsv"), "w") as f:
        f.write("variant\tunits_um2\tother_cells_um2\tmim_beside_um2\tassembly_um2\ttotal_um2\tspec_um2\tmargin\n")
        for v in variants:
            f.write(f"{v['label']}\t{v['units']:.0f}\t{v['others']:.0f}\t{v['mim']:.0f}\t{v['asm']:.0f}\t"
                    f"{v['total']:.0f}\t{SPEC_UM2:.0f}\t{1 - v['total'] / SPEC_UM2:.4f}\n")
        f.write(f"# G {G} N {N} units {n_units} (input {G}, ladder {6 * N}, tuning {n_tune})\n")
        for r in rows:
            f.write(f"# part {r['part']} {r['path']} active {r['active']:.1f} res {r['res']:.1f} mim {r['mim']:.1f}\n")
    md = area_md(G, N, n_units, n_tune, fpu, rows, caps, lad_g, area_g, lad_f, area_f, slots_g, slots_f,
                 drawn, variants, limit, under_ratio, fit, cu)
    with open(os.path.join(outdir, "area.md"), "w") as f:
        f.write("\n".join(md) + "\n")
    for v in variants:
        print(f"{v['total']:8.0f} um2  {1 - v['total'] / SPEC_UM2:+6.1%} of the row  {v['label']}")
    return 0


def area_md(G, N, n_units, n_tune, fpu, rows, caps, lad_g, area_g, lad_f, area_f, slots_g, slots_f, drawn,
            variants, limit, under_ratio, fit, cu):
    md = [f"# Area of the filter block against the area row (G = {G}, N = {N})", "",
          f"Row: filter plus bias <= {SPEC_UM2 / 1e6:.3f} mm2 (spec/sky130.tsv); the budget keeps 15 % margin: "
          f"total <= {limit:.0f} um2. Model: `analysis/budget_area.py` (parts and rules in its header).", "",
          "| variant | units | other cells | MIM beside | assembly | total (um2) | against 0.03 mm2 | within 0.0255 mm2 |",
          "|---|---|---|---|---|---|---|---|"]
    for v in variants:
        ok = "yes" if v["total"] <= limit else "no"
        md.append(f"| {v['label']} | {v['units']:.0f} | {v['others']:.0f} | {v['mim']:.0f} | {v['asm']:.0f} | "
                  f"{v['total']:.0f} | {1 - v['total'] / SPEC_UM2:+.1%} | {ok} |")
    md += ["", "MIM placement: " + "; ".join(f"{v['label']}: {v['note']}" for v in variants if "above" in v["label"]) + ".", "",
           "### The parts (um2), variant by variant (columns in the order of the table above)", "",
           "| part | " + " | ".join(str(i + 1) for i in range(len(variants))) + " |",
           "|---|" + "---|" * len(variants)]
    keys = []
    for v in variants:
        for k in v["parts"]:
            if k not in keys:
                keys.append(k)
    for k in keys:
        md.append(f"| {k} | " + " | ".join(f"{v['parts'][k]:.0f}" if k in v["parts"] else "-" for v in variants) + " |")
    md.append("| total | " + " | ".join(f"{v['total']:.0f}" for v in variants) + " |")
    md += ["",
           "## Units", "",
           f"{n_units} gm_unit cells: input stage {G}, ladder {6 * N}, tuning loop {n_tune}. One unit (from its "
           "floorplan sketch, `gm_unit_floorplan.md`):", "",
           "| unit floorplan | box (um) | area (um2) |", "|---|---|---|",
           f"| today's style (equals the drawn cell's GDS box) | {fpu['today_w']:.2f} x {fpu['today_h']:.2f} | {fpu['today_area']:.0f} |",
           f"| dense, MIM beside | {fpu['dense_w']:.2f} x {fpu['dense_h']:.2f} | {fpu['dense_area']:.0f} |",
           f"| dense, routed under MIM (met1/met2) | {fpu['dense_mim_w']:.2f} x {fpu['dense_mim_h']:.2f} | {fpu['dense_mim_area']:.0f} |",
           "", "## Other cells (per instance)", "",
           "MOS devices placed by the same dense sketch (their layout factor is the sketch's box over their gate "
           "area); res_xhigh_po arrays as the kit generator draws them; their own MIM as plates with the capm "
           "rules (or, above the cells, as 5 um unit plates of equal capacitance).", "",
           "| cell | instance | MOS box (um) | gate area (um2) | factor | resistors (um2) | own MIM | MIM (um2) |",
           "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["active"] + r["res"] + r["mim"] == 0:
            continue
        fac = f"{r['active'] / r['gate']:.1f}" if r["gate"] else "-"
        md.append(f"| {r['part']} | {r['path']} | {r['w']:.1f} x {r['h']:.1f} | {r['gate']:.1f} | {fac} | {r['res']:.0f} | "
                  f"{r['mim_what'] or '-'} | {r['mim']:.0f} |")
    md += ["", f"Routed under MIM, a cell grows as the unit does ({under_ratio:.2f} x, the met1 tracks between its bands).", "",
           "## Ladder capacitors", "",
           f"Design values (analysis/elliptic.py design(), differential, times N): " +
           ", ".join(f"{k} {v * 1e12:.3f} pF" for k, v in caps.items()) +
           f". Unit plate {UNIT_CAP_UM:g} x {UNIT_CAP_UM:g} um = {cu:.1f} fF (kit fit {fit['ca']:.3f} fF/um2, "
           f"{fit['cp']:.3f} fF/um). Drawn today: {drawn['now'] / 1000:.2f} pF of ladder plate in all.", "",
           "| layout | plate capacitance (pF) | unit plates | area (um2) |", "|---|---|---|---|",
           f"| grounded (today: two single-ended 2C per differential C) | {sum(v['c_real_f'] for v in lad_g.values()) * 1e12:.2f} | {slots_g} | {area_g:.0f} |",
           f"| floating anti-parallel pairs (C across each pair; C2 p-p/n-n as today) | {sum(v['c_real_f'] for v in lad_f.values()) * 1e12:.2f} | {slots_f} | {area_f:.0f} |",
           "", "Design values are an upper bound: the plan (tcl/cap_plan.tcl) subtracts the nodes' own "
           "capacitance from them."]
    return md


if __name__ == "__main__":
    sys.exit(main(sys.argv))
