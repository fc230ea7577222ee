"""`python -m otrex.layout.tile [--only all|layout|drc|lvs] [--fault F]`: the front-end tile otrex_frontend
(blocks/chain/chain.spice) - the four block layouts placed as instances in one GDS and wired.

Floorplan (um, the LNA cell at the origin; every other position is computed from the block GDS files, which are
read, never hard-coded):
  * LNA (853 x 490) as drawn. Its only free areas that hold a block are the corner above L_D (242 x 159) and the
    strip under L_G (360 x 80); the bias (430 x 164) and the mixer (292 x 160) fit in neither, and the strip under
    L_G is next to the LNA input. So the tile adds one column on the right of the LNA, 20 um (KEEP) clear of L_D's
    guard ring:
  * mixer (mirrored about x, LO pins up) at the bottom of the column: rf1 leaves the LNA's rfout pin (bottom edge),
    runs on TopMetal2 in a 12 um channel under the LNA and up the 20 um gap beside L_D's ring into the mixer's rfin;
  * LO buffer (rotated 180 deg) above the mixer, right-aligned: loin on the tile's right edge, far from rfin; lop/lon
    leave its left edge as a TopMetal2 pair that runs to the mixer's axis and splits there symmetrically (+-71 um)
    into the mixer's LO pins (both lines the same length by construction);
  * bias (mirrored about x, pins at its lower left) over L_D's corner and the column top, 20 um above L_D's ring.
    DC lines (vbl, vcas, vbm, vref) on Metal3 (horizontal) / Metal4 (vertical): channel under the LNA, the gap,
    the band above L_D; vdd on TopMetal1 (channel, gap, band), vss on TopMetal2 (LNA top strap -> band -> column).
Tile pins (<metal>/2 + <metal>/25 on the tile edge): rfin (TopMetal2, bottom, straight under the LNA pin), vdd
(TopMetal1, bottom), vss (TopMetal2, top), ifp/ifn (Metal3, right), loin (Metal4, right).

Writes build/layout/tile/{otrex_frontend.gds, otrex_frontend.cdl, drc/, lvs/, verdict.json} and, only when DRC is
clean and LVS matches, build/results/layout.json for the spec row tile.area (a stale one is removed otherwise).
DRC: kit deck, main + extra + antenna rules, no density (the tile has no metal fill yet). LVS: kit deck, flat mode (LVS_MODE:
in deep mode the deck extracts the LNA's spirals in the tile's top cell), verdict read from the .lvsdb. Guard rings
(otrex.spiral.verify.check_guard_rings): every spiral (IND marker) and every device of the LNA instance, and what
each block's RINGS names, inside a closed, contacted p+ ring. Exit 0 clean, 1 DRC items / LVS mismatch / a ring
missing or open, 2 a run without readable report or a build error.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from . import load_block_script, report_verdict, ring_verdict

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build/layout/tile"
RESULTS = ROOT / "build/results/layout.json"
PNG = ROOT / "reports/tile_layout.png"
CHAIN = ROOT / "blocks/chain/chain.spice"
TOP = "otrex_frontend"
KEEP = 20.0            # block bbox -> coil guard ring (um), brief: >= ~20 um
FAULTS = ("none", "no_rf1", "lo_swap", "vbl_vcas_short", "mixer_re1_w")
#: the kit deck extracts the LNA spirals in the top cell when the LNA is a sub-block (their substrate is derived
#: from the top cell extent), so the tile is compared flat: every device and net of the four blocks and the wiring
LVS_MODE = "flat"
LAYOUT = ROOT / "build/layout"
BLOCKS = {  # key: (top cell, folder)
    "lna": ("otrex_lna", "lna"), "bias": ("otrex_bias", "bias"),
    "mixer": ("otrex_mixer", "mixer"), "lobuf": ("otrex_lobuf", "lobuf"),
}
PIN_NAMES = {"lna": ("rfin", "rfout", "vdd", "vss", "vbl", "vcas"),
             "bias": ("vdd", "vss", "vbl", "vcas", "vbm", "vref"),
             "mixer": ("rfin", "lop", "lon", "ifp", "ifn", "vdd", "vss", "vbm"),
             "lobuf": ("loin", "lop", "lon", "vdd", "vss", "vref")}
LAYER_NAME = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "tm1", 134: "tm2"}


class TileError(RuntimeError):
    """The tile cannot be built as asked (missing block, impossible geometry); the message names the fix."""


# ------------------------------------------------------------------------------------------------ blocks
def block_files(key: str) -> tuple[Path, Path]:
    top, folder = BLOCKS[key]
    return LAYOUT / folder / f"{top}.gds", LAYOUT / folder / f"{top}.cdl"


def build_block(key: str) -> None:
    """Generate one block's GDS + CDL with its own build function (same as the block's --only layout)."""
    gds, _ = block_files(key)
    if key == "lna":
        load_block_script("lna").generate(gds.parent)
    elif key == "mixer":
        load_block_script("mixer").build(gds.parent)
    elif key == "bias":
        load_block_script("bias").build(gds)
    elif key == "lobuf":
        load_block_script("lobuf").build(gds)


def block_sources(key: str) -> list:
    """What a block's GDS and CDL are made from: its layout script and netlist, the shared layout helpers and, for
    the LNA, the spiral record."""
    src = [ROOT / "blocks" / key / "layout.py", ROOT / "blocks" / key / f"{key}.spice",
           *sorted((ROOT / "otrex" / "layout").glob("*.py"))]
    if key == "lna":
        src.append(ROOT / "build" / "spirals" / "spirals.json")
    return [p for p in src if p.is_file()]


def stale(key: str) -> bool:
    """True when the block's GDS or CDL is missing or older than one of its sources (as make judges a target):
    the tile is never assembled from a block drawn by an older script."""
    gds, cdl = block_files(key)
    if not (gds.is_file() and cdl.is_file()):
        return True
    built = min(gds.stat().st_mtime, cdl.stat().st_mtime)
    return any(p.stat().st_mtime > built for p in block_sources(key))


def ensure_blocks(rebuild: bool = False) -> list:
    """Build every block whose GDS or CDL is missing or older than its sources (all of them with rebuild=True);
    returns the keys built."""
    built = []
    for key in BLOCKS:
        gds, cdl = block_files(key)
        if rebuild or stale(key):
            build_block(key)
            built.append(key)
        if not (gds.is_file() and cdl.is_file()):
            raise TileError(f"block {key}: {gds} / {cdl} not written by its build; run `make layout`")
    return built


def read_pins(ly, cell) -> dict:
    """{name: (metal, DBox)} from the cell's own <metal>/25 texts and the <metal>/2 shape under each."""
    import klayout.db as kdb
    pins = {}
    for li in ly.layer_indexes():
        inf = ly.get_info(li)
        if inf.datatype != 25 or inf.layer not in LAYER_NAME:
            continue
        lp = ly.find_layer(inf.layer, 2)
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            p = s.dtext.trans.disp
            box = None
            if lp is not None:
                for ps in cell.shapes(lp).each_touching(kdb.DBox(p.x - 0.001, p.y - 0.001, p.x + 0.001, p.y + 0.001)):
                    box = ps.dbbox()
                    break
            if box is None:
                raise TileError(f"{cell.name}: label {s.text_string} on {inf.layer}/25 has no pin shape on "
                                f"{inf.layer}/2 under it")
            pins[s.text_string] = (LAYER_NAME[inf.layer], box)
    return pins


#: planted ring fault (tests): the LNA's L_E guard ring deleted in the tile's copy of the LNA (Q1 sits in it too)
RING_FAULTS = ("lna_ring_le_removed",)
FAULTS = FAULTS + RING_FAULTS


def ring_guarded() -> tuple:
    """Cells the tile's ring check covers besides every IND marker: the union of the blocks' own statements
    (RINGS in blocks/<block>/layout.py: which items need a ring and why)."""
    out = []
    for key in BLOCKS:
        for g in getattr(load_block_script(key), "RINGS", {}):
            if g not in out:
                out.append(g)
    return tuple(out)


def _remove_ring(ly, cell_name: str) -> None:
    """Delete a spiral's whole guard ring (Activ, pSD, Metal1 with its pin and label, Cont) from its cell."""
    c = ly.cell(cell_name)
    if c is None:
        raise TileError(f"no cell {cell_name} in the tile to remove its ring from")
    for lay in ((1, 0), (14, 0), (8, 0), (8, 2), (8, 25), (6, 0)):
        li = ly.find_layer(*lay)
        if li is not None:
            c.shapes(li).clear()


def coil_rings(ly, cell) -> list:
    """[(ring DBox, IND DBox)]: each spiral instance of the cell (a child holding an IND marker) with the closed
    Activ&pSD&Metal1 ring drawn in the spiral's own cell. Read per spiral: the LNA's core ring joins the three coil
    rings into one merged polygon, whose box is the whole LNA, not a coil's keep-out."""
    import klayout.db as kdb

    def reg(c, l):
        li = ly.find_layer(l, 0)
        return kdb.Region(c.begin_shapes_rec(li)) if li is not None else kdb.Region()
    out = []
    for inst in cell.each_inst():
        sc = inst.cell
        ind = reg(sc, 27)
        if ind.is_empty():
            continue
        ring = (reg(sc, 1) & reg(sc, 14) & reg(sc, 8)).merged()
        for rp in ring.each():
            if rp.holes() and rp.bbox().contains(ind.bbox().p1) and rp.bbox().contains(ind.bbox().p2):
                t = inst.dcplx_trans
                out.append((t * rp.bbox().to_dtype(ly.dbu), t * ind.bbox().to_dtype(ly.dbu)))
    return out


def box_gap(a, b) -> float:
    """Distance between two boxes (0 when they touch or overlap)."""
    dx = max(a.left - b.right, b.left - a.right, 0.0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0.0)
    return (dx * dx + dy * dy) ** 0.5


# ------------------------------------------------------------------------------------------------ build
def build(out_dir: Path = OUT, fault: str = "none", rebuild: bool = False) -> dict:
    import klayout.db as kdb
    from .pcells import new_layout
    from .route import Drawer
    if fault not in FAULTS:
        raise TileError(f"unknown fault '{fault}' (one of {FAULTS})")
    ensure_blocks(rebuild)
    block_gds = {key: block_files(key)[0] for key in BLOCKS}
    if fault == "mixer_re1_w":   # planted mis-size: the mixer drawn with its fault re1_w (RE1 9 um wide, CDL 10 um)
        block_gds["mixer"] = Path(load_block_script("mixer").build(Path(out_dir) / "mixer_re1_w", "re1_w")["gds"])
    ly = new_layout()
    top = ly.create_cell(TOP)
    src, cells, pins, bbox = {}, {}, {}, {}
    for key, (tname, _) in BLOCKS.items():
        gds = block_gds[key]
        s = kdb.Layout()
        s.read(str(gds))
        sc = s.cell(tname)
        if sc is None:
            raise TileError(f"{gds}: no top cell {tname}; rebuild the block (make layout)")
        src[key] = s
        pins[key] = read_pins(s, sc)
        miss = set(PIN_NAMES[key]) - set(pins[key])
        if miss:
            raise TileError(f"{gds}: pins {sorted(miss)} missing (labels <metal>/25 + shapes <metal>/2)")
        bbox[key] = sc.dbbox()
        c = ly.create_cell(tname)
        c.copy_tree(sc)
        cells[key] = c
    if fault == "lna_ring_le_removed":
        _remove_ring(ly, "L_E")
    rings = coil_rings(src["lna"], src["lna"].cell(BLOCKS["lna"][0]))
    if not rings:
        raise TileError("no coil guard ring found in the LNA layout (Activ&pSD&Metal1 ring around an IND marker)")

    D = kdb.DTrans
    lb, mb, bb, ob = bbox["lna"], bbox["mixer"], bbox["bias"], bbox["lobuf"]
    # ---------------------------------------------------------------- placement (see the module docstring)
    ring_r = max(r.right for r, _ in rings if r.right > lb.right - 1.0) if any(
        r.right > lb.right - 1.0 for r, _ in rings) else lb.right
    x_col = float(round(max(lb.right + 6.0, ring_r + KEEP) + 0.5))     # column left edge
    ring_corner = [r for r, _ in rings if r.right > lb.right - 1.0]     # L_D: the ring on the LNA's right edge
    y_band = max(r.top for r in ring_corner) if ring_corner else lb.top  # top of that ring
    t_lna = D(0, 0)
    # mixer: mirrored about x (M0): local y -> mb.top - y; its box goes to x_col.., 0..H
    t_mix = D(D.M0, kdb.DVector(x_col - mb.left, mb.top))
    x_r = x_col + mb.width()                                            # column right edge (mixer right edge)
    mixp = {k: (m, t_mix * b) for k, (m, b) in pins["mixer"].items()}
    y_mtop = mb.height()
    x_c = (mixp["lop"][1].center().x + mixp["lon"][1].center().x) / 2  # mixer LO axis
    half = (mixp["lon"][1].center().x - mixp["lop"][1].center().x) / 2
    # LO tracks above the mixer (centre lines): second split (fault only), split, lower pair, upper pair
    W_LO = 3.0
    y_s2, y_s, y_d, y_u = y_mtop + 4.5, y_mtop + 10.0, y_mtop + 17.0, y_mtop + 23.0
    y_lb = round(y_u + W_LO / 2 + 3.0, 2)                               # lobuf bottom
    t_lob = D(D.R180, kdb.DVector(x_r + ob.left, y_lb + ob.top))        # R180: local (x, y) -> (-x, -y) + disp
    lobp = {k: (m, t_lob * b) for k, (m, b) in pins["lobuf"].items()}
    lob_box = t_lob * ob
    y_bias = round(y_band + KEEP, 2)
    t_bias = D(D.M0, kdb.DVector(x_r - bb.right, y_bias + bb.top))
    biap = {k: (m, t_bias * b) for k, (m, b) in pins["bias"].items()}
    bias_box = t_bias * bb
    if lob_box.top > y_band + KEEP - 10.0:
        raise TileError(f"LO buffer top {lob_box.top:.1f} runs into the vdd/vss/DC band under the bias "
                        f"({y_band + KEEP - 10:.1f}); the column is too short for mixer + LO buffer")
    for key, t in (("lna", t_lna), ("mixer", t_mix), ("lobuf", t_lob), ("bias", t_bias)):
        top.insert(kdb.DCellInstArray(cells[key].cell_index(), t))
    lnap = pins["lna"]

    d = Drawer(ly, top)
    G = 12.0                                                            # channel under the LNA
    # ---------------------------------------------------------------- rfin: straight down to the tile edge
    rb = lnap["rfin"][1]
    d.rect("tm2", rb.left, -G, rb.right, rb.top)
    d.pin("tm2", "rfin", rb.left, -G, rb.right, -G + 2)
    # ---------------------------------------------------------------- rf1: rfout -> channel -> gap -> mixer rfin
    ro = lnap["rfout"][1]
    mr = mixp["rfin"][1]
    x_rf = (x_col - 8.0, x_col - 4.0)                                   # vertical in the gap (4 um, TopMetal2)
    rf1_len = 0.0
    if fault != "no_rf1":
        d.rect("tm2", ro.left, -7.0, ro.right, ro.top)
        d.rect("tm2", ro.left, -11.0, x_rf[1], -7.0)
        d.rect("tm2", x_rf[0], -11.0, x_rf[1], mr.top)
        d.rect("tm2", x_rf[0], mr.bottom, mr.right, mr.top)
        rf1_len = (0 - (-9.0)) + (x_rf[0] + 2 - ro.center().x) + (mr.center().y + 9.0) + (mr.right - x_rf[1])
    # ---------------------------------------------------------------- vdd (TopMetal1)
    vb = lnap["vdd"][1]
    VDD_Y = (-5.0, -1.8)
    d.rect("tm2", vb.left, VDD_Y[0], vb.right, vb.top)
    d.stack("tm1", "tm2", vb.left, VDD_Y[0], vb.right, VDD_Y[1], metals=False)
    mv = mixp["vdd"][1]
    x_vg = (x_col - 18.5, x_col - 13.5)                                 # vdd vertical in the gap
    d.rect("tm1", vb.left, VDD_Y[0], mv.right + 2, VDD_Y[1])
    d.rect("m3", mv.left, VDD_Y[0], mv.right, mv.top)
    d.stack("m3", "tm1", mv.left - 1, VDD_Y[0], mv.right + 2, VDD_Y[1])
    d.rect("tm1", x_col + 20, -G, x_col + 30, VDD_Y[1])
    d.pin("tm1", "vdd", x_col + 20, -G, x_col + 30, -G + 2)
    B_VDD = (y_band + 1.2, y_band + 5.2)                                # band tracks above L_D (y)
    B_VSS = (y_band + 7.2, y_band + 12.2)
    d.rect("tm1", x_vg[0], VDD_Y[0], x_vg[1], B_VDD[1])
    bvd = biap["vdd"][1]
    lvd = lobp["vdd"][1]
    d.rect("tm1", bvd.left, B_VDD[0], lvd.right, B_VDD[1])
    d.rect("m4", bvd.left, B_VDD[0], bvd.right, bvd.top)
    d.stack("m4", "tm1", bvd.left, B_VDD[0], bvd.right, B_VDD[1])
    d.rect("m4", lvd.left, lvd.bottom, lvd.right, lob_box.top + 6.0)
    d.stack("m4", "tm1", lvd.left, lob_box.top + 2.0, lvd.right, lob_box.top + 6.0)
    d.rect("tm1", lvd.left, lob_box.top + 2.0, lvd.right, B_VDD[1])
    # ---------------------------------------------------------------- vss (TopMetal2)
    lv = lnap["vss"][1]
    y_top = bias_box.top
    d.rect("tm2", lv.left, lv.bottom, lv.right, y_top)
    d.pin("tm2", "vss", lv.left, y_top - 2, lv.right, y_top)
    x_vs = (ring_corner[0].left + 21.0, ring_corner[0].left + 31.0) if ring_corner else (lb.right - 240, lb.right - 230)
    y_vs = (lb.top - 14.0, lb.top - 2.0)
    d.rect("tm2", lv.left, y_vs[0], x_vs[1], y_vs[1])
    d.rect("tm2", x_vs[0], B_VSS[0], x_vs[1], y_vs[1])
    bvs = biap["vss"][1]
    lvs_ = lobp["vss"][1]
    d.rect("tm2", x_vs[0], B_VSS[0], lvs_.right, B_VSS[1])
    d.rect("m4", bvs.left, B_VSS[0], bvs.right, bvs.top)
    d.stack("m4", "tm2", bvs.left, B_VSS[0], bvs.right, B_VSS[1])
    d.rect("m2", lvs_.left, lvs_.bottom, lvs_.right, lob_box.top + 7.0)
    d.stack("m2", "tm2", lvs_.left, lob_box.top + 2.0, lvs_.right, lob_box.top + 7.0)
    d.rect("tm2", lvs_.left, lob_box.top + 2.0, lvs_.right, B_VSS[1])
    # mixer vss: Metal2 along its top edge (under the LO split) to the column's left side, TopMetal2 up to the band
    mvs = mixp["vss"][1]
    x_mv = (x_col + 4.0, x_col + 12.0)
    yv = (y_mtop + 0.8, y_mtop + 2.8)
    d.rect("m2", mvs.left, mvs.bottom, mvs.right, yv[1])
    d.rect("m2", x_mv[0], yv[0], mvs.right, yv[1])
    d.stack("m2", "tm2", x_mv[0], yv[0], x_mv[1], yv[0] + 5.0)
    d.rect("m2", x_mv[0], yv[0], x_mv[1], yv[0] + 5.0)
    d.rect("tm2", x_mv[0], yv[0], x_mv[1], B_VSS[1])
    # ---------------------------------------------------------------- DC lines: Metal3 horizontal, Metal4 vertical
    W_DC = 0.8
    ch = {"vcas": -2.2, "vbl": -3.6, "vbm": -6.6}                       # channel track centres
    gx = {"vbl": x_vg[0] + 0.8, "vcas": x_vg[0] + 2.4, "vbm": x_vg[0] + 4.0}   # gap verticals (Metal4)
    band = {"vbl": y_band + 13.8, "vbm": y_band + 15.2, "vcas": y_band + 16.6, "vref": y_band + 18.0}
    h = W_DC / 2

    def via34(x, y):
        d.rect("m3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        d.rect("m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        d.rect("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for net in ("vbl", "vcas"):
        p = lnap[net][1]
        d.rect("m3", p.left, ch[net] - h, p.right, p.top)              # drop out of the LNA pin
        d.rect("m3", p.left, ch[net] - h, gx[net] + h, ch[net] + h)     # channel track
    if fault == "vbl_vcas_short":   # planted short: a Metal3 bar across the vbl and vcas channel tracks
        d.rect("m3", gx["vbl"] - 2.0, ch["vbl"] - h, gx["vbl"] - 1.0, ch["vcas"] + h)
    mb_ = mixp["vbm"][1]
    d.rect("m4", mb_.left, ch["vbm"] - h, mb_.right, mb_.top)
    via34(mb_.center().x, ch["vbm"])
    d.rect("m3", gx["vbm"] - h, ch["vbm"] - h, mb_.right, ch["vbm"] + h)
    for net in ("vbl", "vcas", "vbm"):
        d.rect("m4", gx[net] - h, ch[net] - h, gx[net] + h, band[net] + h)
        via34(gx[net], ch[net])
        via34(gx[net], band[net])
        bp = biap[net][1]
        d.rect("m3", gx[net] + h, band[net] - h, bp.left, band[net] + h)
        d.rect("m4", bp.left, band[net] - h, bp.right, bp.top)
        via34(bp.center().x, band[net])
    # vref: bias -> band -> right of the LO buffer -> its vref pin (right edge)
    bp, lp = biap["vref"][1], lobp["vref"][1]
    x_vr = x_r + 1.0
    d.rect("m4", bp.left, band["vref"] - h, bp.right, bp.top)
    via34(bp.center().x, band["vref"])
    d.rect("m3", bp.left, band["vref"] - h, x_vr + 0.5, band["vref"] + h)
    d.rect("m3", x_vr - 0.5, lp.bottom, x_vr + 0.5, band["vref"] + h)
    d.rect("m4", lp.left, lp.bottom, x_vr + 0.5, lp.top)
    d.rect("via3", x_vr - 0.095, lp.center().y - 0.095, x_vr + 0.095, lp.center().y + 0.095)
    # ---------------------------------------------------------------- tile pins on the right edge
    x_edge = x_r + 2.0
    for net in ("ifp", "ifn"):
        p = mixp[net][1]
        d.rect("m3", p.left, p.bottom, x_edge, p.top)
        d.pin("m3", net, x_edge - 1, p.bottom, x_edge, p.top)
    p = lobp["loin"][1]
    d.rect("m4", p.left, p.bottom, x_edge, p.top)
    d.pin("m4", "loin", x_edge - 1, p.bottom, x_edge, p.top)
    # ---------------------------------------------------------------- LO: lobuf left edge -> pair -> split at x_c
    lo = {}
    pp, pn = lobp["lop"][1], lobp["lon"][1]
    if pp.center().y <= pn.center().y:
        raise TileError("LO buffer pins: lop expected above lon at its left edge after R180; check the block")
    xl = pp.left
    hw = W_LO / 2
    # lop (upper pin) goes out furthest (outer lane), lon turns first; both stacked Metal4 -> TopMetal2
    xa = (xl - 13.0, xl - 10.0)                                         # lop pad / vertical
    xb = (xl - 7.0, xl - 4.0)                                           # lon pad / vertical
    d.rect("m4", xa[0], pp.bottom, pp.left, pp.top)
    d.stack("m4", "tm2", xa[0], pp.center().y - 1.5, xa[1], pp.center().y + 1.5)
    yb = pn.center().y - 3.0
    d.rect("m4", xb[1] - 0.4, pn.bottom, pn.left, pn.top)
    d.rect("m4", xb[1] - 0.4, yb, xb[1], pn.top)
    d.stack("m4", "tm2", xb[0], yb - 1.5, xb[1], yb + 1.5)
    d.rect("tm2", xa[0], y_d - hw, xa[1], pp.center().y + 1.5)        # lop down to the lower pair track
    d.rect("tm2", xb[0], y_u - hw, xb[1], yb + 1.5)                     # lon down to the upper pair track
    d.rect("tm2", xa[0], y_d - hw, x_c - 1.5, y_d + hw)                 # lower track: lop
    d.rect("tm2", xb[0], y_u - hw, x_c + 4.5, y_u + hw)                 # upper track: lon
    xL, xR = (x_c - 4.5, x_c - 1.5), (x_c + 1.5, x_c + 4.5)
    mp, mn = mixp["lop"][1], mixp["lon"][1]
    cL, cR = mp.center().x, mn.center().x
    if fault != "lo_swap":
        d.rect("tm2", xL[0], y_s - hw, xL[1], y_d + hw)
        d.rect("tm2", xR[0], y_s - hw, xR[1], y_u + hw)
        d.rect("tm2", cL - hw, y_s - hw, xL[1], y_s + hw)                 # split: lop left
        d.rect("tm2", xR[0], y_s - hw, cR + hw, y_s + hw)                 # split: lon right
        d.rect("tm2", cL - hw, mp.bottom, cL + hw, y_s + hw)
        d.rect("tm2", cR - hw, mn.bottom, cR + hw, y_s + hw)
    else:   # planted fault: lop and lon swapped at the mixer (lon crosses under on Metal5)
        d.rect("tm2", xL[0], y_s2 - hw, xL[1], y_d + hw)
        d.rect("tm2", xL[0], y_s2 - hw, cR + hw, y_s2 + hw)               # lop -> the mixer's lon pin
        d.rect("tm2", cR - hw, mn.bottom, cR + hw, y_s2 + hw)
        d.rect("tm2", xR[0], y_s - hw, xR[1], y_u + hw)
        d.stack("m5", "tm2", xR[0], y_s - hw, xR[1], y_s + hw)
        d.rect("m5", cL - hw, y_s - hw, xR[1], y_s + hw)                  # lon -> the mixer's lop pin
        d.stack("m5", "tm2", cL - hw, y_s - hw, cL + hw, y_s + hw)
        d.rect("tm2", cL - hw, mp.bottom, cL + hw, y_s + hw)
    # centre-line lengths, lobuf pin -> mixer pin (the split below the pair is mirror-symmetric by construction)
    xa_c, xb_c = sum(xa) / 2, sum(xb) / 2
    lo["lop"] = round((xl - xa_c) + (pp.center().y - y_s) + ((x_c - 3.0) - xa_c) + ((x_c - 3.0) - cL)
                      + (y_s - y_mtop), 1)
    lo["lon"] = round((xl - (xb[1] - 0.2)) + (pn.center().y - yb) + (xb_c - (xb[1] - 0.2)) + (yb - y_s)
                      + ((x_c + 3.0) - xb_c) + (cR - (x_c + 3.0)) + (y_s - y_mtop), 1)

    # ---------------------------------------------------------------- write
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{TOP}.gds"
    ly.write(str(gds))
    cdl = out_dir / f"{TOP}.cdl"
    write_cdl(cdl)
    tb = top.dbbox()
    place = {"lna": t_lna * lb, "mixer": t_mix * mb, "lobuf": lob_box, "bias": bias_box}
    return {"gds": str(gds), "cdl": str(cdl), "topcell": TOP, "fault": fault,
            "bbox_um": [tb.left, tb.bottom, tb.right, tb.top], "width_um": round(tb.width(), 2),
            "height_um": round(tb.height(), 2), "area_mm2": round(tb.width() * tb.height() * 1e-6, 4),
            "blocks": {k: [round(v, 2) for v in (b.left, b.bottom, b.right, b.top)] for k, b in place.items()},
            "coil_rings": [[round(v, 2) for v in (r.left, r.bottom, r.right, r.top)] for r, _ in rings],
            "routes_um": {"rf1": round(rf1_len, 1), "lop": lo["lop"], "lon": lo["lon"]}}


# ------------------------------------------------------------------------------------------------ CDL
def top_subckt(spice: Path = CHAIN) -> str:
    """The .subckt otrex_frontend ... .ends block of chain.spice (comments dropped)."""
    txt = Path(spice).read_text()
    m = re.search(rf"^\.subckt\s+{TOP}\b.*?^\.ends\b[^\n]*", txt, re.M | re.S | re.I)
    if not m:
        raise TileError(f"{spice}: no .subckt {TOP}")
    lines = [ln for ln in m.group(0).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    return "\n".join(lines) + "\n"


def write_cdl(path: Path) -> None:
    """Hierarchical CDL: the four block CDLs (each subckt once) + the top subckt from chain.spice."""
    seen, parts = {}, [f"* LVS schematic of {TOP}, written by otrex.layout.tile (block CDLs + blocks/chain/chain.spice)"]
    for key in BLOCKS:
        _, cdl = block_files(key)
        txt = cdl.read_text()
        for m in re.finditer(r"^\.SUBCKT\s+(\S+).*?^\.ENDS\b[^\n]*", txt, re.M | re.S | re.I):
            name, body = m.group(1), m.group(0)
            if name in seen:
                if seen[name] != body:
                    raise TileError(f"subckt {name} is defined differently in two block CDLs ({cdl})")
                continue
            seen[name] = body
            parts.append(body)
    top = top_subckt()
    for line in top.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "Xx":
            sub = toks[-1]
            if sub not in seen:
                raise TileError(f"{CHAIN}: instance {toks[0]} of {sub}, which no block CDL defines")
            npins = len(re.match(r"\.SUBCKT\s+\S+\s*([^\n]*)", seen[sub], re.I).group(1).split())
            if npins != len(toks) - 2:
                raise TileError(f"{CHAIN}: {toks[0]} has {len(toks) - 2} nodes, {sub} has {npins} pins")
    parts.append(top)
    Path(path).write_text("\n".join(parts) + "\n")


# ------------------------------------------------------------------------------------------------ checks
def check(info: dict, out_dir: Path = OUT, do_drc: bool = True, do_lvs: bool = True) -> dict:
    """Kit DRC (main + extra, no density) and LVS (flat) side by side, TM2.bR own check, guard rings -> verdict."""
    from . import kit_checks, spiral_verdict, tm2_wide_space
    out_dir = Path(out_dir)
    gds, cdl = Path(info["gds"]), Path(info["cdl"])
    v = {"topcell": TOP, "gds": str(gds), "cdl": str(cdl), "fault": info["fault"],
         "tile_um": [info["width_um"], info["height_um"]], "area_mm2": info["area_mm2"],
         "blocks": info["blocks"], "routes_um": info["routes_um"],
         "drc_note": "kit DRC main + extra + antenna rules without density: the tile has no metal fill yet"}
    d, lv, err = kit_checks(gds, cdl, TOP, out_dir, drc=do_drc, lvs=do_lvs, lvs_mode=LVS_MODE)
    errors = [f"{k}: {m}" for k, m in err.items()]
    if do_drc:
        v["drc"] = ({"passed": d.passed, "count": d.count, "by_rule": d.by_rule} if d else
                    {"passed": False, "error": err["DRC"]})
    if do_lvs:
        v["lvs"] = {"passed": lv.passed, "detail": lv.detail[:60]} if lv else {"passed": False, "error": err["LVS"]}
    if do_drc:
        try:
            bad = tm2_wide_space(gds, TOP)
            v["tm2_bR"] = {"passed": not bad, "count": len(bad), "where_um": bad[:20]}
        except (RuntimeError, OSError) as e:
            v["tm2_bR"] = {"passed": False, "error": str(e)}
            errors.append(f"TM2.bR: {e}")
    # guard rings (every mode: geometry, seconds): every spiral, every LNA device and what the other blocks name
    v["rings"] = ring_verdict(gds, TOP, ring_guarded())
    if "error" in v["rings"]:
        errors.append(f"guard rings: {v['rings']['error']}")
    v["spirals"] = spiral_verdict(gds, TOP)          # every spiral's metal joins LA to LB (geometry)
    if "error" in v["spirals"]:
        errors.append(f"spiral continuity: {v['spirals']['error']}")
    v["errors"] = errors
    v["passed"] = bool(do_drc and do_lvs and not errors and v["drc"]["passed"] and v["tm2_bR"]["passed"]
                       and v["lvs"]["passed"] and v["rings"]["passed"] and v["spirals"]["passed"])
    return v


def write_results(v: dict, path: Path = RESULTS) -> bool:
    """build/results/layout.json for the spec checker, only for a clean tile; a stale one is removed."""
    if v.get("passed") and v.get("fault") == "none":
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"bench": "layout", "corner_set": "layout", "corners": ["across"],
                                    "rows": [{"name": "area", "corner": "across", "value": v["area_mm2"]}],
                                    "soa": "not judged here: a layout has no operating point"},
                                   indent=1) + "\n")
        return True
    if path.exists():
        path.unlink()
    return False


def png(gds: Path, path: Path = PNG) -> int:
    """Small overview picture (<= 200 kB): block outlines, IND markers, TopMetal2/TopMetal1, Metal3/4 routes."""
    import klayout.db as kdb
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Rectangle
    from .picture import layer_polygons, save
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(TOP)
    bb = cell.dbbox()
    fig, ax = plt.subplots(figsize=(8.5, 4.4), dpi=90)
    for (l, dt), col, lab in (((126, 0), "#4060c0", "TopMetal1"), ((134, 0), "#d4a017", "TopMetal2"),
                              ((30, 0), "#a03030", "Metal3"), ((50, 0), "#30a0a0", "Metal4")):
        polys = layer_polygons(ly, cell, (l, dt))
        if polys is None:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=col, edgecolors="none", alpha=0.6, label=lab))
    li = ly.find_layer(27, 0)
    if li is not None:
        for poly in kdb.Region(cell.begin_shapes_rec(li)).merged().each():
            b = poly.bbox().to_dtype(ly.dbu)
            ax.add_patch(Rectangle((b.left, b.bottom), b.width(), b.height(), fill=False, ec="r", ls="--", lw=0.6))
    for inst in cell.each_inst():
        b = inst.dbbox()
        ax.add_patch(Rectangle((b.left, b.bottom), b.width(), b.height(), fill=False, ec="k", lw=0.8))
        ax.text(b.left + 4, b.top - 14, inst.cell.name, fontsize=7)
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != 25:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                p = s.dtext.trans.disp
                ax.annotate(s.text_string, (p.x, p.y), fontsize=6, color="m")
    ax.set_xlim(bb.left - 10, bb.right + 10)
    ax.set_ylim(bb.bottom - 10, bb.top + 10)
    ax.set_aspect("equal")
    ax.set_title(f"{TOP}: {bb.width():.0f} x {bb.height():.0f} um = {bb.width() * bb.height() * 1e-6:.3f} mm2",
                 fontsize=9)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    return save(fig, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS + CDL only; drc / lvs / rings: one check (the verdict then does not pass; the "
                         "guard-ring check runs in every mode)")
    ap.add_argument("--fault", default="none", choices=FAULTS, help="plant a wiring fault (tests)")
    ap.add_argument("--rebuild", action="store_true", help="regenerate the four block layouts first")
    ap.add_argument("--png", action="store_true", help=f"draw {PNG.relative_to(ROOT)}")
    a = ap.parse_args(argv)
    try:
        info = build(a.out, a.fault, a.rebuild)
    except Exception as e:  # noqa: BLE001 - any build failure is reported with its message
        print(f"error: tile build failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    print(f"wrote {info['gds']} and {info['cdl']}: {info['width_um']} x {info['height_um']} um = "
          f"{info['area_mm2']} mm2; routes {info['routes_um']}")
    if a.png:
        print(f"wrote {PNG} ({png(Path(info['gds'])) // 1024} kB)")
    if a.only == "layout":
        return 0
    v = check(info, a.out, do_drc=a.only in ("all", "drc"), do_lvs=a.only in ("all", "lvs"))
    vf = Path(a.out) / "verdict.json"
    vf.write_text(json.dumps(v, indent=1) + "\n")
    if a.out == OUT:
        print("results:", "wrote " + str(RESULTS) if write_results(v) else "none (tile not clean; stale file removed)")
    return report_verdict(v, a.only, vf, 25)


if __name__ == "__main__":
    sys.exit(main())
