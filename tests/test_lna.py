"""LNA block at typical against the spec table, and the planted faults of issue 4:
L_e cut by one turn -> S11 out of spec; input-device emitter count halved (the brief: "NF and IIP3 limits fail") ->
S11 and IIP3 out of spec at the sign-off corners in the sign-off two-tone form, NF worse but inside its limit (held to
what it is, checked against the outside bench of the case c-half-input-device)."""
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex import BUILD, ROOT, corners, faults, spec
from otrex.benches import lna
from conftest import md_table

TYP = corners.get("typ")
ROWS = [r for r in spec.load_table() if r.block == "lna" and r.bench == "lna"]   # lna.yield: the Monte Carlo bench
BLOCK = (lna.BLOCKS / "lna" / "lna.spice").read_text()


def _verdict(rows, tmp_path, name, corner="typ"):
    return faults.verdicts(rows, corner)


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    """The LNA's spiral models come from `make spirals`; a fresh checkout builds them here (short flow)."""
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS) or \
            not (BUILD / "spirals" / "spirals.json").is_file():
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


@pytest.fixture(scope="module")
def typ_rows():
    return lna.measure(TYP)


def test_lna_meets_its_rows_at_typical(typ_rows, tmp_path):
    rows, info = typ_rows
    v = _verdict(rows, tmp_path, "ok")
    # the LNA bench's own per-corner rows (lna.yield is filled by the montecarlo bench, not by lna.measure)
    assert {r.name for r in ROWS if r.corners == "each" and r.bench == "lna"} <= set(v)
    assert all(r["pass"] for r in v.values()), {k: (r["value"], r["status"]) for k, r in v.items()}
    assert abs(info["nf_noise_f0"] - info["nf_sp_f0"]) < 0.1
    # every NF of the bench is referred to T0 = 290 K: ngspice's figure (source at 27 C) through the one conversion
    from otrex.noise import nf_to_t0
    assert info["nf_sp_f0"] == pytest.approx(nf_to_t0(info["nf_sp_f0_circuit_t"], TYP.temp), abs=1e-12)
    assert info["nf_sp_f0"] > info["nf_sp_f0_circuit_t"]
    assert next(r["value"] for r in rows if r["name"] == "nf") == pytest.approx(
        nf_to_t0(info["nf_max_circuit_t"], TYP.temp), abs=1e-12)


def test_iip3_is_the_worse_im3_product_at_the_sign_off_spacing(typ_rows):
    """The bench's IIP3 at typical: two tones at the row's sign-off spacing, settled N_TAU input time constants, both
    IM3 products reported and the worse one taken (issue 14)."""
    rows, info = typ_rows
    tt = info["two_tone"]
    iip3 = next(r["value"] for r in rows if r["name"] == "iip3")
    assert set(tt["spacings"]) == {f"{s / 1e6:g}" for s in lna.SPACINGS}
    per = tt["spacings"][f"{lna.SPACINGS[0] / 1e6:g}"]
    assert iip3 == min(per["iip3_lower"], per["iip3_upper"]) == per["iip3"]
    # the input network's time constant is Q1's base RC (4.9 pF DC block with the ~3 kohm base feed and input)
    assert 5e-9 < tt["tau"]["tau_s"] < 40e-9 and tt["settle_s"] == pytest.approx(lna.N_TAU * tt["tau"]["tau_s"])


def test_planted_fault_l_e_cut_by_one_turn_fails_s11(typ_rows, tmp_path):
    # the fault is caught through S11: the S-parameter bench's rows (its two-tone decks would add ~80 s and no verdict)
    sp = lna.sp_run(TYP, block_text=faults.lna_le_one_turn_less(BLOCK))
    rows = [{"name": n, "corner": TYP.name, "value": sp[n]}
            for n in ("gain", "nf", "s11", "idd", "s22", "s12", "k_min", "mu_min")]
    v = _verdict(rows, tmp_path, "le")
    assert v["s11"]["status"] == "FAIL"
    good = _verdict(typ_rows[0], tmp_path, "le_ref")
    assert good["s11"]["pass"]


# ---- the brief's planted fault: the input device with half its emitters (XQ1C, XQ1D removed: 40 -> 20 emitters)
# The brief: "Emitter count of the input device halved: NF and IIP3 limits fail." Measured through the design's own
# bench in the sign-off form (lna.measure's default: the spec's 20 MHz tone spacing, P_TONES_SIGNOFF_DBM), at the
# corners where the outside bench of the case c-half-input-device measured IIP3 (typ, wcs_lv_hot): lna.s11 and
# lna.iip3 fail there, lna.nf does not - NF gets worse (base resistance doubled, half the collector current, the input
# match moved off the noise match) but by less than the design's margin to 3 dB. No limit is moved and the design is
# not weakened to make NF fail; the README says so. At the case's two bcs corners (S11 and NF only in the case) the
# S-parameter deck alone runs. The unfaulted rows at these sign-off corners are the sign-off bench's own decks
# (served by the result cache in make test), so only the faulted block is simulated here.
HALF_CORNERS = faults.HALF_CORNERS
HALF_SP_CORNERS = faults.HALF_SP_CORNERS
CASE_NAME = "c-half-input-device"
HALF_FIXTURE = ROOT / "tests" / "fixtures" / CASE_NAME / "README.md"
HALF_CASE = Path(os.environ.get("OTREX_CASES", ROOT.parent / "shared" / "cases")) / CASE_NAME / "README.md"
#: agreement with the outside bench (own decks, own post-processing): S11 0.3 dB (port and band sampling of two
#: S-parameter benches; the fault misses -10 dB by 3.6 dB or more), NF 0.05 dB (both referred to 290 K from the same
#: noise sources; the faulted NF is 0.88 dB or more inside 3 dB), IIP3 0.5 dB (two coherent two-tone benches at the
#: same spacing and powers, their own settling and step; the fault is ~1 dB past -8 dBm). Each is well under the
#: factor-2 / sign errors the comparison is there to catch and under the distance of each figure from its limit.
HALF_TOL = {"s11": 0.3, "nf": 0.05, "iip3": 0.5}
HALF_COLUMNS = {"s11": "S11 worst (dB)", "nf": "NF 290 K worst (dB)", "iip3": "IIP3 20 MHz (dBm)"}


def _case_table(text: str) -> dict:
    """{corner: {row: value or None ('not run')}} from the case's markdown table."""
    return {rec["corner"]: {row: (None if rec[col] == "not run" else float(rec[col]))
                            for row, col in HALF_COLUMNS.items()} for rec in md_table(text)}


def test_the_half_input_fixture_is_the_case_verbatim():
    assert HALF_CASE.is_file(), f"the case {HALF_CASE} is not there (OTREX_CASES overrides ../shared/cases)"
    assert HALF_FIXTURE.read_bytes() == HALF_CASE.read_bytes()
    t = _case_table(HALF_FIXTURE.read_text())
    assert set(HALF_CORNERS) | set(HALF_SP_CORNERS) <= set(t)
    assert all(t[c]["iip3"] is not None for c in HALF_CORNERS)
    assert all(t[c]["s11"] is not None and t[c]["nf"] is not None for c in HALF_SP_CORNERS)


@pytest.fixture(scope="module")
def half():
    """The faulted and unfaulted block at the case's corners: full bench (sign-off form) at HALF_CORNERS, the
    S-parameter deck at HALF_SP_CORNERS. -> {corner: (faulted rows, unfaulted rows)}"""
    text = faults.lna_half_input(BLOCK)
    assert text.count("npn13G2 Nx=10") == BLOCK.count("npn13G2 Nx=10") - 2

    def full(w):
        c, t = corners.get(w[0]), w[1]
        return lna.measure(c, block_text=t)[0]          # strict: an unmeasurable IIP3 stops the test, never a FAIL

    def sp_only(w):
        c, t = corners.get(w[0]), w[1]
        sp = lna.sp_run(c, block_text=t)
        return [{"name": n, "corner": c.name, "value": sp[n]} for n in ("gain", "nf", "s11", "idd", "s22")]

    jobs = [(fn, c, t) for fn, cs in ((full, HALF_CORNERS), (sp_only, HALF_SP_CORNERS))
            for c in cs for t in (text, None)]
    with ThreadPoolExecutor(len(jobs)) as ex:       # otrex.spice.slots() bounds the decks running at once
        got = list(ex.map(lambda j: j[0]((j[1], j[2])), jobs))
    out = {}
    for (_, c, t), rows in zip(jobs, got):
        out.setdefault(c, [None, None])[0 if t is not None else 1] = rows
    return {c: tuple(v) for c, v in out.items()}


def _v(rows, name):
    return next(r["value"] for r in rows if r["name"] == name)


def test_planted_fault_half_the_emitters_fails_s11_and_iip3_not_nf(half, tmp_path):
    seen = {}
    for c in HALF_CORNERS:
        bad_rows, good_rows = half[c]
        good, bad = _verdict(good_rows, tmp_path, "half_ref", c), _verdict(bad_rows, tmp_path, "half", c)
        shown = {k: (r["value"], r["status"]) for k, r in bad.items()}
        # the unfaulted block passes every row at the corner
        assert all(r["pass"] for r in good.values()), (c, {k: (r["value"], r["status"]) for k, r in good.items()})
        # the rows the fault makes fail: S11 and, in the sign-off form, IIP3 - both measured numbers past the limit
        assert bad["s11"]["status"] == "FAIL" and bad["iip3"]["status"] == "FAIL", (c, shown)
        # the brief's NF row does not fail: held to what it is - worse than the design's, inside 3 dB
        assert bad["nf"]["pass"] and bad["nf"]["value"] > good["nf"]["value"], (c, shown)
        seen[c] = {n: bad[n]["value"] for n in HALF_COLUMNS}
    for c in HALF_SP_CORNERS:
        bad_rows, good_rows = half[c]
        good, bad = _verdict(good_rows, tmp_path, "half_ref", c), _verdict(bad_rows, tmp_path, "half", c)
        assert good["s11"]["pass"] and good["nf"]["pass"]
        assert bad["s11"]["status"] == "FAIL" and bad["nf"]["pass"], (c, bad["s11"], bad["nf"])
        assert bad["nf"]["value"] > good["nf"]["value"]
        seen[c] = {"s11": bad["s11"]["value"], "nf": bad["nf"]["value"]}
    # against the outside bench of the case (its table, read from the committed copy)
    case = _case_table(HALF_FIXTURE.read_text())
    off = {(c, n): (v, case[c][n]) for c, per in seen.items() for n, v in per.items()
           if case[c][n] is None or abs(v - case[c][n]) > HALF_TOL[n]}
    assert not off, f"(corner, row): (this bench, the case) beyond {HALF_TOL}: {off}"


def test_the_faults_flow_reports_which_rows_the_half_input_fault_fails(half):
    """The `faults` flow's judgement and report (otrex.faults.collect / report) on the measured rows: per row which
    corners fail, and the brief's NF row named as not failing, with its worst value."""
    measured = {}
    for c in HALF_CORNERS:
        measured[("lna_half_input", c)], measured[("design", c)] = half[c]
    res = faults.collect(",".join(HALF_CORNERS), list(HALF_CORNERS), measured, lna.SPACINGS, lna.P_TONES_SIGNOFF_DBM)
    fails = faults.failing(res, "lna_half_input")
    assert fails["s11"] == list(HALF_CORNERS) and fails["iip3"] == list(HALF_CORNERS) and fails["nf"] == []
    assert all(not v for v in faults.failing(res, "design").values())
    text = faults.report(res)
    nf_worst = max(_v(half[c][0], "nf") for c in HALF_CORNERS)
    assert f"Rows that fail: s11 (2/2), iip3 (2/2)." in text
    assert f"**Not failing, against the brief:** nf (worst {nf_worst:.2f} dB, limit 3)" in text
    assert "Failing as the brief says: iip3." in text and "IIP3 at 20 MHz tone spacing" in text


def test_iip3_slope_check_rejects_compressed_points():
    pts = [{"p_in": -20.0, "fund": 0.0, "im3": -40.0}, {"p_in": -15.0, "fund": 3.0, "im3": -30.0}]
    with pytest.raises(lna.BenchError, match="slopes"):
        lna.iip3_from(pts)


def test_stability_factors_of_a_known_network():
    import numpy as np
    # a matched attenuator (S11 = S22 = 0, S21 = S12 = 0.5) is unconditionally stable: K = (1 + 0.0625)/0.5
    s = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, mu = lna.stability(s)
    assert k[0] == pytest.approx((1 + 0.0625) / 0.5) and mu[0] == pytest.approx(1 / 0.25)
    # an active unilateral-ish network with |S22| > 1 is not
    s = np.array([[[0.2, 0.1], [3.0, 1.1]]], dtype=complex)
    assert lna.stability(s)[1][0] < 1


def test_lna_current_counts_its_own_bias_branches(typ_rows):
    """lna.idd = the LNA's supply + the bias cell's LNA-only branches (replica units, follower, cascode reference):
    more than the LNA alone, less than the LNA plus the whole bias cell."""
    sp = typ_rows[1]["sp"]
    assert 0.15 < sp["idd_lna_branches_of_bias"] < sp["idd_bias_cell"]
    assert sp["idd"] == pytest.approx(sp["idd_lna"] + sp["idd_lna_branches_of_bias"], rel=1e-9)


def test_bench_biases_from_the_real_cell_with_a_nodeset():
    net = lna.netlist(TYP, lna.PORTS)
    assert "otrex_bias" in net and ".nodeset" in net and "v(xbias.na)=" in net


def test_a_fault_that_no_longer_fits_the_block_says_so():
    with pytest.raises(faults.FaultError, match="input device was resized"):
        faults.lna_half_input(BLOCK.replace("XQ1C c1 b e vss npn13G2 Nx=10", "XQ1C c1 b e vss npn13G2 Nx=8"))


def test_unmeasurable_iip3_is_a_failure_not_a_pass():
    rows = [{"name": "iip3", "corner": "typ", "value": float("nan")}, {"name": "s11", "corner": "typ", "value": -20.0}]
    v = faults.verdicts(rows, "typ")
    assert v["iip3"]["status"] == "not a number" and not v["iip3"]["pass"] and v["s11"]["pass"]


def test_two_tone_past_the_kit_rating_fails_iip3_in_a_fault_run(monkeypatch):
    """Planted: the two-tone decks raise the kit's SOA warning (as the L_e-less fault does at bcs/2.0 V/-40 C).
    The design's bench stops on it; a fault run reports iip3 as NaN with the warning - the spec check fails it."""
    from otrex import spice
    sp = dict(gain=20.0, nf=1.2, s11=-12.0, idd=4.0, s22=-12.0, s12=-50.0, k_min=5.0, mu_min=1.5, nf_f0=1.2,
              nfmin_f0=1.1, gain_f0=20.0)
    monkeypatch.setattr(lna, "sp_run", lambda c, block_text=None: sp)
    monkeypatch.setattr(lna, "noise_run", lambda c, block_text=None: 1.2)

    def over(c, block_text=None, spacings=None, powers=None):
        raise spice.SOAError("deck: kit safe-operating-area warning: |Vce|=1.603 has exceeded Vce_max=1.6")
    monkeypatch.setattr(lna, "spice_two_tone", over)
    with pytest.raises(spice.SOAError):
        lna.measure(TYP)
    rows, info = lna.measure(TYP, iip3_strict=False)
    iip3 = [r for r in rows if r["name"] == "iip3"][0]
    assert math.isnan(iip3["value"]) and "kit rating" in info["iip3_error"]
    v = faults.verdicts(rows, "typ")
    assert not v["iip3"]["pass"] and v["iip3"]["status"] == "not a number"
