"""DRC gates just past and just inside (issue 13): a space one grid step (5 nm) under the kit's rule fails and a
space exactly at the rule passes, on Metal1, Metal3 and TopMetal2; a width one step under fails, exactly at the rule
passes. The structures (tests/cases/drc_gates.py) take their values from the kit's rule table; the kit DRC is run
through otrex.spiral.verify.drc, the same call every block and the tile use."""
import pytest

from otrex import kit
from otrex.spiral import verify
from tests.cases import drc_gates


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc_gates")
    out = {}
    for under in (False, True):
        gds = drc_gates.draw(d / f"gates_{'under' if under else 'at'}.gds", kit.kit(), under)
        out[under] = verify.drc(gds, "DRC_GATES", d / f"drc_{'under' if under else 'at'}")
    return out


def test_exactly_at_every_rule_passes(results):
    r = results[False]
    assert r.passed and r.count == 0, r.by_rule


@pytest.mark.parametrize("layer", sorted(drc_gates.LAYERS))
def test_one_grid_step_under_the_width_and_the_space_fails(results, layer, gate):
    _, wa, sb, width_rule, space_rule = drc_gates.LAYERS[layer]
    val = drc_gates.rules(kit.kit())
    at, under = results[False], results[True]
    assert not under.passed
    for rule, key, what in ((space_rule, sb, "space"), (width_rule, wa, "width")):
        gate(f"DRC {layer} {what} ({rule}, um)", val[key], f"{val[key]:g}", at.by_rule.get(rule, 0) == 0,
             f"{val[key] - drc_gates.GRID:g}", under.by_rule.get(rule, 0) == 0)


def test_rule_values_come_from_the_kit():
    r = drc_gates.rules(kit.kit())
    for (_, wa, sb, _, _) in drc_gates.LAYERS.values():
        assert 0 < r[wa] < 10 and 0 < r[sb] < 10
    assert r["TM2_a"] == 2.0 and r["M1_b"] == 0.18     # the values KIT_NOTES records (a kit update shows here)
