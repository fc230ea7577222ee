"""Wire capacitance cross-check (issue 15 C): our hand model (otrex.pexcheck: area + fringe + sidewall from the layout
geometry, ITF plates and the kit's fringe table) against the extraction (Magic through otrex.pex) on the LNA's RF nets,
and a planted TopMetal2 stub on rfin that must move rfin's extracted C to ground by its plate + fringe.

Runtime on 2 cores (taskset -c 2,3, OTREX_JOBS=2), the whole file 19 s: the RF-net comparison 2.6 s when the
sign-off's extraction of the LNA is cached (otrex.pex.run_block; its RC extraction ~105 s when it is not), the stub
15.9 s (a new layout: kit LVS of the flat copy and Magic, C-only form, no LVS cache), the rest < 0.1 s each.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from otrex import pex
from otrex import pexcheck as pc
from otrex.layout import load_block_script

lna = load_block_script("lna")   # blocks/lna/layout.py
TM2 = [k for k, (n, _) in enumerate(pex.METALS) if n == "TopMetal2"][0]
TM1 = [k for k, (n, _) in enumerate(pex.METALS) if n == "TopMetal1"][0]
M1 = 0


def _box(x0, y0, x1, y1):
    import klayout.db as kdb
    return kdb.Region(kdb.Box(*(int(round(v * 1000)) for v in (x0, y0, x1, y1))))


def _empty():
    import klayout.db as kdb
    return kdb.Region()


def _geometry(metal_boxes: dict, via_boxes: dict | None = None):
    metals = {i: _empty() for i in range(len(pex.METALS))}
    vias = {j: _empty() for j in range(len(pex.VIAS))}
    for i, boxes in metal_boxes.items():
        for b in boxes:
            metals[i] += _box(*b)
    for j, boxes in (via_boxes or {}).items():
        for b in boxes:
            vias[j] += _box(*b)
    return metals, vias


@pytest.fixture(scope="module")
def table():
    return pc.cap_table()


# ------------------------------------------------------------------------------------------------ the coefficients
def test_itf_plates_match_the_kit_table(table):
    """The area coefficients we compute from the ITF stack (parallel plates) against the kit's Magic table: within 1 %
    from Metal2 up; Metal1 to substrate -4 % and Metal2 over Metal1 +8 % (the kit table's Metal1 level differs from
    the ITF's), so 10 % for the pairs with Metal1 - a wrong layer order or height would be off by far more."""
    for i, (a, k) in enumerate(zip(table.area_sub, table.kit_area_sub)):
        assert a == pytest.approx(k, rel=0.10 if i == M1 else 0.01), pex.METALS[i][0]
    assert set(table.area_over) == set(table.kit_area_over)
    for (i, j), a in table.area_over.items():
        assert a == pytest.approx(table.kit_area_over[(i, j)], rel=0.10 if j == M1 else 0.01), (i, j)
    # the fringe table is read, not typed: every layer's edge to substrate and onto every other layer
    assert all(v > 0 for v in table.fringe_sub) and len(table.fringe_over) == len(pex.METALS) * (len(pex.METALS) - 1)
    assert table.halo_um > 0 and all(c > 0 for c, _ in table.sidewall)


def test_a_wrong_tech_file_is_a_clear_error(tmp_path):
    bad = tmp_path / "nokit-extract.tech"
    bad.write_text("tech\n format 35\nend\n")
    with pytest.raises(pc.PexCheckError, match="nominal capacitance block"):
        pc.cap_table(bad)
    with pytest.raises(pc.PexCheckError, match="impossible geometry"):
        pc.stub_hand_value(0.0, 100.0, TM2)


# ------------------------------------------------------------------------------------------------ known answers
def test_lone_plate_is_area_plus_fringe(table):
    """A lone 20 x 100 um TopMetal2 plate over bare substrate: A * C_area + P * C_fringe, nothing else."""
    metals, vias = _geometry({TM2: [(0, 0, 20, 100)]})
    h = pc.hand_caps(metals, vias, None, table)
    assert len(h.nets) == 1
    w = h.nets[0].name
    assert h.to(w, pc.SUB) == pytest.approx(pc.stub_hand_value(20, 100, TM2, table), rel=1e-9)
    assert h.to(w, pc.SUB) == pytest.approx((2000 * table.area_sub[TM2] + 240 * table.fringe_sub[TM2]) * 1e-18,
                                            rel=1e-9)


def test_plate_over_another_net_couples_to_it_not_to_the_substrate(table):
    """A 10 x 10 um TopMetal2 plate over a 100 x 100 um Metal1 plate of another net: its area and its edges' fringe
    land on the Metal1 (plate C_76 * 100 um2 + fringe onto Metal1 * 40 um), none on the substrate; the Metal1 plate
    sees the substrate with its whole area and perimeter."""
    metals, vias = _geometry({TM2: [(45, 45, 55, 55)], M1: [(0, 0, 100, 100)]})
    h = pc.hand_caps(metals, vias, None, table)
    top = pc.net_at(h.nets, TM2, 50, 50)
    bot = pc.net_at(h.nets, M1, 10, 10)
    assert h.to(top, pc.SUB) == 0.0
    assert h.to(top, bot) == pytest.approx((100 * table.area_over[(TM2, M1)] + 40 * table.fringe_over[(TM2, M1)])
                                           * 1e-18, rel=1e-9)
    assert h.to(bot, pc.SUB) == pytest.approx((1e4 * table.area_sub[M1] + 400 * table.fringe_sub[M1]) * 1e-18, rel=1e-9)


def test_parallel_lines_couple_by_the_kit_sidewall(table):
    """Two 2 um x 100 um TopMetal2 lines 3 um apart: sidewall coupling cap * 100 um / (3 um + offset)."""
    metals, vias = _geometry({TM2: [(0, 0, 2, 100), (5, 0, 7, 100)]})
    h = pc.hand_caps(metals, vias, None, table)
    a, b = pc.net_at(h.nets, TM2, 1, 50), pc.net_at(h.nets, TM2, 6, 50)
    cap, off = table.sidewall[TM2]
    assert h.to(a, b) == pytest.approx(100 * cap / (3 + off) * 1e-18, rel=1e-9)


def test_mim_top_plate_is_the_device_s_not_a_wire_s(table):
    """A MIM: Metal5 bottom plate (one net), TopMetal1 top plate inside the MIM marker with a TopMetal2 finger on it
    (the other net, through TopVia2), the finger 10 um inside the plate: the top net has no wire C at all - the plate
    is the cap_cmim model's, the finger is shielded by its own plate."""
    m5 = [k for k, (n, _) in enumerate(pex.METALS) if n == "Metal5"][0]
    tv2 = [j for j, (n, *_) in enumerate(pex.VIAS) if n == "TopVia2"][0]
    metals, vias = _geometry({m5: [(-0.6, -0.6, 40.6, 40.6)], TM1: [(0, 0, 40, 40)], TM2: [(10, 10, 30, 30)]},
                             {tv2: [(15, 15, 16, 16)]})
    mim = _box(0, 0, 40, 40)
    h = pc.hand_caps(metals, vias, mim, table)
    top = pc.net_at(h.nets, TM2, 20, 20)
    bot = pc.net_at(h.nets, m5, 20, 20)
    assert top != bot and h.total(top) == 0.0 and h.to(top, pc.SUB) == 0.0
    assert h.to(bot, pc.SUB) > 0


def test_extracted_caps_are_summed_per_net_across_its_port_nodes():
    """A net of an extracted netlist is its nodes joined by wire R / partial L (RP/LP lines), named by its pin or
    schematic-name node; every CP between two nets adds up, a CP inside one net is no C of the net."""
    text = "\n".join([".subckt t a vss", "RP0 a lp0 {1}", "LP0 lp0 net_n1__y_t 1e-12", "RP2 a net_n1__x_t {1}",
                      "RP1 vss net_n2__z_t {1}", "CP0 a vss {1e-15*otrex_rc_c}",
                      "CP1 net_n1__y_t net_n2__z_t {2e-15*otrex_rc_c}", "CP2 net_n1__x_t vss {4e-15*otrex_rc_c}",
                      "CP3 a net_n1__y_t {8e-15*otrex_rc_c}", ".ends t"])
    node_net, caps = pc.netlist_caps(text)
    assert node_net["net_n1__y_t"] == "a" and node_net["net_n2__z_t"] == "vss"
    assert pc.extracted_to(caps, "A", "vss") == pytest.approx(7e-15, rel=1e-12)
    assert set(caps) == {("a", "vss")}
    with pytest.raises(pc.PexCheckError, match="two named nodes"):
        pc.netlist_caps(text + "\nRP9 a b {1}\nCP9 b vss {1e-15*otrex_rc_c}")
    with pytest.raises(pc.PexCheckError, match="not understood"):
        pc.netlist_caps("CP0 a vss 1e-15")


# ------------------------------------------------------------------------------------------------ gates
def test_net_and_stub_tolerance_gates(gate):
    """The judge (pc.within) just inside and just past each tolerance, on each side; a NaN or a missing value fails."""
    hand = 20e-15
    for name, tol in (("hand vs extracted C to ground per RF net", pc.NET_TOL),
                      ("planted stub C step vs its hand value", pc.STUB_TOL)):
        for sign, side in ((1, "above"), (-1, "below")):
            inside, past = hand * (1 + sign * tol * 0.999), hand * (1 + sign * tol * 1.001)
            gate(f"{name}, {side} (relative)", f"{sign * tol:+.2f}", f"{inside / hand - 1:+.4f}",
                 pc.within(hand, inside, tol), f"{past / hand - 1:+.4f}", pc.within(hand, past, tol))
    assert not pc.within(hand, float("nan"), pc.NET_TOL) and not pc.within(0.0, 0.0, pc.NET_TOL)
    # a factor of 2 either way is caught by both
    for tol in (pc.NET_TOL, pc.STUB_TOL):
        assert not pc.within(hand, 2 * hand, tol) and not pc.within(hand, hand / 2, tol)


# ------------------------------------------------------------------------------------------------ the LNA
@pytest.fixture(scope="module", autouse=True)
def spirals():
    """The LNA is drawn with the spirals of `make spirals`; a fresh checkout builds them here (short flow)."""
    if not (lna.ROOT / "build/spirals/spirals.json").is_file():
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


def _lna(out: Path, fault: str, with_r: bool):
    info = lna.generate(out, fault=fault)
    gds, cdl = Path(info["gds"]), Path(info["cdl"])
    _, e = pex.run_block("lna", lna.TOP, gds, cdl, out / "pex", with_r=with_r, with_c=True)
    h, names = pc.lna_hand(gds, lna.TOP, info["net_probes_um"])
    assert len(set(names.values())) == len(names), names       # every named net is its own piece of metal
    return info, e, h, names


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The unfaulted LNA, extracted as the sign-off extracts it (RC form: served by the extraction cache when the
    sign-off ran first)."""
    return _lna(tmp_path_factory.mktemp("lna_c"), "none", True)


def test_rf_nets_hand_c_to_ground_matches_the_extraction(real):
    """Every RF net's C to ground (substrate + vss) from the closed-form model and extracted agree within NET_TOL."""
    _, e, h, names = real
    rows = pc.compare_lna(h, names, e.text)
    assert set(rows) == set(pc.LNA_RF_NETS)
    for net, (hand, ext, _) in rows.items():
        assert hand > 1e-15 and ext > 1e-15, (net, hand, ext)
    bad = {n: f"hand {hv * 1e15:.2f} fF, extracted {ev * 1e15:.2f} fF ({d:+.1%})"
           for n, (hv, ev, d) in rows.items() if not pc.within(hv, ev, pc.NET_TOL)}
    assert not bad, f"extracted C to ground off the hand value by more than {pc.NET_TOL:.0%}: {bad}"


def test_planted_rfin_stub_moves_the_extracted_c_by_its_hand_value(real, tmp_path):
    """An extra 20 x 100 um TopMetal2 stub on rfin (fault rfin_stub: LVS still matches - run_block refuses otherwise)
    moves rfin's extracted C to ground by the stub's plate + fringe within STUB_TOL; the hand model on the two
    layouts moves it by the same. The unfaulted layout against the stub's value (no step) fails the same check."""
    w, l = lna.STUB_UM
    hand = pc.stub_hand_value(w, l, TM2)
    _, e0, h0, n0 = real
    _, e1, h1, n1 = _lna(tmp_path, "rfin_stub", False)      # new geometry: C-only form (no wire-R grid), once
    c0 = pc.compare_lna(h0, n0, e0.text, ("rfin",))["rfin"]
    c1 = pc.compare_lna(h1, n1, e1.text, ("rfin",))["rfin"]
    step_ext, step_hand_model = c1[1] - c0[1], c1[0] - c0[0]
    assert pc.within(hand, step_ext, pc.STUB_TOL), \
        f"stub moved rfin's extracted C by {step_ext * 1e15:.2f} fF, hand value {hand * 1e15:.2f} fF"
    assert pc.within(hand, step_hand_model, pc.STUB_TOL), (step_hand_model, hand)
    # no other RF net moves by more than a tenth of the stub's value (the stub sits on bare substrate)
    r0, r1 = pc.compare_lna(h0, n0, e0.text), pc.compare_lna(h1, n1, e1.text)
    assert all(abs(r1[n][1] - r0[n][1]) < 0.1 * hand for n in pc.LNA_RF_NETS if n != "rfin"), (r0, r1)
    # the check that must fail when the C does not move: the unfaulted extraction against the stub's step
    assert not pc.within(hand, c0[1] - c0[1], pc.STUB_TOL)


def test_unknown_probe_point_is_a_clear_error(real):
    _, _, h, _ = real
    with pytest.raises(pc.PexCheckError, match="wire nets, want one"):
        pc.net_at(h.nets, TM2, -1000.0, -1000.0)
