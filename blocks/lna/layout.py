"""Layout of otrex_lna (blocks/lna/lna.spice): placement and routing, KLayout Python.

Floorplan (um, origin at the lower left of the cell; three columns, guard rings 2 um apart):
  * left:    L_G (guard ring 390 x 390), leads turned right (lead A = g1 below, B = b above);
  * middle:  L_E (guard ring 199 x 199), leads turned left (A = e below, B = vss above). Q1 (4 x npn13G2 Nx=10
             stacked, alternately mirrored so neighbours share base/collector rails, emitters on a Metal3..TopMetal2
             plate) sits in the clear band between L_E's coil and its ring, between the two coils' leads: b runs
             straight from L_G's lead across both rings to the base bar (~56 um), the emitter plate meets L_E's e
             lead (~7 um). XCX under Q1. Under L_E: XCIN (g1 comes down L_G's clear band), XCBC, XRC, the c1 line;
  * right:   L_D (bottom, leads left: vdd below, c2 above) with Q2 in its clear band right at the c2 lead (c2 is the
             tank node: its wire is a few um; the long line is c1, the low-impedance cascode node); XRSL/XRSH and
             XCO just left of L_D's ring; XCDD (two 40 x 80 um halves, turned) under L_D; XRO (R_o, rfout to vss)
             beside the rfout line just above the bottom vss band.
vss: L_E's ground lead goes straight up on its own TopMetal2/TopMetal1 strap (26 um wide) to the vss pin on the top
edge; a second strap between the coils (over and tied to both guard rings) brings the bottom band (TopMetal1 +
TopMetal2: XCBC and XCDD bottom plates, L_D ring) up and meets the first only at the pin.
Pins: vss (TopMetal2) on the top edge; rfin, rfout, vdd (TopMetal2), vbl, vcas (Metal3) on the bottom edge.
TopMetal2 wider than 5 um keeps 5 um to its neighbours over runs > 50 um (TM2.bR, checked by check() below).

`build()` writes the GDS (and returns the cell size), `generate()` the GDS and the CDL; `fault=` plants a known defect for
the tests. `main()` is the block's layout command (otrex.flow): build, kit DRC and LVS, guard rings, verdict.json.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from otrex import kit as _kit  # noqa: E402
from otrex.layout import pcells as P  # noqa: E402
from otrex.layout import kit_checks, report_verdict, ring_verdict, spiral_verdict, tm2_wide_space  # noqa: E402,F401
from otrex.layout.cdl import write_cdl  # noqa: E402
from otrex.layout.route import Drawer  # noqa: E402
from otrex.spiral import verify  # noqa: E402
from otrex.spiral.geometry import Geometry, draw, write_gds  # noqa: E402

TOP = "otrex_lna"
SPICE = ROOT / "blocks/lna/lna.spice"
SPIRALS_JSON = ROOT / "build/spirals/spirals.json"
FAULTS = ("none", "q1a_base_open", "short_b_e", "tm2_space", "tm2_wide_space", "xcx_w", "rfin_stub")
#: the planted C fault "rfin_stub" (tests/test_pex_c.py): an extra TopMetal2 stub of this size (w x l, um) on rfin,
#: drawn below the cell's bottom edge on bare substrate (no metal within the kit's 8 um side halo but the rfin line it
#: hangs from), so its C is plate + fringe over the substrate alone; STUB_GAP below the edge (TM2.bR: 5 um from the
#: vss band)
STUB_UM = (20.0, 100.0)
STUB_GAP_UM = 5.0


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


def _spiral_cells(ly, geoms: dict, open_lead_b: tuple = ()) -> dict:
    """Draw each spiral with gdstk (otrex.spiral.geometry) and read it into the layout; the spirals named in
    open_lead_b are drawn without their underpass vias (a planted fault: lead B open inside the IND marker)."""
    out = {}
    with tempfile.TemporaryDirectory() as td:
        for name, g in geoms.items():
            dr = draw(g, name, drop_lead_b_vias=name in open_lead_b)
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
                             half=dr.cell.bounding_box()[1][0], ring=dr.ring_outer[2] / 1000,
                             ind=c.dbbox_per_layer(ly.layer(27, 0)))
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
                sp["ind_placed"] = sp["ind"].transformed(t)
                return a, b
    raise LayoutError("no orientation gives the requested lead side")


def _inst(top, cell, x, y, rot=0, mirror=False):
    t = kdb.DTrans(rot, mirror, kdb.DVector(x, y))
    top.insert(kdb.DCellInstArray(cell.cell_index(), t))
    return t


def _lead_tm1(d, lead, ind):
    """TopMetal1 under a spiral lead from its outer end to the IND marker edge, TopVia2 to the lead's TopMetal2.
    The spiral's own underpass (TopMetal1) reaches out of the IND marker under lead B; outside the marker it would
    be a loose piece of metal (the marker cuts it off), so it is joined to the route here for every lead alike."""
    if lead.right <= ind.left + 1e-6:
        box = (lead.left, lead.bottom, ind.left, lead.top)
    elif lead.left >= ind.right - 1e-6:
        box = (ind.right, lead.bottom, lead.right, lead.top)
    elif lead.top <= ind.bottom + 1e-6:
        box = (lead.left, lead.bottom, lead.right, ind.bottom)
    else:
        box = (lead.left, ind.top, lead.right, lead.top)
    d.rect("tm1", *box)
    d.via_array("topvia2", *box, 0.9, 1.06, 0.5)


def _plate_finger(d, x0, y0, x1, y1):
    """TopMetal2 finger on a MIM top plate (TopMetal1) with a TopVia2 array."""
    d.rect("tm2", x0, y0, x1, y1)
    d.via_array("topvia2", x0, y0, x1, y1, 0.9, 1.06, 0.5)


# floorplan made for these sizes (um); checked against blocks/lna/lna.spice at build time
SIZES = {"XCIN": (57, 57), "XCX": (6.1, 6.1), "XCBC": (47, 47), "XCO": (13.9, 13.9), "XCDD": (80, 80),
         "XRB": (1, 20), "XRC": (1, 4), "XRSH": (2, 2.56), "XRSL": (2, 24), "XRO": (2, 1.32)}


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


# ------------------------------------------------------------------ guard rings
#: What the ring check (otrex.spiral.verify.check_guard_rings) demands of this block, and why; every IND marker (each
#: spiral) is checked always. otrex_lna: every device of the cell must sit in a closed p+ substrate ring tied to vss.
#: Q1 (with XCX) sits in L_E's ring and Q2 in L_D's, XRB in L_G's; the core ring joins the three coil rings and
#: closes round the rest (XCIN, XCBC, XRC, the tank shunt XRSL/XRSH, XCO, XCDD, XRO). Substrate current that the
#: mixer and the LO buffer beside the LNA inject (and the spirals' own displacement current into the substrate) is
#: collected at vss before it reaches the input (g1, b, e) and tank (c2) nodes.
RINGS = {TOP: "every LNA device in a closed vss ring: Q1/XCX in L_E's, Q2 in L_D's, XRB in L_G's, the rest in the "
              "core ring that joins the coil rings (substrate current from the mixer/LO buffer and the coils)"}
#: planted ring faults (tests): L_E's ring deleted (Q1 loses its ring too), a 4 um gap cut in the core ring's bottom
#: side, the core ring's right side drawn without contacts (a floating stretch of p+)
RING_FAULTS = ("ring_le_removed", "core_ring_gap", "core_ring_nocont")
FAULTS = FAULTS + RING_FAULTS
#: planted spiral fault (tests): L_G drawn without its underpass vias - lead B open inside the IND marker, where the
#: kit's LVS does not look; the spiral continuity check must fail it
FAULTS = FAULTS + ("lg_lead_b_open",)
CORE_RING_Y0 = 0.3        # core ring Activ above the cell's bottom edge: its pSD (0.3 um enclosure) ends on the edge


def _core_ring(d, ly, sp, cG, cE, cD, fault):
    """The LNA's own guard ring: p+ ring segments (Activ + pSD + Metal1 + Cont, the coil rings' width) that join
    the three coil rings into one vss ring structure. Its hole is bounded by the bottom side (along the cell's bottom
    edge, under the vss band and the pins, which leave on Metal3/TopMetal2), a left side down from L_G's ring, a
    right side down from L_D's ring, and the coil rings themselves with two bridges across the 2 um gaps
    L_G|L_E and L_E|L_D at the height of L_E's bottom side. It lies inside the cell's outline: the cell does not grow.
    Returns the segment boxes (um)."""
    from otrex.spiral.geometry import RING_W
    w = RING_W / 1000
    box = {k: (c[0] - sp[k]["ring"], c[1] - sp[k]["ring"], c[0] + sp[k]["ring"], c[1] + sp[k]["ring"])
           for k, c in (("L_G", cG), ("L_E", cE), ("L_D", cD))}
    gL, gB, gR, gT = box["L_G"]
    eL, eB, eR, eT = box["L_E"]
    dL, dB, dR, dT = box["L_D"]
    y0 = CORE_RING_Y0
    if not (gR < eL and eR < dL and gB < eB and eB + w < min(gT, dT) and dB < eB and y0 + w < min(gB, dB)):
        raise LayoutError(f"core guard ring: the coil rings L_G {box['L_G']}, L_E {box['L_E']}, L_D {box['L_D']} are "
                          "no longer side by side with L_E's bottom inside the L_G and L_D ring heights; re-plan the "
                          "ring in _core_ring")
    segs = {"bottom": (gR - w, y0, dR, y0 + w), "left": (gR - w, y0 + w, gR, gB),
            "right": (dR - w, y0 + w, dR, dB), "bridge_GE": (gR, eB, eL, eB + w), "bridge_ED": (eR, eB, dL, eB + w)}
    for name, b in segs.items():
        if fault == "core_ring_gap" and name == "bottom":    # a 4 um gap under XCBC
            xm = (eL + eR) / 2
            d.ptap(b[0], b[1], xm - 2.0, b[3])
            d.ptap(xm + 2.0, b[1], b[2], b[3])
        elif fault == "core_ring_nocont" and name == "right":
            d.rect("activ", *b)
            d.rect("m1", *b)
            d.rect("psd", b[0] - 0.3, b[1] - 0.3, b[2] + 0.3, b[3] + 0.3)
        else:
            d.ptap(*b)
    if fault == "ring_le_removed":         # L_E's whole ring (Activ, pSD, Metal1 with its pin and label, Cont)
        c = sp["L_E"]["cell"]
        for lay in ((1, 0), (14, 0), (8, 0), (8, 2), (8, 25), (6, 0)):
            li = ly.find_layer(*lay)
            if li is not None:
                c.shapes(li).clear()
    return segs


def build(gds: Path, fault: str = "none", spirals_json: Path = SPIRALS_JSON) -> dict:
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault '{fault}' (one of {FAULTS})")
    check_netlist()
    geoms = spiral_geometries(spirals_json)
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    d = Drawer(ly, top)
    sp = _spiral_cells(ly, geoms, ("L_G",) if fault == "lg_lead_b_open" else ())

    # ------------------------------------------------------------------ floorplan (see the module docstring)
    hG, hE, hD = sp["L_G"]["half"], sp["L_E"]["half"], sp["L_D"]["half"]
    GAP = 2.0                                   # pSD edge to pSD edge between neighbouring guard rings
    XCDD_BAND = 52.0                            # under L_D: the two XCDD halves (40 um tall each, turned)
    cD = (2 * hG + GAP + 2 * hE + GAP + hD, XCDD_BAND + hD)
    # The kit's LVS orders the two inductor terminals by position (lowest x, then lowest y first), so each
    # spiral is turned so that its lead A (outer turn, schematic pin a) comes first: leads left/right, A below.
    vdd_lead, c2_lead = _place_spiral(top, sp["L_D"], *cD, "left", a_below=True)
    # L_E above the c1/c2/XCO level (XCO top + 5 um to its pSD); L_G centred 35 um below L_E so that its b lead
    # (upper) meets the Q1 base bar straight
    Q2y = c2_lead.bottom - 6.8
    cE = (2 * hG + GAP + hE, float(math.ceil(Q2y + 20.0 + SIZES["XCO"][1] + 5.5 + hE)))
    cG = (hG, cE[1] - 35.0)
    g1_lead, b_lead = _place_spiral(top, sp["L_G"], *cG, "right", a_below=True)
    e_lead, vssE_lead = _place_spiral(top, sp["L_E"], *cE, "left", a_below=True)
    indG, indE, indD = (sp[k]["ind_placed"] for k in ("L_G", "L_E", "L_D"))
    for lead, ind in ((g1_lead, indG), (b_lead, indG), (e_lead, indE), (vssE_lead, indE), (vdd_lead, indD),
                      (c2_lead, indD)):
        _lead_tm1(d, lead, ind)
    ringG_r = cG[0] + sp["L_G"]["ring"]          # outer edge of the L_G ring (right side)
    ringE_b = cE[1] - sp["L_E"]["ring"]
    ringD_l, ringD_b = cD[0] - sp["L_D"]["ring"], cD[1] - sp["L_D"]["ring"]

    # ------------------------------------------------------------------ Q1: 4 x npn13G2 Nx=10 inside the L_E ring
    # Q1 sits in the clear band between L_E's coil and its guard ring, left of L_E's leads: emitter plate -> e lead
    # is a few um, base bar <- L_G's b lead crosses only the two rings.
    q = P.npn13g2(ly, 10)
    X = round(b_lead.right + 55.66 + 6.0, 2)      # base bar left edge 55.66 um from the b lead end
    Y0, pitch = cE[1] - 34.5, 9.0
    rows = [Y0 + k * pitch for k in range(4)]
    if X + 22.6 > indE.left - 0.5:
        raise LayoutError(f"Q1 collector bar (x {X + 22.6:.2f}) runs into the L_E IND marker (x {indE.left:.2f})")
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
    if not (ep[1] <= e_lead.bottom and e_lead.top <= ep[3] + 5.0):
        raise LayoutError("Q1 emitter plate does not face the L_E e lead")
    d.rect("tm2", ep[2] - 1, e_lead.bottom, e_lead.right, e_lead.top)   # emitter -> e lead, straight
    e_route = e_lead.left - ep[2]
    b_route = (X - 6) - b_lead.right
    # b: L_G lead B -> base bar, straight across the two guard rings
    d.rect("tm2", b_lead.right - 1, b_lead.bottom, X - 1.7, b_lead.top)

    # ------------------------------------------------------------------ XCX (b-e) under Q1
    cxw = SIZES["XCX"][0] - (2.0 if fault == "xcx_w" else 0.0)   # planted mis-size: XCX 2 um smaller each way
    cx = P.cmim(ly, cxw, cxw)
    cxo = (X + 0.5, Y0 - 17.5)
    _inst(top, cx, *cxo)
    d.stack("tm1", "tm2", cxo[0] + 0.5, cxo[1] + 0.5, cxo[0] + cxw - 0.5, cxo[1] + cxw - 0.5, metals=False)
    d.rect("tm2", cxo[0] + 0.5, cxo[1] + 0.5, cxo[0] + cxw - 0.5, cxo[1] + cxw - 0.5)
    d.rect("tm2", X - 6, cxo[1] + 0.5, cxo[0] + 1, cxo[1] + cxw - 0.5)    # top plate (b) to the base bar
    d.rect("tm2", X - 6, cxo[1] + 0.5, X - 1.7, yq1)
    d.rect("m5", cxo[0] + cxw - 0.45, cxo[1] - 0.6, ep[2], ep[1] + 1)     # Metal5 plate (e) up to the emitter plate

    # ------------------------------------------------------------------ c1: Q1 collector -> Q2 by L_D
    # Q2 sits at L_D's c2 lead (c2 is the high-impedance tank node: its wire is kept to a few um); the long
    # route is c1, the low-impedance cascode node (1/gm ~ 6 ohm), on TopMetal2.
    c1y = (Q2y - 4.0, Q2y + 4.0)
    d.stack("m2", "m5", X + 18.3, Y0 - 22.0, X + 22.6, rows[0] + 1.02)
    c1x = (X + 12.0, X + 24.0)
    d.stack("m2", "tm2", c1x[0], Y0 - 34.0, c1x[1], Y0 - 22.0)
    d.rect("tm2", c1x[0], c1y[0], c1x[1], Y0 - 22.0)
    d.rect("tm2", X - 4.0, c1y[0], min(X + 26.0, indE.left - 2.0), Y0 - 34.0)   # 30 um wide under Q1
    X2 = ringD_l + 5.0
    if X2 + 20.0 > indD.left - 1.0:
        raise LayoutError("Q2 does not fit between L_D's ring and its IND marker")
    d.rect("tm2", c1x[0], c1y[0], X2 - 5.0, c1y[1])
    d.rect("tm2", c1x[1] + 6.0, c1y[0] - 10.0, X2 - 5.0, c1y[1])           # wider where nothing else runs
    d.stack("m2", "tm2", X2 - 13.0, c1y[0], X2 - 5.0, c1y[1])
    d.rect("m2", X2 - 6.0, Q2y - 0.77, X2 + 0.5, Q2y + 0.77)
    c1_route = (Y0 - 22.0 - c1y[0]) + (X2 - c1x[0])

    # ------------------------------------------------------------------ Q2 (cascode) in L_D's clear band, by its c2 lead
    _inst(top, q, X2, Q2y)                 # base rail below, collector rail above
    d.stack("m2", "m3", X2 + 0.5, Q2y - 0.7, X2 + 17, Q2y + 0.7)
    d.rect("m2", X2 - 0.5, Q2y - 0.7, X2 + 1.0, Q2y + 0.7)
    # c2: collector rail -> TopMetal2 -> L_D lead B (c2)
    d.rect("m1", X2 - 0.925, Q2y + 1.02, X2 + 17.575, Q2y + 3.0)       # thin rail: Metal1 area on c2 is C
    d.rect("m1", X2 + 10.0, Q2y + 1.02, X2 + 17.575, Q2y + 8.0)
    d.stack("m1", "tm2", X2 + 10.0, Q2y + 2.5, X2 + 16, Q2y + 8.0)    # small: c2 wire C loads the tank
    d.rect("tm2", X2 + 10.0, Q2y + 2.5, c2_lead.right, c2_lead.top)
    c2_route = c2_lead.left - (X2 + 16)
    # bc: base rail -> TopMetal1 -> left to XCBC
    d.rect("m1", X2 - 0.975, Q2y - 8.0, X2 + 17.625, Q2y - 1.02)
    d.stack("m1", "tm1", X2, Q2y - 7.5, X2 + 16, Q2y - 1.5)
    ybc = (Q2y - 15.0, Q2y - 9.0)
    d.rect("tm1", X2, ybc[0], X2 + 16, Q2y - 1.5)

    # ------------------------------------------------------------------ g1: L_G lead A -> down -> XCIN (under L_E)
    yg1 = (c1y[0] - 16.0, c1y[0] - 4.0)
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
    _cap_top(d, *cio, 57, 57)                                            # top plate (rfin) fingers
    rfx = (cio[0] + 2.0, cio[0] + 14.0)
    d.rect("tm2", rfx[0], 0, rfx[1], cio[1] + 2)
    d.pin("tm2", "rfin", rfx[0], 0, rfx[1], 2)

    # ------------------------------------------------------------------ XCBC (bc-vss) and XRC (vcas-bc)
    cbc = P.cmim(ly, 47, 47)
    cbo = (cio[0] + 57 + 7.0, ybc[0] - 10.0 - 47)
    _inst(top, cbc, *cbo)
    d.rect("tm1", cbo[0], ybc[0], X2 + 16, ybc[1])                       # bc TopMetal1 route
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

    # ------------------------------------------------------------------ c2 side: shunt, XCO, rfout (left of L_D)
    rsx = ringD_l - 17.0
    yce = (Q2y + 9.0, Q2y + 16.0)                # c2 out of L_D's ring to the shunt and XCO (3 um line)
    d.rect("tm2", rsx - 2, yce[1] - 3.0, X2 + 12.0, yce[1])
    lsl = SIZES["XRSL"][1]
    rs = P.rsil(ly, 2, lsl)
    rsy = yce[0] - 4.0 - lsl
    _inst(top, rs, rsx, rsy)
    d.rect("m1", rsx + 0.02, rsy + lsl + 0.33, rsx + 1.98, yce[0] + 2)
    d.stack("m1", "tm2", rsx - 2, yce[0] + 0.5, rsx + 4, yce[1] - 1.0)
    lsh = SIZES["XRSH"][1]
    rh = P.rppd(ly, 2, lsh)
    rhy = rsy - 1.8 - lsh
    _inst(top, rh, rsx, rhy)
    d.rect("m1", rsx + 0.02, rhy + lsh + 0.43, rsx + 1.98, rsy - 0.33)    # rsh
    yvd = (vdd_lead.bottom, vdd_lead.top)
    if rhy - 0.61 < yvd[1] + 0.5:
        raise LayoutError(f"tank shunt XRSH (l = {lsh} um) reaches down into the vdd lead; re-place it")
    d.rect("m1", rsx + 0.02, yvd[0], rsx + 1.98, rhy - 0.43)
    d.stack("m1", "tm2", rsx - 2, yvd[0] + 0.5, rsx + 4, yvd[1] - 1.5)
    cow = SIZES["XCO"][0]
    co = P.cmim(ly, cow, cow)
    coo = (rsx + 1.0, yce[1] + 4.0)
    _inst(top, co, *coo)
    # top plate (c2): TopVia2 on a small patch only and a 3 um TopMetal2 link down to the c2 line (less c2 C)
    d.rect("tm2", coo[0] + 3.5, coo[1] + 0.5, coo[0] + 9.5, coo[1] + 6.5)
    d.via_array("topvia2", coo[0] + 3.5, coo[1] + 0.5, coo[0] + 9.5, coo[1] + 6.5, 0.9, 1.06, 0.5)
    d.rect("tm2", coo[0] + 5.0, yce[1] - 3.0, coo[0] + 8.0, coo[1] + 1.0)
    # rfout: Metal5 plate tab left, Metal5 down under the c1/bc lines, TopMetal2 to the bottom edge
    rox = (coo[0] - 14.0, coo[0] - 6.0)
    d.rect("m5", rox[0], coo[1] - 0.6, coo[0] + 1, coo[1] + cow + 0.6)
    yro = ybc[0] - 12.0
    d.rect("m5", rox[0], yro, rox[1], coo[1] + cow + 0.6)
    d.stack("m5", "tm2", rox[0], yro, rox[1], yro + 6.0)
    d.rect("tm2", rox[0], 0, rox[1], yro + 6.0)
    d.pin("tm2", "rfout", rox[0], 0, rox[1], 2)

    # ------------------------------------------------------------------ vdd: L_D lead A -> down -> XCDD under L_D
    vx = (ringD_l + 3.0, vdd_lead.right - 1.0)    # vdd line down L_D's clear band, as wide as the band allows
    d.rect("tm2", rsx - 2, yvd[0], vdd_lead.right, yvd[1])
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
    # The vss pin is on the top edge right above L_E's ground lead. L_E's return runs on its own strap (TopMetal2 +
    # TopMetal1, 26 um wide) straight up from the lead to the pin (~150 um); the bottom band (XCBC, XCDD bottom plates,
    # the L_D ring) comes up a second strap between the coils (over both guard rings, tied to them) and meets the
    # first only at the pin, so no other return current shares L_E's path.
    ytop = cG[1] + hG
    sx = (ringG_r - 10.0, X - 8.0)                # band strap (left)
    ex = (X, vssE_lead.right)                     # L_E strap (right)
    BAND = 28.0
    d.rect("tm2", ex[0], vssE_lead.bottom, ex[1], ytop)
    d.rect("tm1", ex[0], vssE_lead.bottom, vssE_lead.left, ytop)
    d.via_array("topvia2", ex[0], vssE_lead.bottom, vssE_lead.left, ytop, 0.9, 1.06, 0.5)
    d.rect("tm1", sx[0], 0, sx[1], ytop)
    win = [(b_lead.bottom - 2.0, b_lead.top + 2.0), (yg1[0] - 2.0, yg1[1] + 2.0)]
    _tm2_strap(d, sx[0], sx[1] - 1.0, 0, ytop, win)
    d.stack("tm1", "tm2", sx[0], ytop - 14.0, ex[1], ytop)        # the two straps meet at the pin
    d.pin("tm2", "vss", sx[1] - 4.0, ytop - 2.0, ex[0] + 4.0, ytop)
    vss_route = ytop - vssE_lead.center().y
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
    # XRO (R_o, rfout -> vss): beside the rfout line just above the band; bottom end into the band (Metal1 ->
    # TopMetal1), top end onto the rfout line (Metal1 -> TopMetal2)
    lro = SIZES["XRO"][1]
    rro = (rox[1] + 5.0, BAND + 5.0)
    _inst(top, P.rppd(ly, 2, lro), *rro)
    d.rect("m1", rro[0] + 0.02, BAND - 7.0, rro[0] + 1.98, rro[1] - 0.13)
    d.stack("m1", "tm1", rro[0] - 1.0, BAND - 7.0, rro[0] + 5.0, BAND - 1.0)
    yt = rro[1] + lro + 0.13
    d.rect("m1", rro[0] + 0.02, yt, rro[0] + 1.98, yt + 6.0)
    d.rect("m1", rox[0] + 1.0, yt + 2.0, rro[0] + 1.98, yt + 6.0)
    d.stack("m1", "tm2", rox[0] + 1.0, yt + 1.5, rox[1] - 1.0, yt + 6.5)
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

    # ------------------------------------------------------------------ the LNA's own guard ring (core)
    ring_segs = _core_ring(d, ly, sp, cG, cE, cD, fault)

    # ------------------------------------------------------------------ planted faults (tests only)
    if fault == "short_b_e":   # Metal5 bridge from the XCX e-plate (Metal5) up into the base bar stack (b)
        d.rect("m5", X - 5, cxo[1] + 2, cxo[0] + 1, cxo[1] + 4)
        d.rect("m5", X - 5, cxo[1] + 2, X - 2.5, Y0)
    if fault == "tm2_space":   # a TopMetal2 box 1 um right of the rfin line (TM2.b needs 2 um)
        d.rect("tm2", rfx[1] + 1.0, 40, rfx[1] + 4.0, 50)
    if fault == "tm2_wide_space":   # a 6 um wide, 60 um long TopMetal2 line 3 um from the rfin line (TM2.bR: 5 um)
        d.rect("tm2", rfx[1] + 3.0, 35, rfx[1] + 9.0, 95)
    if fault == "rfin_stub":        # an extra TopMetal2 stub on rfin: the rfin line goes on down past the cell's edge
        sw, sl = STUB_UM
        xm = (rfx[0] + rfx[1]) / 2
        d.rect("tm2", rfx[0], -STUB_GAP_UM, rfx[1], 0)
        d.rect("tm2", xm - sw / 2, -STUB_GAP_UM - sl, xm + sw / 2, -STUB_GAP_UM)

    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    bb = top.dbbox()
    return {"gds": str(gds), "topcell": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_mm2": round(bb.width() * bb.height() * 1e-6, 4), "spirals": {k: v.as_dict() for k, v in geoms.items()},
            "routes_um": {"b (L_G lead -> Q1 base bar)": round(b_route, 2),
                          "e (Q1 emitter plate -> L_E lead)": round(e_route, 2),
                          "g1 (L_G lead -> XCIN plate, centre line)": round(g1_route, 2),
                          "c1 (Q1 collector -> Q2 emitter, centre line)": round(c1_route, 2),
                          "c2 (Q2 collector stack -> L_D lead)": round(c2_route, 2),
                          "vss (L_E ground lead -> vss pin, centre line)": round(vss_route, 2)},
            "core_ring_um": {k: [round(v, 3) for v in b] for k, b in ring_segs.items()},
            # a point on each inner RF net's own metal (metal index of otrex.pex.METALS, x, y in um): names the wire
            # nets of the hand-value C check (otrex.pexcheck; the pins are found by their labels)
            "net_probes_um": {"g1": (6, (gx[0] + gx[1]) / 2, (yg1[0] + yg1[1]) / 2),
                              "b": (6, (b_lead.right + X - 1.7) / 2, b_lead.center().y),
                              "e": (6, (ep[0] + ep[2]) / 2, (ep[1] + ep[3]) / 2),
                              "c1": (6, (c1x[1] + X2 - 5.0) / 2, (c1y[0] + c1y[1]) / 2),
                              "c2": (6, X2 + 13.0, Q2y + 5.0),
                              "bc": (5, (cbo[0] + X2 + 16) / 2, (ybc[0] + ybc[1]) / 2)},
            "fault": fault}

# ------------------------------------------------------------------------------ the block's command (otrex.flow)
# `python -m otrex.flow layout lna` (make layout BLOCK=lna), or `python blocks/lna/layout.py`: GDS + CDL, kit DRC and
# LVS, verdict.json, PNG. Writes into build/layout/lna/ (git-ignored): otrex_lna.gds, otrex_lna.cdl, drc/, lvs/,
# verdict.json; and the small picture reports/lna_layout.png. Exit status 0 only when DRC has zero items AND LVS
# matches AND every spiral and LNA device sits in a closed, contacted guard ring (RINGS); a tool run without a
# readable report is a failure (exit 2), never a pass.
OUT = ROOT / "build/layout/lna"
PNG = ROOT / "reports/lna_layout.png"


def generate(out_dir: Path = OUT, fault: str = "none") -> dict:
    """GDS + CDL; returns the layout info. The CDL is always the real schematic (faults are layout-only)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{TOP}.gds"
    cdl = out_dir / f"{TOP}.cdl"
    info = build(gds, fault=fault)
    write_cdl(SPICE, TOP, spiral_geometries(), cdl)
    info["cdl"] = str(cdl)
    return info


def check(info: dict, out_dir: Path = OUT, do_drc: bool = True, do_lvs: bool = True) -> dict:
    """Run the kit DRC (main + extra + antenna rules, no density) and LVS (deep); verdict dict (never raises on a
    mismatch; a tool failure is recorded as an error and fails the verdict)."""
    out_dir = Path(out_dir)
    gds, cdl, top = Path(info["gds"]), Path(info["cdl"]), info["topcell"]
    v = {"topcell": top, "gds": str(gds), "cdl": str(cdl), "fault": info.get("fault", "none"),
         "cell_um": [info["width_um"], info["height_um"]], "tile_area_mm2": info["area_mm2"],
         "tile_area_note": "bounding box of the LNA cell only (spec row tile.area is the whole front end)"}
    d, lv, err = kit_checks(gds, cdl, top, out_dir, drc=do_drc, lvs=do_lvs)
    errors = [f"{k}: {m}" for k, m in err.items()]
    if do_drc:
        v["drc"] = ({"passed": d.passed, "count": d.count, "by_rule": d.by_rule, "run_dir": str(d.run_dir)} if d
                    else {"passed": False, "error": err["DRC"]})
    if do_lvs:
        v["lvs"] = ({"passed": lv.passed, "detail": lv.detail[:60], "run_dir": str(lv.run_dir)} if lv
                    else {"passed": False, "error": err["LVS"]})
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
    v["rings"] = ring_verdict(gds, top, tuple(RINGS))
    if "error" in v["rings"]:
        errors.append(f"guard rings: {v['rings']['error']}")
    # spiral continuity (every mode: geometry): the kit's LVS does not look inside a spiral's IND marker
    v["spirals"] = spiral_verdict(gds, top)
    if "error" in v["spirals"]:
        errors.append(f"spiral continuity: {v['spirals']['error']}")
    v["errors"] = errors
    v["passed"] = bool(do_drc and do_lvs and not errors and v["drc"]["passed"] and v["lvs"]["passed"]
                       and v["rings"]["passed"] and v["spirals"]["passed"])
    return v


def png(gds: Path, top: str, path: Path = PNG) -> None:
    """Small overview picture of the main metal layers (<= 200 kB)."""
    import klayout.db as kdb
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from otrex.layout.picture import layer_polygons, save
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
    ap = argparse.ArgumentParser(description="otrex_lna layout: GDS + CDL, kit DRC and LVS, guard rings, verdict.json")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS+CDL+PNG only; drc / lvs / rings: one check (the verdict then says not passed; "
                         "the guard-ring check runs in every mode)")
    ap.add_argument("--fault", default="none", help="plant a layout fault (tests): see FAULTS")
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
