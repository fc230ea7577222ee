"""Single-item DRC structures we draw ourselves, one set per layer the blocks draw (tests/test_drc_layers.py).

One top cell DRC_LAYERS holds, for every layer of LAYERS, a pair of shapes at the kit's minimum space and a shape at
its minimum width (each layer in its own region, 10 um clear of the next), with the companions a layer needs to be
legal (a via's two metals, a contact's GatPoly and Metal1, a MIM's Metal5 plate, via and TopMetal1, a substrate tie
near N+ Activ). A variant moves one dimension of one shape one grid step (5 nm) past its rule and leaves every other
shape of every layer exactly at its rule, in the same cell:

* "at_rule": every shape at its rule - the verdict must pass with no item;
* "<layer>:width": that layer's width shape one step narrower - one item of its width rule;
* "<layer>:space": that layer's pair one step closer - one item of its space rule;
* "<layer>:width_max": a cut whose size is fixed (min and max: Cont, the vias) one step wider.

The tests check them in one kit run (draw_combined, run_combined): every variant's cell, drawn as it is alone, is a
region of one combined top cell, REGION_GAP apart, flattened; the run's items are attributed to the regions by their
boxes (report_items, attribute), so each variant is still held to exactly its planted item while the other shapes of
its cell pass. The cell at the rule also runs alone (runner).

The rule values are read from the kit's rule table (sg13g2_tech_default.json), never typed here; only the rule
names (what the kit's report calls them) and the layer numbers are. NOT_PLANTED lists the purposes and layers the
blocks draw that have no width or space rule of their own in the kit's deck (markers, pins, texts, windows whose size
the device fixes), each with the reason; tests/test_drc_layers.py reads the layers the flow's GDS really draws and
requires each to be planted here or listed there.

What the kit counts (measured with otrex.spiral.verify.drc, KLayout 0.30.8): a line one step narrower, or a pair one
step closer, is one item. A via's size rule (V1.a ... TV2.a) checks the smaller and the larger side of its bounding
box separately, so a square via one step off is two items of the rule; the via is planted one step off in its x size
only (one item). Cont's size rule (Cnt.a) takes only square contacts - a non-square one is a contact bar (CntB.*) -
so its cases stay square: one step smaller is one Cnt.a item; one step larger is one Cnt.a item and, in the extra-
rules deck (which takes any contact larger than 0.16 x 0.16 um for a bar), one CntB.a (bar width) and one CntB.a1
(bar length) item - three items of one planted contact (ALSO_COUNTED).
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005   # um, the kit's manufacturing grid: one step past a rule
TOP = "DRC_LAYERS"
#: um between the regions of two layers and of a layer's pair and its width shape: more than any rule relating two
#: shapes here (the largest: TopMetal2 space 2.0, MIM.c 0.6), so no item sees a neighbour
CLEAR = 10.0
#: um a companion encloses a cut by beyond its enclosure rule: the companions are not under test, and the cut of a
#: width_max variant, one step larger, must still be enclosed
COMPANION_EXTRA = 0.1


def rules(kit: Path) -> dict:
    """The kit's DRC rule table, flattened: {key: value} (e.g. "M1_b": 0.18)."""
    t = json.loads((kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    flat = {}

    def walk(o):
        if isinstance(o, dict):
            for k, v in o.items():
                if isinstance(v, (int, float)) and not isinstance(v, bool):
                    flat.setdefault(k, float(v))
                else:
                    walk(v)
    walk(t)
    return flat


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    width_key: str | None          # kit table key of the minimum width; None: no width rule
    width_rule: str | None         # the rule's name in the kit's report
    space_key: str | None          # as width_key, for the minimum space; None: no space rule (no_space says why)
    space_rule: str | None
    shape: str = "line"            # line | activ (line + substrate tie) | notch (space as a notch) | cut | mim
    #: a cut's companions: (layer name, kit key of its enclosure of the cut, kit key of its own minimum width)
    around: tuple = ()
    square: bool = False           # a cut whose size rule takes only squares (Cont): planted square
    no_space: str = ""


#: the layers' drawing numbers, companions included (Vmim: MIM's via)
GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
       "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopMetal1": (126, 0),
       "Vmim": (129, 0), "TopMetal2": (134, 0)}
_MW = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a",
       "TopMetal1": "TM1_a", "TopMetal2": "TM2_a", "GatPoly": "Gat_a"}


def _via(n: int, gds: tuple, lower: str, upper: str) -> Layer:
    """Via<n> between two metals; each encloses it by its endcap enclosure (V1.c1 / Mn.c1, 0.05 um) + the extra."""
    k = "V1" if n == 1 else "Vn"
    return Layer(f"Via{n}", gds, f"{k}_a", f"V{n}.a", f"{k}_b", f"V{n}.b", "cut",
                 ((lower, f"{k}_c1", _MW[lower]), (upper, "Vn_c1", _MW[upper])))


#: every layer the blocks draw that has a width or a space rule in the kit's deck (main, extra or antenna rules)
LAYERS = {layer.name: layer for layer in (
    # Activ without pSD in the substrate is N+ Activ: LU.b wants a substrate tie within 20 um of it
    Layer("Activ", (1, 0), "Act_a", "Act.a", "Act_b", "Act.b", "activ"),
    Layer("GatPoly", (5, 0), "Gat_a", "Gat.a", "Gat_b", "Gat.b"),
    # Cont on GatPoly (Cnt.g; enclosure Cnt.d) under Metal1 (Cnt.h; endcap M1.c1); no Activ near: no transistor
    Layer("Cont", (6, 0), "Cnt_a", "Cnt.a", "Cnt_b", "Cnt.b", "cut",
          (("GatPoly", "Cnt_d", "Gat_a"), ("Metal1", "M1_c1", "M1_a")), square=True),
    Layer("nSD:block", (7, 21), "nSDB_a", "nSDB.a", "nSDB_b", "nSDB.b"),
    Layer("Metal1", (8, 0), "M1_a", "M1.a", "M1_b", "M1.b"),
    Layer("Metal2", (10, 0), "Mn_a", "M2.a", "Mn_b", "M2.b"),
    Layer("pSD", (14, 0), "pSD_a", "pSD.a", "pSD_b", "pSD.b"),
    _via(1, (19, 0), "Metal1", "Metal2"),
    # RES, the kit rsil's marker: Rsil.f ("min. RES length") is a width check on RES
    Layer("RES", (24, 0), "Rsil_f", "Rsil.f", None, None,
          no_space="the deck has no space rule on RES (the rsil PCell's marker); its width rule Rsil.f is planted"),
    Layer("SalBlock", (28, 0), "Sal_a", "Sal.a", "Sal_b", "Sal.b"),
    _via(2, (29, 0), "Metal2", "Metal3"),
    Layer("Metal3", (30, 0), "Mn_a", "M3.a", "Mn_b", "M3.b"),
    # NW.b is the space within one NWell net: two separate NWells are two nets (NW.b1, 1.8 um), so the pair is the
    # two arms of one NWell and its space a notch
    Layer("NWell", (31, 0), "NW_a", "NW.a", "NW_b", "NW.b", "notch"),
    # MIM on a Metal5 plate (MIM.c) with a via over it (MIM.h; Vmim, as the kit's cmim) under TopMetal1
    Layer("MIM", (36, 0), "Mim_a", "MIM.a", "Mim_b", "MIM.b", "mim"),
    Layer("ThickGateOx", (44, 0), "TGO_f", "TGO.f", "TGO_e", "TGO.e"),
    _via(3, (49, 0), "Metal3", "Metal4"),
    Layer("Metal4", (50, 0), "Mn_a", "M4.a", "Mn_b", "M4.b"),
    _via(4, (66, 0), "Metal4", "Metal5"),
    Layer("Metal5", (67, 0), "Mn_a", "M5.a", "Mn_b", "M5.b"),
    Layer("EXTBlock", (111, 0), "EXTB_a", "EXTB.a", "EXTB_b", "EXTB.b"),
    Layer("TopVia1", (125, 0), "TV1_a", "TV1.a", "TV1_b", "TV1.b", "cut",
          (("Metal5", "TV1_c", "Mn_a"), ("TopMetal1", "TV1_d", "TM1_a"))),
    Layer("TopMetal1", (126, 0), "TM1_a", "TM1.a", "TM1_b", "TM1.b"),
    Layer("TopVia2", (133, 0), "TV2_a", "TV2.a", "TV2_b", "TV2.b", "cut",
          (("TopMetal1", "TV2_c", "TM1_a"), ("TopMetal2", "TV2_d", "TM2_a"))),
    Layer("TopMetal2", (134, 0), "TM2_a", "TM2.a", "TM2_b", "TM2.b"),
)}

#: items the kit reports besides the planted rule's one (see the module's text): {variant: {rule: items}}
ALSO_COUNTED = {"Cont:width_max": {"CntB.a": 1, "CntB.a1": 1}}

_MARKER = "a recognition marker (LVS and the deck's device derivations): the deck has no width or space rule on it"
#: (layer, datatype) the blocks draw, or may draw, with no width or space rule of their own: why no case is planted
NOT_PLANTED = {
    (1, 20): "Activ:mask, drawn only by the kit's npn13G2 PCell: the deck reads it only to derive npn and Cont "
             "regions, no width or space rule",
    (26, 0): f"TRANS, the npn13G2 PCell's marker: {_MARKER}",
    (27, 0): f"IND, our spirals' inductor marker: {_MARKER} (TM2.bR leaves TopMetal2 inside it out)",
    (33, 0): "EmWind, the npn13G2 emitter window: its size is the device's (npn13G2.a: emitter length exactly "
             "0.90 um, set by the PCell), no width or space rule of its own",
    (40, 0): f"Substrate, a MOS PCell's marker: {_MARKER}",
    (51, 0): f"HeatTrans, the MOS PCells' thermal marker: {_MARKER}",
    (52, 0): f"HeatRes, the resistor PCells' thermal marker: {_MARKER}",
    (63, 0): "TEXT, the kit PCells' device labels: text, no width or space",
    (128, 0): f"PolyRes, the rppd PCell's marker: {_MARKER}",
    (129, 0): "Vmim, the cmim PCell's via to TopMetal1: the deck has no width or space rule on it (only MIM.h, a via "
              "over each MIM, and the off-grid and angle checks); drawn here as MIM's companion",
    (27, 2): "IND:pin, the spiral's lead markers on the IND edge (LVS): no rule in the deck",
    (27, 25): "IND:text, the spiral's lead labels: text",
}
for _n, _l in (("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
               ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)):
    NOT_PLANTED[(_l, 2)] = f"{_n}:pin, a pin shape: its only rule (Pin.*) is that {_n} covers it"
    NOT_PLANTED[(_l, 23)] = (f"{_n}:nofill, a fill-exclusion marker: no width or space rule"
                             + (" (GFil.i: a maximum area)" if _n == "GatPoly" else ""))
    NOT_PLANTED[(_l, 25)] = f"{_n}:text, a net label: text"


def variants(names=None) -> list[str]:
    """The all-at-rule cell, then one variant per (layer, kind) of the layers named (all: None)."""
    out = ["at_rule"]
    for name in (LAYERS if names is None else names):
        lay = LAYERS[name]
        out += [f"{name}:{k}" for k, on in (("width", lay.width_key), ("space", lay.space_key),
                                              ("width_max", lay.shape == "cut")) if on]
    return out


def split(variant: str) -> tuple[str, str]:
    """("nSD:block", "width") from "nSD:block:width"."""
    name, kind = variant.rsplit(":", 1)
    if name not in LAYERS or kind not in ("width", "space", "width_max"):
        raise ValueError(f"unknown variant {variant!r}; one of {', '.join(variants())}")
    return name, kind


def planted_rule(variant: str) -> str:
    name, kind = split(variant)
    lay = LAYERS[name]
    return lay.space_rule if kind == "space" else lay.width_rule


def expected(variant: str) -> dict:
    """The kit report's {rule: items} for a variant: none at the rule; past it, one item of the planted rule (and
    ALSO_COUNTED's)."""
    if variant == "at_rule":
        return {}
    return {planted_rule(variant): 1, **ALSO_COUNTED.get(variant, {})}


def limits(kit: Path, variant: str) -> tuple[float, float]:
    """(the rule's value, the planted value) of a variant."""
    name, kind = split(variant)
    lay = LAYERS[name]
    r = rules(kit)
    v = r[lay.space_key if kind == "space" else lay.width_key]
    return v, v + GRID if kind == "width_max" else v - GRID


def _up(v: float) -> float:
    """v rounded up to the grid."""
    return math.ceil(round(v / GRID, 6)) * GRID


def draw(out: Path, kit: Path, variant: str = "at_rule") -> Path:
    """Write one variant's cell TOP to out (GDS, dbu 1 nm)."""
    ly = layout(kit, variant)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def layout(kit: Path, variant: str = "at_rule"):
    """One variant's cell TOP (a klayout.db.Layout, dbu 1 nm, every shape in TOP itself)."""
    import klayout.db as db
    bad, kind = split(variant) if variant != "at_rule" else ("", "")
    r = rules(kit)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    gds = {**{n: lay.gds for n, lay in LAYERS.items()}, **GDS}

    def box(name, x0, y0, x1, y1):
        top.shapes(ly.layer(*gds[name])).insert(db.DBox(x0, y0, x1, y1))

    y = 0.0
    for name, lay in LAYERS.items():
        step = {k: (GRID if name == bad and kind == k else 0.0) for k in ("width", "space", "width_max")}
        a = r[lay.width_key]
        b = r[lay.space_key] if lay.space_key else None
        if lay.shape == "cut":
            h = _draw_cut(box, r, lay, y, a, b, step)
        elif lay.shape == "mim":
            h = _draw_mim(box, r, y, a, b, step)
        else:
            h = _draw_line(box, r, lay, y, a, b, step)
        y += h + CLEAR
    return ly


def _draw_line(box, r, lay, y, a, b, step) -> float:
    """A pair of lines a wide at space b (shape notch: the two arms of one shape, joined below), then a line a wide;
    all vertical, max(5 um, 5 a) long. The region's height."""
    length = _up(max(5.0, 5 * a))
    x = 0.0
    if b is not None:
        gap = b - step["space"]
        box(lay.name, x, y, x + a, y + length)
        box(lay.name, x + a + gap, y, x + 2 * a + gap, y + length)
        if lay.shape == "notch":
            box(lay.name, x, y - a, x + 2 * a + gap, y)
        x += 2 * a + gap + CLEAR
    box(lay.name, x, y, x + a - step["width"], y + length)
    if lay.shape == "activ":
        _draw_tie(box, r, x + a + 2.0, y)
    return length + (a if lay.shape == "notch" else 0.0)


def _draw_tie(box, r, x, y) -> None:
    """A substrate tie with its corner at (x, y): a Cont on pSD Activ under Metal1, each enclosing the cut by its
    rule + COMPANION_EXTRA (pSD at least its minimum width)."""
    c = r["Cnt_a"]
    e_act, e_m1 = _up(r["Cnt_c"] + COMPANION_EXTRA), _up(r["M1_c1"] + COMPANION_EXTRA)
    e_psd = _up(max(r["pSD_c1"] + COMPANION_EXTRA, (r["pSD_a"] - c) / 2 - e_act))
    box("Cont", x, y, x + c, y + c)
    box("Activ", x - e_act, y - e_act, x + c + e_act, y + c + e_act)
    box("Metal1", x - e_m1, y - e_m1, x + c + e_m1, y + c + e_m1)
    box("pSD", x - e_act - e_psd, y - e_act - e_psd, x + c + e_act + e_psd, y + c + e_act + e_psd)


def _draw_cut(box, r, lay, y, a, b, step) -> float:
    """Two cuts a x a at space b in one set of companion plates, then one cut in its own plates, one step smaller
    (width) or larger (width_max) - in its x size only, or on both sides for a `square` cut."""
    margins = [(comp, _up(max(r[enc] + COMPANION_EXTRA, (r[w] - a) / 2 + GRID))) for comp, enc, w in lay.around]
    m = max(mg for _, mg in margins)
    yc = y + m
    gap = b - step["space"]
    s = a - step["width"] + step["width_max"]
    x = m + 2 * a + gap + CLEAR + 2 * m
    for cuts in ([(m, a, a), (m + a + gap, a, a)], [(x, s, s if lay.square else a)]):
        for x0, w, h in cuts:
            box(lay.name, x0, yc, x0 + w, yc + h)
        x0, x1 = cuts[0][0], cuts[-1][0] + cuts[-1][1]
        for comp, mg in margins:
            box(comp, x0 - mg, yc - mg, x1 + mg, yc + a + mg)
    return a + 2 * m


def _draw_mim(box, r, y, a, b, step) -> float:
    """MIM as the kit's cmim draws it: a body with a Vmim (TopVia1 size, MIM.d enclosure + the extra) under a
    TopMetal1 plate, on a Metal5 plate (MIM.c + the extra). Two bodies at space b on one Metal5 plate; then a body
    with an arm a wide (the width shape: one MIM shape whose arm is the narrow part)."""
    via = r["TV1_a"]
    # TopMetal1 of minimum width, inset by MIM.b in the body: two bodies at MIM.b keep their TopMetal1 at TM1.b
    body = _up(max(via + 2 * (r["Mim_d"] + COMPANION_EXTRA), r["TM1_a"] + 2 * r["Mim_b"]))
    m5 = _up(r["Mim_c"] + COMPANION_EXTRA)
    arm = _up(max(2.0, 2 * a))

    def cap(x0, y0):
        box("MIM", x0, y0, x0 + body, y0 + body)
        v = _up((body - via) / 2)
        box("Vmim", x0 + v, y0 + v, x0 + v + via, y0 + v + via)
        t = _up((body - r["TM1_a"]) / 2)
        box("TopMetal1", x0 + t, y0 + t, x0 + body - t, y0 + body - t)

    y0 = y + m5
    gap = b - step["space"]
    cap(m5, y0)
    cap(m5 + body + gap, y0)
    box("Metal5", 0, y, 2 * m5 + 2 * body + gap, y0 + body + m5)
    x0 = 2 * m5 + 2 * body + gap + CLEAR + m5
    cap(x0, y0)
    ax = x0 + _up((body - a) / 2)
    box("MIM", ax, y0 + body, ax + a - step["width"], y0 + body + arm)
    box("Metal5", x0 - m5, y, x0 + body + m5, y0 + body + arm + m5)
    return body + arm + 2 * m5


# ----------------------------------------------------------------------------------- running the variants
#: um between the boxes of two variants' regions in the combined cell: more than any distance over which the kit's
#: deck relates shapes these cells draw - the largest is LU.a/LU.b's 20 um from Activ to a tie (the antenna rules
#: are per net, and no net leaves its region; density is off) - so no item of one region sees another region
REGION_GAP = 50.0
#: the combined cell's name: every variant's shapes, flattened into it
COMBINED = "DRC_LAYERS_ALL"


def draw_combined(out: Path, kit: Path, names=None) -> tuple[Path, dict]:
    """Every variant of `variants(names)` (the cell at the rule included), each drawn as `layout` draws it alone,
    side by side in one top cell COMBINED: each is copied in as its own region, REGION_GAP clear of the next, at a
    whole-um offset (on the grid), and the copies are flattened into COMBINED, so every shape, and every item the
    kit reports, sits in the top cell in its coordinates whatever mode the deck runs in. Writes out (GDS, dbu 1 nm);
    returns (out, {variant: its region, the box (um, top-cell coordinates) of its shapes})."""
    import klayout.db as db
    cells = [(v, layout(kit, v)) for v in variants(names)]
    boxes = [src.top_cell().dbbox() for _, src in cells]
    pitch_x = math.ceil(max(b.width() for b in boxes) + REGION_GAP)
    pitch_y = math.ceil(max(b.height() for b in boxes) + REGION_GAP)
    cols = max(1, round(math.sqrt(len(cells) * pitch_y / pitch_x)))      # a near-square field
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(COMBINED)
    regions = {}
    for i, ((variant, src), bb) in enumerate(zip(cells, boxes)):
        # the region's lower left corner at the field's (column, row) corner, moved by whole um
        dx = (i % cols) * pitch_x - math.floor(bb.left)
        dy = (i // cols) * pitch_y - math.floor(bb.bottom)
        copy = ly.create_cell(f"R{i}")
        copy.copy_tree(src.top_cell())
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(float(dx), float(dy))))
        regions[variant] = bb.moved(dx, dy)
    ly.flatten(top.cell_index(), -1, True)      # every copy into the top cell; the copies deleted
    near = [(u, v) for u, v in _pairs(list(regions)) if _clearance(regions[u], regions[v]) < REGION_GAP]
    n_cells = sum(1 for _ in ly.each_cell())
    if n_cells != 1 or near:
        raise AssertionError(f"combined cell: {n_cells} cells (1 after flattening); regions nearer than "
                             f"{REGION_GAP} um: {near[:3]}")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, regions


def _pairs(xs: list):
    return ((a, b) for i, a in enumerate(xs) for b in xs[i + 1:])


def _clearance(a, b) -> float:
    """um between two boxes (the larger of the x and the y gap; negative when they overlap)."""
    return max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)


def report_items(run_dir: Path) -> list[tuple]:
    """Every item of a DRC run's reports (the .lyrdb files otrex.spiral.verify.drc counts): (rule, the box of its
    shapes in um - None for an item with no shape -, the cell it is reported in). The rule is named as the verdict's
    by_rule names it (its category; a sub-category by its path)."""
    import klayout.db as db
    import klayout.rdb as rdb
    out = []
    files = sorted(Path(run_dir).glob("*.lyrdb"))
    if not files:
        raise AssertionError(f"no .lyrdb in {run_dir}")
    for f in files:
        rd = rdb.ReportDatabase("")
        rd.load(str(f))
        for it in rd.each_item():
            cat = rd.category_by_id(it.category_id())
            rule = cat.name() if cat.parent() is None else cat.path()
            box = db.DBox()
            for v in it.each_value():
                for is_, get in ((v.is_box, v.box), (v.is_polygon, v.polygon), (v.is_edge_pair, v.edge_pair),
                                 (v.is_edge, v.edge), (v.is_path, v.path), (v.is_text, v.text)):
                    if is_():
                        box += get().bbox()
            out.append((rule, None if box.empty() else box, rd.cell_by_id(it.cell_id()).name()))
    return out


def attribute(items: list[tuple], regions: dict, top: str = COMBINED) -> tuple[dict, list]:
    """({variant: {rule: items}} of the items lying wholly inside each region (every variant a key), [the items
    that lie in no region, have no shape, or are reported in a cell other than the top cell])."""
    found = {v: {} for v in regions}
    stray = []
    for rule, box, cell in items:
        inside = [v for v, reg in regions.items()
                  if box is not None and cell == top and reg.contains(box.p1) and reg.contains(box.p2)]
        if len(inside) != 1:
            stray.append((rule, box, cell))
            continue
        found[inside[0]][rule] = found[inside[0]].get(rule, 0) + 1
    return found, stray


@dataclass
class CombinedRun:
    result: object          # the verdict (otrex.spiral.verify.DrcResult) on the combined cell
    regions: dict           # {variant: its region's box, um}
    found: dict             # {variant: {rule: items}} in its region
    stray: list             # items in no region (see attribute)

    def counted(self, variant: str) -> bool:
        """The verdict counts the items of the variant's region: it failed, and its by_rule holds every item of
        each of their rules that the report holds, in whatever region."""
        r = self.result
        return not r.passed and all(
            r.by_rule.get(rule, 0) == sum(f.get(rule, 0) for f in self.found.values()) for rule in self.found[variant])

    def expected_total(self) -> dict:
        """The sum of every variant's expected() dict: what the one run's by_rule must be."""
        total = {}
        for v in self.regions:
            for rule, n in expected(v).items():
                total[rule] = total.get(rule, 0) + n
        return total


def run_combined(directory: Path, names=None) -> CombinedRun:
    """The project's DRC verdict (otrex.spiral.verify.drc, the call every block and the tile use) once on the
    combined cell of draw_combined, drawn into `directory`, and its items attributed to the variants' regions."""
    from otrex import kit
    from otrex.spiral import verify
    gds, regions = draw_combined(Path(directory) / "combined.gds", kit.kit(), names)
    r = verify.drc(gds, COMBINED, Path(directory) / "drc_combined")
    found, stray = attribute(report_items(r.run_dir), regions)
    return CombinedRun(r, regions, found, stray)


def runner(directory: Path):
    """run(variant) -> the project's DRC verdict on that variant's cell alone, drawn into `directory`; each
    variant is drawn and checked once (the tests run the cell at the rule this way)."""
    from otrex import kit
    from otrex.spiral import verify
    done = {}

    def run(variant: str):
        if variant not in done:
            tag = variant.replace(":", "_")
            gds = draw(Path(directory) / f"{tag}.gds", kit.kit(), variant)
            done[variant] = verify.drc(gds, TOP, Path(directory) / f"drc_{tag}")
        return done[variant]
    return run


def check(at, combined: CombinedRun, variant: str) -> tuple:
    """A variant's gate row for the `gate` fixture (tests/conftest.py), after what it is held to: the cell with
    every shape at its rule passes alone (its own run `at`) and its region of the combined run holds no item; the
    variant's region holds exactly its planted item(s), every other shape in the region (every other layer, at its
    rule) none. The row: name, the rule's value, the verdict on the cell at the rule, the value one step past, and
    the verdict on the variant's region of the combined run: FAIL when the region holds its item(s) and the verdict
    counts them (CombinedRun.counted), "pass" when the region held no item or the verdict left its items out."""
    from otrex import kit
    assert at.passed and at.count == 0 and at.by_rule == {}, f"at the rule, alone: {at.by_rule} ({at.run_dir})"
    clean = combined.found["at_rule"]
    assert clean == {}, f"at the rule, in the combined run: {clean} ({combined.result.run_dir})"
    got, want = combined.found[variant], expected(variant)
    assert got == want, (f"{variant}: its region of the combined run holds {got}, planted {want} "
                         f"(region {combined.regions[variant]}, {combined.result.run_dir})")
    name, kind = split(variant)
    limit, past = limits(kit.kit(), variant)
    what = {"width": "width", "space": "space", "width_max": "width, max side"}[kind]
    return (f"DRC {name} {what} ({planted_rule(variant)}, um)", limit, f"{limit:g}", at.passed and not clean,
            f"{past:g}", not (got and combined.counted(variant)))


# ------------------------------------------------------------------------ the checker's case c-drc-layer-items
def draw_pairs(out: Path, top_name: str, rows: list, under: str | None) -> Path:
    """Pairs of rectangles 10 um tall, one layer above the other at a 20 um pitch from y = 0: rows are (layer name,
    (gds layer, datatype), width w, gap at the rule, gap just under), um; the row named `under` gets its gap just
    under, every other its gap at the rule."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(top_name)
    for i, (name, gds, w, g_at, g_under) in enumerate(rows):
        li, y = ly.layer(*gds), 20.0 * i
        g = g_under if name == under else g_at
        top.shapes(li).insert(db.DBox(0, y, w, y + 10))
        top.shapes(li).insert(db.DBox(w + g, y, 2 * w + g, y + 10))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
