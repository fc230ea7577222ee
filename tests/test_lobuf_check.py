"""Issue 36: the LO buffer's rows (build/results/lobuf.json: swing, duty_error, idd at each sign-off corner) and the
signed duty beside them (extra.per_corner) against the independent check blocks/lobuf/check.py (its own deck
tb_lobuf_check.spice, its own transient, a window of whole source periods instead of detected crossings, the exact
positive-time share for the duty). The check passes the sign-off's results and fails them when a row is off by a
factor of 2 or the duty comes from swapped edges (also through the bench's own code); each tolerance passes just
inside and fails just past.

The swing's reduction over the window's cycles (the least) is held by tests/test_lobuf.py on unequal synthetic cycles:
in a settled run the cycles differ by 2-5 mV, less than two simulations on different time steps resolve (the
swing's tolerance, blocks/lobuf/check.py).

The results are the sign-off's (`python -m otrex.benches --corners signoff --only lobuf`, which `make signoff` runs);
a checkout without them runs that bench here. The check's decks are the sign-off's crosscheck step's (the result
cache serves them after it)."""
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from otrex import BUILD, corners, crosscheck, spice
from otrex.benches import lobuf
from otrex.benches.__main__ import main as benches_main

check = crosscheck.load("lobuf")
RESULTS = BUILD / "results"
ALL = check.ROWS + check.EXTRA


def _signoff():
    return corners.signoff_corners("lobuf")


@pytest.fixture(scope="module")
def results():
    """build/results/lobuf.json of the sign-off corners (run here when a checkout has none or another corner set)."""
    f = RESULTS / "lobuf.json"
    try:
        data = json.loads(f.read_text())
        ok = data.get("corners") == _signoff()
    except (OSError, ValueError):
        ok = False
    if not ok:
        assert benches_main(["--corners", "signoff", "--only", "lobuf"]) == 0
        data = json.loads(f.read_text())
    return data


@pytest.fixture(scope="module")
def sims():
    """The check's figures at every sign-off corner."""
    cs = [corners.get(c) for c in _signoff()]
    with ThreadPoolExecutor(len(cs)) as ex:           # otrex.spice.slots() bounds the decks running at once
        return dict(zip(_signoff(), ex.map(check.simulate, cs)))


def _records(rep_of, sims) -> list:
    out = []
    for c in _signoff():
        out += check.compare(rep_of(c), sims[c], c)
    return out


def _bad(recs):
    return [(r["row"], r["corner"]) for r in recs if not r["ok"]]


# -------------------------------------------------------------------------------- the check on the landed rows
def test_the_sign_off_rows_agree_with_the_independent_check(results, sims):
    recs = _records(lambda c: check.reported(results, c), sims)
    assert len(recs) == len(ALL) * len(_signoff())
    assert not _bad(recs), "\n".join(crosscheck.message(r) for r in recs if not r["ok"])


def test_check_bench_and_the_crosscheck_command(results, sims, tmp_path, capsys, monkeypatch):
    """check_bench on the results file and `python -m otrex.crosscheck --only lobuf` (the sign-off step) on a copy:
    exit 0; with the duty of swapped edges (100 % - duty) in extra: exit 1 naming lobuf.duty at each corner; a NaN,
    a missing row or one written twice: exit 1. (After the first check_bench the command reuses the fixture's
    simulations.)"""
    recs = check.check_bench("lobuf", RESULTS)
    assert len(recs) == len(ALL) * len(_signoff()) and all(r["ok"] for r in recs), \
        "\n".join(crosscheck.message(r) for r in recs if not r["ok"])
    monkeypatch.setattr(check, "simulate", lambda c, block_text=None: sims[c.name])
    args = ["--results", str(tmp_path), "--only", "lobuf", "--out", str(tmp_path / "cc")]
    (tmp_path / "lobuf.json").write_text(json.dumps(results))
    assert crosscheck.main(args) == 0
    pc = results["extra"]["per_corner"]
    swapped = dict(results, extra=dict(results["extra"], per_corner={c: dict(m, duty=100 - m["duty"])
                                                                   for c, m in pc.items()}))
    (tmp_path / "lobuf.json").write_text(json.dumps(swapped))
    capsys.readouterr()
    assert crosscheck.main(args) == 1
    err = capsys.readouterr().err
    for c in _signoff():
        assert f"lobuf.duty at {c} (schematic): reported {100 - pc[c]['duty']:.4g}" in err
    for rows in ([dict(r, value=float("nan")) if r["name"] == "swing" else r for r in results["rows"]],
                 [r for r in results["rows"] if r["name"] != "idd"],
                 results["rows"] + [r for r in results["rows"] if r["name"] == "duty_error"]):
        (tmp_path / "lobuf.json").write_text(json.dumps(dict(results, rows=rows)))
        assert crosscheck.main(args) == 1
    assert crosscheck.main(["--results", str(tmp_path / "none"), "--only", "lobuf", "--out", str(tmp_path / "c")]) == 1


# ------------------------------------------------------------------------------ slips the check must catch
@pytest.mark.parametrize("row", check.ROWS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_the_check(results, sims, row, factor):
    def rep(c):
        r = check.reported(results, c)
        return dict(r, **{row: factor * r[row]})
    assert _bad(_records(rep, sims)) == [(f"lobuf.{row}", c) for c in _signoff()]


def test_the_bench_with_swapped_edges_fails_the_check(results, sims, monkeypatch):
    """The bench's own measurement with its rising and falling crossings exchanged (the high time measured as the low
    time), on the bench's own transients: duty_error is unchanged (|duty - 50 %| is symmetric) and still agrees; the
    signed duty reads 100 % - duty and fails at every corner."""
    cs = [corners.get(c) for c in _signoff()]
    res = spice.run_many([lobuf.tran_job(c, f"lobuf_tr_{c.name}") for c in cs])
    right = {c.name: lobuf.evaluate_tran(r) for c, r in zip(cs, res)}
    real = lobuf.crossings
    monkeypatch.setattr(lobuf, "crossings", lambda t, v: real(t, v)[::-1])
    slipped = {c.name: lobuf.evaluate_tran(r) for c, r in zip(cs, res)}

    def rep(ms):
        return lambda c: {k: (ms[c][k] * 1e3 if k == "idd" else ms[c][k]) for k in ALL}
    assert not _bad(_records(rep(right), sims))
    for c in _signoff():
        assert slipped[c]["duty"] == pytest.approx(100 - right[c]["duty"], abs=0.01)
        assert right[c]["duty"] == pytest.approx(results["extra"]["per_corner"][c]["duty"], abs=1e-4)
    assert _bad(_records(rep(slipped), sims)) == [("lobuf.duty", c) for c in _signoff()]


# ------------------------------------------------------------------------------------ the check's own parts
def _wave(t, amp, high):
    """v(lop) - v(lon) of a driven buffer at the check's F_LO: period k swings +-amp(k), high for high(k)."""
    x = t * check.F_LO + 0.25
    k = np.floor(x).astype(int)
    p = x - k
    a = np.array([amp(i) for i in range(k.max() + 1)])[k]
    h = np.array([high(i) for i in range(k.max() + 1)])[k]
    r = 0.04
    s = np.select([p < r, p < h - r, p < h + r, p < 1 - r], [p / r, 1.0, 1 - (p - (h - r)) / r, -1.0],
                  -1 + (p - (1 - r)) / r)
    return a * s


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_s_figures_on_a_synthetic_wave(order):
    """figures() without simulation: periods of unequal swing (rising or falling over the window) give the least;
    a wave high for 46 % of each period gives duty 46 % (not 54 %); the current's mean; a rail still moving raises."""
    t = np.arange(0, check.T_STOP + 1e-15, 1e-12)
    n = int(check.T_STOP * check.F_LO) + 2
    amps = np.linspace(0.9, 1.1, n)[::order]
    d = _wave(t, lambda k: amps[k], lambda k: 0.46)
    idd = 3e-3 + 1e-4 * np.sin(2 * np.pi * check.F_LO * t)
    m = check.figures(t, d, idd, np.full_like(t, 1.2))
    first = int((check.T_STOP - check.N_PERIODS / check.F_LO) * check.F_LO + 0.25)   # periods touching the window
    assert m["swing"] == pytest.approx(2 * min(amps[first:first + check.N_PERIODS + 2]), abs=2e-3)
    assert m["duty"] == pytest.approx(46.0, abs=0.01) and m["duty_error"] == pytest.approx(4.0, abs=0.01)
    assert m["idd"] == pytest.approx(3.0, rel=1e-4)
    moving = 1.2 + 1e6 * t                            # 10 mV over 10 ns
    with pytest.raises(crosscheck.CheckError, match="VDD_LO still moving"):
        check.figures(t, d, idd, moving)


@pytest.mark.parametrize("order", [1, -1])
def test_positive_time_is_exact_on_linear_segments(order):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([-1.0, 1.0, 3.0, -1.0, -2.0])[::order]
    # segments: -1 -> 1 (half positive), 1 -> 3, 3 -> -1 (3/4), -1 -> -2; reversed the same shares
    assert check.positive_time(t, y) == pytest.approx(0.5 + 1.0 + 0.75)


# --------------------------------------------------------------------------------------- the tolerances
@pytest.mark.parametrize("row", ALL)
@pytest.mark.parametrize("side", [1, -1])
def test_each_tolerance_passes_just_inside_and_fails_just_past(sims, gate, row, side):
    ind = sims["typ"][row]
    tol = check.TOLERANCE[row].allowed(ind)
    seen = {}
    for name, k in (("inside", 0.9), ("past", 1.1)):
        v = ind + side * k * tol
        seen[name] = (f"{v:.5g}", check.compare({row: v}, {row: ind}, "typ", (row,))[0]["ok"])
    gate(f"lobuf independent check lobuf.{row} ({'above' if side > 0 else 'below'} the check's value)",
         f"{'+' if side > 0 else '-'}{tol:.3g}", *seen["inside"], *seen["past"])
