"""Layout of otrex_lobuf (blocks/lobuf/lobuf.spice, with its regulator otrex_lobuf_ldo drawn flat in the same
cell), KLayout Python.

Floorplan (um, origin at the lower left corner of the cell):
  * y 0..3, the supply band: vss on Metal1+Metal2 along the whole width (vss pin on the bottom edge), VDD_LO
    (vlo) on Metal3 under the thin-oxide PMOS, vdd on Metal4 under the regulator PMOS (vdd pin on the bottom
    edge). Every transistor has its tie strip (otrex.layout.mos) facing the band: NMOS ptap + vss sources
    straight down on Metal1, PMOS ntap + sources up to Metal3 (vlo) or Metal4 (vdd) and down.
  * y 4..~28, one device row, left to right: vss column, the regulator (XRT 3 x rppd, XRS1/2, XM1/XM2 hv nmos,
    XM3/XM4 hv pmos, XMP as 2 x 2 hv pmos of 30 fingers = the 120 fingers of ng=2 m=60), XRTERM, then the
    buffer in signal order (inverters 1-4, the split, the latch, the output drivers with their rppd
    feedback) with lop and lon drivers interleaved so both outputs leave by equal-length routes.
  * above the row, the routing channel: one Metal4 track per net (tracks shared by nets that do not overlap
    in x), Metal3 risers from every terminal (unique x by construction, checked).
  * above the channel, the MIM row: XCD1, XCD2, XCC over the regulator, XC1, XC2, XC3, XCDP, XCDN over the
    buffer; both plates dropped on Metal3 into the channel. XC1's Metal5 plate (net i1, the XN1/XP1 gates) joins
    its riser only through a TopMetal1 jumper under the cap (antenna rule Ant.b; blocks/lobuf/README.md).
  * pins (<metal>/2 shape + <metal>/25 text): loin, vref on the left edge (Metal4 tracks), lop, lon on the
    right edge (Metal4 tracks), vss (Metal2) and vdd (Metal4) on the bottom edge.

`build()` writes build/layout/lobuf/otrex_lobuf.gds and .cdl; `fault=` plants a known defect for the tests.
CLI: `python blocks/lobuf/layout.py [--fault F] [--no-verify]` builds, runs the kit DRC and LVS, writes
build/layout/lobuf/verdict.json and exits 1 on DRC items, an LVS mismatch or an unreadable tool report.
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

from otrex.layout import mos as M  # noqa: E402
from otrex.layout import pcells as P  # noqa: E402
from otrex.layout.route import Drawer  # noqa: E402

TOP = "otrex_lobuf"
SPICE = ROOT / "blocks/lobuf/lobuf.spice"
OUT = ROOT / "build/layout/lobuf"
FAULTS = ("none", "gate_open", "m1_space", "no_jumper", "xn1_w", "lop_lon_short")

BAND = 3.0          # supply band height
YD = 6.0            # device row baseline (Activ bottom of the MOS, terminal bottom of the resistors)
RISER_W = 0.3       # Metal3 riser width
RISER_SP = 0.6      # minimum centre distance of two risers of different nets (Metal3 0.21 space + margin)
TRACK_W = {"default": 0.4, "vlo": 1.0, "gp": 0.6, "vss": 1.0}
TRACK_SP = 0.45
CAP_DROP = 3.8      # channel top -> MIM row origin (the plates' Metal3..TopMetal1 drop stacks sit in between)
# antenna jumper of XC1's Metal5 plate (net i1, XN1/XP1 gates): TopMetal1 bridge between two Metal5 islands
JUMPER_TM1_SPACE = 1.64   # TM1.b, TopMetal1 space
JUMPER_TM1_H = 1.7        # bridge height (TM1.a 1.64 um minimum width)
JUMPER_TV1_HALF = 0.63    # half the TopMetal1 pad around one TopVia1: 0.42 / 2 + 0.42 enclosure (TV1.d)
JUMPER_PITCH = 1.6        # TopVia1 centre distance: the two 1 um Metal5 islands 0.6 um apart (M5.b 0.21 um)


class LayoutError(RuntimeError):
    """The layout cannot be built; the message names the conflict and the fix."""


class Router:
    """Metal3 risers into a Metal4 channel; each riser is (net, x, y_end_at_terminal, side)."""

    def __init__(self, d: Drawer):
        self.d = d
        self.risers = []   # dicts net, x, y, side ('below': goes up from y; 'above': goes down from y)
        self.edge = {}     # net -> 'left' | 'right': the track runs to that cell edge (pin)
        self.match = []    # groups of nets drawn with equal track spans

    def escape(self, net, box, layer, xe, width=0.5):
        """Extend terminal `box` (on `layer`) horizontally to x = xe, stack to Metal3 there, add a riser."""
        if xe < box.left:
            self.d.rect(layer, xe, box.bottom, box.left + 0.01, box.top)
            sx0, sx1 = xe, xe + width
        elif xe > box.right:
            self.d.rect(layer, box.right - 0.01, box.bottom, xe, box.top)
            sx0, sx1 = xe - width, xe
        else:
            sx0, sx1 = xe - width / 2, xe + width / 2
        y0, y1 = box.bottom, box.top
        if y1 - y0 < 0.3:        # one Via1/Via2 with 0.05 um enclosure needs 0.29 um
            c = (y0 + y1) / 2
            y0, y1 = c - 0.15, c + 0.15
        if layer != "m3":
            self.d.stack(layer, "m3", sx0, y0, sx1, y1)
        else:
            self.d.rect("m3", sx0, y0, sx1, y1)
        self.risers.append(dict(net=net, x=(sx0 + sx1) / 2, y=y0, side="below"))

    def up(self, net, x, y):
        """A riser starting at an existing Metal3 shape at (x, y)."""
        self.risers.append(dict(net=net, x=x, y=y, side="below"))

    def down(self, net, x, y):
        self.risers.append(dict(net=net, x=x, y=y, side="above"))

    def free_x(self, x0, x1, width):
        """Centre x in [x0 + width/2, x1 - width/2] of a Metal3 pad `width` wide that keeps RISER_SP from
        every riser registered so far (closest to the middle)."""
        xs = sorted(r["x"] for r in self.risers)
        mid, best = (x0 + x1) / 2, None
        c = x0 + width / 2
        while c <= x1 - width / 2 + 1e-9:
            if all(abs(c - x) >= width / 2 + RISER_SP for x in xs):
                if best is None or abs(c - mid) < abs(best - mid):
                    best = c
            c = round(c + 0.05, 3)
        if best is None:
            raise LayoutError(f"no free riser column in x {x0:.2f}..{x1:.2f}: widen the cap or move devices")
        return best

    def route(self, y0, x_left, x_right):
        """Assign tracks from y0 upward and draw; returns the channel top."""
        nets = {}
        for r in self.risers:
            nets.setdefault(r["net"], []).append(r)
        spans = {}
        for n, rs in nets.items():
            xa, xb = min(r["x"] for r in rs), max(r["x"] for r in rs)
            if self.edge.get(n) == "left":
                xa = x_left
            if self.edge.get(n) == "right":
                xb = x_right
            if len(rs) < 2 and n not in self.edge:
                raise LayoutError(f"net {n} has a single terminal in the channel: a missing connection")
            spans[n] = (xa if self.edge.get(n) == "left" else xa - RISER_W,
                        xb if self.edge.get(n) == "right" else xb + RISER_W)
        for grp in self.match:   # matched nets: same track span (equal length and load)
            xa = min(spans[n][0] for n in grp)
            xb = max(spans[n][1] for n in grp)
            for n in grp:
                spans[n] = (xa, xb)
        tracks = []   # [width, [(xa, xb, net)]]
        matched = [n for grp in self.match for n in grp]
        for n in matched:        # matched nets first, on adjacent tracks of their own
            tracks.append([TRACK_W.get(n, TRACK_W["default"]), [(spans[n][0], spans[n][1], n)]])
        for n in sorted((k for k in spans if k not in matched), key=lambda k: spans[k][0]):
            xa, xb = spans[n]
            wn = TRACK_W.get(n, TRACK_W["default"])
            for t in tracks[len(matched):]:
                if t[0] == wn and all(xb + 0.6 < a or xa - 0.6 > b for a, b, _ in t[1]):
                    t[1].append((xa, xb, n))
                    break
            else:
                tracks.append([wn, [(xa, xb, n)]])
        y = y0
        ytrack = {}
        for wn, items in tracks:
            for xa, xb, n in items:
                ytrack[n] = (y, y + wn)
                self.d.rect("m4", xa, y, xb, y + wn)
            y += wn + TRACK_SP
        top = y
        # risers: Metal3 from the terminal to the track, Via3 at the track
        segs = []
        for r in self.risers:
            t0, t1 = ytrack[r["net"]]
            if r["side"] == "below":
                ya, yb = r["y"], t1
            else:
                ya, yb = t0, r["y"]
            x = r["x"]
            self.d.rect("m3", x - RISER_W / 2, ya, x + RISER_W / 2, yb)
            self.d.rect("via3", x - 0.095, (t0 + t1) / 2 - 0.095, x + 0.095, (t0 + t1) / 2 + 0.095)
            segs.append((x, ya, yb, r["net"]))
        self.length = {n: dict(track_um=round(spans[n][1] - spans[n][0], 2),
                               riser_um=round(sum(yb - ya for (_, ya, yb, nn) in segs if nn == n), 2))
                       for n in spans}
        for i, (x, ya, yb, n) in enumerate(segs):
            for (x2, ya2, yb2, n2) in segs[i + 1:]:
                if n != n2 and abs(x - x2) < RISER_SP - 1e-6 and ya < yb2 and ya2 < yb:
                    raise LayoutError(f"Metal3 risers of {n} and {n2} collide at x={x:.2f}/{x2:.2f}")
        self.ytrack = ytrack
        return top


def _inst(top, cell, x, y, rot=0, mirror=False):
    t = kdb.DTrans(rot, mirror, kdb.DVector(x, y))
    top.insert(kdb.DCellInstArray(cell.cell_index(), t))
    return t


class Builder:
    def __init__(self, fault="none"):
        self.ly = P.new_layout()
        self.top = self.ly.create_cell(TOP)
        self.d = Drawer(self.ly, self.top)
        self.r = Router(self.d)
        self.fault = fault
        self.vlo_band, self.vdd_band = [], []   # x spans of the Metal3 / Metal4 rails
        self.placed = {}

    # ---------------------------------------------------------------- MOS
    def mos(self, name, model, w, l, ng, x, nets, y=YD, gate_left=1.0, src_left=1.8, drain_right=1.0,
            tie_down=True):
        """Place a transistor with its Activ lower left at (x, y); nets: d, g, s ('vss'/'vlo'/'vdd' = rail)."""
        m = M.mos_cell(self.ly, model, w, l, ng)
        t = _inst(self.top, m.cell, x, y)
        g, s, dd, b = (bx.transformed(t) for bx in (m.g, m.s, m.d, m.b))
        d = self.d
        pol = "p" if "pmos" in model else "n"
        if not (self.fault == "gate_open" and name == "XN2"):
            self.r.escape(nets["g"], g, "m1", x - gate_left)
        xr = max(dd.right, b.right) + drain_right
        self.r.escape(nets["d"], dd, "m2", xr)
        rail = {"n": "vss", "p": nets["s"] if nets["s"] in ("vlo", "vdd") else None}[pol]
        # tie <-> source when the source is the bulk net
        if nets["s"] == ("vss" if pol == "n" else rail):
            d.rect("m1", s.left, b.top - 0.01, s.right, s.bottom + 0.01)
        else:
            if pol == "p":
                raise LayoutError(f"{name}: PMOS source {nets['s']} is not its well net")
            self.r.escape(nets["s"], s, "m1", x - src_left)
        if tie_down:
            self.tie_down(pol, b, nets["s"] if pol == "p" else "vss")
        self.placed[name] = (m, t)
        return m, t, dict(g=g, s=s, d=dd, b=b)

    def tie_down(self, pol, b, net):
        d = self.d
        if pol == "n":
            d.rect("m1", b.left, BAND - 0.1, b.right, b.bottom + 0.01)
        elif net == "vlo":
            d.stack("m1", "m3", b.left, b.bottom, b.left + 0.6, b.top)
            d.rect("m3", b.left, BAND - 0.1, b.left + 0.6, b.top)
            self.vlo_band.append((b.left, b.left + 0.6))
        else:
            d.stack("m1", "m4", b.left, b.bottom, b.left + 1.0, b.top)
            d.rect("m4", b.left, BAND - 0.1, b.left + 1.0, b.top)
            self.vdd_band.append((b.left, b.left + 1.0))

    # ---------------------------------------------------------------- resistors
    def res(self, name, kind, w, l, b, x, nets, y=YD, m=1, pitch=3.2):
        """Vertical poly resistor(s), terminals at the bottom (b=1) or bottom/top (b=0). nets: (a, b) = the
        netlist's first two nodes; 'vss' on the bottom terminal goes straight down to the band."""
        if kind == "rsil":
            c = P.rsil(self.ly, w, l)
        elif b == 0:
            c = P.rppd(self.ly, w, l)
        else:
            c = P.pcell(self.ly, "rppd", {"w": P.um(w), "l": P.um(l), "b": str(b)})
        li = self.ly.layer(8, 0)
        terms = sorted((s.dbbox() for s in c.shapes(li).each()), key=lambda q: (q.bottom, q.left))
        boxes = []
        for k in range(m):
            t = _inst(self.top, c, x + k * pitch, y + 0.43)
            boxes.append([q.transformed(t) for q in terms])
        na, nb = nets
        if b == 0:
            lo = [bx[0] for bx in boxes]
            hi = [bx[1] for bx in boxes]
            if m > 1:   # join the copies: bottom and top Metal1 bars
                self.d.rect("m1", lo[0].left, lo[0].bottom, lo[-1].right, lo[0].top)
                self.d.rect("m1", hi[0].left, hi[0].bottom, hi[-1].right, hi[0].top)
            # bottom terminal = second node (a..b drawn top..bottom) so vss ends go down
            if nb == "vss":
                self.d.rect("m1", lo[0].left, BAND - 0.1, lo[-1].right, lo[0].bottom + 0.01)
            else:
                self.r.escape(nb, lo[0], "m1", lo[0].left - 1.0)
            self.r.escape(na, hi[0], "m1", hi[0].left + 0.25)
        else:
            left, right = boxes[0][0], boxes[0][1]
            self.r.escape(na, left, "m1", left.left - 1.0)
            self.r.escape(nb, right, "m1", right.right + 1.0)
        return c

    # ---------------------------------------------------------------- MIM caps
    def cap(self, name, w, x, y, plus, minus, jumper=False):
        """cap_cmim w x w with its lower left at (x, y); plus = TopMetal1 plate, minus = Metal5 plate; both
        dropped as Metal3 risers into the channel below. jumper: the Metal5 plate reaches its riser only through a
        TopMetal1 bridge (antenna jumper, see JUMPER_* below)."""
        c = P.cmim(self.ly, w, w)
        _inst(self.top, c, x, y)
        d = self.d
        yb = y - 3.2
        # TopMetal1 plate: a 2 um TopMetal1 strip down, TopVia1..Via3 stack to Metal3
        xa = self.r.free_x(x + 1.0, x + w / 2 - 0.3, RISER_W)
        d.rect("tm1", xa - 1.0, yb - 0.4, xa + 1.0, y + 1.0)   # TopMetal1 encloses TopVia1 by 0.42 (TV1.d)
        d.via_array("topvia1", xa - 0.4, yb, xa + 0.4, yb + 0.8, 0.42, 0.42, 0.1)
        d.stack("m3", "m5", xa - 0.4, yb, xa + 0.4, yb + 0.8)
        self.r.down(plus, xa, yb + 0.4)
        if not jumper:
            # Metal5 plate: a 1 um Metal5 stub down, Via4/Via3 to Metal3
            xb = self.r.free_x(max(x + w / 2 + 0.3, xa + 1.3), x + w - 0.5, RISER_W)
            d.rect("m5", xb - 0.5, yb, xb + 0.5, y - 0.59)
            d.stack("m3", "m5", xb - 0.5, yb, xb + 0.5, yb + 1.0)
            self.r.down(minus, xb, yb + 0.5)
            return c
        # Metal5 plate through a TopMetal1 jumper: the plate's stub (xp) and the riser's Metal5 pad (xb) are two
        # Metal5 islands, bridged by TopMetal1 below the cap. Until TopMetal1 is etched the gate behind the riser
        # sees only its own route, not the plate (blocks/lobuf/README.md, "Antenna").
        # TopMetal1 keeps TM1.b (1.64 um) from the plus strip (xa +- 1.0) and from the cap's TopMetal1 plate
        # (0.55 um inside the MIM edge, i.e. y + 0.55).
        jl = xa + 1.0 + JUMPER_TM1_SPACE + JUMPER_TV1_HALF      # leftmost centre of the plate-side TopVia1
        xb = self.r.free_x(jl + JUMPER_PITCH - 0.5, x + w - 0.5, RISER_W)
        xp = xb - JUMPER_PITCH
        if xp < jl - 1e-6:
            raise LayoutError(f"{name}: no room for the antenna jumper below the cap (w={w} um): widen the cap")
        yt = y + 0.55 - JUMPER_TM1_SPACE - 0.01                 # jumper top: TM1.b below the cap's TopMetal1 plate
        yj = yt - JUMPER_TM1_H
        yv = (yj + yt) / 2                                       # TopVia1 row centre
        d.rect("m5", xp - 0.5, yv - 0.31, xp + 0.5, y - 0.59)   # plate stub down to the jumper's TopVia1
        d.rect("m5", xb - 0.5, yb, xb + 0.5, yv + 0.31)         # riser pad: Via4/Via3 stack below, TopVia1 above
        d.via_array("topvia1", xp - 0.31, yv - 0.31, xp + 0.31, yv + 0.31, 0.42, 0.42, 0.1)
        d.via_array("topvia1", xb - 0.31, yv - 0.31, xb + 0.31, yv + 0.31, 0.42, 0.42, 0.1)
        d.rect("tm1", xp - JUMPER_TV1_HALF, yj, xb + JUMPER_TV1_HALF, yt)
        d.stack("m3", "m5", xb - 0.5, yb, xb + 0.5, yb + 1.0)
        self.r.down(minus, xb, yb + 0.5)
        return c


# ------------------------------------------------------------------ guard ring
#: What the ring check (otrex.spiral.verify.check_guard_rings) demands of this block, and why. The LO buffer is the
#: tile's strongest substrate aggressor: rail-to-rail CMOS edges at 5-6 GHz drive the drain junctions and bounce the
#: NMOS ties. Each transistor's own tie strip holds its body (latch-up); the closed ring round the whole cell collects
#: the current that spreads sideways, on the LO buffer's own vss band, before it reaches the mixer and the LNA.
RINGS = {TOP: "every LO buffer device inside a closed vss ring round the cell: the buffer's 5-6 GHz rail-to-rail "
              "edges are the tile's strongest substrate aggressor"}
#: planted ring fault (tests): a 2 um gap in the ring's top side
RING_FAULTS = ("ring_open",)
FAULTS = FAULTS + RING_FAULTS
RING_W, RING_GAP = 0.62, 1.5   # ring Activ width (one row of Cont, as the coil rings); cell content -> ring Activ


def _guard_ring(B, fault) -> kdb.DBox:
    """Closed p+ ring (Activ + pSD + Metal1 + Cont) round everything drawn so far, RING_GAP clear of it; the bottom
    side is joined to the vss band by Metal1 along the whole width (its tie to vss). Sides abut, never overlap (a
    contact row of one side and the next stay Cont-spaced). Returns the ring's Activ outline."""
    bb = B.top.dbbox()
    w, g = RING_W, RING_GAP
    x0, y0, x1, y1 = bb.left - g - w, bb.bottom - g - w, bb.right + g + w, bb.top + g + w
    sides = {"bottom": (x0, y0, x1, y0 + w), "top": (x0, y1 - w, x1, y1),
             "left": (x0, y0 + w, x0 + w, y1 - w), "right": (x1 - w, y0 + w, x1, y1 - w)}
    for name, b in sides.items():
        if fault == "ring_open" and name == "top":
            xm = (x0 + x1) / 2
            B.d.ptap(b[0], b[1], xm - 1.0, b[3])
            B.d.ptap(xm + 1.0, b[1], b[2], b[3])
        else:
            B.d.ptap(*b)
    B.d.rect("m1", x0, y0, x1, bb.bottom + 0.5)       # bottom side -> vss band (Metal1, 0..BAND)
    return kdb.DBox(x0, y0, x1, y1)


def build(gds: Path = OUT / f"{TOP}.gds", fault: str = "none", cdl: Path | None = None) -> dict:
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault '{fault}' (one of {FAULTS})")
    # first pass with a generous MIM row height, second pass with the MIM row right above the routed channel
    _, ch_top, _ = _draw(fault, None)
    B, ch_top2, y_cap = _draw(fault, ch_top + CAP_DROP)
    if ch_top2 > ch_top + 1e-6:
        raise LayoutError("the channel grew between the two passes; check the track assignment")
    ring = _guard_ring(B, fault)
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    B.ly.write(str(gds))
    cdl = Path(cdl) if cdl else gds.with_suffix(".cdl")
    M.write_cdl(SPICE, TOP, cdl)
    bb = B.top.dbbox()
    return {"gds": str(gds), "cdl": str(cdl), "topcell": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_mm2": round(bb.width() * bb.height() * 1e-6, 5), "fault": fault,
            "channel_um": [round(B.y_ch, 2), round(ch_top2, 2)], "mim_row_y": round(y_cap, 2),
            "routes": {n: B.r.length[n] for n in ("lop", "lon")},
            "ring_um": [round(v, 3) for v in (ring.left, ring.bottom, ring.right, ring.top)]}


def _draw(fault, y_cap):
    B = Builder(fault)
    d, r = B.d, B.r
    lv_n, lv_p, hv_n, hv_p = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

    # ------------------------------------------------------------------ regulator
    x = 2.0
    # vss column: the band (Metal2) up into the channel on Metal3
    d.stack("m2", "m3", x, 0.5, x + 0.6, BAND - 0.5)
    d.rect("m3", x, 0.5, x + 0.6, YD)
    r.up("vss", x + 0.3, YD)
    x += 2.5
    B.res("XRT", "rppd", 1, 10, 0, x, ("tail", "vss"), m=3)
    x += 3 * 3.2 + 1.5
    B.res("XRS1", "rppd", 1, 12, 0, x, ("sa", "tail"))
    x += 3.4
    B.res("XRS2", "rppd", 1, 12, 0, x, ("sb", "tail"))
    x += 4.0
    B.mos("XM1", hv_n, 16, 1, 1, x, dict(d="da", g="vlo", s="sa"))   # fb = vlo (XLDO ... vlo vlo)
    x += 1.7 + 4.2
    B.mos("XM2", hv_n, 16, 1, 1, x, dict(d="gp", g="vref", s="sb"))
    r.edge["vref"] = "left"
    x += 1.7 + 4.5
    vdd_x0 = x - 1.5
    B.mos("XM3", hv_p, 20, 1, 1, x, dict(d="da", g="da", s="vdd"))
    x += 2.0 + 3.5
    B.mos("XM4", hv_p, 20, 1, 1, x, dict(d="gp", g="da", s="vdd"))
    x += 2.0 + 3.5
    # XMP: 2 columns x 2 rows of 30 fingers x 5 um (w=150 um each) = 120 fingers of 5 um as ng=2 m=60
    row_dy = 9.6
    for col in range(2):
        for row in range(2):
            B.mos(f"XMP_{col}{row}", hv_p, 150, 0.45, 30, x, dict(d="vlo", g="gp", s="vdd"), y=YD + row * row_dy)
        x += 25.3 + 3.0
    # one NWell over the 2 x 2 block (all vdd)
    mp0 = [B.placed[f"XMP_{c}{rw}"] for c in range(2) for rw in range(2)]
    bb = kdb.DBox()
    for m, t in mp0:
        for s in m.cell.shapes(B.ly.layer(31, 0)).each():
            bb += s.dbbox().transformed(t)
        for inst in m.cell.each_inst():
            for s in inst.cell.shapes(B.ly.layer(31, 0)).each():
                bb += s.dbbox().transformed(t)
    B.top.shapes(B.ly.layer(31, 0)).insert(bb)
    vdd_x1 = x - 1.0
    x += 2.0

    # ------------------------------------------------------------------ buffer
    B.res("XRTERM", "rsil", 2, 14, 0, x, ("loin", "vss"))
    r.edge["loin"] = "left"
    x += 2.0 + 3.0
    vlo_x0 = x - 2.1
    inv = [("1", 6, 12, "i1", "s1"), ("2", 4, 8, "i2", "s2"), ("3", 4, 8, "i3", "x")]
    for k, wn, wp, a, z in inv:
        if fault == "xn1_w" and k == "1":   # planted mis-size: XN1 drawn 5 um wide (netlist 6 um)
            wn = 5
        B.mos(f"XN{k}", lv_n, wn, 0.13, 1, x, dict(d=z, g=a, s="vss"))
        x += 0.81 + 3.0
        B.mos(f"XP{k}", lv_p, wp, 0.13, 1, x, dict(d=z, g=a, s="vlo"))
        x += 0.81 + 3.0
        B.res(f"XRF{k}", "rppd", 0.5, 20, 1, x, (a, z))
        x += 1.18 + 3.0
    for nm, a, z, wn, wp in (("4", "x", "y", 4, 8), ("P1", "x", "p1", 4, 8), ("N1", "y", "n1", 4, 8),
                             ("XA", "p1", "n1", 0.75, 1.5), ("XB", "n1", "p1", 0.75, 1.5)):
        B.mos(f"XN{nm}", lv_n, wn, 0.13, 1, x, dict(d=z, g=a, s="vss"))
        x += 0.81 + 3.0
        B.mos(f"XP{nm}", lv_p, wp, 0.13, 1, x, dict(d=z, g=a, s="vlo"))
        x += 0.81 + 3.0
    # output drivers, interleaved lop / lon
    B.res("XRFP", "rppd", 0.5, 20, 1, x, ("dpi", "lop"))
    x += 1.18 + 3.0
    B.res("XRFN", "rppd", 0.5, 20, 1, x, ("dni", "lon"))
    x += 1.18 + 3.0
    for nm, dn, gn in (("NDP", "lop", "dpi"), ("NDN", "lon", "dni")):
        B.mos(f"X{nm}", lv_n, 8, 0.13, 4, x, dict(d=dn, g=gn, s="vss"))
        x += 2.33 + 3.0
    for nm, dn, gn in (("PDP", "lop", "dpi"), ("PDN", "lon", "dni")):
        B.mos(f"X{nm}", lv_p, 16, 0.13, 4, x, dict(d=dn, g=gn, s="vlo"))
        x += 2.33 + 3.0
    vlo_x1 = x - 1.5
    r.edge["lop"] = r.edge["lon"] = "right"
    r.match.append(("lop", "lon"))
    # vlo band up into the channel (left end of the Metal3 rail)
    d.rect("m3", vlo_x0, BAND - 0.5, vlo_x0 + 0.6, YD)
    r.up("vlo", vlo_x0 + 0.3, YD)
    x_row_end = x

    # ------------------------------------------------------------------ supply band
    W = None
    row_top = max(s.bbox().top for s in [B.top]) * B.ly.dbu
    y_ch = row_top + 1.0
    # MIM row: positions first need the channel height; place caps at a provisional y and move later is
    # messy, so estimate the channel height from the net count (checked after routing)
    B.y_ch = y_ch
    if y_cap is None:
        n_nets = len({q["net"] for q in r.risers}) + 6
        y_cap = y_ch + n_nets * 0.9 + 4.5
    xc = 3.0
    for nm, w, p, mi in (("XCD1", 30, "vlo", "vss"), ("XCD2", 30, "vlo", "vss"), ("XCC", 16, "vlo", "gp")):
        B.cap(nm, w, xc, y_cap, p, mi)
        xc += w + 3.0
    xc = max(xc, vlo_x0)
    for nm, w, p, mi in (("XC1", 20, "loin", "i1"), ("XC2", 10, "s1", "i2"), ("XC3", 10, "s2", "i3"),
                         ("XCDP", 10, "p1", "dpi"), ("XCDN", 10, "n1", "dni")):
        # XC1's Metal5 plate (~450 um2) feeds XN1/XP1's gates (2.3 um2): without the jumper the kit's antenna deck
        # flags Ant.b (ratio > 200) on Metal5, TopMetal1, TopMetal2 - the no_jumper fault draws it so
        B.cap(nm, w, xc, y_cap, p, mi, jumper=(nm == "XC1" and fault != "no_jumper"))
        xc += w + 4.0
    W = max(x_row_end, xc) + 1.0
    ch_top = r.route(y_ch, 0.0, W)
    if ch_top > y_cap - CAP_DROP + 1e-6:
        raise LayoutError(f"channel top {ch_top:.2f} runs into the MIM drop zone at {y_cap - 3.7:.2f}: "
                          "raise the estimate of the channel height")
    # band
    d.rect("m1", 0, 0, W, BAND)
    d.stack("m1", "m2", 0, 0, W, BAND)
    d.rect("m3", vlo_x0, 0.5, vlo_x1, BAND)
    d.rect("m4", vdd_x0, 0, vdd_x1, BAND)
    d.pin("m2", "vss", W / 2 - 3, 0, W / 2 + 3, 1.0)
    d.pin("m4", "vdd", vdd_x0, 0, vdd_x0 + 6, 1.0)
    # channel pins
    for n, side in r.edge.items():
        t0, t1 = r.ytrack[n]
        if side == "left":
            d.pin("m4", n, 0, t0, 1.0, t1)
        else:
            d.pin("m4", n, W - 1.0, t0, W, t1)

    if fault == "m1_space":   # a Metal1 box 0.1 um from the vss band (M1.b needs 0.18 um)
        d.rect("m1", 10, BAND + 0.1, 12, BAND + 0.5)
    if fault == "lop_lon_short":   # planted short: a Metal4 bridge across the adjacent lop / lon tracks
        (a0, a1), (b0, b1) = r.ytrack["lop"], r.ytrack["lon"]
        d.rect("m4", W - 3.0, min(a0, b0), W - 2.0, max(a1, b1))

    return B, ch_top, y_cap


def run_drc(gds: Path, run_dir: Path, attempts: int = 3):
    """otrex.spiral.verify.drc, re-run when KLayout itself crashed (the kit's sg13g2_maximal deck at 8 threads
    ends with 'Signal number: 11' now and then on this machine, report-less). A crashed run is never a pass:
    only the report of a completed run counts, and after `attempts` crashes the VerifyError stands.
    Returns (DrcResult, number of crashed runs)."""
    from otrex.spiral import verify as V
    crashes = 0
    while True:
        try:
            return V.drc(Path(gds), TOP, Path(run_dir)), crashes
        except V.VerifyError:
            log = Path(run_dir) / "run_drc.stdout"
            crashed = log.is_file() and "Signal number: 11" in log.read_text(errors="replace")
            crashes += 1
            if not crashed or crashes >= attempts:
                raise


def verify(info: dict, run_dir: Path, only: str | None = None) -> dict:
    """DRC and LVS (or one of them: only='drc'|'lvs'|'rings'); pass needs every check that was asked for and the
    guard-ring check, which runs in every mode (geometry, seconds)."""
    from otrex.layout import ring_verdict
    from otrex.spiral import verify as V
    run_dir = Path(run_dir)
    out = dict(info)
    out["rings"] = ring_verdict(Path(info["gds"]), TOP, tuple(RINGS))
    if only == "rings":
        out.update(drc_count=None, drc_pass=None, lvs_pass=None)
        out["pass"] = bool(out["rings"]["passed"])
        return out
    if only == "lvs":
        out.update(drc_count=None, drc_pass=True)
    else:
        try:
            dr, out["drc_tool_crashes"] = run_drc(Path(info["gds"]), run_dir / "drc")
            out.update(drc_count=dr.count, drc_by_rule=dr.by_rule, drc_pass=dr.passed)
        except V.VerifyError as e:
            out.update(drc_count=None, drc_pass=False, drc_error=str(e))
    if only == "drc":
        out.update(lvs_pass=None)
    else:
        try:
            lv = V.lvs(Path(info["gds"]), Path(info["cdl"]), TOP, run_dir / "lvs")
            out.update(lvs_pass=lv.passed, lvs_detail=lv.detail[:80])
        except V.VerifyError as e:
            out.update(lvs_pass=False, lvs_error=str(e))
    out["pass"] = bool(out.get("drc_pass") and (only == "drc" or out.get("lvs_pass")) and out["rings"]["passed"])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Build the otrex_lobuf layout, run the kit DRC and LVS")
    ap.add_argument("--fault", default="none", choices=FAULTS)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--no-verify", action="store_true")
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS + CDL only (as --no-verify); drc / lvs / rings: run one check only "
                         "(verdict_<check>.json; the guard-ring check runs in every mode)")
    a = ap.parse_args(argv)
    if a.only == "layout":
        a.no_verify = True
    if a.only in ("all", "layout"):
        a.only = None
    out = Path(a.out)
    tag = "" if a.fault == "none" else f"_{a.fault}"
    info = build(out / f"{TOP}{tag}.gds", a.fault)
    if a.no_verify:
        print(json.dumps(info, indent=1))
        return 0
    v = verify(info, out / f"run{tag}", a.only)
    if a.only:
        tag += f"_{a.only}"
    verdict = {"drc_count": v.get("drc_count"), "drc_by_rule": v.get("drc_by_rule"), "lvs_pass": v["lvs_pass"],
               "cell_um": [v["width_um"], v["height_um"]], "area_mm2": v["area_mm2"], "fault": a.fault,
               "routes": v["routes"], "drc_tool_crashes": v.get("drc_tool_crashes"),
               "checks": a.only or "drc+lvs", "pass": v["pass"], "errors": {k: v[k] for k in ("drc_error", "lvs_error") if k in v},
               "lvs_detail": v.get("lvs_detail", [])[:30], "rings": v["rings"]}
    (out / f"verdict{tag}.json").write_text(json.dumps(verdict, indent=1))
    print(json.dumps(verdict, indent=1))
    return 0 if v["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
