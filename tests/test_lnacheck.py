"""Issue 31: every per-corner LNA figure is compared with an independent simulation (otrex/lnacheck.py: its own deck,
analyses, grids and post-processing), tightly enough that a reduction taking the band's other end, or a factor of 2,
fails; and every band, draw and corner reduction is tested on unequal inputs in both orders.

The independent bench is held to an outside one: the case c-lna-band-worst (tests/fixtures/c-lna-band-worst, a
verbatim copy of ../shared/cases/c-lna-band-worst/README.md) gives the worst and best over 5.2-5.8 GHz at the seven
sign-off corners from a bench of the checker's own."""
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from otrex import BUILD, ROOT, corners, crosscheck, lnacheck, montecarlo, spec
from otrex.benches import chain
from otrex.benches import lna
from conftest import md_table

CASE_NAME = "c-lna-band-worst"
FIXTURE = ROOT / "tests" / "fixtures" / CASE_NAME / "README.md"
CASE = Path(os.environ.get("OTREX_CASES", ROOT.parent / "shared" / "cases")) / CASE_NAME / "README.md"


def _signoff_corners():
    return [corners.get(n) for n in corners.signoff_corners("lna")]


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    """The LNA's spiral models come from `make spirals`; a fresh checkout builds them here (short flow)."""
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS) or \
            not (BUILD / "spirals" / "spirals.json").is_file():
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


def _both(fn):
    """Each corner of the sign-off set through fn, decks in parallel (otrex.spice.slots bounds them)."""
    cs = _signoff_corners()
    with ThreadPoolExecutor(len(cs)) as ex:
        return dict(zip([c.name for c in cs], ex.map(fn, cs)))


@pytest.fixture(scope="module")
def check_sims():
    """The independent simulation at every sign-off corner (the sign-off's lnacheck step ran the same decks)."""
    return _both(lnacheck.simulate)


@pytest.fixture(scope="module")
def bench_sps():
    """The bench's S-parameter run at every sign-off corner (the sign-off's bench step ran the same decks)."""
    return _both(lna.sp_run)


def _reported(sp: dict) -> dict:
    """The per-corner rows that lna.measure reports from sp_run."""
    return {n: sp[n] for n in lnacheck.ROWS}


# ------------------------------------------------------------------------------- the outside bench's table
def _case_table(text: str) -> dict:
    """{corner: {column: value}} from the case's markdown table."""
    return {r["corner"]: {h: float(v) for h, v in r.items() if h != "corner"} for r in md_table(text)}


def test_the_fixture_is_the_case_verbatim():
    assert CASE.is_file(), f"the case {CASE} is not there (OTREX_CASES overrides ../shared/cases)"
    assert FIXTURE.read_bytes() == CASE.read_bytes()
    t = _case_table(FIXTURE.read_text())
    assert set(t) == {c.name for c in _signoff_corners()}


#: the case's columns -> (the check's row, which end: the row's worst or its best over the band)
CASE_COLUMNS = {"S11 worst (dB)": ("s11", "worst"), "S11 best (dB)": ("s11", "best"),
                "gain min (dB)": ("gain", "worst"), "gain max (dB)": ("gain", "best"),
                "S22 worst (dB)": ("s22", "worst")}


def test_the_independent_check_reproduces_the_outside_bench(check_sims):
    """The case's Expected: within 0.2 dB of its worst column at every sign-off corner; and within 0.5 dB of its best
    column, so that the two benches see the same band (the best |S11| is the bottom of a notch, -21 dB at typical,
    where a hundredth of a dB in the match reads as a tenth: 0.18 dB apart at wcs 2.0 V -40 C)."""
    table = _case_table(FIXTURE.read_text())
    off = {}
    for c, sim in check_sims.items():
        worst, best = lnacheck.figures(sim), lnacheck.best(sim)
        for col, (row, which) in CASE_COLUMNS.items():
            got = (worst if which == "worst" else best)[row]
            off[(c, col)] = (got, table[c][col], got - table[c][col])
    tol = {"worst": 0.2, "best": 0.5}
    bad = {k: v for k, v in off.items() if not abs(v[2]) <= tol[CASE_COLUMNS[k[1]][1]]}
    assert not bad, bad
    assert len(off) == 7 * len(CASE_COLUMNS)


# ------------------------------------------------------------------------- the check against the bench
def test_the_landed_figures_agree_with_the_independent_check(check_sims, bench_sps):
    recs = []
    for c in check_sims:
        recs += lnacheck.compare(_reported(bench_sps[c]), lnacheck.figures(check_sims[c]), c, "schematic",
                                 coarse=lnacheck.figures(check_sims[c], every=2))
    assert len(recs) == 7 * len(lnacheck.ROWS)
    assert all(r["ok"] for r in recs), "\n".join(lnacheck.message(r) for r in recs if not r["ok"])


def _other_end(sp: dict, row: str) -> float:
    """The bench's own band with the reduction that takes the wrong end: the slip of issue 31 for any row."""
    db = lambda x: 20 * np.log10(np.abs(x))   # noqa: E731
    s = sp["s_band"]
    vec = {"gain": db(s[:, 1, 0]), "s11": db(s[:, 0, 0]), "s22": db(s[:, 1, 1]), "s12": db(s[:, 0, 1]),
           "nf": sp["nf_band"], "k_min": sp["k"], "mu_min": sp["mu"]}[row]
    return float(vec.max() if lna.KIND[row] == "min" else vec.min())


#: the rows whose worst is taken over a band or sweep
BAND = ("gain", "s11", "s22", "s12", "nf", "k_min", "mu_min")


@pytest.mark.parametrize("row", BAND)
def test_a_reduction_that_takes_the_other_end_fails_the_check(check_sims, bench_sps, row):
    """Min for max on any band row, at every sign-off corner: the check fails exactly that row, naming it, the
    corner and both values."""
    for c in check_sims:
        rep = dict(_reported(bench_sps[c]), **{row: _other_end(bench_sps[c], row)})
        recs = lnacheck.compare(rep, lnacheck.figures(check_sims[c]), c, "schematic",
                                coarse=lnacheck.figures(check_sims[c], every=2))
        bad = [r for r in recs if not r["ok"]]
        assert [r["row"] for r in bad] == [f"lna.{row}"], (c, [lnacheck.message(r) for r in bad])
        msg = lnacheck.message(bad[0])
        assert f"lna.{row} at {c} (schematic): reported" in msg and "independent" in msg


@pytest.mark.parametrize("row", lnacheck.ROWS)
def test_a_factor_of_two_fails_the_check(check_sims, bench_sps, row):
    """A factor of 2 in the linear quantity: 6.02 dB on a gain or |S| in dB, a factor 2 on NF's noise factor, K, mu
    and the current - either way."""
    c = "typ"
    for up in (True, False):
        v = bench_sps[c][row]
        if row in ("gain", "s11", "s22", "s12"):
            v += 6.02 if up else -6.02
        elif row == "nf":
            v = 10 * math.log10(10 ** (v / 10) * (2 if up else 0.5))
        else:
            v = v * 2 if up else v / 2
        recs = lnacheck.compare(dict(_reported(bench_sps[c]), **{row: v}), lnacheck.figures(check_sims[c]), c,
                                "schematic", coarse=lnacheck.figures(check_sims[c], every=2))
        assert [r["row"] for r in recs if not r["ok"]] == [f"lna.{row}"]


def test_every_other_point_of_the_check_is_the_bench_s(check_sims, bench_sps):
    """The premise of compare(): the check's grids (25 band points, 50 per decade) hold the bench's (13, 25) as every
    other point, and the check's worst on those points is the bench's figure."""
    sim, sp = check_sims["typ"], bench_sps["typ"]
    for k in ("f_band", "f_wide"):
        assert len(sim[k][::2]) == len(sp[k]) and np.allclose(sim[k][::2], sp[k], rtol=1e-8), k
    coarse = lnacheck.figures(sim, every=2)
    assert all(coarse[n] == pytest.approx(sp[n], rel=1e-5, abs=1e-3) for n in lnacheck.ROWS), coarse


@pytest.mark.parametrize("row", lnacheck.ROWS)
@pytest.mark.parametrize("side", [1, -1])
def test_each_tolerance_passes_just_inside_and_fails_just_past(check_sims, gate, row, side):
    """The check's agreement gate per row, on each side of the check's value at typical: 0.9 x the tolerance away
    passes, 1.1 x fails."""
    sim = check_sims["typ"]
    ind, coarse = lnacheck.figures(sim), lnacheck.figures(sim, every=2)
    lo, hi = min(ind[row], coarse[row]), max(ind[row], coarse[row])
    tol = lnacheck.TOLERANCE[row].allowed(ind[row])
    edge = hi if side > 0 else lo
    seen = {}
    for name, k in (("inside", 0.9), ("past", 1.1)):
        v = edge + side * k * tol
        rec = lnacheck.compare({row: v}, ind, "typ", "schematic", rows=(row,), coarse=coarse)[0]
        seen[name] = (f"{v:.5g}", rec["ok"])
    gate(f"LNA independent check lna.{row} ({'above' if side > 0 else 'below'} the check's value)",
         f"{'+' if side > 0 else '-'}{tol:.3g}", *seen["inside"], *seen["past"])


def test_the_gap_between_the_band_ends_exceeds_each_tolerance(check_sims):
    """Why the tolerances catch a min-for-max slip: at every sign-off corner the two ends of each band row lie
    further apart than the row's tolerance (measured on the check's own band)."""
    for c, sim in check_sims.items():
        worst, best = lnacheck.figures(sim), lnacheck.best(sim)
        for row in BAND:
            assert abs(worst[row] - best[row]) > 2 * lnacheck.TOLERANCE[row].allowed(worst[row]), (c, row, worst[row],
                                                                                                  best[row])


@pytest.mark.parametrize("corner", ["typ", "bcs_lv_hot"])
@pytest.mark.parametrize("row", BAND)
def test_the_bench_with_a_slipped_reduction_fails_the_check(check_sims, monkeypatch, row, corner):
    """The issue's input, through the bench itself: sp_run with one row's reduction taking the other end of its band
    (the sense of KIND flipped for that row) -> its figure no longer agrees with the independent check."""
    flipped = {"min": "max", "max": "min"}[lna.KIND[row]]
    monkeypatch.setitem(lna.KIND, row, flipped)
    sp = lna.sp_run(corners.get(corner))
    recs = lnacheck.compare(_reported(sp), lnacheck.figures(check_sims[corner]), corner, "schematic",
                            coarse=lnacheck.figures(check_sims[corner], every=2))
    assert [r["row"] for r in recs if not r["ok"]] == [f"lna.{row}"]


def test_main_fails_a_results_file_with_the_slip_and_passes_the_landed_one(tmp_path, bench_sps, bench_iip3s, capsys):
    """`python -m otrex.lnacheck` (the sign-off step) on a results file: exit 0 on the landed rows; exit 1 with the
    row, corner, reported and independent value when S11 is the band's least (the issue's -21.1 dB at typ)."""
    cs = ["typ", "bcs_lv_hot"]
    gc = lna.gain_change()[0]

    def write(mut=None):
        rows = [{"name": n, "corner": c, "value": bench_sps[c][n]} for c in cs for n in lnacheck.ROWS] + [gc]
        rows += [{"name": "iip3", "corner": c, "value": bench_iip3s[c][0]} for c in cs]
        if mut:
            rows = [m for r in rows for m in (lambda x: x if isinstance(x, list) else [x])(mut(r))]
        (tmp_path / "lna.json").write_text(json.dumps({"bench": "lna", "corners": cs, "rows": rows}))
    write()
    args = ["--results", str(tmp_path), "--only", "lna", "--out", str(tmp_path / "check.json")]
    assert lnacheck.main(args) == 0
    least = {c: _other_end(bench_sps[c], "s11") for c in cs}
    write(lambda r: dict(r, value=least[r["corner"]]) if r["name"] == "s11" else r)
    capsys.readouterr()
    assert lnacheck.main(args) == 1
    err = capsys.readouterr().err
    for c in cs:
        assert f"lna.s11 at {c} (schematic): reported {least[c]:.4g}, independent" in err
    assert least["typ"] < -19.0          # the slip reads ~-21 dB at typ against the worst's ~-13.5 dB
    # a missing row or a NaN is a failure, not a pass
    write(lambda r: dict(r, value=float("nan")) if r["name"] == "k_min" else r)
    assert lnacheck.main(args) == 1
    (tmp_path / "lna.json").write_text(json.dumps({"bench": "lna", "corners": cs, "rows": []}))
    assert lnacheck.main(args) == 1
    # a row written twice (the right value and the slip's): which one is the figure is not clear - a failure
    write(lambda r: [r, dict(r, value=least[r["corner"]])] if r["name"] == "s11" else [r])
    capsys.readouterr()
    assert lnacheck.main(args) == 1 and "lna.s11 at typ (schematic): reported written 2 times" in capsys.readouterr().err
    assert lnacheck.main(["--results", str(tmp_path / "none"), "--only", "lna", "--out", str(tmp_path / "c.json")]) == 1


# ------------------------------------------------------------------------------- IIP3 (issue 36)
@pytest.fixture(scope="module")
def check_iip3s():
    """The check's two-tone transients at every sign-off corner (the sign-off's lnacheck step ran the same decks)."""
    return _both(lambda c: lnacheck.iip3(c))


@pytest.fixture(scope="module")
def bench_iip3s():
    """The bench's IIP3 at every sign-off corner through its own path (spice_two_tone, iip3_over_spacings) ->
    (figure, per-spacing info)."""
    return _both(lambda c: lna.iip3_over_spacings(lna.spice_two_tone(c)))


def _iip3_other_product(info: dict) -> float:
    """The better of the two IM3 products at the worst spacing: what a min-for-max slip in the product reduction
    would report."""
    sp = info["spacings"][f"{info['worst_spacing_mhz']:g}"]
    return max(sp["iip3_lower"], sp["iip3_upper"]) if lna.KIND["iip3"] == "min" else \
        min(sp["iip3_lower"], sp["iip3_upper"])


def test_the_iip3_agrees_with_the_independent_two_tone(check_iip3s, bench_iip3s):
    """lna.iip3 at every sign-off corner against the check's own two-tone (Norton source, 7.5 ps step, least-squares
    reading over 40 ns, at the form's powers): within 0.2 dB; both products agree as well."""
    recs = []
    for c, (ind, each) in check_iip3s.items():
        recs += lnacheck.compare({"iip3": bench_iip3s[c][0]}, {"iip3": ind}, c, "schematic", rows=("iip3",))
        b = bench_iip3s[c][1]["spacings"]["20"]
        assert each["20"]["worse"] == b["worse"], c
        assert each["20"]["lower"] == pytest.approx(b["iip3_lower"], abs=lnacheck.TOLERANCE["iip3"].abs), c
        assert each["20"]["upper"] == pytest.approx(b["iip3_upper"], abs=lnacheck.TOLERANCE["iip3"].abs), c
    assert len(recs) == 7
    assert all(r["ok"] for r in recs), "\n".join(lnacheck.message(r) for r in recs if not r["ok"])


def test_the_better_product_a_factor_of_two_and_the_wrong_sense_fail_the_iip3_check(check_iip3s, bench_iip3s):
    """At every sign-off corner: the better IM3 product (the min-for-max slip), a factor of 2 either way (3.01 dB),
    and a sign slip fail the check naming lna.iip3."""
    for c, (ind, _) in check_iip3s.items():
        v = bench_iip3s[c][0]
        for slip in (_iip3_other_product(bench_iip3s[c][1]), v + 3.01, v - 3.01, -v):
            rec = lnacheck.compare({"iip3": slip}, {"iip3": ind}, c, "schematic", rows=("iip3",))[0]
            assert not rec["ok"] and f"lna.iip3 at {c} (schematic): reported" in lnacheck.message(rec), (c, slip)


@pytest.mark.parametrize("corner", ["typ", "bcs_hv_cold"])
def test_the_bench_with_a_slipped_iip3_reduction_fails_the_check(check_iip3s, monkeypatch, corner):
    """The issue's input through the bench itself: iip3_products with the row's kind flipped (it then takes the better
    product) -> the figure no longer agrees with the check. bcs 2.0 V -40 C: the products lie closest (1.1 dB)."""
    monkeypatch.setitem(lna.KIND, "iip3", {"min": "max", "max": "min"}[lna.KIND["iip3"]])
    v, _ = lna.iip3_over_spacings(lna.spice_two_tone(corners.get(corner)))
    rec = lnacheck.compare({"iip3": v}, {"iip3": check_iip3s[corner][0]}, corner, "schematic", rows=("iip3",))[0]
    assert not rec["ok"], lnacheck.message(rec)


def test_the_products_lie_further_apart_than_the_iip3_tolerance(check_iip3s):
    """Why the tolerance catches the product slip: the check's two products differ by more than twice it at every
    sign-off corner."""
    for c, (_, each) in check_iip3s.items():
        g = each["20"]
        assert abs(g["lower"] - g["upper"]) > 2 * lnacheck.TOLERANCE["iip3"].abs, (c, g["lower"], g["upper"])


@pytest.mark.parametrize("side", [1, -1])
def test_the_iip3_tolerance_passes_just_inside_and_fails_just_past(check_iip3s, gate, side):
    ind = check_iip3s["typ"][0]
    tol = lnacheck.TOLERANCE["iip3"].allowed(ind)
    seen = {}
    for name, k in (("inside", 0.9), ("past", 1.1)):
        v = ind + side * k * tol
        seen[name] = (f"{v:.5g}", lnacheck.compare({"iip3": v}, {"iip3": ind}, "typ", "schematic",
                                                   rows=("iip3",))[0]["ok"])
    gate(f"LNA independent check lna.iip3 ({'above' if side > 0 else 'below'} the check's value)",
         f"{'+' if side > 0 else '-'}{tol:.3g}", *seen["inside"], *seen["past"])


@pytest.mark.parametrize("lower_worse", [True, False])
def test_the_check_reads_a_known_two_tone_signal(lower_worse):
    """The check's reading (products, fit_tones, iip3_of, the worse product by SENSE) on a synthetic output over
    40 ns - no whole number of periods of the tones' 10 MHz grid: tones at -20 dBm, IM3 products set for IIP3 -7 and
    -5 dBm at -40 dBm in, every other product of order <= 5 and a slow drift present: both IIP3 within 0.001 dB."""
    f1, f2, p_in = 5.49e9, 5.51e9, -40.0
    t = np.arange(0, 40e-9, lnacheck.IIP3_STEP)
    a = lambda p: math.sqrt(2 * lnacheck.Z0 * 1e-3 * 10 ** (p / 10))          # noqa: E731
    lo, up = (-7.0, -5.0) if lower_worse else (-5.0, -7.0)
    amp = {f: 1e-6 for f in lnacheck.products(f1, f2, f_max=0.4 / lnacheck.IIP3_STEP)}
    amp.update({f1: a(-20.0), f2: a(-20.0), 2 * f1 - f2: a(-20.0 - 2 * (lo - p_in)),
                2 * f2 - f1: a(-20.0 - 2 * (up - p_in))})
    v = 1e-4 * t / t[-1] + sum(x * np.cos(2 * np.pi * f * t + 0.1 * k) for k, (f, x) in enumerate(amp.items()))
    fit = crosscheck.fit_tones(t, v, list(amp))
    got = lnacheck.iip3_of(fit, f1, f2, p_in)
    assert got["lower"] == pytest.approx(lo, abs=1e-3) and got["upper"] == pytest.approx(up, abs=1e-3)
    assert lnacheck.end([got["lower"], got["upper"]], lnacheck.SENSE["iip3"]) == pytest.approx(-7.0, abs=1e-3)
    assert {2 * f1 - f2, 2 * f2 - f1, 3 * f1 - 2 * f2, f1} <= set(amp)


def test_the_check_s_tone_source_has_the_available_power():
    """tb_lna_iip3_check's Norton current per tone: (I Z0)^2 / (8 Z0) is the available power asked for."""
    text = lnacheck.iip3_netlist(corners.get("typ"), -40.0, 5.49e9, 5.51e9)
    i = [float(ln.split("sin(0 ")[1].split()[0]) for ln in text.splitlines() if ln.startswith(("IT1 ", "IT2 "))]
    assert len(i) == 2 and i[0] == i[1]
    assert 10 * math.log10((i[0] * 50) ** 2 / (8 * 50) / 1e-3) == pytest.approx(-40.0, abs=1e-6)


def test_the_gain_change_agrees_and_its_slips_fail():
    """lna.gain_change (greatest minus least |S21| at 5.5 GHz over supply and temperature at typical process): the
    bench's row against the check's own spot sweeps; least-minus-greatest (the reduction's ends exchanged) and a
    factor of 2 fail."""
    row, g_bench = lna.gain_change()
    ind, g = lnacheck.gain_change()
    assert set(g) == set(g_bench) and len(g) == 9
    ok = lnacheck.compare({"gain_change": row["value"]}, {"gain_change": ind}, "across", "schematic",
                          rows=("gain_change",))
    assert ok[0]["ok"], lnacheck.message(ok[0])
    assert 1.0 < ind < 4.0
    for slip in (-row["value"], 2 * row["value"], row["value"] / 2):
        bad = lnacheck.compare({"gain_change": slip}, {"gain_change": ind}, "across", "schematic",
                               rows=("gain_change",))
        assert not bad[0]["ok"] and "lna.gain_change at across (schematic): reported" in lnacheck.message(bad[0])


def test_the_sign_off_runs_the_check_on_both_netlists_before_the_spec_check():
    from otrex import signoff
    names = [n for n, _ in signoff.STEPS + [signoff.SPEC]]
    assert names.index("extracted") < names.index("lnacheck") < names.index("spec")
    args = dict(signoff.STEPS)["lnacheck"]
    assert args[:2] == ["-m", "otrex.lnacheck"] and "lna,lna_pex" in args


# ------------------------------------------------------------------------------------- after extraction
@pytest.fixture(scope="module")
def extracted_text():
    from otrex.benches import lna_pex
    from otrex.layout import load_block_script
    gds, cdl = lna_pex.LAYOUT / f"{lna_pex.TOP}.gds", lna_pex.LAYOUT / f"{lna_pex.TOP}.cdl"
    if not (gds.is_file() and cdl.is_file()):
        assert load_block_script("lna").main(["--only", "layout"]) == 0
    return lna_pex.extracted()[0]


def test_the_check_on_the_extracted_netlist(extracted_text):
    """The extracted LNA at typical: the bench's figures agree with the check's on the same netlist, and the
    other end of any row's band fails it."""
    c = corners.get("typ")
    sp = lna.sp_run(c, block_text=extracted_text)
    sim = lnacheck.simulate(c, extracted_text)
    ind, coarse = lnacheck.figures(sim), lnacheck.figures(sim, every=2)
    recs = lnacheck.compare(_reported(sp), ind, "typ", "extracted", coarse=coarse)
    assert all(r["ok"] for r in recs), "\n".join(lnacheck.message(r) for r in recs if not r["ok"])
    for row in BAND:
        bad = lnacheck.compare(dict(_reported(sp), **{row: _other_end(sp, row)}), ind, "typ", "extracted",
                               coarse=coarse)
        assert [r["row"] for r in bad if not r["ok"]] == [f"lna.{row}"]


def test_the_extracted_netlist_must_be_the_one_measured(tmp_path):
    f = tmp_path / "x_pex.spice"
    f.write_text("* an extracted netlist\n")
    import hashlib
    good = {"extra": {"extraction": {"netlist_sha1": hashlib.sha1(f.read_text().encode()).hexdigest()}}}
    assert lnacheck.extracted_text(good, f) == f.read_text()
    with pytest.raises(lnacheck.CheckError, match="is not the netlist"):
        lnacheck.extracted_text({"extra": {"extraction": {"netlist_sha1": "0" * 40}}}, f)
    with pytest.raises(lnacheck.CheckError, match="is not the netlist"):
        lnacheck.extracted_text({"extra": {}}, f)
    with pytest.raises(lnacheck.CheckError, match="missing"):
        lnacheck.extracted_text(good, tmp_path / "none.spice")


# --------------------------------------------------- every reduction, on unequal inputs in both orders
UP = np.array([1.0, 2.5, 4.0, 3.0, 7.5])


@pytest.mark.parametrize("order", [1, -1])
def test_spec_worst_takes_the_end_of_the_row_kind(order):
    v = UP[::order]
    assert spec.worst(v, "min") == 1.0 and spec.worst(v, "max") == 7.5
    assert spec.spread(v) == 6.5
    r = next(r for r in spec.load_table() if r.key == "lna.gain")
    assert r.kind == "min" and r.worst(v) == 1.0
    assert math.isnan(spec.worst(np.r_[v, np.nan], "max"))
    with pytest.raises(spec.SpecError):
        spec.worst([], "min")
    with pytest.raises(spec.SpecError):
        spec.worst(v, "least")


@pytest.mark.parametrize("order", [1, -1])
def test_the_spec_check_judges_a_result_written_twice_by_its_worse_value(order):
    """Two results of one row and corner (in either order): the verdict is the worse one's."""
    r = next(r for r in spec.load_table() if r.key == "lna.s11")    # max -10 dB
    vals = [-12.0, -9.0][::order]
    data = {"rows": [{"name": "s11", "corner": "typ", "value": v} for v in vals], "corners": ["typ"]}
    j = spec._judge(r, {}, data, "typ")
    assert j["value"] == -9.0 and j["status"] == "FAIL"


def _s_band(db11, db21, db12, db22):
    s = np.empty((len(db11), 2, 2), dtype=complex)
    for (i, j), d in {(0, 0): db11, (1, 0): db21, (0, 1): db12, (1, 1): db22}.items():
        s[:, i, j] = 10 ** (np.asarray(d) / 20) * np.exp(0.3j)
    return s


@pytest.mark.parametrize("order", [1, -1])
def test_the_bench_band_reductions_take_the_worst_end(order):
    """lna.band_figures (sp_run's reductions): the least gain, K and mu, the greatest |S11|, |S22|, |S12| and NF."""
    o = slice(None, None, order)
    db11, db21, db12, db22 = -20 + UP[o], 15 + UP[o], -40 + UP[o], -18 + UP[o]
    nf, k, mu = (1 + UP[o] / 10), (2 + UP[o]), (1.1 + UP[o])
    f = lna.band_figures(_s_band(db11, db21, db12, db22), nf, k, mu)
    assert f["gain"] == pytest.approx(16.0) and f["k_min"] == 3.0 and f["mu_min"] == pytest.approx(2.1)
    assert f["s11"] == pytest.approx(-12.5) and f["s22"] == pytest.approx(-10.5) and f["s12"] == pytest.approx(-32.5)
    assert f["nf"] == pytest.approx(1.75)


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_reductions_take_the_worst_end(order):
    o = slice(None, None, order)
    sim = {"s_band": _s_band(-20 + UP[o], 15 + UP[o], -40 + UP[o], -18 + UP[o]), "nf_band": 1 + UP[o] / 10,
           "k": 2 + UP[o], "mu": 1.1 + UP[o], "idd_ma": 4.0}
    f, b = lnacheck.figures(sim), lnacheck.best(sim)
    assert f["gain"] == pytest.approx(16.0) and b["gain"] == pytest.approx(22.5)
    assert f["s11"] == pytest.approx(-12.5) and b["s11"] == pytest.approx(-19.0)
    assert f["s22"] == pytest.approx(-10.5) and f["s12"] == pytest.approx(-32.5)
    assert f["nf"] == pytest.approx(1.75) and f["k_min"] == 3.0 and f["mu_min"] == pytest.approx(2.1)
    assert lnacheck.end(UP[o], "least") == 1.0 and lnacheck.end(UP[o], "greatest") == 7.5


def test_the_check_s_parameters_and_noise_of_known_networks():
    """s_from_ports on a matched thru (S21 = S12 = 1, S11 = S22 = 0) and a 50-ohm shunt to ground (S11 = -1/3,
    S21 = 2/3); noise_figure of a noiseless unit-gain path (F = 1 at 290 K only if the output noise is the source's
    own), K and mu of that shunt and of a matched attenuator."""
    n = 3
    thru = lnacheck.s_from_ports((np.full(n, 0.5), np.full(n, 0.5)), (np.full(n, 0.5), np.full(n, 0.5)))
    assert np.allclose(thru[:, 0, 0], 0) and np.allclose(thru[:, 1, 0], 1)
    # shunt 50 ohm across the line: 50 || 50 = 25 ohm load on a 50-ohm source -> V = 1/3
    sh = lnacheck.s_from_ports((np.full(n, 1 / 3), np.full(n, 1 / 3)), (np.full(n, 1 / 3), np.full(n, 1 / 3)))
    assert np.allclose(sh[:, 0, 0], -1 / 3) and np.allclose(sh[:, 1, 0], 2 / 3)
    k, mu = lnacheck.rollett(sh)
    assert np.allclose(k, 1) and np.allclose(mu, 1)         # one lossy element: on the boundary, analytically
    # a matched 6 dB attenuator (S11 = S22 = 0, S21 = S12 = 1/2): K = (1 + 1/16) / (2/4) = 2.125, mu = 1 / (1/4) = 4
    att = lnacheck.s_from_ports((np.full(n, 0.5), np.full(n, 0.25)), (np.full(n, 0.25), np.full(n, 0.5)))
    k, mu = lnacheck.rollett(att)
    assert np.allclose(k, 2.125) and np.allclose(mu, 4.0)
    from otrex.noise import K_B
    h = np.full(n, 0.5)
    on = np.sqrt(4 * K_B * 290.0 * 50) * h            # the source's own noise through the path, nothing added
    assert np.allclose(lnacheck.noise_figure(on, h, 290.0 - 273.15), 0.0, atol=1e-9)
    assert np.allclose(lnacheck.noise_figure(on * math.sqrt(2), h, 290.0 - 273.15), 10 * math.log10(2))


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_draws_take_the_worst_of_their_band(order):
    """lna.mc_draw_figures: each draw's band printed by ngspice -> its least gain, greatest NF, |S11|, |S22|."""
    o = slice(None, None, order)
    pts = np.linspace(0, 1, lna.MC_BAND_POINTS)[o]
    draw = np.stack([15 + pts, 1.2 + pts / 10, -15 + pts, -12 + pts])        # gain, nf, s11, s22
    w = lna.mc_draw_figures(np.stack([draw, draw + 1]))
    assert w["gain"] == [15.0, 16.0] and w["nf_circuit_t"] == pytest.approx([1.3, 2.3])
    assert w["s11"] == [-14.0, -13.0] and w["s22"] == [-11.0, -10.0]


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_yield_reports_the_worst_draw(order):
    samples = {"gain": list(16 + UP[::order]), "nf": list(1 + UP[::order] / 10), "s11": list(-20 + UP[::order]),
               "s22": list(-20 + UP[::order])}
    y = montecarlo.yields("lna", samples)
    assert y["gain"]["worst"] == 17.0 and y["nf"]["worst"] == pytest.approx(1.75)
    assert y["s11"]["worst"] == -12.5


@pytest.mark.parametrize("order", [1, -1])
def test_the_chain_takes_the_worst_of_its_three_frequencies(order):
    """chain.band_worst (measure's reduction of every chain row): the least gain, the greatest NF and the greatest
    supply current over the band points, in either order."""
    fs = [5.2e9, 5.5e9, 5.8e9][::order]
    gains, nfs, idds = [21.0, 23.5, 22.0][::order], [4.1, 3.6, 3.9][::order], [9.8, 9.9, 10.1][::order]
    w = chain.band_worst({f: {"gain_db": g, "idd_ma": i} for f, g, i in zip(fs, gains, idds)}, dict(zip(fs, nfs)))
    assert w == {"gain": 21.0, "nf_max": 4.1, "idd": 10.1}


def _two_tone_points(iip3_lower, iip3_upper):
    """Synthetic two-tone points on exact 1:1 / 3:1 lines with the given intercepts per product."""
    out = []
    for p in (-45.0, -35.0):
        fund = p + 20
        out.append(dict(p_in=p, f1=fund, f2=fund, im3_lower=fund - 2 * (iip3_lower - p),
                        im3_upper=fund - 2 * (iip3_upper - p)))
    return out


@pytest.mark.parametrize("lower_worse", [True, False])
def test_iip3_takes_the_worse_product_and_the_worst_spacing(lower_worse):
    lo, up = (-8.0, -5.0) if lower_worse else (-5.0, -8.0)
    iip3, info = lna.iip3_products(_two_tone_points(lo, up))
    assert iip3 == pytest.approx(-8.0) and info["worse"] == ("lower" if lower_worse else "upper")
    spacings = {"20": _two_tone_points(-7.0, -6.0), "100": _two_tone_points(-3.0, -4.0)}
    if not lower_worse:
        spacings = dict(reversed(list(spacings.items())))
    v, inf = lna.iip3_over_spacings({"points": spacings, "tau": {}, "settle_s": 0, "h_s": 0})
    assert v == pytest.approx(-7.0) and inf["worst_spacing_mhz"] == 20.0


@pytest.mark.parametrize("order", [1, -1])
def test_gain_change_is_the_spread_over_supply_and_temperature(monkeypatch, order):
    vt = [c for c in corners.long_set() if c.process == "typ"]
    gains = dict(zip([c.name for c in vt], (20.0 + np.arange(len(vt)) * 0.25)[::order]))
    monkeypatch.setattr(lna, "sp_run", lambda c, tag="", block_text=None: {"gain_f0": gains[c.name]})
    row, g = lna.gain_change()
    assert row["value"] == pytest.approx(0.25 * (len(vt) - 1)) and g == gains
