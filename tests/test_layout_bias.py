"""otrex_bias layout (blocks/bias/layout.py): the real cell passes the kit DRC and LVS; planted faults are caught.

All in make test: the CLI on the real layout (DRC + LVS in parallel, ~1.5 min), the gate-open fault through
the CLI (LVS only), the spacing fault by the kit DRC on a 40 um window around it (and the same window of the
real layout clean), the size budget (AREA_MAX_MM2 / WIDTH_MAX_UM: met by the real cell, failed by a cell over it),
a floorplan that loses a device, a broken tool run that must fail, the npn guard ring check with a planted open
side, and the spacing fault through the DRC of the whole cell (~35 s and ~80 s).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks/bias/layout.py"
sys.path.insert(0, str(ROOT / "blocks/bias"))

import layout as L  # noqa: E402

from otrex.spiral import verify as V  # noqa: E402


def _cli(out: Path, *args, env=None):
    # no limit in seconds: the script's DRC/LVS end by themselves (otrex.spiral.verify, counted crash retries)
    p = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), *args], capture_output=True, text=True,
                       env=env)
    f = out / "verdict.json"
    assert f.is_file(), f"no verdict.json (exit {p.returncode}): {p.stderr[-2000:]}"
    return p.returncode, json.loads(f.read_text())


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_real")
    rc, v = _cli(out)
    return out, rc, v


def test_real_layout_drc_lvs_clean(real):
    out, rc, v = real
    assert "error" not in v, v.get("error")
    assert v["checks"] == ["drc", "lvs"]
    assert v["drc_count"] == 0, v["drc_by_rule"]
    assert v["lvs_pass"] is True, v.get("lvs_detail")
    assert v["rings"]["passed"] is True and v["rings"]["guarded"] == list(L.RINGS), v["rings"]
    assert rc == 0 and v["pass"] is True
    w, h = v["cell_um"]
    # the cell meets the size budget of the floorplan (limits in layout.py, judged again here from cell_um)
    assert v["size_ok"] is True
    assert v["area_max_mm2"] == L.AREA_MAX_MM2 and v["width_max_um"] == L.WIDTH_MAX_UM
    assert w * h * 1e-6 <= L.AREA_MAX_MM2 and w <= L.WIDTH_MAX_UM
    assert abs(v["area_mm2"] - w * h * 1e-6) < 1e-3
    # the GDS itself has that size, and the longest rppd (390 um lines) still fits in it
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(out / "otrex_bias.gds"))
    bb = ly.cell(L.TOP).dbbox()
    assert abs(bb.width() - w) < 1e-2 and abs(bb.height() - h) < 1e-2
    longest = max(p["l"] for _n, (nodes, m, p) in L.netlist().items() if m == "rppd") * 1e6
    assert w > longest
    # the pins are labelled on Metal4 (50/25) with pin shapes (50/2) on the top edge
    top = ly.cell(L.TOP)
    texts = {s.text_string for s in top.shapes(ly.find_layer(50, 25)).each() if s.is_text()}
    assert texts == set(L.PINS)
    pins = [s.dbbox() for s in top.shapes(ly.find_layer(50, 2)).each()]
    assert len(pins) == len(L.PINS) and all(abs(b.top - top.dbbox().top) < 1e-3 for b in pins)


def test_size_check_fails_over_budget(real):
    """The size check is able to fail: the real cell drawn wider (the old one-line floorplan was ~2.8 x as wide)
    or taller than the budget allows."""
    w, h = real[2]["cell_um"]
    assert L.size_check(w, h)["size_ok"] is True
    assert L.size_check(L.WIDTH_MAX_UM + 1.0, h)["size_ok"] is False
    assert L.size_check(w, L.AREA_MAX_MM2 / (w * 1e-6) * 1.01)["size_ok"] is False


def test_lines_floorplan_error_is_clear(monkeypatch, tmp_path):
    """A floorplan that loses a device is refused with a message naming the fix, and nothing is written."""
    lines = [(off, [it for it in items if it[0] != "XRS2B"]) for off, items in L.LINES]
    monkeypatch.setattr(L, "LINES", lines)
    with pytest.raises(L.LayoutError, match="not placed.*XRS2B"):
        L.build(tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


def test_gate_open_fails_lvs(tmp_path):
    rc, v = _cli(tmp_path, "--fault", "gate_open", "--only", "lvs")
    assert "error" not in v, v.get("error")
    assert v["lvs_pass"] is False
    assert rc != 0 and v["pass"] is False


def _window(src: Path, dst: Path, cx: float, cy: float, half: float = 20.0):
    """A flat copy of the layout clipped to a (2 half) um square round (cx, cy), named like the top cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(L.TOP)
    ci = ly.clip(top.cell_index(), kdb.DBox(cx - half, cy - half, cx + half, cy + half))
    ly.cell(ci).flatten(True)
    ly.prune_cell(top.cell_index(), -1)
    ly.cell(ci).name = L.TOP
    ly.write(str(dst))


def _items_near(run_dir: Path, cx: float, cy: float, half: float) -> dict:
    """DRC items (per rule) whose marker lies inside the square of half-size `half` round (cx, cy)."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    box = kdb.DBox(cx - half, cy - half, cx + half, cy + half)
    found = {}
    dbs = sorted(Path(run_dir).glob("*.lyrdb"))
    assert dbs, f"no DRC report in {run_dir}"
    for f in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for it in db.each_item():
            for val in it.each_value():
                g = str(val)
                try:
                    bb = (val.polygon() if val.is_polygon() else val.edge_pair() if val.is_edge_pair()
                          else val.edge() if val.is_edge() else val.box()).bbox()
                except Exception:  # noqa: BLE001
                    raise AssertionError(f"DRC marker of unknown kind: {g}") from None
                if box.contains(bb.center()):
                    name = db.category_by_id(it.category_id()).name()
                    found[name] = found.get(name, 0) + 1
    return found


def test_spacing_fault_caught_by_drc_window(real, tmp_path):
    """The kit DRC on a 40 um window round the planted Metal2 box: with the fault, M2.b items in the inner
    24 um; the same window of the real layout has no item there (the window's cut edges make their own items
    outside the inner square, which this test does not judge)."""
    res = {}
    info = L.build(tmp_path / "m2_space" / "full.gds", fault="m2_space")
    xy = info["fault_xy"]
    for fault, gds in (("m2_space", Path(info["gds"])), ("none", real[0] / "otrex_bias.gds")):
        d = tmp_path / fault
        d.mkdir(exist_ok=True)
        _window(gds, d / "win.gds", *xy)
        r = V.drc(d / "win.gds", L.TOP, d / "drc")
        res[fault] = _items_near(r.run_dir, *xy, 12.0)
    assert res["m2_space"].get("M2.b", 0) > 0, res["m2_space"]
    assert res["none"] == {}, res["none"]


def test_spacing_fault_caught_by_full_drc(tmp_path):
    rc, v = _cli(tmp_path, "--fault", "m2_space", "--only", "drc")
    assert "error" not in v, v.get("error")
    assert v["drc_count"] > 0 and "M2.b" in v["drc_by_rule"]
    assert rc != 0 and v["pass"] is False


def test_npn_guard_ring(real, tmp_path):
    out = real[0]
    r = V.check_guard_rings(out / "otrex_bias.gds", L.TOP, ("npn13G2",))
    assert r.passed, r.flagged[:3]
    info = L.build(tmp_path / "b.gds", fault="ring_open")
    r = V.check_guard_rings(Path(info["gds"]), L.TOP, ("npn13G2",))
    assert not r.passed and len(r.flagged) == 18      # every npn of the array loses its ring
    # ... and the block's verdict says so with a non-zero exit (the ring check runs in every mode)
    rc, v = _cli(tmp_path / "cli", "--fault", "ring_open", "--only", "rings")
    assert rc == 1 and v["pass"] is False and len(v["rings"]["flagged"]) == 18, v["rings"]


def test_broken_tool_run_is_a_failure(tmp_path):
    """A DRC/LVS run that writes no report gives a non-zero exit and an error in the verdict, never a pass. The
    stand-in kit Python passes make guard's module check (otrex.kit) and then fails every script it is given."""
    fake = tmp_path / "kitpy"
    fake.write_text(f'#!/bin/sh\n[ "$1" = "-c" ] && exec {sys.executable} "$@"\nexit 1\n')
    fake.chmod(0o755)
    env = dict(os.environ, OTREX_KIT_PYTHON=str(fake))
    rc, v = _cli(tmp_path, "--only", "lvs", env=env)
    assert rc != 0 and v["pass"] is False and "VerifyError" in v.get("error", ""), v


def test_bad_fault_name_is_refused(tmp_path):
    with pytest.raises(L.LayoutError, match="unknown fault"):
        L.build(tmp_path / "x.gds", fault="nonsense")


def test_missize_and_short_fail_lvs(tmp_path):
    """A device mis-sized (XCSU drawn 8 um wide against 10 um in the netlist: cap_cmim w is compared) and a net
    shorted (a Metal4 bar across the vbl and vbm pin trunks) each fail the kit LVS; the open is gate_open above."""
    from concurrent.futures import ThreadPoolExecutor
    faults = ("xcsu_w", "vbl_vbm_short")
    info = {f: L.build(tmp_path / f / "otrex_bias.gds", fault=f) for f in faults}
    with ThreadPoolExecutor(2) as ex:
        jobs = {f: ex.submit(V.lvs, Path(i["gds"]), Path(i["cdl"]), L.TOP, tmp_path / f / "lvs")
                for f, i in info.items()}
        r = {f: j.result() for f, j in jobs.items()}
    assert not r["xcsu_w"].passed
    assert any("CSU: MatchWithWarning" in s for s in r["xcsu_w"].detail), r["xcsu_w"].detail
    assert not r["vbl_vbm_short"].passed
    assert any("vbl,vbm" in s for s in r["vbl_vbm_short"].detail), r["vbl_vbm_short"].detail
