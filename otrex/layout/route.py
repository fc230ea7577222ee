"""Wires, via stacks, substrate taps and pins on the SG13G2 stack (klayout.db, um coordinates).

Via rules used (sg13g2_tech_default.json): Via1..Via4 0.19 um, space 0.29 um (array value V1.b1/Vn.b1),
metal enclosure 0.05 um; TopVia1 0.42 um, space 0.42 um, enclosure 0.1 um (Metal5) / 0.42 um (TopMetal1);
TopVia2 0.9 um, space 1.06 um, enclosure 0.5 um; Cont 0.16 um, space 0.2 um (Cnt.b1), Activ/Metal1
enclosure 0.07 um.
"""
from __future__ import annotations

import math

GRID = 0.005

LAYERS = {  # name: (layer, datatype)
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "mim": (36, 0), "ind": (27, 0), "text": (63, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
PIN_DT, LABEL_DT = 2, 25
MIN_W = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}
# via between METALS[i] and METALS[i+1]: (layer, size, space, enclosure below, enclosure above)
VIAS = [("via1", 0.19, 0.29, 0.05, 0.05), ("via2", 0.19, 0.29, 0.05, 0.05), ("via3", 0.19, 0.29, 0.05, 0.05),
        ("via4", 0.19, 0.29, 0.05, 0.05), ("topvia1", 0.42, 0.42, 0.1, 0.42), ("topvia2", 0.9, 1.06, 0.5, 0.5)]


class RouteError(ValueError):
    """A wire or via stack that cannot be drawn legally; the message names the box and the layer."""


def snap(v: float) -> float:
    return round(v / GRID) * GRID


def dbox(x0, y0, x1, y1):
    import klayout.db as kdb
    return kdb.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


class Drawer:
    """Draws into one cell of a klayout Layout; all coordinates in um."""

    def __init__(self, ly, cell):
        self.ly, self.cell = ly, cell

    def li(self, name, dt=None):
        lay, d = LAYERS[name]
        return self.ly.layer(lay, d if dt is None else dt)

    def rect(self, layer, x0, y0, x1, y1, dt=None):
        b = dbox(x0, y0, x1, y1)
        if layer in MIN_W and min(b.width(), b.height()) < MIN_W[layer] - 1e-9:
            raise RouteError(f"{layer} box {b} narrower than {MIN_W[layer]} um")
        self.cell.shapes(self.li(layer, dt)).insert(b)
        return b

    def wire(self, layer, pts, w):
        """Manhattan path of width w through pts (square ends extended by w/2)."""
        for (xa, ya), (xb, yb) in zip(pts[:-1], pts[1:]):
            if xa != xb and ya != yb:
                raise RouteError(f"{layer} wire segment {(xa, ya)}->{(xb, yb)} is not Manhattan")
            h = w / 2
            self.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)

    def via_array(self, vname, x0, y0, x1, y1, size, space, enc):
        pitch = size + space
        nx = int(math.floor((x1 - x0 - 2 * enc + space) / pitch + 1e-9))
        ny = int(math.floor((y1 - y0 - 2 * enc + space) / pitch + 1e-9))
        if nx < 1 or ny < 1:
            raise RouteError(f"{vname}: box ({x0:.3f},{y0:.3f};{x1:.3f},{y1:.3f}) too small for one via "
                             f"({size} um + {enc} um enclosure)")
        wx, wy = nx * pitch - space, ny * pitch - space
        ox, oy = snap(x0 + (x1 - x0 - wx) / 2), snap(y0 + (y1 - y0 - wy) / 2)
        # vias already drawn here (an overlapping stack) are kept; new ones closer than `space` are skipped
        shapes = self.cell.shapes(self.li(vname))
        old = [sh.dbbox() for sh in shapes.each_overlapping(dbox(x0 - space, y0 - space, x1 + space, y1 + space))]
        n = 0
        for i in range(nx):
            for j in range(ny):
                vx, vy = ox + i * pitch, oy + j * pitch
                if old:
                    probe = dbox(vx - space + 0.001, vy - space + 0.001, vx + size + space - 0.001,
                                 vy + size + space - 0.001)
                    if any(probe.overlaps(b) for b in old):
                        continue
                self.rect(vname, vx, vy, vx + size, vy + size)
                n += 1
        return n

    def stack(self, bottom, top, x0, y0, x1, y1, metals=True):
        """Metal boxes on every layer bottom..top and full via arrays between them."""
        i0, i1 = METALS.index(bottom), METALS.index(top)
        if i0 > i1:
            i0, i1 = i1, i0
        b = dbox(x0, y0, x1, y1)
        x0, y0, x1, y1 = b.left, b.bottom, b.right, b.top
        for k in range(i0, i1 + 1):
            if metals:
                self.rect(METALS[k], x0, y0, x1, y1)
        for k in range(i0, i1):
            vn, size, space, e_lo, e_hi = VIAS[k]
            e = max(e_lo, e_hi)
            self.via_array(vn, x0, y0, x1, y1, size, space, e)

    def ptap(self, x0, y0, x1, y1):
        """Substrate tie: Activ + pSD + a row/array of Cont + Metal1 (box is the Activ)."""
        b = dbox(x0, y0, x1, y1)
        self.rect("activ", b.left, b.bottom, b.right, b.top)
        self.rect("m1", b.left, b.bottom, b.right, b.top)
        e = 0.3
        self.rect("psd", b.left - e, b.bottom - e, b.right + e, b.top + e)
        self.via_array("cont", b.left, b.bottom, b.right, b.top, 0.16, 0.2, 0.07)

    def pin(self, metal, name, x0, y0, x1, y1):
        """Pin shape <metal>/2 and label <metal>/25 at its centre (the kit LVS reads both)."""
        import klayout.db as kdb
        b = dbox(x0, y0, x1, y1)
        self.cell.shapes(self.li(metal, PIN_DT)).insert(b)
        self.cell.shapes(self.li(metal, LABEL_DT)).insert(kdb.DText(name, kdb.DTrans(kdb.DVector(b.center().x, b.center().y))))
