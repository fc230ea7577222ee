"""MOS transistors of the IHP SG13G2 kit in layout, with their well/substrate ties, and their CDL lines.

Stable API (other blocks import it; new arguments only with defaults):

  mos_cell(ly, model, w, l, ng=1) -> Mos
      model: "sg13_lv_nmos" | "sg13_lv_pmos" | "sg13_hv_nmos" | "sg13_hv_pmos" (w = total width over the ng
      fingers, as in the SPICE/CDL line; um). The cell holds the kit PCell (SG13_dev nmos/pmos/nmosHV/pmosHV
      through otrex.layout.pcells) plus:
        * gate: every poly finger joined above the Activ by a poly bar with contacts and a Metal1 bar   -> Mos.g
        * source: the even S/D strips (0, 2, ...) joined below the Activ by a Metal1 bar                -> Mos.s
        * drain: the odd strips (1, 3, ...) through Via1 pads onto a Metal2 bar across the device       -> Mos.d
        * tie under the source bar (PMOS fingers longer than LU_REACH also get a strip along the left side,
          within the 20 um latch-up reach of LU.a): NMOS a p+ substrate tap (Activ+pSD, Cont, Metal1); PMOS an n+ well tap in an
          NWell that covers the device and the tap (the bulk net of the PMOS is this NWell)           -> Mos.b
      Terminal boxes are kdb.DBox in cell coordinates (um); Mos.layer names their metal. The cell origin is
      the lower left corner of the device Activ. Nothing of the tie is connected: the caller wires b.
  cdl_line(iname, nodes, model, params) -> str
      "M<name> d g s b <model> w=<w>u l=<l>u ng=<ng> m=<m>" - the form the kit LVS reads (mos_extraction.lvs:
      classes sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos, terminals D G S B). The kit's reader
      (KLayout SPICE reader) multiplies W by m; the extracted layout has one device per finger, and the
      deck's simplify step combines parallel fingers (same L) into one device of the summed W, so ng fingers
      and m copies compare as W_total = w * m.
  write_cdl(spice, top, out, spirals=None) -> str
      CDL of subckt `top` and of every subckt of the same SPICE file that it instantiates (hierarchical
      LVS). MOS lines by cdl_line; kit passives and spirals by otrex.layout.cdl (cdl.py offers no hook for
      other device types, so this wraps it: it is called on a copy of each subckt without the MOS and
      subckt instances; it carries the netlist's m= and resistor bends b= over).
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import cdl as _cdl
from . import pcells as _P
from .route import Drawer, dbox

MODELS = {  # model: (kit PCell, polarity, thick oxide)
    "sg13_lv_nmos": ("nmos", "n", False),
    "sg13_lv_pmos": ("pmos", "p", False),
    "sg13_hv_nmos": ("nmosHV", "n", True),
    "sg13_hv_pmos": ("pmosHV", "p", True),
}

# drawing constants (um), checked against the kit DRC deck by tests/test_layout_lobuf.py
GATE_GAP = 0.30      # Activ top -> gate poly bar (Cont on poly keeps >= 0.11 um from Activ)
GATE_H = 0.40        # poly/Metal1 gate bar height (Cont 0.16 + 2 x 0.07 enclosure, + margin)
SRC_EXT = 0.45       # source strips run this far below the Activ to the source bar
SRC_H = 0.30         # Metal1 source bar height
TAP_GAP = 0.60       # source bar bottom -> tap Activ top
TAP_H = 0.50         # tap Activ height
LU_REACH = 18.5      # farthest Activ from the tie strip before a side strip is added (LU.a/LU.b: 20 um)
SIDE_GAP = 1.00      # device Activ -> side tap Activ (clears the hv ThickGateOx by 0.38 um, TGO.b 0.27)
NW_ENC_TAP = {False: 0.31, True: 0.62}   # NWell enclosure of the n+ tap Activ (lv / hv)


class MosError(ValueError):
    """A transistor that cannot be drawn or written; the message names the instance and the fix."""


@dataclass
class Mos:
    cell: object       # klayout.db.Cell
    model: str
    w: float           # total width (um)
    l: float
    ng: int
    g: object          # kdb.DBox, Metal1
    s: object          # kdb.DBox, Metal1
    d: object          # kdb.DBox, Metal2
    b: object          # kdb.DBox, Metal1 (tap)
    layer = {"g": "m1", "s": "m1", "d": "m2", "b": "m1"}

    def bbox(self):
        return self.cell.dbbox()


def _shapes(ly, cell, layer, dt=0):
    li = ly.find_layer(layer, dt)
    if li is None:
        return []
    return [s.dbbox() for s in cell.shapes(li).each() if not s.is_text()]


def mos_cell(ly, model: str, w: float, l: float, ng: int = 1) -> Mos:
    if model not in MODELS:
        raise MosError(f"MOS model '{model}' unknown: one of {sorted(MODELS)}")
    if not (isinstance(ng, int) and ng >= 1):
        raise MosError(f"{model}: ng={ng!r} must be an integer >= 1")
    pc_name, pol, hv = MODELS[model]
    wf = w / ng
    if wf < 0.3 - 1e-9:
        raise MosError(f"{model} w={w} ng={ng}: finger width {wf:.3f} um below the 0.3 um this drawing needs "
                       "(Via1 pad on the drain strip); use fewer fingers")
    name = f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    old = ly.cell(name)
    if old is not None:
        return _terminals(ly, old, model, w, l, ng)
    dev = _P.pcell(ly, pc_name, {"w": _P.um(w), "l": _P.um(l), "ng": str(ng)})
    import klayout.db as kdb
    top = ly.create_cell(name)
    top.insert(kdb.DCellInstArray(dev.cell_index(), kdb.DTrans()))
    d = Drawer(ly, top)

    act = max(_shapes(ly, dev, 1), key=lambda b: b.area())
    if abs(act.bottom) > 1e-6 or abs(act.height() - wf) > 2e-3:
        raise MosError(f"{pc_name} PCell: unexpected Activ {act} for finger width {wf} (kit PCell changed?)")
    polys = sorted({(b.left, b.right) for b in _shapes(ly, dev, 5) if b.height() > wf})
    strips = sorted({(b.left, b.right) for b in _shapes(ly, dev, 8) if b.height() >= wf - 1e-6})
    if len(polys) != ng or len(strips) != ng + 1:
        raise MosError(f"{pc_name} PCell w={w} ng={ng}: found {len(polys)} gates / {len(strips)} S/D strips")

    # gate: fingers up to a poly bar, contacts, Metal1 bar
    yb0, yb1 = wf + GATE_GAP, wf + GATE_GAP + GATE_H
    xg0, xg1 = polys[0][0], polys[-1][1]
    if xg1 - xg0 < 0.30:  # one short finger: widen the bar to hold a contact
        c = (xg0 + xg1) / 2
        xg0, xg1 = c - 0.15, c + 0.15
    for (a, b) in polys:
        d.rect("gatpoly", a, wf, b, yb0 + 0.01)
    d.rect("gatpoly", xg0, yb0, xg1, yb1)
    d.via_array("cont", xg0, yb0, xg1, yb1, 0.16, 0.2, 0.07)
    g = d.rect("m1", xg0, yb0, xg1, yb1)

    # source: even strips down to a Metal1 bar
    ys0, ys1 = -SRC_EXT - SRC_H, -SRC_EXT
    for (a, b) in strips[0::2]:
        d.rect("m1", a, ys1 - 0.01, b, 0.01)
    s = d.rect("m1", strips[0][0], ys0, strips[-1][1] if ng % 2 == 0 else strips[-2][1], ys1)

    # drain: odd strips -> Via1 pads -> Metal2 bar at mid height
    yc = wf / 2
    pads = []
    for (a, b) in strips[1::2]:
        cx = (a + b) / 2
        pads.append(d.rect("m1", cx - 0.145, yc - 0.145, cx + 0.145, yc + 0.145))
        d.rect("via1", cx - 0.095, yc - 0.095, cx + 0.095, yc + 0.095)
    x0, x1 = pads[0].left, pads[-1].right
    if x1 - x0 < 0.5:    # Metal2 minimum area 0.144 um2 (Mn.d)
        c = (x0 + x1) / 2
        x0, x1 = c - 0.25, c + 0.25
    dd = d.rect("m2", x0, yc - 0.15, x1, yc + 0.15)

    # tie below the source bar
    yt1 = ys0 - TAP_GAP
    yt0 = yt1 - TAP_H
    xt0, xt1 = act.left, max(act.right, act.left + 0.6)
    d.rect("activ", xt0, yt0, xt1, yt1)
    d.via_array("cont", xt0, yt0, xt1, yt1, 0.16, 0.2, 0.07)
    b = d.rect("m1", xt0, yt0, xt1, yt1)
    side = wf + SRC_EXT + SRC_H + TAP_GAP > LU_REACH
    if side and pol == "n":
        raise MosError(f"{model} finger width {wf} um: the Activ top is beyond {LU_REACH} um of the tie "
                       "(latch-up rules LU.a/LU.b); use more fingers")
    if pol == "n":
        d.rect("psd", xt0 - 0.03, yt0 - 0.03, xt1 + 0.03, yt1 + 0.03)
    else:
        if side:   # a second n+ strip along the left of the device, joined to the bottom tap
            sx0, sx1 = act.left - SIDE_GAP - TAP_H, act.left - SIDE_GAP
            d.rect("activ", sx0, yt0, sx1, wf)
            d.via_array("cont", sx0, yt1, sx1, wf, 0.16, 0.2, 0.07)
            d.rect("m1", sx0, yt0, sx1, wf)
            d.rect("activ", sx0, yt0, xt1, yt1)
            d.rect("m1", sx0, yt0, xt1, yt1)
            xt0 = sx0
        nw = _shapes(ly, dev, 31)
        if not nw:
            raise MosError(f"{pc_name} PCell draws no NWell (kit PCell changed?)")
        e = NW_ENC_TAP[hv]
        box = nw[0]
        top.shapes(ly.layer(31, 0)).insert(dbox(min(box.left, xt0 - e), yt0 - e, max(box.right, xt1 + e), box.top))
    return Mos(top, model, w, l, ng, g, s, dd, b)


def _terminals(ly, cell, model, w, l, ng):
    """Terminal boxes of an already built cell (second call with the same parameters)."""
    ly_m1, ly_m2 = ly.layer(8, 0), ly.layer(10, 0)
    m1 = sorted((s.dbbox() for s in cell.shapes(ly_m1).each()), key=lambda b: b.bottom)
    wf = w / ng
    g = [b for b in m1 if abs(b.bottom - (wf + GATE_GAP)) < 1e-3][0]
    s = [b for b in m1 if abs(b.top + SRC_EXT) < 1e-3 and b.height() < SRC_H + 1e-3][0]
    tb = [b for b in m1 if abs(b.height() - TAP_H) < 1e-3 and b.top < -SRC_EXT - SRC_H][0]
    dd = max((s_.dbbox() for s_ in cell.shapes(ly_m2).each()), key=lambda b: b.width())
    return Mos(cell, model, w, l, ng, g, s, dd, tb)


# ------------------------------------------------------------------------------------------------------ CDL
def _um(v: float) -> str:
    return f"{round(v * 1e6, 4):g}u"


def cdl_line(iname: str, nodes, model: str, params: dict) -> str:
    """One MOS line; nodes d g s b; params from the SPICE line (SI values: w=10e-6)."""
    if model not in MODELS:
        raise MosError(f"{iname}: '{model}' is not a kit MOS model ({sorted(MODELS)})")
    if len(nodes) != 4:
        raise MosError(f"{iname}: a MOS needs 4 nodes (d g s b), got {nodes}")
    for k in ("w", "l"):
        if k not in params:
            raise MosError(f"{iname}: no {k}= on the line")
    ng, m = int(params.get("ng", 1)), int(params.get("m", 1))
    if ng < 1 or m < 1 or ng != params.get("ng", 1) or m != params.get("m", 1):
        raise MosError(f"{iname}: ng={params.get('ng')} m={params.get('m')} must be integers >= 1")
    base = iname[1:] if iname[0] in "Xx" else iname
    return f"M{base} {' '.join(nodes)} {model} w={_um(params['w'])} l={_um(params['l'])} ng={ng} m={m}"


def _subckt_names(spice: Path) -> list:
    return [ln.split()[1] for ln in Path(spice).read_text().splitlines()
            if ln.strip().lower().startswith(".subckt")]


def _block_text(spice: Path, name: str) -> list:
    """Raw lines of subckt `name` (with continuation lines joined)."""
    out, inside, cur = [], False, None
    for raw in Path(spice).read_text().splitlines():
        s = raw.strip()
        if s.lower().startswith(".subckt") and s.split()[1] == name:
            inside = True
        if not inside:
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
        if s.lower().startswith(".ends"):
            break
    return out


def write_cdl(spice: Path, top: str, out: Path, spirals: dict | None = None) -> str:
    spice = Path(spice)
    spirals = spirals or {}
    names = _subckt_names(spice)
    if top not in names:
        raise MosError(f"{spice}: no .subckt {top}")
    order, todo = [], [top]
    while todo:                      # subckts used by `top`, children first
        n = todo.pop()
        if n in order:
            order.remove(n)
        order.insert(0, n)
        _, _, inst = _cdl.read_subckt(spice, n)
        todo += [mdl for (_, _, mdl, _) in inst if mdl in names]
    txt = f"* LVS schematic of {top} (and its subckts), written by otrex.layout.mos from {spice.name}\n"
    done = []
    for n in order:
        if n in done:
            continue
        done.append(n)
        pins, _, inst = _cdl.read_subckt(spice, n)
        body = []
        passive = [i for i in inst if i[2] not in MODELS and i[2] not in names]
        if passive:
            keep = {i[0] for i in passive}
            lines = [ln for ln in _block_text(spice, n)
                     if ln.split()[0].startswith(".") or ln.startswith("*") or ln.split()[0] in keep]
            with tempfile.TemporaryDirectory() as td:
                tmp = Path(td) / spice.name
                tmp.write_text("\n".join(lines) + "\n")
                t = _cdl.write_cdl(tmp, n, spirals, Path(td) / "x.cdl")
            lines_out = t.splitlines()
            i0 = next(k for k, ln in enumerate(lines_out) if ln.upper().startswith(f".SUBCKT {n.upper()} "))
            head = [ln for ln in lines_out[1:i0]]
            if head:
                txt += "\n".join(head) + "\n"
            body += lines_out[i0 + 1:-1]
        for iname, nodes, model, p in inst:
            if model in MODELS:
                body.append(cdl_line(iname, nodes, model, p))
            elif model in names:
                body.append(f"{iname} {' '.join(nodes)} {model}")
        txt += f".SUBCKT {n} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ENDS {n}\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(txt)
    return txt
