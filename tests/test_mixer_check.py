"""Issue 36 (mixer): every row the mixer bench reports (conv_gain, lo_to_rf, lo_to_if, idd) is compared with an
independent simulation (blocks/mixer/check.py: its own deck, analysis settings, drive and post-processing, the same
Monte Carlo draws), tightly enough that the best draw for the worst (min for max), a factor of 2 or a swapped sense
fails; and the sign-off's rows are held to an outside bench.

The outside bench is the checker's case c-mixer-worst-draw (tests/fixtures/c-mixer-worst-draw/README.md, a verbatim
copy of ../shared/cases/c-mixer-worst-draw/README.md): the worst and the best of the 20 draws (seeds 1000 ... 1019)
of LO->IF and LO->RF at typical, wcs 1.6 V 125 C and bcs 2.0 V -40 C.

The tests read the sign-off's results (build/results/mixer.json, mixer_pex.json: make test runs the sign-off first);
a checkout without them builds them here with the sign-off's own commands. The check's decks are the ones the
sign-off's crosscheck step ran (the result cache, otrex.spice, gives them back)."""
import hashlib
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from otrex import BUILD, ROOT, corners, crosscheck, signoff
from otrex.benches import mixer
from conftest import md_table

CASE_NAME = "c-mixer-worst-draw"
FIXTURE = ROOT / "tests" / "fixtures" / CASE_NAME / "README.md"
CASE = Path(os.environ.get("OTREX_CASES", ROOT.parent / "shared" / "cases")) / CASE_NAME / "README.md"
RESULTS = BUILD / "results"
chk = crosscheck.load("mixer")
FEED = ("lo_to_rf", "lo_to_if")


# ------------------------------------------------------------------------------- the sign-off's results
def _holds(bench: str) -> dict | None:
    """build/results/<bench>.json when it holds every sign-off corner of the bench, else None."""
    try:
        d = json.loads((RESULTS / f"{bench}.json").read_text())
    except (OSError, ValueError):
        return None
    return d if set(corners.signoff_corners(bench)) <= set(d.get("corners", [])) else None


@pytest.fixture(scope="module")
def results() -> dict:
    """The schematic bench's sign-off results (`python -m otrex.benches --corners signoff --short --only mixer`, the
    sign-off's benches step, when missing)."""
    if _holds("mixer") is None:
        from otrex.benches.__main__ import main
        assert main(["--corners", "signoff", "--short", "--only", "mixer"]) == 0
    return _holds("mixer")


@pytest.fixture(scope="module")
def results_pex() -> dict:
    """The extracted mixer's sign-off results and netlist (the sign-off's layout and extracted steps, when
    missing)."""
    d = _holds("mixer_pex")
    if d is None or not chk.PEX_NETLIST.is_file():
        from otrex.benches.__main__ import main
        from otrex.layout import load_block_script
        assert load_block_script("mixer").main(["--only", "layout"]) == 0
        assert main(["--corners", "signoff", "--only", "mixer_pex"]) == 0
        d = _holds("mixer_pex")
    return d


def _simulate_all(data: dict, text: str | None = None) -> dict:
    n = chk.draws_of(data, "mixer")
    cs = list(data["corners"])
    with ThreadPoolExecutor(len(cs)) as ex:          # otrex.spice.slots() bounds the decks running at once
        return dict(zip(cs, ex.map(lambda c: chk.simulate(corners.get(c), n, text), cs)))


@pytest.fixture(scope="module")
def check_sims(results) -> dict:
    """The check's simulation at every corner of mixer.json (the sign-off's crosscheck step ran the same decks)."""
    return _simulate_all(results)


@pytest.fixture(scope="module")
def check_sims_pex(results_pex) -> dict:
    return _simulate_all(results_pex, chk.extracted_text(results_pex))


def _reported(data: dict) -> dict:
    return crosscheck.reported_rows(data)


# ------------------------------------------------------------------------------- the outside bench's table
COLUMNS = {("lo_to_if", "worst"): "worst LO->IF (dBm)", ("lo_to_rf", "worst"): "worst LO->RF (dBm)",
           ("lo_to_if", "best"): "best LO->IF (dBm)", ("lo_to_rf", "best"): "best LO->RF (dBm)"}


def _corner_of(label: str) -> str:
    """The sign-off corner a case row names: 'typ', or '<process> <vdd> V <temp> C' (spec/corners.toml)."""
    t = label.split()
    if len(t) == 1:
        return corners.get(t[0]).name
    assert len(t) == 5 and t[2] == "V" and t[4] == "C", label
    hit = [c.name for c in corners.corner_set("signoff")
           if c.process == t[0] and c.vdd == float(t[1]) and c.temp == float(t[3])]
    assert len(hit) == 1, (label, hit)
    return hit[0]


def _case() -> dict:
    """{corner name: {(row, worst|best): dBm}} from the case's table."""
    return {_corner_of(r["corner"]): {k: float(r[col].replace("−", "-")) for k, col in COLUMNS.items()}
            for r in md_table(FIXTURE.read_text())}


def test_the_fixture_is_the_case_verbatim():
    assert CASE.is_file(), f"the case {CASE} is not there (OTREX_CASES overrides ../shared/cases)"
    assert FIXTURE.read_bytes() == CASE.read_bytes()
    assert set(_case()) == {"typ", "wcs_lv_hot", "bcs_hv_cold"}


def test_the_signed_off_rows_are_the_worst_draws_of_the_case(results):
    """The case's Expected: mixer.lo_to_if and mixer.lo_to_rf (schematic) at its three corners equal its worst
    columns within 0.1 dB - and are not within 0.1 dB of its best columns (what min for max reports)."""
    rep = _reported(results)
    seen = 0
    for c, cols in _case().items():
        for row in FEED:
            got = rep[c][row]
            assert abs(got - cols[(row, "worst")]) <= 0.1, (c, row, got, cols[(row, "worst")])
            assert abs(got - cols[(row, "best")]) > 0.1, (c, row, got, cols[(row, "best")])
            seen += 1
    assert seen == 6


def test_the_check_reproduces_the_outside_bench(check_sims):
    """The check's own worst draw at the case's corners within the check's tolerance of the case's worst columns; its
    best draw within 0.1 dB (LO->IF) and 1.5 dB (LO->RF) of the best columns: the same population of draws. The best
    LO->RF draw is a -100 dBm line, 30 dB under the worst, where the windows' lengths and time steps of the three
    benches move it by up to 1.3 dB (measured: typ -101.36 / -102.19, wcs 1.6 V 125 C -98.54 / -99.82 dBm)."""
    for c, cols in _case().items():
        f, b = check_sims[c]["figures"], check_sims[c]["best"]
        for row in FEED:
            tol = chk.TOLERANCE[row].allowed(f[row])
            assert abs(f[row] - cols[(row, "worst")]) <= tol, (c, row, f[row], cols[(row, "worst")], tol)
            assert abs(b[row] - cols[(row, "best")]) <= (0.1 if row == "lo_to_if" else 1.5), (c, row, b[row])


# ------------------------------------------------------------------------- the check against the bench
def test_the_signed_off_rows_agree_with_the_check(results, check_sims):
    recs = []
    for c, sim in check_sims.items():
        recs += chk.compare(_reported(results)[c], sim["figures"], c, "schematic")
    assert len(recs) == len(results["corners"]) * 4 and len(results["corners"]) == 7
    assert all(r["ok"] for r in recs), "\n".join(crosscheck.message(r) for r in recs if not r["ok"])


def _best_reported(data: dict, c: str, row: str) -> float:
    """The bench's least leaking draw at corner c (extra.per_corner: what rows_of with min reports)."""
    return data["extra"]["per_corner"][c][f"mc_{row}_dbm"]["min"]


@pytest.mark.parametrize("row", FEED)
def test_the_best_draw_for_the_worst_fails_the_check(results, check_sims, row):
    """Min for max at every sign-off corner: the bench's best draw reported for the row fails exactly that row, with
    row, corner and both values in the message."""
    for c, sim in check_sims.items():
        best = _best_reported(results, c, row)
        recs = chk.compare(dict(_reported(results)[c], **{row: best}), sim["figures"], c, "schematic")
        bad = [r for r in recs if not r["ok"]]
        assert [r["row"] for r in bad] == [f"mixer.{row}"], (c, [crosscheck.message(r) for r in bad])
        assert f"mixer.{row} at {c} (schematic): reported {best:.4g}, independent" in crosscheck.message(bad[0])


def test_both_rows_slipped_fail_both(results, check_sims):
    c = "typ"
    rep = dict(_reported(results)[c], **{row: _best_reported(results, c, row) for row in FEED})
    assert [r["row"] for r in chk.compare(rep, check_sims[c]["figures"], c, "schematic") if not r["ok"]] == \
        ["mixer.lo_to_rf", "mixer.lo_to_if"]


def _factors(row: str) -> list:
    """A factor of 2 either way: 6.02 dB on a voltage ratio (the gain; the feedthrough's line amplitude), 3.01 dB on
    a power (the feedthrough in dBm), x2 and /2 on the current."""
    if row == "idd":
        return [lambda v: 2 * v, lambda v: v / 2]
    steps = [6.02, -6.02] + ([3.01, -3.01] if row in FEED else [])
    return [lambda v, d=d: v + d for d in steps]


@pytest.mark.parametrize("row", chk.ROWS)
def test_a_factor_of_two_fails_the_check(results, check_sims, row):
    for c, sim in check_sims.items():
        for f in _factors(row):
            rep = _reported(results)[c]
            recs = chk.compare(dict(rep, **{row: f(rep[row])}), sim["figures"], c, "schematic")
            assert [r["row"] for r in recs if not r["ok"]] == [f"mixer.{row}"], (c, row)


@pytest.mark.parametrize("row", chk.ROWS)
@pytest.mark.parametrize("side", [1, -1])
def test_each_tolerance_passes_just_inside_and_fails_just_past(check_sims, gate, row, side):
    """The check's agreement gate per row, each side of the check's value at typical: 0.9 x the tolerance away
    passes, 1.1 x fails."""
    ind = check_sims["typ"]["figures"]
    tol = chk.TOLERANCE[row].allowed(ind[row])
    seen = {}
    for name, k in (("inside", 0.9), ("past", 1.1)):
        v = ind[row] + side * k * tol
        seen[name] = (f"{v:.5g}", chk.compare({row: v}, ind, "typ", "schematic", rows=(row,))[0]["ok"])
    gate(f"mixer independent check mixer.{row} ({'above' if side > 0 else 'below'} the check's value)",
         f"{'+' if side > 0 else '-'}{tol:.3g}", *seen["inside"], *seen["past"])


def test_the_gap_between_the_worst_and_the_best_draw_exceeds_each_tolerance(check_sims):
    """Why the feedthrough tolerances catch min for max: at every sign-off corner the worst and the best of the draws
    lie more than 10 x the tolerance apart (measured on the check's own draws: 13 dB and more)."""
    for c, sim in check_sims.items():
        for row in FEED:
            gap = sim["figures"][row] - sim["best"][row]
            assert gap > 10 * chk.TOLERANCE[row].allowed(sim["figures"][row]), (c, row, gap)


def test_the_check_draws_are_the_bench_s(check_sims):
    """The check runs the bench's population of draws: at typical, draw by draw (seed s against seed s), LO->IF
    within 0.05 dB and LO->RF within 0.2 dB where it is above -80 dBm (within 1.5 dB below, the lines nearest the
    numerical floor of the two windows), and the worst draw of each row has the same seed. The bench's decks are the
    sign-off's (result cache)."""
    m = mixer.measure("typ", mc_runs=len(check_sims["typ"]["draws"]), tag="tmixchk", with_soa=False)
    bench = {d["seed"]: d for d in m["mc"]}
    mine = {d["seed"]: d for d in check_sims["typ"]["draws"]}
    assert sorted(bench) == sorted(mine) == list(range(chk.SEED0, chk.SEED0 + 20))
    for s, d in mine.items():
        assert abs(d["lo_to_if"] - bench[s]["lo_to_if_dbm"]) <= 0.05, (s, d, bench[s])
        lim = 0.2 if d["lo_to_rf"] > -80 else 1.5
        assert abs(d["lo_to_rf"] - bench[s]["lo_to_rf_dbm"]) <= lim, (s, d, bench[s])
    for row in FEED:
        assert max(mine, key=lambda s: mine[s][row]) == max(bench, key=lambda s: bench[s][f"{row}_dbm"]), row
    # the spread is real (a deck whose draws did not change would give one value 20 times)
    assert np.std([d["lo_to_if"] for d in mine.values()]) > 1.0


def test_the_bench_with_the_slip_reports_the_best_draw_and_fails_the_check(check_sims, monkeypatch):
    """The issue's input through the bench itself: rows_of with the feedthrough rows' sense flipped (min for max)
    reports the case's best columns at typical (-60.11 / -102.24 dBm by the issue; within 0.1 dB of the case's
    -60.11 / -102.19 for LO->IF, 0.1 dB of the issue's LO->RF), and the check fails both rows."""
    m = mixer.measure("typ", mc_runs=len(check_sims["typ"]["draws"]), tag="tmixchk", with_soa=False)
    for row in FEED:
        monkeypatch.setitem(mixer.KIND, row, "min")
    rep = {r["name"]: r["value"] for r in mixer.rows_of(m)}
    assert abs(rep["lo_to_if"] - _case()["typ"][("lo_to_if", "best")]) <= 0.1
    assert abs(rep["lo_to_rf"] - (-102.24)) <= 0.1
    recs = chk.compare(rep, check_sims["typ"]["figures"], "typ", "schematic")
    assert [r["row"] for r in recs if not r["ok"]] == ["mixer.lo_to_rf", "mixer.lo_to_if"]


# ------------------------------------------------------------------------- the sign-off's command on a file
def test_check_bench_on_a_results_file(results, check_sims, tmp_path):
    """check_bench (what `python -m otrex.crosscheck --only mixer` runs per results file) on a copy of two corners of
    the sign-off's mixer.json: the landed rows pass; the best draw for the worst, a NaN, a missing row, a row written
    twice or a file without its draw count fail."""
    cs = ["typ", "bcs_hv_cold"]
    keep = dict(results, corners=cs, rows=[r for r in results["rows"] if r["corner"] in cs])

    def run(doc):
        (tmp_path / "mixer.json").write_text(json.dumps(doc))
        return chk.check_bench("mixer", tmp_path)
    recs = run(keep)
    assert len(recs) == 8 and all(r["ok"] for r in recs), [crosscheck.message(r) for r in recs if not r["ok"]]
    slip = [dict(r, value=_best_reported(results, r["corner"], r["name"])) if r["name"] in FEED else r
            for r in keep["rows"]]
    bad = [r for r in run(dict(keep, rows=slip)) if not r["ok"]]
    assert sorted((r["row"], r["corner"]) for r in bad) == sorted((f"mixer.{n}", c) for n in FEED for c in cs)
    nan = [dict(r, value=float("nan")) if r["name"] == "idd" and r["corner"] == "typ" else r for r in keep["rows"]]
    assert [(r["row"], r["corner"]) for r in run(dict(keep, rows=nan)) if not r["ok"]] == [("mixer.idd", "typ")]
    gone = [r for r in keep["rows"] if not (r["name"] == "conv_gain" and r["corner"] == "bcs_hv_cold")]
    assert [(r["row"], r["why"]) for r in run(dict(keep, rows=gone)) if not r["ok"]] == [("mixer.conv_gain", "missing")]
    twice = keep["rows"] + [dict(r, value=_best_reported(results, "typ", "lo_to_if")) for r in keep["rows"]
                            if r["name"] == "lo_to_if" and r["corner"] == "typ"]
    bad = [r for r in run(dict(keep, rows=twice)) if not r["ok"]]
    assert [(r["row"], r["why"]) for r in bad] == [("mixer.lo_to_if", "written 2 times")]
    with pytest.raises(crosscheck.CheckError, match="mc_runs_per_corner"):
        run(dict(keep, extra={k: v for k, v in keep["extra"].items() if k != "mc_runs_per_corner"}))
    # a corner the corner table does not know: a failed record naming it, not a pass
    bad = run(dict(keep, corners=cs + ["nocorner"]))
    assert [(r["row"], r["corner"]) for r in bad if not r["ok"]] == [("mixer.*", "nocorner")]


def test_the_sign_off_command_fails_on_a_missing_results_file(tmp_path, capsys):
    """`python -m otrex.crosscheck --only mixer` on a results folder without the files: exit 1 naming them."""
    assert crosscheck.main(["--results", str(tmp_path), "--only", "mixer", "--out", str(tmp_path / "o")]) == 1
    err = capsys.readouterr().err
    assert "mixer.json" in err and "mixer_pex.json" in err


def test_the_sign_off_runs_the_check_on_both_netlists():
    assert "mixer" in crosscheck.check_files()
    assert chk.BENCHES == ("mixer", "mixer_pex") and set(chk.ROWS) == {"conv_gain", "lo_to_rf", "lo_to_if", "idd"}
    assert all(chk.TOLERANCE[r].why for r in chk.ROWS)
    names = [n for n, _ in signoff.STEPS + [signoff.SPEC]]
    assert names.index("extracted") < names.index("crosscheck") < names.index("spec")
    assert dict(signoff.STEPS)["crosscheck"] == ["-m", "otrex.crosscheck"]


def test_the_check_is_its_own():
    """The check reads neither the bench's deck nor its Python: its deck is tb_mixer_check.spice, it imports no
    otrex.benches module, and the conditions it shares with the bench (the bias law, the seeds, the tones) are the
    README's definitions, equal here."""
    src = (ROOT / "blocks" / "mixer" / "check.py").read_text()
    assert "otrex.benches" not in src and "import mixer" not in src and "TB = BLOCKS / \"mixer\" / \"tb_mixer_check.spice\"" in src
    deck = chk.netlist(corners.get("typ"), chk.RF_EMF)
    incl = [ln.split()[1] for ln in deck.splitlines() if ln.lower().startswith(".include")]
    assert incl == [str(chk.NETLIST)] and "XMIX" in deck and "otrex_mixer_check_replica" in deck
    for c in corners.corner_set("signoff"):
        assert chk.i_bias(c) == pytest.approx(mixer.i_ref(c), rel=1e-12)
    assert chk.SEED0 == mixer.SEED0 and (chk.F_RF, chk.F_LO, chk.F_IF) == (mixer.F_RF, mixer.F_LO, mixer.F_IF)
    assert 4 * chk.LO_SIDE == mixer.LO_VPP and (chk.R_RF, chk.R_IF) == (mixer.R_SRC, mixer.R_IF)


def test_the_extracted_netlist_must_be_the_one_measured(tmp_path):
    f = tmp_path / "x_pex.spice"
    f.write_text("* an extracted netlist\n")
    good = {"extra": {"extraction": {"netlist_sha1": hashlib.sha1(f.read_text().encode()).hexdigest()}}}
    assert chk.extracted_text(good, f) == f.read_text()
    with pytest.raises(crosscheck.CheckError, match="is not the netlist"):
        chk.extracted_text({"extra": {"extraction": {"netlist_sha1": "0" * 40}}}, f)
    with pytest.raises(crosscheck.CheckError, match="missing"):
        chk.extracted_text(good, tmp_path / "none.spice")


# ------------------------------------------------------------------------------------- after extraction
def test_the_extracted_rows_agree_with_the_check_and_their_slips_fail(results_pex, check_sims_pex):
    """mixer_pex.json at its sign-off corners against the check on the same extracted netlist: every row agrees; the
    check's own best draw reported for a feedthrough row (min for max), or a factor of 2 on any row, fails it."""
    rep = _reported(results_pex)
    assert set(check_sims_pex) == set(corners.signoff_corners("mixer_pex"))
    for c, sim in check_sims_pex.items():
        recs = chk.compare(rep[c], sim["figures"], c, "extracted")
        assert all(r["ok"] for r in recs), [crosscheck.message(r) for r in recs if not r["ok"]]
        for row in FEED:
            bad = chk.compare(dict(rep[c], **{row: sim["best"][row]}), sim["figures"], c, "extracted")
            assert [r["row"] for r in bad if not r["ok"]] == [f"mixer.{row}"], (c, row)
        for row in chk.ROWS:
            for f in _factors(row):
                bad = chk.compare(dict(rep[c], **{row: f(rep[c][row])}), sim["figures"], c, "extracted")
                assert [r["row"] for r in bad if not r["ok"]] == [f"mixer.{row}"], (c, row)


# --------------------------------------------------------------------------------- the check's own parts
@pytest.mark.parametrize("order", [1, -1])
def test_the_check_reduction_takes_the_greatest_leakage(order):
    rf = [-90.0, -71.5, -100.0, -80.25, -95.0]
    if_ = [-55.0, -60.0, -44.75, -52.0, -58.5]
    draws = [{"seed": 1000 + k, "lo_to_rf": a, "lo_to_if": b} for k, (a, b) in enumerate(zip(rf, if_))][::order]
    f = chk.figures({"conv_gain": 10.4, "idd": 3.15}, draws)
    assert f["lo_to_rf"] == -71.5 and f["lo_to_if"] == -44.75
    b = chk.best(draws)
    assert b["lo_to_rf"] == -100.0 and b["lo_to_if"] == -60.0
    assert chk.SENSE == {"lo_to_rf": "greatest", "lo_to_if": "greatest"}
    with pytest.raises(crosscheck.CheckError):
        chk.figures({"conv_gain": 10.4, "idd": 3.15}, [])


def test_the_check_lines_of_known_waveforms():
    """The check's post-processing on sines it knows: a 1 GHz IF line of 0.1 V differential from a 10 mV EMF is
    20 log10(0.1 / 0.005) = 26.02 dB; a 4.5 GHz line of 1 mV at the RF port is 10 log10(1e-6 / 100 / 1e-3) = -50 dBm;
    the supply's DC line is its mean."""
    class R:
        deck = "synthetic"
        def __init__(self, t, v):
            self.t, self.v = t, v
        def vec(self, raw, n):
            return self.t if n == "time" else self.v[n]
    t = chk.T_START + np.arange(chk.N_WIN + 1) * chk.T_STEP
    w = 2 * np.pi * t
    v = {"v(ifp)": 0.05 * np.sin(w * chk.F_IF + 0.3) + 1.5 + 0.01 * np.sin(w * chk.F_LO),
         "v(ifn)": -0.05 * np.sin(w * chk.F_IF + 0.3) + 1.5,
         "v(rfin)": 1e-3 * np.cos(w * chk.F_LO) + 1e-4 * np.sin(w * chk.F_RF),
         "i(vcc)": -3.2e-3 + 1e-4 * np.sin(w * chk.F_LO * 2)}
    s = chk.lines(R(t, v), "x")
    nom = chk.nominal_figures(s, 0.01)
    assert nom["conv_gain"] == pytest.approx(20 * math.log10(0.1 / 0.005), abs=1e-9)
    assert nom["idd"] == pytest.approx(3.2, abs=1e-9)
    d = chk.draw_figures(s)
    assert d["lo_to_rf"] == pytest.approx(-50.0, abs=1e-9)
    assert d["lo_to_if"] == pytest.approx(10 * math.log10(0.01 ** 2 / 4000 / 1e-3), abs=1e-9)
    with pytest.raises(crosscheck.CheckError, match="not on the recorded grid"):
        chk.lines(R(t + 1e-10, v), "x")
