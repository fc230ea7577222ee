"""Layout of otrex_mixer (blocks/mixer/mixer.spice): placement and routing, KLayout Python.

Floorplan (um; the cell is W x H with its lower left corner at (-W/2, 0); x = 0 is the symmetry axis):
  * centre, y 55..118: the active core in two p+ guard rings (ptap, Metal1, tied to vss).
      - switching quad (npn13G2 Nx=1) in one row at y = 110, order Q3 Q4 | Q6 Q5 (x = -12, -4, 4, 12): the
        mirror about x = 0 maps c1<->c2 and qp<->qn and keeps ifp (outer pair) and ifn (inner pair) on
        themselves, so the LO and RF sides are mirror images and each IF net is symmetric about the axis;
      - RF pair Q1 (x<0) / Q2 (x>0, mirrored M90) (npn13G2 Nx=4) at y = 75, emitter degeneration RE1/RE2 beside
        them, RTM (b1-b2) on the axis between the two bases.
  * below the core: CEA | CEB (e1-e2, 44 um) on both sides of the axis, CLP (x<0) / CLN (x>0) outside them,
    lop / lon leaving through the bottom edge on TopMetal2 at mirror positions.
  * left column: CIN (rfin-b1; rfin enters from the left edge on TopMetal2) and CVQ (vq decoupling);
    top left: RQ1 / RQ2 (quad-base divider); centre top: RLP / RLN loads under the vdd rail.
  * right column: CB2A / CB2B (b2 AC ground), RBB (vbm-b2), CF (ifp-ifn); ifp / ifn leave through the right edge
    on Metal3 as two parallel lines.
  * vss: a 2 um ptap ring (Metal1 + Metal2) round the whole cell, Metal1 straps to the two guard rings.
Layer use: Metal1 device bars and short stubs; Metal2 stubs leaving the guard rings; Metal3 horizontal lines;
Metal4 vertical lines; Metal5 / TopMetal1 are the MIM plates, TopMetal2 the top-plate connections and the
rfin / lop / lon leads. Pins: rfin (TopMetal2, left), lop / lon (TopMetal2, bottom), ifp / ifn (Metal3, right),
vdd (Metal3, top), vbm (Metal4, top), vss (Metal2, bottom).

`build()` writes the GDS and the CDL; `fault=` plants a known defect for the tests.
CLI: `python blocks/mixer/layout.py` or `python -m otrex.flow layout mixer` [--out DIR] [--fault F] [--only all|layout|drc|lvs]
builds, runs the kit DRC and LVS and the guard-ring check (RINGS), writes verdict.json; exit 0 clean, 1 DRC items /
LVS mismatch / a ring missing or open, 2 no readable report.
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

from otrex.layout import pcells as P  # noqa: E402
from otrex.layout.cdl import write_cdl  # noqa: E402
from otrex.layout.route import Drawer  # noqa: E402

TOP = "otrex_mixer"
SPICE = ROOT / "blocks/mixer/mixer.spice"
OUT = ROOT / "build/layout/mixer"
FAULTS = ("none", "q4_base_open", "m1_space", "re1_w", "if_short")
W, H = 292.0, 160.0          # cell size (um)
XL, XR = -W / 2, W / 2
RING = 2.0                   # outer ptap ring width (Activ), inset 0.3 um from the cell edge (pSD margin)


class LayoutError(RuntimeError):
    """The layout cannot be built from the inputs; the message names the fix."""


def _inst(top, cell, x, y, mirror_x=False, rot=0):
    t = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(x, y)) if mirror_x else kdb.DTrans(rot, False, kdb.DVector(x, y))
    top.insert(kdb.DCellInstArray(cell.cell_index(), t))
    return t


def ring(d: Drawer, x0, y0, x1, y1, w):
    """Closed p+ substrate ring (Activ + pSD + Metal1 + Cont) with outer edge (x0,y0,x1,y1) and width w.
    Contacts are placed side by side with 0.6 um kept clear at the corners (no Cont spacing clash there).
    (otrex.layout.route.Drawer.ptap draws one box; four overlapping boxes would put contacts too close.)"""
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)]
    for b in sides:
        d.rect("activ", *b)
        d.rect("m1", *b)
    d.rect("psd", x0 - 0.3, y0 - 0.3, x1 + 0.3, y0 + w + 0.3)
    d.rect("psd", x0 - 0.3, y1 - w - 0.3, x1 + 0.3, y1 + 0.3)
    d.rect("psd", x0 - 0.3, y0, x0 + w + 0.3, y1)
    d.rect("psd", x1 - w - 0.3, y0, x1 + 0.3, y1)
    c = 0.6
    d.via_array("cont", x0 + c, y0, x1 - c, y0 + w, 0.16, 0.2, 0.07)
    d.via_array("cont", x0 + c, y1 - w, x1 - c, y1, 0.16, 0.2, 0.07)
    d.via_array("cont", x0, y0 + w + c, x0 + w, y1 - w - c, 0.16, 0.2, 0.07)
    d.via_array("cont", x1 - w, y0 + w + c, x1, y1 - w - c, 0.16, 0.2, 0.07)


#: What the ring check (otrex.spiral.verify.check_guard_rings) demands of this block, and why. The switching quad is
#: the mixer's substrate aggressor (LO-rate edges on its collectors and emitters couple into the substrate through
#: the junction capacitances); the RF pair is the victim beside it. Each HBT has its own ring (the check wants it
#: within RING_REACH_UM: the quad ring and the pair ring), and the outer ring fences the whole cell, so the LO-rate
#: substrate current is collected at vss before it reaches the LNA's rf1 line and output beside the mixer in the tile.
RINGS = {TOP: "every mixer device inside the outer vss ring: it fences the LO-rate substrate current of the quad "
              "from the LNA beside the mixer in the tile",
         "npn13G2": "each HBT in its own ring: the quad (the aggressor) in the quad ring, the RF pair in the pair ring"}
#: planted ring fault (tests): a 2 um gap cut in the quad ring's top side (Activ, pSD, Metal1, Cont)
RING_FAULTS = ("quad_ring_open",)
FAULTS = FAULTS + RING_FAULTS
QUAD_RING_GAP = (-16.0, 116.5, -14.0, 118.9)     # the cut of 'quad_ring_open' (um): top side of the quad ring


def _cut(ly, cell, box, layers=((1, 0), (14, 0), (8, 0), (6, 0))) -> None:
    """Remove everything of the cell's own shapes on `layers` inside box (um): a planted open in a ring."""
    cut = kdb.Region(kdb.DBox(*box).to_itype(ly.dbu))
    for lay in layers:
        li = ly.find_layer(*lay)
        if li is None:
            continue
        keep = kdb.Region(cell.shapes(li)) - cut
        cell.shapes(li).clear()
        cell.shapes(li).insert(keep)


def comb_tm2(d: Drawer, x0, y0, x1, y1, spine: str, wmax=12.0, gap=3.0, spine_w=4.0):
    """TopMetal2 over a MIM top plate (TopMetal1) with TopVia2 arrays: a comb of fingers <= wmax wide, joined by a
    spine of width spine_w along side `spine` ('left'|'right'|'top'|'bottom'); a full TopMetal2 plate over 30 um
    would need slits (Slt.c.TM2)."""
    import math
    horiz = spine in ("left", "right")            # fingers run horizontally when the spine is vertical
    if spine == "left":
        sb, (a0, a1), (f0, f1) = (x0, y0, x0 + spine_w, y1), (y0, y1), (x0 + spine_w, x1)
    elif spine == "right":
        sb, (a0, a1), (f0, f1) = (x1 - spine_w, y0, x1, y1), (y0, y1), (x0, x1 - spine_w)
    elif spine == "top":
        sb, (a0, a1), (f0, f1) = (x0, y1 - spine_w, x1, y1), (x0, x1), (y0, y1 - spine_w)
    else:
        sb, (a0, a1), (f0, f1) = (x0, y0, x1, y0 + spine_w), (x0, x1), (y0 + spine_w, y1)
    boxes = [sb]
    n = max(1, math.ceil((a1 - a0 + gap) / (wmax + gap)))
    fw = (a1 - a0 - (n - 1) * gap) / n
    for k in range(n):
        c0 = a0 + k * (fw + gap)
        boxes.append((f0, c0, f1, c0 + fw) if horiz else (c0, f0, c0 + fw, f1))
    for i, b in enumerate(boxes):
        d.rect("tm2", *b)
        k = 0.0 if i == 0 else 0.1      # keeps the TopVia2 of finger and spine 1.06 um apart at the joint
        d.stack("tm1", "tm2", b[0] + k, b[1] + k, b[2] - k, b[3] - k, metals=False)


def build(out_dir: Path = OUT, fault: str = "none") -> dict:
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault '{fault}' (one of {FAULTS})")
    out_dir = Path(out_dir)
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    d = Drawer(ly, top)

    # ------------------------------------------------------------------ vss: outer ring, guard rings, straps
    e = 0.3
    ring(d, XL + e, e, XR - e, H - e, RING)
    for (x0, y0, x1, y1) in [(XL + e, e, XR - e, e + RING), (XL + e, H - e - RING, XR - e, H - e),
                             (XL + e, e, XL + e + RING, H - e), (XR - e - RING, e, XR - e, H - e)]:
        d.stack("m1", "m2", x0, y0, x1, y1)
    d.pin("m2", "vss", -10, e, 10, e + RING)
    Yq, Yp = 110.0, 75.0
    ring(d, -17, Yq - 8.2, 17, Yq + 8.2, 1.0)              # quad guard ring
    ring(d, -36, 55, 36, Yp + 8.2, 1.0)                    # RF-pair guard ring
    d.rect("m1", -1, Yp + 8.0, 1, Yq - 8.0)                # quad ring -> pair ring
    # RE1/RE2 return: pair-ring bottom side and the strap down to the outer ring on Metal1..Metal3
    d.stack("m1", "m3", -36, 55, 36, 56)
    d.stack("m1", "m3", -2, e + 1, 2, 55.5)                # pair ring -> outer ring (between CEA and CEB)

    # ------------------------------------------------------------------ switching quad
    q1x = P.npn13g2(ly, 1)
    quad = {"Q3": (-12, "ifp", "qp"), "Q4": (-4, "ifn", "qn"), "Q6": (4, "ifn", "qp"), "Q5": (12, "ifp", "qn")}
    Y_IFN, Y_IFP = (Yq + 7.5, Yq + 9.0), (Yq + 10.0, Yq + 11.5)
    Y_QP, Y_QN = (Yq - 10.0, Yq - 8.5), (Yq - 13.0, Yq - 11.5)
    for name, (x, cnet, bnet) in quad.items():
        _inst(top, q1x, x, Yq)
        # collector: Metal1 up out of the device, Metal1->Metal2 pad, Metal2 stub up to the IF line
        d.rect("m1", x - 0.925, Yq + 1.01, x + 0.925, Yq + 6.5)
        d.stack("m1", "m2", x - 0.9, Yq + 4.5, x + 0.9, Yq + 6.5)
        yl = Y_IFP if cnet == "ifp" else Y_IFN
        d.rect("m2", x - 0.75, Yq + 4.5, x + 0.75, yl[1])
        d.stack("m2", "m3", x - 0.75, yl[0], x + 0.75, yl[1])
        # base: Metal1 down, pad, Metal2 stub down to the LO line
        if not (fault == "q4_base_open" and name == "Q4"):
            d.rect("m1", x - 0.975, Yq - 6.5, x + 0.975, Yq - 1.02)
        d.stack("m1", "m2", x - 0.9, Yq - 6.5, x + 0.9, Yq - 4.5)
        yl = Y_QP if bnet == "qp" else Y_QN
        d.rect("m2", x - 0.75, yl[0], x + 0.75, Yq - 4.5)
        d.stack("m2", "m3", x - 0.75, yl[0], x + 0.75, yl[1])
    # emitters: Metal2 bridge per pair (c1: Q3,Q4; c2: Q6,Q5), stack to Metal4 between the two devices
    for xs, xm in (((-12, -4), -8.0), ((4, 12), 8.0)):
        d.rect("m2", xs[0] - 0.925, Yq - 0.785, xs[1] + 0.925, Yq + 0.77)
        d.stack("m2", "m4", xm - 0.75, Yq - 0.75, xm + 0.75, Yq + 0.75)
    # IF lines on the quad (Metal3) and the risers (Metal4) to the output lines
    d.rect("m3", -12.75, Y_IFP[0], 12.75, Y_IFP[1])
    d.rect("m3", -4.75, Y_IFN[0], 4.75, Y_IFN[1])
    IFN_L, IFP_L = (129.0, 131.0), (133.0, 135.0)
    d.rect("m4", -2.25, Y_IFN[0], -0.75, IFN_L[1])
    d.stack("m3", "m4", -2.25, Y_IFN[0], -0.75, Y_IFN[1])
    d.stack("m3", "m4", -2.25, IFN_L[0], -0.75, IFN_L[1])
    d.rect("m4", 0.75, Y_IFP[0], 2.25, IFP_L[1])
    d.stack("m3", "m4", 0.75, Y_IFP[0], 2.25, Y_IFP[1])
    d.stack("m3", "m4", 0.75, IFP_L[0], 2.25, IFP_L[1])
    d.rect("m3", -2.25, IFN_L[0], XR, IFN_L[1])
    d.rect("m3", 0.75, IFP_L[0], XR, IFP_L[1])
    d.pin("m3", "ifn", XR - 2, IFN_L[0], XR, IFN_L[1])
    d.pin("m3", "ifp", XR - 2, IFP_L[0], XR, IFP_L[1])
    # LO lines (Metal3) below the quad
    XLO = 53.0
    d.rect("m3", -XLO - 2, Y_QP[0], 4.75, Y_QP[1])
    d.rect("m3", -4.75, Y_QN[0], XLO + 2, Y_QN[1])

    # ------------------------------------------------------------------ RF pair
    q4x = P.npn13g2(ly, 4)
    X1 = 16.775                 # |origin x| of Q1/Q2 (device centre at |x| = 14)
    _inst(top, q4x, -X1, Yp)
    _inst(top, q4x, X1, Yp, mirror_x=True)
    for s in (-1, 1):
        ox = -X1 if s < 0 else X1
        # local x -> global: Q1 x = ox + xl; Q2 (mirrored) x = ox - xl
        g = (lambda a, b, ox=ox, s=s: tuple(sorted((ox + (a if s < 0 else -a), ox + (b if s < 0 else -b)))))
        # collector: Metal1 up, stack to Metal4, Metal4 to the c1/c2 riser at |x| = 8
        cx0, cx1 = g(-0.925, 6.475)
        d.rect("m1", cx0, Yp + 1.02, cx1, Yp + 6.5)
        px0, px1 = g(-0.9, 6.4)
        d.stack("m1", "m4", px0, Yp + 4.5, px1, Yp + 6.5)
        xm = 8.0 * s
        d.rect("m4", min(px0, xm - 0.75), Yp + 4.5, max(px1, xm + 0.75), Yp + 6.5)
        d.rect("m4", xm - 0.75, Yp + 4.5, xm + 0.75, Yq + 0.75)
        # base: Metal1 down, stack to Metal3
        bx0, bx1 = g(-0.975, 6.525)
        d.rect("m1", bx0, Yp - 6.5, bx1, Yp - 1.02)
        d.stack("m1", "m3", px0, Yp - 6.5, px1, Yp - 4.5)
        # emitter: Metal2 out sideways to the e1/e2 stack at |x| 24..32
        ex0, ex1 = g(-0.925, 6.475)
        if s < 0:
            d.rect("m2", -24.0, Yp - 0.785, ex1, Yp + 0.77)
        else:
            d.rect("m2", ex0, Yp - 0.785, 24.0, Yp + 0.77)
        es = (-32.0, -24.0) if s < 0 else (24.0, 32.0)
        d.stack("m1", "tm2" if s < 0 else "m5", es[0], Yp - 3, es[1], Yp + 3)
        # RE1 / RE2 (rppd 10 x 2.8) below the stack: top bar -> e, bottom bar -> pair ring (vss)
        # planted mis-size (fault re1_w): RE1 drawn 9 um wide against 10 um in the netlist
        re = P.rppd(ly, 9 if (fault == "re1_w" and s < 0) else 10, 2.8)
        rx = -33.0 if s < 0 else 23.0
        _inst(top, re, rx, 58.0)
        d.rect("m1", rx + 0.02, 58.0 + 2.93, rx + 9.98, Yp - 3)
        d.rect("m1", rx + 0.02, 55.5, rx + 9.98, 58.0 - 0.13)
    # RTM (b1-b2, rppd 8 x 1.3) on the axis, turned 90 deg: left bar b1, right bar b2
    rtm = P.rppd(ly, 8, 1.3)
    _inst(top, rtm, 0.65, 58.0, rot=1)
    for s in (-1, 1):
        d.rect("m1", min(s * 0.78, s * 3.5), 60.0, max(s * 0.78, s * 3.5), 64.0)
        sx = sorted((s * 3.0, s * 6.0))
        d.stack("m1", "m3", sx[0], 60.0, sx[1], 64.0)
        d.rect("m3", sx[0], 60.0, sx[1], Yp - 4.5)
        bp = sorted((s * 3.0, s * 10.375))
        d.rect("m3", bp[0], Yp - 6.5, bp[1], Yp - 4.5)

    # ------------------------------------------------------------------ CEA | CEB (e1 = TopMetal1 plates, e2 = Metal5)
    ce = P.cmim(ly, 44, 44)
    for cx in (-47.0, 3.0):
        _inst(top, ce, cx, 10.0)
        comb_tm2(d, cx + 0.5, 10.5, cx + 43.5, 53.5, "top")
    d.rect("tm2", -32.0, 50.0, -24.0, Yp + 3)               # e1 column down onto CEA
    d.rect("tm2", -4.0, 46.0, 4.0, 53.5)                    # e1: CEA <-> CEB
    d.rect("m5", -3.0, 20.0, 3.0, 30.0)                     # e2: CEA <-> CEB bottom plates
    d.rect("m5", 24.0, 53.0, 32.0, Yp + 3)                  # e2 column down onto CEB

    # ------------------------------------------------------------------ LO: CLP / CLN, qp / qn verticals, RBP / RBN
    cl = P.cmim(ly, 26, 26)
    rb = P.rppd(ly, 1, 3.6)
    for s, net, pin, yl in ((-1, "qp", "lop", Y_QP), (1, "qn", "lon", Y_QN)):
        cx = -84.0 if s < 0 else 58.0
        _inst(top, cl, cx, 10.0)
        d.stack("tm1", "tm2", cx + 0.5, 10.5, cx + 25.5, 35.5, metals=False)
        d.rect("tm2", cx + 0.5, 10.5, cx + 25.5, 35.5)
        lx = sorted((s * 67.0, s * 75.0))
        d.rect("tm2", lx[0], 0, lx[1], 11.0)
        d.pin("tm2", pin, lx[0], 0, lx[1], 2)
        # Metal5 tab from the bottom plate towards the axis, stack to Metal4, Metal4 up to the LO line
        tb = sorted((s * 51.0, s * 58.0))
        d.rect("m5", tb[0], 15.0, tb[1], 25.0)
        st = sorted((s * 51.0, s * 55.0))
        d.stack("m4", "m5", st[0], 15.0, st[1], 25.0)
        d.rect("m4", s * XLO - 1, 15.0, s * XLO + 1, yl[1] + 0.5)
        d.stack("m3", "m4", s * XLO - 2, yl[0] - 0.5, s * XLO + 2, yl[1] + 0.5)
        # RBP / RBN (vq - qp/qn), vertical at |x| = 48.5
        rx = -49.0 if s < 0 else 48.0
        _inst(top, rb, rx, 92.0)
        d.rect("m1", rx + 0.02, 95.73, rx + 0.98, yl[1] + 0.5)
        d.stack("m1", "m3", rx - 1.0, yl[0] - 0.5, rx + 2.0, yl[1] + 0.5)
        d.rect("m1", rx + 0.02, 87.5, rx + 0.98, 91.87)
        d.stack("m1", "m3", rx - 1.0, 87.5, rx + 2.0, 90.0)
    # vq line (Metal3) under the LO lines, Metal4 riser at x = -70 up to RQ1 / RQ2 / CVQ
    d.rect("m3", -72.0, 88.0, 50.0, 89.5)
    d.stack("m3", "m4", -72.0, 87.5, -68.0, 90.0)
    d.rect("m4", -71.0, 87.5, -69.0, 138.0)

    # ------------------------------------------------------------------ left column: CIN, CVQ, RQ1, RQ2
    cin = P.cmim(ly, 36, 36)
    _inst(top, cin, -134.0, 60.0)
    comb_tm2(d, -133.5, 60.5, -98.5, 95.5, "left")
    d.rect("tm2", XL, 74.0, -133.0, 82.0)
    d.pin("tm2", "rfin", XL, 74.0, XL + 2, 82.0)
    d.rect("m5", -98.0, 66.0, -92.0, 73.0)                  # b1 tab on the CIN bottom plate
    d.stack("m3", "m5", -97.0, 66.0, -92.0, 73.0)
    d.rect("m3", -97.0, Yp - 6.5, -16.0, Yp - 4.5)          # b1 line to the Q1 base pad
    cvq = P.cmim(ly, 30, 30)
    _inst(top, cvq, -134.0, 105.0)
    d.stack("tm1", "tm2", -133.5, 105.5, -104.5, 134.5, metals=False)
    d.rect("tm2", -133.5, 105.5, -104.5, 134.5)
    d.rect("tm2", -105.0, 117.0, -68.0, 123.0)              # vq to the riser
    d.stack("m4", "tm2", -72.0, 117.0, -68.0, 123.0)
    d.rect("m5", XL + e, 112.0, -134.0, 128.0)              # CVQ bottom plate -> vss ring
    d.stack("m1", "m5", XL + e, 112.0, XL + e + 4, 128.0)
    rq1 = P.rppd(ly, 1, 3.6)
    _inst(top, rq1, -70.5, 140.0)
    d.stack("m1", "m4", -76.0, 134.0, -68.0, 138.0)
    d.rect("m1", -70.48, 137.0, -69.52, 139.87)
    d.rect("m1", -70.48, 143.73, -69.52, 149.0)
    d.stack("m1", "m3", -72.0, 148.0, -68.0, 152.0)
    rq2 = P.rppd(ly, 1, 38)
    _inst(top, rq2, -74.0, 142.0, rot=1)                    # body x -112..-74, y 142..143
    d.rect("m1", -74.0, 142.02, -73.57, 142.98)
    d.rect("m1", -75.0, 137.0, -74.0, 142.98)
    d.rect("m1", XL + e + 1, 142.02, -112.13, 142.98)       # RQ2 -> vss ring

    # ------------------------------------------------------------------ vdd rail, RLP / RLN
    d.rect("m3", -72.0, 148.0, 30.0, 152.0)
    d.rect("m3", -20.0, 148.0, -14.0, H)
    d.pin("m3", "vdd", -20.0, H - 2, -14.0, H)
    rl = P.rppd(ly, 4, 2.8)
    for x0, yl in ((16.0, IFP_L), (24.0, IFN_L)):
        _inst(top, rl, x0, 141.0)
        d.rect("m1", x0 + 0.02, 143.93, x0 + 3.98, 152.0)
        d.stack("m1", "m3", x0, 148.0, x0 + 4, 152.0)
        d.rect("m1", x0 + 0.02, yl[0], x0 + 3.98, 141.0 - 0.13)
        d.stack("m1", "m3", x0, yl[0], x0 + 4, yl[1])

    # ------------------------------------------------------------------ right column: CB2A / CB2B, RBB, CF
    cb = P.cmim(ly, 40, 40)
    for y0 in (10.0, 55.0):
        _inst(top, cb, 96.0, y0)
        comb_tm2(d, 96.5, y0 + 0.5, 135.5, y0 + 39.5, "left")
        d.rect("m5", 136.0, y0 + 10, XR - e, y0 + 20)        # bottom plate -> vss ring
        d.stack("m1", "m5", XR - e - 4, y0 + 10, XR - e, y0 + 20)
    d.rect("tm2", 96.5, 10.5, 100.5, 94.5)                  # joins the two combs (b2)
    d.rect("m3", 3.0, Yp - 6.5, 94.0, Yp - 4.5)             # b2 line
    d.stack("m1", "tm2", 84.0, 66.0, 94.0, 73.0)
    d.rect("tm2", 84.0, 66.0, 100.0, 73.0)
    rbb = P.rppd(ly, 2, 3.6)
    _inst(top, rbb, 86.0, 78.0)
    d.rect("m1", 86.02, 72.0, 87.98, 77.87)
    d.rect("m1", 86.02, 81.73, 87.98, 86.0)
    d.stack("m1", "m4", 85.0, 83.0, 89.0, 86.0)
    d.rect("m4", 86.0, 83.0, 88.0, H)
    d.pin("m4", "vbm", 86.0, H - 2, 88.0, H)
    cf = P.cmim(ly, 12, 12)
    _inst(top, cf, 100.0, 112.0)
    d.stack("tm1", "tm2", 100.5, 112.5, 111.5, 123.5, metals=False)
    d.rect("tm2", 100.5, 112.5, 111.5, 123.5)
    d.rect("tm2", 101.0, 123.0, 107.0, 136.5)
    d.stack("m3", "tm2", 101.0, 132.5, 107.0, 136.5)
    d.rect("m5", 110.0, 124.0, 117.0, 131.0)
    d.stack("m3", "m5", 112.0, 127.5, 117.0, 131.0)

    # ------------------------------------------------------------------ planted faults (tests only)
    if fault == "m1_space":    # a Metal1 island 0.1 um inside the outer ring (M1.b needs 0.18 um)
        d.rect("m1", 10.0, e + RING + 0.1, 20.0, e + RING + 1.0)
    if fault == "if_short":    # planted short: a Metal3 bar across the ifn and ifp output lines near the right edge
        d.rect("m3", XR - 8.0, IFN_L[0], XR - 7.0, IFP_L[1])

    if fault == "quad_ring_open":
        _cut(ly, top, QUAD_RING_GAP)

    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{TOP}.gds"
    ly.write(str(gds))
    cdl = out_dir / f"{TOP}.cdl"
    write_cdl(SPICE, TOP, {}, cdl)
    bb = top.dbbox()
    return {"gds": str(gds), "cdl": str(cdl), "topcell": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_mm2": round(bb.width() * bb.height() * 1e-6, 4), "fault": fault}


def verify(info: dict, out_dir: Path, do_drc: bool = True, do_lvs: bool = True) -> dict:
    """Kit DRC (main + extra + antenna rules, no density) and LVS (deep), side by side (two kit runs at most) -> verdict.
    A run without a readable report (VerifyError, missing tool) is recorded under "errors" and fails the verdict."""
    from otrex.layout import kit_checks
    out_dir = Path(out_dir)
    gds, cdl = Path(info["gds"]), Path(info["cdl"])
    v = {"topcell": TOP, "gds": str(gds), "cdl": str(cdl), "fault": info["fault"],
         "cell_um": [info["width_um"], info["height_um"]], "area_mm2": info["area_mm2"]}
    d, lv, err = kit_checks(gds, cdl, TOP, out_dir, drc=do_drc, lvs=do_lvs)
    errors = [f"{k}: {m}" for k, m in err.items()]
    if do_drc:
        v.update(drc_count=d.count, drc_by_rule=d.by_rule, drc_pass=d.passed) if d else \
            v.update(drc_count=None, drc_pass=False)
    if do_lvs:
        v.update(lvs_pass=lv.passed, lvs_detail=lv.detail[:40]) if lv else v.update(lvs_pass=False)
    # guard rings (every mode: geometry, seconds)
    from otrex.layout import ring_verdict
    v["rings"] = ring_verdict(gds, TOP, tuple(RINGS))
    if "error" in v["rings"]:
        errors.append(f"guard rings: {v['rings']['error']}")
    v["errors"] = errors
    v["pass"] = bool(do_drc and do_lvs and not errors and v["drc_pass"] and v["lvs_pass"] and v["rings"]["passed"])
    return v


def main(argv=None) -> int:
    """Exit 0: checks clean; 1: DRC items or LVS mismatch; 2: a tool run gave no readable report / build failed."""
    ap = argparse.ArgumentParser(description="Build the otrex_mixer layout, run the kit DRC and LVS.")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--fault", default="none", choices=FAULTS)
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS + CDL only; drc / lvs / rings: one check (verdict.json then has pass = false; "
                         "the guard-ring check runs in every mode)")
    ap.add_argument("--no-verify", action="store_true", help="same as --only layout")
    a = ap.parse_args(argv)
    only = "layout" if a.no_verify else a.only
    try:
        info = build(a.out, a.fault)
    except Exception as e:  # noqa: BLE001 - any build failure is reported with its message
        print(f"error: layout generation failed: {e}", file=sys.stderr)
        return 2
    print(f"wrote {info['gds']} and {info['cdl']}: {info['width_um']} x {info['height_um']} um = {info['area_mm2']} mm2")
    if only == "layout":
        return 0
    v = verify(info, a.out, do_drc=only in ("all", "drc"), do_lvs=only in ("all", "lvs"))
    vf = Path(a.out) / "verdict.json"
    vf.write_text(json.dumps(v, indent=1) + "\n")
    if "drc_pass" in v:
        print("DRC:", f"{v['drc_count']} items {v.get('drc_by_rule', {})}" if v["drc_count"] is not None else "no report")
    if "lvs_pass" in v:
        print("LVS:", "match" if v["lvs_pass"] else "MISMATCH")
        for ln in v.get("lvs_detail", [])[:20]:
            print("   ", ln)
    rg = v["rings"]
    print("guard rings:", f"{rg.get('checked')} items checked, {len(rg.get('flagged', []))} flagged")
    for ln in rg.get("flagged", [])[:20]:
        print("   ", ln)
    for e in v["errors"]:
        print("error:", e, file=sys.stderr)
    print(f"verdict {'PASS' if v['pass'] else 'FAIL'} -> {vf}")
    if v["errors"]:
        return 2
    if not rg["passed"]:
        return 1
    if only == "rings":
        return 0
    if only == "drc":
        return 0 if v["drc_pass"] else 1
    if only == "lvs":
        return 0 if v["lvs_pass"] else 1
    return 0 if v["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
