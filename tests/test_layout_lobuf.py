"""LO buffer layout (blocks/lobuf/layout.py) and the MOS layer (otrex/layout/mos.py): the real cell passes the
kit DRC and LVS; planted faults are caught (a gate left unconnected -> LVS mismatch; a Metal1 spacing error
-> DRC items); the CDL writer maps MOS ng/m and bent resistors; a tool run without a report is a failure."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex.layout import mos as M
from otrex.spiral import verify as V

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "blocks/lobuf/lobuf.spice"


def _layout_module():
    from otrex.layout import load_block_script
    return load_block_script("lobuf")


@pytest.fixture(scope="module")
def L():
    return _layout_module()


# ------------------------------------------------------------------------------------------------- CDL (fast)
def test_cdl_mos_lines(tmp_path):
    txt = M.write_cdl(SPICE, "otrex_lobuf", tmp_path / "x.cdl")
    lines = txt.splitlines()
    assert lines.count(".ENDS otrex_lobuf_ldo") == 1 and lines.count(".ENDS otrex_lobuf") == 1
    # subckt defined before its use
    assert txt.index(".SUBCKT otrex_lobuf_ldo") < txt.index("XLDO vdd vss vref vlo vlo otrex_lobuf_ldo")
    assert "MMP vlo gp vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2 m=60" in lines
    assert "MNDP lop dpi vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1" in lines
    assert sum(ln.startswith("M") for ln in lines) == 5 + 20
    # the netlist's m=3 survives; a bent rppd in the extractor's convention
    assert "RRT tail vss vss rppd w=1u l=10u b=0 m=3" in lines
    assert "RRF1 i1 s1 vss rppd w=0.5u l=20.5u ps=0.18u b=1 m=1" in lines


def test_cdl_line_rejects_bad_input():
    with pytest.raises(M.MosError):
        M.cdl_line("XM1", ["d", "g", "s"], "sg13_lv_nmos", {"w": 1e-6, "l": 1.3e-7})
    with pytest.raises(M.MosError):
        M.cdl_line("XM1", ["d", "g", "s", "b"], "nmos_foo", {"w": 1e-6, "l": 1.3e-7})
    with pytest.raises(M.MosError):
        M.cdl_line("XM1", ["d", "g", "s", "b"], "sg13_lv_nmos", {"w": 1e-6, "l": 1.3e-7, "ng": 1.5})


def test_mos_cell_terminals():
    from otrex.layout import pcells as P
    ly = P.new_layout()
    m = M.mos_cell(ly, "sg13_hv_pmos", 150, 0.45, 30)
    assert m.g.bottom > 5.0 > m.d.top > m.d.bottom > 0 > m.s.top > m.b.top    # gate top, drain mid, source, tie
    again = M.mos_cell(ly, "sg13_hv_pmos", 150, 0.45, 30)
    assert again.cell.cell_index() == m.cell.cell_index() and again.g == m.g and again.d == m.d
    with pytest.raises(M.MosError):
        M.mos_cell(ly, "sg13_lv_nmos", 1.0, 0.13, 4)    # 0.25 um fingers


def test_drc_crash_is_never_a_pass(L, tmp_path, monkeypatch):
    calls = []

    def crash(gds, top, run_dir, **k):
        calls.append(1)
        Path(run_dir).mkdir(parents=True, exist_ok=True)
        (Path(run_dir) / "run_drc.stdout").write_text("ERROR: Signal number: 11\n")
        raise V.VerifyError("no .lyrdb")
    monkeypatch.setattr(V, "drc", crash)
    with pytest.raises(V.VerifyError):
        L.run_drc(tmp_path / "x.gds", tmp_path / "drc")
    assert len(calls) == 3
    v = L.verify({"gds": str(tmp_path / "x.gds"), "cdl": str(tmp_path / "x.cdl")}, tmp_path)
    assert v["pass"] is False and v["drc_pass"] is False


def test_missing_report_is_a_failure(L, tmp_path, monkeypatch):
    def boom(*a, **k):
        raise V.VerifyError("no .lyrdb")
    monkeypatch.setattr(V, "drc", boom)
    monkeypatch.setattr(V, "lvs", boom)
    v = L.verify({"gds": str(tmp_path / "x.gds"), "cdl": str(tmp_path / "x.cdl")}, tmp_path)
    assert v["pass"] is False and v["drc_pass"] is False and v["lvs_pass"] is False


# ------------------------------------------------------------------------------------------ kit DRC / LVS
@pytest.fixture(scope="module")
def built(L, tmp_path_factory):
    out = tmp_path_factory.mktemp("lobuf_layout")
    return L, out, {f: L.build(out / f"lobuf_{f}.gds", f) for f in L.FAULTS}


def test_real_layout_drc_and_lvs(built):
    L, out, info = built
    i = info["none"]
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(L.run_drc, Path(i["gds"]), out / "drc_none")
        fl = ex.submit(V.lvs, Path(i["gds"]), Path(i["cdl"]), L.TOP, out / "lvs_none")
        (d, _), lv = fd.result(), fl.result()
    assert d.count == 0 and d.passed, d.by_rule
    assert lv.passed, lv.detail
    assert i["width_um"] > 50 and i["height_um"] > 50     # a drawn cell, not an empty one
    r = i["routes"]
    assert r["lop"]["track_um"] == r["lon"]["track_um"]


def test_planted_faults_caught(built):
    L, out, info = built
    with ThreadPoolExecutor(2) as ex:
        fl = ex.submit(V.lvs, Path(info["gate_open"]["gds"]), Path(info["gate_open"]["cdl"]), L.TOP,
                       out / "lvs_gate_open")
        fd = ex.submit(L.run_drc, Path(info["m1_space"]["gds"]), out / "drc_m1_space")
        lv, (d, _) = fl.result(), fd.result()
    assert not lv.passed, "XN2 gate left open but LVS matched"
    assert any("N2" in s for s in lv.detail)
    assert d.count > 0 and "M1.b" in d.by_rule


def test_cli_exit_codes(L, tmp_path):
    assert L.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "verdict.json").is_file()
    assert L.main(["--out", str(tmp_path), "--fault", "m1_space"]) == 1


def test_antenna_violation_fails_drc(built):
    """The LO buffer drawn without the TopMetal1 jumper on XC1's Metal5 plate (fault no_jumper, the layout before
    the fix): the kit's antenna deck, run in every DRC, flags Ant.b at XN1/XP1's gate (net i1) on Metal5,
    TopMetal1 and TopMetal2 - and nothing else is wrong with that layout."""
    L, out, info = built
    d, _ = L.run_drc(Path(info["no_jumper"]["gds"]), out / "drc_no_jumper")
    assert not d.passed
    assert d.by_rule == {"Ant.b_Metal5": 1, "Ant.b_TopMetal1": 1, "Ant.b_TopMetal2": 1}, d.by_rule
    assert d.antenna_count == 3 == d.count


def test_layout_faults_fail_lvs(built):
    """A device mis-sized (XN1 drawn 5 um wide, netlist 6 um) and a net shorted (lop-lon bridge on Metal4) each fail
    the kit LVS; the open (XN2 gate) is test_planted_faults_caught."""
    L, out, info = built
    with ThreadPoolExecutor(2) as ex:
        jobs = {f: ex.submit(V.lvs, Path(info[f]["gds"]), Path(info[f]["cdl"]), L.TOP, out / f"lvs_{f}")
                for f in ("xn1_w", "lop_lon_short")}
        r = {f: j.result() for f, j in jobs.items()}
    assert not r["xn1_w"].passed
    assert any("N1: MatchWithWarning" in s for s in r["xn1_w"].detail), r["xn1_w"].detail
    assert not r["lop_lon_short"].passed
    assert any("lon,lop" in s or "lop,lon" in s for s in r["lop_lon_short"].detail), r["lop_lon_short"].detail


def test_guard_ring_in_the_verdict(L, tmp_path):
    """The LO buffer (the tile's substrate aggressor) sits in a closed vss ring round the cell: every device is
    an item and passes; a 2 um gap in the ring fails the command (exit 1)."""
    import json
    assert L.main(["--out", str(tmp_path), "--only", "rings"]) == 0
    r = json.loads((tmp_path / "verdict_rings.json").read_text())["rings"]
    assert r["passed"] and r["guarded"] == list(L.RINGS), r
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(tmp_path / f"{L.TOP}.gds"))
    assert r["checked"] == sum(1 for _ in ly.cell(L.TOP).each_inst())
    assert L.main(["--out", str(tmp_path), "--only", "rings", "--fault", "ring_open"]) == 1
    r = json.loads((tmp_path / "verdict_ring_open_rings.json").read_text())["rings"]
    assert r["passed"] is False and r["flagged"], r
