"""Layout of otrex_bias (blocks/bias/bias.spice): placement and routing, KLayout Python.

Floorplan (um, origin at the lower left; rows bottom to top, a routing channel above each row; ~430 um wide):
  * trunk column on the left (x < X0): one vertical Metal4 trunk per net that spans channels or is a pin;
  * row 0: eight horizontal rppd lines stacked at LINE_PITCH (LINES): XRY/XRPD/XRPDM/XR1/XRM/XRD end to end; XRSG;
           the series string XRS2C-XRS2B-XRS2A-XRS1 (390 um each) folded as a serpentine with Metal1 bars at
           alternate ends; the LNA-replica chain XRR0..9 and XRR19..10 in two lines joined at their right ends,
           followed by the short rppd (XRC XRX XRT / XRA XRB XR2). Every free end leaves upward on a Metal2
           strap that crosses the lines above over their bodies; line offsets and slides keep those straps
           apart;
  * row 1: the npn array in its p+ guard ring (Q1/Q2 in a 1-D common-centroid order
           Q2 Q2 Q1 Q2 Q2 Q1 Q1 Q2 Q2 Q1 Q2 Q2, QR_0/QR_1 flanking QC/QG/QM/QD), then the eight cap_cmim;
  * rows 2 and 3: the 16 PMOS mirror units (w=80u l=4u ng=8) as a 2 x 8 array, columns aligned, point-
           symmetric about its centre (PMOS_TOP / PMOS_BOT); row 2 continues with the NMOS (cascodes,
           followers, start-up; each with its own p+ tap), row 3 with XMSE. One NWell per row over the units,
           each unit with its own n+ well tap (otrex.layout.mos); row 3 ends with the vdf clamp XMDC in its own
           NWell (on vdf), NW_OWN_GAP from the vdd NWell.
Rows 0 and 1 carry a p+ substrate-tap strip along their bottom edge, tied to vss.
Routing: device terminals leave upward on Metal2 or downward on Metal4 to horizontal Metal3 tracks (one per net)
in the channel above / below the row; tracks of one net in different channels meet on its Metal4 trunk.
Pins vdd vss vbl vcas vbm vref: Metal4 pin shapes (10/2 style <metal>/2) with <metal>/25 labels on the top edge.

`build()` writes the GDS and the CDL; `fault=` plants a known defect for the tests. `python blocks/bias/layout.py`
builds, runs the kit DRC and LVS and the guard-ring check (RINGS) and writes build/layout/bias/verdict.json (exit 1 on
any failure).
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from otrex.layout import pcells as P  # noqa: E402
from otrex.layout import mos as M  # noqa: E402
from otrex.layout.cdl import read_subckt  # noqa: E402
from otrex.layout.route import Drawer  # noqa: E402

TOP = "otrex_bias"
SPICE = ROOT / "blocks/bias/bias.spice"
OUT = ROOT / "build/layout/bias"
PNG = ROOT / "reports/bias_layout.png"
PINS = ("vdd", "vss", "vbl", "vcas", "vbm", "vref")
POWER = ("vdd", "vss")
FAULTS = ("none", "gate_open", "m2_space", "ring_open", "xcsu_w", "vbl_vbm_short")
FAULT_GATE = "XMRC_2"          # the mirror unit whose gate is left open by fault 'gate_open'

# routing constants (um)
STRAP_W = 0.4                  # Metal2 / Metal4 straps and via pads
STRAP_SP = 0.25                # min gap between straps of different nets (Metal2/4 space 0.21)
TRK_W, TRK_SP = 0.6, 0.6       # Metal3 signal tracks
PWR_TRK_W = 2.0                # vdd/vss tracks
TRUNK_W, PWR_TRUNK_W, TRUNK_SP = 0.6, 4.0, 0.8
CH_MARGIN = 1.2                # channel edge -> first/last track
GAP = 2.5                      # between neighbouring devices in a row
TAP_H = 0.6                    # substrate strip height
ROW_DEV_Y = 1.6                # strip bottom -> device bbox bottom
RING_W, RING_GAP = 0.6, 1.5    # npn guard ring width, ring -> npn bbox (pSD) gap
# Size budget of the cell (a floorplan limit, judged in verdict.json): the front-end tile has 0.6 mm2 (spec row
# tile.area), the LNA alone takes ~0.35 mm2, and the mixer, LO buffer and tile routing share the rest, so the bias
# cell gets <= 0.08 mm2; <= 450 um wide so that it lines up with the ~400-450 um blocks beside it.
AREA_MAX_MM2 = 0.08
WIDTH_MAX_UM = 450.0
NW_NMOS_GAP = 4.0              # PMOS NWell edge -> first NMOS (row 2), beyond the NWell/Activ spacings


#: What the ring check (otrex.spiral.verify.check_guard_rings) demands of this block, and why: each npn13G2 inside a
#: closed p+ ring within RING_REACH_UM (the ring round the npn array). The PTAT core's output is the V_BE difference
#: of Q1/Q2 at their current-density ratio; the npn13G2 model takes the substrate at vss, which holds only with a
#: substrate contact close by, and substrate current from the tile's neighbours under the array would shift it. The
#: MOS carry DC only and each has its own tie (row substrate strips and well taps): no ring is asked of them.
RINGS = {"npn13G2": "each HBT of the PTAT core and its replicas inside the ring round the npn array"}


class LayoutError(RuntimeError):
    """The layout cannot be built from the inputs; the message names the fix."""


@dataclass
class Term:
    net: str
    x: float
    y: float
    up: bool                   # True: Metal2 strap upward; False: Metal4 strap downward
    inst: str


@dataclass
class Row:
    name: str
    y0: float = 0.0
    height: float = 0.0
    terms: list = field(default_factory=list)
    tap: bool = True


# ------------------------------------------------------------------------------------------------ netlist
def netlist():
    pins, _, inst = read_subckt(SPICE, TOP)
    if list(pins) != list(PINS):
        raise LayoutError(f"{SPICE}: ports {pins} differ from {PINS}; update PINS in blocks/bias/layout.py")
    return {i[0]: (i[1], i[2], i[3]) for i in inst}


# ------------------------------------------------------------------------------------------------ pads
def pad_up(d, x, y, frm="m1"):
    """Via pad at (x, y) from `frm` (m1 or m2) to Metal2: the start of an upward Metal2 strap."""
    h = STRAP_W / 2
    if frm == "m1":
        d.rect("m1", x - h, y - h, x + h, y + h)
        d.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    d.rect("m2", x - h, y - h, x + h, y + h)


def pad_down(d, x, y, frm="m1"):
    """Via stack at (x, y) from `frm` (m1, m2 or m4) up to Metal4: the start of a downward Metal4 strap."""
    h = STRAP_W / 2
    seq = ["m1", "m2", "m3", "m4"]
    i0 = seq.index(frm)
    for k in range(i0, 4):
        d.rect(seq[k], x - h, y - h, x + h, y + h)
        if k < 3:
            d.rect(("via1", "via2", "via3")[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ------------------------------------------------------------------------------------------------ devices
def place_mos(ly, top, d, name, nodes, model, p, x, y, fault):
    """MOS from otrex.layout.mos at (x, y) = lower left of its bbox. Terminals: g up, d up, s/b down."""
    w, l, ng = p["w"] * 1e6, p["l"] * 1e6, int(p.get("ng", 1))
    mc = M.mos_cell(ly, model, w, l, ng)
    bb = mc.cell.dbbox()
    ox, oy = x - bb.left, y - bb.bottom
    top.insert(kdb.DCellInstArray(mc.cell.cell_index(), kdb.DTrans(kdb.DVector(ox, oy))))
    dn, gn, sn, bn = nodes
    wf = w / ng
    polys = sorted({(b.left, b.right) for b in _rec_boxes(ly, mc.cell, 5) if b.height() > wf})
    strips = sorted({(b.left, b.right) for b in _rec_boxes(ly, mc.cell, 8)
                     if abs(b.bottom) < 1e-6 and abs(b.height() - wf) < 1e-6})
    if len(polys) != ng or len(strips) != ng + 1:
        raise LayoutError(f"{name}: {len(polys)} gates / {len(strips)} S/D strips in the MOS cell (mos.py changed?)")
    terms = []
    # gate: Via1 pad on the gate bar above the first finger
    gx = ox + (polys[0][0] + polys[0][1]) / 2
    gy = oy + mc.g.center().y
    if not (fault == "gate_open" and name == FAULT_GATE):
        pad_up(d, gx, gy)
        terms.append(Term(gn, gx, gy, True, name))
    # drain: upward from the Metal2 drain bar over the first drain strip
    dx = ox + (strips[1][0] + strips[1][1]) / 2
    terms.append(Term(dn, dx, oy + mc.d.center().y, True, name))
    # source: downward from the source bar under the first strip
    sx = ox + (strips[0][0] + strips[0][1]) / 2
    sy = oy + mc.s.center().y
    tb = mc.b.moved(kdb.DVector(ox, oy))
    if sn == bn:   # source and bulk on one net: Metal1 between the source bar and the tap
        sb = mc.s.moved(kdb.DVector(ox, oy))
        d.rect("m1", sb.left, tb.top - 0.01, min(sb.right, tb.right), sb.bottom + 0.01)
        pad_down(d, sx, sy)
        terms.append(Term(sn, sx, sy, False, name))
    else:
        pad_down(d, sx, sy)
        terms.append(Term(sn, sx, sy, False, name))
        bx = tb.right - 0.35
        if bx - sx < STRAP_W + STRAP_SP:
            raise LayoutError(f"{name}: tap too short for a separate bulk strap")
        pad_down(d, bx, tb.center().y)
        terms.append(Term(bn, bx, tb.center().y, False, name))
    return terms, kdb.DBox(x, y, x + bb.width(), y + bb.height())


def _rec_boxes(ly, cell, layer, dt=0):
    """Boxes of layer/dt in `cell` and below, in the cell's coordinates."""
    li = ly.find_layer(layer, dt)
    if li is None:
        return []
    return [it.shape().dbbox().transformed(it.dtrans()) for it in cell.begin_shapes_rec(li).each()
            if not it.shape().is_text()]


def place_npn(ly, top, d, name, nodes, nx, x, y):
    """npn13G2 with its bbox lower left at (x, y). C up (Metal1 pad above the collector bar), B down (below the
    base bar), E down from the Metal2 emitter bar through Via2/Via3."""
    c = P.npn13g2(ly, nx)
    bb = c.dbbox()
    ox, oy = x - bb.left, y - bb.bottom
    top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(kdb.DVector(ox, oy))))
    cn, bn, en, _sub = nodes
    em = [s.dbbox() for s in c.shapes(ly.layer(10, 0)).each()][0]
    cx = ox + (em.left + em.right) / 2
    # collector: Metal1 pad from the collector bar (y 1.01..1.25 / 1.02..1.46) up to 1.6
    d.rect("m1", cx - 0.2, oy + 1.1, cx + 0.2, oy + 1.6)
    pad_up(d, cx, oy + 1.4)
    # base: Metal1 pad from the base bar (-1.26..-1.02) down
    d.rect("m1", cx - 0.7, oy - 1.65, cx - 0.3, oy - 1.1)
    pad_down(d, cx - 0.5, oy - 1.45)
    # emitter
    pad_down(d, cx + 0.5, oy, frm="m2")
    terms = [Term(cn, cx, oy + 1.4, True, name), Term(bn, cx - 0.5, oy - 1.45, False, name),
             Term(en, cx + 0.5, oy, False, name)]
    return terms, kdb.DBox(x, y, x + bb.width(), y + bb.height())


def place_rppd(ly, top, d, name, nodes, w, l, x, y, dirs=("down", "up")):
    """Horizontal rppd (PCell turned by 90 deg), bbox lower left at (x, y). Returns terminals at the left and
    right ends (Metal1 extension beyond each end with a via pad) and the two end pads for local links."""
    c = P.rppd(ly, w, l)
    t0 = kdb.DTrans(1, False, kdb.DVector(0, 0))
    bb = c.dbbox().transformed(t0)
    t = kdb.DTrans(1, False, kdb.DVector(x - bb.left, y - bb.bottom))
    top.insert(kdb.DCellInstArray(c.cell_index(), t))
    pins = sorted((s.dbbox().transformed(t) for s in c.shapes(ly.layer(8, 2)).each()), key=lambda b: b.left)
    if len(pins) != 2:
        raise LayoutError(f"rppd PCell for {name}: expected two Metal1 pins, got {len(pins)}")
    left, right = pins
    yc = left.center().y
    # the node order of an rppd does not matter to LVS (symmetric device); node 0 at the left end
    el = d.rect("m1", left.left - 0.45, yc - 0.2, left.right, yc + 0.2)
    er = d.rect("m1", right.left, yc - 0.2, right.right + 0.45, yc + 0.2)
    terms = []
    for net, e, dr, px in ((nodes[0], el, dirs[0], left.left - 0.25), (nodes[1], er, dirs[1], right.right + 0.25)):
        if dr is None:
            continue
        if dr == "up":
            pad_up(d, px, yc)
        else:
            pad_down(d, px, yc)
        terms.append(Term(net, px, yc, dr == "up", name))
    full = c.dbbox().transformed(t) + el + er
    return terms, full, (el, er)


def place_cmim(ly, top, d, name, nodes, w, l, x, y):
    """cap_cmim with its Metal5 plate lower left at (x, y + 4): tabs below carry both plates down to Metal4
    pads (top plate: TopMetal1 tab -> TopVia1 -> Metal5 island -> Via4; bottom plate: Metal5 tab -> Via4)."""
    c = P.cmim(ly, w, l)
    bb = c.dbbox()
    ox, oy = x - bb.left, y + 4.0 - bb.bottom
    top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(kdb.DVector(ox, oy))))
    pn, mn = nodes
    # bottom plate (Metal5) tab at the left
    bx0 = ox + 0.5
    d.rect("m5", bx0, oy - 3.6, bx0 + 2.0, oy - 0.3)
    d.stack("m4", "m5", bx0, oy - 3.6, bx0 + 2.0, oy - 1.6)
    # top plate (TopMetal1) tab at the right
    tx1 = ox + w - 0.5
    d.rect("tm1", tx1 - 2.0, oy - 3.6, tx1, oy + 1.0)
    d.stack("m4", "tm1", tx1 - 2.0, oy - 3.6, tx1, oy - 1.6)
    if tx1 - 2.0 - (bx0 + 2.0) < 1.0:
        raise LayoutError(f"{name}: cap_cmim {w} um too narrow for both tabs (needs >= 6 um)")
    terms = [Term(mn, bx0 + 1.0, oy - 2.6, False, name), Term(pn, tx1 - 1.0, oy - 2.6, False, name)]
    return terms, kdb.DBox(x, y, x + bb.width(), oy + bb.top)


# ------------------------------------------------------------------------------------------------ orders
# PMOS mirror units: a 2 x 8 array (row 3 above row 2, columns aligned), point-symmetric about its centre: unit
# (row, col) pairs with (other row, 7 - col). XMRP (4), XMRC (4) and XMMP (2) each have their centroid on the
# centre; XMA/XMB (PTAT core pair) sit on partner positions, as do XMX/XMV and XMPC/XMMC.
PMOS_TOP = ["XMRP_0", "XMRC_0", "XMA_0", "XMMP_0", "XMX_0", "XMPC_0", "XMRC_1", "XMRP_1"]
PMOS_BOT = ["XMRP_2", "XMRC_2", "XMMC_0", "XMV_0", "XMMP_1", "XMB_0", "XMRC_3", "XMRP_3"]
PMOS_EXTRA = ["XMSE"]                                    # after the array in row 3
# PMOS whose NWell is not vdd (own NWell on its source net): after row 3's vdd NWell, NW_OWN_GAP apart. XMDC clamps
# the follower rail vdf; its NWell on vdf keeps its drain-bulk pair (drain on vss) at vdf, within the thin-oxide
# rating, where an NWell on vdd would put VDD across it.
PMOS_OWN_WELL = ["XMDC"]
NW_OWN_GAP = 4.0               # vdd NWell -> own NWell (NW.b1: 1.8 um of PWell between NWells of different nets)
NPN_CORE = ["XQ2_0", "XQ2_1", "XQ1_0", "XQ2_2", "XQ2_3", "XQ1_1", "XQ1_2", "XQ2_4", "XQ2_5", "XQ1_3", "XQ2_6",
            "XQ2_7"]
NPN_OTHER = ["XQR_0", "XQC", "XQG", "XQM", "XQD", "XQR_1"]
NMOS_ORDER = ["XMK2", "XMS", "XMK", "XMKC", "XMC", "XMKR", "XMF", "XMKM", "XMFM"]
CAPS = ["XCC", "XCM", "XCNA", "XCVR", "XCB", "XCSU", "XCSG", "XCXC"]
CHAIN = [f"XRR{i}" for i in range(20)]
# Row 0: horizontal rppd lines, bottom to top. Each entry: (x offset of the line, [(instance, flipped), ...]).
# Neighbours in a line that share a node are joined by a Metal1 link (no strap); LINE_LINKS joins the ends of
# two lines with a vertical Metal1 bar. Every other end gets an upward strap to channel 0. The offsets stagger
# the ends of the 390 um lines so that no two straps of different nets share an x.
LINES = [
    (5.0, [("XRY", False), ("XRPD", False), ("XRPDM", False), ("XR1", False), ("XRM", False), ("XRD", False)]),
    (0.0, [("XRSG", False)]),
    (1.0, [("XRS2C", True)]),                      # vss | rs2b
    (1.0, [("XRS2B", False)]),                     # rs2a | rs2b
    (2.0, [("XRS2A", True)]),                      # rs2a | su
    (2.0, [("XRS1", False)]),                      # vdd | su
    (3.0, [(n, False) for n in CHAIN[:10]] + [("XRC", False), ("XRX", False), ("XRT", False)]),
    (4.0, [(n, True) for n in reversed(CHAIN[10:])] + [("XRA", False), ("XRB", False), ("XR2", False)]),
]
LINE_PITCH = 2.2                                   # rppd line pitch (SalBlock 0.9 / 1.4 um wide)
LINK_GAP = 1.0                                     # bbox gap between two linked rppd in a line
# (lower line, upper line, end): ends of neighbouring lines joined in Metal1 (series resistors)
LINE_LINKS = [(2, 3, "right"), (3, 4, "left"), (4, 5, "right"), (6, 7, "chain")]


def _line_insts():
    return [n for _, items in LINES for n, _f in items]


def _check_all_placed(nl):
    lists = PMOS_TOP + PMOS_BOT + PMOS_EXTRA + PMOS_OWN_WELL + NPN_CORE + NPN_OTHER + NMOS_ORDER + CAPS + _line_insts()
    dup = sorted({n for n in lists if lists.count(n) > 1})
    placed = set(lists)
    missing, extra = set(nl) - placed, placed - set(nl)
    if missing or extra or dup:
        raise LayoutError(f"floorplan and {SPICE.name} disagree: not placed {sorted(missing)}, "
                          f"not in the netlist {sorted(extra)}, placed twice {dup}; "
                          f"update the orders in blocks/bias/layout.py")


def _vlink(d, ea, eb, name):
    """Vertical Metal1 bar joining two rppd end extensions on neighbouring lines (their x ranges united)."""
    if ea.top >= eb.bottom:
        raise LayoutError(f"{name}: line link with overlapping ends")
    d.rect("m1", min(ea.left, eb.left), ea.bottom, max(ea.right, eb.right), eb.top)


def _place_lines(ly, c, d, nl, y0):
    """Row 0: the rppd lines of LINES; returns the terminals (all upward)."""
    terms, ends = [], []      # ends[i] = list of (inst, left net, right net, el, er)
    # nets joined locally: (line a, line b, end) -> no strap on those ends
    linked = set()
    # a node that reaches more than the two joined resistor ends keeps one strap (on the upper line's end)
    deg = {}
    for nodes, _m, _p in nl.values():
        for k, nn in enumerate(nodes):
            if not (_m == "rppd" and k == 2):      # the rppd substrate terminal is not a link end
                deg[nn] = deg.get(nn, 0) + 1

    def internal(line, k, side):
        n, flip = LINES[line][1][k]
        nodes = nl[n][0]
        net = (nodes[1] if flip else nodes[0]) if side == "l" else (nodes[0] if flip else nodes[1])
        return deg.get(net, 0) <= 2 and net not in PINS

    for la, lb, end in LINE_LINKS:
        if end == "chain":
            ka, kb, side = _chain_end(la), _chain_end(lb), "r"
        else:
            side = end[0]
            ka = 0 if end == "left" else len(LINES[la][1]) - 1
            kb = 0 if end == "left" else len(LINES[lb][1]) - 1
        linked.add((la, ka, side))
        if internal(lb, kb, side):
            linked.add((lb, kb, side))
    for li_, (off, items) in enumerate(LINES):
        y = y0 + li_ * LINE_PITCH
        x = GAP + off
        row_ends = []
        for k, (n, flip) in enumerate(items):
            nodes, _, p = nl[n]
            ln, rn = (nodes[1], nodes[0]) if flip else (nodes[0], nodes[1])
            link_l = k > 0 and row_ends[-1][2] == ln and _joinable(items, k - 1)
            link_r = k + 1 < len(items) and _joinable(items, k) and _next_left(nl, items[k + 1]) == rn
            dl = None if (link_l or (li_, k, "l") in linked) else "up"
            dr = None if (link_r or (li_, k, "r") in linked) else "up"
            if not link_l:   # slide right until its straps clear those of the lines below (other nets)
                x = _clear_x(ly, p["w"] * 1e6, p["l"] * 1e6, x, ((ln, dl), (rn, dr)), terms, n)
            t, bb, (el, er) = place_rppd(ly, c, d, n, (ln, rn), p["w"] * 1e6, p["l"] * 1e6, x, y, (dl, dr))
            if link_l and (deg.get(ln, 0) > 2 or ln in PINS):
                raise LayoutError(f"{n}: node {ln} between chain neighbours reaches other devices; give it a "
                                  f"line end in LINES")
            if link_l:
                pe = row_ends[-1][4]
                d.rect("m1", pe.left, el.bottom, el.right, el.top)
            terms += t
            row_ends.append((n, ln, rn, el, er))
            x = bb.right + (LINK_GAP if link_r else GAP)
        ends.append(row_ends)
    for la, lb, end in LINE_LINKS:
        if end == "chain":
            ka = _chain_end(la)
            ea, eb, na, nb = ends[la][ka][4], ends[lb][ka][4], ends[la][ka][2], ends[lb][ka][2]
        elif end == "left":
            ea, eb, na, nb = ends[la][0][3], ends[lb][0][3], ends[la][0][1], ends[lb][0][1]
        else:
            ea, eb, na, nb = ends[la][-1][4], ends[lb][-1][4], ends[la][-1][2], ends[lb][-1][2]
        if na != nb:
            raise LayoutError(f"line link {la}-{lb} ({end}) joins {na} and {nb}: LINES order broken")
        _vlink(d, ea, eb, f"lines {la}/{lb}")
    return terms


def _rppd_pad_dx(ly, w, l):
    """x of the left and right strap pads of place_rppd relative to its x argument."""
    c = P.rppd(ly, w, l)
    t0 = kdb.DTrans(1, False, kdb.DVector(0, 0))
    bb = c.dbbox().transformed(t0)
    pins = sorted((s.dbbox().transformed(t0) for s in c.shapes(ly.layer(8, 2)).each()), key=lambda b: b.left)
    return pins[0].left - 0.25 - bb.left, pins[1].right + 0.25 - bb.left


def _clear_x(ly, w, l, x, ends, terms, name, step=0.25, reach=20.0):
    """Smallest x' >= x at which the strap pads of this rppd keep STRAP_W + STRAP_SP from every terminal of
    another net already in `terms` (the straps of lower lines run up past this line)."""
    dxl, dxr = _rppd_pad_dx(ly, w, l)
    need = STRAP_W + STRAP_SP + 0.01
    x1 = x
    while x1 <= x + reach:
        ok = True
        for (net, dr), dx in zip(ends, (dxl, dxr)):
            px = x1 + dx
            for t in terms:
                # a new pad must clear the strap of a lower terminal; a new strap must clear lower pads too
                if t.net != net and abs(t.x - px) < need:
                    ok = False
        if ok:
            return x1
        x1 += step
    raise LayoutError(f"{name}: no strap position within {reach} um of x {x:.2f}; change LINES")


def _chain_end(line):
    """Index of the last chain resistor (XRR*) in a line."""
    items = LINES[line][1]
    return max(k for k, (n, _f) in enumerate(items) if n in CHAIN)


def _joinable(items, k):
    return items[k][0] in CHAIN and items[k + 1][0] in CHAIN


def _next_left(nl, item):
    n, flip = item
    nodes = nl[n][0]
    return nodes[1] if flip else nodes[0]


# ------------------------------------------------------------------------------------------------ build
def build(gds: Path = OUT / f"{TOP}.gds", cdl: Path | None = None, fault: str = "none") -> dict:
    if fault not in FAULTS:
        raise LayoutError(f"unknown fault '{fault}' (one of {FAULTS})")
    gds = Path(gds)
    cdl = Path(cdl) if cdl else gds.with_suffix(".cdl")
    nl = netlist()
    _check_all_placed(nl)
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    # each row is drawn into its own cell at local y (row bottom = 0), then placed and flattened
    rows = []

    def new_row(name, tap=True):
        c = ly.create_cell(f"{TOP}_{name}")
        r = Row(name, tap=tap)
        rows.append((r, c, Drawer(ly, c)))
        return r, c, rows[-1][2]

    X0 = 0.0   # row-local x; the trunk column is added later on the left
    yd = ROW_DEV_Y

    # row 0: the rppd lines (long resistors stacked, short ones and the replica chain end to end)
    r, c, d = new_row("r0")
    r.terms += _place_lines(ly, c, d, nl, yd)
    # row 1: npn array in its guard ring, then the cap_cmim
    r, c, d = new_row("r1")
    x = X0 + GAP + RING_GAP + RING_W
    group = None
    for n in NPN_OTHER[:1] + NPN_CORE + NPN_OTHER[1:]:
        nodes, _, p = nl[n]
        t, bb = place_npn(ly, c, d, n, nodes, int(p.get("Nx", 1)), x, yd + 1.5)
        r.terms += t
        group = bb if group is None else group + bb
        x = bb.right + 1.0
    # p+ guard ring around the npn array (its bottom side merges with the row's substrate strip)
    ga = group.enlarged(RING_GAP, RING_GAP)
    if fault != "ring_open":
        d.ptap(ga.left - RING_W, TAP_H - 0.1, ga.left, ga.top + RING_W)
    d.ptap(ga.right, TAP_H - 0.1, ga.right + RING_W, ga.top + RING_W)
    d.ptap(ga.left - RING_W, ga.top, ga.right + RING_W, ga.top + RING_W)
    if ga.bottom - TAP_H < 0.6:
        raise LayoutError("npn guard ring: no room between the array and the substrate strip")
    x = ga.right + RING_W + GAP
    for n in CAPS:
        nodes, _, p = nl[n]
        # planted mis-size (fault xcsu_w): XCSU drawn 8 um wide against 10 um in the netlist
        wc = 8.0 if (fault == "xcsu_w" and n == "XCSU") else p["w"] * 1e6
        t, bb = place_cmim(ly, c, d, n, nodes, wc, p["l"] * 1e6, x, yd)
        r.terms += t
        x = bb.right + GAP + 1.0
    # rows 2 and 3: the PMOS array (columns aligned), NMOS after row 2's units, XMSE after row 3's
    for rname, units, extra in (("r2", PMOS_BOT, []), ("r3", PMOS_TOP, PMOS_EXTRA)):
        r, c, d = new_row(rname, tap=False)
        x = X0 + GAP
        boxes = []
        for n in units + extra:
            nodes, model, p = nl[n]
            t, bb = place_mos(ly, c, d, n, nodes, model, p, x, 1.0, fault)
            r.terms += t
            boxes.append(bb)
            x = bb.right + GAP
        nw = boxes[0]
        for b in boxes:
            nw += b
        c.shapes(ly.layer(31, 0)).insert(kdb.DBox(nw.left, nw.bottom, nw.right, nw.top))
        if rname == "r3":
            x = nw.right + NW_OWN_GAP
            for n in PMOS_OWN_WELL:
                nodes, model, p = nl[n]
                t, bb = place_mos(ly, c, d, n, nodes, model, p, x, 1.0, fault)
                r.terms += t
                x = bb.right + NW_OWN_GAP
        if rname == "r2":
            x += NW_NMOS_GAP
            for n in NMOS_ORDER:
                nodes, model, p = nl[n]
                t, bb = place_mos(ly, c, d, n, nodes, model, p, x, 1.0, fault)
                r.terms += t
                x = bb.right + GAP

    # -------------------------------------------------------------- row extents
    xmax = 0.0
    for r, c, d in rows:
        bb = c.dbbox()
        xmax = max(xmax, bb.right)
        r.height = bb.top + 0.5
    XR = xmax + GAP   # right end of the rows (local)

    # -------------------------------------------------------------- channels: nets per channel
    nrow = len(rows)
    ch_nets = [dict() for _ in range(nrow)]     # channel k above row k: net -> list of terms
    for k, (r, c, d) in enumerate(rows):
        for t in r.terms:
            ch = k if t.up else k - 1
            if ch < 0:
                raise LayoutError(f"{t.inst}: terminal {t.net} points down out of the bottom row")
            ch_nets[ch].setdefault(t.net, []).append(t)
    # trunks: nets in more than one channel, and every pin
    chans_of = {}
    for k, cn in enumerate(ch_nets):
        for n in cn:
            chans_of.setdefault(n, set()).add(k)
    for pn in PINS:
        if pn not in chans_of:
            raise LayoutError(f"pin {pn} reaches no channel")
    trunk_nets = sorted([n for n, s in chans_of.items() if len(s) > 1 or n in PINS],
                        key=lambda n: (n not in POWER, n not in PINS, n))
    tx, trunk_x = 1.0, {}
    for n in trunk_nets:
        w = PWR_TRUNK_W if n in POWER else TRUNK_W
        trunk_x[n] = (tx, tx + w)
        tx += w + TRUNK_SP
    XOFF = tx + 3.0          # rows start right of the trunk column

    # -------------------------------------------------------------- vertical placement
    y = 0.0
    track_y = [dict() for _ in range(nrow)]
    ch_box = []
    for k, (r, c, d) in enumerate(rows):
        r.y0 = y
        y += r.height
        y0 = y
        y += CH_MARGIN
        for n in sorted(ch_nets[k], key=lambda n: (n not in POWER, n)):
            w = PWR_TRK_W if n in POWER else TRK_W
            track_y[k][n] = (y, y + w)
            y += w + TRK_SP
        y += CH_MARGIN - TRK_SP
        ch_box.append((y0, y))
    ytop = y

    # place the rows and flatten them
    for r, c, d in rows:
        inst = top.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(kdb.DVector(XOFF, r.y0))))
        inst.flatten(1)
    for r, c, d in rows:
        ly.delete_cell(c.cell_index()) if c.parent_cells() == 0 else None
    D = Drawer(ly, top)

    # substrate strips (rows with tap) tied to the vss trunk
    vss_t = trunk_x["vss"]
    for r, c, d in rows:
        if not r.tap:
            continue
        ya, yb = r.y0, r.y0 + TAP_H
        D.ptap(XOFF + 0.5, ya, XOFF + XR - 0.5, yb)
        D.rect("m1", vss_t[0], ya, XOFF + 1.0, yb)
        D.stack("m1", "m4", vss_t[0], ya, vss_t[1], yb + 0.2)

    # straps and tracks
    for k, (r, c, d) in enumerate(rows):
        for up in (True, False):
            ts = [t for t in r.terms if t.up == up]
            _check_straps(ts, r.name, up)
    for k in range(nrow):
        for n, ts in ch_nets[k].items():
            ya, yb = track_y[k][n]
            xs = [XOFF + t.x for t in ts]
            xa, xb = min(xs) - 0.4, max(xs) + 0.4
            if n in trunk_x:
                xa = min(xa, trunk_x[n][0])
                xb = max(xb, trunk_x[n][1])
            D.rect("m3", xa, ya, xb, yb)
            for t in ts:
                X, Y = XOFF + t.x, rows[k + (0 if t.up else 1)][0].y0 + t.y
                h = STRAP_W / 2
                if t.up:
                    D.rect("m2", X - h, Y - h, X + h, yb)
                    D.via_array("via2", X - h, ya, X + h, yb, 0.19, 0.29, 0.05)
                else:
                    D.rect("m4", X - h, ya, X + h, Y + h)
                    D.via_array("via3", X - h, ya, X + h, yb, 0.19, 0.29, 0.05)
            if n in trunk_x:
                D.via_array("via3", trunk_x[n][0], ya, trunk_x[n][1], yb, 0.19, 0.29, 0.05)
    # trunks
    cell_top = max(ytop, top.dbbox().top)
    for n, (xa, xb) in trunk_x.items():
        ys = [track_y[k][n] for k in range(nrow) if n in track_y[k]]
        y_lo = min(a for a, b in ys)
        y_hi = cell_top if n in PINS else max(b for a, b in ys)
        if n == "vss":
            y_lo = 0.0
        D.rect("m4", xa, y_lo, xb, y_hi)
        if n in PINS:
            D.pin("m4", n, xa, cell_top - 2.0, xb, cell_top)

    if fault == "m2_space":   # a Metal2 box 0.1 um beside the first upward strap of row 1 (M2.b needs 0.21)
        t = next(t for t in rows[1][0].terms if t.up)
        X, Y = XOFF + t.x, rows[1][0].y0 + t.y
        D.rect("m2", X + 0.3, Y + 0.5, X + 1.0, Y + 1.5)
        fault_xy = [round(X, 3), round(Y, 3)]
    elif fault == "vbl_vbm_short":   # planted short: a Metal4 bar across the adjacent vbl and vbm pin trunks
        (a0, a1), (b0, b1) = trunk_x["vbl"], trunk_x["vbm"]
        D.rect("m4", min(a0, b0), cell_top - 4.0, max(a1, b1), cell_top - 3.0)
        fault_xy = [round(min(a0, b0), 3), round(cell_top - 4.0, 3)]
    else:
        fault_xy = None

    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    M.write_cdl(SPICE, TOP, cdl)
    bb = top.dbbox()
    return {"gds": str(gds), "cdl": str(cdl), "topcell": TOP, "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
            "width_um": round(bb.width(), 3), "height_um": round(bb.height(), 3),
            "area_mm2": round(bb.width() * bb.height() * 1e-6, 4), "fault": fault, "fault_xy": fault_xy}


def _check_straps(ts, row, up):
    """Straps of one row and direction run over each other's y range: different nets need distinct x."""
    ts = sorted(ts, key=lambda t: t.x)
    for a, b in zip(ts[:-1], ts[1:]):
        if a.net != b.net and b.x - a.x < STRAP_W + STRAP_SP - 1e-6:
            raise LayoutError(f"row {row}: {'up' if up else 'down'} straps of {a.inst}.{a.net} and {b.inst}.{b.net} "
                              f"at x {a.x:.3f}/{b.x:.3f} closer than {STRAP_W + STRAP_SP} um")


# ------------------------------------------------------------------------------------------------ verify
def verify(out_dir: Path = OUT, fault: str = "none", checks=("drc", "lvs")) -> dict:
    """Build, then the kit DRC and LVS (in parallel, two jobs); returns the verdict. A run that gives no readable
    report raises otrex.spiral.verify.VerifyError."""
    from otrex.spiral import verify as V
    from otrex.layout import kit_checks, ring_verdict
    bad = set(checks) - {"drc", "lvs", "rings"}
    if bad or not checks:
        raise LayoutError(f"checks {checks}: choose from drc, lvs, rings")
    out_dir = Path(out_dir)
    info = build(out_dir / f"{TOP}.gds", fault=fault)
    v = {"topcell": TOP, "fault": fault, "checks": list(checks), "cell_um": [info["width_um"], info["height_um"]],
         "area_mm2": info["area_mm2"], **size_check(info["width_um"], info["height_um"])}
    v["rings"] = ring_verdict(Path(info["gds"]), TOP, tuple(RINGS))    # every mode: geometry, seconds
    d, lv, err = kit_checks(Path(info["gds"]), Path(info["cdl"]), TOP, out_dir, drc="drc" in checks,
                            lvs="lvs" in checks)
    if err:
        raise V.VerifyError("; ".join(f"{k}: {m}" for k, m in err.items()))
    if d is not None:
        v["drc_count"], v["drc_by_rule"] = d.count, d.by_rule
    if lv is not None:
        v["lvs_pass"], v["lvs_detail"] = lv.passed, lv.detail[:40]
    return v


def size_check(width_um: float, height_um: float) -> dict:
    """The cell against the size budget (AREA_MAX_MM2, WIDTH_MAX_UM)."""
    area = width_um * height_um * 1e-6
    return {"area_max_mm2": AREA_MAX_MM2, "width_max_um": WIDTH_MAX_UM,
            "size_ok": bool(area <= AREA_MAX_MM2 and width_um <= WIDTH_MAX_UM)}


def picture(gds: Path, path: Path = PNG) -> int:
    """Overview picture (Activ, NWell, rppd, MIM, Metal3 tracks, Metal4 trunks/straps); returns its size in bytes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from otrex.layout.picture import layer_polygons, save
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(TOP)
    bb = cell.dbbox()
    fig, ax = plt.subplots(figsize=(10, 10 * (bb.height() + 30) / (bb.width() + 10) + 0.6), dpi=90)
    for (lay, dt), col, lab in (((31, 0), "#f0e0a0", "NWell"), ((1, 0), "#70b070", "Activ"),
                                ((128, 0), "#b05050", "rppd"), ((36, 0), "#a070c0", "MIM"),
                                ((30, 0), "#4070d0", "Metal3"), ((50, 0), "#d09020", "Metal4")):
        polys = layer_polygons(ly, cell, (lay, dt))
        if polys is None:
            continue
        ax.add_collection(PolyCollection(polys, facecolors=col, edgecolors="none", alpha=0.7, label=lab))
    li = ly.find_layer(50, 25)
    for s in cell.shapes(li).each():
        if s.is_text():
            ax.annotate(s.text_string, (s.text_dpos.x, s.text_dpos.y), fontsize=6, rotation=90, va="bottom")
    ax.set_xlim(bb.left - 5, bb.right + 5)
    ax.set_ylim(bb.bottom - 5, bb.top + 25)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.legend(loc="upper right", fontsize=6, ncol=6)
    ax.set_title(f"otrex_bias {bb.width():.0f} x {bb.height():.0f} um", fontsize=8)
    return save(fig, path, dpi=90)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="otrex_bias layout: build, kit DRC and LVS, verdict.json")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--fault", default="none", choices=FAULTS)
    ap.add_argument("--only", choices=("all", "layout", "drc", "lvs", "rings"), default="all",
                    help="layout: GDS + CDL only (as --build-only); drc / lvs / rings: run one check (the verdict then "
                         "covers only it; the guard-ring check runs in every mode)")
    ap.add_argument("--build-only", action="store_true")
    ap.add_argument("--png", action="store_true", help=f"after a pass, draw {PNG.relative_to(ROOT)}")
    a = ap.parse_args(argv)
    checks = (a.only,) if a.only in ("drc", "lvs", "rings") else ("drc", "lvs")
    if a.build_only or a.only == "layout":
        print(json.dumps(build(a.out / f"{TOP}.gds", fault=a.fault), indent=1))
        return 0
    try:
        v = verify(a.out, a.fault, checks)
    except Exception as e:  # noqa: BLE001 - a failed tool run is a failure, with its reason
        v = {"topcell": TOP, "fault": a.fault, "checks": list(checks), "error": f"{type(e).__name__}: {e}"}
    ok = "error" not in v and v.get("size_ok") is True
    ok = ok and v.get("rings", {}).get("passed") is True
    if "drc" in checks:
        ok = ok and v.get("drc_count") == 0
    if "lvs" in checks:
        ok = ok and v.get("lvs_pass") is True
    v["pass"] = ok
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "verdict.json").write_text(json.dumps(v, indent=1))
    print(json.dumps({k: v[k] for k in v if k != "lvs_detail"}, indent=1))
    if ok and a.png:
        print(f"{PNG}: {picture(a.out / f'{TOP}.gds') // 1024} kB")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
