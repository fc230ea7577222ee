"""The kit DRC/LVS result cache (otrex.spiral.verify): a layout whose geometry was checked before gives that run's
reports without calling the kit; a moved shape, another schematic, another option or the cache turned off call it.
One real kit DRC run on a two-shape cell (~30 s)."""
from __future__ import annotations

import subprocess

import klayout.db as kdb
import pytest

from otrex.spiral import verify

TOP = "VC_TOP"


def _write(path, dx_nm=0):
    """Two Metal1 bars; the first 0.15 um wide, under the kit's Metal1 width (M1.a 0.16 um): one DRC item at least."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(kdb.Box(0, 0, 150, 2000))
    top.shapes(m1).insert(kdb.Box(1000 + dx_nm, 0, 1500 + dx_nm, 2000))
    ly.write(str(path))
    return path


def _restamp(path):
    """Put another time into the GDS's BGNLIB/BGNSTR records, as a later write of the same layout would."""
    data = bytearray(path.read_bytes())
    i = 0
    while i + 4 <= len(data):
        size = int.from_bytes(data[i:i + 2], "big")
        if size < 4:
            break
        if data[i + 2] in (0x01, 0x05):
            data[i + 4:i + 6] = (1999).to_bytes(2, "big")     # the year of the modification time
        i += size
    path.write_bytes(bytes(data))


class KitCalled(Exception):
    pass


def _no_kit(*a, **k):
    raise KitCalled(a[0] if a else k.get("args"))


def test_digest_ignores_time_stamps_only(tmp_path):
    a = _write(tmp_path / "a.gds")
    b = _write(tmp_path / "b.gds")
    _restamp(b)
    c = _write(tmp_path / "c.gds", dx_nm=5)
    assert a.read_bytes() != b.read_bytes()
    assert verify.gds_digest(a) == verify.gds_digest(b)
    assert verify.gds_digest(a) != verify.gds_digest(c)


def test_not_a_gds_is_named(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x02\x00\x02garbage")
    with pytest.raises(verify.GdsError, match="not a readable GDSII"):
        verify.gds_digest(bad)
    with pytest.raises(verify.VerifyError, match="cannot be read.*make layout"):     # a failed check, not a pass
        verify.drc(tmp_path / "missing.gds", TOP, tmp_path / "drc")


def test_key_follows_every_input(tmp_path):
    a = _write(tmp_path / "a.gds")
    n1, n2 = tmp_path / "n1.cir", tmp_path / "n2.cir"
    n1.write_text(".subckt VC_TOP a\n.ends\n")
    n2.write_text(".subckt VC_TOP a b\n.ends\n")
    keys = {verify.verify_key("drc", a, TOP, ["--no_density"]),
            verify.verify_key("drc", a, TOP, [""]),
            verify.verify_key("drc", a, "OTHER", ["--no_density"]),
            verify.verify_key("lvs", a, TOP, ["--run_mode=deep"], n1),
            verify.verify_key("lvs", a, TOP, ["--run_mode=deep"], n2),
            verify.verify_key("lvs", a, TOP, ["--run_mode=flat"], n1)}
    assert len(keys) == 6


def test_drc_hit_gives_the_stored_reports_and_a_moved_shape_runs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "CACHE_DIR", tmp_path / "cache")
    monkeypatch.delenv(verify.VERIFY_CACHE_ENV, raising=False)
    first = verify.drc(_write(tmp_path / "a.gds"), TOP, tmp_path / "drc_a")        # the kit runs
    assert first.count >= 1 and not first.passed and any(r.startswith("M1") for r in first.by_rule), first.by_rule
    assert len(list((tmp_path / "cache").glob("*.pkl"))) == 1

    monkeypatch.setattr(subprocess, "run", _no_kit)
    b = _write(tmp_path / "b.gds")
    _restamp(b)
    again = verify.drc(b, TOP, tmp_path / "drc_b")                                 # same geometry: no kit call
    assert (again.count, again.by_rule, again.passed) == (first.count, first.by_rule, first.passed)
    assert "DRC cache" in (again.run_dir / "run_drc.stdout").read_text()

    with pytest.raises(KitCalled):                                                   # one shape 5 nm over
        verify.drc(_write(tmp_path / "c.gds", dx_nm=5), TOP, tmp_path / "drc_c")
    monkeypatch.setenv(verify.VERIFY_CACHE_ENV, "0")
    with pytest.raises(KitCalled):                                                   # cache off
        verify.drc(b, TOP, tmp_path / "drc_b_off")


def test_an_unreadable_run_is_not_stored(tmp_path, monkeypatch):
    """A kit run that leaves no report is an error and leaves nothing in the cache (the next run calls the kit)."""
    monkeypatch.setattr(verify, "CACHE_DIR", tmp_path / "cache")
    monkeypatch.delenv(verify.VERIFY_CACHE_ENV, raising=False)

    def nothing(*a, **k):
        return subprocess.CompletedProcess(a[0], 1, "", "no report")
    monkeypatch.setattr(subprocess, "run", nothing)
    a = _write(tmp_path / "a.gds")
    with pytest.raises(verify.VerifyError, match="no .lyrdb"):
        verify.drc(a, TOP, tmp_path / "drc_a")
    n = tmp_path / "n.cir"
    n.write_text(".subckt VC_TOP\n.ends\n")
    with pytest.raises(verify.VerifyError, match="no .lvsdb"):
        verify.lvs(a, n, TOP, tmp_path / "lvs_a")
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").glob("*.pkl"))
