"""`python -m otrex.layout.lna`: LNA layout -> GDS + CDL, kit DRC and LVS, verdict.json, PNG.

Writes into build/layout/lna/ (git-ignored): otrex_lna.gds, otrex_lna.cdl, drc/, lvs/, verdict.json; and the
small picture reports/lna_layout.png. Exit status 0 only when DRC has zero items AND LVS matches AND every spiral
and LNA device sits in a closed, contacted guard ring (blocks/lna/layout.py RINGS); a tool run without a readable
report is a failure (exit 2), never a pass.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import kit as _kit
from ..spiral import verify
from . import report_verdict, ring_verdict
from .cdl import write_cdl

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/layout/lna"
PNG = ROOT / "reports/lna_layout.png"


def load_block():
    """blocks/lna/layout.py as a module."""
    from . import load_block_script
    return load_block_script("lna")


def generate(out_dir: Path = OUT, fault: str = "none") -> dict:
    """GDS + CDL; returns the layout info. The CDL is always the real schematic (faults are layout-only)."""
    blk = load_block()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{blk.TOP}.gds"
    cdl = out_dir / f"{blk.TOP}.cdl"
    info = blk.build(gds, fault=fault)
    write_cdl(blk.SPICE, blk.TOP, blk.spiral_geometries(), cdl)
    info["cdl"] = str(cdl)
    return info


#: TM2.bR (sg13g2_tech_default.json TM2_bR, TM2_bR_w, TM2_bR_cr): 5 um space between TopMetal2 lines when one of
#: them is wider than 5 um over a parallel run of more than 50 um. The kit deck's check of it never fires
#: (../shared/KIT_NOTES.md), so it is checked here with the deck's own construction.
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


def check(info: dict, out_dir: Path = OUT, do_drc: bool = True, do_lvs: bool = True) -> dict:
    """Run the kit DRC (main + extra + antenna rules, no density) and LVS (deep); verdict dict (never raises on a
    mismatch; a tool failure is recorded as an error and fails the verdict)."""
    out_dir = Path(out_dir)
    gds, cdl, top = Path(info["gds"]), Path(info["cdl"]), info["topcell"]
    v = {"topcell": top, "gds": str(gds), "cdl": str(cdl), "fault": info.get("fault", "none"),
         "cell_um": [info["width_um"], info["height_um"]], "tile_area_mm2": info["area_mm2"],
         "tile_area_note": "bounding box of the LNA cell only (spec row tile.area is the whole front end)"}
    errors = []
    from concurrent.futures import ThreadPoolExecutor
    pool = ThreadPoolExecutor(max_workers=2)   # DRC and LVS side by side (two kit runs at most)
    fd = pool.submit(verify.drc, gds, top, out_dir / "drc") if do_drc else None
    fl = pool.submit(verify.lvs, gds, cdl, top, out_dir / "lvs") if do_lvs else None
    if do_drc:
        try:
            r = fd.result()
            v["drc"] = {"passed": r.passed, "count": r.count, "by_rule": r.by_rule, "run_dir": str(r.run_dir)}
        except (verify.VerifyError, _kit.ToolMissing, OSError) as e:
            v["drc"] = {"passed": False, "error": str(e)}
            errors.append(f"DRC: {e}")
    if do_lvs:
        try:
            r = fl.result()
            v["lvs"] = {"passed": r.passed, "detail": r.detail[:60], "run_dir": str(r.run_dir)}
        except (verify.VerifyError, _kit.ToolMissing, OSError) as e:
            v["lvs"] = {"passed": False, "error": str(e)}
            errors.append(f"LVS: {e}")
    pool.shutdown()
    if do_drc:
        try:
            bad = tm2_wide_space(gds, top)
            v["tm2_bR"] = {"passed": not bad, "count": len(bad), "where_um": bad[:20]}
            if bad:
                v["drc"]["passed"] = False
        except (RuntimeError, OSError) as e:
            v["tm2_bR"] = {"passed": False, "error": str(e)}
            errors.append(f"TM2.bR: {e}")
    # guard rings (every mode: pure geometry, seconds): each spiral and every LNA device in a closed, contacted ring
    v["rings"] = ring_verdict(gds, top, tuple(load_block().RINGS))
    if "error" in v["rings"]:
        errors.append(f"guard rings: {v['rings']['error']}")
    v["errors"] = errors
    v["passed"] = bool(do_drc and do_lvs and not errors and v["drc"]["passed"] and v["lvs"]["passed"]
                       and v["rings"]["passed"])
    return v


def png(gds: Path, top: str, path: Path = PNG) -> None:
    """Small overview picture of the main metal layers (<= 200 kB)."""
    import klayout.db as kdb
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from .picture import layer_polygons, save
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    layers = [((1, 0), "#8fbf8f", "Activ / guard rings"), ((36, 0), "#c080c0", "MIM"),
              ((126, 0), "#4060c0", "TopMetal1"), ((134, 0), "#d4a017", "TopMetal2"),
              ((8, 0), "#30a030", "Metal1"), ((30, 0), "#a03030", "Metal3"), ((27, 0), "none", "IND")]
    fig, ax = plt.subplots(figsize=(7.5, 4.6), dpi=100)
    for (l, dt), col, lab in layers:
        polys = layer_polygons(ly, cell, (l, dt))
        if not polys:
            continue
        if col == "none":
            pc = PolyCollection(polys, facecolors="none", edgecolors="r", linewidths=0.5, linestyles="--", label=lab)
        else:
            pc = PolyCollection(polys, facecolors=col, edgecolors="none", alpha=0.75, label=lab)
        ax.add_collection(pc)
    bb = cell.dbbox()
    for t in ("rfin", "rfout", "vdd", "vss", "vbl", "vcas"):
        for li in ly.layer_indexes():
            if ly.get_info(li).datatype != 25:
                continue
            for it in cell.begin_shapes_rec(li).each():
                if it.shape().is_text() and it.shape().text_string == t:
                    p = it.shape().dtext.trans.disp
                    low = p.y < bb.center().y
                    ax.annotate(t, (p.x, p.y), fontsize=6, ha="center", va="top" if low else "bottom",
                                xytext=(0, -4 if low else 4), textcoords="offset points")
    ax.set_xlim(bb.left - 5, bb.right + 5)
    ax.set_ylim(bb.bottom - 15, bb.top + 15)
    ax.set_aspect("equal")
    ax.set_title(f"{top}: {bb.width():.0f} x {bb.height():.0f} um", fontsize=9)
    ax.set_xlabel("um", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    save(fig, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS+CDL+PNG only; drc / lvs / rings: one check (the verdict then says not passed; "
                         "the guard-ring check runs in every mode)")
    ap.add_argument("--fault", default="none", help="plant a layout fault (tests): see blocks/lna/layout.py FAULTS")
    a = ap.parse_args(argv)
    try:
        info = generate(a.out, a.fault)
    except Exception as e:  # noqa: BLE001 - any build failure is reported with its message
        print(f"error: layout generation failed: {e}", file=sys.stderr)
        return 2
    print(f"wrote {info['gds']} and {info['cdl']}: {info['width_um']} x {info['height_um']} um "
          f"= {info['area_mm2']} mm2")
    if a.fault == "none" and a.out == OUT:
        png(Path(info["gds"]), info["topcell"])
        print(f"wrote {PNG}")
    if a.only == "layout":
        return 0
    v = check(info, a.out, do_drc=a.only in ("all", "drc"), do_lvs=a.only in ("all", "lvs"))
    vf = Path(a.out) / "verdict.json"
    vf.write_text(json.dumps(v, indent=1))
    return report_verdict(v, a.only, vf, 20)


if __name__ == "__main__":
    sys.exit(main())
