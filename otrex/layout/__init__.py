"""Physical layout of OTREX blocks: kit PCells, routing helpers, LVS schematics, the block and tile commands."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load_block_script(block: str):
    """blocks/<block>/layout.py as a fresh module (a script in the block folder, not part of the package). It is
    entered in sys.modules before it runs: dataclasses in a module with postponed annotations look their module up
    there (without it, loading blocks/bias/layout.py fails on a clean checkout)."""
    name = f"otrex_{block}_layout"
    path = ROOT / "blocks" / block / "layout.py"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: the {block} block has no layout script")
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    except BaseException:
        del sys.modules[name]
        raise
    return mod


#: the verdict entries of the geometry checks that run in every mode (seconds, no kit run): key, label, and how the
#: items checked and flagged are told
GEOMETRY_CHECKS = (("rings", "guard rings", "items checked, {n} without a closed, contacted ring"),
                   ("spirals", "spiral continuity", "spirals checked, {n} open"))


def report_verdict(v: dict, only: str, vf: Path, detail_lines: int = 20) -> int:
    """Print a DRC/LVS verdict (the LNA's and the tile's `check()` form) and give the exit code: 2 when a tool run
    gave no readable report, 1 on DRC items (kit deck or our TM2.bR check), an LVS mismatch, a guard ring missing
    or open (checked in every mode), or a partial run (`only` drc/lvs/rings) whose one check failed; 0 when clean."""
    if "drc" in v:
        d = v["drc"]
        print("DRC:", "error: " + d["error"] if "error" in d else f"{d['count']} items {d['by_rule']}")
        if "tm2_bR" in v:
            t = v["tm2_bR"]
            print("TM2.bR (own check):", "error: " + t["error"] if "error" in t else f"{t['count']} violations")
    for key, label, flagged_as in GEOMETRY_CHECKS:
        if key in v:
            e = v[key]
            print(f"{label}:", "error: " + e["error"] if "error" in e else
                  f"{e['checked']} {flagged_as.format(n=len(e['flagged']))}")
            for ln in e.get("flagged", [])[:detail_lines]:
                print("   ", ln)
    if "lvs" in v:
        lv = v["lvs"]
        print("LVS:", "error: " + lv["error"] if "error" in lv else ("match" if lv["passed"] else "MISMATCH"))
        for ln in lv.get("detail", [])[:detail_lines]:
            print("   ", ln)
    print(f"verdict {'PASS' if v['passed'] else 'FAIL'} -> {vf}")
    if v["errors"]:
        return 2
    if any(not v.get(key, {"passed": True})["passed"] for key, *_ in GEOMETRY_CHECKS):   # run in every mode
        return 1
    if only == "rings":
        return 0
    if only == "drc":
        return 0 if v["drc"]["passed"] and v.get("tm2_bR", {"passed": True})["passed"] else 1
    if only == "lvs":
        return 0 if v["lvs"]["passed"] else 1
    return 0 if v["passed"] else 1


def kit_checks(gds: Path, cdl: Path, top: str, out_dir: Path, *, drc: bool = True, lvs: bool = True,
               lvs_mode: str = "deep"):
    """The kit DRC (main + extra + antenna rules, no density) and LVS of one layout, side by side (two kit runs at
    most), in out_dir/drc and out_dir/lvs. Returns (drc result, lvs result, errors): a check not asked for is None;
    one that gave no readable report (VerifyError), or whose tool is missing, is None with its message in
    errors["DRC"] / errors["LVS"] - a failure of the verdict, never a pass."""
    from concurrent.futures import ThreadPoolExecutor
    from .. import kit as _kit
    from ..spiral import verify
    out_dir = Path(out_dir)
    results, errors = {}, {}
    with ThreadPoolExecutor(2) as ex:
        jobs = {}
        if drc:
            jobs["DRC"] = ex.submit(verify.drc, Path(gds), top, out_dir / "drc")
        if lvs:
            jobs["LVS"] = ex.submit(verify.lvs, Path(gds), Path(cdl), top, out_dir / "lvs", run_mode=lvs_mode)
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (verify.VerifyError, _kit.ToolMissing, OSError) as e:
                errors[name] = str(e)
    return results.get("DRC"), results.get("LVS"), errors


def ring_verdict(gds: Path, top: str, guarded: tuple) -> dict:
    """The guard-ring check (otrex.spiral.verify.check_guard_rings) as a verdict entry: every IND marker and every
    device of the `guarded` cells inside a closed, contacted p+ ring. A GDS that cannot be read is an error."""
    from ..spiral import verify
    try:
        r = verify.check_guard_rings(Path(gds), top, tuple(guarded))
    except (verify.VerifyError, OSError, RuntimeError) as e:
        return {"passed": False, "guarded": list(guarded), "error": str(e)}
    return {"passed": r.passed, "guarded": list(guarded), "checked": len(r.checked), "flagged": r.flagged[:60],
            "items": r.checked[:200]}


def spiral_verdict(gds: Path, top: str) -> dict:
    """The spiral continuity check (otrex.spiral.verify.check_spiral_continuity) as a verdict entry: every spiral's
    drawn metal joins LA to LB (the kit's LVS cannot see inside its IND marker). A GDS that cannot be read is an
    error."""
    from ..spiral import verify
    try:
        r = verify.check_spiral_continuity(Path(gds), top)
    except (verify.VerifyError, OSError, RuntimeError) as e:
        return {"passed": False, "error": str(e)}
    return {"passed": r.passed, "checked": len(r.checked), "flagged": r.flagged[:20]}


#: TM2.bR (sg13g2_tech_default.json TM2_bR, TM2_bR_w, TM2_bR_cr): 5 um space between TopMetal2 lines when one of
#: them is wider than 5 um over a parallel run of more than 50 um. The kit deck's check of it never fires
#: (../shared/KIT_NOTES.md), so it is checked here with the deck's own construction (the LNA's layout check and the
#: tile's use it).
TM2_BR = (5.0, 5.0, 50.0)


def tm2_wide_space(gds: Path, top: str) -> list:
    """TM2.bR violations of the cell as (x0, y0, x1, y1) um boxes; the metal inside IND (the spirals) is exempt,
    as in the kit's rule. A GDS that cannot be read raises (a failure, never a pass)."""
    import klayout.db as kdb
    space, wide, run = TM2_BR
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{gds}: no cell {top}")
    um = 1 / ly.dbu

    def region(l, d):
        li = ly.find_layer(l, d)
        return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
    tm2 = region(134, 0).merged()
    tm2 = tm2 - region(27, 0)
    # the deck's construction (TopMetal2 separation to its own wide part) reports nothing where the two overlap,
    # which is why it never fires; here: every space < 5 um with > 50 um projection, kept where one of the two
    # facing edges runs along a wide (> 5 um) part of TopMetal2 for more than 50 um
    wide_edges = (tm2.sized(-int(wide / 2 * um)).sized(int(wide / 2 * um)) & tm2).edges()
    pairs = tm2.space_check(int(space * um), False, kdb.Metrics.Projection, None, int(run * um) + 1)
    out = []
    for ep in pairs.each():
        if any((kdb.Edges([e]) & wide_edges).length() > run * um for e in (ep.first, ep.second)):
            b = ep.bbox()
            out.append((b.left / um, b.bottom / um, b.right / um, b.top / um))
    return out
