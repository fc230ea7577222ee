"""otrex.layout.report_verdict: the exit code of `make drc|lvs|layout` for the LNA and the tile. A check that
failed, or a tool run without a readable report, never exits 0."""
import pytest

from otrex.layout import report_verdict

CLEAN = {"drc": {"passed": True, "count": 0, "by_rule": {}}, "tm2_bR": {"passed": True, "count": 0},
         "lvs": {"passed": True}, "errors": [], "passed": True}


def _v(**over):
    v = {k: (dict(x) if isinstance(x, dict) else list(x) if isinstance(x, list) else x) for k, x in CLEAN.items()}
    for k, x in over.items():
        if isinstance(x, dict):
            v[k].update(x)
        else:
            v[k] = x
    return v


@pytest.mark.parametrize("only, v, code", [
    ("all", _v(), 0),
    ("all", _v(lvs={"passed": False}, passed=False), 1),
    ("drc", _v(drc={"passed": False, "count": 3, "by_rule": {"M1.b": 3}}, passed=False), 1),
    # the own TM2.bR check counts in a DRC-only run too (the LNA's used to look at the kit deck alone)
    ("drc", _v(tm2_bR={"passed": False, "count": 1}, passed=False), 1),
    ("lvs", _v(lvs={"passed": False}, passed=False), 1),
    ("all", _v(errors=["LVS: no .lvsdb written"], passed=False), 2),
    ("drc", _v(errors=["DRC: report unreadable"], passed=False), 2),
])
def test_exit_codes(tmp_path, capsys, only, v, code):
    assert report_verdict(v, only, tmp_path / "verdict.json") == code
    assert ("PASS" if v["passed"] else "FAIL") in capsys.readouterr().out
