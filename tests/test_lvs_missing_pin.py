"""LVS must fail when a port of the schematic has no pin in the layout, or a layout pin is no port (issue 35, case
c-lvs-missing-pin).

The kit's compare lists a schematic pin whose layout text is gone as a pin pair with one side empty and calls the
circuit a Match (a pin is not needed to make the two graphs alike). The project's verdict (otrex.spiral.verify.lvs,
`unpaired_pins`) fails every pin of either side that has no partner.

* the case's variants (tests/fixtures/c-lvs-missing-pin/variants.toml, a byte-identical copy of
  ../shared/cases/c-lvs-missing-pin/): the LNA without its vcas and rfout texts, the mixer without ifp, the bias
  cell without vref, and the LNA as written;
* other inputs: the LO buffer and the bias cell without other ports' texts; the mixer's CDL with ifp taken off its
  .SUBCKT line against the unchanged layout (a layout pin that is no port); each block as written passes; the tile
  (flat LVS) is in tests/test_layout_tile.py.

Kit runs: 11 block LVS (~10-20 s each, two at a time) and four block builds.
"""
from __future__ import annotations

import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex.layout import load_block_script
from otrex.spiral import verify
from tests.cases.drop_pin import drop_port, drop_text

ROOT = Path(__file__).resolve().parent.parent
CASE = "c-lvs-missing-pin"
FIXTURE = ROOT / "tests" / "fixtures" / CASE / "variants.toml"
SHARED = ROOT.parent / "shared" / "cases" / CASE / "variants.toml"
TOPS = {"otrex_lna": "lna", "otrex_mixer": "mixer", "otrex_bias": "bias", "otrex_lobuf": "lobuf"}
#: other inputs: (top, text deleted from the GDS, port taken off the CDL's .SUBCKT line, expected verdict)
OTHER = {"lobuf_lop": ("otrex_lobuf", "lop", "", "FAIL"), "lobuf_vdd": ("otrex_lobuf", "vdd", "", "FAIL"),
         "bias_vbm": ("otrex_bias", "vbm", "", "FAIL"), "lna_rfin": ("otrex_lna", "rfin", "", "FAIL"),
         "mixer_no_port_ifp": ("otrex_mixer", "", "ifp", "FAIL"),
         "mixer_control": ("otrex_mixer", "", "", "PASS"), "bias_control": ("otrex_bias", "", "", "PASS"),
         "lobuf_control": ("otrex_lobuf", "", "", "PASS")}


def variants() -> list:
    return tomllib.loads(FIXTURE.read_text())["variant"]


def test_the_fixture_is_the_shared_case():
    """The committed copy is byte-identical to the checker's case (a changed case is noticed here)."""
    assert SHARED.is_file(), f"the shared case {SHARED} is missing"
    assert FIXTURE.read_bytes() == SHARED.read_bytes(), f"{FIXTURE} differs from {SHARED}: copy the case again"
    v = variants()
    assert {x["expect"] for x in v} == {"FAIL", "PASS"} and all(x["top"] in TOPS for x in v)


def test_drop_port_edits_only_the_subckt_line():
    cdl = ".SUBCKT otrex_mixer rfin ifp ifn vdd\nR1 ifp ifn rppd w=1u\n.ENDS\n.SUBCKT x ifp\n.ENDS\n"
    out = drop_port(cdl, "otrex_mixer", "ifp")
    assert out.splitlines()[0] == ".SUBCKT otrex_mixer rfin ifn vdd"
    assert "R1 ifp ifn rppd w=1u" in out and ".SUBCKT x ifp" in out
    with pytest.raises(ValueError):
        drop_port(cdl, "otrex_mixer", "nope")


# ------------------------------------------------------------------------------------------- kit runs
@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    """Each block's GDS and CDL as its layout step writes them."""
    lna = load_block_script("lna")
    if not (lna.ROOT / "build/spirals/spirals.json").is_file():      # the LNA is drawn with the spirals' geometry
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0
    d = tmp_path_factory.mktemp("missing_pin")
    out = {"otrex_lna": lna.generate(d / "lna"),
           "otrex_mixer": load_block_script("mixer").build(d / "mixer"),
           "otrex_bias": load_block_script("bias").build(d / "bias" / "otrex_bias.gds"),
           "otrex_lobuf": load_block_script("lobuf").build(d / "lobuf" / "otrex_lobuf.gds")}
    for top, info in out.items():
        assert info["topcell"] == top, info
    return d, out


def _run(d: Path, info: dict, name: str, text: str, port: str):
    top, gds, cdl = info["topcell"], Path(info["gds"]), Path(info["cdl"])
    if text:
        g = d / f"{name}.gds"
        assert drop_text(gds, top, text, g) == 1, f"{name}: the top cell {top} has not exactly one pin text {text!r}"
        gds = g
    if port:
        c = d / f"{name}.cdl"
        c.write_text(drop_port(cdl.read_text(), top, port))
        cdl = c
    return verify.lvs(gds, cdl, top, d / f"lvs_{name}")


@pytest.fixture(scope="module")
def runs(blocks):
    d, info = blocks
    jobs = {f"case_{v['name']}": (v["top"], v["drop_text"], "") for v in variants()}
    jobs.update({k: (top, text, port) for k, (top, text, port, _) in OTHER.items()})
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(_run, d, info[top], k, text, port) for k, (top, text, port) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def _kit_match(r, top: str) -> bool:
    return f"circuit {top}/{top.upper()}: Match" in r.detail


@pytest.mark.parametrize("v", variants(), ids=lambda v: v["name"])
def test_case_variant(runs, v):
    r, top, text = runs[f"case_{v['name']}"], v["top"], v["drop_text"]
    # the kit's compare calls every variant a match: the missing pin is what fails
    assert _kit_match(r, top), r.detail
    if v["expect"] == "PASS":
        assert r.passed, r.detail
    else:
        assert not r.passed, f"{v['name']}: {top} without its {text} pin passes LVS"
        assert any(ln.strip().startswith(f"Pin (none) <> {text.upper()}: the schematic's port") for ln in r.detail), \
            r.detail


@pytest.mark.parametrize("name", sorted(OTHER))
def test_other_inputs(runs, name):
    top, text, port, expect = OTHER[name]
    r = runs[name]
    if expect == "PASS":
        assert r.passed, r.detail
        return
    assert not r.passed, f"{name} passes LVS"
    if text:
        assert any(ln.strip().startswith(f"Pin (none) <> {text.upper()}:") for ln in r.detail), r.detail
    else:
        assert any(ln.strip().startswith(f"Pin {port} <> (none):") for ln in r.detail), r.detail


# ------------------------------------------------------------------------- the pin check itself (in memory)
class _Db:
    """What unpaired_pins reads of a LayoutVsSchematic: the cross-reference and both netlists."""
    def __init__(self, layout, schematic):
        import klayout.db as kdb
        self.nl, self.reference, self.x = layout, schematic, kdb.NetlistCrossReference()
        self.ok = kdb.NetlistComparer().compare(layout, schematic, self.x)

    def xref(self):
        return self.x

    def netlist(self):
        return self.nl


def _spice(tmp_path, name, text):
    import klayout.db as kdb
    p = tmp_path / f"{name}.cir"
    p.write_text(text)
    nl = kdb.Netlist()
    nl.read(str(p), kdb.NetlistSpiceReader())
    return nl


CELL = ".SUBCKT TOP rfin rfout vss {extra}\nR1 rfin mid 1k\nC1 mid rfout 1p\nR2 rfout vss 50\n.ENDS\n"


@pytest.mark.parametrize("lay_extra, sch_extra, want", [
    ("", "", []),                                     # the same pins: nothing
    ("", "mid", ["Pin (none) <> MID"]),               # a schematic port the layout has no pin for
    ("mid", "", ["Pin MID <> (none)"]),               # a layout pin that is no port
])
def test_unpaired_pins_in_memory(tmp_path, lay_extra, sch_extra, want):
    db = _Db(_spice(tmp_path, "lay", CELL.format(extra=lay_extra)), _spice(tmp_path, "sch", CELL.format(extra=sch_extra)))
    bad = verify.unpaired_pins(db)
    assert [ln.strip().split(":")[0] for ln in bad] == want, bad
    # a flat run judges only the schematic's side of the kit's pairs (the top cell's texts are read from the GDS)
    flat = verify.unpaired_pins(db, layout_side=False)
    assert [ln.strip().split(":")[0] for ln in flat] == [w for w in want if w.startswith("Pin (none)")], flat


def test_top_text_mismatches(tmp_path):
    """The flat form of the rule on a GDS: the top cell's own texts (kit label layers) against the schematic's top
    ports; a sub-cell's text of the same name does not stand in for the top's."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("T"), ly.create_cell("S")
    m1t = ly.layer(8, 25)
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(m1t).insert(kdb.Text("a", kdb.Trans(100, 100)))
    sub.shapes(m1t).insert(kdb.Text("b", kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(500, 500)))
    top.shapes(ly.layer(1, 0)).insert(kdb.Text("c", kdb.Trans(0, 0)))       # Activ: not a kit label layer
    g = tmp_path / "t.gds"
    ly.write(str(g))
    assert (8, 25) in verify.label_layers() and (134, 25) in verify.label_layers()
    assert verify.top_texts(g, "T") == {"A"}
    sub_ports = {"T": (["A"], [])}
    assert verify.top_text_mismatches(g, "T", sub_ports) == []
    bad = verify.top_text_mismatches(g, "T", {"T": (["A", "B"], [])})
    assert [ln.strip().split(":")[0] for ln in bad] == ["Pin (none) <> B"], bad
    bad = verify.top_text_mismatches(g, "T", {"T": ([], [])}) + verify.top_text_mismatches(g, "T", {"T": (["Z"], [])})
    assert bad[0].strip().startswith("Pin: the schematic has no subckt T") and any("Pin A <> (none)" in b for b in bad)
