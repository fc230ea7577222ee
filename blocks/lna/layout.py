"""Layout of otrex_lna (blocks/lna/lna.spice): placement and routing, KLayout Python.

Floorplan (um, origin at the lower left of the cell):
  * left:   L_G (guard ring 390 x 390), leads turned right (R90): g1 above, b below;
  * middle: column x 392..545: vss backbone (Metal1/Metal2) on its left edge, XCIN on the g1 lead, XCBC, XRC,
            the Q1 group (4 x npn13G2 Nx=10 stacked, alternately mirrored so neighbours share the base and
            collector rails), XCX, XRB under it, Q2 above Q1, then c2 up to L_D with XRSL/XRSH and XCO, XCDD on top;
  * right:  L_E (bottom, leads left: e below, vss above) and L_D (top, leads left: c2 below, vdd above).
RF path and emitter return on TopMetal2, 8-12 um wide; DC feeds on Metal3 to the bottom edge.
Pins: rfin, vdd, rfout on the top edge (TopMetal2); vss (TopMetal2), vbl, vcas (Metal3) on the bottom edge.

`build()` writes the GDS (and returns the cell size); `fault=` plants a known defect for the tests.
"""
from __future__ import annotations

import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from otrex.layout import pcells as P  # noqa: E402
from otrex.layout.route import Drawer  # noqa: E402
from otrex.spiral.geometry import Geometry, draw, write_gds  # noqa: E402

TOP = "otrex_lna"
SPICE = ROOT / "blocks/lna/lna.spice"
SPIRALS_JSON = ROOT / "build/spirals/spirals.json"
FAULTS = ("none", "q1a_base_open", "short_b_e", "tm2_space")


class LayoutError(RuntimeError):
    """The layout cannot be built from the inputs; the message names the fix."""


def spiral_geometries(path: Path = SPIRALS_JSON) -> dict:
    if not path.is_file():
        raise LayoutError(f"{path} missing: run `cd {ROOT} && .venv/bin/python -m otrex.spiral.flow --short` "
                          "(or `make spirals`) first")
    d = json.loads(path.read_text())
    g = {s["name"]: Geometry(**s["geometry"]) for s in d["spirals"]}
    for need in ("L_G", "L_E", "L_D"):
        if need not in g:
            raise LayoutError(f"{path} has no spiral {need}; rerun the spiral flow")
    return g


def _spiral_cells(ly, geoms: dict) -> dict:
    """Draw each spiral with gdstk (otrex.spiral.geometry) and read it into the layout."""
    out = {}
    with tempfile.TemporaryDirectory() as td:
        for name, g in geoms.items():
            dr = draw(g, name)
            f = Path(td) / f"{name}.gds"
            write_gds(dr, f)
            ly.read(str(f))
            c = ly.cell(name)
            if c is None:
                raise LayoutError(f"spiral cell {name} not found after reading {f}")
            pl = dr.plan
            # lead ends (local um): both leads leave the coil at the bottom (integer turn counts)
            if pl.half:
                raise LayoutError(f"spiral {name} n={g.n}: half-integer turns put lead B at the top; the LNA "
                                  "floorplan expects both leads at one side - use an integer n")
            ym = -(pl.A_o[0] + pl.s + 1000) - 4000
            lead_a = (pl.gR[0] / 1000, ym / 1000, (pl.gR[0] + pl.w) / 1000, ym / 1000 + 2)
            lead_b = ((pl.gL[-1] - pl.w) / 1000, ym / 1000, pl.gL[-1] / 1000, ym / 1000 + 2)
            out[name] = dict(cell=c, drawn=dr, lead_a=kdb.DBox(*lead_a), lead_b=kdb.DBox(*lead_b),
                             half=dr.cell.bounding_box()[1][0], ring=dr.ring_outer[2] / 1000)
    return out


def _place_spiral(top, sp, cx, cy, want_left_or_right: str, a_below: bool):
    """Place a spiral at centre (cx, cy) with its leads pointing left/right; choose the rotation/mirror that
    puts lead A below lead B (a_below) or above. Returns the placed lead boxes (A, B)."""
    for rot in (0, 1, 2, 3):
        for mir in (False, True):
            t = kdb.DTrans(rot, mir, kdb.DVector(cx, cy))
            a, b = sp["lead_a"].transformed(t), sp["lead_b"].transformed(t)
            side_ok = (a.center().x > cx) if want_left_or_right == "right" else (a.center().x < cx)
            if abs(a.center().y - cy) < abs(a.center().x - cx) and side_ok and ((a.center().y < b.center().y) == a_below):
                top.insert(kdb.DCellInstArray(sp["cell"].cell_index(), t))
                return a, b
    raise LayoutError("no orientation gives the requested lead side")


def _inst(top, cell, x, y, rot=0, mirror=False):
    t = kdb.DTrans(rot, mirror, kdb.DVector(x, y))
    top.insert(kdb.DCellInstArray(cell.cell_index(), t))
    return t


def _plate_finger(d, x0, y0, x1, y1):
    """TopMetal2 finger on a MIM top plate (TopMetal1) with a TopVia2 array."""
    d.rect("tm2", x0, y0, x1, y1)
    d.via_array("topvia2", x0, y0, x1, y1, 0.9, 1.06, 0.5)


# floorplan made for these sizes (um); checked against blocks/lna/lna.spice at build time
SIZES = {"XCIN": (57, 57), "XCX": (7.45, 7.45), "XCBC": (47, 47), "XCO": (13.6, 13.6), "XCDD": (80, 80),
         "XRB": (1, 20), "XRC": (1, 4), "XRSH": (2, 1.2), "XRSL": (2, 24)}


def check_netlist(spice: Path = SPICE) -> None:
    from otrex.layout.cdl import read_subckt
    _, _, inst = read_subckt(spice, TOP)
    seen = {}
    for iname, nodes, model, p in inst:
        if "w" in p and "l" in p:
            seen[iname] = (round(p["w"] * 1e6, 4), round(p["l"] * 1e6, 4))
        elif model == "npn13G2":
            seen[iname] = int(p.get("Nx", 1))
    for k, v in SIZES.items():
        if seen.get(k) != v:
            raise LayoutError(f"{spice}: {k} is {seen.get(k)}, the floorplan in {__file__} is drawn for {v}; "
                              "re-place the block")
    q = {k: v for k, v in seen.items() if k.startswith("XQ")}
    if q != {"XQ1A": 10, "XQ1B": 10, "XQ1C": 10, "XQ1D": 10, "XQ2": 10}:
        raise LayoutError(f"{spice}: transistors {q} differ from the drawn 4 x Nx=10 + 1 x Nx=10; re-place the block")


def build(gds: Path, fault: str = "none", spirals_json: Path = SPIRALS_JSON) -> dict:
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault '{fault}' (one of {FAULTS})")
    check_netlist()
    geoms = spiral_geometries(spirals_json)
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    d = Drawer(ly, top)
    sp = _spiral_cells(ly, geoms)

    # ------------------------------------------------------------------ spirals
    hG, hE, hD = sp["L_G"]["half"], sp["L_E"]["half"], sp["L_D"]["half"]
    XR = 550.0                      # left edge of the right column
    cG = (hG, 215.0)
    cE = (XR + hE, hE)
    cD = (XR + hD, 2 * hE + 5.0 + hD)
    ytop = cD[1] + hD
    # The kit's LVS orders the two inductor terminals by position (lowest x, then lowest y first), so each
    # spiral is turned so that its lead A (outer turn, schematic pin a) is the first: leads left/right, A below.
    g1_lead, b_lead = _place_spiral(top, sp["L_G"], *cG, "right", a_below=True)
    e_lead, vssE_lead = _place_spiral(top, sp["L_E"], *cE, "left", a_below=True)
    vdd_lead, c2_lead = _place_spiral(top, sp["L_D"], *cD, "left", a_below=True)
    ringG, ringE, ringD = sp["L_G"]["ring"], sp["L_E"]["ring"], sp["L_D"]["ring"]

    # ------------------------------------------------------------------ vss backbone
    d.rect("m1", 392, 0, 551, 8)
    d.stack("m1", "m2", 392, 0, 551, 8)
    d.stack("m1", "m2", 392, 0, 398, ytop - 4)
    for y0 in (cG[1] - 170, cG[1] + 160):           # Metal1 ties to the L_G guard ring
        d.rect("m1", cG[0] + ringG - 0.6, y0, 392.5, y0 + 10)
    d.rect("m1", cE[0] - ringE, 0, cE[0] - ringE + 0.62, 8)  # bottom strap onto the L_E ring (left side)
    d.rect("m1", cE[0] - 20, cE[1] + ringE - 0.62, cE[0] + 20, cD[1] - ringD + 0.62)  # L_E ring <-> L_D ring
    d.stack("m2", "tm2", 430, 0, 442, 8)             # vss pin
    d.pin("tm2", "vss", 430, 0, 442, 2)
    # L_E lead B (vss) down to Metal1 and onto the L_E ring
    bx0 = vssE_lead.left
    d.stack("m1", "tm2", bx0 - 8, vssE_lead.bottom, bx0 + 0.5, vssE_lead.top)
    d.rect("m1", cE[0] - ringE, vssE_lead.bottom, bx0, vssE_lead.top)

    # ------------------------------------------------------------------ Q1: 4 x npn13G2 Nx=10, stacked
    q = P.npn13g2(ly, 10)
    X, Y0, pitch = 505.0, 120.0, 9.0
    rows = [Y0 + k * pitch for k in range(4)]
    for k, y in enumerate(rows):
        _inst(top, q, X, y, 0, bool(k % 2))   # odd rows mirrored about the x axis: collector down, base up
    # base rails (left bar x X-6..X-1.7) and collector rails (right bar X+18.3..X+22.6), Metal1
    base_rails = [(Y0 - 4.5, Y0 - 1.02), (rows[1] + 1.02, rows[2] - 1.02), (rows[3] + 1.02, rows[3] + 4.5)]
    for i, (y0, y1) in enumerate(base_rails):
        if fault == "q1a_base_open" and i == 0:
            continue
        d.rect("m1", X - 6, y0, X + 17.625, y1)
    for (y0, y1) in [(rows[0] + 1.02, rows[1] - 1.02), (rows[2] + 1.02, rows[3] - 1.02)]:
        d.rect("m1", X - 0.925, y0, X + 22.6, y1)
    yq0, yq1 = base_rails[0][0] if fault != "q1a_base_open" else rows[1] + 1.02, base_rails[2][1]
    d.stack("m1", "tm2", X - 6, yq0, X - 1.7, yq1)          # base bar up to TopMetal2
    d.stack("m1", "m2", X + 18.3, rows[0] + 1.02, X + 22.6, rows[3] - 1.02)  # collector bar
    # emitters: Via2 on each Metal2 bar, plate Metal3..TopMetal2 over the group
    for y in rows:
        d.via_array("via2", X + 0.5, y - 0.7, X + 17, y + 0.7, 0.19, 0.29, 0.05)
    ep = (X + 0.5, Y0 - 2.5, X + 17, rows[3] + 2.5)
    d.stack("m3", "tm2", *ep)
    # emitter leg down to the L_E lead A (e) and along it
    d.rect("tm2", ep[0], e_lead.bottom, ep[2], ep[1] + 1)
    d.rect("tm2", ep[0], e_lead.bottom, e_lead.right, e_lead.top)
    # ptap by the transistors, tied with Metal2 to the bottom vss strap
    d.ptap(X - 6, 110, X + 4, 112.5)
    d.stack("m1", "m2", X - 6, 110, X + 4, 112.5)
    d.rect("m2", X - 6, 110, 544, 112.5)
    d.rect("m2", 540, 0, 544, 112.5)

    # ------------------------------------------------------------------ Q2 (cascode) above Q1
    Q2y = 175.0
    _inst(top, q, X, Q2y)
    # c1: collector bar of Q1 -> Metal2..Metal4 column -> emitter bar of Q2
    d.stack("m2", "m4", X + 18.3, rows[0] + 1.02, X + 22.6, Q2y + 1.0)
    d.rect("m2", X + 17.0, Q2y - 0.785, X + 22.6, Q2y + 0.77)
    d.stack("m2", "m3", X + 0.5, Q2y - 0.7, X + 17, Q2y + 0.7)
    d.rect("m3", X + 16, Q2y - 0.7, X + 19, Q2y + 0.7)
    # bc: base bar down (Metal1) -> stack to TopMetal2
    d.rect("m1", X - 0.975, Q2y - 9.0, X + 17.625, Q2y - 1.02)
    bc = (X - 0.9, Q2y - 9.0, X + 17.5, Q2y - 1.5)
    d.stack("m1", "tm1", *bc)
    # c2: collector bar up -> stack to TopMetal2
    d.rect("m1", X - 0.925, Q2y + 1.02, X + 17.575, Q2y + 8.0)
    d.stack("m1", "tm2", X - 0.9, Q2y + 2.5, X + 17.5, Q2y + 8.0)

    # ------------------------------------------------------------------ b: L_G lead B -> Q1 base bar
    d.rect("tm2", b_lead.right - 1, b_lead.bottom, 482, b_lead.top)
    d.rect("tm2", 470, Y0 - 3, 482, b_lead.top)
    d.rect("tm2", 470, Y0 - 3, X - 1.7, Y0 + 9)
    # XCX (b-e) below the base route: top plate (b) up to the base route, Metal5 plate (e) to the emitter leg
    cx = P.cmim(ly, 7.45, 7.45)
    cxo = (478.0, 100.0)
    _inst(top, cx, *cxo)
    d.stack("tm1", "tm2", cxo[0] + 0.5, cxo[1] + 0.5, cxo[0] + 6.95, cxo[1] + 6.95, metals=False)
    d.rect("tm2", cxo[0] + 0.5, cxo[1] + 0.5, cxo[0] + 6.95, Y0 - 2)
    d.rect("m5", cxo[0] + 8, cxo[1], ep[0] + 1, cxo[1] + 7.45)
    d.stack("m5", "tm2", ep[0], cxo[1], ep[2], cxo[1] + 7.45)
    # XRB (vbl-b) rppd 1x20, vertical at x 492: top end -> base route, bottom end -> vbl (Metal3 to the bottom edge)
    rb = P.rppd(ly, 1, 20)
    rbo = (492.0, 88.0)
    _inst(top, rb, *rbo)
    d.rect("m1", rbo[0] + 0.02, rbo[1] + 20.13, rbo[0] + 0.98, 114)
    d.stack("m1", "tm2", rbo[0] - 2.5, 110, rbo[0] + 3.5, Y0 - 2)
    d.rect("m1", rbo[0] + 0.02, rbo[1] - 4, rbo[0] + 0.98, rbo[1] - 0.13)
    d.stack("m1", "m3", rbo[0] - 1.5, rbo[1] - 8, rbo[0] + 2.5, rbo[1] - 3)
    d.rect("m3", rbo[0] - 0.5, 0, rbo[0] + 1.5, rbo[1] - 3)
    d.pin("m3", "vbl", rbo[0] - 0.5, 0, rbo[0] + 1.5, 2)

    # ------------------------------------------------------------------ XCBC (bc-vss) and XRC (vcas-bc)
    # bc leaves Q2 on TopMetal1 (under the TopMetal2 base route) and climbs to XCBC above the b lead
    cbc = P.cmim(ly, 47, 47)
    cbo = (410.0, 245.0)
    _inst(top, cbc, *cbo)
    d.rect("tm1", 486, bc[1], bc[0] + 1, bc[3])
    d.rect("tm1", 486, bc[1], 494, cbo[1] + 17)
    d.stack("tm1", "tm2", 486, cbo[1] + 9, 494, cbo[1] + 17)
    d.rect("tm2", cbo[0] + 10, cbo[1] + 9, 494, cbo[1] + 17)
    d.via_array("topvia2", cbo[0] + 10, cbo[1] + 9, cbo[0] + 46.5, cbo[1] + 17, 0.9, 1.06, 0.5)
    d.rect("m5", 398, cbo[1] + 10, cbo[0] + 1, cbo[1] + 30)    # Metal5 plate (vss) to the backbone
    d.stack("m1", "m5", 392, cbo[1] + 10, 398, cbo[1] + 30)
    rc = P.rppd(ly, 1, 4)
    rco = (497.0, 195.0)
    _inst(top, rc, *rco)
    d.rect("m1", 493, rco[1] + 4.13, rco[0] + 0.98, rco[1] + 5.5)
    d.stack("m1", "tm1", 487, rco[1] + 4.13, 494, rco[1] + 10)
    d.rect("m1", rco[0] + 0.02, rco[1] - 5, rco[0] + 0.98, rco[1] - 0.13)
    d.stack("m1", "m3", rco[0] - 1.5, rco[1] - 9, rco[0] + 2.5, rco[1] - 4)
    d.rect("m3", rco[0] - 0.5, 0, rco[0] + 1.5, rco[1] - 4)
    d.pin("m3", "vcas", rco[0] - 0.5, 0, rco[0] + 1.5, 2)

    # ------------------------------------------------------------------ XCIN (rfin-g1) under the g1 lead
    cin = P.cmim(ly, 57, 57)
    cio = (410.0, 128.0)
    _inst(top, cin, *cio)
    d.rect("tm2", g1_lead.right - 1, g1_lead.bottom, 440, g1_lead.top)
    d.stack("m5", "tm2", 412, cio[1] + 61, 440, g1_lead.top - 2)
    d.rect("m5", cio[0] - 0.6, cio[1] + 57, cio[0] + 57.6, cio[1] + 65)
    # TopMetal2 on the plate as fingers <= 30 um wide (Slt.c), 5 um apart (TM2.bR, checked here by hand)
    for fx0, fx1 in ((1, 21), (26, 46)):
        _plate_finger(d, cio[0] + fx0, cio[1] + 1, cio[0] + fx1, cio[1] + 55)
    d.rect("tm2", cio[0] + 1, 0, cio[0] + 13, cio[1] + 10)       # rfin to the bottom edge
    d.pin("tm2", "rfin", cio[0] + 1, 0, cio[0] + 13, 2)

    # ------------------------------------------------------------------ c2: Q2 collector -> L_D lead B, XCO, shunt
    d.rect("tm2", 508, Q2y + 2.5, 518, c2_lead.top)
    d.rect("tm2", 508, c2_lead.bottom, c2_lead.right, c2_lead.top)
    co = P.cmim(ly, 13.6, 13.6)
    coo = (524.0, 285.0)
    _inst(top, co, *coo)
    d.stack("tm1", "tm2", coo[0] + 0.5, coo[1] + 0.5, coo[0] + 13.1, coo[1] + 13.1, metals=False)
    d.rect("tm2", coo[0] + 0.5, coo[1] + 0.5, coo[0] + 13.1, coo[1] + 13.1)
    d.rect("tm2", 517, coo[1] + 3, coo[0] + 1, coo[1] + 11)
    # rfout: Metal5 plate down, Metal4 to the top edge, TopMetal2 pin
    d.rect("m5", coo[0] - 0.6, coo[1] - 9, coo[0] + 14.2, coo[1])
    d.stack("m4", "m5", coo[0], coo[1] - 9, coo[0] + 13.6, coo[1] - 3)
    d.rect("m4", coo[0] + 4, coo[1] - 9, coo[0] + 10, ytop)
    d.stack("m4", "tm2", coo[0] + 4, ytop - 8, coo[0] + 10, ytop)
    d.pin("tm2", "rfout", coo[0] + 4, ytop - 2, coo[0] + 10, ytop)
    # shunt: XRSL (rsil 2x24) and XRSH (rppd 2x1.2), horizontal (R90) between the vdd and c2 routes
    rs = P.rsil(ly, 2, 24)
    yR = 333.0
    _inst(top, rs, 505.0, yR, 1)            # body x 481..505
    d.rect("m1", 505.07, yR + 0.02, 512, yR + 1.98)
    d.stack("m1", "tm2", 508, yR - 3, 518, yR + 5)
    rh = P.rppd(ly, 2, 1.2)
    _inst(top, rh, 478.0, yR, 1)            # body x 476.8..478
    d.rect("m1", 478.13, yR + 0.02, 480.93, yR + 1.98)        # rsh
    d.rect("m1", 466, yR + 0.02, 476.67, yR + 1.98)
    d.stack("m1", "tm2", 458, yR - 3, 468, yR + 5)

    # ------------------------------------------------------------------ vdd: L_D lead A, XCDD, pin
    # lead A (below c2) -> TopMetal2 -> TopMetal1 under the c2 column -> TopMetal2 column up to XCDD
    d.rect("tm2", 522, vdd_lead.bottom, vdd_lead.right, vdd_lead.top)
    d.stack("tm1", "tm2", 522, vdd_lead.bottom, 530, vdd_lead.top)
    d.rect("tm1", 458, vdd_lead.bottom, 530, vdd_lead.top)
    d.stack("tm1", "tm2", 458, vdd_lead.bottom, 468, vdd_lead.top)
    d.rect("tm2", 458, vdd_lead.bottom, 468, 386)
    n, wp, lp = P.cmim_parts(*SIZES["XCDD"])     # 80 x 80 > MIM.g: two 40 x 80 parts in parallel
    cdd = P.cmim(ly, wp, lp)
    cdo = (422.0, 380.0)
    if cdo[1] + lp + 0.6 > ytop:
        raise LayoutError("XCDD does not fit under the top edge; move it")
    for k in range(n):
        x0 = cdo[0] + k * (wp + 3)
        _inst(top, cdd, x0, cdo[1])
        for fx0, fx1 in ((1, 21), (26, wp - 1)):
            _plate_finger(d, x0 + fx0, cdo[1] + 1, x0 + fx1, cdo[1] + lp - 1)
    d.rect("tm2", 440, cdo[1] + 70, 452, ytop)
    d.pin("tm2", "vdd", 440, ytop - 2, 452, ytop)
    d.rect("m5", cdo[0] + 5, cdo[1] - 10, cdo[0] + n * (wp + 3) - 8, cdo[1])  # Metal5 plates (vss) -> backbone
    d.stack("m1", "m5", cdo[0] + 5, cdo[1] - 10, cdo[0] + 19, cdo[1] - 4)
    d.rect("m1", 392, cdo[1] - 10, cdo[0] + 19, cdo[1] - 4)

    # ------------------------------------------------------------------ planted faults (tests only)
    if fault == "short_b_e":   # Metal5 bridge from the XCX e-strap up into the b stack of XRB
        d.rect("m5", rbo[0] - 1, cxo[1] + 5, rbo[0] + 1, 112)
    if fault == "tm2_space":   # a TopMetal2 box 1 um left of the rfin line (TM2.b needs 2 um)
        d.rect("tm2", cio[0] - 5, 30, cio[0], 40)

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    bb = top.dbbox()
    return {"gds": str(gds), "topcell": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_mm2": round(bb.width() * bb.height() * 1e-6, 4), "spirals": {k: v.as_dict() for k, v in geoms.items()},
            "fault": fault}


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/lna/otrex_lna.gds"
    print(json.dumps(build(out), indent=1))
