"""The DRC verdict held to one item on every layer the blocks draw: the layers from Metal3 up (drc_layers.UPPER;
tests/test_drc_layers.py has the rest, what is checked and why). Each variant fails the verdict with exactly its
planted item while every other shape, at its rule in the same cell, passes; the cell at the rule passes clean."""
import pytest

from tests.cases import drc_layers as L


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return L.runner(tmp_path_factory.mktemp("drc_layers_upper"))


def test_every_shape_at_its_rule_passes(run):
    r = run("at_rule")
    assert r.passed and r.count == 0 and r.by_rule == {}, r.by_rule


@pytest.mark.parametrize("variant", L.variants(L.UPPER)[1:])
def test_one_item_past_its_rule_fails_the_verdict_alone(run, variant, gate):
    gate(*L.check(run, variant))
