"""Layout of otrex_divider (divider.spice), KLayout Python: the toy block of tests/test_block_folder.py.

Two rppd (w = 1 um, l = 10 um, kit PCell) in one column, XR2 below XR1; a Metal1 bridge joins XR2's upper head and
XR1's lower head (mid); a p+ substrate tie below XR2, joined to its lower head (vss), sets the rppd substrate
terminal. Pins in, mid, vss on Metal1 (<metal>/2 shape and <metal>/25 label).

Command (the block layout contract of otrex/blocks.py; `python -m otrex.flow layout divider`):
  main(["--out", DIR, "--only", "all|layout|drc|lvs|rings", "--fault", F]) -> exit 0 clean, 1 DRC items or LVS
  mismatch, 2 a tool run gave no readable report; verdict.json in the output folder.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from otrex import kit as _kit  # noqa: E402
from otrex.layout import pcells as P  # noqa: E402
from otrex.layout import kit_checks, report_verdict  # noqa: E402
from otrex.layout.cdl import write_cdl  # noqa: E402
from otrex.layout.route import Drawer  # noqa: E402
from otrex.spiral import verify  # noqa: E402

TOP = "otrex_divider"
SPICE = ROOT / "blocks/divider/divider.spice"
OUT = ROOT / "build/layout/divider"
FAULTS = ("none", "mid_open")     # mid_open: the Metal1 bridge left out (LVS must fail)
W, L = 1.0, 10.0
GAP = 2.0                          # between the two resistors' bounding boxes, um
TIE_GAP = 2.0                      # resistor bbox -> substrate tie, um


def _heads(ly, cell, t):
    """The rppd's two Metal1 contact heads (its Metal1 pin shapes, 8/2), lower first, in the parent's frame."""
    heads = sorted((s.dbbox().transformed(t) for s in cell.shapes(ly.layer(8, 2)).each()), key=lambda b: b.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"rppd PCell: expected two Metal1 heads, got {len(heads)}")
    return heads


def build(out_dir: Path = OUT, fault: str = "none") -> dict:
    if fault not in FAULTS:
        raise ValueError(f"unknown fault {fault!r}; faults: {FAULTS}")
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    d = Drawer(ly, top)
    r = P.rppd(ly, W, L)
    bb = r.dbbox()
    t2 = kdb.DTrans(kdb.DVector(-bb.left, -bb.bottom))
    t1 = kdb.DTrans(kdb.DVector(-bb.left, -bb.bottom + bb.height() + GAP))
    for t in (t1, t2):
        top.insert(kdb.DCellInstArray(r.cell_index(), t))
    (r2_lo, r2_hi), (r1_lo, r1_hi) = _heads(ly, r, t2), _heads(ly, r, t1)
    if fault != "mid_open":
        d.rect("m1", r2_hi.left, r2_hi.bottom, r2_hi.right, r1_lo.top)
    # substrate tie below XR2, joined to its lower head
    x0, x1 = r2_lo.left - 1.0, r2_lo.right + 1.0
    d.ptap(x0, -TIE_GAP - 1.0, x1, -TIE_GAP)
    d.rect("m1", r2_lo.left, -TIE_GAP - 0.5, r2_lo.right, r2_lo.top)
    for net, h in (("in", r1_hi), ("mid", r1_lo), ("vss", r2_lo)):
        d.pin("m1", net, h.left, h.bottom, h.right, h.top)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds, cdl = out_dir / f"{TOP}.gds", out_dir / f"{TOP}.cdl"
    ly.write(str(gds))
    write_cdl(SPICE, TOP, {}, cdl)
    b = top.dbbox()
    return {"gds": str(gds), "cdl": str(cdl), "topcell": TOP, "width_um": round(b.width(), 3),
            "height_um": round(b.height(), 3), "area_mm2": round(b.width() * b.height() * 1e-6, 6), "fault": fault}


def check(info: dict, out_dir: Path, do_drc: bool = True, do_lvs: bool = True) -> dict:
    gds, cdl = Path(info["gds"]), Path(info["cdl"])
    v = {"topcell": TOP, "gds": str(gds), "cdl": str(cdl), "fault": info["fault"]}
    d, lv, err = kit_checks(gds, cdl, TOP, out_dir, drc=do_drc, lvs=do_lvs)
    errors = [f"{k}: {m}" for k, m in err.items()]
    if do_drc:
        v["drc"] = {"passed": d.passed, "count": d.count, "by_rule": d.by_rule} if d else \
            {"passed": False, "error": err["DRC"]}
    if do_lvs:
        v["lvs"] = {"passed": lv.passed, "detail": lv.detail[:40]} if lv else {"passed": False, "error": err["LVS"]}
    v["errors"] = errors
    v["passed"] = bool(do_drc and do_lvs and not errors and v["drc"]["passed"] and v["lvs"]["passed"])
    return v


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="otrex_divider layout: GDS + CDL, kit DRC and LVS, verdict.json")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS + CDL only; drc / lvs: one check (the divider asks for no guard ring)")
    ap.add_argument("--fault", default="none", choices=FAULTS)
    a = ap.parse_args(argv)
    try:
        info = build(a.out, a.fault)
    except Exception as e:  # noqa: BLE001 - any build failure is reported with its message
        print(f"error: layout generation failed: {e}", file=sys.stderr)
        return 2
    print(f"wrote {info['gds']} and {info['cdl']}: {info['width_um']} x {info['height_um']} um")
    if a.only in ("layout", "rings"):
        return 0
    v = check(info, a.out, do_drc=a.only in ("all", "drc"), do_lvs=a.only in ("all", "lvs"))
    vf = Path(a.out) / "verdict.json"
    vf.write_text(json.dumps(v, indent=1))
    return report_verdict(v, a.only, vf, 20)


if __name__ == "__main__":
    sys.exit(main())
