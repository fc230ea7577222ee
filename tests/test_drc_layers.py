"""The DRC verdict held to one item on every layer the blocks draw (issue 37; the width/space gates of issue 13).

The verdict every block, spiral and the tile take (otrex.spiral.verify.drc: the kit's main + extra + antenna rules)
must fail on a single item of any layer's width or space rule while every other shape passes. The structures
(tests/cases/drc_layers.py) hold, in one cell, a pair at its minimum space and a shape at its minimum width for every
layer of drc_layers.LAYERS; each variant moves one of them one grid step past its rule:

* the cell with every shape exactly at its rule passes, with no item;
* each variant fails, and the kit's report holds exactly the planted item (by_rule {rule: 1}, count 1; the one
  contact one step too large: see drc_layers.ALSO_COUNTED) - every other layer, at its rule in the same run, none;
* the layers the flow's GDS draws (the tile, which holds the four blocks, and the spirals) are each planted here or
  listed in drc_layers.NOT_PLANTED with the reason they have no width or space case: a layer drawn later without
  either fails here.

This file runs the layers from Activ to Via2 (drc_layers.LOWER); tests/test_drc_layers_upper.py the rest; the
checker's case c-drc-layer-items in tests/test_drc_layer_items.py. Each kit run is one DRC of a small cell (~15 CPU-s).
"""
import pytest

from otrex import BUILD, kit
from tests.cases import drc_layers as L

NAMES = L.LOWER


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return L.runner(tmp_path_factory.mktemp("drc_layers"))


def test_every_shape_at_its_rule_passes(run):
    r = run("at_rule")
    assert r.passed and r.count == 0 and r.by_rule == {}, r.by_rule


@pytest.mark.parametrize("variant", L.variants(NAMES)[1:])
def test_one_item_past_its_rule_fails_the_verdict_alone(run, variant, gate):
    gate(*L.check(run, variant))


# ------------------------------------------------------------------------------- which layers need a case
def drawn_layers() -> dict:
    """{(layer, datatype): [GDS files]} of every layer with a shape (texts too) in the GDS the flow writes: the tile
    (built here by otrex.layout.tile from the block layouts, which ensure_blocks builds when missing or stale) and
    the spirals of build/spirals."""
    import tempfile
    from pathlib import Path

    import klayout.db as kdb

    from otrex.layout import tile
    with tempfile.TemporaryDirectory() as tmp:
        files = [Path(tile.build(Path(tmp) / "tile")["gds"]), *sorted((BUILD / "spirals").glob("*.gds"))]
        out = {}
        for f in files:
            ly = kdb.Layout()
            ly.read(str(f))
            for li in ly.layer_indexes():
                if any(not c.shapes(li).is_empty() for c in ly.each_cell()):
                    info = ly.get_info(li)
                    out.setdefault((info.layer, info.datatype), []).append(f.name)
    return out


def test_every_layer_the_flow_draws_is_planted_or_listed_with_its_reason():
    drawn = drawn_layers()
    assert (8, 0) in drawn and (134, 0) in drawn and len(drawn) > 20, sorted(drawn)   # the reader reads
    planted = {lay.gds for lay in L.LAYERS.values()}
    assert not planted & set(L.NOT_PLANTED), "a layer both planted and listed as without a case"
    missing = {k: v for k, v in drawn.items() if k not in planted and k not in L.NOT_PLANTED}
    assert not missing, (f"layers drawn with neither a planted width/space case (tests/cases/drc_layers.py LAYERS) "
                         f"nor a reason in NOT_PLANTED: {missing}")


def test_every_planted_layer_has_a_width_and_a_space_case_or_a_reason():
    for name, lay in L.LAYERS.items():
        assert lay.width_key and lay.width_rule, name      # every planted layer has a width rule here
        assert (lay.space_key and lay.space_rule) or lay.no_space, name
    assert set(L.LOWER) | set(L.UPPER) == set(L.LAYERS) and not set(L.LOWER) & set(L.UPPER)
    v = L.variants()
    assert len(v) == len(set(v)) and v[0] == "at_rule"


def test_rule_values_come_from_the_kit():
    r = L.rules(kit.kit())
    for lay in L.LAYERS.values():
        for key in (lay.width_key, lay.space_key):
            assert key is None or 0 < r[key] < 10, (lay.name, key)
        for _, enc, w in lay.around:
            assert 0 <= r[enc] < 1 and 0 < r[w] < 10, (lay.name, enc, w)
    # values KIT_NOTES records (a kit update shows here)
    assert r["TM2_a"] == 2.0 and r["M1_b"] == 0.18 and r["TM1_b"] == 1.64 and r["Mn_a"] == 0.2 and r["Mn_b"] == 0.21


def test_variants_name_their_rule():
    assert L.expected("at_rule") == {}
    assert L.expected("Metal4:space") == {"M4.b": 1}
    assert L.expected("nSD:block:width") == {"nSDB.a": 1}
    assert L.limits(kit.kit(), "Via1:width_max") == pytest.approx((0.19, 0.195))
    with pytest.raises(ValueError, match="unknown variant"):
        L.split("Metal9:width")
