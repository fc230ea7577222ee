"""Issue 36: the chain's rows chain.gain and chain.idd against an independent simulation (blocks/chain/check.py: its
own deck, sources, step, windows and least-squares reading), tightly enough that the band's other end, a factor of 2
or a swapped sense fails; and the reductions on unequal inputs in both orders.

The bench's rows are taken through the bench's own code path (chain.conversion, chain.band_worst), the
check's through the check's (simulate, figures, compare); both decks are the sign-off's (`make signoff` ran them:
the result cache serves them here)."""
import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from otrex import BUILD, corners, crosscheck, spec
from otrex.benches import chain, lna

check = crosscheck.load("chain")


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS) or \
            not (BUILD / "spirals" / "spirals.json").is_file():
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


def _signoff():
    return [corners.get(n) for n in corners.signoff_corners("chain")]


def _each(fn):
    cs = _signoff()
    with ThreadPoolExecutor(len(cs)) as ex:          # otrex.spice.slots() bounds the decks running at once
        return dict(zip([c.name for c in cs], ex.map(fn, cs)))


@pytest.fixture(scope="module")
def check_sims():
    """The check's transients at the band points of every sign-off corner (the sign-off's crosscheck step)."""
    return _each(check.simulate)


def _bench_conv(c):
    """The bench's signal transients of one corner, as chain.measure runs them for the rows."""
    return {f: chain.conversion(c, f) for f in chain.band_points()}


@pytest.fixture(scope="module")
def bench_convs():
    return _each(_bench_conv)


def _reported(conv: dict) -> dict:
    """The bench's rows from its transients, by its own reduction (band_worst; the NF's argument is not used here)."""
    w = chain.band_worst(conv, {f: 0.0 for f in conv})
    return {"gain": w["gain"], "idd": w["idd"]}


def _other_end(conv: dict, row: str) -> float:
    """The band's other end of a row of the bench: what a min-for-max slip would report."""
    key = {"gain": "gain_db", "idd": "idd_ma"}[row]
    v = [x[key] for x in conv.values()]
    return max(v) if spec.kinds("chain")[row] == "min" else min(v)


# ------------------------------------------------------------------------- the check against the bench
def test_the_landed_rows_agree_with_the_independent_check(check_sims, bench_convs):
    recs = []
    for c, sim in check_sims.items():
        recs += check.compare(_reported(bench_convs[c]), check.figures(sim), c)
    assert len(recs) == 7 * len(check.ROWS)
    assert all(r["ok"] for r in recs), "\n".join(crosscheck.message(r) for r in recs if not r["ok"])


@pytest.mark.parametrize("row", check.ROWS)
def test_the_band_s_other_end_fails_the_check(check_sims, bench_convs, row):
    """Min for max on either row at every sign-off corner: the check fails exactly that row, naming it, the corner
    and both values."""
    for c, sim in check_sims.items():
        rep = dict(_reported(bench_convs[c]), **{row: _other_end(bench_convs[c], row)})
        bad = [r for r in check.compare(rep, check.figures(sim), c) if not r["ok"]]
        assert [r["row"] for r in bad] == [f"chain.{row}"], (c, [crosscheck.message(r) for r in check.compare(
            rep, check.figures(sim), c)])
        assert f"chain.{row} at {c} (schematic): reported" in crosscheck.message(bad[0])


@pytest.mark.parametrize("row", check.ROWS)
def test_a_factor_of_two_fails_the_check(check_sims, bench_convs, row):
    """A factor of 2 either way: 6.02 dB on the conversion gain (a voltage ratio), x2 and /2 on the current."""
    for c in ("typ", "wcs_lv_hot"):
        for up in (True, False):
            v = _reported(bench_convs[c])[row]
            v = v + (6.02 if up else -6.02) if row == "gain" else v * (2 if up else 0.5)
            recs = check.compare(dict(_reported(bench_convs[c]), **{row: v}), check.figures(check_sims[c]), c)
            assert [r["row"] for r in recs if not r["ok"]] == [f"chain.{row}"]


@pytest.mark.parametrize("corner", ["typ", "bcs_hv_hot"])
@pytest.mark.parametrize("row", check.ROWS)
def test_the_bench_with_a_swapped_sense_fails_the_check(check_sims, bench_convs, monkeypatch, row, corner):
    """The issue's input through the bench itself: band_worst with one row's kind flipped (the sense of its worst
    swapped, as a slip in spec/spec.toml or in the reduction would do) -> that row no longer agrees."""
    kinds = spec.kinds("chain")
    flipped = dict(kinds, **{row: {"min": "max", "max": "min"}[kinds[row]]})
    monkeypatch.setattr(spec, "kinds", lambda block, path=spec.SPEC_FILE: flipped if block == "chain" else kinds)
    rep = _reported(bench_convs[corner])
    recs = check.compare(rep, check.figures(check_sims[corner]), corner)
    assert [r["row"] for r in recs if not r["ok"]] == [f"chain.{row}"]


def test_the_gap_between_the_band_ends_exceeds_each_tolerance(check_sims):
    """Why the tolerances catch a min-for-max slip: at every sign-off corner the check's two ends of each row over the
    band lie further apart than the row's tolerance."""
    for c, sim in check_sims.items():
        w, b = check.figures(sim), check.best(sim)
        for row in check.ROWS:
            assert abs(w[row] - b[row]) > 2 * check.TOLERANCE[row].allowed(w[row]), (c, row, w[row], b[row])


@pytest.mark.parametrize("row", check.ROWS)
@pytest.mark.parametrize("side", [1, -1])
def test_each_tolerance_passes_just_inside_and_fails_just_past(check_sims, gate, row, side):
    ind = check.figures(check_sims["typ"])
    tol = check.TOLERANCE[row].allowed(ind[row])
    seen = {}
    for name, k in (("inside", 0.9), ("past", 1.1)):
        v = ind[row] + side * k * tol
        seen[name] = (f"{v:.5g}", check.compare({row: v}, ind, "typ", rows=(row,))[0]["ok"])
    gate(f"chain independent check chain.{row} ({'above' if side > 0 else 'below'} the check's value)",
         f"{'+' if side > 0 else '-'}{tol:.3g}", *seen["inside"], *seen["past"])


def test_main_fails_a_results_file_with_a_slip_and_passes_the_landed_one(tmp_path, bench_convs, capsys):
    """`python -m otrex.crosscheck --only chain` (the sign-off step) on a results file: exit 0 on the landed rows,
    exit 1 naming row, corner, reported and independent value on the band's best gain, on a NaN, on a missing row,
    on a row written twice."""
    cs = [c.name for c in _signoff()]

    def write(mut=None):
        rows = [{"name": n, "corner": c, "value": _reported(bench_convs[c])[n]} for c in cs for n in check.ROWS]
        rows += [{"name": "nf", "corner": c, "value": 4.0} for c in cs]
        if mut:
            rows = [m for r in rows for m in (lambda x: x if isinstance(x, list) else [x])(mut(r))]
        (tmp_path / "chain.json").write_text(json.dumps({"bench": "chain", "corners": cs, "rows": rows}))
    args = ["--results", str(tmp_path), "--only", "chain", "--out", str(tmp_path / "out")]
    write()
    assert crosscheck.main(args) == 0
    best = {c: _other_end(bench_convs[c], "gain") for c in cs}
    write(lambda r: dict(r, value=best[r["corner"]]) if r["name"] == "gain" else r)
    capsys.readouterr()
    assert crosscheck.main(args) == 1
    err = capsys.readouterr().err
    for c in cs:
        assert f"chain.gain at {c} (schematic): reported {best[c]:.4g}, independent" in err
    write(lambda r: dict(r, value=float("nan")) if r["name"] == "idd" and r["corner"] == "typ" else r)
    assert crosscheck.main(args) == 1
    write(lambda r: [] if r["name"] == "idd" and r["corner"] == "typ" else r)
    assert crosscheck.main(args) == 1
    write(lambda r: [r, dict(r, value=best[r["corner"]])] if r["name"] == "gain" else [r])
    capsys.readouterr()
    assert crosscheck.main(args) == 1 and "reported written 2 times" in capsys.readouterr().err
    assert crosscheck.main(["--results", str(tmp_path / "none"), "--only", "chain", "--out", str(tmp_path)]) == 1


def test_the_sign_off_runs_the_chain_check():
    from otrex import signoff
    names = [n for n, _ in signoff.STEPS + [signoff.SPEC]]
    assert names.index("benches") < names.index("crosscheck") < names.index("spec")
    assert "chain" in crosscheck.check_files()


# --------------------------------------------------- the reductions, on unequal inputs in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_the_check_takes_the_least_gain_and_the_greatest_current(order):
    fs = [5.2e9, 5.5e9, 5.8e9][::order]
    g, i = [30.1, 31.4, 29.6][::order], [9.9, 10.3, 10.1][::order]
    sim = {f: {"gain_db": a, "idd_ma": b} for f, a, b in zip(fs, g, i)}
    assert check.figures(sim) == {"gain": 29.6, "idd": 10.3}
    assert check.best(sim) == {"gain": 31.4, "idd": 9.9}


@pytest.mark.parametrize("order", [1, -1])
def test_the_bench_takes_the_worst_current_of_the_band(order):
    """chain.band_worst: the greatest current of the three band points (the LO follows the RF), not the centre's."""
    fs = [5.2e9, 5.5e9, 5.8e9][::order]
    conv = {f: {"gain_db": g, "idd_ma": i} for f, g, i in zip(fs, [30.0, 29.0, 28.0][::order],
                                                                 [9.86, 9.93, 10.00][::order])}
    assert chain.band_worst(conv, {f: 1.0 for f in fs})["idd"] == 10.00


# ------------------------------------------------------------------------ the check's instrument, no simulation
def test_the_fit_reads_tones_in_a_window_of_no_whole_period():
    """fit_tones on a known signal: tones 1 GHz and 0.5 GHz apart (the chain's basis) and a slow drift over a 5 ns
    window that holds no whole number of periods of most of them: each amplitude within 1e-6, the drift's mean too."""
    h, t = 5e-12, np.arange(0, 5e-9, 5e-12)
    f_rf, f_lo = 5.5e9, 4.5e9
    fs = check.basis(f_rf, f_lo)
    amp = {f: 1e-3 * (1 + (k % 5)) for k, f in enumerate(fs)}
    v = 0.2 + 30 * t + sum(a * np.cos(2 * np.pi * f * t + 0.3 * k) for k, (f, a) in enumerate(amp.items()))
    got = crosscheck.fit_tones(t, v, fs)
    assert all(abs(got[f] - a) < 1e-6 for f, a in amp.items())
    assert got["mean"] == pytest.approx(0.2 + 30 * (t[0] + t[-1]) / 2, abs=1e-6)
    assert got["rms_residual"] < 1e-9
    assert len(fs) == len(set(fs)) and 1e9 in [round(f) for f in fs] and f_lo in fs
    with pytest.raises(crosscheck.CheckError):
        crosscheck.fit_tones(t, v, [1e9, 1.05e9])          # 50 MHz apart in 5 ns: not told apart
    assert h == t[1] - t[0]


def test_the_norton_source_has_the_available_power():
    """A current I beside R_S delivers (I R_S)^2 / (8 R_S) into a matched load: -56 dBm and 0 dBm."""
    for p in (check.P_RF_DBM, check.P_LO_DBM):
        i = check.amplitude(p)
        assert 10 * math.log10((i * check.R_S) ** 2 / (8 * check.R_S) / 1e-3) == pytest.approx(p, abs=1e-9)
    assert check.band_points() == pytest.approx((5.2e9, 5.5e9, 5.8e9))
