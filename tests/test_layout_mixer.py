"""otrex_mixer layout (blocks/mixer/layout.py): the real cell is DRC- and LVS-clean with the kit decks, and the
planted faults are caught (Q4 base open -> LVS fails; Metal1 spacing -> DRC items).

Four kit runs (DRC + LVS of the real cell, LVS of the open, DRC of the spacing fault) on two workers:
about 1.5-2 min on two idle cores.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex.spiral import verify as V

ROOT = Path(__file__).resolve().parent.parent


def _layout_module():
    from otrex.layout import load_block_script
    return load_block_script("mixer")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    L = _layout_module()
    base = tmp_path_factory.mktemp("mixer_layout")
    real = L.build(base / "real")
    opn = L.build(base / "q4_base_open", "q4_base_open")
    spc = L.build(base / "m1_space", "m1_space")
    top = L.TOP
    with ThreadPoolExecutor(2) as ex:
        jobs = {
            "drc": ex.submit(V.drc, Path(real["gds"]), top, base / "real/drc"),
            "lvs": ex.submit(V.lvs, Path(real["gds"]), Path(real["cdl"]), top, base / "real/lvs"),
            "open_lvs": ex.submit(V.lvs, Path(opn["gds"]), Path(opn["cdl"]), top, base / "q4_base_open/lvs"),
            "space_drc": ex.submit(V.drc, Path(spc["gds"]), top, base / "m1_space/drc"),
        }
        out = {k: f.result() for k, f in jobs.items()}
    out["info"] = real
    return out


def test_real_layout_drc_clean(runs):
    r = runs["drc"]
    assert r.count == 0 and r.passed, f"DRC items: {r.by_rule}"


def test_real_layout_lvs_clean(runs):
    r = runs["lvs"]
    assert r.passed, "\n".join(r.detail)
    # every schematic device extracted: 6 npn13G2, 10 rppd (the parallel cap_cmim pairs merge to m=2)
    lines = [ln for ln in r.extracted.splitlines() if ln[:1] in "QRC"]
    assert sum(" npn13G2 " in ln for ln in lines) == 6
    assert sum(" rppd " in ln for ln in lines) == 10


def test_cell_size_and_pins(runs):
    info = runs["info"]
    assert info["width_um"] == pytest.approx(292.0) and info["height_um"] == pytest.approx(160.0)
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(info["gds"])
    top = ly.cell(info["topcell"])
    bb = top.dbbox()
    labels = {}
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != 25:
            continue
        for sh in top.shapes(li).each():
            if sh.is_text():
                labels[sh.text.string] = sh.text.trans.disp * ly.dbu
    assert set(labels) == {"rfin", "lop", "lon", "ifp", "ifn", "vdd", "vss", "vbm"}
    tol = 3.0
    assert labels["rfin"].x - bb.left < tol                               # RF in from the left
    assert labels["ifp"].x > bb.right - tol and labels["ifn"].x > bb.right - tol   # IF out on the right
    assert labels["lop"].y - bb.bottom < tol and labels["lon"].y - bb.bottom < tol  # LO from the bottom
    assert labels["lop"].x == pytest.approx(-labels["lon"].x)             # LO pins mirror-symmetric
    assert labels["vdd"].y > bb.top - tol and labels["vss"].y - bb.bottom < tol


def test_fault_quad_base_open_fails_lvs(runs):
    r = runs["open_lvs"]
    assert not r.passed, "LVS passed with Q4's base disconnected"


def test_fault_m1_space_fails_drc(runs):
    r = runs["space_drc"]
    assert r.count > 0 and r.by_rule.get("M1.b", 0) > 0, r.by_rule


def test_unreadable_report_fails_the_verdict(monkeypatch, tmp_path):
    """A kit run that leaves no readable report is an error (exit 2), never a pass."""
    L = _layout_module()
    info = L.build(tmp_path)

    def broken(*a, **k):
        raise V.VerifyError("no .lyrdb")
    monkeypatch.setattr(V, "drc", broken)
    monkeypatch.setattr(V, "lvs", broken)
    v = L.verify(info, tmp_path)
    assert not v["pass"] and len(v["errors"]) == 2
    monkeypatch.setattr(L, "OUT", tmp_path)
    assert L.main(["--out", str(tmp_path)]) == 2


def test_missize_and_short_fail_lvs(tmp_path):
    """A device mis-sized (RE1 drawn 9 um wide against 10 um in the netlist: rppd w is compared) and a net shorted
    (a Metal3 bar across the ifp and ifn lines) each fail the kit LVS; the open is q4_base_open above."""
    L = _layout_module()
    faults = ("re1_w", "if_short")
    info = {f: L.build(tmp_path / f, f) for f in faults}
    with ThreadPoolExecutor(2) as ex:
        jobs = {f: ex.submit(V.lvs, Path(i["gds"]), Path(i["cdl"]), L.TOP, tmp_path / f / "lvs")
                for f, i in info.items()}
        r = {f: j.result() for f, j in jobs.items()}
    assert not r["re1_w"].passed
    assert any("RE1: MatchWithWarning" in s for s in r["re1_w"].detail), r["re1_w"].detail
    assert not r["if_short"].passed
    assert any("ifn,ifp" in s or "ifp,ifn" in s for s in r["if_short"].detail), r["if_short"].detail


def test_guard_rings_in_the_verdict(tmp_path):
    """The mixer's verdict checks its rings (RINGS: every device inside the outer ring, each HBT in its own ring
    within 20 um): the real cell passes; a 2 um gap in the quad ring leaves the four quad HBTs with only the outer
    ring (~40 um away) and the command exits 1, naming them."""
    import json
    L = _layout_module()
    assert L.main(["--out", str(tmp_path / "real"), "--only", "rings"]) == 0
    r = json.loads((tmp_path / "real/verdict.json").read_text())["rings"]
    assert r["passed"] and r["guarded"] == list(L.RINGS), r
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(tmp_path / "real" / f"{L.TOP}.gds"))
    assert r["checked"] == sum(1 for _ in ly.cell(L.TOP).each_inst())   # every device of the cell is an item
    assert L.main(["--out", str(tmp_path / "open"), "--only", "rings", "--fault", "quad_ring_open"]) == 1
    r = json.loads((tmp_path / "open/verdict.json").read_text())["rings"]
    assert r["passed"] is False and len(r["flagged"]) == 4, r["flagged"]
    assert all(f.startswith("npn13G2_Nx1 ") and "within 20 um" in f for f in r["flagged"]), r["flagged"]
