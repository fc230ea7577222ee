"""LNA layout: the real cell passes the kit DRC and LVS; planted faults are caught.

Runtime on 2 cores: full-cell DRC ~90 s (LVS alongside), two LVS faults ~12 s each, two clipped DRC runs ~15 s.
"""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from otrex.layout import load_block_script
from otrex.spiral import verify

lna = load_block_script("lna")   # blocks/lna/layout.py


@pytest.fixture(scope="module", autouse=True)
def spirals():
    """The LNA is drawn with the spirals of `make spirals`; a fresh checkout builds them here (short flow) - a
    missing input is built, never a reason to skip the layout's checks."""
    if not (lna.ROOT / "build/spirals/spirals.json").is_file():
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    out = tmp_path_factory.mktemp("lna_real")
    info = lna.generate(out)
    return info, lna.check(info, out)


def test_real_layout_passes_drc_and_lvs(real):
    info, v = real
    assert v["errors"] == []
    assert v["drc"]["count"] == 0, v["drc"]["by_rule"]
    assert v["lvs"]["passed"], v["lvs"]["detail"]
    assert v["rings"]["passed"], v["rings"]["flagged"]
    assert v["passed"] is True
    # the cell holds the three spirals and the drawn size is what the verdict reports
    assert 0.2 < v["tile_area_mm2"] < 1.0
    assert abs(v["tile_area_mm2"] - info["width_um"] * info["height_um"] * 1e-6) < 1e-3
    cdl = Path(info["cdl"]).read_text()
    for dev in ("inductor w=12.0u s=2.0u", "npn13G2", "rppd", "rsil", "cap_cmim"):
        assert dev in cdl


@pytest.mark.parametrize("fault", ["q1a_base_open", "short_b_e"])
def test_lvs_catches_planted_fault(tmp_path, fault):
    info = lna.generate(tmp_path, fault=fault)
    v = lna.check(info, tmp_path, do_drc=False, do_lvs=True)
    assert v["errors"] == []
    assert v["lvs"]["passed"] is False
    assert v["passed"] is False
    assert any("Mismatch" in ln or "NoMatch" in ln for ln in v["lvs"]["detail"]), v["lvs"]["detail"]


def _clip(gds: Path, top: str, box_um, out: Path) -> str:
    """The layout inside box_um, as its own top cell (keeps the DRC of the fault test short)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    ci = ly.clip(ly.cell(top).cell_index(), kdb.DBox(*box_um))
    c = ly.cell(ci)
    c.name = "lna_clip"
    c.flatten(True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(ci)
    ly.write(str(out), opt)
    return c.name


def test_drc_catches_planted_spacing_fault(tmp_path):
    box = (404.0, 30.0, 440.0, 60.0)   # around the rfin line above the vss band, where the fault box is drawn
    counts = {}
    for fault in ("none", "tm2_space"):
        d = tmp_path / fault
        info = lna.generate(d, fault=fault)
        top = _clip(Path(info["gds"]), info["topcell"], box, d / "clip.gds")
        r = verify.drc(d / "clip.gds", top, d / "drc")
        counts[fault] = (r.count, r.by_rule)
    assert counts["none"][0] == 0, counts["none"]
    assert counts["tm2_space"][0] > 0
    assert "TM2.b" in counts["tm2_space"][1], counts["tm2_space"]


def test_own_tm2_wide_space_check_catches_planted_fault(tmp_path):
    """TM2.bR (5 um beside a > 5 um wide line over > 50 um) is checked by the LNA layout command itself (blocks/lna/layout.py check), as the kit deck's
    version never fires: clean on the real cell (fixture), one violation for a 6 um line 3 um from rfin over 60 um."""
    info = lna.generate(tmp_path, fault="tm2_wide_space")
    bad = lna.tm2_wide_space(Path(info["gds"]), info["topcell"])
    assert len(bad) >= 1, bad
    v = lna.check(info, tmp_path, do_drc=True, do_lvs=False)
    assert v["tm2_bR"]["count"] >= 1 and v["drc"]["passed"] is False and v["passed"] is False


def test_rf_routes_meet_the_floorplan_limits(real):
    """Q1 emitter plate -> L_E lead <= 30 um and L_G lead -> Q1 base bar <= 60 um, as drawn (blocks/lna/README.md)."""
    info, v = real
    r = info["routes_um"]
    assert 0 < r["e (Q1 emitter plate -> L_E lead)"] <= 30.0, r
    assert 0 < r["b (L_G lead -> Q1 base bar)"] <= 60.0, r
    assert v["tm2_bR"] == {"passed": True, "count": 0, "where_um": []}


def test_cli_exit_code_and_verdict_on_fault(tmp_path):
    """The command exits non-zero on an LVS mismatch and writes a verdict saying so."""
    rc = lna.main(["--out", str(tmp_path), "--only", "lvs", "--fault", "q1a_base_open"])
    assert rc == 1
    v = json.loads((tmp_path / "verdict.json").read_text())
    assert v["passed"] is False and v["lvs"]["passed"] is False


def test_missing_report_is_a_failure(tmp_path, monkeypatch):
    """A DRC run that leaves no report is an error in the verdict, not a pass."""
    info = lna.generate(tmp_path)

    def broken(*a, **k):
        raise verify.VerifyError("no .lyrdb (planted)")
    monkeypatch.setattr(verify, "drc", broken)
    v = lna.check(info, tmp_path, do_drc=True, do_lvs=False)
    assert v["passed"] is False and v["errors"]


def test_lvs_catches_missized_device(tmp_path):
    """A device mis-sized: XCX (b-e, the input match) drawn 2 um smaller each way than the netlist's cap_cmim - the
    kit LVS compares w and l and fails the cell on that device (q1a_base_open / short_b_e are the open and short)."""
    info = lna.generate(tmp_path, fault="xcx_w")
    v = lna.check(info, tmp_path, do_drc=False, do_lvs=True)
    assert v["errors"] == []
    assert v["lvs"]["passed"] is False and v["passed"] is False
    assert any("CX: MatchWithWarning" in ln for ln in v["lvs"]["detail"]), v["lvs"]["detail"]


# ----------------------------------------------------------------------------- guard rings (geometry only: seconds)
def _ring_cli(out, fault):
    rc = lna.main(["--out", str(out), "--only", "rings", "--fault", fault])
    return rc, json.loads((out / "verdict.json").read_text())["rings"]


def test_real_layout_rings_cover_every_device(tmp_path):
    """Every spiral (its IND marker) and every other instance of otrex_lna is an item of the ring check, and each
    sits in a closed, contacted ring (the coil rings and the core ring that joins them); exit 0."""
    import klayout.db as kdb
    rc, r = _ring_cli(tmp_path, "none")
    assert rc == 0 and r["passed"], r["flagged"]
    ly = kdb.Layout()
    ly.read(str(tmp_path / "otrex_lna.gds"))
    insts = [i.cell.name for i in ly.cell("otrex_lna").each_inst()]
    spirals = [n for n in insts if n.startswith("L_")]
    assert len(spirals) == 3
    assert r["checked"] == len(insts), r["items"]
    assert sum(it.startswith("IND marker") for it in r["items"]) == len(spirals)
    assert r["guarded"] == ["otrex_lna"]


@pytest.mark.parametrize("fault", ["ring_le_removed", "core_ring_gap", "core_ring_nocont"])
def test_ring_fault_fails_the_verdict(tmp_path, fault):
    """L_E's ring deleted (Q1 sits in it), a gap cut in the core ring, a core-ring side without contacts: each fails
    the LNA verdict with exit 1, naming the items left unguarded."""
    rc, r = _ring_cli(tmp_path, fault)
    assert rc == 1 and r["passed"] is False
    fl = r["flagged"]
    assert any(f.startswith("cmim_l57u_w57u in otrex_lna") for f in fl), fl        # XCIN, in the core ring
    if fault == "ring_le_removed":
        assert any(f.startswith("IND marker") for f in fl), fl                     # L_E itself
        assert sum(f.startswith("npn13G2_Nx10 in otrex_lna") for f in fl) == 4, fl  # Q1: its four parts
    if fault == "core_ring_gap":
        assert not any(f.startswith("IND marker") or "npn13G2" in f for f in fl), fl  # coil rings still closed
    if fault == "core_ring_nocont":
        assert all("without contacts" in f for f in fl), fl


def test_an_open_spiral_fails_the_verdict(tmp_path):
    """L_G drawn without its underpass vias (lead B open inside its IND marker, where the kit's LVS cuts the metal):
    the spiral continuity check, which runs in every mode, fails the LNA verdict with exit 1 and names L_G; the
    real cell's three spirals are continuous."""
    rc, _ = _ring_cli(tmp_path / "ok", "none")
    v = json.loads((tmp_path / "ok" / "verdict.json").read_text())["spirals"]
    assert rc == 0 and v["passed"] and v["checked"] == 3, v
    rc, _ = _ring_cli(tmp_path / "open", "lg_lead_b_open")
    v = json.loads((tmp_path / "open" / "verdict.json").read_text())["spirals"]
    assert rc == 1 and v["passed"] is False and len(v["flagged"]) == 1 and "open" in v["flagged"][0], v
