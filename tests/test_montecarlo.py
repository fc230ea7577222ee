"""Long-form Monte Carlo (otrex.montecarlo): the yield verdict reads the spec table and can fail; a NaN or a short
sample is an error; the LNA's mismatch draws are really on (a spread) and reproducible with the same seeds."""
import math

import pytest

from otrex import corners, montecarlo, spec
from otrex.benches import lna


def _lims(block):
    return {r.name: r for r in spec.load_table() if r.block == block}


def test_yield_counts_runs_against_the_limits_in_force():
    lim = _lims("lna")
    good = {"gain": [lim["gain"].limit + 3] * 4, "nf": [lim["nf"].limit - 1] * 4,
            "s11": [lim["s11"].limit - 3] * 4, "s22": [lim["s22"].limit - 3] * 4}
    y = montecarlo.yields("lna", good)
    assert y["joint_yield"] == 1.0
    # planted fault: one run of four with its NF just past the limit
    bad = {**good, "nf": good["nf"][:3] + [lim["nf"].limit + 0.01]}
    y = montecarlo.yields("lna", bad)
    assert y["nf"]["yield"] == 0.75 and y["joint_yield"] == 0.75 and y["gain"]["yield"] == 1.0


@pytest.mark.parametrize("broken", ["nan", "short"])
def test_an_unreadable_sample_is_an_error(broken):
    s = {"lo_to_rf_dbm": [-70.0, -71.0], "lo_to_if_dbm": [-45.0, -44.0]}
    s["lo_to_if_dbm"] = [-45.0, math.nan] if broken == "nan" else [-45.0]
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.yields("mixer", s)


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    from otrex import BUILD
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS):
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


def test_lna_mismatch_draws_spread_and_repeat():
    typ = corners.get("typ")
    a = lna.monte_carlo(2, typ, seed0=1)
    b = lna.monte_carlo(1, typ, seed0=1)
    assert a["i_lna_ma"][0] != pytest.approx(a["i_lna_ma"][1], rel=1e-4)      # mismatch is on
    assert b["i_lna_ma"][0] == pytest.approx(a["i_lna_ma"][0], rel=1e-9)      # same seed, same draw
    assert b["gain"][0] == pytest.approx(a["gain"][0], abs=1e-6)
    # the NF samples are referred to T0 = 290 K by the bench's one conversion (27 C: a little above ngspice's figure)
    from otrex.noise import nf_to_t0
    for nf, nf_t in zip(a["nf"], a["nf_circuit_t"]):
        assert nf == pytest.approx(nf_to_t0(nf_t, typ.temp), abs=1e-12) and nf > nf_t


# ----------------------------------------- every draw reduction on unequal inputs, in both orders (issue 36)
#: offsets from a row's limit, on its passing side (+) and its failing side (-), unequal and unsorted; 0.0 is a draw
#: exactly on the limit, which meets it (>= for a "min" row, <= for a "max" row, as the spec check judges)
OFFSETS = [2.5, -0.75, 0.0, 4.0, -3.0, 1.0]


def _samples_of(block, row_name, offsets):
    """Draws of one row at limit + offset on its passing side for a "min" row (value above) and for a "max" row
    (value below): a positive offset meets the limit, a negative one does not."""
    r = _lims(block)[row_name]
    return [r.limit + o if r.kind == "min" else r.limit - o for o in offsets]


def _passing(block, row_name, n):
    r = _lims(block)[row_name]
    return [r.limit + 5.0 if r.kind == "min" else r.limit - 5.0] * n


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("block", list(montecarlo.YIELD_ROWS))
def test_each_yield_row_counts_its_draws_and_reports_the_worst_one(block, order):
    """Per row of every block's yield (otrex.montecarlo.yields, the function the montecarlo step runs): the count of
    draws that meet the limit, the worst draw at the end of the row's kind (the least of a "min" row, the greatest of
    a "max" row: spec.worst) - on draws on both sides of the limit, in both orders. A yield that compared the other
    way, or counted the limit itself as failing, or a worst that took the best draw, fails here."""
    offs = OFFSETS[::order]
    names = montecarlo.YIELD_ROWS[block]
    for sample, row_name in names.items():
        s = {k: _passing(block, r, len(offs)) for k, r in names.items()}
        s[sample] = _samples_of(block, row_name, offs)
        y = montecarlo.yields(block, s)
        r = _lims(block)[row_name]
        assert y[row_name]["yield"] == pytest.approx(4 / 6), (block, row_name, y[row_name])
        assert y["joint_yield"] == pytest.approx(4 / 6)
        worst = r.limit - 3.0 if r.kind == "min" else r.limit + 3.0
        assert y[row_name]["worst"] == pytest.approx(worst), (block, row_name, y[row_name])
        assert y[row_name]["kind"] == r.kind and y[row_name]["limit"] == r.limit


@pytest.mark.parametrize("order", [1, -1])
def test_the_joint_yield_counts_a_draw_that_fails_two_rows_once(order):
    """LNA draws: draw 2 fails gain and NF, draw 4 fails S11 only (of six): joint 4/6, not 3/6 or 5/6; mixer draws:
    one fails LO-RF, another LO-IF: 4/6."""
    lim = _lims("lna")
    s = {k: _passing("lna", r, 6) for k, r in montecarlo.YIELD_ROWS["lna"].items()}
    s["gain"][1] = lim["gain"].limit - 0.01
    s["nf"][1] = lim["nf"].limit + 0.01
    s["s11"][3] = lim["s11"].limit + 0.01
    y = montecarlo.yields("lna", {k: v[::order] for k, v in s.items()})
    assert y["joint_yield"] == pytest.approx(4 / 6)
    assert (y["gain"]["yield"], y["nf"]["yield"], y["s11"]["yield"], y["s22"]["yield"]) == \
        pytest.approx((5 / 6, 5 / 6, 5 / 6, 1.0))
    m = _lims("mixer")
    s = {"lo_to_rf_dbm": [m["lo_to_rf"].limit - 5] * 6, "lo_to_if_dbm": [m["lo_to_if"].limit - 5] * 6}
    s["lo_to_rf_dbm"][0] = m["lo_to_rf"].limit + 1
    s["lo_to_if_dbm"][5] = m["lo_to_if"].limit + 1
    y = montecarlo.yields("mixer", {k: v[::order] for k, v in s.items()})
    assert y["joint_yield"] == pytest.approx(4 / 6)
    assert y["lo_to_rf"]["worst"] == m["lo_to_rf"].limit + 1 and y["lo_to_if"]["worst"] == m["lo_to_if"].limit + 1


@pytest.mark.parametrize("order", [1, -1])
def test_the_bias_deviation_is_from_the_median_on_both_sides(order):
    """montecarlo.bias_deviation_pct (the bias row's sample): |I / median - 1| in %, the draws above and below the
    median alike, in draw order; with the drift row's limit (10 %) one draw 12 % high and one 11 % low fail."""
    il = [1.00, 1.12, 0.95, 1.02, 0.89, 1.04, 0.98][::order]
    nom, dev = montecarlo.bias_deviation_pct(il)
    assert nom == pytest.approx(1.00)
    assert dev == pytest.approx([100 * abs(x - 1.0) for x in il])
    y = montecarlo.yields("bias", {"ilna_dev_pct": dev})
    assert y["drift"]["yield"] == pytest.approx(5 / 7) and y["drift"]["worst"] == pytest.approx(12.0)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.bias_deviation_pct([1.0, math.nan])
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.bias_deviation_pct([])


@pytest.mark.parametrize("order", [1, -1])
def test_the_yield_rows_the_spec_check_judges(order):
    """results_doc (build/results/montecarlo.json) -> the spec check: one yield row per block, in %, judged >= 95:
    19 of 20 draws meeting the rows passes, 18 of 20 fails - whichever draws fail."""
    lim = _lims("lna")
    rows = {r.block: r for r in spec.load_table() if r.name == "yield"}
    verdicts = {}
    for n_bad in (1, 2):
        s = {k: _passing("lna", r, 20) for k, r in montecarlo.YIELD_ROWS["lna"].items()}
        for i in range(n_bad):
            s["s22"][(3 + 7 * i) * order % 20] = lim["s22"].limit + 0.5
        res = {"corner": "typ", "runs": 20}
        for b in montecarlo.BLOCKS:
            res[b] = {"yield": montecarlo.yields("lna", s) if b == "lna" else {"joint_yield": 1.0}}
        doc = montecarlo.results_doc(res)
        got = {r["block"]: r["value"] for r in doc["rows"]}
        assert got["lna"] == pytest.approx(100 * (20 - n_bad) / 20)
        j = spec._judge(rows["lna"], {}, doc, "typ")
        verdicts[n_bad] = j["status"]
    assert verdicts == {1: "pass", 2: "FAIL"}
