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
import math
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
FAULTS = ("none", "q1a_base_open", "short_b_e", "tm2_space", "tm2_wide_space")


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


def _tm2_strap(d, x0, x1, y0, y1, windows=()):
    """Vertical TopMetal2 strap x0..x1, y0..y1 with gaps where the given (ya, yb) windows cross it."""
    ys = [y0]
    for ya, yb in sorted(windows):
        ys += [ya, yb]
    ys.append(y1)
    for ya, yb in zip(ys[0::2], ys[1::2]):
        if yb - ya >= 2.0:
            d.rect("tm2", x0, ya, x1, yb)
            d.via_array("topvia2", x0, ya, x1, yb, 0.9, 1.06, 0.5)


def _cap_top(d, x0, y0, w, l, width=20.0, gap=5.0):
    """TopMetal2 fingers (<= `width` um wide, `gap` apart: Slt.c and TM2.bR) on a MIM top plate at (x0, y0),
    size w x l; returns the finger boxes."""
    out, x = [], x0 + 1.0
    while x + 2.0 <= x0 + w - 1.0:
        x1 = min(x + width, x0 + w - 1.0)
        _plate_finger(d, x, y0 + 1.0, x1, y0 + l - 1.0)
        out.append((x, x1))
        x = x1 + gap
    return out


def build(gds: Path, fault: str = "none", spirals_json: Path = SPIRALS_JSON) -> dict:
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault '{fault}' (one of {FAULTS})")
    check_netlist()
    geoms = spiral_geometries(spirals_json)
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    d = Drawer(ly, top)
    sp = _spiral_cells(ly, geoms)

    # ------------------------------------------------------------------ floorplan (see the module docstring)
    hG, hE, hD = sp["L_G"]["half"], sp["L_E"]["half"], sp["L_D"]["half"]
    GAP = 2.0                                   # pSD edge to pSD edge between neighbouring guard rings
    XCDD_BAND = 52.0                            # under L_D: the two XCDD halves (40 um tall each, turned)
    cG_x = hG
    cE_x = 2 * hG + GAP + hE
    cD = (cE_x + hE + GAP + hD, XCDD_BAND + hD)
    # The kit's LVS orders the two inductor terminals by position (lowest x, then lowest y first), so each
    # spiral is turned so that its lead A (outer turn, schematic pin a) comes first: leads left/right, A below.
    vdd_lead, c2_lead = _place_spiral(top, sp["L_D"], *cD, "left", a_below=True)
    # L_E sits above the c2 route (which runs from L_D's c2 lead left under L_E) with 5.5 um to its pSD
    cE = (cE_x, float(math.ceil(c2_lead.top + 5.5 + hE)))
    # L_G is centred 35 um below L_E: its b lead (upper) then meets the Q1 base bar straight
    cG = (cG_x, cE[1] - 35.0)
    g1_lead, b_lead = _place_spiral(top, sp["L_G"], *cG, "right", a_below=True)
    e_lead, vssE_lead = _place_spiral(top, sp["L_E"], *cE, "left", a_below=True)
    ringG_r = cG[0] + sp["L_G"]["ring"]          # outer edge of the L_G ring (right side)
    ringE_l = cE[0] - sp["L_E"]["ring"]          # outer edge of the L_E ring (left side)
    ringE_b = cE[1] - sp["L_E"]["ring"]
    ringD_l, ringD_b = cD[0] - sp["L_D"]["ring"], cD[1] - sp["L_D"]["ring"]
    indE_l = cE[0] - (geoms["L_E"].d_out / 2 + 1.0)      # IND marker of L_E (1 um outside its metal)
    ytop = max(cG[1] + hG, cE[1] + hE, cD[1] + hD)

    # ------------------------------------------------------------------ Q1: 4 x npn13G2 Nx=10 inside the L_E ring
    # Q1 sits in the clear band between L_E's coil and its guard ring, left of L_E's leads: emitter plate -> e lead
    # is a few um, base bar <- L_G's b lead crosses only the two rings.
    q = P.npn13g2(ly, 10)
    X = round(b_lead.right + 57.66 + 6.0, 2)      # base bar left edge 57.66 um from the b lead end
    Y0, pitch = cE[1] - 34.5, 9.0
    rows = [Y0 + k * pitch for k in range(4)]
    if X + 22.6 > indE_l - 0.5:
        raise LayoutError(f"Q1 collector bar (x {X + 22.6:.2f}) runs into the L_E IND marker (x {indE_l:.2f})")
    for k, y in enumerate(rows):
        _inst(top, q, X, y, 0, bool(k % 2))   # odd rows mirrored about the x axis: collector down, base up
    base_rails = [(Y0 - 4.5, Y0 - 1.02), (rows[1] + 1.02, rows[2] - 1.02), (rows[3] + 1.02, rows[3] + 4.5)]
    for i, (y0, y1) in enumerate(base_rails):
        if fault == "q1a_base_open" and i == 0:
            continue
        d.rect("m1", X - 6, y0, X + 17.625, y1)
    for (y0, y1) in [(rows[0] + 1.02, rows[1] - 1.02), (rows[2] + 1.02, rows[3] - 1.02)]:
        d.rect("m1", X - 0.925, y0, X + 22.6, y1)
    yq0 = base_rails[0][0] if fault != "q1a_base_open" else rows[1] + 1.02
    yq1 = base_rails[2][1]
    d.stack("m1", "tm2", X - 6, yq0, X - 1.7, yq1)          # base bar up to TopMetal2
    d.stack("m1", "m2", X + 18.3, rows[0] + 1.02, X + 22.6, rows[3] - 1.02)  # collector bar
    for y in rows:
        d.via_array("via2", X + 0.5, y - 0.7, X + 17, y + 0.7, 0.19, 0.29, 0.05)
    ep = (X + 0.5, Y0 - 2.5, X + 17, rows[3] + 2.5)          # emitter plate Metal3..TopMetal2
    d.stack("m3", "tm2", *ep)
    if not (e_lead.bottom >= ep[1] and e_lead.top - 4 <= ep[3] + 4):
        raise LayoutError("Q1 emitter plate does not face the L_E e lead")
    d.rect("tm2", ep[2] - 1, e_lead.bottom, e_lead.right, e_lead.top)   # emitter -> e lead, straight
    e_route = e_lead.left - ep[2]
    b_route = (X - 6) - b_lead.right
    # b: L_G lead B -> base bar, straight across the two guard rings
    d.rect("tm2", b_lead.right - 1, b_lead.bottom, X - 1.7, b_lead.top)

    # ------------------------------------------------------------------ XCX (b-e) between Q1 and Q2
    cx = P.cmim(ly, 7.45, 7.45)
    cxo = (X + 0.5, Y0 - 17.5)
    _inst(top, cx, *cxo)
    d.stack("tm1", "tm2", cxo[0] + 0.5, cxo[1] + 0.5, cxo[0] + 6.95, cxo[1] + 6.95, metals=False)
    d.rect("tm2", cxo[0] + 0.5, cxo[1] + 0.5, cxo[0] + 6.95, cxo[1] + 6.95)
    d.rect("tm2", X - 6, cxo[1] + 0.5, cxo[0] + 1, cxo[1] + 6.95)        # top plate (b) to the base bar
    d.rect("tm2", X - 6, cxo[1] + 0.5, X - 1.7, yq1)
    d.rect("m5", cxo[0] + 7.0, cxo[1] - 0.6, ep[2], ep[1] + 1)            # Metal5 plate (e) up to the emitter plate

    # ------------------------------------------------------------------ Q2 (cascode) under Q1, mirrored: c2 down, bc up
    Q2y = Y0 - 30.5
    _inst(top, q, X, Q2y, 0, True)
    # c1: Q1 collector bar -> Metal2..Metal4 column down -> Q2 emitter bar
    d.stack("m2", "m4", X + 18.3, Q2y - 1.0, X + 22.6, rows[0] + 1.02)
    d.rect("m2", X + 17.0, Q2y - 0.785, X + 22.6, Q2y + 0.77)
    d.stack("m2", "m3", X + 0.5, Q2y - 0.7, X + 17, Q2y + 0.7)
    d.rect("m3", X + 16, Q2y - 0.7, X + 19, Q2y + 0.7)
    # bc rail (above Q2) -> Metal1 right under the c1 column -> bc column Metal2..TopMetal1 (no Metal1: it crosses
    # the L_E ring) down under L_E
    bcr = (Q2y + 1.02, Q2y + 8.0)
    d.rect("m1", X - 0.975, bcr[0], X + 17.625, bcr[1])
    bcx = (X + 23.5, X + 27.5)
    if bcx[1] > indE_l - 0.5:
        raise LayoutError("bc column runs into the L_E IND marker")
    d.rect("m1", X + 17, bcr[0], bcx[1], bcr[1])
    d.stack("m1", "m2", bcx[0], bcr[0], bcx[1], bcr[1])
    # c2 rail (below Q2) -> TopMetal2 column down to the c2 route
    c2r = (Q2y - 8.0, Q2y - 1.02)
    d.rect("m1", X - 0.925, c2r[0], X + 17.575, c2r[1])
    d.stack("m1", "tm2", X, c2r[0] + 0.5, X + 16, c2r[1] - 0.5)
    yc2 = (c2_lead.bottom, c2_lead.top)               # c2 route height = L_D's c2 lead
    d.rect("tm2", X, yc2[0], X + 16, c2r[1] - 0.5)
    d.rect("tm2", X, yc2[0], c2_lead.right, yc2[1])
    ybc = (yc2[0] - 12.0, yc2[0] - 4.0)               # bc runs on TopMetal1 just under the c2 route
    d.stack("m2", "tm1", bcx[0], ybc[0], bcx[1], bcr[1])

    # ------------------------------------------------------------------ g1: L_G lead A -> down -> XCIN (under L_E)
    yg1 = (ybc[0] - 14.0, ybc[0] - 2.0)
    gx = (b_lead.right + 2.0, b_lead.right + 14.0)     # vertical g1 line in the L_G clear band
    d.rect("tm2", g1_lead.right - 1, g1_lead.bottom, gx[1], g1_lead.top)
    d.rect("tm2", gx[0], yg1[0], gx[1], g1_lead.top)
    cin = P.cmim(ly, 57, 57)
    cio = (X - 4.0, yg1[0] - 8.0 - 57.0)
    _inst(top, cin, *cio)
    d.rect("m5", cio[0] - 0.6, cio[1] + 57, cio[0] + 22, yg1[1])          # bottom plate (g1) tab
    d.stack("m5", "tm2", cio[0], yg1[0], cio[0] + 22, yg1[1])
    d.rect("tm2", gx[0], yg1[0], cio[0] + 22, yg1[1])
    g1_route = (g1_lead.center().y - yg1[0]) + (cio[0] - g1_lead.right)
    cin_f = _cap_top(d, *cio, 57, 57)                                     # top plate (rfin) fingers
    rfx = (cio[0] + 2.0, cio[0] + 14.0)
    d.rect("tm2", rfx[0], 0, rfx[1], cio[1] + 2)
    d.pin("tm2", "rfin", rfx[0], 0, rfx[1], 2)

    # ------------------------------------------------------------------ XCBC (bc-vss) and XRC (vcas-bc)
    cbc = P.cmim(ly, 47, 47)
    cbo = (cio[0] + 57 + 7.0, ybc[0] - 14.0 - 47)
    _inst(top, cbc, *cbo)
    d.rect("tm1", bcx[0], ybc[0], cbo[0] + 57, ybc[1])                   # bc TopMetal1 route
    d.rect("tm1", cbo[0] + 1, cbo[1] + 40, cbo[0] + 9, ybc[1])            # down onto the XCBC top plate
    rc = P.rppd(ly, 1, 4)
    rco = (cbo[0] + 53.0, ybc[0] - 14.0)
    _inst(top, rc, *rco)
    d.rect("m1", rco[0] + 0.02, rco[1] + 4.13, rco[0] + 0.98, ybc[0] + 1)
    d.stack("m1", "tm1", rco[0] - 3, ybc[0], rco[0] + 4, ybc[1])
    d.rect("m1", rco[0] + 0.02, rco[1] - 5, rco[0] + 0.98, rco[1] - 0.13)
    d.stack("m1", "m3", rco[0] - 1.5, rco[1] - 9, rco[0] + 2.5, rco[1] - 4)
    d.rect("m3", rco[0] - 0.5, 0, rco[0] + 1.5, rco[1] - 4)
    d.pin("m3", "vcas", rco[0] - 0.5, 0, rco[0] + 1.5, 2)

    # ------------------------------------------------------------------ XRB (vbl-b): in the L_G clear band, under b
    rb = P.rppd(ly, 1, 20)
    rbo = (gx[1] + 5.0, b_lead.bottom - 24.0)
    _inst(top, rb, *rbo)
    d.rect("m1", rbo[0] + 0.02, rbo[1] + 20.13, rbo[0] + 0.98, b_lead.bottom + 4)
    d.stack("m1", "tm2", rbo[0] - 2.5, b_lead.bottom, rbo[0] + 3.5, b_lead.bottom + 6)
    d.rect("m1", rbo[0] + 0.02, rbo[1] - 4, rbo[0] + 0.98, rbo[1] - 0.13)
    d.stack("m1", "m3", rbo[0] - 1.5, rbo[1] - 8, rbo[0] + 2.5, rbo[1] - 3)
    d.rect("m3", rbo[0] - 0.5, 0, rbo[0] + 1.5, rbo[1] - 3)
    d.pin("m3", "vbl", rbo[0] - 0.5, 0, rbo[0] + 1.5, 2)

    # ------------------------------------------------------------------ c2 side: XCO, shunt, rfout
    co = P.cmim(ly, 13.6, 13.6)
    coo = (ringD_l - 32.0, yc2[0] - 6.0 - 13.6)
    _inst(top, co, *coo)
    d.stack("tm1", "tm2", coo[0] + 0.5, coo[1] + 0.5, coo[0] + 13.1, coo[1] + 13.1, metals=False)
    d.rect("tm2", coo[0] + 0.5, coo[1] + 0.5, coo[0] + 13.1, yc2[1])      # top plate (c2) up to the c2 route
    d.rect("m5", coo[0] - 0.6, coo[1] - 9, coo[0] + 14.2, coo[1])        # bottom plate (rfout) tab
    d.stack("m5", "tm2", coo[0], coo[1] - 9, coo[0] + 13.6, coo[1] - 3)
    rox = (coo[0] + 1.0, coo[0] + 12.6)
    d.rect("tm2", rox[0], 0, rox[1], coo[1] - 3)
    d.pin("tm2", "rfout", rox[0], 0, rox[1], 2)
    # shunt: XRSL (rsil 2x24) from c2 down, XRSH (rppd 2x1.2) under it, to the vdd route
    rs = P.rsil(ly, 2, 24)
    rsx = ringD_l - 11.0
    rsy = yc2[0] - 4.0 - 24.0
    _inst(top, rs, rsx, rsy)
    d.rect("m1", rsx + 0.02, rsy + 24.33, rsx + 1.98, yc2[0] + 2)
    d.stack("m1", "tm2", rsx - 2, yc2[0], rsx + 4, yc2[0] + 6)
    rh = P.rppd(ly, 2, 1.2)
    rhy = rsy - 3.0
    _inst(top, rh, rsx, rhy)
    d.rect("m1", rsx + 0.02, rhy + 1.63, rsx + 1.98, rsy - 0.33)          # rsh
    yvd = (vdd_lead.bottom, vdd_lead.top)
    d.rect("m1", rsx + 0.02, yvd[0] - 6, rsx + 1.98, rhy - 0.43)
    d.stack("m1", "tm2", rsx - 2, yvd[0] - 8, rsx + 4, yvd[0] - 2)

    # ------------------------------------------------------------------ vdd: L_D lead A -> down -> XCDD under L_D
    vx = (ringD_l + 6.0, ringD_l + 18.0)
    d.rect("tm2", rsx - 2, yvd[0] - 8, vdd_lead.right, yvd[1])
    d.rect("tm2", vx[0], 0, vx[1], yvd[1])
    n, wp, lp = P.cmim_parts(*SIZES["XCDD"])     # 80 x 80 > MIM.g: two 40 x 80 parts in parallel, turned 90 deg
    cdd = P.cmim(ly, wp, lp)
    ydd = 6.0
    xdd = vx[1] + 6.0
    for k in range(n):
        x0 = xdd + k * (lp + 3.0)
        _inst(top, cdd, x0 + lp, ydd, 1)        # R90: occupies x0..x0+lp, ydd..ydd+wp
        for (fx0, fx1) in _cap_top(d, x0, ydd, lp, wp):
            d.rect("tm2", fx0, 0, fx1, ydd + 2)
        if k:                                   # Metal5 (bottom plates, vss) bridge between the halves
            d.rect("m5", x0 - 3.6, ydd + 4.0, x0, ydd + 20.0)
    d.rect("tm2", vx[0], 0, xdd + n * (lp + 3.0) - 3.0, 4.0)
    if ydd + wp + 0.6 > ringD_b - 3.0:
        raise LayoutError("XCDD does not fit under L_D; raise XCDD_BAND")
    d.pin("tm2", "vdd", vx[0], 0, vx[1], 2)

    # ------------------------------------------------------------------ vss
    # L_E lead B -> TopMetal2/TopMetal1 strap left over Q1 -> wide strap down between the coils (over both guard
    # rings, tied to them) -> bottom band (TopMetal1 + TopMetal2) with the vss pin next to rfin; XCBC and XCDD
    # bottom plates and the L_D ring join the band.
    sx = (ringG_r - 10.0, X - 8.0)                # vertical strap
    ys_top = vssE_lead.top
    BAND = 28.0
    d.rect("tm2", sx[0], vssE_lead.bottom, vssE_lead.right, ys_top)
    d.rect("tm1", sx[0], vssE_lead.bottom, vssE_lead.left - 2, ys_top)
    d.via_array("topvia2", sx[0], vssE_lead.bottom, vssE_lead.left - 2, ys_top, 0.9, 1.06, 0.5)
    d.rect("tm1", sx[0], 0, sx[1], ys_top)
    win = [(b_lead.bottom - 2.0, b_lead.top + 2.0), (yg1[0] - 2.0, yg1[1] + 2.0)]
    _tm2_strap(d, sx[0], sx[1] - 1.0, 0, vssE_lead.bottom, win)
    # ties onto the two guard rings (Metal1 box over both ring sides, stacked up to the strap)
    for yt in (ringE_b + 6.0, cG[1] - hG + 20.0):
        d.stack("m1", "tm1", sx[0], yt, sx[1] - 1.0, yt + 12.0)
    # bottom band: TopMetal1 continuous, TopMetal2 with windows for rfin and rfout
    bx1 = vx[0] - 3.0
    d.rect("tm1", sx[0], 0, bx1, BAND)
    cuts = sorted([(rfx[0] - 3.0, rfx[1] + 3.0), (rox[0] - 3.0, rox[1] + 3.0)])
    xs = [sx[0]] + [v for c in cuts for v in c] + [bx1]
    for xa, xb in zip(xs[0::2], xs[1::2]):
        d.rect("tm2", xa, 0, xb, BAND)
        d.via_array("topvia2", xa, 0, xb, BAND, 0.9, 1.06, 0.5)
    d.pin("tm2", "vss", sx[0] + 2, 0, sx[1] - 3, 2)
    # XCBC bottom plate: Metal5 tab under it -> stack -> strap down to the band
    vb = (cbo[0] + 8.0, cbo[0] + 38.0)
    d.rect("m5", cbo[0] - 0.6, cbo[1] - 8, cbo[0] + 47.6, cbo[1])
    d.stack("m5", "tm1", vb[0], cbo[1] - 8, vb[1], cbo[1] - 2)
    d.rect("tm1", vb[0], 0, vb[1], cbo[1] - 2)
    _tm2_strap(d, vb[0], vb[1], 0, cbo[1] - 2)
    # XCDD bottom plates: Metal5 joined under the vdd line to the band's end
    d.rect("m5", bx1 - 6.0, ydd + 4.0, xdd + 1.0, ydd + 20.0)
    d.stack("m5", "tm1", bx1 - 6.0, ydd + 4.0, bx1, BAND)
    d.rect("tm1", bx1 - 6.0, 0, vx[1] + 2.0, BAND)
    d.via_array("topvia1", vx[0] - 1.0, ydd + 4.0, vx[1] + 2.0, ydd + 20.0, 0.42, 0.42, 0.42)
    # L_D ring tie (Metal1 up from the band onto the ring's left side)
    d.stack("m1", "tm1", bx1 - 6.0, 8.0, bx1, BAND)
    d.rect("m1", bx1 - 6.0, 8.0, ringD_l + 2.0, ringD_b + 10.0)

    # ------------------------------------------------------------------ planted faults (tests only)
    if fault == "short_b_e":   # Metal5 bridge from the XCX e-plate (Metal5) up into the base bar stack (b)
        d.rect("m5", X - 5, cxo[1] + 2, cxo[0] + 1, cxo[1] + 4)
        d.rect("m5", X - 5, cxo[1] + 2, X - 2.5, Y0)
    if fault == "tm2_space":   # a TopMetal2 box 1 um right of the rfin line (TM2.b needs 2 um)
        d.rect("tm2", rfx[1] + 1.0, 40, rfx[1] + 4.0, 50)
    if fault == "tm2_wide_space":   # a 6 um wide, 60 um long TopMetal2 line 3 um from the rfin line (TM2.bR: 5 um)
        d.rect("tm2", rfx[1] + 3.0, 35, rfx[1] + 9.0, 95)

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    bb = top.dbbox()
    return {"gds": str(gds), "topcell": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_mm2": round(bb.width() * bb.height() * 1e-6, 4), "spirals": {k: v.as_dict() for k, v in geoms.items()},
            "routes_um": {"b (L_G lead -> Q1 base bar)": round(b_route, 2),
                          "e (Q1 emitter plate -> L_E lead)": round(e_route, 2),
                          "g1 (L_G lead -> XCIN plate, centre line)": round(g1_route, 2)},
            "fault": fault}


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/lna/otrex_lna.gds"
    print(json.dumps(build(out), indent=1))
