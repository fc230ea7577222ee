"""Post-layout: the LNA's and the mixer's extractions.

The LNA's extraction (otrex.pex on the layout of blocks/lna/layout.py) is electrically right: its devices-only form
gives back the schematic's rows at typical; the RC form is a different circuit (it must move the rows) and holds
every wire net's R and C. A planted open in the layout stops the extraction (LVS of the flat copy fails)."""
import pytest

from otrex import pex
from otrex.benches import lna_pex


@pytest.fixture(scope="module")
def layout():
    from otrex.layout import load_block_script
    lay = load_block_script("lna")
    gds, cdl = lna_pex.LAYOUT / f"{lna_pex.TOP}.gds", lna_pex.LAYOUT / f"{lna_pex.TOP}.cdl"
    if not (gds.is_file() and cdl.is_file()):
        assert lay.main(["--only", "layout"]) == 0
    return lna_pex.layout_files()


def test_devices_only_extraction_reproduces_the_schematic(layout):
    proof = lna_pex.prove_devices_only()
    assert all(ok for *_, ok in proof.values()), proof


def test_rc_extraction_has_wire_parasitics(layout):
    text, e = lna_pex.extracted()
    assert e.n_res > 10 and e.n_cap > 10 and e.c_total > 100e-15
    # Q1 (4 x Nx=10, merged to m=4 by LVS) written back as four instances, as in the schematic; Q2 one
    npn = [l for l in text.splitlines() if "npn13G2" in l]
    assert len(npn) == 5 and not any(" m=" in l for l in npn)
    assert text.count(" L_G") == 1 and text.count(" L_E") == 1
    assert text.count(" L_D") == 1
    # the nets' partial inductance (issue 15): port branch inductors, each K line between two of them with |k| < 1
    inductors = {l.split()[0] for l in text.splitlines() if l.startswith("LP")}
    ks = [l.split() for l in text.splitlines() if l.startswith("K")]
    assert e.n_ind == len(inductors) > 5 and e.n_k == len(ks) > 0
    assert all(k[1] in inductors and k[2] in inductors and 0 < abs(float(k[3])) < 1 for k in ks)


def test_a_layout_that_fails_lvs_is_not_extracted(layout, tmp_path):
    import klayout.db as kdb
    gds, cdl = layout
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(lna_pex.TOP)
    top.flatten(-1, True)
    # planted open: cut every TopMetal2 shape of the cell along a 4 um slot through the middle of the RF input route
    tm2 = ly.layer(134, 0)
    r = kdb.Region(top.shapes(tm2))
    slot = kdb.Region(kdb.Box(r.bbox().left, r.bbox().center().y - 2000, r.bbox().right, r.bbox().center().y + 2000))
    top.shapes(tm2).clear()
    top.shapes(tm2).insert(r - slot)
    bad = tmp_path / "open.gds"
    ly.write(str(bad))
    with pytest.raises(pex.PexError, match="LVS of the flattened lna layout fails"):
        pex.run_block("lna", lna_pex.TOP, bad, cdl, tmp_path / "out")


@pytest.fixture(scope="module")
def mixer_layout():
    from otrex.benches import mixer_pex
    gds, cdl = mixer_pex.PL.layout_dir / f"{mixer_pex.TOP}.gds", mixer_pex.PL.layout_dir / f"{mixer_pex.TOP}.cdl"
    if not (gds.is_file() and cdl.is_file()):
        from otrex.layout import load_block_script
        lay = load_block_script("mixer")
        assert lay.main(["--only", "layout"]) == 0
    return mixer_pex.PL


def test_mixer_devices_only_extraction_reproduces_the_schematic(mixer_layout):
    proof = mixer_layout.prove_devices_only()
    assert all(ok for *_, ok in proof.values()), proof


def test_mixer_extraction_keeps_schematic_node_names(mixer_layout):
    text, e = mixer_layout.extracted(devices_only=True)
    npn = [l for l in text.splitlines() if "npn13G2" in l]
    # the quad's emitters sit on the RF pair's collectors c1/c2, named as in blocks/mixer/mixer.spice
    assert sum(1 for l in npn if l.split()[3].lower() in ("c1", "c2")) == 4


def test_the_extraction_cache_serves_the_same_inputs_only(layout, tmp_path):
    """A second extraction of the same layout is the cached one (the same netlist, LVS matched when it was stored);
    any change of the layout's bytes, the form asked for or the schematic is another key (extracted again)."""
    import shutil
    text1, e1 = lna_pex.extracted()
    text2, e2 = lna_pex.extracted()
    assert e2.cached and text2 == text1 and (e2.n_res, e2.n_cap, e2.n_ind) == (e1.n_res, e1.n_cap, e1.n_ind)
    gds, cdl = layout
    k = pex.extraction_key("lna", lna_pex.TOP, gds, cdl, True, True)
    assert k != pex.extraction_key("lna", lna_pex.TOP, gds, cdl, False, False)
    other = tmp_path / "other.gds"
    shutil.copy(gds, other)
    with open(other, "ab") as fh:     # one byte more: another file, another key
        fh.write(b"\0")
    assert k != pex.extraction_key("lna", lna_pex.TOP, other, cdl, True, True)
    cdl2 = tmp_path / "other.cdl"
    cdl2.write_text(cdl.read_text() + "\n* changed\n")
    assert k != pex.extraction_key("lna", lna_pex.TOP, gds, cdl2, True, True)


def test_spiral_ports_sit_on_the_lead_s_topmetal2(layout, tmp_path):
    """Every spiral end's port lies on TopMetal2 (the lead the spiral model ends on), not on the TopMetal1 stub the
    layout puts under each lead (blocks/lna/layout.py _lead_tm1). L_G's end A (net g1: L_G to XCIN's bottom plate,
    no other port): the series R from the spiral's port to XCIN falls by the stub's TopVia2 array - its cuts in
    parallel, 1.1 ohm / n (process spec RTV2 typical) - within 15 %, which the former TopMetal1 port forced the
    lead's current through."""
    import klayout.db as kdb
    from otrex.spiral import verify
    from tests.test_pex import _rtotal
    gds, cdl = layout
    flat = pex.flatten(gds, lna_pex.TOP, tmp_path / "flat.gds")
    r = verify.lvs(flat, cdl, lna_pex.TOP, tmp_path / "lvs", flattened_from=gds)
    assert r.passed, r.detail
    view = pex.lvs_view(sorted(r.run_dir.glob("*.lvsdb"))[0], flat, lna_pex.TOP)
    metals, vias, dbu, labels, mim = pex.wires_only(flat, lna_pex.TOP)
    sheet, cut = pex.resistance_sets()["typ"]
    areas = pex.via_cut_areas(vias)
    tm2 = next(k for k, (n, _) in enumerate(pex.METALS) if n == "TopMetal2")
    tv2 = next(j for j, (n, *_) in enumerate(pex.VIAS) if n == "TopVia2")
    r_end = {}
    for form in ("TopMetal2", "lowest"):
        wires = pex.wire_nets(metals, vias)
        pex.assign_lvs_nets(view, wires)
        ports, _ = pex.terminal_ports(view, wires, spiral_metal=form)
        ends = {(d.expanded_name(), t.name): d for d in view.circuit.each_device()
                if d.device_class().name == "inductor"
                for t in d.device_class().terminal_definitions() if not t.name.lower().endswith("sub")}
        assert len(ends) == 6
        layers = {k: {i for w in wires for nd, _, i, _ in w.ports if nd == ports[k]} for k in ends}
        if form == "TopMetal2":
            assert all(v == {tm2} for v in layers.values()), layers
        else:
            assert all(tm2 not in v for v in layers.values()), layers
        lg = next(d for d in view.circuit.each_device() if d.device_class().name == "inductor"
                  and pex.spiral_match({p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()},
                                       pex.spiral_geometries()) == "L_G")
        t_a = next(t for t in lg.device_class().terminal_definitions() if t.name.endswith("_1"))
        node = ports[(lg.expanded_name(), t_a.name)]
        w = next(w for w in wires if any(nd == node for nd, *_ in w.ports))
        others = {nd for nd, *_ in w.ports} - {node}
        assert len(others) == 1 and "mim" in next(iter(others)), others
        res = pex.grid_resistors(w, sheet, cut, areas)
        r_end[form] = _rtotal(res, node, next(iter(others)))
        stub = kdb.Region()
        for p_ in pex._terminal_shapes(view, lg, t_a).each():
            stub.insert(p_)
        n_cuts = vias[tv2].interacting(w.layers[5] & stub.sized(6000)).count()
    assert n_cuts >= 4
    assert r_end["lowest"] - r_end["TopMetal2"] == pytest.approx(cut[tv2] / n_cuts, rel=0.15)
