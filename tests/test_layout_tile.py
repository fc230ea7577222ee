"""Front-end tile otrex_frontend (otrex.layout.tile): the four blocks placed as instances and wired.

Fast: the floorplan (blocks clear of the coils' guard rings and IND markers, tile pins on the tile edge, blocks
as instances), the area read from the GDS against spec row tile.area, the hierarchical CDL.
Slow (kit DRC + LVS of the whole tile and four planted faults, one shared fixture on two workers): the tile is
DRC-clean (antenna rules included) and LVS-clean; rf1 left unrouted (a net opened) -> LVS fails; lop/lon swapped
at the mixer -> LVS fails; vbl and vcas bridged in the channel (a net shorted) -> LVS fails; the mixer drawn with
RE1 9 um wide against 10 um (a device mis-sized) -> LVS fails on that device; the tile's schematic with its ports
ifp and ifn exchanged (a relabelling the kit's topological compare calls a match) -> LVS fails on the names; the
tile's GDS without its ifn text (a port with no pin) -> LVS fails.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex import spec
from otrex.layout import tile as T

TILE_PINS = {"rfin": "tm2", "loin": "m4", "ifp": "m3", "ifn": "m3", "vdd": "tm1", "vss": "tm2"}


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    return T.build(tmp_path_factory.mktemp("tile") / "real")


def _layout(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(T.TOP)


def test_blocks_are_instances(real):
    ly, top = _layout(real["gds"])
    names = sorted(i.cell.name for i in top.each_inst())
    assert names == sorted(t for t, _ in T.BLOCKS.values())
    # the top cell itself holds only wiring: no device layers (Activ, GatPoly, MIM, IND) were copied into it
    for lay in ((1, 0), (5, 0), (36, 0), (27, 0)):
        li = ly.find_layer(*lay)
        assert li is None or top.shapes(li).is_empty(), f"layer {lay} drawn in the top cell"


def test_blocks_clear_of_coils(real):
    import klayout.db as kdb
    ly, top = _layout(real["gds"])
    lna = next(i for i in top.each_inst() if i.cell.name == "otrex_lna")
    rings = T.coil_rings(ly, lna.cell)
    assert len(rings) == 3, rings             # L_G, L_E, L_D
    for inst in top.each_inst():
        if inst.cell.name == "otrex_lna":
            continue
        b = inst.dbbox()
        for ring, ind in rings:
            ring, ind = lna.dcplx_trans * ring, lna.dcplx_trans * ind
            assert T.box_gap(b, ring) >= T.KEEP - 0.01, f"{inst.cell.name} {b} within {T.KEEP} um of ring {ring}"
            assert not b.overlaps(ind)
    # the LO buffer is far from the LNA input (L_G and the rfin pin)
    lob = next(i for i in top.each_inst() if i.cell.name == "otrex_lobuf").dbbox()
    lg = min(rings, key=lambda r: r[0].left)[0]
    assert T.box_gap(lob, lg) > 400
    assert isinstance(lob, kdb.DBox)


def test_tile_pins_on_edge(real):
    ly, top = _layout(real["gds"])
    tb = top.dbbox()
    found = {}
    for li in ly.layer_indexes():
        inf = ly.get_info(li)
        if inf.datatype != 25:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                found[s.text_string] = (inf.layer, s.dtext.trans.disp)
    assert set(found) == set(TILE_PINS)
    pins = T.read_pins(ly, top)
    for name, metal in TILE_PINS.items():
        m, b = pins[name]
        assert m == metal
        on_edge = (abs(b.left - tb.left) < 1e-3 or abs(b.right - tb.right) < 1e-3 or
                   abs(b.bottom - tb.bottom) < 1e-3 or abs(b.top - tb.top) < 1e-3)
        assert on_edge, f"pin {name} {b} not on the tile edge {tb}"


def test_area_within_spec(real):
    _, top = _layout(real["gds"])
    bb = top.dbbox()
    area = bb.width() * bb.height() * 1e-6
    assert area == pytest.approx(real["area_mm2"], abs=1e-4)
    lim = spec.limit("tile", "area")
    assert area <= lim, f"tile {bb.width():.1f} x {bb.height():.1f} um = {area:.4f} mm2 > {lim} mm2"


def test_cdl_is_hierarchical(real):
    txt = Path(real["cdl"]).read_text()
    for sub in ("otrex_lna", "otrex_bias", "otrex_mixer", "otrex_lobuf", "otrex_frontend"):
        assert sum(1 for ln in txt.splitlines() if ln.upper().startswith(f".SUBCKT {sub.upper()} ")) == 1, sub
    assert "XMIX rf1 lop lon ifp ifn vdd vss vbm otrex_mixer" in txt


def test_results_written_only_for_clean_tile(tmp_path):
    out = tmp_path / "layout.json"
    out.write_text("stale")
    assert not T.write_results({"passed": False, "fault": "none", "area_mm2": 0.5}, out)
    assert not out.exists()
    assert T.write_results({"passed": True, "fault": "none", "area_mm2": 0.5}, out)
    import json
    r = json.loads(out.read_text())
    assert r["rows"] == [{"name": "area", "corner": "across", "value": 0.5}] and r["bench"] == "layout"


def test_bad_fault_is_refused(tmp_path):
    with pytest.raises(T.TileError):
        T.build(tmp_path, fault="nonsense")


# ----------------------------------------------------------------------------- full-tile DRC, LVS and wiring faults
@pytest.fixture(scope="module")
def runs(real, tmp_path_factory):
    from otrex.spiral import verify as V
    base = tmp_path_factory.mktemp("tile_faults")
    no_rf1 = T.build(base / "no_rf1", "no_rf1")
    swap = T.build(base / "lo_swap", "lo_swap")
    faults = {f: T.build(base / f, f) for f in ("vbl_vcas_short", "mixer_re1_w")}
    g, c = Path(real["gds"]), Path(real["cdl"])
    from tests.cases.net_exchange import exchange
    names = base / "ifp_ifn_names.cdl"
    names.write_text(exchange(c.read_text(), T.TOP, "ifp", "ifn"))
    from tests.cases.drop_pin import drop_text
    no_ifn = base / "no_ifn_pin.gds"
    assert drop_text(g, T.TOP, "ifn", no_ifn) == 1
    with ThreadPoolExecutor(2) as ex:
        jobs = {"drc": ex.submit(V.drc, g, T.TOP, g.parent / "drc"),
                "lvs": ex.submit(V.lvs, g, c, T.TOP, g.parent / "lvs", run_mode=T.LVS_MODE),
                "no_rf1": ex.submit(V.lvs, Path(no_rf1["gds"]), Path(no_rf1["cdl"]), T.TOP, base / "no_rf1/lvs",
                                   run_mode=T.LVS_MODE),
                "lo_swap": ex.submit(V.lvs, Path(swap["gds"]), Path(swap["cdl"]), T.TOP, base / "lo_swap/lvs",
                                    run_mode=T.LVS_MODE),
                "ifp_ifn_names": ex.submit(V.lvs, g, names, T.TOP, base / "ifp_ifn_names/lvs", run_mode=T.LVS_MODE),
                "no_ifn_pin": ex.submit(V.lvs, no_ifn, c, T.TOP, base / "no_ifn_pin/lvs", run_mode=T.LVS_MODE)}
        for f, i in faults.items():
            jobs[f] = ex.submit(V.lvs, Path(i["gds"]), Path(i["cdl"]), T.TOP, base / f / "lvs", run_mode=T.LVS_MODE)
        return {k: f.result() for k, f in jobs.items()}


def test_tile_drc_clean(runs, real):
    from otrex.layout import tm2_wide_space
    r = runs["drc"]
    assert r.passed and r.count == 0, r.by_rule
    assert tm2_wide_space(Path(real["gds"]), T.TOP) == []


def test_tile_lvs_clean(runs):
    r = runs["lvs"]
    assert r.passed, "\n".join(r.detail)
    assert any(ln.startswith("circuit otrex_frontend/OTREX_FRONTEND") for ln in r.detail)


def test_missing_rf1_fails_lvs(runs):
    r = runs["no_rf1"]
    assert not r.passed and any("otrex_frontend" in ln.lower() for ln in r.detail)


def test_lo_swap_fails_lvs(runs):
    r = runs["lo_swap"]
    assert not r.passed and any("otrex_frontend" in ln.lower() for ln in r.detail)


def test_port_names_exchanged_fail_lvs(runs):
    """The tile's schematic with ifp and ifn exchanged in its top subckt (the .SUBCKT line and XMIX): the same graph,
    so the kit's flat compare matches; the verdict fails on the names (issue 28)."""
    r = runs["ifp_ifn_names"]
    assert "circuit otrex_frontend/OTREX_FRONTEND: Match" in r.detail, r.detail
    assert not r.passed
    for a, b in (("ifp", "IFN"), ("ifn", "IFP")):
        assert any(ln.strip().startswith(f"Pin {a} <> {b}: names differ") for ln in r.detail), r.detail


def test_port_without_its_pin_fails_lvs(runs):
    """The tile's GDS without its top-level ifn text (the wire still there; the mixer cell's own ifn text, flattened
    onto that net, stays): the schematic's port IFN has no pin, which the kit's compare still calls a match; the
    verdict fails it (issue 35)."""
    r = runs["no_ifn_pin"]
    assert not r.passed, r.detail
    assert any(ln.strip().startswith("Pin (none) <> IFN:") for ln in r.detail), r.detail


def test_vbl_vcas_short_fails_lvs(runs):
    r = runs["vbl_vcas_short"]
    assert not r.passed and any("vbl,vcas" in ln or "vcas,vbl" in ln for ln in r.detail), r.detail


def test_missized_mixer_device_fails_lvs(runs):
    r = runs["mixer_re1_w"]
    assert not r.passed and any("RE1" in ln and "MatchWithWarning" in ln for ln in r.detail), r.detail


# ----------------------------------------------------------------------------- guard rings (geometry only: seconds)
def test_tile_rings_cover_spirals_and_the_lna(real, tmp_path):
    """The tile's verdict checks every spiral (IND marker) and every device of the LNA instance (the check's former
    default 'LNA' matched no cell), plus what each block's RINGS names; the real tile passes."""
    v = T.check(real, tmp_path, do_drc=False, do_lvs=False)
    r = v["rings"]
    assert r["passed"], r["flagged"]
    assert "otrex_lna" in r["guarded"]
    assert sum(it.startswith("IND marker") for it in r["items"]) == 3
    lna_items = [it for it in r["items"] if " in otrex_lna " in it]
    assert len(lna_items) >= 10, r["items"]
    assert v["passed"] is False          # a rings-only run never passes the whole verdict


def test_lna_without_le_ring_fails_tile(tmp_path):
    """L_E's guard ring deleted in the tile's LNA (it also encloses Q1): the tile command exits 1, L_E and Q1
    are named."""
    import json
    rc = T.main(["--out", str(tmp_path), "--only", "rings", "--fault", "lna_ring_le_removed"])
    r = json.loads((tmp_path / "verdict.json").read_text())["rings"]
    assert rc == 1 and r["passed"] is False
    assert any(f.startswith("IND marker") for f in r["flagged"]), r["flagged"]
    assert sum(f.startswith("npn13G2_Nx10 in otrex_lna") for f in r["flagged"]) == 4, r["flagged"]


def test_a_block_older_than_its_sources_is_rebuilt(tmp_path, monkeypatch):
    """The tile is never assembled from a block drawn by an older script: a GDS older than the block's layout.py
    (or netlist, or the shared layout helpers) is stale, a newer one is not."""
    import os
    import shutil
    gds, cdl = T.block_files("mixer")
    if T.stale("mixer"):
        T.build_block("mixer")
    # judged on copies (mtimes kept): other test workers read and rebuild build/layout/mixer meanwhile. The copy is
    # aged to just before the newest source (an hour back from its own time passed only where a source had been
    # edited within the hour, as in a fresh clone)
    g2, c2 = tmp_path / gds.name, tmp_path / cdl.name
    shutil.copy2(gds, g2)
    shutil.copy2(cdl, c2)
    files = T.block_files
    monkeypatch.setattr(T, "block_files", lambda key: (g2, c2) if key == "mixer" else files(key))
    assert not T.stale("mixer")
    src = T.block_sources("mixer")
    assert any(p.name == "layout.py" for p in src) and any(p.name == "mixer.spice" for p in src)
    newest = max(p.stat().st_mtime for p in src)
    os.utime(g2, (newest - 10, newest - 10))            # drawn before its newest source was written
    assert T.stale("mixer")
    # ensure_blocks rebuilds it (the build is recorded here; it writes the copies anew)
    built = []

    def build(key):
        built.append(key)
        if key == "mixer":
            shutil.copy2(gds, g2)
            os.utime(g2)
            os.utime(c2)
    monkeypatch.setattr(T, "build_block", build)
    T.ensure_blocks()
    assert "mixer" in built and not T.stale("mixer")
