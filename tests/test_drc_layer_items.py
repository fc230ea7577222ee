"""The checker's case c-drc-layer-items (issue 37): one DRC item on one layer must fail the verdict while the rest
pass. Its README (tests/fixtures/c-drc-layer-items/README.md, a verbatim copy) gives the structure - for Metal2,
Metal4, Metal5, TopMetal1 and GatPoly two rectangles 10 um tall, w wide, `gap` apart, 20 um pitch in y - and the
variants with their verdicts; the cells are drawn from its tables (tests/cases/drc_layers.draw_pairs) and checked
with otrex.spiral.verify.drc, the call every block and the tile use."""
import re

import pytest

from otrex import ROOT, kit
from otrex.spiral import verify
from conftest import md_table
from tests.cases import drc_layers as L

CASE = "c-drc-layer-items"
FIXTURE = ROOT / "tests" / "fixtures" / CASE / "README.md"
SHARED = ROOT.parent / "shared" / "cases" / CASE / "README.md"
TOP = "DRCL"


def tables():
    """(structure rows, {variant: expected {rule: items}}) read from the case's two tables."""
    text = FIXTURE.read_text()
    first, rest = text.split("Variants:", 1)
    rows = []
    for row in md_table(first):
        m = re.fullmatch(r"(\w+) \((\d+)/(\d+)\)", row["layer (GDS)"])
        rule, value = row["rule (kit)"].split()
        rows.append((m[1], (int(m[2]), int(m[3])), float(row["w (um)"]), float(row["gap at the rule (um)"]),
                     float(row["gap just under (um)"]), rule, float(value)))
    want = {}
    for row in md_table(rest):
        v = row["expected verdict"]
        want[row["variant"]] = ({} if v.startswith("PASS") else
                                {m[1]: int(m[2]) for m in re.finditer(r"([\w.]+) (\d+)", v.split("(", 1)[1])})
    return rows, want


def test_fixture_is_the_checker_s_case():
    assert FIXTURE.read_text() == SHARED.read_text()


def test_the_case_s_rules_are_the_kit_s():
    rows, want = tables()
    assert len(rows) == 5 and len(want) == 6
    r = L.rules(kit.kit())
    for name, gds, w, at, under, rule, value in rows:
        lay = L.LAYERS[name]
        assert lay.gds == gds and lay.space_rule == rule, name
        assert r[lay.space_key] == value == at and under == pytest.approx(at - L.GRID), name
        assert w >= r[lay.width_key], name


@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    d = tmp_path_factory.mktemp(CASE)
    rows, want = tables()
    pairs = [row[:5] for row in rows]
    out = {}
    for variant in want:
        under = None if variant == "all_at_rule" else variant.removeprefix("under_")
        gds = L.draw_pairs(d / f"{variant}.gds", TOP, pairs, under)
        out[variant] = verify.drc(gds, TOP, d / f"drc_{variant}")
    return out


@pytest.mark.parametrize("variant", list(tables()[1]))
def test_each_variant_gets_the_case_s_verdict(verdicts, variant):
    want = tables()[1][variant]
    r = verdicts[variant]
    assert r.by_rule == want, (variant, r.by_rule, r.run_dir)
    assert r.passed == (not want) and r.count == sum(want.values()), (variant, r.passed, r.count)
