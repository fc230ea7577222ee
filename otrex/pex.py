"""Parasitic extraction of a block layout: kit devices from KLayout LVS, wire R from KLayout's R-network
extractor, wire C from Magic - merged by position.

    python -m otrex.pex GDS TOPCELL LVSDB OUT.spice [--subckt NAME]

Why this route (../shared/KIT_NOTES.md, "RC extraction"): Magic 8.3.629 extracts the npn13G2 wrongly (emitter
floating, le/we swapped, Nx dropped) and crashes in extresist on multi-port nets, and klayout-pex refuses RC mode on
this kit. So each tool does only what it does right:

- Devices and their connectivity: the kit's KLayout LVS run (deep mode) of the same GDS - the LVS authority. The
  extracted devices keep their extracted parameters; spirals (extracted as `inductor`) are replaced by our own
  spiral model subcircuit whose drawn geometry (w, s, d, turns) matches (`spiral_models`).
- Wires: a flat, wires-only copy of the layout (Metal1..TopMetal2 and the vias between them; metal inside IND
  markers removed - the spiral model carries it; for C the top-plate stack of every MIM is left out - TopMetal1 and
  TopVia2 over MIM, and the plate net's own TopMetal2 over it (cap_copy): the cap_cmim model carries the
  plate-to-plate capacitance, the plate shields the rest). Its connected pieces are the wire nets. Each wire net
  belongs to one LVS net (by overlap of its metal with that net's metal).
- Wire R at RF: each wire element's R(f) from the same grid (skin_rise: every grid edge's local strip - metal
  thickness, local width - raised by the spiral model's 2-D skin/crowding solution of one strip), written as the
  spiral model's R-L ladder in series (skin_ladder, skin_lines: fitted from DC to 20 GHz, its R at the RC corner's
  level and with the element's tc1, so k Z(f / k) follows resistivity as the spiral's does).
- Wire R: our finite-volume grid per wire net (grid_resistors; KLayout's RNetExtractor gave negative and
  infinite elements with its tesselation and ~14 % error by square counting on a simple T junction), with a polygon port where each device terminal meets the
  lowest metal of its net (a spiral's ends: on the lead's TopMetal2), and an area port at each top-level pin label. Sheet and via resistances at min/typ/max
  and the metals' TC1 come from the process spec's table that the spiral model shares (otrex/spiral/stack.py; its
  typical values and all but TopMetal2's corners are the kit's Magic tech file's, checked in tests/test_pex.py):
  the grid is reduced at each level (and gives each element's first-order tc1 from the typical solution), and
  each wire resistor is written as an expression of the deck's RC corner (otrex_rc_r, rc_params) with its tc1 -
  the simulation's temperature sets it.
- Wire L (partial inductance, issue 15): from the same grid. For each port a of a net (other than port 0) the
  current field 'unit current in at a, out at port 0, the other ports open' (one solve of the factorised grid); the
  edge currents are gathered per block, layer and direction into straight filaments, each with its current-weighted
  centroid and its own length and width (from the spread of its current: a 1 um line in a 4 um block is a 1 um
  filament - the 4 um block taken as a 4 um-wide bar read 1-2 um lines 15-27 % low), and the fields' mutual
  partial inductances follow from one filament kernel (Grover's parallel-filament form; a filament with itself is
  Grover's bar). That gives the net's port inductance matrix L (referred to the port whose branches are shortest in
  all): L[a, b] is the mutual inductance of the fields a and b, and the path inductance between any two ports is
  (e_a - e_b)^T L (e_a - e_b), since the pair's field is a difference of two of them.
  Assembly - why a coupled star and not an inductor per R element: between two ports the grid's current field gives
  one R (the Kron reduction's) and one L (the pair field's partial inductance). A mesh of R elements each with its own
  pair's path L in series splits the current by R at DC and by L at RF through a network that is none of the grid's:
  it loses inductance (parallel paths) and inflates the RF resistance (tests/test_pex.py's T: the former assembly
  misses the brute-force L by more than 10 %). Instead each non-reference port gets one branch inductor L[a, a] from its node to an inner
  node, the net's Kron R mesh joins the inner nodes, and the branches are coupled by K lines with the off-diagonal
  terms. Every port current then flows through its own branch whatever the mesh does, so the impedance between any
  two ports is R_ab + j w L_path(a, b) at every frequency - exactly the grid's pair values, at DC and at 5.5 GHz
  (inductor_lines; proven in tests/test_pex.py against a brute-force solve of the whole grid: a T, a comb, an
  L-shaped return path). The star needs no extra node per element, and couplings inside a net below K_MIN_NET are
  dropped (a pair's L moves < 0.2 %).
- Mutual inductance between nets: the same kernel between two nets' (coarsened) filaments gives the mutual of every
  pair of their branches; it is written as a K line where |k| >= K_MIN (2 %). The whole branch matrix is checked
  positive semi-definite (scaled down and noted if not). Coils are not coupled yet: the spiral model's inductors sit
  inside its subcircuit, where this netlist's K lines cannot reach them (an ngspice K line inside a subcircuit
  names only that subcircuit's own inductors).
- Wire C: Magic's extraction of the wires-only copy (kit extract style ngspice(): area, perimeter, overlap and
  sidewall coupling) - every wire net labelled so Magic's node names are ours. A net's C to substrate is split
  evenly over its port nodes and returned to the block's substrate net; coupling C sits between the first port
  nodes of the two nets. Every capacitor is scaled by the deck's dielectric level (otrex_rc_c: the process spec's
  area-capacitance spread through the ITF stack, otrex.spiral.stack.c_factor).

The result is one ngspice subcircuit with the block's pins. `prove` helpers live in tests/test_pex.py: devices-only
extraction reproduces the schematic; R and C of a straight wire match their closed-form values.
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as _kit

#: conductor stack (name, GDS layer) bottom to top, and the vias (name, GDS layer, lower index, upper index)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
VIAS = [("Via1", (19, 0), 0, 1), ("Via2", (29, 0), 1, 2), ("Via3", (49, 0), 2, 3), ("Via4", (66, 0), 3, 4),
        ("TopVia1", (125, 0), 4, 5), ("TopVia2", (133, 0), 5, 6)]
#: Magic tech names of the same layers (for the sheet/contact resistance lines of the kit's tech file)
MAGIC_METAL = ["metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"]
MAGIC_VIA = ["via1", "via2", "via3", "via4", "via5", "via6"]
IND, MIM = (27, 0), (36, 0)
LABEL_DT = 25
VIA_BASE = 100  # layer ids of vias in the R extractor (metals are 0..6)
PIN_HALF_UM = 1.0  # a top-level pin contacts its net's metal within +-1 um of its label


class PexError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------ kit values
#: Magic extract-tech variant blocks holding each resistance level (the kit's own R corners)
MAGIC_R_VARIANT = {"typ": r"\(\),\(lvs\)", "max": r"\(hrhc\),\(hrlc\)", "min": r"\(lrhc\),\(lrlc\)"}


def kit_resistances(tech: Path | None = None, level: str = "typ") -> tuple[list[float], list[float]]:
    """(sheet resistance of each metal in ohm/sq, resistance of one cut of each via in ohm) from the kit's Magic
    extract tech file: the typical variant block, or its high-R (max) / low-R (min) corner block. The extraction
    itself takes the process spec's table (spec_resistances); this reading is its cross-check."""
    tech = tech or _kit.kit() / "libs.tech/magic/ihp-sg13g2-extract.tech"
    try:
        text = tech.read_text()
    except OSError as e:
        raise PexError(f"cannot read the kit's Magic extract tech {tech}: {e}") from None
    if level not in MAGIC_R_VARIANT:
        raise PexError(f"unknown resistance level '{level}'; use one of {sorted(MAGIC_R_VARIANT)}")
    # the level's block: from its 'variants ...' line to the next 'variants'
    m = re.search(rf"variants {MAGIC_R_VARIANT[level]}\s*\n(.*?)\n\s*variants ", text, re.S)
    if not m:
        raise PexError(f"{tech}: no 'variants {MAGIC_R_VARIANT[level]}' resistance block")
    block = m.group(1)
    sheet, cut = [], []
    for name in MAGIC_METAL:
        mm = re.search(rf"^\s*resist\s+\(all\w+\)/{name}\s+([0-9.]+)", block, re.M)
        if not mm:
            raise PexError(f"{tech}: no sheet resistance for {name}")
        sheet.append(float(mm.group(1)) * 1e-3)  # milliohm/sq -> ohm/sq
    for name in MAGIC_VIA:
        mm = re.search(rf"^\s*contact\s+{name}\s+([0-9.]+)", block, re.M)
        if not mm:
            raise PexError(f"{tech}: no contact resistance for {name}")
        cut.append(float(mm.group(1)) * 1e-3)
    return sheet, cut


def spec_resistances(level: str = "typ") -> tuple[list[float], list[float]]:
    """(sheet ohm/sq per metal of METALS, ohm per cut of each via of VIAS) at a level of the process spec's table
    (otrex/spiral/stack.py, the one source the spiral model shares; its typical values are the Magic tech's)."""
    from .spiral import stack as _st
    if level not in _st.LEVELS:
        raise PexError(f"unknown resistance level '{level}'; use one of {_st.LEVELS}")
    return ([_st.sheet(n, level) for n, _ in METALS], [_st.via(n, level) for n, *_ in VIAS])


def resistance_sets() -> dict:
    """{'min' | 'typ' | 'max': (sheet, cut), 'tc1': [TC1 of each metal, 1/K]} (vias carry no TC: the process spec
    lists none)."""
    from .spiral import stack as _st
    out = {lv: spec_resistances(lv) for lv in _st.LEVELS}
    out["tc1"] = [_st.TC1[n] for n, _ in METALS]
    return out


def rc_params(corner) -> str:
    """`.param` line that puts the extracted wires at corner's RC pair (spec/corners.toml): otrex_rc_r selects
    the resistance level (-1 min, 0 typ, 1 max) of every wire resistor, otrex_rc_c scales every wire capacitor by
    the dielectric level's factor (otrex.spiral.stack.c_factor). Every deck that includes an extracted netlist
    holds it (the spiral models' include, otrex.benches.lna.spiral_includes, and the mixer's bench)."""
    from .spiral import stack as _st
    rc = _st.rc_of(corner)
    return f".param otrex_rc_r={'-1' if rc.r == 'min' else '1' if rc.r == 'max' else '0'} " \
           f"otrex_rc_c={_st.c_factor(rc.c):.6g}"


def r_expression(r_min: float, r_typ: float, r_max: float) -> str:
    """ngspice expression equal to r_min, r_typ, r_max at otrex_rc_r = -1, 0, 1 (a parabola through the three)."""
    b1 = (r_max - r_min) / 2
    b2 = (r_max + r_min) / 2 - r_typ
    return f"{{{r_typ:.6g}+otrex_rc_r*({b1:.6g}+otrex_rc_r*({b2:.6g}))}}"


def kit_stack(itf: Path | None = None) -> dict:
    """{metal index: (z of its bottom, thickness) in um} from the kit's ITF layer stack (layers listed top down;
    heights summed from the bottom). Used only for the partial-inductance estimate (distances between layers)."""
    itf = itf or _kit.kit() / "libs.tech/parasitics/itf/sg13g2_typ.itf"
    try:
        lines = itf.read_text().splitlines()
    except OSError as e:
        raise PexError(f"cannot read the kit's layer stack {itf}: {e}") from None
    layers = []
    for ln in lines:
        m = re.match(r"\s*(CONDUCTOR|DIELECTRIC)\s+(\S+)\s*\{[^}]*THICKNESS=([0-9.]+)", ln)
        if m:
            layers.append((m.group(1), m.group(2), float(m.group(3))))
    z, out = 0.0, {}
    names = [n for n, _ in METALS]
    for kind, name, t in reversed(layers):
        if kind == "CONDUCTOR" and name in names:
            out[names.index(name)] = (z, t)
        z += t
    if len(out) != len(METALS):
        raise PexError(f"{itf}: conductors {sorted(set(names) - {names[i] for i in out})} missing")
    return out


# ------------------------------------------------------------------------------------------------ wires-only copy
@dataclass
class WireNet:
    name: str
    layers: dict  # metal index -> Region ; VIA_BASE + via index -> Region
    lvs_net: str | None = None
    ports: list = field(default_factory=list)  # (node name, kind 'poly'|'vertex', layer id, Polygon|Point)


def _region(ly, cell, lt):
    import klayout.db as kdb
    li = ly.find_layer(*lt)
    return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()


def wires_only(gds: Path, top: str):
    """Flat Regions of the wiring: {metal index: Region}, {via index: Region}, dbu, labels [(text, layer, Point)],
    and the MIM region (TopMetal1 over it is the cap's top plate: kept for R, left out of C)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise PexError(f"top cell '{top}' not in {gds}")
    ind = _region(ly, cell, IND).merged()
    mim = _region(ly, cell, MIM).merged()
    metals = {i: _region(ly, cell, lt).merged() - ind for i, (_, lt) in enumerate(METALS)}
    vias = {j: _region(ly, cell, lt).merged() - ind for j, (_, lt, _, _) in enumerate(VIAS)}
    labels = []
    for i, (_, (l, _)) in enumerate(METALS):
        li = ly.find_layer(l, LABEL_DT)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                labels.append((t.string, i, kdb.Point(t.x, t.y)))
            it.next()
    return metals, vias, ly.dbu, labels, mim


def wire_nets(metals: dict, vias: dict) -> list[WireNet]:
    """Connected pieces of metal (through vias) as WireNets."""
    import klayout.db as kdb
    l2n = kdb.LayoutToNetlist("WIRES", 0.001)
    ml, vl = {}, {}
    for i, r in metals.items():
        ml[i] = r.dup()
        l2n.register(ml[i], f"m{i}")
    for j, r in vias.items():
        vl[j] = r.dup()
        l2n.register(vl[j], f"v{j}")
    for i in ml:
        l2n.connect(ml[i])
    for j, (_, _, lo, hi) in enumerate(VIAS):
        l2n.connect(vl[j])
        l2n.connect(ml[lo], vl[j])
        l2n.connect(vl[j], ml[hi])
    l2n.extract_netlist()
    c = l2n.netlist().circuit_by_name("WIRES")
    out = []
    for k, n in enumerate(c.each_net()):
        layers = {}
        for i, lay in ml.items():
            r = l2n.shapes_of_net(n, lay, True)
            if not r.is_empty():
                layers[i] = r.merged()
        for j, lay in vl.items():
            r = l2n.shapes_of_net(n, lay, True)
            if not r.is_empty():
                layers[VIA_BASE + j] = r.merged()
        if any(i < VIA_BASE for i in layers):
            out.append(WireNet(f"w{k}", layers))
    return out


# ------------------------------------------------------------------------------------------------ LVS side
@dataclass
class LvsView:
    lvs: object            # klayout.db.LayoutVsSchematic
    circuit: object        # the layout-side top circuit
    metal_layer: dict      # metal index -> l2n layer index


def lvs_view(lvsdb: Path, gds: Path, top: str) -> LvsView:
    """The layout side of a kit LVS run, with the LVS deck's layer for each of our metals found by geometry (the
    deck's derived layers carry no names): the l2n layer that covers the drawn metal best (>= 95 % both ways)."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as e:  # noqa: BLE001
        raise PexError(f"LVS database {lvsdb} unreadable: {e}") from None
    c = lvs.netlist().circuit_by_name(top) if lvs.netlist() else None
    if c is None:
        raise PexError(f"{lvsdb}: no layout circuit '{top}'")
    if any(True for _ in c.each_subcircuit()):
        raise PexError(f"{lvsdb}: '{top}' still holds subcircuits; extract from a flattened GDS (otrex.pex.flatten)")
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    layers = {}
    ind = _region(ly, cell, IND).merged()   # the deck cuts metal inside IND markers out of its connectivity
    l2n_regions = {n: lvs.layer_by_index(lvs.layer_index(n)) for n in lvs.layer_names()}
    for i, (name, lt) in enumerate(METALS):
        drawn = _region(ly, cell, lt).merged() - ind
        if drawn.is_empty():
            continue
        best, score = None, 0.0
        a = drawn.area()
        for n, r in l2n_regions.items():
            if r.is_empty():
                continue
            both = (r & drawn).area()
            s = min(both / a, both / max(r.area(), 1))
            if s > score:
                best, score = n, s
        if best is None or score < 0.95:
            raise PexError(f"{lvsdb}: no LVS layer matches drawn {name} {lt} (best overlap {score:.2f}); "
                           "the kit deck changed - update otrex/pex.py")
        layers[i] = lvs.layer_index(best)
    return LvsView(lvs, c, layers)


def schematic_names(view: LvsView) -> dict:
    """{layout net key: the schematic net's name} from the LVS cross-reference of the top circuit."""
    xref = view.lvs.xref()
    out = {}
    if xref is None:
        return out
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name != view.circuit.name:
            continue
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a is not None and b is not None:
                out[net_key(a)] = b.name
    return out


def assign_lvs_nets(view: LvsView, wires: list[WireNet]) -> None:
    """Each wire net joins the LVS net its metal overlaps most (every wire net must overlap one)."""
    nets = list(view.circuit.each_net())
    shapes = {}
    for n in nets:
        for i, li in view.metal_layer.items():
            shapes[(net_key(n), i)] = view.lvs.shapes_of_net(n, view.lvs.layer_by_index(li), True).merged()
    for w in wires:
        best, area = None, 0
        for n in nets:
            a = sum((w.layers[i] & shapes[(net_key(n), i)]).area()
                    for i in w.layers if i < VIA_BASE and (net_key(n), i) in shapes)
            if a > area:
                best, area = net_key(n), a
        w.lvs_net = best  # None: a metal piece no device or pin touches (fill, floating plate) - C only


def net_key(n) -> str:
    """A unique name for a layout net: KLayout's name is not unique once flat (every spiral's IND labels name its
    ends LA/LB), so the net's cluster id is appended."""
    return f"{n.expanded_name()}_n{n.cluster_id}"


def _node(net: str, suffix: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", f"{net}__{suffix}")


def device_box(view: LvsView, d):
    """The device's extent in the layout (its abstract's bounding box, placed), in database units."""
    import klayout.db as kdb
    ly = view.lvs.internal_layout()
    dbu = ly.dbu
    reg = kdb.Region()
    for cell_index, tr in [(d.device_abstract.cell_index(), d.trans)] + \
            [(a.device_abstract.cell_index(), d.trans * a.trans) for a in d.each_combined_abstract()]:
        b = ly.cell(cell_index).bbox()
        db_ = kdb.DBox(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu).transformed(tr)
        reg.insert(kdb.Box(*(int(round(v / 0.001)) for v in (db_.left, db_.bottom, db_.right, db_.top))))
    return reg


def _terminal_shapes(view: LvsView, d, t):
    """Bounding boxes of the shapes by which device d's terminal t touches its net (KLayout's own record)."""
    import klayout.db as kdb
    n = d.net_for_terminal(t.id())
    ref = next((r for r in n.each_terminal() if r.device().id() == d.id() and r.terminal_id() == t.id()), None)
    reg = kdb.Region()
    if ref is not None:
        for r in view.lvs.shapes_of_terminal(ref).values():
            for p in r.each():
                reg.insert(p.bbox())
    return reg


def terminal_ports(view: LvsView, wires: list[WireNet], grow_um: float = 0.5,
                   spiral_metal: str = "TopMetal2") -> tuple[dict, list]:
    """({(device name, terminal name): node}, [(node, node it is merged into)]).

    A terminal's port is where its region meets the lowest metal of a wire net of the terminal's own LVS net. The
    region is the device's extent grown by grow_um (contact heads at a body's edge inside; all emitter stripes of
    an npn13G2 one node) - except a spiral's two ends, whose region is KLayout's own terminal shape at the IND marker
    edge (the spiral's extent also holds its guard ring, on another terminal), and whose port is on the metal
    `spiral_metal` (the lead's TopMetal2) if the net has it there: the spiral model ends at the marker on its
    TopMetal2 lead, and counts the TopVia2 landing where its TopMetal1 underpass rises to lead B; a port on the
    TopMetal1 stub a layout puts under a lead would force the lead's current through that stub's TopVia2 cuts.
    (spiral_metal="lowest": the lowest metal, as for other devices.) Port pieces of two terminals that
    overlap on the same metal are one node (the second is merged into the first). A terminal whose net has no metal
    there gets the net's hub node."""
    import klayout.db as kdb
    by_net = {}
    for w in wires:
        by_net.setdefault(w.lvs_net, []).append(w)
    grow = int(round(grow_um * 1000))
    out, merged = {}, []
    claimed = {}   # (wire name, layer) -> [(node, Region)]
    for d in view.circuit.each_device():
        box = device_box(view, d).sized(grow)
        for t in d.device_class().terminal_definitions():
            n = d.net_for_terminal(t.id())
            if n is None:
                continue
            reg = box
            order = list(range(len(METALS)))
            if d.device_class().name == "inductor" and not t.name.lower().endswith("sub"):
                reg = _terminal_shapes(view, d, t).sized(1000)
                if spiral_metal != "lowest":
                    top = [k for k, (nm, _) in enumerate(METALS) if nm == spiral_metal]
                    if not top:
                        raise PexError(f"spiral_metal '{spiral_metal}' is no metal of {[nm for nm, _ in METALS]}")
                    order = top + [k for k in order if k != top[0]]
            node = _node(net_key(n), f"{d.expanded_name()}_{t.name}")
            placed = False
            for i in order:
                hits = [(w, w.layers[i] & reg) for w in by_net.get(net_key(n), []) if i in w.layers]
                hits = [(w, h) for w, h in hits if not h.is_empty()]
                if not hits:
                    continue
                for w, h in hits:
                    for other, oreg in claimed.get((w.name, i), []):
                        if other != node and not (oreg & h).is_empty():
                            merged.append((node, other))
                    claimed.setdefault((w.name, i), []).append((node, h))
                    for piece in h.decompose_convex():
                        poly = piece if isinstance(piece, kdb.Polygon) else piece.polygon
                        w.ports.append((node, "poly", i, poly))
                placed = True
                break
            out[(d.expanded_name(), t.name)] = node if placed else _node(net_key(n), "hub")
    return out, merged


def _device_order(view: LvsView, d) -> tuple:
    """A device's place in the extracted netlist: its class, then its extent's box (lower left first)."""
    b = device_box(view, d).bbox()
    return (d.device_class().name, b.left, b.bottom, b.right, b.top)


def _port_order(port: tuple) -> tuple:
    """A port piece's place in its net's port list: (layer, box, outline) - its geometry, never its node's name."""
    _, kind, i, shape = port
    b = shape.bbox()
    return (i, b.left, b.bottom, b.right, b.top, kind, str(shape))


def _pin_net(view: LvsView, name: str):
    """The layout net of pin `name`. Flattening keeps the spirals' IND labels (LA/LB, needed to extract them as
    inductors), so KLayout may name a pin 'LA,vdd': the pin is found by any of its comma-separated names."""
    for p in view.circuit.each_pin():
        if name in p.name().split(","):
            return view.circuit.net_for_pin(p)
    return None


def pin_ports(view: LvsView, wires: list[WireNet], labels: list, pins: list[str]) -> dict:
    """{pin name: node}: an area port on the wire net under the pin's label."""
    import klayout.db as kdb
    out = {}
    for name in pins:
        n = _pin_net(view, name)
        if n is None:
            continue
        node = name
        hits = [(i, pt) for (s, i, pt) in labels if s == name]
        placed = False
        for i, pt in hits:
            probe = kdb.Region(kdb.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
            # a pin is an area contact (a point contact has a spreading resistance that grows without bound as the
            # mesh refines): the metal of the pin's net within PIN_HALF_UM of the label
            h = int(round(PIN_HALF_UM * 1000))
            pad = kdb.Region(kdb.Box(pt.x - h, pt.y - h, pt.x + h, pt.y + h))
            for w in wires:
                if w.lvs_net == net_key(n) and i in w.layers and not (w.layers[i] & probe).is_empty():
                    for piece in (w.layers[i] & pad).decompose_convex():
                        poly = piece if isinstance(piece, kdb.Polygon) else piece.polygon
                        w.ports.append((node, "poly", i, poly))
                    placed = True
                    break
            if placed:
                break
        out[name] = node if placed else _node(net_key(n), "hub")
    return out


# ------------------------------------------------------------------------------------------------ wire R
def _raster(region, x0: int, y0: int, nx: int, ny: int, h: int):
    """Boolean nx x ny mask of the grid cells (pitch h, origin x0/y0, database units) whose centre lies in region."""
    import numpy as np
    import klayout.db as kdb
    mask = np.zeros((ny, nx), dtype=bool)
    yc = y0 + h * (np.arange(ny) + 0.5)
    xc = x0 + h * (np.arange(nx) + 0.5)
    for tz in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        pts = [(p.x, p.y) for p in (tz if isinstance(tz, kdb.Polygon) else tz.polygon).each_point_hull()]
        ys = [q[1] for q in pts]
        lo, hi = min(ys), max(ys)
        rows = np.nonzero((yc > lo) & (yc < hi))[0]
        if not len(rows):
            continue
        # left and right edges of the trapezoid as functions of y
        edges = []
        for k in range(len(pts)):
            (xa, ya), (xb, yb) = pts[k], pts[(k + 1) % len(pts)]
            if ya != yb:
                edges.append((xa, ya, xb, yb))
        for r in rows:
            y = yc[r]
            xs = sorted(xa + (xb - xa) * (y - ya) / (yb - ya) for xa, ya, xb, yb in edges
                        if min(ya, yb) <= y <= max(ya, yb))
            if len(xs) >= 2:
                mask[r, (xc > xs[0]) & (xc < xs[-1])] = True
    return mask


def min_width_um(region, lo: float = 0.02, hi: float = 50.0) -> float:
    """Narrowest width of a region (um), by bisection on KLayout's width check."""
    if region.is_empty():
        return hi
    lo_n, hi_n = int(lo * 1000), int(hi * 1000)
    if region.width_check(hi_n).is_empty():
        return hi
    while hi_n - lo_n > max(5, lo_n // 20):
        mid = (lo_n + hi_n) // 2
        if region.width_check(mid).is_empty():
            lo_n = mid
        else:
            hi_n = mid
    return lo_n / 1000


#: cells across the narrowest current-carrying wire of a layer (raster error ~ 1 / CELLS_ACROSS), pitch limits,
#: and the cell budget per layer of one net (a supply plane is coarser than a signal line)
CELLS_ACROSS, PITCH_MIN_UM, PITCH_MAX_UM, CELLS_PER_LAYER = 6, 0.05, 2.0, 1_500_000


def grid_resistors(w: WireNet, sheet: list[float], cut: list[float], via_area_um2: dict,
                   stack: dict | None = None, levels: list | None = None, tc: list | None = None,
                   inductance: list | None = None, skin: dict | None = None):
    """Multi-port resistance of one wire net by a finite-volume grid: each metal rasterised on square cells of its
    own pitch (CELLS_ACROSS across its narrowest wire outside the ports; cell-to-cell conductance 1/R_sheet), each
    via cut a conductance 1/R_cut between the layers (to the port node directly where the cut lies in a port), each
    port the set of its cells at one potential; the grid is reduced onto the port nodes exactly (Kron reduction) and
    the reduced conductance matrix written as resistors between port nodes. A via with no metal under it, a port on
    no metal, or ports the grid does not connect are errors naming the net.

    With `stack` (kit_stack()), the net's partial inductance is found from the same grid (port_fields_inductance:
    the P - 1 port fields gathered into filaments) and appended to `inductance` (a NetInductance) when a list is
    given; each element is then returned as (a, b, R, L) with L the path inductance between its two ports (the
    field 'in at a, out at b, the others open' - what the netlist's port branches give between a and b; for
    reading, the netlist writes the net's NetInductance, not these); without, (a, b, R, 0.0).

    With `levels` ([(sheet, cut), ...]: other resistance levels), the same grid is reduced again with each level's
    conductances (only the values change: one more LU each); with `tc` (each metal's TC1, 1/K, vias 0), each
    element's first-order temperature coefficient from the same solution (the Kron reduction is stationary, so
    dY = Phi^T dG Phi with the port potential fields Phi: tc1 = sum_i TC1_i (Phi^T G_i Phi)_ab / Y_ab, exact to
    first order). The return is then (elements, [{(a, b): R} per level], {(a, b): tc1}) for the element pairs
    found at `sheet`, `cut`.

    With `skin` (a dict, filled here), each element's R(f) / R(DC) at SKIN_F from the same solution (skin_rise):
    {(a, b): array}."""
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.csgraph as csg
    import scipy.sparse.linalg as spl
    from scipy import ndimage
    import klayout.db as kdb
    nodes = []
    for node, *_ in w.ports:
        if node not in nodes:
            nodes.append(node)
    if len(nodes) < 2:
        return ([], [{} for _ in levels or []], {}) if (levels is not None or tc is not None) else []
    P = len(nodes)
    port_regions = {}
    for node, kind, i, shape in w.ports:
        if kind == "poly":
            port_regions.setdefault(i, []).append((nodes.index(node), kdb.Region(shape)))
    grids, n = {}, 0
    for i, r in w.layers.items():
        if i >= VIA_BASE:
            continue
        free = r.dup()
        for _, pr in port_regions.get(i, []):
            free -= pr
        h_um = min(PITCH_MAX_UM, max(PITCH_MIN_UM, min_width_um(free if not free.is_empty() else r) / CELLS_ACROSS))
        h_um = max(h_um, math.sqrt(r.area() * 1e-6 / CELLS_PER_LAYER))
        bb = r.bbox()
        npoly = r.count()
        for _refine in range(4):
            h = max(5, int(round(h_um * 1000 / 5)) * 5)
            nx, ny = max(1, -(-bb.width() // h)), max(1, -(-bb.height() // h))
            m = _raster(r, bb.left, bb.bottom, nx, ny, h)
            # a raster that splits a polygon (a neck narrower than the pitch) would cut the net: refine, within
            # the cell budget (the mixer's vss Metal1 - guard rings and ties over 290 x 160 um - went from 0.4 to 6.2
            # million cells and ~20 GB in the sparse LU). A cut that still matters is caught below: ports the grid
            # does not connect are an error naming the net; islands without a port are dropped.
            if ndimage.label(m)[1] <= npoly or h <= 10 or 4 * int(m.sum()) > CELLS_PER_LAYER:
                break
            h_um /= 2
        idx = -np.ones(m.shape, dtype=np.int64)
        idx[m] = np.arange(n, n + int(m.sum()))
        n += int(m.sum())
        grids[i] = dict(h=h, x0=bb.left, y0=bb.bottom, nx=nx, ny=ny, idx=idx)
    N = n + P   # unknowns: metal cells, then one per port node
    rows, cols, vals, grp = [], [], [], []   # grp: the layer (metal i) or VIA_BASE + via j of each entry

    def add(a, b, g, group):
        rows.extend([a, b, a, b])
        cols.extend([a, b, b, a])
        vals.extend([g, g, -g, -g])
        grp.extend([group] * 4)

    edges = []   # (layer, cells a, cells b, direction 0 = +x / 1 = +y)
    for i, gr in grids.items():
        g = 1.0 / sheet[i]
        idx = gr["idx"]
        for direction, (sl_a, sl_b) in enumerate((((slice(None), slice(0, -1)), (slice(None), slice(1, None))),
                                                  ((slice(0, -1), slice(None)), (slice(1, None), slice(None))))):
            a, b = idx[sl_a], idx[sl_b]
            ok = (a >= 0) & (b >= 0)
            k = int(ok.sum())
            edges.append((i, a[ok], b[ok], direction))
            rows.extend(np.concatenate([a[ok], b[ok], a[ok], b[ok]]).tolist())
            cols.extend(np.concatenate([a[ok], b[ok], b[ok], a[ok]]).tolist())
            vals.extend([g] * (2 * k) + [-g] * (2 * k))
            grp.extend([i] * (4 * k))

    def cell(i, x, y, reach: int = 1):
        """Unknown of layer i at (x, y): its port node if a port polygon holds the point, else the metal cell there
        (or the nearest metal cell within `reach` cells), else -1."""
        pt = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        for k, pr in port_regions.get(i, []):
            if not (pr & pt).is_empty():
                return n + k
        gr = grids.get(i)
        if gr is None:
            return -1
        c, r = int((x - gr["x0"]) // gr["h"]), int((y - gr["y0"]) // gr["h"])
        best = -1
        for d in range(reach + 1):
            for rr in range(r - d, r + d + 1):
                for cc in range(c - d, c + d + 1):
                    if 0 <= rr < gr["ny"] and 0 <= cc < gr["nx"] and gr["idx"][rr, cc] >= 0:
                        return int(gr["idx"][rr, cc])
        return best

    for j, (vname, _, lo, hi) in enumerate(VIAS):
        reg = w.layers.get(VIA_BASE + j)
        if reg is None:
            continue
        area1 = via_area_um2.get(j)
        for p in reg.each():
            b = p.bbox()
            cx, cy = b.center().x, b.center().y
            a, c = cell(lo, cx, cy), cell(hi, cx, cy)
            if a < 0 or c < 0:
                raise PexError(f"{w.name} ({w.lvs_net}): {vname} cut at ({cx / 1000:.2f}, {cy / 1000:.2f}) um "
                               "lands on no metal cell")
            if a != c:
                area = p.area() * 1e-6
                add(a, c, area / (cut[j] * (area1 or area)), VIA_BASE + j)
    # ports: the cells whose centres lie in a port polygon belong to its node
    port_of = -np.ones(N, dtype=np.int64)
    port_of[n:] = np.arange(P)
    for node, kind, i, shape in w.ports:
        k = nodes.index(node)
        gr = grids.get(i)
        if gr is None:
            raise PexError(f"{w.name} ({w.lvs_net}): port {node} on a layer the net has no metal on")
        h, x0, y0 = gr["h"], gr["x0"], gr["y0"]
        b = shape.bbox() if kind == "poly" else kdb.Box(shape.x - 1, shape.y - 1, shape.x + 1, shape.y + 1)
        c0, c1 = max(0, int((b.left - x0) // h)), min(gr["nx"] - 1, int((b.right - x0) // h))
        r0, r1 = max(0, int((b.bottom - y0) // h)), min(gr["ny"] - 1, int((b.top - y0) // h))
        ids = np.array([], dtype=np.int64)
        if c1 >= c0 and r1 >= r0 and kind == "poly":
            sub = _raster(kdb.Region(shape), x0 + c0 * h, y0 + r0 * h, c1 - c0 + 1, r1 - r0 + 1, h)
            ids = gr["idx"][r0:r1 + 1, c0:c1 + 1][sub]
            ids = ids[ids >= 0]
        if not len(ids):   # a port smaller than a cell: the metal cell nearest its centre
            cc = -1
            cx, cy = b.center().x, b.center().y
            c, r = int((cx - x0) // h), int((cy - y0) // h)
            for d in range(3):
                cand = [int(gr["idx"][rr, q]) for rr in range(r - d, r + d + 1) for q in range(c - d, c + d + 1)
                        if 0 <= rr < gr["ny"] and 0 <= q < gr["nx"] and gr["idx"][rr, q] >= 0]
                if cand:
                    cc = cand[0]
                    break
            if cc < 0:
                continue   # no cell here: the port node joins through the vias in it (connectivity checked below)
            ids = np.array([cc])
        port_of[ids] = k
    G = sp.csr_matrix((vals, (rows, cols)), shape=(N, N))
    interior = np.nonzero(port_of < 0)[0]
    m = len(interior)
    col_map = np.empty(N, dtype=np.int64)
    col_map[interior] = np.arange(m)
    col_map[port_of >= 0] = m + port_of[port_of >= 0]
    Mmap = sp.csr_matrix((np.ones(N), (np.arange(N), col_map)), shape=(N, m + P))
    Gr = (Mmap.T @ G @ Mmap).tocsr()
    ncomp, lab = csg.connected_components(Gr, directed=False)
    if len(set(lab[m:].tolist())) > 1:
        groups = {}
        for k in range(P):
            groups.setdefault(int(lab[m + k]), []).append(nodes[k])
        raise PexError(f"{w.name} ({w.lvs_net}): ports not connected on the grid: {list(groups.values())}")
    keep = np.nonzero(lab[:m] == lab[m])[0]   # interior cells of the ports' piece (drop islands)

    def reduce(Gr):
        """Port admittance matrix of the grid (Kron reduction onto the port nodes) and its blocks."""
        Gc = Gr.tocsc()
        Gii = Gc[keep][:, keep]
        Gip = Gc[keep][:, m:]
        Gpi = Gc[m:][:, keep]
        Gpp = Gc[m:, m:].toarray()
        if len(keep):
            lu = spl.splu(Gii.tocsc())
            X = lu.solve(Gip.toarray())
            return Gpp - (Gpi @ X), Gii, Gip, X, lu
        return Gpp, Gii, Gip, np.zeros((0, P)), None
    Y, Gii, Gip, X0, lu = reduce(Gr)
    pairs = [(a, b) for a in range(P) for b in range(a + 1, P) if Y[a, b] < -1e-12 * abs(Y[a, a])]
    other, tcs = [], {}
    extended = levels is not None or tc is not None
    if extended:   # the same entries, other values: arrays once, each entry's layer by index
        vals_a, rows_a, cols_a = np.asarray(vals), np.asarray(rows), np.asarray(cols)
        uniq, at = np.unique(np.asarray(grp), return_inverse=True)
    if tc is not None:
        # port potential fields on the kept interior cells and the ports; the temperature's change of conductance
        idx = np.concatenate([keep, m + np.arange(P)])
        phi = np.vstack([-X0, np.eye(P)])
        a_of = np.array([tc[g] if g < VIA_BASE else 0.0 for g in uniq])[at]
        dG = (Mmap.T @ sp.csr_matrix((vals_a * a_of, (rows_a, cols_a)), shape=(N, N)) @ Mmap).tocsr()
        dY = phi.T @ (dG[idx][:, idx] @ phi)
        tcs = {(nodes[a], nodes[b]): float(dY[a, b] / Y[a, b]) for a, b in pairs}
    if skin is not None and pairs:
        skin.update(skin_rise(edges, grids, sheet, Mmap, np.concatenate([keep, m + np.arange(P)]),
                              np.vstack([-X0, np.eye(P)]), Y, pairs, nodes))
    if levels:
        for sh, ct in levels:
            # each entry's conductance scales with its layer's typical / level value
            scale = np.array([sheet[g] / sh[g] if g < VIA_BASE else cut[g - VIA_BASE] / ct[g - VIA_BASE] for g in uniq])
            Gl = sp.csr_matrix((vals_a * scale[at], (rows_a, cols_a)), shape=(N, N))
            Yl = reduce((Mmap.T @ Gl @ Mmap).tocsr())[0]
            other.append({(nodes[a], nodes[b]): -1.0 / Yl[a, b] for a, b in pairs})
    if stack is None:
        base = [(nodes[a], nodes[b], -1.0 / Y[a, b], 0.0) for a, b in pairs]
        return (base, other, tcs) if extended else base
    # cell centres (um) for the current field
    cx = np.zeros(N)
    cy = np.zeros(N)
    for i, gr in grids.items():
        rr, cc = np.nonzero(gr["idx"] >= 0)
        ids = gr["idx"][rr, cc]
        cx[ids] = (gr["x0"] + (cc + 0.5) * gr["h"]) * 1e-3
        cy[ids] = (gr["y0"] + (rr + 0.5) * gr["h"]) * 1e-3
    # the port fields 'unit current in at port k, out at port 0' (the others open), k = 1 .. P-1: every pair's field
    # is a difference of two of them, so P - 1 solves give every pair's path (they reuse the typical grid's
    # factorisation, lu, from reduce above)
    pc = port_of >= 0
    Zr = np.linalg.inv(Y[1:, 1:])

    def fields():
        for k in range(1, P):
            vp = np.zeros(P)
            vp[1:] = Zr[:, k - 1]
            phi = np.zeros(N)
            phi[pc] = vp[port_of[pc]]
            if lu is not None:
                phi[interior[keep]] = -lu.solve(Gip @ vp)
            yield k, phi
    net_l = port_fields_inductance(edges, grids, fields(), cx, cy, sheet, stack, w.name, nodes)
    if inductance is not None:
        inductance.append(net_l)
    out = [(nodes[a], nodes[b], -1.0 / Y[a, b], net_l.pair(a, b)) for a, b in pairs]
    return (out, other, tcs) if extended else out


# ------------------------------------------------------------------------------------------------ wire R at RF
#: frequencies (Hz) of a wire element's R(f): the spiral model's ladder-fit set (0.1 to 20 GHz) and its f0
SKIN_F0 = 5.5e9
#: local strip widths (um) at which each metal's R_ac / R_dc is solved (interpolated in log w between them)
SKIN_W_UM = tuple(0.1 * 4000.0 ** (k / 32) for k in range(33))
#: an element whose R rises less than this by the top frequency keeps a plain resistor (its ladder would be noise)
SKIN_MIN_RISE = 0.005


def skin_freqs() -> list[float]:
    """The frequencies of skin_rise: the spiral model's FIT_F and SKIN_F0 (so fit_ladder sees them all)."""
    from .spiral import model as _m
    return sorted(set(_m.FIT_F) | {SKIN_F0})


def strip_ratio(f: float, w_um: float, layer: int, sheet: list[float], thick: dict) -> float:
    """R_ac / R_dc of an isolated strip of metal `layer`, w_um wide, at f: the spiral model's 2-D filament solution of
    one strip (otrex.spiral.calc.section_ratio with n = 1: skin effect and the current's crowding to the strip's
    edges), thickness from the kit's ITF (kit_stack), resistivity = sheet x thickness."""
    from .spiral import calc
    return calc.section_ratio(f, 1, float(w_um), 1.0, float(thick[layer]), float(sheet[layer]))


def _run_lengths(mask, axis: int):
    """Length (cells) of the run of True cells along `axis` through each cell of a 2-D mask (0 outside)."""
    import numpy as np
    m = mask if axis == 0 else mask.T
    prev = np.vstack([np.zeros((1, m.shape[1]), dtype=bool), m[:-1]])
    rid = np.cumsum((m & ~prev).ravel(order="F")).reshape(m.shape, order="F")   # one id per run, column by column
    rid[~m] = 0
    out = np.bincount(rid.ravel())[rid]
    out[~m] = 0
    return out if axis == 0 else out.T


def skin_rise(edges, grids, sheet, Mmap, idx, phi, Y, pairs, nodes, freqs=None, thick: dict | None = None) -> dict:
    """{(a, b): R_ab(f) / R_ab(DC) at freqs (default skin_freqs())} of a reduced grid. Each grid edge's resistance
    rises by its local strip's ratio (strip_ratio: its layer's thickness, and as width the shorter of the two runs of
    metal, along x and along y, through the edge's two cells - a wire's width whichever way the current turns in it,
    a plane's extent). The element's rise is that of its own path: 1 A in at port a, out at port b, the other ports
    open (as the partial inductance's current field), to first order in the edges' change (Tellegen: dR = sum of
    I_e^2 dR_e over the edges, from dY = Phi^T dG Phi of the same Kron reduction as tc1's) - exact where one ratio
    holds for the whole path, and never below 1 (a reduced multi-port element's own -1/dY_ab can fall with
    frequency: a shape of the reduction, not a resistance a ladder can carry). Vias keep their DC value. Current
    shared between parallel layers keeps its DC split (the proximity of one layer to another, and of a wire to other
    nets, is not modelled: each strip is isolated)."""
    import numpy as np
    import scipy.sparse as sp
    freqs = skin_freqs() if freqs is None else list(freqs)
    thick = thick or {i: t for i, (_, t) in kit_stack().items()}
    N = Mmap.shape[0]
    width = {}
    for i, gr in grids.items():   # the strip's width at each cell: the shorter of its vertical and horizontal runs
        ids = gr["idx"]
        m = ids >= 0
        wc = np.zeros(N)
        wc[ids[m]] = np.minimum(_run_lengths(m, 0), _run_lengths(m, 1))[m] * gr["h"] * 1e-3
        width[i] = wc
    lw = np.log(SKIN_W_UM)
    out = {(nodes[a], nodes[b]): np.ones(len(freqs)) for a, b in pairs}
    P = Y.shape[0]
    drive = {}
    for a, b in pairs:   # port potentials of 1 A from a to b, the other ports open (b at 0)
        others = [q for q in range(P) if q != b]
        rhs = np.zeros(len(others))
        rhs[others.index(a)] = 1.0
        vp = np.zeros(P)
        vp[others] = np.linalg.solve(Y[np.ix_(others, others)], rhs)
        drive[(a, b)] = vp
    # the ratio is interpolated linearly in log w between the nodes of SKIN_W_UM (evenly spaced in log w), so each
    # edge is shared between two nodes: dY(f) = sum over (layer, node) of (ratio(f, node) - 1) M[layer, node], with
    # M = Phi^T dG Phi of that node's edges at unit weight - one reduction per node in use, not per frequency
    step = lw[1] - lw[0]
    parts = {}
    for (i, A, B, direction) in edges:
        if not len(A):
            continue
        u = (np.log(np.clip(0.5 * (width[i][A] + width[i][B]), SKIN_W_UM[0], SKIN_W_UM[-1])) - lw[0]) / step
        j = np.minimum(np.floor(u).astype(np.int64), len(SKIN_W_UM) - 2)
        t = u - j
        for jj, wt in ((j, 1.0 - t), (j + 1, t)):
            for node in np.unique(jj):
                sel = (jj == node) & (wt > 0)
                if sel.any():
                    parts.setdefault((i, int(node)), []).append((A[sel], B[sel], wt[sel] / sheet[i]))
    M = {}
    for key, items in parts.items():
        A = np.concatenate([x[0] for x in items])
        B = np.concatenate([x[1] for x in items])
        g = np.concatenate([x[2] for x in items])
        rc = (np.concatenate([A, B, A, B]), np.concatenate([A, B, B, A]))
        dG = sp.csr_matrix((np.concatenate([g, g, -g, -g]), rc), shape=(N, N))
        dG = (Mmap.T @ dG @ Mmap).tocsr()
        M[key] = phi.T @ (dG[idx][:, idx] @ phi)
    for k, f in enumerate(freqs):
        if not M:
            break
        dY = sum((strip_ratio(f, SKIN_W_UM[j], i, sheet, thick) - 1.0) * Mk for (i, j), Mk in M.items())
        for a, b in pairs:
            vp = drive[(a, b)]
            out[(nodes[a], nodes[b])][k] = 1.0 + float(vp @ dY @ vp) / float(vp[a] - vp[b])
    return out


def skin_ladder(rise, f0: float = SKIN_F0):
    """(R1, L1, R2, L2) per ohm of DC resistance - the spiral model's R-L ladder form (otrex.spiral.model.fit_ladder:
    Rdc + (R1 || L1) + (R2 || L2)) fitted to an element's R(f) / R(DC) at skin_freqs() - or None when R rises less
    than SKIN_MIN_RISE by the top frequency. A fit off by more than the spiral model's LADDER_TOL is an error."""
    import numpy as np
    from .spiral import model as _m
    rise = np.asarray(rise, dtype=float)
    if not np.all(np.isfinite(rise)) or np.any(rise < 1 - 1e-6):
        raise PexError(f"wire R(f) / R(DC) {rise} is not a rise from DC")
    if rise.max() - 1.0 < SKIN_MIN_RISE:
        return None
    F = skin_freqs()
    lad, err = _m.fit_ladder(lambda f: float(np.interp(f, F, rise)), 1.0, f0)
    if not _m.ladder_ok(err):
        raise PexError(f"the R-L ladder follows a wire's R(f) only within {err:.1%} (> {_m.LADDER_TOL:.0%})")
    return lad


def skin_lines(k: int, a: str, lad, r: float, r_min: float, r_max: float, tc1: float) -> tuple[list, str, float]:
    """Netlist lines of element k's skin ladder from node a ((R1 || L1) + (R2 || L2), per ohm values of skin_ladder
    times the element's DC R), the node it ends on, and its internal inductance L1 + L2 (to be taken from the series
    partial inductance, which is the DC value). Its resistors follow the RC corner and the temperature as the DC
    resistor does (each scaled by the element's level ratio, its tc1): all R scaled by k with the L fixed gives
    k Z(f / k), as a conductor's internal impedance scales with its resistivity. No ladder: ([], a, 0)."""
    if lad is None:
        return [], a, 0.0
    R1, L1, R2, L2 = (v * r for v in lad)
    lines, node = [], a
    for s, (R, L) in enumerate(((R1, L1), (R2, L2))):
        nxt = f"sk{k}_{s}"
        rx = r_expression(R * max(r_min, 1e-4) / max(r, 1e-4), R, R * max(r_max, 1e-4) / max(r, 1e-4))
        lines += [f"RS{k}_{s} {node} {nxt} {rx} tc1={tc1:.6g}", f"LS{k}_{s} {node} {nxt} {L:.6g}"]
        node = nxt
    return lines, node, L1 + L2


#: block (um) over which the grid's edge currents are gathered into current filaments for the inductance sums, and
#: the most blocks of one net (a larger net takes coarser blocks: the kernel is O(filaments^2))
L_BLOCK_UM = 4.0
L_MAX_BLOCKS = 3000
#: the coarser filaments of a net for the mutual inductance between nets (one kernel per pair of nets)
L_MAX_BLOCKS_MUTUAL = 600
#: mutual inductance between nets is written (a K line) where |k| = M / sqrt(L1 L2) reaches K_MIN: the issue's stated
#: fraction; below it the coupling moves a loop's inductance by less than 2 k of the smaller branch's
K_MIN = 0.02
#: couplings inside one net below this |k| are left out: a pair's path L then moves by less than 0.2 %
K_MIN_NET = 1e-3
#: a port branch inductance below this is left out (its port joins the R mesh directly)
L_MIN_H = 1e-15
MU0 = 4e-7 * math.pi


def bar_inductance(length_um: float, width_um: float, thick_um: float) -> float:
    """Partial self-inductance (H) of a straight rectangular bar (Grover's formula)."""
    l, wt = length_um * 1e-6, (width_um + thick_um) * 1e-6
    return MU0 * l / (2 * math.pi) * (math.log(2 * l / wt) + 0.5 + 0.2235 * wt / l)


@dataclass
class Filaments:
    """Straight current filaments of a wire net's port current fields: the grid's edge currents gathered per block,
    layer and direction. Each filament has its current-weighted centroid, its length and width from the weighted
    spread of its edges along and across the current (a uniform ribbon of width w has variance w^2 / 12), its layer's
    thickness, and one current moment (A um) per port field (columns of `mom`)."""
    d: object        # 0: current along x, 1: along y
    x: object        # centroid (um)
    y: object
    z: object        # layer mid-height (um)
    t: object        # layer thickness (um)
    wgt: object      # sum of |I| h over the port fields (the centroid's weight; A um)
    s_al: object     # weighted variance along the current (um^2)
    s_ac: object     # weighted variance across it, in plane (um^2)
    mom: object      # (filaments, fields) current moments, A um

    @property
    def length(self):
        import numpy as np
        return np.sqrt(12 * self.s_al)

    @property
    def width(self):
        import numpy as np
        return np.sqrt(12 * self.s_ac)

    def coarsened(self, max_n: int, block_um: float):
        """The same current in fewer, longer filaments (moments added; centroid and spreads combined by the parallel
        axis rule), blocks growing by 1.5 until at most max_n remain."""
        import numpy as np
        if len(self.d) <= max_n:
            return self
        B = block_um
        lay = np.round(self.z * 1000).astype(np.int64)
        while True:
            B *= 1.5
            ix, iy = np.floor(self.x / B).astype(np.int64), np.floor(self.y / B).astype(np.int64)
            key = np.stack([self.d, lay, ix - ix.min(), iy - iy.min()], axis=1)
            uniq, inv = np.unique(key, axis=0, return_inverse=True)
            if len(uniq) <= max_n:
                break
        inv = inv.ravel()
        n = len(uniq)
        W = np.bincount(inv, weights=self.wgt, minlength=n)
        Ws = np.where(W > 0, W, 1.0)
        x = np.bincount(inv, weights=self.wgt * self.x, minlength=n) / Ws
        y = np.bincount(inv, weights=self.wgt * self.y, minlength=n) / Ws
        al = np.where(self.d == 0, self.x - x[inv], self.y - y[inv])
        ac = np.where(self.d == 0, self.y - y[inv], self.x - x[inv])
        s_al = np.bincount(inv, weights=self.wgt * (self.s_al + al ** 2), minlength=n) / Ws
        s_ac = np.bincount(inv, weights=self.wgt * (self.s_ac + ac ** 2), minlength=n) / Ws
        first = np.zeros(n, dtype=np.int64)
        first[inv[::-1]] = np.arange(len(inv))[::-1]
        mom = np.zeros((n, self.mom.shape[1]))
        np.add.at(mom, inv, self.mom)
        return Filaments(uniq[:, 0], x, y, self.z[first], self.t[first], W, s_al, s_ac, mom)


def _g2(u, rho):
    """Second antiderivative of 1 / sqrt(u^2 + rho^2) in u."""
    import numpy as np
    return u * np.arcsinh(u / rho) - np.sqrt(u * u + rho * rho)


def filament_kernel(fa: Filaments, fb: Filaments, chunk: int = 400):
    """(na, nb) matrix K (H per (A um)^2) with M = mom_a^T K mom_b the mutual partial inductance of the two current
    distributions. Filaments in x couple to filaments in x, y to y (Neumann: orthogonal segments do not couple). The
    double integral of 1/r over two parallel segments is taken in closed form (Grover's parallel-filament form: the
    second antiderivative _g2 at the four end offsets), at the lateral distance sqrt(dq^2 + dz^2 + g_a g_b) where g is
    the geometric mean distance of a filament's rectangular section from itself (0.2235 (w + t)): for a filament with
    itself that is Grover's bar formula, and a line cut into collinear blocks sums to the whole line's value (the
    integral is additive); far apart it is m_a m_b / d."""
    import numpy as np
    K = np.zeros((len(fa.d), len(fb.d)))
    la, lb = fa.length, fb.length
    ga, gb = 0.2235 * (fa.width + fa.t), 0.2235 * (fb.width + fb.t)
    for d in (0, 1):
        ia, ib = np.nonzero(fa.d == d)[0], np.nonzero(fb.d == d)[0]
        if not len(ia) or not len(ib):
            continue
        pa, qa = (fa.x, fa.y) if d == 0 else (fa.y, fa.x)
        pb, qb = (fb.x, fb.y) if d == 0 else (fb.y, fb.x)
        for s0 in range(0, len(ia), chunk):
            r = ia[s0:s0 + chunk]
            rho = np.sqrt((qa[r, None] - qb[None, ib]) ** 2 + (fa.z[r, None] - fb.z[None, ib]) ** 2
                          + ga[r, None] * gb[None, ib])
            s = pb[None, ib] - pa[r, None]
            h1, h2 = la[r, None] / 2, lb[None, ib] / 2
            di = _g2(s + h1 + h2, rho) - _g2(s + h1 - h2, rho) - _g2(s - h1 + h2, rho) + _g2(s - h1 - h2, rho)
            K[np.ix_(r, ib)] = 1e-7 * 1e-6 * di / (la[r, None] * lb[None, ib])
    return K


@dataclass
class NetInductance:
    """The partial inductance of one wire net, referred to one of its ports (`ref`): L[a, b] (P x P, H; row and
    column `ref` zero) = the mutual partial inductance of the current fields 'unit current in at port a, out at ref'
    and 'in at b, out at ref' (the other ports open). The path inductance between any two ports is
    (e_a - e_b)^T L (e_a - e_b) (fields superpose). `fil` holds the fields' filaments (columns: ports, the ref's zero)
    for the coupling to other nets; `elements` the indices of the net's R elements in wire_resistors' list."""
    net: str
    nodes: list
    ref: int
    L: object
    fil: Filaments | None = None
    elements: list = field(default_factory=list)

    def pair(self, a: int, b: int) -> float:
        return float(self.L[a, a] + self.L[b, b] - 2 * self.L[a, b])


def port_fields_inductance(edges, grids, fields, cx, cy, sheet, stack, name="", nodes=()):
    """NetInductance of a net from its grid edges and the potential fields (a generator of (port index, phi) for every
    port but port 0, unit current in at that port and out at port 0)."""
    import numpy as np
    groups = [(i, A, Bc, direction) for (i, A, Bc, direction) in edges if len(A)]
    P = len(nodes)
    if not groups:
        return NetInductance(name, list(nodes), 0, np.zeros((P, P)))
    EX, EY, LAY, DIR, H = [], [], [], [], []
    for (i, A, Bc, direction) in groups:
        h_um = grids[i]["h"] * 1e-3
        EX.append(0.5 * (cx[A] + cx[Bc]))
        EY.append(0.5 * (cy[A] + cy[Bc]))
        LAY.append(np.full(len(A), i))
        DIR.append(np.full(len(A), direction))
        H.append(np.full(len(A), h_um))
    EX, EY, LAY, DIR, H = (np.concatenate(v) for v in (EX, EY, LAY, DIR, H))
    B = L_BLOCK_UM
    while True:   # coarser blocks for a large net
        ix, iy = np.floor(EX / B).astype(np.int64), np.floor(EY / B).astype(np.int64)
        x0, y0 = ix.min(), iy.min()
        nx, ny = int(ix.max() - x0) + 1, int(iy.max() - y0) + 1
        flat, inv = np.unique((LAY.astype(np.int64) * nx + (ix - x0)) * ny + (iy - y0), return_inverse=True)
        if len(flat) <= L_MAX_BLOCKS:
            break
        B *= 1.5
    fid = 2 * inv.ravel() + DIR
    nf = 2 * len(flat)
    mom = np.zeros((nf, P))
    wgt_e = np.zeros(len(EX))
    for k, phi in fields:
        cur = []
        for (i, A, Bc, direction) in groups:
            cur.append((phi[A] - phi[Bc]) / sheet[i])
        cur = np.concatenate(cur) * H          # A um per edge
        mom[:, k] = np.bincount(fid, weights=cur, minlength=nf)
        wgt_e += np.abs(cur)
    W = np.bincount(fid, weights=wgt_e, minlength=nf)
    live = W > 1e-9 * W.max() if W.max() > 0 else W > 0
    Ws = np.where(W > 0, W, 1.0)
    x = np.bincount(fid, weights=wgt_e * EX, minlength=nf) / Ws
    y = np.bincount(fid, weights=wgt_e * EY, minlength=nf) / Ws
    al = np.where(DIR == 0, EX - x[fid], EY - y[fid])
    ac = np.where(DIR == 0, EY - y[fid], EX - x[fid])
    # each edge stands for a segment h long (cell centre to cell centre) and a strip h wide
    s_al = np.bincount(fid, weights=wgt_e * (al ** 2 + H ** 2 / 12), minlength=nf) / Ws
    s_ac = np.bincount(fid, weights=wgt_e * (ac ** 2 + H ** 2 / 12), minlength=nf) / Ws
    lay_f = np.zeros(nf, dtype=np.int64)
    lay_f[fid] = LAY
    z = np.array([stack[int(i)][0] + stack[int(i)][1] / 2 for i in lay_f])
    t = np.array([stack[int(i)][1] for i in lay_f])
    dirs = np.arange(nf) % 2
    fil = Filaments(dirs[live], x[live], y[live], z[live], t[live], W[live], s_al[live], s_ac[live], mom[live])
    K = filament_kernel(fil, fil)
    Lm = fil.mom.T @ K @ fil.mom
    Lm = 0.5 * (Lm + Lm.T)
    # a Gram matrix of independent fields is positive definite; the lumped kernel may leave round-off below zero
    ev, V = np.linalg.eigh(Lm[1:, 1:]) if P > 1 else (np.zeros(0), np.zeros((0, 0)))
    if len(ev) and ev.min() < 0:
        ev = np.clip(ev, 0, None)
        Lm[1:, 1:] = (V * ev) @ V.T
    # the reference: the port whose branches are shortest in all (sum of the ports' path L to it)
    diag = np.diag(Lm)
    cost = diag.sum() - 2 * Lm.sum(axis=0) + P * diag
    r = int(np.argmin(cost))
    T = np.eye(P)
    T[:, r] -= 1.0                      # column a of T^T: e_a - e_r
    Lr = T @ Lm @ T.T
    Lr[r, :] = 0.0
    Lr[:, r] = 0.0
    fil.mom = fil.mom @ T.T
    return NetInductance(name, list(nodes), r, Lr, fil)


def net_mutuals(nets: list, k_min: float = K_MIN) -> list:
    """[(net index a, port a, net index b, port b, M in H)] between the port branches of different nets whose
    coupling coefficient |M| / sqrt(L_a L_b) reaches k_min, from each net's coarsened filaments. A pair of nets
    whose point-current bound |M| <= 1e-7 sum|m_a| sum|m_b| / gap cannot reach k_min is not computed."""
    import numpy as np
    coarse = []
    for n in nets:
        if n.fil is None or len(n.fil.d) == 0:
            coarse.append(None)
            continue
        c = n.fil.coarsened(L_MAX_BLOCKS_MUTUAL, L_BLOCK_UM)
        half = np.maximum(c.length, c.width) / 2
        box = (np.min(c.x - half), np.min(c.y - half), np.max(c.x + half), np.max(c.y + half))
        coarse.append((c, box, np.abs(c.mom).sum(axis=0)))
    out = []
    for qa in range(len(nets)):
        for qb in range(qa + 1, len(nets)):
            if coarse[qa] is None or coarse[qb] is None:
                continue
            (ca, ba, sa), (cb, bb, sb) = coarse[qa], coarse[qb]
            La, Lb = np.diag(nets[qa].L), np.diag(nets[qb].L)
            pa = [k for k in range(len(La)) if La[k] > L_MIN_H]
            pb = [k for k in range(len(Lb)) if Lb[k] > L_MIN_H]
            if not pa or not pb:
                continue
            gap = max(ba[0] - bb[2], bb[0] - ba[2], ba[1] - bb[3], bb[1] - ba[3], 0.0)
            if gap > 0:
                bound = 1e-7 * 1e-6 * np.outer(sa[pa], sb[pb]) / gap
                if np.all(bound < k_min * np.sqrt(np.outer(La[pa], Lb[pb]))):
                    continue
            M = ca.mom[:, pa].T @ filament_kernel(ca, cb) @ cb.mom[:, pb]
            k = M / np.sqrt(np.outer(La[pa], Lb[pb]))
            for i, j in zip(*np.nonzero(np.abs(k) >= k_min)):
                out.append((qa, pa[i], qb, pb[j], float(M[i, j])))
    return out


def wire_resistors(wires: list[WireNet], sheet: list[float], cut: list[float], via_area_um2: dict,
                   stack: dict | None = None, corners: dict | None = None, inductance: list | None = None,
                   skin: dict | None = None) -> list:
    """[(node a, node b, ohm, henry)] of every wire net (grid_resistors between its ports); a net with fewer than
    two port nodes needs none. With `corners` (resistance_sets()), each element becomes
    (a, b, ohm at typ, henry, ohm at min, ohm at max, tc1): the same grid reduced once per level, tc1 from the
    typical solution; `sheet`, `cut` are then the typical ones. With `stack` and an `inductance` list, each net's
    NetInductance is appended to it, its `elements` the indices of the net's elements in the returned list. With
    `skin` (a dict, with `corners`), it is filled with each element's R(f) / R(DC) (grid_resistors, skin_rise)."""
    out = []
    names = ("min", "max")
    for w in wires:
        first, held = len(out), [] if inductance is not None else None
        if corners is None:
            out += grid_resistors(w, sheet, cut, via_area_um2, stack, inductance=held)
        else:
            base, tabs, tcs = grid_resistors(w, sheet, cut, via_area_um2, stack,
                                             levels=[corners[lv] for lv in names], tc=corners["tc1"], inductance=held,
                                             skin=skin)
            for a, b, r, ind in base:
                lo, hi = (tab[(a, b)] for tab in tabs)
                out.append((a, b, r, ind, lo, hi, tcs[(a, b)]))
        for nl in held or []:
            nl.elements = list(range(first, len(out)))
            inductance.append(nl)
    return out


def inductor_lines(res: list, nets: list, find=lambda n: n, mutuals: list | None = None):
    """(R lines' node map, inductor and K lines, notes) of the nets' partial inductance (NetInductance list, from
    wire_resistors) - the consistent assembly of a multi-port net (see the module docstring):

    - each port a other than the net's reference port gets a branch inductor LP (L[a, a]: its path inductance to the
      reference) from its node to an inner node; the net's Kron-reduced R mesh joins the inner nodes (the reference's
      own node stands for its inner one);
    - the branches of one net are coupled by K lines (k = L[a, b] / sqrt(L[a, a] L[b, b])): between ports a and b the
      network's impedance is then R_ab + j w (L[a, a] + L[b, b] - 2 L[a, b]) at every frequency - the Kron
      resistance and the path inductance of the grid's current field for that pair, exactly (the port currents flow
      through their own branches whatever the R mesh does with them);
    - `mutuals` (net_mutuals) couple branches of different nets: K lines with k = M / sqrt(L_a L_b).

    Returns ({(net index, port node): inner node}, lines, notes); `find` maps a node to its alias in the netlist. The
    inductance matrix of all the branches written is checked positive semi-definite (a non-passive set of K lines
    would be a source of energy): if the couplings between nets break it they are scaled down until it holds, and
    that is noted."""
    import numpy as np
    inner, names, lines, notes = {}, {}, [], []
    vals = []
    for q, nl in enumerate(nets):
        for k, node in enumerate(nl.nodes):
            if k == nl.ref or nl.L[k, k] <= L_MIN_H:
                continue
            name = f"LP{len(vals)}"
            inner[(q, node)] = f"lp{len(vals)}"
            names[(q, k)] = (name, len(vals))
            vals.append(float(nl.L[k, k]))
            lines.append(f"{name} {find(node)} {inner[(q, node)]} {nl.L[k, k]:.9g}")
    n = len(vals)
    Lmat = np.diag(vals) if n else np.zeros((0, 0))
    pairs_in, pairs_out = [], []
    for q, nl in enumerate(nets):
        ks = [k for k in range(len(nl.nodes)) if (q, k) in names]
        for i, a in enumerate(ks):
            for b in ks[i + 1:]:
                c = nl.L[a, b] / math.sqrt(nl.L[a, a] * nl.L[b, b])
                if abs(c) >= K_MIN_NET:
                    pairs_in.append((names[(q, a)], names[(q, b)], float(nl.L[a, b])))
    for qa, a, qb, b, m in mutuals or []:
        if (qa, a) in names and (qb, b) in names:
            pairs_out.append((names[(qa, a)], names[(qb, b)], m))
    for (_, i), (_, j), m in pairs_in:
        Lmat[i, j] = Lmat[j, i] = m
    scale = 1.0
    for _ in range(40):
        Lt = Lmat.copy()
        for (_, i), (_, j), m in pairs_out:
            Lt[i, j] = Lt[j, i] = scale * m
        d = np.sqrt(np.diag(Lt)) if n else np.zeros(0)
        if not n or np.linalg.eigvalsh(Lt / np.outer(d, d)).min() >= -1e-9:
            break
        scale *= 0.8
    else:
        scale = 0.0
    if pairs_out and scale < 1.0:
        notes.append(f"couplings between nets scaled by {scale:.3g} to keep the inductance matrix passive")
    for (na, i), (nb, j), m in pairs_in + [(a, b, scale * m) for a, b, m in pairs_out]:
        c = max(-0.999999, min(0.999999, m / math.sqrt(vals[i] * vals[j])))
        if c != 0.0:
            # 9 digits: a pair's path L is a difference of branch terms (La + Lb - 2 k sqrt(La Lb))
            lines.append(f"K{na[1:]}_{nb[2:]} {na} {nb} {c:.9g}")
    return inner, lines, notes


def rl_lines(res: list, nets: list, find=lambda n: n, mutuals: list | None = None, ladders: dict | None = None):
    """(lines, inductors, K lines, skin ladders, notes): the wire resistors of `res` (wire_resistors with corners) -
    each at the deck's RC level (otrex_rc_r, rc_params) and with its tc1 about TNOM = 27 C - between the inner nodes
    of their net's port branches, each with its skin/crowding ladder in series where `ladders` holds one
    (skin_ladder, keyed by the element's two port nodes), then the branch inductors and their K lines
    (inductor_lines). Elements whose two ends are one node (find) are left out.

    The ladder's internal inductance (its L1 + L2, the DC internal inductance of the element's path) is also in the
    filaments' self terms of the port branches (Grover's bar formula holds the internal part at uniform current):
    with the coupled-star assembly it cannot be taken out of one element's path, so it is counted twice on laddered
    elements - at most the uniform-current internal inductance, mu0 l / (8 pi) (50 pH per mm of line), a few per cent
    of a route's partial inductance (README, extraction accuracy)."""
    inner, llines, notes = inductor_lines(res, nets, find, mutuals)
    net_of = {e: q for q, nl in enumerate(nets) for e in nl.elements}
    lines, n_skin = [], 0
    for k, (a0, b0, r, ind, r_min, r_max, tc1) in enumerate(res):
        if find(a0) == find(b0):
            continue
        q = net_of.get(k)
        a, b = inner.get((q, a0), find(a0)), inner.get((q, b0), find(b0))
        sk, a, _ = skin_lines(k, a, (ladders or {}).get((a0, b0)), r, r_min, r_max, tc1)
        lines += sk
        n_skin += bool(sk)
        val = f"{r_expression(max(r_min, 1e-4), max(r, 1e-4), max(r_max, 1e-4))} tc1={tc1:.6g}"
        lines.append(f"RP{k} {a} {b} {val}")
    n_l = sum(1 for ln in llines if ln.startswith("L"))
    n_k = sum(1 for ln in llines if ln.startswith("K"))
    return lines + llines, n_l, n_k, n_skin, notes


def via_cut_areas(vias: dict) -> dict:
    """Area of one cut (um2) per via layer: the most common cut size drawn (a via array is many such cuts)."""
    from collections import Counter
    out = {}
    for j, r in vias.items():
        sizes = Counter()
        for p in r.each():
            b = p.bbox()
            sizes[(b.width(), b.height())] += 1
        if sizes:
            (wd, ht), _ = sizes.most_common(1)[0]
            out[j] = wd * ht * 1e-6
    return out


# ------------------------------------------------------------------------------------------------ wire C (Magic)
#: the same-net TopMetal2 over a MIM is left out of the C copy only this far (um) inside the plate's edge: the strip
#: along the edge stays, so the TopMetal2's fringe out past the plate to the substrate and its neighbours is kept
#: (left out to the edge, rfin read 34 % under the hand model of otrex/pexcheck.py)
SHIELD_INSET_UM = 2.0


def cap_copy(metals: dict, vias: dict, wires: list[WireNet], mim=None) -> tuple[dict, dict]:
    """The wires-only copy that Magic extracts for C ({metal index: Region}, {via index: Region}): the wiring less
    the top-plate stack of every MIM, whose capacitance the cap_cmim model carries or which the plate shields -

    * TopMetal1 over MIM (the top plate's own metal: its area over the Metal5 bottom plate is the cap itself);
    * every TopVia2 cut over MIM (Magic's via6 is a contact that counts as TopMetal1 too: a via array on the plate
      put the plate's TopMetal1 back cut by cut, with the fringe of every cut's edges to the bottom plate);
    * TopMetal2 over a MIM whose top plate is of the TopMetal2's own wire net (a finger on its plate): the plate and
      its TopMetal1 (same net, left out above) lie between it and the Metal5 bottom plate, so it couples to no other
      conductor below; left in, Magic would see it straight over the bottom plate (TopMetal2-Metal5 overlap). A
      strip SHIELD_INSET_UM wide along the plate's edge stays, for its fringe out past the plate.
    TopMetal2 of another net crossing a MIM stays (it couples to the plate)."""
    import klayout.db as kdb
    tm1, tm2 = (next(k for k, (n, _) in enumerate(METALS) if n == nm) for nm in ("TopMetal1", "TopMetal2"))
    tv2 = next(j for j, (n, *_) in enumerate(VIAS) if n == "TopVia2")
    mim = mim if mim is not None else kdb.Region()
    shielded = kdb.Region()
    for w in wires:
        if tm1 in w.layers and tm2 in w.layers:
            plates = mim.interacting(w.layers[tm1])   # the MIMs whose top plate is this net's
            if not plates.is_empty():
                shielded += w.layers[tm2] & plates.sized(-int(round(SHIELD_INSET_UM * 1000)))
    cmetals = {i: (r - mim if i == tm1 else r - shielded if i == tm2 else r) for i, r in metals.items()}
    cvias = {j: (r.not_overlapping(mim) if j == tv2 else r) for j, r in vias.items()}
    return cmetals, cvias


def magic_caps(metals: dict, vias: dict, wires: list[WireNet], work: Path, dbu: float = 0.001,
               mim=None) -> tuple[dict, list]:
    """Write the labelled wires-only copy, extract it with Magic (kit tech, style ngspice()), and return
    ({wire net name: C to substrate in F}, [(wire a, wire b, C in F)]). The top-plate stack of every MIM in `mim`
    is left out (cap_copy): the cap_cmim model carries the plate-to-plate capacitance."""
    import klayout.db as kdb
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.dbu = dbu
    top = ly.create_cell("WIRES")
    cmetals, cvias = cap_copy(metals, vias, wires, mim)
    for i, (_, lt) in enumerate(METALS):
        top.shapes(ly.layer(*lt)).insert(cmetals[i])
    for j, (_, lt, _, _) in enumerate(VIAS):
        top.shapes(ly.layer(*lt)).insert(cvias[j])
    # every connected piece of this copy gets a label naming its wire net (the plate stacks are gone here, so a
    # wire net may fall into several pieces); Magic names each node by its label
    names = {}
    for k, piece in enumerate(wire_nets(cmetals, cvias)):
        owner = None
        for w in wires:
            if any(not (piece.layers[i] & w.layers[i]).is_empty() for i in piece.layers
                   if i < VIA_BASE and i in w.layers):
                owner = w
                break
        if owner is None:
            raise PexError(f"wires-only copy: a metal piece at {next(iter(piece.layers.values())).bbox()} belongs "
                           "to no wire net")
        i = min(q for q in piece.layers if q < VIA_BASE)
        polys = list(piece.layers[i].each())
        conv = kdb.Region(polys[0]).decompose_convex()
        first = next(iter(conv))
        box = (first if isinstance(first, kdb.Polygon) else first.polygon).bbox()
        label = f"{owner.name.upper()}P{k}"
        names[label] = owner.name
        top.shapes(ly.layer(METALS[i][1][0], LABEL_DT)).insert(kdb.Text(label, kdb.Trans(box.center())))
    gds = work / "wires.gds"
    ly.write(str(gds))
    tcl = work / "extract_c.tcl"
    tcl.write_text(f"gds read {gds}\nload WIRES\nselect top cell\nextract style ngspice()\n"
                   "extract all\nquit -noprompt\n")
    rc = _kit.kit() / "libs.tech/magic/ihp-sg13g2.magicrc"
    cmd = [_kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)]
    # no wall-clock limit: `extract all` on a finite wires-only layout ends by itself (extresist, the step that
    # crashes on multi-port nets here, is not run); a hang could only be a fault of Magic itself, and is not cut
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True, env=_kit.spice_env())
    (work / "magic.log").write_text(p.stdout + p.stderr)
    ext = work / "WIRES.ext"
    if p.returncode != 0 or not ext.is_file():
        raise PexError(f"Magic extraction of {gds} failed (exit {p.returncode}, no {ext.name}); see {work}/magic.log")
    return parse_ext(ext.read_text(), names)


def parse_ext(text: str, names: dict) -> tuple[dict, list]:
    """Node C (aF -> F) and coupling caps of a Magic .ext; node names mapped through `names` (label -> wire net).
    An unlabelled node with metal on it means a wire net was missed: an error, not a silent drop."""
    m = re.search(r"^scale\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not m:
        raise PexError("Magic .ext without a scale line")
    cscale = float(m.group(2)) * 1e-18
    csub, coup = {}, []
    for line in text.splitlines():
        if line.startswith("node "):
            f = line.split()
            label, c = f[1].strip('"'), float(f[3]) * cscale
            if label not in names:
                raise PexError(f"Magic node {label} is no labelled wire net (C {c * 1e15:.3f} fF)")
            csub[names[label]] = csub.get(names[label], 0.0) + c
        elif line.startswith("cap "):
            f = line.split()
            a, b = f[1].strip('"'), f[2].strip('"')
            if a not in names or b not in names:
                raise PexError(f"Magic coupling cap between unlabelled nodes {a} / {b}")
            coup.append((names[a], names[b], float(f[3]) * cscale))
    if not csub:
        raise PexError("Magic .ext holds no nodes")
    return csub, coup


# ------------------------------------------------------------------------------------------------ assembly
#: kit device classes as KLayout's LVS extracts them -> (terminal order of the ngspice model, parameter text)
DEVICE_FORMS = {
    "npn13G2": (("C", "B", "E", "S"), lambda p: f"npn13G2 Nx={int(round(p['Nx']))} mm_ok=1"),
    "rppd": (("rppd_1", "rppd_2", "rppd_sub"),
             lambda p: f"rppd w={p['w']:.4g}e-6 l={p['l']:.4g}e-6 b={int(round(p.get('b', 0)))} mm_ok=1"),
    "rsil": (("rsil_1", "rsil_2", "rsil_sub"),
             lambda p: f"rsil w={p['w']:.4g}e-6 l={p['l']:.4g}e-6 b={int(round(p.get('b', 0)))} mm_ok=1"),
    "cap_cmim": (("mim_top", "mim_btm"), lambda p: f"cap_cmim w={p['w']:.4g}e-6 l={p['l']:.4g}e-6 mm_ok=1"),
    "sg13_lv_nmos": (("D", "G", "S", "B"),
                     lambda p: f"sg13_lv_nmos w={p['W']:.4g}e-6 l={p['L']:.4g}e-6 ng={int(round(p.get('ng', 1) or 1))} mm_ok=1"),
    "sg13_lv_pmos": (("D", "G", "S", "B"),
                     lambda p: f"sg13_lv_pmos w={p['W']:.4g}e-6 l={p['L']:.4g}e-6 ng={int(round(p.get('ng', 1) or 1))} mm_ok=1"),
}


class _Alias:
    def __init__(self):
        self.p = {}

    def find(self, a):
        while self.p.get(a, a) != a:
            a = self.p[a]
        return a

    def join(self, a, b, keep=None):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            if keep == rb:
                self.p[ra] = rb
            else:
                self.p[rb] = ra


def spiral_match(params: dict, spirals: dict, tol: float = 0.01) -> str:
    """The spiral model whose drawn geometry (w, s, inner d, turns) is that of an extracted `inductor`."""
    for name, (w, s, d, n) in spirals.items():
        if int(round(params.get("nr_r", -1))) == int(n) and all(
                abs(params.get(k, -1) - v) <= tol * max(abs(v), 1e-9) for k, v in (("w", w), ("s", s), ("d", d))):
            return name
    raise PexError(f"extracted inductor {params} matches no spiral model {sorted(spirals)}; "
                   "run `make spirals` for the geometries drawn")


@dataclass
class Extraction:
    text: str
    n_res: int
    n_cap: int
    c_total: float
    wires: int
    notes: list
    n_ind: int = 0
    n_k: int = 0             # K lines: couplings of the port branch inductors (within and between nets)
    cached: bool = False     # served by the extraction cache (run_block): the same inputs were extracted before


def extract(gds: Path, top: str, lvsdb: Path, pins: list[str], subckt: str, work: Path,
            spirals: dict | None = None, substrate: str = "vss", with_r: bool = True, with_c: bool = True,
            with_l: bool = True) -> Extraction:
    """The extracted subcircuit `subckt` (pins in the schematic's order). with_r/with_c=False leave the wire R
    (nodes of one net joined) or C out: the devices-only form that must reproduce the schematic."""
    view = lvs_view(lvsdb, gds, top)
    metals, vias, dbu, labels, mim = wires_only(gds, top)
    wires = wire_nets(metals, vias)
    assign_lvs_nets(view, wires)
    tports, merged = terminal_ports(view, wires)
    pports = pin_ports(view, wires, labels, pins)
    missing = [p for p in pins if p not in pports]
    if missing:
        raise PexError(f"{lvsdb}: pins {missing} are not pins of the layout circuit {top}")
    notes = []
    al = _Alias()
    # overlapping terminal ports are one node: rename them in the wire nets before the R grid sees them
    for a, b in merged:
        al.join(b, a, keep=None)
    if merged:
        for w in wires:
            w.ports = [(al.find(nd), k, i, sh) for nd, k, i, sh in w.ports]
        notes.append(f"{len(merged)} overlapping terminal ports merged (shared metal of neighbouring devices)")
    # every net's ports in an order of their geometry alone (layer, then the piece's box and outline): KLayout's LVS
    # gives its devices in an order (and names) that changes from run to run, and a net's port 0 is the return of
    # its partial-inductance fields (fields, the reference's clipping, the K lines kept at K_MIN) and carries the
    # net's coupling C - in LVS order two extractions of one layout differed by up to 0.003 in k and 0.15 dB in the
    # mixer's LO-IF leakage
    for w in wires:
        w.ports.sort(key=_port_order)
    for p, node in pports.items():
        if node != p:
            notes.append(f"pin {p}: no label on metal of its net - tied to the net's hub")
            al.join(p, node, keep=p)
    # one main node per LVS net: its pin if it has one, else its first port node; every port node of a net is
    # joined to it when wire R is off, and a hub node (terminal with no metal) always
    main = {}
    for w in wires:
        if w.lvs_net is None or not w.ports:
            continue
        pin = next((p for p in pports if net_key(_pin_net(view, p)) == w.lvs_net), None)
        main.setdefault(w.lvs_net, pin or w.ports[0][0])
    nets_multi = {}
    for w in wires:
        if w.lvs_net and w.ports:
            nets_multi.setdefault(w.lvs_net, []).append(w)
    for net, ws in nets_multi.items():
        if len(ws) > 1:
            notes.append(f"net {net}: {len(ws)} metal pieces joined through non-metal layers - tied at one node")
            for w in ws:
                al.join(main[net], w.ports[0][0], keep=main[net])
    # each net's main node carries the schematic's name of the net (from the LVS cross-reference), so benches that
    # probe internal nodes (e.g. v(xmix.c1)) find them in the extracted netlist too
    for net, sname in schematic_names(view).items():
        if net in main and sname and main[net] not in pports and not re.match(r"^\$", sname):
            al.join(sname, main[net], keep=sname)
            main[net] = sname
    hub_of = {_node(k, "hub"): k for k in main}
    for (dev, term), node in tports.items():
        if node in hub_of:
            al.join(main[hub_of[node]], node, keep=main[hub_of[node]])
    res, inds, ladders = [], [], {}
    if with_r:
        sets = resistance_sets()
        sheet, cut = sets["typ"]
        rises = {}
        res = wire_resistors(wires, sheet, cut, via_cut_areas(vias), kit_stack() if with_l else None, corners=sets,
                             inductance=inds, skin=rises)
        ladders = {ab: skin_ladder(v) for ab, v in rises.items()}
    else:
        for w in wires:
            for node, *_ in w.ports:
                al.join(w.ports[0][0], node, keep=main.get(w.lvs_net, w.ports[0][0]))
    # devices, in the order of their class and place and named by it: KLayout's LVS gives them in an order (and with
    # names) that changes from run to run, and the kit's mismatch draws (`*_mismatch`, Monte Carlo) go to the
    # instances in netlist order - in LVS order the extracted mixer's worst-of-Monte-Carlo LO-IF leakage moved by
    # 0.15 dB between two extractions of one layout
    lines = []
    for k, d in enumerate(sorted(view.circuit.each_device(), key=lambda d: _device_order(view, d))):
        cls = d.device_class().name
        params = {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()}
        nodes = {t.name: tports.get((d.expanded_name(), t.name)) for t in d.device_class().terminal_definitions()}
        nm = f"_{k + 1}"
        if cls == "inductor":
            if not spirals:
                raise PexError("the layout holds an inductor but no spiral models were given")
            model = spiral_match(params, spirals)
            order = [n for n in nodes if n.upper().startswith("LA") or n == "inductor_1"] + \
                [n for n in nodes if n.upper().startswith("LB") or n == "inductor_2"]
            sub = [n for n in nodes if n not in order]
            if len(order) != 2 or len(sub) != 1:
                raise PexError(f"inductor {nm}: terminals {list(nodes)} not LA/LB/SUB")
            lines.append(f"XL{nm} {al.find(nodes[order[0]])} {al.find(nodes[order[1]])} {al.find(nodes[sub[0]])} {model}")
            continue
        if cls not in DEVICE_FORMS:
            raise PexError(f"device class {cls} has no ngspice form in otrex.pex.DEVICE_FORMS")
        order, form = DEVICE_FORMS[cls]
        if any(nodes.get(t) is None for t in order):
            raise PexError(f"{cls} {nm}: terminal(s) {[t for t in order if nodes.get(t) is None]} unconnected")
        m = int(round(params.get("m", 1) or 1))
        conn = ' '.join(al.find(nodes[t]) for t in order)
        if cls.startswith("npn") and m > 1:
            # LVS merges parallel HBTs into one device with m; written back as m separate instances, as drawn
            # and as in the schematic: with m=4 on the VBIC (self-heating node) ngspice found no operating point
            # for the extracted LNA at typ/2.0 V/125 C, with four instances it converges at all 34 corners
            lines += [f"X{cls[0].upper()}{nm}_{i} {conn} {form(params)}" for i in range(m)]
            continue
        lines.append(f"X{cls[0].upper()}{nm} {conn} {form(params)}" + (f" m={m}" if m != 1 else ""))
    rlines, n_l, n_k, n_skin, lnotes = rl_lines(res, inds, al.find, net_mutuals(inds) if inds else [], ladders)
    notes += lnotes
    clines, c_total = [], 0.0
    if with_c:
        csub, coup = magic_caps(metals, vias, wires, work / "magic", dbu, mim=mim)
        if substrate not in pports:
            raise PexError(f"substrate pin '{substrate}' not among the pins {sorted(pports)}")
        sub_node = al.find(substrate)
        for w in wires:
            c = csub.get(w.name, 0.0)
            nodes = sorted({al.find(p[0]) for p in w.ports})
            if not nodes:
                if c > 0:
                    notes.append(f"{w.name}: {c * 1e15:.2f} fF of metal that no device or pin touches - left out")
                continue
            c_total += c
            for node in nodes:
                if node != sub_node:
                    clines.append(f"CP{len(clines)} {node} {sub_node} {{{c / len(nodes):.6g}*otrex_rc_c}}")
        first = {w.name: al.find(w.ports[0][0]) for w in wires if w.ports}
        for a, b, c in coup:
            if a in first and b in first and first[a] != first[b]:
                c_total += c
                clines.append(f"CP{len(clines)} {first[a]} {first[b]} {{{c:.6g}*otrex_rc_c}}")
    head = [f"* {subckt}: extracted from {Path(gds).name} (top {top}) by otrex.pex - kit devices from KLayout LVS,",
            "* wire R from a finite-volume grid (otrex.pex.grid_resistors), wire C from Magic (kit tech, style ngspice()).",
            f"* {len(lines)} devices, {len(res)} wire resistors ({n_skin} with a skin/crowding ladder: "
            f"otrex.pex.skin_ladder), {n_l} port branch inductors and {n_k} couplings (K) of the nets' partial "
            "inductance, "
            f"{len(clines)} wire capacitors "
            f"({c_total * 1e15:.1f} fF in all)" + ("" if with_r and with_c else
                                                   f"; devices-only form (R {with_r}, C {with_c})"),
            "* wire R and C at the deck's RC corner (otrex_rc_r, otrex_rc_c: otrex.pex.rc_params) and temperature (tc1)",
            *[f"* note: {n}" for n in notes],
            f".subckt {subckt} {' '.join(pins)}"]
    text = "\n".join(head + lines + rlines + clines + [f".ends {subckt}", ""])
    return Extraction(text, len(res), len(clines), c_total, len(wires), notes, n_l, n_k=n_k)


# ------------------------------------------------------------------------------------------------ block flow
def flatten(gds: Path, top: str, out: Path) -> Path:
    """A flat copy of `top` (the kit LVS then extracts every device into one circuit with its terminal shapes)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise PexError(f"top cell '{top}' not in {gds}")
    # net labels of sub-cells (a spiral cell's own LA/LB/SUB pins for its stand-alone LVS) would become extra
    # top-level pins once flat: only the top cell's labels name nets
    metal_labels = [ly.find_layer(l, LABEL_DT) for _, (l, _) in METALS]
    for ci in cell.called_cells():
        for li in metal_labels:
            if li is not None:
                ly.cell(ci).shapes(li).clear()
    cell.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def subckt_pins(netlist_text: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist_text, re.M | re.I)
    if not m:
        raise PexError(f"no .subckt {name} in the block netlist")
    return [t for t in m.group(1).split() if "=" not in t]


def spiral_geometries() -> dict:
    """{spiral name: (w, s, inner d, turns)} of the geometries in force (build/spirals/spirals.json), as the LVS
    schematic writes them (otrex.spiral.flow.lvs_netlist)."""
    import json
    from . import BUILD
    from .spiral import Geometry
    from .spiral.flow import lvs_inner_diameter
    f = BUILD / "spirals" / "spirals.json"
    if not f.is_file():
        raise PexError(f"{f} missing: run `make spirals` first")
    out = {}
    for r in json.loads(f.read_text())["spirals"]:
        g = Geometry(**r["geometry"])
        out[r["name"]] = (g.w, g.s, lvs_inner_diameter(g), int(math.ceil(g.n)))
    return out


# ---------------------------------------------------------------------------------------------- extraction cache
#: Where extractions are kept by key (build/ is never committed); OTREX_PEX_CACHE=0 turns the cache off.
PEX_CACHE_ENV = "OTREX_PEX_CACHE"
PEX_CACHE_FORMAT = 2


def _pex_cache_dir() -> Path:
    from . import BUILD
    return BUILD / "pex_cache"


def extraction_key(block: str, top: str, gds: Path, cdl: Path, with_r: bool, with_c: bool) -> str:
    """What an extraction is a function of: the layout and LVS schematic (bytes), the block's netlist (its pins), the
    spiral geometries in force, this extractor's code and the spiral stack it reads (otrex/pex.py, otrex/spiral/*.py),
    the kit's LVS deck and Magic set-up and the tools (KLayout, Magic, the kit Python) - and the form asked for."""
    import hashlib
    import shutil
    from . import BLOCKS
    h = hashlib.sha256(f"otrex-pex-cache {PEX_CACHE_FORMAT} {block} {top} r={with_r} c={with_c}\n".encode())
    from .spiral.verify import _tree_fingerprint, gds_digest
    h.update(b"gds|" + gds_digest(gds).encode())       # the geometry, not the time stamps of the GDS writer
    for f in (Path(cdl), BLOCKS / block / f"{block}.spice", Path(__file__),
              *sorted((Path(__file__).parent / "spiral").glob("*.py"))):
        h.update(f"{f.name}|".encode() + hashlib.sha256(f.read_bytes()).digest())
    h.update(repr(sorted(spiral_geometries().items())).encode())
    k = _kit.kit()
    for sub in ("libs.tech/klayout/tech/lvs", "libs.tech/magic"):
        h.update(_tree_fingerprint(k / sub).encode())
    for tool in ("klayout", "magic"):
        p = shutil.which(tool)
        st = Path(p).stat() if p else None
        h.update(f"{tool}|{p}|{st.st_size if st else 0}|{st.st_mtime_ns if st else 0}\n".encode())
    h.update(f"kitpy|{_kit.kit_python()}\n".encode())
    return h.hexdigest()


def _pex_cache_get(key: str) -> Extraction | None:
    import os
    import pickle
    if os.environ.get(PEX_CACHE_ENV, "1") == "0":
        return None
    try:
        with open(_pex_cache_dir() / f"{key}.pkl", "rb") as fh:
            doc = pickle.load(fh)
    except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ValueError, TypeError):
        return None
    if not isinstance(doc, dict) or doc.get("format") != PEX_CACHE_FORMAT:
        return None
    return Extraction(**doc["extraction"], cached=True)


def _pex_cache_put(key: str, e: Extraction) -> None:
    import dataclasses
    import os
    import pickle
    from . import runs as _runs
    if os.environ.get(PEX_CACHE_ENV, "1") == "0":
        return
    d = {k: v for k, v in dataclasses.asdict(e).items() if k != "cached"}
    _runs.write_atomic(_pex_cache_dir() / f"{key}.pkl", pickle.dumps({"format": PEX_CACHE_FORMAT, "extraction": d}))


def run_block(block: str, top: str, gds: Path, cdl: Path, out_dir: Path, with_r: bool = True,
              with_c: bool = True) -> tuple[Path, Extraction]:
    """Flatten, kit LVS on the flat copy (must match - an extraction of a layout that fails LVS proves nothing),
    extract (or take the extraction of the same inputs from the cache, extraction_key: only extractions whose LVS
    matched are stored), write <run folder>/<top>_pex.spice (subcircuit named like the schematic's, pins in its order) and
    publish it whole as out_dir.parent/<top>_pex.spice (the block's latest extraction, read by otrex.recentre).
    The run folder is out_dir, or out_dir.w2 ... while another run holds it (otrex.runs.claim); the netlist's text
    is in the returned Extraction (read it there: the folder is free for the next run once this returns)."""
    from . import BLOCKS
    from . import runs as _runs
    from .spiral import verify
    key = extraction_key(block, top, gds, cdl, with_r, with_c)
    with _runs.claim(Path(out_dir)) as work:
        tag = "" if with_r and with_c else "_devices_only"
        out = work / f"{top}_pex{tag}.spice"
        e = _pex_cache_get(key)
        if e is not None:      # extracted before from the same inputs (its LVS matched then): the same netlist
            out.write_text(e.text)
            _runs.write_atomic(Path(out_dir).parent / out.name, e.text)
            return out, e
        flat = flatten(gds, top, work / f"{top}_flat.gds")
        r = verify.lvs(flat, cdl, top, work / "lvs_flat", flattened_from=gds)
        if not r.passed:
            raise PexError(f"LVS of the flattened {block} layout fails ({'; '.join(r.detail[:4])}): fix the layout "
                           f"before extracting (see {r.run_dir})")
        lvsdb = sorted(r.run_dir.glob("*.lvsdb"))[0]
        pins = subckt_pins((BLOCKS / block / f"{block}.spice").read_text(), top)
        e = extract(flat, top, lvsdb, pins, top, work, spirals=spiral_geometries(), with_r=with_r, with_c=with_c)
        out.write_text(e.text)
        _runs.write_atomic(Path(out_dir).parent / out.name, e.text)
        _pex_cache_put(key, e)
    return out, e
