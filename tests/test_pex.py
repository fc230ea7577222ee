"""Parasitic extraction (otrex.pex) proven on structures whose R and C are known in closed form, and on a small cell of
kit devices (tests/cases/pex_cell.py) whose extraction must give back its schematic's devices; planted faults."""
import math
import re

import numpy as np
import pytest

from otrex import kit, pex
from tests.conftest import CASES

import sys
sys.path.insert(0, str(CASES))
import pex_cell  # noqa: E402
import pex_mim  # noqa: E402


def _box_region(x0, y0, x1, y1):
    import klayout.db as kdb
    return kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in (x0, y0, x1, y1))))


def _rtotal(res, a, b):
    """Two-terminal resistance between nodes a and b of a resistor list (nodal analysis)."""
    import numpy as np
    reach, grow = {a}, True
    while grow:   # only the resistors of a's connected piece
        new = {n for x, y, *_ in res for n in (x, y) if x in reach or y in reach}
        grow = len(new | reach) > len(reach)
        reach |= new
    assert b in reach, f"{a} and {b} are not connected by wire resistors"
    res = [r[:3] for r in res if r[0] in reach]
    nodes = sorted({n for r in res for n in r[:2]})
    ix = {n: k for k, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for x, y, r in res:
        i, j = ix[x], ix[y]
        G[i, i] += 1 / r
        G[j, j] += 1 / r
        G[i, j] -= 1 / r
        G[j, i] -= 1 / r
    keep = [k for k in range(len(nodes)) if k != ix[b]]
    Gr = G[np.ix_(keep, keep)]
    I = np.zeros(len(keep))
    I[keep.index(ix[a])] = 1.0
    v = np.linalg.solve(Gr, I)
    return v[keep.index(ix[a])]


def _r_at(line: str, sel: int) -> float:
    """Value of an extracted wire resistor line at RC level sel (-1 min, 0 typ, 1 max): its expression evaluated."""
    m = re.search(r"\{([^}]*)\}", line)
    assert m, line
    return float(eval(m.group(1).replace("otrex_rc_r", str(sel)), {}))  # noqa: S307 - our own numeric expression


def test_spec_resistance_table_is_the_kit_s_magic_tech():
    """The process-spec table the extraction and the spiral model share (otrex/spiral/stack.py) against the kit's
    Magic tech: the typical values are equal, and so are the R corners (hrhc / lrlc blocks) except TopMetal2, where
    the spec reads 14.5 / 7.5 mOhm/sq and Magic 15 / 7 (the spec is taken: its SNAKETM2 line confirms it)."""
    for lv in ("min", "typ", "max"):
        sheet, cut = pex.spec_resistances(lv)
        ksheet, kcut = pex.kit_resistances(level=lv)
        assert cut == pytest.approx(kcut, rel=1e-9), lv
        assert sheet[:6] == pytest.approx(ksheet[:6], rel=1e-9), lv
        assert sheet[6] == pytest.approx(ksheet[6], rel=0 if lv == "typ" else 0.08), lv
    sets = pex.resistance_sets()
    assert sets["tc1"][6] == pytest.approx(3800e-6) and sets["tc1"][0] == pytest.approx(3400e-6)
    with pytest.raises(pex.PexError, match="unknown resistance level"):
        pex.spec_resistances("nokit")


def test_r_expression_gives_each_level_and_rc_params_name_the_pair():
    from otrex import corners
    line = "RP0 a b " + pex.r_expression(0.8, 1.1, 1.6) + " tc1=0.0038"
    assert [_r_at(line, k) for k in (-1, 0, 1)] == pytest.approx([0.8, 1.1, 1.6])
    assert pex.rc_params(corners.get("typ")) == ".param otrex_rc_r=0 otrex_rc_c=1"
    assert pex.rc_params(corners.get("wcs_lv_hot")).startswith(".param otrex_rc_r=1 otrex_rc_c=1.2")
    assert pex.rc_params(corners.get("bcs_hv_cold")).startswith(".param otrex_rc_r=-1 otrex_rc_c=0.79")


def test_wire_resistor_corners_and_tc_follow_the_sheet_table():
    """A 100 x 2 um Metal2 wire: its resistor at min / max is the sheet ratio times typical, its tc1 Metal2's."""
    import klayout.db as kdb
    sets = pex.resistance_sets()
    w = pex.WireNet("w0", {1: _box_region(0, 0, 100, 2)})
    w.ports = [("A", "vertex", 1, kdb.Point(0, 1000)), ("B", "vertex", 1, kdb.Point(100000, 1000))]
    (a, b, r, ind, r_min, r_max, tc1), = pex.wire_resistors([w], *sets["typ"], {}, corners=sets)
    assert r_min / r == pytest.approx(73 / 88, rel=1e-6) and r_max / r == pytest.approx(103 / 88, rel=1e-6)
    assert tc1 == pytest.approx(3500e-6, rel=1e-6)


def test_wire_resistor_tc_of_metal_and_via_in_series():
    """A 100 x 2 um Metal2 wire ending in one Via1 cut on a Metal1 pad: the element's tc1 (first order, from the
    typical solution) equals the finite difference of two solves 1 K apart, and lies below Metal2's TC by the via's
    share (the vias carry none); its max level takes the via's 20 ohm."""
    import klayout.db as kdb
    sets = pex.resistance_sets()
    layers = {1: _box_region(0, 0, 100, 2), 0: _box_region(98, 0, 100, 2),
              pex.VIA_BASE: _box_region(99.0, 0.905, 99.19, 1.095)}
    w = pex.WireNet("w0", layers)
    w.ports = [("A", "vertex", 1, kdb.Point(0, 1000)), ("B", "poly", 0, _box_region(98, 0, 100, 2)[0])]
    areas = pex.via_cut_areas({0: layers[pex.VIA_BASE]})
    (a, b, r, ind, r_min, r_max, tc1), = pex.wire_resistors([w], *sets["typ"], areas, corners=sets)
    sheet, cut = sets["typ"]
    warm = [x * (1 + t) for x, t in zip(sheet, sets["tc1"])]
    (_, _, r_warm, _), = pex.wire_resistors([w], warm, cut, areas)
    assert tc1 == pytest.approx(r_warm / r - 1, rel=2e-3)
    r_via = cut[0]
    assert tc1 == pytest.approx(3500e-6 * (r - r_via) / r, rel=0.03)
    assert r_max - r == pytest.approx((20.0 - 9.0) + (r - r_via) * (103 / 88 - 1), rel=0.03)


def test_kit_sheet_and_via_resistances_come_from_the_kit():
    sheet, cut = pex.kit_resistances()
    assert len(sheet) == 7 and len(cut) == 6 and all(v > 0 for v in sheet + cut)
    assert sheet[6] < sheet[5] < sheet[0]   # thick top metals are the low-ohmic ones


def test_straight_wire_resistance_is_squares_times_sheet():
    import klayout.db as kdb
    sheet, cut = pex.kit_resistances()
    w = pex.WireNet("w0", {1: _box_region(0, 0, 100, 2)})
    w.ports = [("A", "vertex", 1, kdb.Point(0, 1000)), ("B", "vertex", 1, kdb.Point(100000, 1000))]
    res = pex.wire_resistors([w], sheet, cut, {})
    assert _rtotal(res, "A", "B") == pytest.approx(50 * sheet[1], rel=0.03)
    # planted fault: half the width must double R
    w2 = pex.WireNet("w1", {1: _box_region(0, 0, 100, 1)})
    w2.ports = [("A", "vertex", 1, kdb.Point(0, 500)), ("B", "vertex", 1, kdb.Point(100000, 500))]
    assert _rtotal(pex.wire_resistors([w2], sheet, cut, {}), "A", "B") == pytest.approx(100 * sheet[1], rel=0.03)


def test_one_via_cut_adds_its_kit_resistance():
    sheet, cut = pex.kit_resistances()
    w = pex.WireNet("w0", {0: _box_region(0, 0, 1, 1), 1: _box_region(0, 0, 1, 1),
                           pex.VIA_BASE: _box_region(0.405, 0.405, 0.595, 0.595)})
    w.ports = [("A", "poly", 0, _box_region(0, 0, 1, 1)[0]), ("B", "poly", 1, _box_region(0, 0, 1, 1)[0])]
    areas = pex.via_cut_areas({0: w.layers[pex.VIA_BASE]})
    assert areas[0] == pytest.approx(0.19 * 0.19)
    assert _rtotal(pex.wire_resistors([w], sheet, cut, areas), "A", "B") == pytest.approx(cut[0], rel=0.05)


def _kit_cap(layer: str):
    text = (kit.kit() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    area = float(re.search(rf"defaultareacap\s+all\w+\s+{layer}\s+([0-9.]+)", text).group(1))
    perim = float(re.search(rf"defaultperimeter\s+all\w+\s+{layer}\s+([0-9.]+)", text).group(1))
    return area * 1e-18, perim * 1e-18


def test_magic_plate_capacitance_is_area_plus_fringe(tmp_path):
    """A lone 50 x 50 um Metal2 plate: C = A * c_area + P * c_perimeter with the kit's own coefficients."""
    metals = {i: _box_region(0, 0, 0, 0) - _box_region(0, 0, 0, 0) for i in range(7)}
    metals[1] = _box_region(0, 0, 50, 50)
    vias = {j: _box_region(0, 0, 0, 0) - _box_region(0, 0, 0, 0) for j in range(6)}
    wires = pex.wire_nets(metals, vias)
    assert len(wires) == 1
    csub, coup = pex.magic_caps(metals, vias, wires, tmp_path)
    ca, cp = _kit_cap("metal2")
    assert csub[wires[0].name] == pytest.approx(2500 * ca + 200 * cp, rel=0.05)
    assert coup == []


def test_mim_top_plate_stack_is_left_out_of_wire_c(tmp_path):
    """A cap_cmim with a TopMetal2 finger on a TopVia2 array on its top plate and a 98 x 4 um TopMetal2 wire leaving
    it over bare field (tests/cases/pex_mim.py): all the C the top plate's net gets (to substrate and to the bottom
    plate) is the wire's own hand value from the MIM's edge on - area and perimeter with the kit's TopMetal2
    coefficients - within 3 % (the one extra edge where the copy cuts the wire at the MIM is 2 %); the cap_cmim model
    carries the plate. Planted fault: the copy with only TopMetal1 over MIM left out - the finger and its via array
    kept (Magic counts each via6 cut as TopMetal1 on the bottom plate) - gives more than twice that."""
    gds = pex_mim.draw(tmp_path / "PEXM.gds")
    metals, vias, dbu, labels, mim = pex.wires_only(gds, "PEXM")
    wires = pex.wire_nets(metals, vias)
    assert len(wires) == 2
    top = next(w for w in wires if 6 in w.layers)
    ca, cp = _kit_cap("metal7")
    w = pex_mim.WIRE
    length, width = w["x1"] - pex_mim.MIM_UM, w["y1"] - w["y0"]
    hand = length * width * ca + 2 * (length + width) * cp

    def c_of_top(csub, coup):
        return csub.get(top.name, 0.0) + sum(c for a, b, c in coup if top.name in (a, b))
    c = c_of_top(*pex.magic_caps(metals, vias, wires, tmp_path / "c", mim=mim))
    assert c == pytest.approx(hand, rel=0.03)
    cmetals, cvias = pex.cap_copy(metals, vias, wires, mim)
    inner = mim.sized(-int(round(pex.SHIELD_INSET_UM * 1000)))    # the same-net TopMetal2 stays only along the edge
    assert cvias[5].is_empty() and (cmetals[5] & mim).is_empty() and (cmetals[6] & inner).is_empty()
    assert not (cmetals[6] & mim).is_empty()
    faulty = dict(metals)
    faulty[5] = metals[5] - mim
    assert c_of_top(*pex.magic_caps(faulty, vias, wires, tmp_path / "f")) > 2 * hand


def test_unlabelled_magic_node_is_an_error_not_a_drop():
    ext = 'scale 1000 1 0.5\nnode "W0" 0 100 0 0 m1\nnode "a_1_2#" 0 50 0 0 m1\n'
    with pytest.raises(pex.PexError, match="no labelled wire net"):
        pex.parse_ext(ext, {"W0": "w0"})
    assert pex.parse_ext(ext.splitlines()[0] + "\n" + ext.splitlines()[1], {"W0": "w0"})[0]["w0"] == pytest.approx(100e-18)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    from otrex.spiral import verify
    d = tmp_path_factory.mktemp("pexcell")
    gds = pex_cell.draw(d / "PEXT.gds")
    r = verify.lvs(gds, d / "PEXT.cdl", "PEXT", d / "lvs")
    assert r.passed, r.detail
    return gds, sorted((d / "lvs").glob("*.lvsdb"))[0], d


def test_extracted_cell_has_the_schematic_devices_and_hand_checked_wire_r(cell):
    gds, lvsdb, d = cell
    e = pex.extract(gds, "PEXT", lvsdb, ["B", "E", "R", "CB", "CT"], "PEXT_PEX", d / "work", substrate="B")
    dev = [l for l in e.text.splitlines() if l.startswith("X")]
    models = sorted(next(t for t in l.split() if t in ("npn13G2", "rppd", "cap_cmim")) for l in dev)
    assert models == ["cap_cmim", "npn13G2", "rppd"]
    assert any("npn13G2 Nx=2" in l for l in dev) and any("rppd w=1e-6 l=10e-6" in l for l in dev)
    res = [(l.split()[1], l.split()[2], _r_at(l, 0)) for l in e.text.splitlines() if l.startswith("RP")]
    # DC: the partial L and the skin ladders' L (LS, across their RS) are shorts
    res += [(l.split()[1], l.split()[2], 1e-9) for l in e.text.splitlines() if l.startswith(("LP", "LS"))]
    emitter_node = next(l.split()[3] for l in dev if "npn13G2" in l)
    sheet, cut = pex.kit_resistances()
    w = pex_cell.E_WIRE
    # both emitter stripes (Metal1) -> all Via1 cuts in parallel -> Metal2 bar -> the wire's squares of Metal2 to the label
    assert pex.wires_only(gds, "PEXT")[1][0].count() == pex_cell.E_VIA1_CUTS   # the only Via1 in the cell
    # (the pin is an area contact reaching PIN_HALF_UM short of the label)
    r_hand = (w["label_x"] - pex.PIN_HALF_UM - w["x0"]) / w["w"] * sheet[1] + cut[0] / pex_cell.E_VIA1_CUTS
    assert _rtotal(res, emitter_node, "E") == pytest.approx(r_hand, rel=0.05)
    assert e.c_total > 0 and e.n_cap > 0


def test_devices_only_form_has_no_parasitics(cell):
    gds, lvsdb, d = cell
    e = pex.extract(gds, "PEXT", lvsdb, ["B", "E", "R", "CB", "CT"], "PEXT_PEX", d / "work0", substrate="B",
                    with_r=False, with_c=False)
    assert e.n_res == 0 and e.n_cap == 0
    dev = [l for l in e.text.splitlines() if l.startswith("X")]
    npn = next(l for l in dev if "npn13G2" in l).split()
    assert npn[2] == "B" and npn[3] == "E"   # base and emitter land on the pins themselves


def test_inductor_that_matches_no_spiral_model_is_refused():
    with pytest.raises(pex.PexError, match="matches no spiral model"):
        pex.spiral_match({"w": 9.0, "s": 2.0, "d": 100.0, "nr_r": 2}, {"L_G": (12.0, 2.0, 240.42, 2)})
    assert pex.spiral_match({"w": 12.0, "s": 2.0, "d": 240.42, "nr_r": 2}, {"L_G": (12.0, 2.0, 240.42, 2)}) == "L_G"


def _two_port_l(region_by_layer, a_box, b_box, layer):
    sheet, cut = pex.kit_resistances()
    w = pex.WireNet("w", region_by_layer)
    w.ports = [("A", "poly", layer, _box_region(*a_box)[0]), ("B", "poly", layer, _box_region(*b_box)[0])]
    (_, _, r, ind), = pex.grid_resistors(w, sheet, cut, {}, pex.kit_stack())
    return r, ind


def test_partial_inductance_of_a_straight_bar_is_grovers():
    """A 200 x 10 um TopMetal2 bar (fed across its whole end faces): L from the grid's current field against
    Grover's closed form for the same bar."""
    stack = pex.kit_stack()
    r, ind = _two_port_l({6: _box_region(0, 0, 200, 10)}, (0, 0, 0.5, 10), (199.5, 0, 200, 10), 6)
    assert ind == pytest.approx(pex.bar_inductance(199, 10, stack[6][1]), rel=0.10)
    assert 0.1e-9 < ind < 0.3e-9


def test_partial_inductance_sees_the_path_shape():
    """An L-shaped route has about the sum of its two legs' inductance (orthogonal legs do not couple); a hairpin
    (current out and back 14 um apart) has less than its two legs alone (antiparallel legs cancel): planted
    geometry changes the inductance the right way."""
    stack = pex.kit_stack()
    t = stack[6][1]
    ell = (_box_region(0, 0, 200, 10) + _box_region(190, 0, 200, 200)).merged()
    _, l_ell = _two_port_l({6: ell}, (0, 0, 0.5, 10), (190, 199.5, 200, 200), 6)
    legs = 2 * pex.bar_inductance(195, 10, t)
    assert l_ell == pytest.approx(legs, rel=0.15)
    hair = (_box_region(0, 0, 200, 10) + _box_region(0, 24, 200, 34) + _box_region(190, 0, 200, 34)).merged()
    _, l_hair = _two_port_l({6: hair}, (0, 0, 0.5, 10), (0, 24, 0.5, 34), 6)
    assert l_hair < 0.8 * legs


# ------------------------------------------------------------------------------------------------ partial inductance
# Known answers for the nets' partial inductance (issue 15): Grover's closed forms, and a brute-force solve of the
# whole grid - every edge a filament with its R and every pair of parallel edges their Neumann mutual, the complete
# R + jwL network solved at the frequency (no blocks, no Kron reduction, no port branches).
F0 = 5.5e9


def _grover_mutual(l_um: float, d_um: float) -> float:
    """Mutual inductance (H) of two parallel filaments of length l, d apart, side by side (Grover)."""
    l, d = l_um * 1e-6, d_um * 1e-6
    return 2e-7 * l * (math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l)


def _filament_m(l1, l2, s, rho):
    """Neumann integral (um) of two parallel segments [0, l1] and [s, s + l2], rho apart: Grover's four-term form."""
    def f(u):
        return u * np.log(u / rho + np.sqrt(1 + (u / rho) ** 2)) - np.sqrt(u * u + rho * rho)
    return f(s + l2) - f(s) - f(s + l2 - l1) + f(s - l1)


def _brute_force(conductors, ports, layer, h_um, freqs, shorts=()):
    """{(port a, port b): Z at each frequency} between every two ports (a in, b out, the others open) of the
    conductors {net: [(x0, y0, x1, y1), ...]} on one layer: the union rasterised on cells of pitch h_um, each pair of
    neighbouring cells an edge filament (R = sheet, self L = Grover's bar of h x h x t), every two parallel edges
    coupled by their Neumann mutual (side by side at their centre distance, collinear at the section's GMD), ports
    the cells inside their box {name: (x0, y0, x1, y1)} at one node, `shorts` pairs of ports joined."""
    sheet, _ = pex.kit_resistances()
    t = pex.kit_stack()[layer][1]
    cells = {}
    for net, rects in conductors.items():
        for x0, y0, x1, y1 in rects:
            for i in range(int(round(x0 / h_um)), int(round(x1 / h_um))):
                for j in range(int(round(y0 / h_um)), int(round(y1 / h_um))):
                    cells[(i, j)] = net
    node = {}
    for c in cells:
        x, y = (c[0] + 0.5) * h_um, (c[1] + 0.5) * h_um
        hit = [p for p, (x0, y0, x1, y1) in ports.items() if x0 <= x <= x1 and y0 <= y <= y1]
        node[c] = hit[0] if hit else c
    alias = {a: a for a in ports}
    for a, b in shorts:
        alias[b] = a
    node = {c: alias.get(n, n) if isinstance(n, str) else n for c, n in node.items()}
    edges = []
    for (i, j) in cells:
        for d, (di, dj) in enumerate(((1, 0), (0, 1))):
            o = (i + di, j + dj)
            if o in cells and cells[o] == cells[(i, j)] and node[o] != node[(i, j)]:
                edges.append((node[(i, j)], node[o], d, (i + 0.5 + di / 2) * h_um, (j + 0.5 + dj / 2) * h_um))
    names = sorted({e[0] for e in edges} | {e[1] for e in edges}, key=str)
    ix = {n: k for k, n in enumerate(names)}
    E = len(edges)
    A = np.zeros((E, len(names)))
    for k, (a, b, *_) in enumerate(edges):
        A[k, ix[a]], A[k, ix[b]] = 1.0, -1.0
    Lm = np.zeros((E, E))
    g = 0.2235 * (h_um + t)
    for d in (0, 1):
        ks = [k for k, e in enumerate(edges) if e[2] == d]
        p = np.array([edges[k][3 + d] for k in ks])          # along
        q = np.array([edges[k][4 - d] for k in ks])          # across
        rho = np.abs(q[:, None] - q[None, :])
        rho = np.where(rho < 1e-9, g, rho)
        s = p[None, :] - p[:, None] - h_um / 2 + h_um / 2    # start of segment 2 minus start of segment 1
        Lm[np.ix_(ks, ks)] = 1e-13 * _filament_m(h_um, h_um, s, rho)
    out = {}
    pnames = [p for p in ports if alias[p] == p]
    for f in freqs:
        Zb = np.diag(np.full(E, sheet[layer])) + 2j * math.pi * f * Lm
        Y = A.T @ np.linalg.solve(Zb, A)
        for a in pnames:
            for b in pnames:
                if a == b:
                    continue
                keep = [k for k in range(len(names)) if k != ix[b]]
                I = np.zeros(len(keep), dtype=complex)
                I[keep.index(ix[a])] = 1.0
                v = np.linalg.solve(Y[np.ix_(keep, keep)], I)
                out.setdefault((a, b), []).append(v[keep.index(ix[a])])
    return out


def _netlist_z(lines, a, b, f):
    """Impedance between nodes a and b (1 A in at a, out at b) of R, L and K lines at frequency f, by nodal analysis
    with the inductor currents as unknowns (R values at the typical level)."""
    rs, ls, ks = [], {}, []
    for ln in lines:
        t = ln.split()
        if t[0].startswith("R"):
            rs.append((t[1], t[2], _r_at(ln, 0)))
        elif t[0].startswith("L"):
            ls[t[0]] = (t[1], t[2], float(t[3]))
        elif t[0].startswith("K"):
            ks.append((t[1], t[2], float(t[3])))
    nodes = sorted({n for x, y, _ in rs for n in (x, y)} | {n for x, y, _ in ls.values() for n in (x, y)})
    ix = {n: k for k, n in enumerate(nodes)}
    lk = {n: k for k, n in enumerate(ls)}
    N, M = len(nodes), len(ls)
    S = np.zeros((N + M, N + M), dtype=complex)
    w = 2 * math.pi * f
    for x, y, r in rs:
        for p, q, s in ((x, x, 1), (y, y, 1), (x, y, -1), (y, x, -1)):
            S[ix[p], ix[q]] += s / r
    for name, (x, y, val) in ls.items():
        k = N + lk[name]
        S[ix[x], k] += 1
        S[ix[y], k] -= 1
        S[k, ix[x]] += 1
        S[k, ix[y]] -= 1
        S[k, k] -= 1j * w * val
    for l1, l2, c in ks:
        m = c * math.sqrt(ls[l1][2] * ls[l2][2])
        S[N + lk[l1], N + lk[l2]] -= 1j * w * m
        S[N + lk[l2], N + lk[l1]] -= 1j * w * m
    keep = [k for k in range(N + M) if k != ix[b]]
    I = np.zeros(N + M, dtype=complex)
    I[ix[a]] = 1.0
    v = np.linalg.solve(S[np.ix_(keep, keep)], I[keep])
    return v[keep.index(ix[a])]


def _extract_rl(conductors, ports, layer, with_mutual=True):
    """(netlist lines, NetInductance list) of conductors {net: [boxes]} with ports {name: (net, box)} through the
    extraction's own assembly (wire_resistors -> rl_lines), at the typical level."""
    sets = pex.resistance_sets()
    ws = []
    for net, rects in conductors.items():
        reg = _box_region(*rects[0])
        for r in rects[1:]:
            reg += _box_region(*r)
        w = pex.WireNet(net, {layer: reg.merged()})
        w.ports = [(p, "poly", layer, _box_region(*bx)[0]) for p, (n, bx) in ports.items() if n == net]
        ws.append(w)
    inds = []
    res = pex.wire_resistors(ws, *sets["typ"], {}, pex.kit_stack(), corners=sets, inductance=inds)
    lines, *_ = pex.rl_lines(res, inds, mutuals=pex.net_mutuals(inds) if with_mutual else [])
    return lines, inds, res


def _pairs_checked(lines, inds, res, brute, tol_l, tol_r):
    """Every port pair of every net: the netlist's impedance at 5.5 GHz against (1) the grid's own pair values
    (Kron R + j w path L: the assembly is exact) and (2) the brute-force solve (tol_l on L, tol_r on R)."""
    w = 2 * math.pi * F0
    worst = 0.0
    for nl in inds:
        for a in range(len(nl.nodes)):
            for b in range(a + 1, len(nl.nodes)):
                na, nb = nl.nodes[a], nl.nodes[b]
                z = _netlist_z(lines, na, nb, F0)
                r_grid = _rtotal([r[:3] for r in res], na, nb)
                assert z.real == pytest.approx(r_grid, rel=1e-5, abs=0)       # R written to 6 digits
                assert z.imag / w == pytest.approx(nl.pair(a, b), rel=1e-5, abs=0)
                zb = brute[(na, nb)]
                assert z.imag / w == pytest.approx(zb[-1].imag / w, rel=tol_l, abs=0), (na, nb)
                assert z.real == pytest.approx(zb[0].real, rel=tol_r, abs=0), (na, nb)
                worst = max(worst, abs(z.imag / zb[-1].imag - 1))
    return worst


def test_a_t_junction_s_three_ports_match_grover_and_the_brute_force_solve():
    """A T of 2 um Metal2 bars (a 60 um crossbar, a 30 um stem from its middle), a port at each end: between any two
    ends the netlist's impedance at 5.5 GHz is the grid's Kron R + j w path L exactly, within 3 % of a brute-force
    solve of the whole grid at 5.5 GHz; the crossbar's ends see Grover's straight bar, an end and the stem's foot the
    two legs in series (orthogonal legs do not couple). Planted fault: each mesh branch carrying its own pair's full
    path L in series (the former assembly, issue 15) misses the brute force by more than 10 %."""
    bars = {"t": [(0, 0, 60, 2), (29, -30, 31, 0)]}
    ports = {"A": ("t", (0, 0, 0.5, 2)), "B": ("t", (59.5, 0, 60, 2)), "C": ("t", (29, -30, 31, -29.5))}
    lines, inds, res = _extract_rl(bars, ports, 1)
    brute = _brute_force(bars, {p: bx for p, (_, bx) in ports.items()}, 1, 0.5, [1e3, F0])
    _pairs_checked(lines, inds, res, brute, 0.03, 0.03)
    t = pex.kit_stack()[1][1]
    w = 2 * math.pi * F0
    assert _netlist_z(lines, "A", "B", F0).imag / w == pytest.approx(pex.bar_inductance(59.5, 2, t), rel=0.03, abs=0)
    legs = pex.bar_inductance(29.5, 2, t) + pex.bar_inductance(29.5, 2, t)
    assert _netlist_z(lines, "A", "C", F0).imag / w == pytest.approx(legs, rel=0.06, abs=0)
    # the former assembly: each element (R_ab in series with the pair's path L, uncoupled)
    old = []
    for k, (a, b, r, ind, *_rest) in enumerate(res):
        old += [f"RP{k} {a} m{k} {{{r:.9g}}}", f"LP{k} m{k} {b} {ind:.9g}"]
    errs = [abs(_netlist_z(old, a, b, F0).imag / brute[(a, b)][-1].imag - 1) for a, b in (("A", "B"), ("A", "C"))]
    assert max(errs) > 0.10, errs


def test_a_comb_s_ports_match_the_brute_force_solve():
    """A comb: a 34 um Metal2 spine with three 20 um fingers (2 um wide, 12 um pitch), a port at the spine's left end
    and at each finger's tip - six port pairs, each exact against the grid's own pair values and within 4 % (L at
    5.5 GHz) of the brute-force solve: paths of 17-40 pH span a few 4 um blocks, and the filament lumping of the
    junctions shows (the spine's end to the first finger, 28 um: 3.3 % low)."""
    fingers = [(8 + 12 * k, 2, 10 + 12 * k, 22) for k in range(3)]
    bars = {"c": [(0, 0, 34, 2)] + fingers}
    ports = {"S": ("c", (0, 0, 0.5, 2))}
    ports.update({f"F{k}": ("c", (x0, 21.5, x1, 22)) for k, (x0, _, x1, _) in enumerate(fingers)})
    lines, inds, res = _extract_rl(bars, ports, 1)
    brute = _brute_force(bars, {p: bx for p, (_, bx) in ports.items()}, 1, 0.5, [1e3, F0])
    _pairs_checked(lines, inds, res, brute, 0.04, 0.03)


def test_two_parallel_bars_of_two_nets_couple_by_grover_s_mutual_inductance():
    """Two 200 um Metal2 bars, 2 um wide, 6 um apart (centres), on two nets: the K line between their branches gives
    M = k sqrt(L1 L2) within 3 % of Grover's mutual inductance of two filaments 200 um long, 6 um apart; bars 1000 um
    apart (Grover: k = 1.8 %, below K_MIN) get none."""
    bars = {"a": [(0, 0, 200, 2)], "b": [(0, 6, 200, 8)]}
    ports = {"A1": ("a", (0, 0, 0.5, 2)), "A2": ("a", (199.5, 0, 200, 2)),
             "B1": ("b", (0, 6, 0.5, 8)), "B2": ("b", (199.5, 6, 200, 8))}
    lines, inds, res = _extract_rl(bars, ports, 1)
    ls = {ln.split()[0]: (ln.split()[1], float(ln.split()[3])) for ln in lines if ln.startswith("L")}
    ks = [ln.split() for ln in lines if ln.startswith("K")]
    assert len(ls) == 2 and len(ks) == 1
    _, l1, l2, c = ks[0]
    m = float(c) * math.sqrt(ls[l1][1] * ls[l2][1])
    assert abs(m) == pytest.approx(_grover_mutual(199.5, 6.0), rel=0.03, abs=0)
    far = {"a": [(0, 0, 200, 2)], "b": [(0, 1000, 200, 1002)]}
    fports = {"A1": ("a", (0, 0, 0.5, 2)), "A2": ("a", (199.5, 0, 200, 2)),
              "B1": ("b", (0, 1000, 0.5, 1002)), "B2": ("b", (199.5, 1000, 200, 1002))}
    flines, *_ = _extract_rl(far, fports, 1)
    assert not any(ln.startswith("K") for ln in flines)


def test_an_l_shaped_return_path_s_loop_inductance_is_the_brute_force_s():
    """A 60 um Metal2 signal bar and its return on another net: an L (a bar parallel to it, 10 um away, and a leg
    down to the signal's far end), the two joined there: the loop's impedance from the netlist (branches of both nets
    and the K lines between them) within 4 % of the brute-force solve of both conductors together at 5.5 GHz; the
    same netlist without the couplings between nets reads more than 20 % high."""
    bars = {"s": [(0, 0, 60, 2)], "g": [(0, 10, 64, 12), (62, 3, 64, 10)]}
    ports = {"S1": ("s", (0, 0, 0.5, 2)), "S2": ("s", (59.5, 0, 60, 2)),
             "G1": ("g", (0, 10, 0.5, 12)), "G2": ("g", (62, 3, 64, 3.5))}
    lines, inds, res = _extract_rl(bars, ports, 1)
    short = ["RSHORT S2 G2 {1e-6}"]
    # the loop: in at S1, along the signal, across the short, back along the return to G1
    loop = lambda ls: _netlist_z([*ls, *short], "S1", "G1", F0)  # noqa: E731
    brute = _brute_force(bars, {p: bx for p, (_, bx) in ports.items()}, 1, 0.5, [F0], shorts=[("S2", "G2")])
    w = 2 * math.pi * F0
    zb = brute[("S1", "G1")][0]
    assert loop(lines).imag / w == pytest.approx(zb.imag / w, rel=0.04, abs=0)
    net_of = {ln.split()[0]: ports[ln.split()[1]][0] for ln in lines if ln.startswith("L")}
    uncoupled = [ln for ln in lines if not (ln.startswith("K") and net_of[ln.split()[1]] != net_of[ln.split()[2]])]
    assert len(uncoupled) < len(lines)
    assert loop(uncoupled).imag > 1.2 * zb.imag


def test_the_self_term_of_1_and_2_um_lines_is_grover_s():
    """100 um lines 1 um (Metal1) and 2 um (Metal2) wide: path L within 2 % of Grover's bar (the filaments take each
    block's own width from its current's spread; 4 um blocks taken as 4 um-wide bars read these 15-24 % low)."""
    stack = pex.kit_stack()
    for layer, wd in ((0, 1.0), (1, 2.0), (1, 1.0)):
        _, ind = _two_port_l({layer: _box_region(0, 0, 100, wd)}, (0, 0, 0.5, wd), (99.5, 0, 100, wd), layer)
        assert ind == pytest.approx(pex.bar_inductance(99.5, wd, stack[layer][1]), rel=0.02, abs=0), (layer, wd)


def test_ngspice_reads_the_branch_inductors_and_k_lines_as_written(tmp_path):
    """The T's extracted R, L and K lines in an ngspice deck (1 A AC into one end, another end grounded, the third
    open): ngspice's impedance at 5.5 GHz equals this file's own nodal solve of the same lines (1e-4) - the K lines'
    sense and syntax are ngspice's."""
    from otrex import spice
    bars = {"t": [(0, 0, 60, 2), (29, -30, 31, 0)]}
    ports = {"A": ("t", (0, 0, 0.5, 2)), "B": ("t", (59.5, 0, 60, 2)), "C": ("t", (29, -30, 31, -29.5))}
    lines, *_ = _extract_rl(bars, ports, 1)
    assert any(ln.startswith("K") for ln in lines)
    for a, b in (("A", "C"), ("B", "A")):
        deck = [".param otrex_rc_r=0 otrex_rc_c=1", *lines, f"VGND {b} 0 dc 0", f"IIN 0 {a} dc 0 ac 1"]
        r = spice.run(f"pex_k_{a}{b}", "\n".join(deck),
                      f"ac lin 1 {F0:g} {F0:g}\nlet zr = real(v({a}))\nlet zi = imag(v({a}))\nwrite zk.raw zr zi",
                      workdir=tmp_path / f"{a}{b}")
        z = complex(r.vec("zk", "v(zr)")[0].real, r.vec("zk", "v(zi)")[0].real)   # real vectors of an AC plot
        zp = _netlist_z(lines, a, b, F0)
        assert abs(z - zp) <= 1e-4 * abs(zp), (a, b, z, zp)


# ------------------------------------------------------------------------------------------------ wire R at RF
def _bar_skin(layer, width, length=100.0, port=2.0):
    """A straight bar of `layer` fed across its whole end faces: (DC element (a, b, r, ind, r_min, r_max, tc1), its
    R(f) / R(DC) at pex.skin_freqs())."""
    sets = pex.resistance_sets()
    w = pex.WireNet("w0", {layer: _box_region(0, 0, length, width)})
    w.ports = [("A", "poly", layer, _box_region(0, 0, port, width)[0]),
               ("B", "poly", layer, _box_region(length - port, 0, length, width)[0])]
    rises = {}
    (el,) = pex.wire_resistors([w], *sets["typ"], {}, corners=sets, skin=rises)
    return el, rises[("A", "B")]


def _round_wire_ratio(radius_um, delta_um):
    """R_ac / R_dc of a round wire (exact: (k a / 2) J0(k a) / J1(k a), k = (1 - j) / delta)."""
    from scipy.special import jv
    z = (1 - 1j) / delta_um * radius_um
    return float((z / 2 * jv(0, z) / jv(1, z)).real)


def test_wire_r_at_5p5ghz_of_a_square_topmetal2_bar_is_the_round_wire_s():
    """A 100 x 3 um TopMetal2 bar (3 um thick in the kit's ITF: a square section). DC: 32 squares x 11 mOhm/sq. At
    5.5 GHz the skin depth is sqrt(rho / (pi f mu0)) = 1.23 um with rho = R_sheet x t; the bar's R_ac / R_dc lies
    between the exact values of the round wires of equal area (no corners: the lower bound) and of equal perimeter
    (the upper one), and within 2 % of the equal-area one; from 0.1 to 20 GHz the element's R(f) is the 2-D section
    solution of one strip within the raster's width error (2 %), and its R-L ladder follows it within the spiral
    model's LADDER_TOL (3 %), with R at DC exact."""
    import math
    import numpy as np
    from otrex.spiral import model
    thick = pex.kit_stack()[6][1]
    assert thick == pytest.approx(3.0)
    (a, b, r, ind, r_min, r_max, tc1), rise = _bar_skin(6, 3.0)
    rsh = pex.resistance_sets()["typ"][0][6]
    assert r == pytest.approx(96 / 3 * rsh, rel=0.03)
    f = pex.SKIN_F0
    delta = math.sqrt(rsh * thick * 1e-6 / (math.pi * f * 4e-7 * math.pi)) * 1e6
    assert delta == pytest.approx(1.233, abs=0.002)
    F = pex.skin_freqs()
    k = F.index(f)
    lo, hi = _round_wire_ratio(3.0 / math.sqrt(math.pi), delta), _round_wire_ratio(2 * 3.0 / math.pi, delta)
    print(f"TopMetal2 3 x 3 um bar at 5.5 GHz: delta {delta:.4f} um, R_ac / R_dc {rise[k]:.4f}; round wire of equal "
          f"area {lo:.4f}, of equal perimeter {hi:.4f}; R_dc {r:.5g} ohm (hand {96 / 3 * rsh:.5g})")
    assert lo < rise[k] < hi
    assert rise[k] == pytest.approx(lo, rel=0.02)
    strip = [pex.strip_ratio(fq, 3.0, 6, pex.resistance_sets()["typ"][0], {6: thick}) for fq in F]
    assert rise == pytest.approx(strip, rel=0.02)
    lad = pex.skin_ladder(rise)
    z = model.ladder_z(F, 1.0, lad).real
    assert np.max(np.abs(z / rise - 1)) <= model.LADDER_TOL
    assert model.ladder_z([1.0], 1.0, lad)[0].real == pytest.approx(1.0, rel=1e-6)


def test_wire_r_at_rf_follows_width_and_thickness():
    """At 5.5 GHz: a 20 um TopMetal2 route's R rises far more than a 3 um one (current crowding to the strip's
    edges: the issue-15 audit's 35-40 % on the LNA's wide top-metal routes), a 20 um TopMetal1 one less (2 um
    thick), and a 20 um Metal2 one (0.49 um, thinner than the skin depth) least; a 1 um Metal1 wire keeps a plain
    resistor (no ladder: its R rises < 0.5 % by 20 GHz)."""
    k = pex.skin_freqs().index(pex.SKIN_F0)
    r = {(lay, w): _bar_skin(lay, w)[1] for lay, w in ((6, 3.0), (6, 20.0), (5, 20.0), (1, 20.0))}
    assert r[(6, 20.0)][k] > 1.3 and r[(6, 20.0)][k] > r[(6, 3.0)][k] + 0.25
    assert r[(6, 20.0)][k] > r[(5, 20.0)][k] > r[(1, 20.0)][k] > 1.0
    assert pex.skin_ladder(_bar_skin(0, 1.0)[1]) is None


def test_wire_skin_ladder_in_ngspice_keeps_dc_corners_and_temperature():
    """The written element (skin_lines + the DC resistor) of a 100 x 20 um TopMetal2 bar simulated by ngspice: at typ
    27 C its R at DC is the grid's and at 5.5 GHz the grid's R(f); at wcs_lv_hot (RC level max, 125 C) every R of
    the ladder scales by k = R_dc(hot) / R_dc(typ), and the ladder's R at 5.5 GHz is then the 2-D section solution
    at the scaled resistivity (the skin depth grows as sqrt(rho): R_ac / R_dc falls) within 3 %."""
    import math
    from otrex import corners, spice
    from otrex.spiral import model, stack
    (a, b, r, ind, r_min, r_max, tc1), rise = _bar_skin(6, 20.0)
    lad = pex.skin_ladder(rise)
    lines, end, l_int = pex.skin_lines(0, "a", lad, r, r_min, r_max, tc1)
    assert len(lines) == 4 and end != "a" and l_int > 0
    rdc = f"RP0 {end} 0 {pex.r_expression(r_min, r, r_max)} tc1={tc1:.6g}"
    k0 = pex.skin_freqs().index(pex.SKIN_F0)
    sheet = pex.resistance_sets()["typ"][0]
    for cname in ("typ", "wcs_lv_hot"):
        c = corners.get(cname)
        net = "\n".join([pex.rc_params(c), *lines, rdc, "I1 0 a dc 1 ac 1"])
        ctl = "\n".join([f"ac lin 1 {pex.SKIN_F0:g} {pex.SKIN_F0:g}", "let zr = real(v(a))", "write zac.raw zr",
                         "op", "write zdc.raw v(a)", "quit"])
        res = spice.run(f"pex_skin_{cname}", net, ctl, c, expect={"zac": ["v(zr)"], "zdc": ["v(a)"]})
        zac = float(res.vec("zac", "v(zr)").real[0])
        zdc = float(res.vec("zdc", "v(a)").real[0])
        level = {"min": r_min, "typ": r, "max": r_max}[stack.rc_of(c).r]
        hot = level * (1 + tc1 * (c.temp - 27.0))
        assert zdc == pytest.approx(hot, rel=1e-3), cname
        if cname == "typ":
            print(f"skin ladder in ngspice, typ: R_dc {zdc:.5g} ohm, R(5.5 GHz) / R_dc {zac / zdc:.4f}, "
                  f"grid {rise[k0]:.4f}")
            assert zac / zdc == pytest.approx(rise[k0], rel=model.LADDER_TOL)
        else:
            kk = hot / r
            scaled = pex.strip_ratio(pex.SKIN_F0, 20.0, 6, [s * kk for s in sheet], {6: pex.kit_stack()[6][1]})
            assert zac / zdc < rise[k0]
            print(f"skin ladder in ngspice, {cname}: R_dc {zdc:.5g} ohm, R(5.5 GHz) / R_dc {zac / zdc:.4f}, "
                  f"2-D section at rho x {kk:.3f}: {scaled:.4f}, at typ {rise[k0]:.4f}")
            assert zac / zdc == pytest.approx(scaled, rel=0.03)


def test_wire_r_at_rf_of_a_three_port_net_rises_along_each_path():
    """A TopMetal2 T: a 100 x 20 um bar with a 3 um arm 60 um long from its middle, a port at each end. Each
    element's R(f) is its own path's (1 A from one port to the other, the third open): it rises with frequency from
    DC on (a reduced multi-port element's own -1/dY_ab may fall: on the LNA one did), the path along the bar as
    the 20 um strip does, the arm's paths less; every element gets a ladder."""
    sets = pex.resistance_sets()
    t = (_box_region(0, 0, 100, 20) + _box_region(48.5, 20, 51.5, 80)).merged()
    w = pex.WireNet("w0", {6: t})
    w.ports = [("A", "poly", 6, _box_region(0, 0, 2, 20)[0]), ("B", "poly", 6, _box_region(98, 0, 100, 20)[0]),
               ("C", "poly", 6, _box_region(48.5, 78, 51.5, 80)[0])]
    rises = {}
    els = pex.wire_resistors([w], *sets["typ"], {}, corners=sets, skin=rises)
    assert len(els) == 3 and set(rises) == {(a, b) for a, b, *_ in els}
    k = pex.skin_freqs().index(pex.SKIN_F0)
    for v in rises.values():
        assert min(v) >= 1.0 and all(b >= a - 1e-9 for a, b in zip(v, v[1:]))
        assert pex.skin_ladder(v) is not None
    bar = _bar_skin(6, 20.0)[1][k]
    ab = rises[("A", "B")][k]
    assert ab == pytest.approx(bar, rel=0.05)
    assert rises[("A", "C")][k] < ab and rises[("B", "C")][k] < ab
