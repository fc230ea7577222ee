"""Issue 36: the bias cell's rows (build/results/bias.json: drift across the supply x temperature grid, startup and idd
at each sign-off corner) against the independent check blocks/bias/check.py (its own deck tb_bias_check.spice, a .dc
temperature-in-supply sweep, its own start-up transients and settle criterion, the settled transient current). The
check passes the sign-off's results and fails them when a row is replaced by the other end of its reduction, by a
factor of 2, or comes from a bench whose reduction slipped; each tolerance passes just inside and fails just past.

The results are the sign-off's (`python -m otrex.benches --corners signoff --only bias`, which `make signoff` runs);
a checkout without them runs that bench here. The check's decks are the sign-off's crosscheck step's (the result
cache serves them after it)."""
import json
import math
import re

import numpy as np
import pytest

from otrex import BLOCKS, BUILD, corners, crosscheck
from otrex.benches import bias
from otrex.benches.__main__ import main as benches_main

check = crosscheck.load("bias")
RESULTS = BUILD / "results"
CELL = (BLOCKS / "bias" / "bias.spice").read_text()
STARTUP_DEVICES = ("XRS1", "XRS2A", "XRS2B", "XRS2C", "XCSU", "XCSG", "XMSE", "XRSG", "XMK", "XMS")


def _signoff():
    return corners.signoff_corners("bias")


@pytest.fixture(scope="module")
def results():
    """build/results/bias.json of the sign-off corners (run here when a checkout has none or another corner set)."""
    f = RESULTS / "bias.json"
    try:
        data = json.loads(f.read_text())
        ok = data.get("corners") == _signoff()
    except (OSError, ValueError):
        ok = False
    if not ok:
        assert benches_main(["--corners", "signoff", "--only", "bias"]) == 0
        data = json.loads(f.read_text())
    return data


@pytest.fixture(scope="module")
def sims():
    """The check's own figures: drift (dense, on the bench's grid, per point; and the sweep's points) and every
    sign-off corner."""
    points = check.drift_sweep()
    dense, coarse, dev = check.drift_figures(points)
    return {"drift": (dense, coarse, dev), "points": points,
            "corners": check.per_corner([corners.get(c) for c in _signoff()])}


def _records(rep: dict, sims) -> list:
    """The check's records for reported rows rep = {corner or 'across': {row: value}}."""
    dense, coarse, _ = sims["drift"]
    out = check.compare(rep.get("across", {}), {"drift": dense}, "across", check.ACROSS, {"drift": coarse})
    for c in _signoff():
        out += check.compare(rep.get(c, {}), {k: sims["corners"][c][k] for k in check.PER_CORNER}, c,
                             check.PER_CORNER)
    return out


def _bad(recs):
    return [(r["row"], r["corner"]) for r in recs if not r["ok"]]


# -------------------------------------------------------------------------------- the check on the landed rows
def test_the_sign_off_rows_agree_with_the_independent_check(results, sims):
    recs = _records(crosscheck.reported_rows(results), sims)
    assert len(recs) == 1 + len(check.PER_CORNER) * len(_signoff())
    assert not _bad(recs), "\n".join(crosscheck.message(r) for r in recs if not r["ok"])


def test_check_bench_and_the_crosscheck_command_agree_with_the_results(results, sims, tmp_path, capsys,
                                                                       monkeypatch):
    """check_bench on the results file, and `python -m otrex.crosscheck --only bias` (the sign-off step) on a copy:
    exit 0; the same copy with the drift row at the least deviation instead of the greatest: exit 1 naming it. (After
    the first check_bench the command reuses the fixture's simulations.)"""
    recs = check.check_bench("bias", RESULTS)
    assert recs and all(r["ok"] for r in recs), "\n".join(crosscheck.message(r) for r in recs if not r["ok"])
    monkeypatch.setattr(check, "drift_sweep", lambda: sims["points"])
    monkeypatch.setattr(check, "per_corner", lambda cs, cell=None: {c.name: sims["corners"][c.name] for c in cs})
    (tmp_path / "bias.json").write_text(json.dumps(results))
    args = ["--results", str(tmp_path), "--only", "bias", "--out", str(tmp_path / "cc")]
    assert crosscheck.main(args) == 0
    least = _least_deviation(results)
    bad = dict(results, rows=[dict(r, value=least) if r["name"] == "drift" else r for r in results["rows"]])
    (tmp_path / "bias.json").write_text(json.dumps(bad))
    capsys.readouterr()
    assert crosscheck.main(args) == 1
    assert f"bias.drift at across (schematic): reported {least:.4g}" in capsys.readouterr().err
    # a NaN, a missing row, a row written twice are failures
    for rows in ([dict(r, value=float("nan")) if r["name"] == "idd" else r for r in results["rows"]],
                 [r for r in results["rows"] if r["name"] != "startup"],
                 results["rows"] + [r for r in results["rows"] if r["name"] == "drift"]):
        (tmp_path / "bias.json").write_text(json.dumps(dict(results, rows=rows)))
        assert crosscheck.main(args) == 1
    assert crosscheck.main(["--results", str(tmp_path / "none"), "--only", "bias", "--out", str(tmp_path / "c")]) == 1


# ------------------------------------------------------------------------------ slips the check must catch
def _least_deviation(results) -> float:
    """The drift grid's other end: the least |I/I_ref - 1| over the bench's own grid (0 at the reference point)."""
    g = results["extra"]["drift_grid"]
    i0 = g["typ_1.8V_27C"]
    return min(100 * abs(i / i0 - 1) for i in g.values())


def test_the_least_deviation_for_the_greatest_fails_the_check(results, sims):
    rep = crosscheck.reported_rows(results)
    rep["across"] = {"drift": _least_deviation(results)}
    assert _bad(_records(rep, sims)) == [("bias.drift", "across")]


@pytest.mark.parametrize("order", [1, -1])
def test_the_bench_with_a_slipped_drift_reduction_fails_the_check(results, sims, monkeypatch, order):
    """The bench's own drift() with its reduction taking the least (KIND flipped), on the bench's own grid in either
    order: the row it gives no longer agrees."""
    pts = {c: {"ilna_ma": i} for c, i in results["extra"]["drift_grid"].items()}
    grid = bias._typ_grid("typ")[::order]
    assert bias.drift(pts, grid, "typ_1.8V_27C") == pytest.approx(results["rows"][0]["value"], rel=1e-9)
    monkeypatch.setitem(bias.KIND, "drift", "min")
    rep = crosscheck.reported_rows(results)
    rep["across"] = {"drift": bias.drift(pts, grid, "typ_1.8V_27C")}
    assert _bad(_records(rep, sims)) == [("bias.drift", "across")]


@pytest.mark.parametrize("row", ["drift", "startup", "idd"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_the_check(results, sims, row, factor):
    rep = crosscheck.reported_rows(results)
    where = ["across"] if row == "drift" else _signoff()
    for c in where:
        rep[c] = dict(rep[c], **{row: factor * rep[c][row]})
    assert _bad(_records(rep, sims)) == [(f"bias.{row}", c) for c in where]


def test_a_bench_whose_startup_takes_the_best_case_fails_the_check(monkeypatch):
    """The cell without its start-up circuit at typical: the bench's slow ramp still starts, its fast ramp and its
    zero state do not. The bench's startup with the reduction over the kinds slipped (KIND flipped: the greatest)
    reports 1; the check's own transients say 0 - the check fails the row. Unslipped, the bench says 0 and agrees."""
    faulty, n = re.subn(rf"(?m)^({'|'.join(STARTUP_DEVICES)})\s.*\n", "", CELL)
    assert n == len(STARTUP_DEVICES)
    c = corners.get("typ")
    ind = check.per_corner([c], faulty)["typ"]
    assert ind["startup"] == 0.0 and ind["cases"]["dead"]["started"] == 0.0
    st = bias.startup([c], bias.dc_points([c]), faulty)["typ"]
    kinds = [st[k]["pass"] for k in bias.STARTUP_KINDS]
    assert any(kinds) and not all(kinds), st                      # the ends differ: a slip would show
    good = check.compare({"startup": st["pass"]}, {"startup": ind["startup"]}, "typ", ("startup",))
    assert good[0]["ok"] and st["pass"] == 0.0
    monkeypatch.setitem(bias.KIND, "startup", "max")
    assert bias.startup_verdict(st) == 1.0
    bad = check.compare({"startup": bias.startup_verdict(st)}, {"startup": ind["startup"]}, "typ", ("startup",))
    assert not bad[0]["ok"] and "bias.startup at typ (schematic): reported 1" in crosscheck.message(bad[0])


# ------------------------------------------------------------------------------------ the check's own parts
def test_the_check_s_grid_holds_the_bench_s_points_and_reads_them_alike(results, sims):
    """The premise of the across compare: the bench's nine points are on the check's sweep, where the two analyses
    give the same current (the check's deviation from its own reference against the bench's)."""
    _, coarse, dev = sims["drift"]
    g = results["extra"]["drift_grid"]
    i0 = g["typ_1.8V_27C"]
    for name, i in g.items():
        v, t = re.fullmatch(r"typ_([\d.]+)V_(-?\d+)C", name).groups()
        assert dev[(round(float(v), 6), round(float(t), 6))] == pytest.approx(100 * abs(i / i0 - 1), abs=1e-3), name
    assert len(dev) == 5 * 166 and coarse == pytest.approx(results["rows"][0]["value"], abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_s_drift_is_its_greatest_deviation(order):
    """drift_figures on synthetic points (no simulation), unequal, in either order: the greatest |I/I_ref - 1| over
    all points and over the bench's nine - the negative end largest in the dense grid, the positive on the nine."""
    vs, ts = check.sweep_span()
    keys = [(round(v, 6), round(float(t), 6)) for v in vs for t in ts][::order]
    rng = np.random.default_rng(7)
    vals = 4.0 * (1 + rng.uniform(-0.02, 0.02, len(keys)))
    pts = dict(zip(keys, vals))
    nom = corners.get("typ")
    pts[(nom.vdd, float(nom.temp))] = 4.0
    pts[(1.7, 0.0)] = 4.0 * 0.9                       # -10 %: between the bench's points
    pts[(2.0, 125.0)] = 4.0 * 1.05                    # +5 %: on them
    dense, coarse, _ = check.drift_figures(pts)
    assert dense == pytest.approx(10.0) and coarse == pytest.approx(5.0)


@pytest.mark.parametrize("failing", list(check.CASES))
def test_the_check_s_startup_is_its_least_case(monkeypatch, failing):
    """per_corner on synthetic runs (no simulation): any one case that does not settle makes the corner 0."""
    from pathlib import Path
    from otrex import spice

    def fake(jobs, workers=None):
        out = []
        for j in jobs:
            t = np.linspace(0, 1e-5, 200)
            i = np.full_like(t, 3.9e-3) if failing not in j["name"] else np.full_like(t, 0.5e-3)
            if "dead" in j["name"]:
                i[0] = 0.0
            out.append(spice.Result(Path(j["name"]), "", {
                "op": {"i(vlna)": np.array([-3.9e-3]), "v(vref)": np.array([1.2])},
                "st": {"time": t, "i(vlna)": -i, "v(vref)": np.full_like(t, 1.2), "i(vsup)": np.full_like(t, -6e-4)}}))
        return out
    monkeypatch.setattr(check.spice, "run_many", fake)
    e = check.per_corner([corners.get("typ")])["typ"]
    assert e["startup"] == 0.0 and e["cases"][failing]["started"] == 0.0
    assert all(e["cases"][k]["started"] == 1.0 for k in check.CASES if k != failing)
    assert e["idd"] == pytest.approx(0.6)


# --------------------------------------------------------------------------------------- the tolerances
@pytest.mark.parametrize("row", ["drift", "idd"])
@pytest.mark.parametrize("side", [1, -1])
def test_each_tolerance_passes_just_inside_and_fails_just_past(sims, gate, row, side):
    if row == "drift":
        ind, coarse = sims["drift"][0], sims["drift"][1]
        corner = "across"
    else:
        ind = coarse = sims["corners"]["typ"][row]
        corner = "typ"
    lo, hi = min(ind, coarse), max(ind, coarse)
    tol = check.TOLERANCE[row].allowed(ind)
    edge = hi if side > 0 else lo
    seen = {}
    for name, k in (("inside", 0.9), ("past", 1.1)):
        v = edge + side * k * tol
        rec = check.compare({row: v}, {row: ind}, corner, (row,), {row: coarse})[0]
        seen[name] = (f"{v:.5g}", rec["ok"])
    gate(f"bias independent check bias.{row} ({'above' if side > 0 else 'below'} the check's value)",
         f"{'+' if side > 0 else '-'}{tol:.3g}", *seen["inside"], *seen["past"])


@pytest.mark.parametrize("side", [1, -1])
def test_the_startup_verdict_must_be_equal(sims, gate, side):
    """startup's tolerance is 0: the check's 1 passes, 1 + 0.01 (or 1 - 0.01) fails; 1 + 1e-12 passes nowhere."""
    ind = sims["corners"]["typ"]["startup"]
    assert ind == 1.0
    res = {}
    for name, v in (("inside", ind), ("past", ind + side * 0.01)):
        res[name] = (f"{v:g}", check.compare({"startup": v}, {"startup": ind}, "typ", ("startup",))[0]["ok"])
    gate(f"bias independent check bias.startup ({'above' if side > 0 else 'below'} the check's value)", "0",
         *res["inside"], *res["past"])
    assert not check.compare({"startup": math.nan}, {"startup": ind}, "typ", ("startup",))[0]["ok"]
