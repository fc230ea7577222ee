"""`make spirals`: the spirals OTREX needs, from reports/sizing.json, with model, DRC, LVS and guard-ring checks.

    python -m otrex.spiral.flow [--short] [--search] [--inductor NAME=HENRIES ...] [--max-d UM]

The LNA's spirals are drawn with the geometries locked in blocks/lna/inductors.json ("geometry"): the LNA was tuned,
laid out and extracted with exactly these, so every form of the flow (make, CI's --short) builds the same coils. The
locked geometry must still give its target inductance (within LOCK_TOL) or the flow stops naming the fix.
A spiral without a locked geometry (an --inductor extra) is chosen by the design search (otrex.spiral.design).

Writes build/spirals/<name>.gds (+ .cdl, drc_/lvs_ run folders), build/spirals/models/<name>.spice,
build/spirals/spirals.json, and the committed reports/spirals.md + reports/spirals/<name>.png.
--short (CI): DRC without density on each spiral, LVS of the first one only (searches, if any, coarser); its report
goes to build/spirals/spirals_short.md - the committed report and pictures are the full form's.
--search: run the design search for every spiral, locked or not, into build/spirals/search/ - a proposal to compare
with the lock; it writes no model the benches use and no report.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

from .. import BUILD, REPORTS, ROOT, SEEDS
from ..runs import write_atomic
from .geometry import Geometry, draw, plan, validate, write_gds
from . import model as _model, calc, verify

OUT = BUILD / "spirals"
SEED003 = SEEDS / "003_0b06d9f2336e5954.txt"
MAX_D = 300.0  # um: outer-diameter limit per spiral (area budget 300 x 300 um of coil per inductor)
SIZING_KEYS = ("l_g", "l_e", "l_d")
#: a locked geometry's calculated L may differ from its target by at most this (the design search's own fit is 2 %)
LOCK_TOL = 0.02


class FlowError(RuntimeError):
    pass


def read_targets(path: Path = REPORTS / "sizing.json", extra: list | None = None) -> dict:
    if not path.is_file():
        raise FlowError(f"{path} not found: run `make sizing` first (the spirals are sized from it)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FlowError(f"{path} is not valid JSON ({e}); re-run `make sizing`") from None
    out = {}
    for k in SIZING_KEYS:
        if k not in data:
            raise FlowError(f"{path} has no key '{k}' (henries); re-run `make sizing`")
        v = data[k]
        if not (isinstance(v, (int, float)) and math.isfinite(v) and 0 < v < 1e-7):
            raise FlowError(f"{path}: '{k}'={v!r} is not an inductance in henries")
        out[k.upper()] = float(v)
    for item in extra or []:
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=([0-9.eE+-]+)", item)
        if not m:
            raise FlowError(f"--inductor {item!r}: use NAME=HENRIES, e.g. L_MIX=1.2e-9")
        out[m.group(1).upper()] = float(m.group(2))
    return out


def read_overrides(path: Path) -> tuple[list, dict]:
    """blocks/lna/inductors.json: NAME: henries (values that replace the sizing first cut), "geometry": {NAME:
    {d_out, w, s, n[, ring_clear_w]}} (the locked drawn geometries), keys starting with '_' are comments.
    Returns (["NAME=henries", ...], {NAME: Geometry})."""
    if not path.is_file():
        return [], {}
    try:
        ov = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise FlowError(f"{path} is not valid JSON ({e})") from None
    locks = {}
    for name, gd in ov.get("geometry", {}).items():
        try:
            g = Geometry(**gd)
            validate(g)
        except (TypeError, ValueError) as e:
            raise FlowError(f"{path}: locked geometry of {name} {gd!r} is not drawable ({e}); "
                            "fix it or take the proposal of `python -m otrex.spiral.flow --search`") from None
        locks[name.upper()] = g
    extra = [f"{k}={v}" for k, v in ov.items() if not k.startswith("_") and k != "geometry"]
    return extra, locks


def lvs_inner_diameter(g: Geometry) -> float:
    """Inner diameter across flats as the kit's LVS measures it: outer extent - 2(n-1)s - 2nw (um)."""
    return g.d_out - 2 * (math.ceil(g.n) - 1) * g.s - 2 * math.ceil(g.n) * g.w


def lvs_netlist(name: str, g: Geometry) -> str:
    """Schematic of the spiral + ring cell: the kit's `inductor` device; d is the inner diameter across flats
    (lvs_inner_diameter), nr_r the turn count."""
    d_in = lvs_inner_diameter(g)
    return (f"* LVS schematic of spiral {name}\n.SUBCKT {name} LA LB SUB\n"
            f"L1 LA LB SUB inductor w={g.w}u s={g.s}u d={d_in:.3f}u nr_r={int(math.ceil(g.n))}\n.ENDS\n")


def png(drawn, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colors = {(134, 0): "#d4a017", (126, 0): "#4060c0", (133, 0): "k", (8, 0): "#30a030", (27, 0): "none"}
    fig, ax = plt.subplots(figsize=(3.2, 3.2), dpi=90)
    for p in drawn.cell.polygons:
        key = (p.layer, p.datatype)
        if key not in colors:
            continue
        xy = p.points
        if key == (27, 0):
            ax.fill(xy[:, 0], xy[:, 1], fill=False, ec="r", lw=0.5, ls="--")
        else:
            ax.fill(xy[:, 0], xy[:, 1], color=colors[key], alpha=0.8 if key != (8, 0) else 0.5, lw=0)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def seed003_table() -> list:
    """Rows of seed 003 Table 1 (turns, L nH, Rs, Cp1 pF, Cp2 pF, Cf fF, Rp1, Rp2) read from the seed file."""
    if not SEED003.is_file():
        raise FlowError(f"{SEED003} missing (seed 003 Table 1 is read from it)")
    lines = SEED003.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("# of turns"))
    rows = []
    for ln in lines[i + 1:]:
        parts = ln.split("\t")
        if len(parts) != 8:
            break
        rows.append([float(x) for x in parts])
    return rows


def compare_seed003() -> list:
    """Our calculator on seed 003's spirals (W=7, S=13, D=100 um taken as the inner diameter)."""
    out = []
    for row in seed003_table():
        n = int(row[0])
        g = Geometry(100 + 2 * n * 7 + 2 * (n - 1) * 13, 7.0, 13.0, n)
        pl = plan(g, fit_check=False)  # calculator only: the bridge pattern need not fit s = 13 um
        L = _model.inductance(pl)["L"]
        cs = calc.current_sheet(g.d_out, 100.0, n)
        out.append({"n": n, "L_seed_nH": row[1], "L_calc_nH": L * 1e9, "L_cs_nH": cs * 1e9,
                    "rel": L * 1e9 / row[1] - 1, "d_out": g.d_out})
    return out


def locked_model(name: str, L: float, g: Geometry, f0: float = 5.5e9):
    """Model (typical RC corner) of a locked geometry; FlowError when it no longer gives the target inductance."""
    from .design import _L
    m, _ = _L(g, ladder=True)
    if abs(m.L / L - 1) > LOCK_TOL:
        raise FlowError(f"{name}: the locked geometry {g.as_dict()} gives {m.L * 1e9:.3f} nH, target "
                        f"{L * 1e9:.3f} nH (> {LOCK_TOL:.0%} apart): run `python -m otrex.spiral.flow --search`, "
                        "put the proposed geometry in blocks/lna/inductors.json and re-tune/re-lay out the LNA")
    return m


#: temperatures (deg C) at which each RC corner's model is simulated for the report (the brief's range)
REPORT_TEMPS = (-40.0, 27.0, 125.0)


def hand_values(g: Geometry, pl, m) -> dict:
    """Independent hand values of each part of the model (issue 14): L by the modified Wheeler and current-sheet
    expressions (and a flat loop for one turn), R from the sheet resistance, skin depth and the current-crowding
    bounds, C to substrate by Sakurai-Tamaru (plate + fringe), the turn-to-turn and overlap C as parallel plates, the
    substrate as a ring electrode, and the self-resonance from these."""
    from . import stack as st
    n = pl.npieces
    w, s = g.w, g.s
    d_in = g.d_out - 2 * g.n * w - 2 * (g.n - 1) * s
    out = {"L_wheeler": calc.modified_wheeler_octagon(g.d_out, d_in, g.n),
           "L_current_sheet": calc.current_sheet_octagon(g.d_out, d_in, g.n)}
    if n == 1:
        out["L_loop"] = calc.loop_inductance(g.d_out - w, w)
    # DC resistance: n full octagonal rings on their centre lines (no gap, no bridge) + the model's vias
    l_hand = sum(calc.octagon_perimeter(g.d_out - w - 2 * k * (w + s)) for k in range(n)) * (g.n / n)
    out["Rdc_hand"] = st.sheet("TopMetal2") * l_hand / w + m.R_via
    out["l_hand_um"] = l_hand
    rsh, rsh1 = st.sheet("TopMetal2"), st.sheet("TopMetal1")
    out["R_ratio"] = {}
    k2, k1 = m.R_tm2_dc / m.R_metal_dc, m.R_tm1_dc / m.R_metal_dc   # the metal R's TopMetal2 / TopMetal1 shares

    def mix(fn, f):
        return k2 * fn(f, rsh, st.T_TM2_UM) + k1 * fn(f, rsh1, st.T_TM1_UM)
    for f in (1e9, m.f0, 20e9):
        lad = _model.ladder_z([f], m.R_metal_dc, m.ladder)[0].real / m.R_metal_dc
        out["R_ratio"][f"{f / 1e9:g}"] = {
            "model": lad, "section": _model.section_r(f, pl, rsh, rsh1, m.R_tm2_dc, m.R_tm1_dc) / m.R_metal_dc,
            "slab": mix(calc.slab_skin_ratio, f), "one_face": mix(calc.one_face_ratio, f),
            "former": k2 * _model.skin_factor(m.f0, rsh, st.T_TM2_UM * 1e-6)
            + k1 * _model.skin_factor(m.f0, rsh1, st.T_TM1_UM * 1e-6)}
    out["f_crowding"] = calc.crowding_onset(w, s, rsh)
    out["skin_depth_f0_um"] = st.skin_depth(rsh, st.T_TM2_UM, m.f0) * 1e6
    # C to substrate: the winding as one strip of its footprint width, Sakurai-Tamaru, on the mean outline
    h, er = st.plate(st.stack_below())
    wf = n * w + (n - 1) * s
    l_mean = calc.octagon_perimeter((g.d_out + d_in) / 2)
    out["C_sub_hand"] = calc.sakurai_line_c(wf, h * 1e6, st.T_TM2_UM, er) * l_mean * 1e-6
    out["C_sub_plate_only"] = calc.EPS0 * er / h * m.area_um2 * 1e-12
    gaps = m.geo["gaps"]
    out["Cf_turns_hand"] = calc.EPS0 * 4.1 * st.T_TM2_UM / s * sum(gaps) * 1e-6 / n ** 2
    out["Cf_overlap_hand"] = calc.EPS0 * 4.1 / (st.T_TM1_TM2_UM * 1e-6) * (w * 1e-6) ** 2 * (n - 1)
    # substrate: the winding as a thin ring electrode, R for the whole coil; the model's two ends in parallel
    r_mean = (g.d_out + d_in) / 4 * math.sqrt(2 * (math.sqrt(2) - 1) / math.pi) * 2 * 1e-6
    out["R_sub_ring"] = calc.ring_spreading(st.RHO_SUB[1], r_mean, wf * 1e-6)
    out["R_sub_model_parallel"] = m.Rp1 * m.Rp2 / (m.Rp1 + m.Rp2)
    out["f_sub_hand"] = 1 / (2 * math.pi * st.RHO_SUB[1] * st.ER_SI * calc.EPS0)
    out["f_sub_model"] = 1 / (2 * math.pi * m.Rp1 * m.Csub1)
    # self-resonance in closed form: L (Wheeler; loop for one turn) with the node capacitance at b grounded, above f_sub:
    # Cf + (C_sub/2 in series with the substrate C of one end)
    r_end = 2 * out["R_sub_ring"]
    c_si_end = st.RHO_SUB[1] * st.ER_SI * calc.EPS0 / r_end
    c_half = out["C_sub_hand"] / 2
    c_node = out["Cf_turns_hand"] + out["Cf_overlap_hand"] + c_half * c_si_end / (c_half + c_si_end)
    out["C_node_hand"] = c_node
    l_h = out.get("L_loop", out["L_wheeler"])
    out["srf_hand"] = 1 / (2 * math.pi * math.sqrt(l_h * c_node))
    return out


def build_one(name: str, L: float, f0: float, max_d: float, quick: bool, do_drc: bool, do_lvs: bool,
              locked: Geometry | None = None, out: Path = OUT, pictures: bool = True) -> dict:
    from .stack import rc_corners
    if locked is not None:
        g, m = locked, locked_model(name, L, locked, f0)
    else:
        from .design import design
        g, m, _ = design(L, f0, max_d, simulate_top=2 if quick else 4, name=name.lower(), quick=quick)
    d = draw(g, name)
    gds = out / f"{name}.gds"
    write_gds(d, gds)
    meta = f"d_out={g.d_out} w={g.w} s={g.s} n={g.n} um"
    # one model per RC corner of spec/corners.toml; the benches include the one their device corner pairs with
    # (otrex.benches.lna.spiral_includes). Published whole, beside benches running at once.
    models = {}
    for rc in rc_corners().values():
        mr = m if rc.name == "typ" else _model.values(d.plan, d.tm1_pieces, f0, rc=rc)
        models[rc.name] = mr
        write_atomic(out / "models" / rc.name / f"{name}.spice", _model.subckt(name, mr, meta=meta))
    # the typical model also at the top of models/ (tools that take one model: otrex.faults)
    write_atomic(out / "models" / f"{name}.spice", _model.subckt(name, m, meta=meta))
    sim = _model.simulate(name.lower(), _model.subckt(name.lower(), m), f0)
    corners_tab = {}
    for rc_name, mr in models.items():
        for temp in REPORT_TEMPS:
            sn = f"{name.lower()}_{rc_name}"
            s2 = sim if (rc_name == "typ" and temp == 27.0) else \
                _model.simulate(sn, _model.subckt(sn, mr), f0, temp=temp)
            corners_tab[f"{rc_name}@{temp:g}"] = {"Q_f0": s2["Q_f0"], "R_f0": s2["R_f0"], "R_dc": s2["R_dc"],
                                                  "L_eff_f0": s2["L_eff_f0"], "srf": s2["srf"]}
    cdl = write_atomic(out / f"{name}.cdl", lvs_netlist(name, g))
    rec = {"name": name, "L_target": L, "geometry": g.as_dict(), "locked": locked is not None,
           "model": m.as_dict(), "models": {k: v.as_dict() for k, v in models.items()},
           "Q_f0": sim["Q_f0"], "L_eff_f0": sim["L_eff_f0"], "R_f0": sim["R_f0"], "R_dc": sim["R_dc"],
           "srf": sim["srf"], "fmax_sim": sim["fmax"], "Q_peak": sim["Q_peak"], "f_Q_peak": sim["f_Q_peak"],
           "Q_spots": sim["Q_spots"], "corners": corners_tab, "hand": hand_values(g, d.plan, m)}
    d_in = g.d_out - 2 * (g.n - 1) * g.s - 2 * g.n * g.w
    rec["L_current_sheet"] = calc.current_sheet(g.d_out, d_in, g.n)
    try:
        rec["kit_pcell"] = calc.kit_pcell_estimate(g.w, g.s, d_in, int(g.n))
    except Exception as e:  # noqa: BLE001 - informative cross-check only, reported as such
        rec["kit_pcell"] = {"error": str(e)}
    ring = verify.check_guard_rings(gds, name, guarded_cells=())   # a lone spiral: its IND marker only
    rec["ring"] = {"passed": ring.passed, "flagged": ring.flagged}
    cont = verify.check_spiral_continuity(gds, name)              # LA to LB through the drawn metal
    rec["continuity"] = {"passed": cont.passed, "flagged": cont.flagged}
    if do_drc:
        r = verify.drc(gds, name, out / f"drc_{name}")
        rec["drc"] = {"passed": r.passed, "count": r.count, "by_rule": r.by_rule}
    if do_lvs:
        r = verify.lvs(gds, cdl, name, out / f"lvs_{name}")
        rec["lvs"] = {"passed": r.passed, "detail": r.detail[:10]}
    if pictures:
        png(d, REPORTS / "spirals" / f"{name}.png")
    return rec


def _f(v, fmt=".2f", none="-"):
    return none if v is None else format(v, fmt)


def _pc(a, b):
    return f"{(a / b - 1) * 100:+.0f} %"


def validation(recs: list) -> list:
    """Report lines: each part of the model against its hand value (issue 14), and the RC corners x temperature."""
    from . import stack as st
    L = ["## The model against hand values (typical RC corner, 27 C)", "",
         "Each part of the model (otrex/spiral/model.py) beside an independent hand value "
         "(otrex/spiral/calc.py, flow.hand_values). tests/test_spiral.py holds each comparison to its stated band.", "",
         "**Inductance** - model: Greenhouse/Grover partial inductances on the drawn path (uniform current: the DC "
         "value); hand: modified Wheeler and current-sheet expressions with the octagonal coefficients (Mohan et al. "
         "1999), and for one turn a flat circular loop of the octagon's area. The series L at f0 is lower by the "
         "internal inductance that skin effect and crowding remove (the ladder's Ls1 + Ls2).", "",
         "| spiral | L model (DC) nH | series L at f0 nH | modified Wheeler nH | current sheet nH | loop nH |",
         "|---|---|---|---|---|---|"]
    for r in recs:
        m, h = r["model"], r["hand"]
        lp = f"{h['L_loop'] * 1e9:.3f} ({_pc(m['L'], h['L_loop'])})" if "L_loop" in h else "-"
        L.append(f"| {r['name']} | {m['L'] * 1e9:.3f} | {m['L_f0'] * 1e9:.3f} | {h['L_wheeler'] * 1e9:.3f} "
                 f"(model {_pc(m['L'], h['L_wheeler'])}) | {h['L_current_sheet'] * 1e9:.3f} "
                 f"(model {_pc(m['L'], h['L_current_sheet'])}) | {lp} |")
    L += ["", "**Series resistance** - model: DC from the sheet resistances on the drawn path; R(f) a two-branch "
          "R-L ladder fitted to a 2-D filament solution of the winding's cross-section (skin + crowding between the "
          "turns). Hand: DC from the sheet resistance on n octagonal rings; R_ac/R_dc of the metal (TopMetal2 and the "
          "TopMetal1 underpass by their DC shares) between the "
          "skin-effect slab with current on both faces (no crowding: lower bound) and the one-face current-crowding "
          f"model t / (delta (1 - exp(-t/delta))) (upper bound); skin depth at f0 and the crowding onset "
          "f_crit = 3.1 (w + s) R_sheet / (2 pi mu0 w^2) (Kuhn & Ibrahim 2001). The former model used one "
          "factor at every frequency (last column).", "",
          "| spiral | R_dc model ohm | R_dc hand ohm | R/R_dc at 1 GHz: model / section / slab / one-face | "
          "at f0 | at 20 GHz | ladder fit | delta(f0) um | f_crit GHz | former R/R_dc |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        m, h = r["model"], r["hand"]
        cells = []
        for k in ("1", f"{m['f0'] / 1e9:g}", "20"):
            q = h["R_ratio"][k]
            cells.append(f"{q['model']:.2f} / {q['section']:.2f} / {q['slab']:.2f} / {q['one_face']:.2f}")
        L.append(f"| {r['name']} | {m['Rdc']:.3f} | {h['Rdc_hand']:.3f} ({_pc(m['Rdc'], h['Rdc_hand'])}) | "
                 f"{cells[0]} | {cells[1]} | {cells[2]} | within {m['ladder_err']:.1%} | "
                 f"{h['skin_depth_f0_um']:.2f} | {h['f_crowding'] / 1e9:.2f} | "
                 f"{h['R_ratio']['1']['former']:.2f} |")
    L += ["", "**Capacitance** - model: TopMetal2 to substrate = plate over the ITF's 11.23 um (three 1.03 um oxides "
          "ox4..ox2) on the metal area + Magic's TopMetal2 fringe on the winding's outline + the gaps between turns "
          "(Cp1 + Cp2); Cf = underpass overlap (area + fringe) + turn-to-turn sidewall weighted by (1/n)^2. Hand: "
          "Sakurai-Tamaru plate + fringe of the winding as one strip of its footprint width on its mean outline; "
          "parallel plates for the sidewall (eps t / s) and the overlap (eps w^2 / 2.8 um). The former model had the "
          "plate only, over 12.26 um.", "",
          "| spiral | C to substrate model fF (plate / fringe / gaps) | Sakurai-Tamaru fF | plate only fF | "
          "Cf turns model / hand fF | Cf overlap model / hand fF |", "|---|---|---|---|---|---|"]
    for r in recs:
        m, h = r["model"], r["hand"]
        ctot = m["Cp1"] + m["Cp2"]
        L.append(f"| {r['name']} | {ctot * 1e15:.1f} ({m['C_plate'] * 1e15:.1f} / {m['C_fringe'] * 1e15:.1f} / "
                 f"{m['C_gap'] * 1e15:.1f}) | {h['C_sub_hand'] * 1e15:.1f} ({_pc(ctot, h['C_sub_hand'])}) | "
                 f"{h['C_sub_plate_only'] * 1e15:.1f} | {m['Cf_turns'] * 1e15:.2f} / {h['Cf_turns_hand'] * 1e15:.2f} | "
                 f"{m['Cf_overlap'] * 1e15:.2f} / {h['Cf_overlap_hand'] * 1e15:.2f} |")
    L += ["", "**Substrate and self-resonance** - model: each end's branch Rp || Csub, Rp = rho / 4a on half the "
          "metal area, Csub = rho eps_Si / Rp. Hand: the winding as a thin ring electrode on the half-space, "
          "R = rho ln(32 r / w) / (2 pi^2 r), against the model's two ends in parallel; the substrate's corner "
          "frequency 1 / (2 pi rho eps_Si); the self-resonance of the hand L (Wheeler, loop for one turn) with the "
          "hand node capacitance (Cf + half the Sakurai C in series with one end's substrate C).", "",
          "| spiral | R_sub model (ends in parallel) ohm | ring hand ohm | substrate corner model / hand GHz | "
          "SRF ngspice GHz | SRF hand GHz |", "|---|---|---|---|---|---|"]
    for r in recs:
        h = r["hand"]
        srf = f"{r['srf'] / 1e9:.1f}" if r["srf"] else f"> {r['fmax_sim'] / 1e9:.0f}"
        L.append(f"| {r['name']} | {h['R_sub_model_parallel']:.0f} | {h['R_sub_ring']:.0f} "
                 f"({_pc(h['R_sub_model_parallel'], h['R_sub_ring'])}) | {h['f_sub_model'] / 1e9:.2f} / "
                 f"{h['f_sub_hand'] / 1e9:.2f} | {srf} | {h['srf_hand'] / 1e9:.1f} |")
    spots = list(recs[0]["Q_spots"]) if recs else []
    L += ["", "**Q from DC to 20 GHz** (ngspice Z11, port b grounded, typical RC corner, 27 C):", "",
          "| spiral | " + " | ".join(f"Q({k} GHz)" for k in spots) + " | Q peak (GHz) |",
          "|---|" + "---|" * (len(spots) + 1)]
    for r in recs:
        L.append(f"| {r['name']} | " + " | ".join(f"{r['Q_spots'][k]:.1f}" for k in spots) +
                 f" | {r['Q_peak']:.1f} ({r['f_Q_peak'] / 1e9:.1f}) |")
    tc = st.TC1["TopMetal2"]
    L += ["", "## RC corners and temperature", "",
          "One model per RC corner of spec/corners.toml ([rc.*]: metal R level, dielectric C level; the process "
          "corners name their pair, and the benches include the pair's model from build/spirals/models/<rc>/). "
          f"The temperature is the simulation's: tc1 = {tc * 1e6:.0f} ppm/K (TopMetal2; TopMetal1 "
          f"{st.TC1['TopMetal1'] * 1e6:.0f}) on the ladder's resistors. Closed-form check of the TC: R_dc(T) = "
          "R_metal (1 + tc1 (T - 27)) + R_vias. C factors of the dielectric levels: "
          f"min {st.c_factor('min'):.3f}, max {st.c_factor('max'):.3f} (stack.c_factor); TopMetal2 sheet "
          f"{st.sheet('TopMetal2', 'min') * 1e3:g} / {st.sheet('TopMetal2') * 1e3:g} / "
          f"{st.sheet('TopMetal2', 'max') * 1e3:g} mOhm/sq.", "",
          "| spiral | RC corner @ T | R_dc ohm (hand) | R(f0) ohm | Q(f0) | L_eff(f0) nH | SRF GHz |",
          "|---|---|---|---|---|---|---|"]
    for r in recs:
        for key, v in r["corners"].items():
            rc_name, temp = key.split("@")
            mr = r["models"][rc_name]
            hand = mr["R_metal_dc"] * (1 + mr["tc1"] * (float(temp) - st.T0_C)) + mr["R_via"]
            srf = f"{v['srf'] / 1e9:.1f}" if v["srf"] else "-"
            L.append(f"| {r['name']} | {rc_name} @ {temp} C | {v['R_dc']:.3f} ({hand:.3f}) | {v['R_f0']:.2f} | "
                     f"{v['Q_f0']:.1f} | {v['L_eff_f0'] * 1e9:.3f} | {srf} |")
    return L


def report(recs: list, cmp: list, short: bool) -> str:
    from . import stack as st
    h, er = st.plate(st.stack_below())
    L = ["# Spiral inductors (generated by `make spirals`" + (", short form" if short else "") + ")", "",
         "Generator, calculator and model: `otrex/spiral/`. Octagonal TopMetal2 spiral, TopMetal1 bridges and "
         "underpass through TopVia2, p+ guard ring at 4 line widths (seed 000 sec. 3.5, "
         "`shared/seeds/000_6bebed5b41f6d95b.txt` line 515). Sheet and via resistance min/typ/max and their "
         "temperature coefficients from the process spec (`SG13G2_os_process_spec.pdf` sections 2.13-2.14: "
         "TopMetal2 7.5/11/14.5 mOhm/sq, +3800 ppm/K; TopMetal1 15/18/21, +3700 ppm/K; TopVia2 0.5/1.1/2.2 ohm), "
         "thicknesses and the dielectric stack from the kit's ITF "
         f"(`libs.tech/parasitics/itf/sg13g2_typ.itf`: {h * 1e6:.2f} um under TopMetal2, eps_r {er:.2f}), "
         "fringe and sidewall coefficients from the kit's Magic extract tech; substrate 50 ohm*cm (process spec) "
         "as R || C. `otrex/spiral/stack.py` cites each figure. Each geometry was chosen by the design search for "
         f"the highest ngspice Q at 5.5 GHz with an outer diameter of at most {MAX_D:.0f} um; the LNA's three are "
         "locked in `blocks/lna/inductors.json` (the LNA was tuned, laid out and extracted with them), so every form "
         "of the flow draws the same coils (`python -m otrex.spiral.flow --search` proposes new ones into build/).",
         "",
         "| spiral | locked | target nH | d_out um | w um | s um | turns | L calc nH | L eq.3.7 nH | R_dc ohm | "
         "R(f0) ohm | Cp1=Cp2 fF | Cf fF | Rp ohm | Csub fF | Q(5.5 GHz) | SRF GHz | DRC items | LVS | ring | LA-LB metal |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        g, m = r["geometry"], r["model"]
        srf = f"{r['srf'] / 1e9:.1f}" if r["srf"] else f"> {r['fmax_sim'] / 1e9:.0f}"
        drc = str(r["drc"]["count"]) if "drc" in r else "not run"
        lvs = ("pass" if r["lvs"]["passed"] else "FAIL") if "lvs" in r else "not run"
        L.append(f"| {r['name']} | {'yes' if r.get('locked') else 'no'} | {r['L_target'] * 1e9:.3f} | {g['d_out']} | "
                 f"{g['w']} | {g['s']} | {g['n']} | {m['L'] * 1e9:.3f} | {r['L_current_sheet'] * 1e9:.3f} | "
                 f"{m['Rdc']:.2f} | {m['Rs']:.2f} | {m['Cp1'] * 1e15:.1f} | {m['Cf'] * 1e15:.2f} | {m['Rp1']:.0f} | "
                 f"{m['Csub1'] * 1e15:.1f} | {r['Q_f0']:.1f} | {srf} | {drc} | {lvs} | "
                 f"{'closed' if r['ring']['passed'] else 'FLAGGED'} | "
                 f"{'continuous' if r['continuity']['passed'] else 'OPEN'} |")
    L += [""] + validation(recs)
    L += ["", "Layouts: " + ", ".join(f"![{r['name']}](spirals/{r['name']}.png)" for r in recs), "",
          "Kit inductor2 PCell estimate (instantiated with the same w, s, d, turns; its `lEstim` field): " +
          "; ".join(f"{r['name']}: {r['kit_pcell'].get('lEstim', r['kit_pcell'].get('error'))}" for r in recs) +
          ". In this kit installation the PCell's estimate is not recomputed (its Tcl callback file "
          "`parameters.tcl` is absent), so it reports its default for every geometry and is no cross-check.",
          "", "## Calculator against seed 003 Table 1 (context, not pass marks)", "",
          "Seed: `shared/seeds/003_0b06d9f2336e5954.txt` lines 89-96 (W = 7 um, S = 13 um, D = 100 um taken "
          "as the inner diameter; our octagon, their square-looking spirals).", "",
          "| turns | seed L nH | calc L nH | rel. diff | eq. 3.7 L nH |", "|---|---|---|---|---|"]
    for c in cmp:
        L.append(f"| {c['n']} | {c['L_seed_nH']:.2f} | {c['L_calc_nH']:.2f} | {c['rel'] * 100:+.0f} % | "
                 f"{c['L_cs_nH']:.2f} |")
    L += ["", "They differ because seed 003's values are fitted to measured S-parameters of square spirals on a "
          "different metal stack (their L absorbs the feed lines and the fit's trade with Cp/Cf), while the "
          "calculator sums partial inductances of our octagonal centre line, whose area at equal D and turns is "
          "about 17 % smaller than a square's; the interpretation of D (inner diameter) is also our assumption.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--short", action="store_true", help="CI form: coarse search, LVS of the first spiral only")
    ap.add_argument("--inductor", action="append", default=[], metavar="NAME=HENRIES",
                    help="extra inductor (mixer / LO-buffer loads)")
    ap.add_argument("--max-d", type=float, default=MAX_D, help="outer-diameter limit per spiral, um")
    ap.add_argument("--sizing", type=Path, default=REPORTS / "sizing.json")
    ap.add_argument("--overrides", type=Path, default=ROOT / "blocks" / "lna" / "inductors.json",
                    help="block-level values that replace the sizing first cut (JSON NAME: henries, '_why' text)")
    ap.add_argument("--search", action="store_true",
                    help="design search for every spiral into build/spirals/search/ (a proposal; the lock stays)")
    a = ap.parse_args(argv)
    try:
        extra, locks = read_overrides(a.overrides)
        targets = read_targets(a.sizing, extra + list(a.inductor))
    except FlowError as e:
        print(f"spirals: error: {e}", file=sys.stderr)
        return 2
    out = OUT / "search" if a.search else OUT
    # only the full form writes the committed report and pictures; the short (CI) form reports into build/
    committed = not (a.short or a.search)
    out.mkdir(parents=True, exist_ok=True)
    recs = []
    for i, (name, L) in enumerate(targets.items()):
        lock = None if a.search else locks.get(name)
        print(f"spirals: {name} = {L * 1e9:.3f} nH " + ("(locked geometry)" if lock else "(design search)") + " ...",
              flush=True)
        try:
            recs.append(build_one(name, L, 5.5e9, a.max_d, a.short, True, (i == 0) or not a.short, lock, out,
                                  pictures=committed))
        except FlowError as e:
            print(f"spirals: error: {e}", file=sys.stderr)
            return 2
    if a.search:
        write_atomic(out / "spirals.json", json.dumps({"spirals": recs}, indent=1, default=str))
        for r in recs:
            lk = locks.get(r["name"])
            print(f"  {r['name']}: search proposes {r['geometry']} Q(5.5GHz)={r['Q_f0']:.2f}; locked: "
                  f"{lk.as_dict() if lk else 'none'}")
        print(f"spirals: search written to {out} (the locked models in {OUT} are untouched)")
        return 0
    cmp = compare_seed003()
    write_atomic(OUT / "spirals.json", json.dumps({"spirals": recs, "seed003": cmp}, indent=1, default=str))
    rep_path = REPORTS / "spirals.md" if committed else OUT / "spirals_short.md"
    rep_path.write_text(report(recs, cmp, a.short))
    bad = [r["name"] for r in recs if not r["ring"]["passed"] or not r.get("drc", {}).get("passed", True)
           or not r.get("lvs", {}).get("passed", True) or not r["continuity"]["passed"]]
    for r in recs:
        print(f"  {r['name']}: {r['geometry']} Q(5.5GHz)={r['Q_f0']:.2f} SRF={r['srf']} "
              f"DRC={r.get('drc', {}).get('count')} LVS={r.get('lvs', {}).get('passed')} ring={r['ring']['passed']} "
              f"continuous={r['continuity']['passed']}")
    if bad:
        print(f"spirals: FAILED checks for {bad}", file=sys.stderr)
        return 1
    print(f"spirals: all checks passed; {rep_path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
