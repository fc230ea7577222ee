"""Octagonal spiral on TopMetal2 with TopMetal1 bridges/underpass, drawn with gdstk, plus its p+ guard ring.

Topology (all integer nanometres internally, 5 nm grid, edges at 0/45/90 degrees):
  * turn k (k = 0 outermost) is an octagonal TopMetal2 ring of centre-line apothem R_k = D/2 - w/2 - k(w+s);
  * every ring is open at the bottom by a gap g = s; the step from ring k to ring k+1 is a short TopMetal1
    bridge (TopVia2 arrays at both ends) under the bottom side, so an N-turn coil is ceil(N) TopMetal2
    pieces - the number of turns the kit's LVS counts (one TopMetal2 polygon per turn);
  * port A: TopMetal2 lead from ring 0 straight down; port B: TopMetal1 underpass from the inner end out
    (down for integer N, up for half-integer N) and back to TopMetal2 before the IND marker edge;
  * IND 27/0 marker, IND pins 27/2 on its edge, texts LA/LB on 27/25, TEXT 63/0 'inductor2';
  * a closed square p+ substrate-contact ring (Activ, pSD, Cont, Metal1) at 3-5 line widths from the coil.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict
from pathlib import Path

import gdstk

GRID = 5  # nm
TM2_MIN_W = 2000  # nm, TM2.a (KIT_NOTES / 5_25_topmetal2.drc)
TM2_MIN_S = 2000  # nm, TM2.b
TM1_MIN_W = 1640  # nm, TM1.a
TV2 = 900  # nm, TV2.a
TV2_S = 1060  # nm, TV2.b
TV2_ENC = 500  # nm, TV2.c/TV2.d
TAN225 = math.tan(math.pi / 8)

L = {  # (layer, datatype)
    "activ": (1, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2), "m1txt": (8, 25), "psd": (14, 0),
    "ind": (27, 0), "indpin": (27, 2), "indtxt": (27, 25), "text": (63, 0),
    "tv2": (133, 0), "tm1": (126, 0), "tm2": (134, 0), "tm2pin": (134, 2), "tm2txt": (134, 25),
    "gatpoly": (5, 0),
}
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]


class GeometryError(ValueError):
    """Impossible or rule-violating spiral geometry; the message names the parameter."""


@dataclass(frozen=True)
class Geometry:
    d_out: float  # outer diameter across flats of the coil metal, um
    w: float      # trace width, um
    s: float      # turn-to-turn spacing, um
    n: float      # turns: integer or half-integer
    ring_clear_w: float = 4.0  # guard-ring clearance from the coil in line widths (3..5, seed 000 sec. 3.5)
    shield: bool = False  # patterned ground shield: not drawn yet - validate() refuses True

    def as_dict(self):
        return asdict(self)


def _nm(x_um: float) -> int:
    return int(round(x_um * 1000))


def _ceil_grid(v: float) -> int:
    return int(math.ceil(v / GRID - 1e-9)) * GRID


def _round_grid(v: float) -> int:
    return int(round(v / GRID)) * GRID


def validate(g: Geometry, unchecked: bool = False) -> None:
    """Raise GeometryError naming the offending parameter. `unchecked` (fault planting for tests) skips the
    rule minimums only; non-positive or non-grid values are always refused."""
    if g.shield:
        raise GeometryError("shield=True: the patterned ground shield is not implemented yet; draw without it")
    for name in ("d_out", "w", "s", "n"):
        v = getattr(g, name)
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise GeometryError(f"spiral parameter '{name}' must be a positive number, got {v!r}")
    if abs(g.n * 2 - round(g.n * 2)) > 1e-9:
        raise GeometryError(f"spiral parameter 'n' (turns) must be an integer or half-integer, got {g.n}")
    for name in ("d_out", "w", "s"):
        v = _nm(getattr(g, name))
        if v % 10 or abs(getattr(g, name) * 1000 - v) > 1e-6:
            raise GeometryError(f"spiral parameter '{name}'={getattr(g, name)} um is not on the 10 nm grid "
                                "(half of it must land on the 5 nm manufacturing grid)")
    if not unchecked:
        if _nm(g.w) < TM2_MIN_W:
            raise GeometryError(f"spiral parameter 'w'={g.w} um is below the TopMetal2 minimum width 2.0 um (TM2.a)")
        if _nm(g.s) < TM2_MIN_S:
            raise GeometryError(f"spiral parameter 's'={g.s} um is below the TopMetal2 minimum space 2.0 um (TM2.b)")
        if not 3.0 <= g.ring_clear_w <= 5.0:
            raise GeometryError(f"spiral parameter 'ring_clear_w'={g.ring_clear_w} must be 3..5 line widths "
                                "(seed 000 sec. 3.5)")
    if _nm(g.w) < TM1_MIN_W and not unchecked:
        raise GeometryError(f"spiral parameter 'w'={g.w} um: the TopMetal1 bridges need >= 1.64 um (TM1.a)")


@dataclass
class Plan:
    """Integer-nm construction values shared by the drawing, the calculator and the model."""
    g: Geometry
    w: int
    s: int
    p: int
    npieces: int
    half: bool
    A_o: list  # outer apothem per ring
    A_i: list
    K_o: list  # outer diagonal constant x+y per ring
    K_i: list
    gL: list   # gap left edge x per ring
    gR: list
    x_end: int  # half-turn end x (top) for the last ring


def plan(g: Geometry, unchecked: bool = False, fit_check: bool = True) -> Plan:
    validate(g, unchecked)
    w, s = _nm(g.w), _nm(g.s)
    p = w + s
    npieces = int(math.ceil(g.n - 1e-9))
    half = abs(g.n - round(g.n)) > 1e-9
    R0 = _nm(g.d_out) // 2 - w // 2
    A_o, A_i, K_o, K_i = [], [], [], []
    kw, ks = _ceil_grid(math.sqrt(2) * w), _ceil_grid(math.sqrt(2) * s)
    for k in range(npieces):
        R = R0 - k * p
        A_o.append(R + w // 2)
        A_i.append(R - w // 2)
        K_o.append(_round_grid(math.sqrt(2) * (R + w / 2)) if k == 0 else K_i[-1] - ks)
        K_i.append(K_o[-1] - kw)
    # bottom gaps and bridges: gap g = s, bridge width b = w; ring k+1 starts where bridge k begins
    gap, b = s, w
    span = npieces * gap + (npieces - 1) * b + 2 * w  # lead A + gaps + bridges + underpass
    gR0 = _round_grid(span / 2 - w)
    gR, gL = [], []
    for k in range(npieces):
        r = gR0 if k == 0 else gL[-1] - b
        gR.append(r)
        gL.append(r - gap)
    pl = Plan(g, w, s, p, npieces, half, A_o, A_i, K_o, K_i, gL, gR, x_end=-(w // 2))
    # fit checks: the innermost ring must keep a hole, and the bottom pattern must sit on the straight
    # bottom side of the innermost ring (inner edge flat half-length = (K_i - A_i) of that ring)
    ai = A_i[-1]
    if ai <= 0 or K_i[-1] - ai <= 0:
        raise GeometryError(f"spiral parameter 'n'={g.n}: {npieces} turns of w={g.w}, s={g.s} do not fit "
                            f"d_out={g.d_out} um (no inner hole)")
    flat = K_i[-1] - ai  # bridge landings must stay on the straight bottom side of the innermost ring
    lo, hi = gL[-1] - w, gR[0] + w
    if half:
        hi = max(hi, pl.x_end + w)
    if fit_check and (max(abs(lo), abs(hi)) > flat or A_i[-1] < 2 * w):
        raise GeometryError(f"spiral parameter 'n'={g.n}: the turn-to-turn bridges ({npieces} turns, w={g.w}, "
                            f"s={g.s}) do not fit the inner diameter of d_out={g.d_out} um; raise d_out or lower n")
    return pl


def _octagon(A: int, K: int):
    c = K - A
    return [(A, c), (c, A), (-c, A), (-A, c), (-A, -c), (-c, -A), (c, -A), (A, -c)]


def _um(pts):
    return [(x / 1000, y / 1000) for x, y in pts]


def _box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def _via_array(x0, y0, x1, y1):
    """TopVia2 squares centred in the overlap box (nm), enclosure 0.5 um; at least one via or an error."""
    out = []
    pitch = TV2 + TV2_S
    nx = (x1 - x0 - 2 * TV2_ENC + TV2_S) // pitch
    ny = (y1 - y0 - 2 * TV2_ENC + TV2_S) // pitch
    if nx < 1 or ny < 1:
        raise GeometryError(f"via landing {x1 - x0}x{y1 - y0} nm too small for a TopVia2 with 0.5 um enclosure; "
                            "raise 'w'")
    wx, wy = nx * pitch - TV2_S, ny * pitch - TV2_S
    ox = _round_grid(x0 + (x1 - x0 - wx) / 2)
    oy = _round_grid(y0 + (y1 - y0 - wy) / 2)
    for i in range(nx):
        for j in range(ny):
            out.append(_box(ox + i * pitch, oy + j * pitch, ox + i * pitch + TV2, oy + j * pitch + TV2))
    return out


@dataclass
class Drawn:
    cell: gdstk.Cell
    plan: Plan
    coil_bbox: tuple  # nm (x0, y0, x1, y1) of the coil metal (without leads)
    ind_box: tuple
    ring_outer: tuple
    tm1_pieces: list  # nm boxes of TopMetal1 (bridges, underpass) for the calculator/model
    lead_len: int


def draw(g: Geometry, name: str = "SPIRAL", *, unchecked: bool = False, ring: bool = True,
         break_ring: bool = False, drop_lead_b_vias: bool = False) -> Drawn:
    """Draw the spiral (+ guard ring) as a gdstk cell. break_ring plants a gap in the ring, drop_lead_b_vias leaves
    the underpass' TopVia2 out (lead B open: the drawing of every spiral before this was caught; test faults)."""
    pl = plan(g, unchecked)
    w, s = pl.w, pl.s
    c = gdstk.Cell(name)
    lay = lambda k: dict(layer=L[k][0], datatype=L[k][1])  # noqa: E731
    big = pl.A_o[0] * 3
    tm1 = []
    # TopMetal2 rings
    for k in range(pl.npieces):
        ring_poly = gdstk.boolean(gdstk.Polygon(_um(_octagon(pl.A_o[k], pl.K_o[k]))),
                                  gdstk.Polygon(_um(_octagon(pl.A_i[k], pl.K_i[k]))), "not")
        if pl.half and k == pl.npieces - 1:
            keep = [gdstk.rectangle((pl.gR[k] / 1000, -big / 1000), (big / 1000, 0)),
                    gdstk.rectangle((pl.x_end / 1000, 0), (big / 1000, big / 1000))]
        else:
            keep = [gdstk.rectangle((-big / 1000, -big / 1000), (big / 1000, big / 1000))]
        cut = gdstk.rectangle((pl.gL[k] / 1000, -big / 1000), (pl.gR[k] / 1000, 0))
        piece = gdstk.boolean(gdstk.boolean(ring_poly, keep, "and"), cut, "not", **lay("tm2"))
        c.add(*piece)
    # bridges k -> k+1 (TopMetal1, vias on both rings)
    for k in range(pl.npieces - 1):
        x0, x1 = pl.gL[k] - w, pl.gL[k]
        y0, y1 = -pl.A_o[k], -pl.A_i[k + 1]
        tm1.append((x0, y0, x1, y1))
        for v in _via_array(x0, -pl.A_o[k], x1, -pl.A_i[k]) + _via_array(x0, -pl.A_o[k + 1], x1, -pl.A_i[k + 1]):
            c.add(gdstk.Polygon(_um(v), **lay("tv2")))
    last = pl.npieces - 1
    # leads: A from ring 0 bottom down; B via underpass
    y_b_pad = pl.A_o[0] + s  # distance from centre to the TopMetal2 pad of lead B (beyond ring 0 + space)
    margin = 1000
    ext = 4000  # lead extension outside the IND marker (pin + label), nm
    # lead B: the TopMetal1 underpass leaves the IND marker and rises to TopMetal2 only outside it, so the
    # marker holds exactly ceil(n) TopMetal2 polygons (the kit's LVS counts turns that way)
    if not pl.half:
        xb0, xb1 = pl.gL[last] - w, pl.gL[last]
        ym = -(pl.A_o[0] + s + margin)  # IND bottom edge
        ytop = pl.A_o[0] + margin
        tm1.append((xb0, ym - ext, xb1, -pl.A_i[last]))
        # landings: on the last turn's bottom side, and under lead B's TopMetal2 pad (outside the marker only)
        vias = _via_array(xb0, -pl.A_o[last], xb1, -pl.A_i[last]) + _via_array(xb0, ym - ext, xb1, ym)
        leadB = (xb0, ym - ext, xb1, ym)
        pinB_edge = ym
    else:
        xb0, xb1 = pl.x_end, pl.x_end + w
        ytop = pl.A_o[0] + s + margin
        ym = -(pl.A_o[0] + s + margin)
        tm1.append((xb0, pl.A_i[last], xb1, ytop + ext))
        vias = _via_array(xb0, pl.A_i[last], xb1, pl.A_o[last]) + _via_array(xb0, ytop, xb1, ytop + ext)
        leadB = (xb0, ytop, xb1, ytop + ext)
        pinB_edge = ytop
    xa0, xa1 = pl.gR[0], pl.gR[0] + w
    leadA = (xa0, ym - ext, xa1, -pl.A_i[0])
    for bx in tm1:
        c.add(gdstk.Polygon(_um(_box(*bx)), **lay("tm1")))
    if not drop_lead_b_vias:      # the underpass' TopVia2 landings: on the last turn and under lead B's pad
        for v in vias:
            c.add(gdstk.Polygon(_um(v), **lay("tv2")))
    for bx in (leadA, leadB):
        c.add(gdstk.Polygon(_um(_box(*bx)), **lay("tm2")))
    xm = pl.A_o[0] + margin
    ind_box = (-xm, ym, xm, ytop)
    c.add(gdstk.Polygon(_um(_box(*ind_box)), **lay("ind")))
    for ly in NOFILL:
        c.add(gdstk.Polygon(_um(_box(*ind_box)), layer=ly[0], datatype=ly[1]))
    # IND pins on the marker edge (inside), texts LA/LB; top-level TopMetal2 pins outside the marker
    pinA = (xa0, ym - 1000, xa1, ym + 1000)  # IND pins straddle the marker edge: core inside, TM2 outside
    pinB = (xb0, pinB_edge - 1000, xb1, pinB_edge + 1000)
    for bx, t in ((pinA, "LA"), (pinB, "LB")):
        c.add(gdstk.Polygon(_um(_box(*bx)), **lay("indpin")))
        c.add(gdstk.Label(t, ((bx[0] + bx[2]) / 2000, (bx[1] + bx[3]) / 2000), layer=L["indtxt"][0], texttype=L["indtxt"][1]))
    c.add(gdstk.Label("inductor2", (0, 0), layer=L["text"][0], texttype=L["text"][1]))
    outA = (xa0, ym - ext, xa1, ym - ext + 2000)
    outB = (xb0, ym - ext, xb1, ym - ext + 2000) if not pl.half else (xb0, ytop + ext - 2000, xb1, ytop + ext)
    for bx, t in ((outA, "LA"), (outB, "LB")):
        c.add(gdstk.Polygon(_um(_box(*bx)), **lay("tm2pin")))
        c.add(gdstk.Label(t, ((bx[0] + bx[2]) / 2000, (bx[1] + bx[3]) / 2000), layer=L["tm2txt"][0], texttype=L["tm2txt"][1]))
    coil_bbox = (-pl.A_o[0], -pl.A_o[0], pl.A_o[0], pl.A_o[0])
    ring_outer = None
    if ring:
        clear = _round_grid(g.ring_clear_w * w)
        ring_outer = _guard_ring(c, pl.A_o[0] + clear, ind_box, break_ring)
    lead_len = (pl.A_i[0] - (ym - ext))
    return Drawn(c, pl, coil_bbox, ind_box, ring_outer, tm1, lead_len)


RING_W = 620  # nm Activ/Metal1 width of the ring (one row of contacts, 0.23 um Activ enclosure)
CONT, CONT_PITCH = 160, 500


def _guard_ring(c: gdstk.Cell, r_in: int, ind_box, broken: bool):
    """Square p+ substrate ring with inner half-size >= r_in and outside the IND marker (+2 um)."""
    h = max(r_in, max(abs(v) for v in ind_box) + 2000)
    h = _round_grid(h)
    H = h + RING_W
    outer = gdstk.rectangle((-H / 1000, -H / 1000), (H / 1000, H / 1000))
    inner = gdstk.rectangle((-h / 1000, -h / 1000), (h / 1000, h / 1000))
    ringp = gdstk.boolean(outer, inner, "not")
    if broken:
        ringp = gdstk.boolean(ringp, gdstk.rectangle((H / 1000 - 5, -1), (H / 1000 + 1, 1)), "not")
    for key in ("activ", "m1"):
        c.add(*[gdstk.Polygon(q.points, layer=L[key][0], datatype=L[key][1]) for q in ringp])
    e = 300  # pSD enclosure of Activ (>= 0.03 um pSD.c1, >= 0.09 um over Cont Cnt.g2)
    po = gdstk.rectangle(((-H - e) / 1000, (-H - e) / 1000), ((H + e) / 1000, (H + e) / 1000))
    pi = gdstk.rectangle(((-h + e) / 1000, (-h + e) / 1000), ((h - e) / 1000, (h - e) / 1000))
    psd = gdstk.boolean(po, pi, "not")
    if broken:
        psd = gdstk.boolean(psd, gdstk.rectangle((H / 1000 - 5, -1), (H / 1000 + 1, 1)), "not")
    for q in psd:
        c.add(gdstk.Polygon(q.points, layer=L["psd"][0], datatype=L["psd"][1]))
    # contacts along the ring centre line
    m = h + RING_W // 2
    n = (2 * m) // CONT_PITCH
    start = -((n - 1) * CONT_PITCH) // 2
    start = _round_grid(start)
    pts = set()
    for i in range(n):
        t = start + i * CONT_PITCH
        if abs(t) > m - CONT_PITCH:  # keep the corner region to the four corner contacts (Cnt.b)
            continue
        pts |= {(t, -m), (t, m), (-m, t), (m, t)}
    pts |= {(-m, -m), (-m, m), (m, -m), (m, m)}
    for (x, y) in sorted(pts):
        if broken and x > 0 and abs(y) < 1000 + CONT:
            continue
        x0, y0 = _round_grid(x - CONT / 2), _round_grid(y - CONT / 2)
        c.add(gdstk.Polygon(_um(_box(x0, y0, x0 + CONT, y0 + CONT)), layer=L["cont"][0], datatype=L["cont"][1]))
    # ring pin + label (Metal1), on the left side
    pin = (-H, -1000, -h, 1000)
    c.add(gdstk.Polygon(_um(_box(*pin)), layer=L["m1pin"][0], datatype=L["m1pin"][1]))
    c.add(gdstk.Label("SUB", ((-H - h) / 2000, 0), layer=L["m1txt"][0], texttype=L["m1txt"][1]))
    return (-H, -H, H, H)


def write_gds(drawn: Drawn, path) -> None:
    """Write the spiral's GDS whole (otrex.runs.publish): a layout or DRC run reading it beside a spiral flow sees the
    old file or the new one, never a part."""
    from ..runs import publish
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(drawn.cell)
    with publish(Path(path)) as tmp:
        lib.write_gds(str(tmp))


def centerline_segments(pl: Plan):
    """Straight centre-line segments (x0, y0, x1, y1) in um of the current path, in order, for the
    Greenhouse/Grover calculator: the octagonal rings as drawn (gap removed), bridges and underpass."""
    segs = []
    for k in range(pl.npieces):
        A = (pl.A_o[k] + pl.A_i[k]) / 2
        K = (pl.K_o[k] + pl.K_i[k]) / 2
        cc = K - A
        oc = [(A, -cc), (A, cc), (cc, A), (-cc, A), (-A, cc), (-A, -cc), (-cc, -A)]
        # start at bottom (x = start of ring), go CCW: bottom-right, right side, ..., bottom-left, end at gap
        xs = pl.gR[k] if k == 0 else pl.gL[k - 1] - pl.w / 2  # current enters at the lead/bridge centre
        if k == 0:
            xs = pl.gR[0] + pl.w / 2
        pts = [(xs, -A), (cc, -A)] + oc
        if pl.half and k == pl.npieces - 1:
            # right half only: bottom -> right side -> top, to the underpass centre
            pts = [(xs, -A), (cc, -A), (A, -cc), (A, cc), (cc, A), (pl.x_end + pl.w / 2, A)]
        else:
            pts.append((pl.gL[k] - pl.w / 2, -A))
        for a, b in zip(pts[:-1], pts[1:]):
            if a != b:
                segs.append((a[0] / 1000, a[1] / 1000, b[0] / 1000, b[1] / 1000))
        if k < pl.npieces - 1:  # bridge, straight up to the next ring
            A2 = (pl.A_o[k + 1] + pl.A_i[k + 1]) / 2
            x = (pl.gL[k] - pl.w / 2)
            segs.append((x / 1000, -A / 1000, x / 1000, -A2 / 1000))
    return segs
