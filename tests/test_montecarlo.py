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
