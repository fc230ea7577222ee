"""The DRC verdict held to one item on every layer the blocks draw (issue 37; the width/space gates of issue 13).

The verdict every block, spiral and the tile take (otrex.spiral.verify.drc: the kit's main + extra + antenna rules)
must count a single item of any layer's width or space rule while every other shape passes. The structures
(tests/cases/drc_layers.py) hold, in one cell, a pair at its minimum space and a shape at its minimum width for every
layer of drc_layers.LAYERS; each of 54 variants moves one of them one grid step past its rule. What runs, two kit
DRC runs here:

* the cell with every shape exactly at its rule, alone: the verdict passes, with no item;
* ONE run of the combined cell (drc_layers.draw_combined): the cell at the rule and every variant, each drawn as it
  is alone, side by side as regions 50 um apart (more than any distance over which the deck relates two of these
  shapes) and flattened into one top cell. The verdict fails, its by_rule is the sum of every variant's planted
  items (drc_layers.expected: one item of the planted rule; the contact one step too large three, see
  ALSO_COUNTED) and its count their number; reading the run's reports (.lyrdb), each item lies in one region and
  each variant's region holds exactly its planted item(s) - every other shape in the region (every other layer, at
  its rule) none - and the region at the rule none. An item in no region, or in another cell, fails.

One gate row per variant (reports/gates.md): "just inside" is the verdict on the cell at the rule (its own run, and
its region of the combined run clean), "just past" the verdict on the variant's region of the combined run - FAIL
when the region holds the variant's item(s) and the verdict counts them (every item of their rules in its by_rule),
"pass" when the region held none or the verdict left them out.

What the combined run does not show - that one item alone fails the verdict by itself (a verdict that passed a
report of one item would still fail the combined cell's 56) - the checker's case c-drc-layer-items shows with
single-item runs (tests/test_drc_layer_items.py: six runs, one per variant of the case). The layers the flow's GDS
draws (the tile, which holds the four blocks, and the spirals) are each planted here or listed in
drc_layers.NOT_PLANTED with the reason they have no width or space case: a layer drawn later without either fails
here. Cost: README.md, Kit DRC gates.
"""
import pytest

from otrex import BUILD, kit
from tests.cases import drc_layers as L

VARIANTS = L.variants()[1:]


@pytest.fixture(scope="module")
def at_rule(tmp_path_factory):
    return L.runner(tmp_path_factory.mktemp("drc_layers"))("at_rule")


@pytest.fixture(scope="module")
def combined(tmp_path_factory):
    return L.run_combined(tmp_path_factory.mktemp("drc_layers_combined"))


def test_every_shape_at_its_rule_passes(at_rule):
    assert at_rule.passed and at_rule.count == 0 and at_rule.by_rule == {}, (at_rule.by_rule, at_rule.run_dir)


def test_one_run_counts_every_planted_item(combined):
    r, want = combined.result, combined.expected_total()
    also = sum(n for extra in L.ALSO_COUNTED.values() for n in extra.values())
    assert set(combined.regions) == set(L.variants()) and sum(want.values()) == len(VARIANTS) + also, want
    assert r.by_rule == want, ({k: v for k, v in r.by_rule.items() if want.get(k) != v},
                               {k: v for k, v in want.items() if r.by_rule.get(k) != v}, r.run_dir)
    assert r.count == sum(want.values()) and not r.passed, (r.count, r.passed, r.run_dir)


def test_every_item_lies_in_its_variant_s_region(combined):
    r = combined.result
    assert not combined.stray, f"items in no region or another cell: {combined.stray[:5]} ({r.run_dir})"
    placed = sum(n for f in combined.found.values() for n in f.values())
    assert placed == r.count, f"{placed} items placed in regions, the verdict counted {r.count} ({r.run_dir})"
    assert combined.found["at_rule"] == {}, combined.found["at_rule"]
    wrong = {v: (got, L.expected(v)) for v, got in combined.found.items() if got != L.expected(v)}
    assert not wrong, f"regions holding other items than planted {{variant: (found, planted)}}: {wrong}"


@pytest.mark.parametrize("variant", VARIANTS)
def test_one_item_past_its_rule_fails_in_its_region(at_rule, combined, variant, gate):
    """The variant's gate row (drc_layers.check): just past, the verdict on its region of the combined run (FAIL:
    the region holds exactly its planted item(s) and the verdict counts them)."""
    gate(*L.check(at_rule, combined, variant))


def test_attribution_catches_a_misplaced_item():
    """The region reader itself: an item in another variant's region counts there, an item between regions, in a
    child cell or without a shape is a stray (no report needed: boxes drawn here)."""
    import klayout.db as db
    regions = {"a": db.DBox(0, 0, 10, 10), "b": db.DBox(60, 0, 70, 10)}
    items = [("M1.a", db.DBox(1, 1, 2, 2), L.COMBINED), ("M1.b", db.DBox(61, 1, 62, 2), L.COMBINED),
             ("M1.b", db.DBox(61, 1, 62, 2), L.COMBINED), ("M2.a", db.DBox(30, 1, 31, 2), L.COMBINED),
             ("M2.b", db.DBox(9, 1, 61, 2), L.COMBINED), ("M3.a", db.DBox(1, 1, 2, 2), "R0"),
             ("M3.b", None, L.COMBINED)]
    found, stray = L.attribute(items, regions)
    assert found == {"a": {"M1.a": 1}, "b": {"M1.b": 2}}
    assert [s[0] for s in stray] == ["M2.a", "M2.b", "M3.a", "M3.b"]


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
    v = L.variants()
    assert len(v) == len(set(v)) == 55 and v[0] == "at_rule"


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


def test_combined_cell_keeps_each_variant_as_drawn_alone(tmp_path):
    """Every region of the combined cell holds, moved by a whole-um offset, exactly the shapes of its variant's cell
    drawn alone, and the regions are REGION_GAP apart (no kit run)."""
    import klayout.db as db
    gds, regions = L.draw_combined(tmp_path / "c.gds", kit.kit())
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    assert top.name == L.COMBINED and sum(1 for _ in ly.each_cell()) == 1
    for variant in ("at_rule", "Metal4:space", "TopVia2:width_max", "MIM:width"):
        alone = L.layout(kit.kit(), variant)
        box = alone.top_cell().dbbox()
        dx, dy = regions[variant].left - box.left, regions[variant].bottom - box.bottom
        assert abs(dx - round(dx)) < 1e-6 and abs(dy - round(dy)) < 1e-6, (variant, dx, dy)
        shift = db.Vector(round(dx / ly.dbu), round(dy / ly.dbu))
        for li in alone.layer_indexes():
            info = alone.get_info(li)
            want = db.Region(alone.top_cell().begin_shapes_rec(li)).moved(shift)
            got = db.Region(top.begin_shapes_rec_touching(ly.layer(info), regions[variant].to_itype(ly.dbu)))
            assert (got ^ want).is_empty(), (variant, str(info))
    assert min(L._clearance(a, b) for a, b in L._pairs(list(regions.values()))) >= L.REGION_GAP
