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
        m = _model.values(pl, [(0, 0, 0, 0)] * (pl.npieces))
        cs = calc.current_sheet(g.d_out, 100.0, n)
        out.append({"n": n, "L_seed_nH": row[1], "L_calc_nH": m.L * 1e9, "L_cs_nH": cs * 1e9,
                    "rel": m.L * 1e9 / row[1] - 1, "d_out": g.d_out})
    return out


def locked_model(name: str, L: float, g: Geometry):
    """Model of a locked geometry; FlowError when it no longer gives the target inductance."""
    from .design import _L
    m, _ = _L(g)
    if abs(m.L / L - 1) > LOCK_TOL:
        raise FlowError(f"{name}: the locked geometry {g.as_dict()} gives {m.L * 1e9:.3f} nH, target "
                        f"{L * 1e9:.3f} nH (> {LOCK_TOL:.0%} apart): run `python -m otrex.spiral.flow --search`, "
                        "put the proposed geometry in blocks/lna/inductors.json and re-tune/re-lay out the LNA")
    return m


def build_one(name: str, L: float, f0: float, max_d: float, quick: bool, do_drc: bool, do_lvs: bool,
              locked: Geometry | None = None, out: Path = OUT, pictures: bool = True) -> dict:
    if locked is not None:
        g, m = locked, locked_model(name, L, locked)
        sim = _model.simulate(name.lower(), _model.subckt(name.lower(), m), f0)
    else:
        from .design import design
        g, m, sim = design(L, f0, max_d, simulate_top=2 if quick else 4, name=name.lower(), quick=quick)
    d = draw(g, name)
    gds = out / f"{name}.gds"
    write_gds(d, gds)
    sub = _model.subckt(name, m, meta=f"d_out={g.d_out} w={g.w} s={g.s} n={g.n} um")
    # the models every LNA deck includes and the LVS netlist: published whole, beside benches running at once
    write_atomic(out / "models" / f"{name}.spice", sub)
    cdl = write_atomic(out / f"{name}.cdl", lvs_netlist(name, g))
    rec = {"name": name, "L_target": L, "geometry": g.as_dict(), "locked": locked is not None,
           "model": m.as_dict(),
           "Q_f0": sim["Q_f0"], "L_eff_f0": sim["L_eff_f0"], "srf": sim["srf"], "fmax_sim": sim["fmax"],
           "Q_peak": sim["Q_peak"], "f_Q_peak": sim["f_Q_peak"]}
    d_in = g.d_out - 2 * (g.n - 1) * g.s - 2 * g.n * g.w
    rec["L_current_sheet"] = calc.current_sheet(g.d_out, d_in, g.n)
    try:
        rec["kit_pcell"] = calc.kit_pcell_estimate(g.w, g.s, d_in, int(g.n))
    except Exception as e:  # noqa: BLE001 - informative cross-check only, reported as such
        rec["kit_pcell"] = {"error": str(e)}
    ring = verify.check_guard_rings(gds, name, guarded_cells=())   # a lone spiral: its IND marker only
    rec["ring"] = {"passed": ring.passed, "flagged": ring.flagged}
    if do_drc:
        r = verify.drc(gds, name, out / f"drc_{name}")
        rec["drc"] = {"passed": r.passed, "count": r.count, "by_rule": r.by_rule}
    if do_lvs:
        r = verify.lvs(gds, cdl, name, out / f"lvs_{name}")
        rec["lvs"] = {"passed": r.passed, "detail": r.detail[:10]}
    if pictures:
        png(d, REPORTS / "spirals" / f"{name}.png")
    return rec


def report(recs: list, cmp: list, short: bool) -> str:
    it = ROOT  # noqa: F841
    L = ["# Spiral inductors (generated by `make spirals`" + (", short form" if short else "") + ")", "",
         "Generator, calculator and model: `otrex/spiral/`. Octagonal TopMetal2 spiral, TopMetal1 bridges and "
         "underpass through TopVia2, p+ guard ring at 4 line widths (seed 000 sec. 3.5, "
         "`shared/seeds/000_6bebed5b41f6d95b.txt` line 515). Layer-stack values from "
         "`$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf` lines 25-45 (TopMetal2 3.0 um, "
         "0.011 ohm/sq; TopMetal1 2.0 um, 0.018 ohm/sq; TopVia2 1.1 ohm; dielectrics below TopMetal2 12.26 um "
         "in total); substrate 50 ohm*cm (process spec). Each geometry was chosen by the design search for the highest "
         f"ngspice Q at 5.5 GHz with an outer diameter of at most {MAX_D:.0f} um; the LNA's three are locked in "
         "`blocks/lna/inductors.json` (the LNA was tuned, laid out and extracted with them), so every form of the flow "
         "draws the same coils (`python -m otrex.spiral.flow --search` proposes new ones into build/).", "",
         "| spiral | locked | target nH | d_out um | w um | s um | turns | L calc nH | L eq.3.7 nH | Rs ohm | Cp1=Cp2 fF | "
         "Cf fF | Rp ohm | Q(5.5 GHz) | SRF GHz | DRC items | LVS | ring |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        g, m = r["geometry"], r["model"]
        srf = f"{r['srf'] / 1e9:.1f}" if r["srf"] else f"> {r['fmax_sim'] / 1e9:.0f}"
        drc = str(r["drc"]["count"]) if "drc" in r else "not run"
        lvs = ("pass" if r["lvs"]["passed"] else "FAIL") if "lvs" in r else "not run"
        L.append(f"| {r['name']} | {'yes' if r.get('locked') else 'no'} | {r['L_target'] * 1e9:.3f} | {g['d_out']} | {g['w']} | {g['s']} | {g['n']} | "
                 f"{m['L'] * 1e9:.3f} | {r['L_current_sheet'] * 1e9:.3f} | {m['Rs']:.2f} | {m['Cp1'] * 1e15:.1f} | "
                 f"{m['Cf'] * 1e15:.2f} | {m['Rp1']:.0f} | {r['Q_f0']:.1f} | {srf} | {drc} | {lvs} | "
                 f"{'closed' if r['ring']['passed'] else 'FLAGGED'} |")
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
           or not r.get("lvs", {}).get("passed", True)]
    for r in recs:
        print(f"  {r['name']}: {r['geometry']} Q(5.5GHz)={r['Q_f0']:.2f} SRF={r['srf']} "
              f"DRC={r.get('drc', {}).get('count')} LVS={r.get('lvs', {}).get('passed')} ring={r['ring']['passed']}")
    if bad:
        print(f"spirals: FAILED checks for {bad}", file=sys.stderr)
        return 1
    print(f"spirals: all checks passed; {rep_path} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
