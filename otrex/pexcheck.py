"""Hand-value cross-check of the extracted wire capacitance (issue 15 C): our own estimate of each net's C from the
layout geometry, by another method and code path than Magic's, compared with what otrex.pex extracted.

    python -m otrex.pexcheck [--out DIR]      (the LNA: drawn into DIR, extracted, compared; prints the table)

The hand model (what an RF designer does on paper, done on every polygon):

- Geometry: the same wires-only layer selection as the extraction (otrex.pex.wires_only: Metal1..TopMetal2, metal
  inside an IND marker left to the spiral model). Unlike the extraction's Magic copy, a MIM top plate (TopMetal1 over
  MIM) stays in place: it shields what lies above it, and its own C to the bottom plate is the cap_cmim device's,
  not a wire's.
- Area: each piece of a net's metal on layer i looks straight down; the first metal below it (any net, on any lower
  layer j) takes its field - a plate capacitor C_ij * area to that net (none when it is the net's own metal); where
  nothing lies below, C_i,sub * area to the substrate. C_ij and C_i,sub are parallel plates through the kit's ITF
  dielectric stack (libs.tech/parasitics/itf/sg13g2_typ.itf, read by otrex.spiral.stack.itf_layers): thickness and
  permittivity of every dielectric between the two levels, each conductor embedded in the dielectric listed above it
  (the listing's convention; it gives TopMetal1-TopMetal2 2.8 um = process spec TILTM2).
- Fringe: each edge of a net's metal on layer i (edges into a MIM top plate excluded) fringes into a strip outside it
  as wide as the edge's height over the substrate, at most the kit's side halo (extract tech 'sidehalo'); the strip's
  part covered by other metal on the same layer is the sidewall term's, the rest looks down like the area term: the
  part over metal j of another net couples to it with the kit's edge-over-layer coefficient (extract tech
  `defaultsideoverlap metal_i metal_j`), over the net's own metal nothing, over nothing the kit's fringe to substrate
  (`defaultperimeter metal_i`). Likewise an edge's strip under another net's metal above couples upward
  (`defaultsideoverlap metal_j metal_i`, j < i). Each layer's edges count on their own - the convention in which the
  kit's per-layer table is written. Edge length = strip area / strip width.
- Sidewall: facing edges of two nets on one layer closer than the side halo couple with the kit's
  `defaultsidewall metal_i cap offset`: cap * length / (space + offset).
The fringe, sidewall and halo numbers are the kit's Magic extract tech file's nominal block
(libs.tech/magic/ihp-sg13g2-extract.tech, 'variants ()' after "Parasitic capacitance values"); the area numbers come
from the ITF and are checked against that file's `defaultareacap`/`defaultoverlap` (tests/test_pex_c.py).

What Magic does differently (and the check exists to see): its own tiling and shielding of the same coefficients,
its fringe halo weighting - and the extraction's copy without the MIM top plates, where the TopVia2 array on a plate
meets the bottom plate's Metal5 directly.

C to ground of a net = its C to the substrate plus its coupling to vss (the extraction returns the substrate to vss).
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as _kit
from . import pex as _pex

EPS0_AF_PER_UM = 8.854187817  # vacuum permittivity, aF/um
SUB = "sub"

#: Tolerance of the per-net comparison (hand vs extracted C to ground), relative to the hand value. Reason: the hand
#: model's fringe shielding is a strip rule (a neighbour inside the strip takes the whole edge's fringe, one outside
#: none), Magic weighs a neighbour by its distance within the halo; the ITF parallel plates differ from the kit
#: table by up to 8 % (Metal2 over Metal1). 25 % is above the worst disagreement measured on the LNA's agreeing nets
#: (c2, +16 %: README, "Parasitic extraction") and well inside a factor of 2 (-50 % / +100 %), which it must catch.
NET_TOL = 0.25
#: Tolerance of the planted stub's C step (extracted vs hand): the stub lies on bare substrate far from any other
#: metal, where both methods reduce to plate + fringe with the same numbers; what is left is the ITF plate against the
#: table's (0.1 % for TopMetal2) and the halo weighting at the stub's neck. 10 %.
STUB_TOL = 0.10


class PexCheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------------ kit coefficients
@dataclass
class CapTable:
    """Per-layer capacitance coefficients (index = otrex.pex.METALS order); aF/um2 for areas, aF/um for edges."""
    area_sub: list            # metal i to substrate, parallel plate through the ITF stack
    area_over: dict           # (i, j), j < i: metal i over metal j, parallel plate through the ITF stack
    fringe_sub: list          # edge of metal i to the substrate (kit: defaultperimeter)
    fringe_over: dict         # (i, j): edge of metal i onto metal j (kit: defaultsideoverlap metal_i metal_j)
    sidewall: list            # (cap aF, offset um) of metal i's facing edges (kit: defaultsidewall)
    halo_um: float            # kit side halo (sidehalo)
    height_um: list           # bottom of metal i over the substrate (ITF)
    kit_area_sub: list = field(default_factory=list)     # the kit table's own plate values (cross-check only)
    kit_area_over: dict = field(default_factory=dict)


def _magic_block(tech: Path) -> tuple[str, str]:
    try:
        text = tech.read_text()
    except OSError as e:
        raise PexCheckError(f"cannot read the kit's Magic extract tech {tech}: {e}") from None
    m = re.search(r"^\s*variants \(\)\s*\n(.*?)^\s*variants ", text, re.S | re.M)
    if not m or "defaultperimeter" not in m.group(1):
        raise PexCheckError(f"{tech}: no nominal capacitance block ('variants ()' with defaultperimeter lines)")
    return text, m.group(1)


def itf_heights() -> tuple[dict, list]:
    """({metal index: (bottom, top) in um over the substrate}, [(z0, z1, er)] of the dielectrics) from the kit's ITF:
    the dielectrics stacked from the field oxide up, each conductor on the dielectric below it (embedded in the one
    above, the ITF listing's convention)."""
    from .spiral import stack as _st
    layers = list(reversed(_st.itf_layers()))          # bottom up
    names = [n for _, n, _, _ in layers]
    if "fox" not in names:
        raise PexCheckError("ITF stack has no field oxide (fox)")
    z, diel, metal = 0.0, [], {}
    mnames = [n for n, _ in _pex.METALS]
    for kind, name, t, er in layers[names.index("fox"):]:
        if kind == "DIELECTRIC":
            diel.append((z, z + t, er))
            z += t
        elif name in mnames:
            metal[mnames.index(name)] = (z, z + t)
    if len(metal) != len(mnames):
        raise PexCheckError(f"ITF stack: conductors {sorted(set(range(len(mnames))) - set(metal))} missing")
    return metal, diel


def _plate(z0: float, z1: float, diel: list) -> float:
    """aF/um2 of a parallel plate between heights z0 < z1 through the layered dielectric."""
    s = 0.0
    for a, b, er in diel:
        lo, hi = max(a, z0), min(b, z1)
        if hi > lo:
            s += (hi - lo) / er
    if s <= 0:
        raise PexCheckError(f"no dielectric between {z0} and {z1} um in the ITF stack")
    return EPS0_AF_PER_UM / s


def cap_table(tech: Path | None = None) -> CapTable:
    tech = tech or _kit.kit() / "libs.tech/magic/ihp-sg13g2-extract.tech"
    text, block = _magic_block(tech)
    n = len(_pex.METALS)
    halo = re.search(r"^\s*sidehalo\s+([0-9.]+)", text, re.M)
    units = re.search(r"^\s*units\s+microns", text, re.M)
    if not halo or not units:
        raise PexCheckError(f"{tech}: no 'sidehalo' or not in 'units microns'")
    fsub, fover, side, kas, kao = [None] * n, {}, [None] * n, [None] * n, {}
    for ln in block.splitlines():
        f = ln.split()
        if not f:
            continue
        mm = [int(m.group(1)) - 1 for m in (re.fullmatch(r"metal(\d)", t) for t in f) if m]
        if f[0] == "defaultperimeter" and len(mm) == 1:
            fsub[mm[0]] = float(f[-1])
        elif f[0] == "defaultareacap" and len(mm) == 1:
            kas[mm[0]] = float(f[-1])
        elif f[0] == "defaultsidewall" and len(mm) == 1:
            side[mm[0]] = (float(f[3]), float(f[4]) if len(f) > 4 else 0.0)
        elif f[0] == "defaultsideoverlap" and len(mm) == 2:
            fover[(mm[0], mm[1])] = float(f[-1])
        elif f[0] == "defaultoverlap" and len(mm) == 2:
            kao[(mm[0], mm[1])] = float(f[-1])
    miss = [_pex.METALS[i][0] for i in range(n) if fsub[i] is None or side[i] is None or kas[i] is None]
    miss += [f"{_pex.METALS[i][0]}/{_pex.METALS[j][0]}" for i in range(n) for j in range(n)
             if i != j and (i, j) not in fover]
    if miss:
        raise PexCheckError(f"{tech}: nominal capacitance block lacks {miss}")
    metal, diel = itf_heights()
    asub = [_plate(0.0, metal[i][0], diel) for i in range(n)]
    aover = {(i, j): _plate(metal[j][1], metal[i][0], diel) for i in range(n) for j in range(i)}
    return CapTable(asub, aover, fsub, fover, side, float(halo.group(1)), [metal[i][0] for i in range(n)], kas, kao)


# ------------------------------------------------------------------------------------------------ hand model
@dataclass
class HandCaps:
    nets: list                # otrex.pex.WireNet (metal pieces), names w0...
    c: dict                   # (net, other net or SUB) -> F, one entry per ordered pair as computed
    parts: dict               # net -> {'area_sub', 'fringe_sub', 'over', 'sidewall'} in F

    def to(self, a: str, b: str) -> float:
        """C between nets a and b (either direction's share summed); b = SUB: to the substrate."""
        return self.c.get((a, b), 0.0) + (self.c.get((b, a), 0.0) if b != SUB else 0.0)

    def total(self, a: str) -> float:
        return sum(v for (x, y), v in self.c.items() if a in (x, y) and x != y)


def _um2(region) -> float:
    return region.area() * 1e-6          # dbu 1 nm


def hand_caps(metals: dict, vias: dict, mim, table: CapTable | None = None) -> HandCaps:
    """The hand model (module docstring) on a wires-only geometry (otrex.pex.wires_only: metals, vias, MIM)."""
    import klayout.db as kdb
    t = table or cap_table()
    n = len(_pex.METALS)
    tm1 = [k for k, (nm, _) in enumerate(_pex.METALS) if nm == "TopMetal1"][0]
    nets = _pex.wire_nets(metals, vias)
    mimr = (mim if mim is not None else kdb.Region()).merged()
    own = {(w.name, i): w.layers[i] for w in nets for i in w.layers if i < _pex.VIA_BASE}
    allm = {i: metals[i].merged() for i in range(n)}
    c, parts = {}, {w.name: {"area_sub": 0.0, "fringe_sub": 0.0, "over": 0.0, "sidewall": 0.0} for w in nets}

    def add(a, b, v_af, kind):
        if a == b or v_af <= 0:
            return
        c[(a, b)] = c.get((a, b), 0.0) + v_af * 1e-18
        parts[a][kind] += v_af * 1e-18

    def owners(region, j):
        for w in nets:
            if j in w.layers:
                hit = region & own[(w.name, j)]
                if not hit.is_empty():
                    yield w.name, hit

    for w in nets:
        for i in sorted(k for k in w.layers if k < _pex.VIA_BASE):
            full = own[(w.name, i)]
            act = full - mimr if i == tm1 else full          # a MIM top plate: the device's, no wire C
            # area: the first metal straight below takes the field
            left = act
            for j in range(i - 1, -1, -1):
                if left.is_empty():
                    break
                below = left & allm[j]
                for m, hit in owners(below, j):
                    if m != w.name:
                        add(w.name, m, _um2(hit) * t.area_over[(i, j)], "over")
                left = left - allm[j]
            add(w.name, SUB, _um2(left) * t.area_sub[i], "area_sub")
            # fringe: a strip outside each edge, as wide as the edge is high (at most the halo)
            d_um = min(t.height_um[i], t.halo_um)
            d = int(round(d_um * 1000))
            edges = full.edges()
            if i == tm1 and not mimr.is_empty():
                edges = edges.outside_part(mimr.sized(10))
            strip = edges.extended_out(d) - allm[i]        # own metal (notches) and same-layer neighbours out

            def land(layers):
                """The strip's parts on another net's metal, first metal met along `layers`; returns what is left."""
                left = strip
                for j in layers:
                    if left.is_empty():
                        break
                    for m, hit in owners(left & allm[j], j):
                        if m != w.name:
                            add(w.name, m, _um2(hit) / d_um * t.fringe_over[(i, j)], "over")
                    left = left - allm[j]
                return left
            add(w.name, SUB, _um2(land(range(i - 1, -1, -1))) / d_um * t.fringe_sub[i], "fringe_sub")
            # upward: the strip's part under another net's metal above (first metal met going up)
            land(range(i + 1, n))
            # sidewall: facing edges of other nets on this layer within the halo
            others = allm[i] - full
            if not others.is_empty():
                cap, off = t.sidewall[i]
                h = int(round(t.halo_um * 1000))
                pairs = full.separation_check(others, h, False, kdb.Region.Projection)
                for ep in pairs.each():
                    s_um = ep.distance() * 1e-3
                    mid = ep.second.p1 + (ep.second.p2 - ep.second.p1) * 0.5
                    probe = kdb.Region(kdb.Box(mid.x - 2, mid.y - 2, mid.x + 2, mid.y + 2))
                    m = next((x for x, _ in owners(probe, i)), None)
                    if m is None:
                        continue
                    # each side's edge pair is found from both nets: half each, so the pair sums to one
                    add(w.name, m, 0.5 * ep.first.length() * 1e-3 * cap / (s_um + off), "sidewall")
    return HandCaps(nets, c, parts)


def net_at(nets: list, layer: int, x_um: float, y_um: float) -> str:
    """The wire net whose metal on `layer` holds the point (um)."""
    import klayout.db as kdb
    p = kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in (x_um - 0.01, y_um - 0.01, x_um + 0.01, y_um + 0.01))))
    hit = [w.name for w in nets if layer in w.layers and not (w.layers[layer] & p).is_empty()]
    if len(hit) != 1:
        raise PexCheckError(f"point ({x_um}, {y_um}) um on {_pex.METALS[layer][0]}: {len(hit)} wire nets, want one")
    return hit[0]


def label_nets(nets: list, labels: list, names) -> dict:
    """{pin name: wire net} from the layout's pin labels (otrex.pex.wires_only labels)."""
    out = {}
    for s, i, pt in labels:
        if s in names and s not in out:
            out[s] = net_at(nets, i, pt.x * 1e-3, pt.y * 1e-3)
    return out


# ------------------------------------------------------------------------------------------------ extracted side
def netlist_caps(text: str) -> tuple[dict, dict]:
    """(node -> net, {(net a, net b): C in F at typical}) of an otrex.pex netlist: a net is the set of nodes joined by
    its wire resistors, partial inductances and skin ladders (RP/LP/RS/LS lines), named by its pin or schematic-name
    node (a node with no '__' and not an inner 'lp' or ladder 'sk' node); every wire capacitor (CP line,
    otrex_rc_c = 1) is summed per pair of nets."""
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    caps = []
    for ln in text.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0][:2].upper() in ("RP", "LP", "RS", "LS") and len(f) >= 3:
            ra, rb = find(f[1]), find(f[2])
            if ra != rb:
                parent[ra] = rb
        elif f[0][:2].upper() == "CP":
            m = re.match(r"\{?([0-9.eE+-]+)\*otrex_rc_c\}?", f[3]) if len(f) > 3 else None
            if not m:
                raise PexCheckError(f"wire capacitor line not understood: {ln}")
            caps.append((f[1], f[2], float(m.group(1))))
    nodes = {x for a, b, _ in caps for x in (a, b)} | set(parent)
    named = {}
    for nd in nodes:
        if "__" not in nd and not re.fullmatch(r"lp\d+|sk\d+_\d+", nd):
            r = find(nd)
            if r in named and named[r] != nd:
                raise PexCheckError(f"extracted net holds two named nodes {named[r]} and {nd}")
            named[r] = nd
    node_net = {nd: named.get(find(nd), find(nd)) for nd in nodes}
    out = {}
    for a, b, v in caps:
        na, nb = node_net[a], node_net[b]
        if na == nb:
            continue
        key = tuple(sorted((na, nb)))
        out[key] = out.get(key, 0.0) + v
    return node_net, out


def extracted_to(caps: dict, a: str, b: str) -> float:
    """C between extracted nets a and b (names case-insensitive)."""
    a, b = a.lower(), b.lower()
    return sum(v for (x, y), v in caps.items() if {x.lower(), y.lower()} == {a, b})


# ------------------------------------------------------------------------------------------------ judging
def within(hand: float, extracted: float, tol: float) -> bool:
    """|extracted - hand| <= tol * hand (a NaN or a non-positive hand value is never within)."""
    if not (math.isfinite(hand) and math.isfinite(extracted)) or hand <= 0:
        return False
    return abs(extracted - hand) <= tol * hand


def stub_hand_value(w_um: float, l_um: float, layer: int, table: CapTable | None = None) -> float:
    """Plate + fringe (F) of a lone w x l rectangle on `layer` over bare substrate: A * C_area + P * C_fringe."""
    if w_um <= 0 or l_um <= 0:
        raise PexCheckError(f"stub {w_um} x {l_um} um: impossible geometry")
    t = table or cap_table()
    return (w_um * l_um * t.area_sub[layer] + 2 * (w_um + l_um) * t.fringe_sub[layer]) * 1e-18


# ------------------------------------------------------------------------------------------------ the LNA's RF nets
#: the LNA's RF nets (blocks/lna/lna.spice) and vss, as the extraction names them (pins, or the schematic's names)
LNA_RF_NETS = ("rfin", "g1", "b", "e", "c1", "c2", "rfout")


def lna_hand(gds: Path, top: str, probes: dict) -> tuple[HandCaps, dict]:
    """Hand caps of an LNA layout and {net name: wire net} for the pins (labels) and the probed inner nets
    (probes: {net: (metal index, x um, y um)}, blocks/lna/layout.py build()'s net_probes_um)."""
    metals, vias, _dbu, labels, mim = _pex.wires_only(gds, top)
    h = hand_caps(metals, vias, mim)
    names = label_nets(h.nets, labels, ("rfin", "rfout", "vdd", "vss", "vbl", "vcas"))
    for net, (i, x, y) in probes.items():
        names[net] = net_at(h.nets, i, x, y)
    return h, names


def compare_lna(h: HandCaps, names: dict, text: str, nets=LNA_RF_NETS) -> dict:
    """{net: (hand C to ground, extracted C to ground, relative difference)} in F; C to ground = to substrate + to
    vss (the extraction's substrate node is vss)."""
    _, caps = netlist_caps(text)
    vss = names["vss"]
    out = {}
    for net in nets:
        w = names[net]
        hand = h.to(w, SUB) + h.to(w, vss)
        ext = extracted_to(caps, net, "vss")
        out[net] = (hand, ext, (ext - hand) / hand if hand > 0 else float("nan"))
    return out


def lna_extracted(out: Path, fault: str = "none", with_r: bool = True):
    """The LNA as its layout script draws it (with a planted fault of the script), extracted (with_r: as the sign-off
    extracts it, served by the extraction cache when the layout is the same; else the C-only form), and its hand
    caps: -> (extraction, hand caps, {net: wire net}). The layout is written into `out`."""
    from .layout import load_block_script
    lay = load_block_script("lna")
    info = lay.generate(out, fault=fault)
    gds, cdl = Path(info["gds"]), Path(info["cdl"])
    _, e = _pex.run_block("lna", lay.TOP, gds, cdl, out / "pex", with_r=with_r, with_c=True)
    h, names = lna_hand(gds, lay.TOP, info["net_probes_um"])
    return e, h, names


def lna_rows(out: Path) -> dict:
    """compare_lna on the LNA as the sign-off extracts it."""
    e, h, names = lna_extracted(out)
    return compare_lna(h, names, e.text)


def lna_stub_step(out: Path) -> dict:
    """The planted rfin_stub (blocks/lna/layout.py STUB_UM of TopMetal2 on rfin, on bare substrate): its hand value
    (plate + fringe), the step of rfin's extracted C to ground and the hand model's step between the two layouts (F)."""
    from .layout import load_block_script
    w, l = load_block_script("lna").STUB_UM
    e0, h0, n0 = lna_extracted(Path(out) / "none")
    e1, h1, n1 = lna_extracted(Path(out) / "rfin_stub", "rfin_stub", with_r=False)
    c0 = compare_lna(h0, n0, e0.text, ("rfin",))["rfin"]
    c1 = compare_lna(h1, n1, e1.text, ("rfin",))["rfin"]
    tm2 = [k for k, (n, _) in enumerate(_pex.METALS) if n == "TopMetal2"][0]
    return {"hand": stub_hand_value(w, l, tm2), "extracted_step": c1[1] - c0[1], "hand_model_step": c1[0] - c0[0]}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="hand-value C to ground of the LNA's RF nets against its extraction "
                                             "(the extraction cache serves the sign-off's when the layout is the same)")
    ap.add_argument("--out", type=Path, default=None, help="layout folder (default: a temporary one)")
    a = ap.parse_args(argv)
    import tempfile
    with tempfile.TemporaryDirectory() as td:
        rows = lna_rows(a.out or Path(td))
    print(f"{'net':6s} {'hand fF':>9s} {'extracted fF':>13s} {'diff':>7s}  (C to substrate + vss; tolerance "
          f"{NET_TOL:.0%})")
    for net, (hv, ev, d) in rows.items():
        verdict = "ok" if within(hv, ev, NET_TOL) else "DIFFERS"
        print(f"{net:6s} {hv * 1e15:9.2f} {ev * 1e15:13.2f} {d:+7.1%}  {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
