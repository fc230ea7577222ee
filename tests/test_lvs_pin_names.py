"""LVS must fail when a port's name sits on another port's net (issue 28, case c-lvs-pin-names).

The kit's compare is topological: exchanging two net names inside a block's subcircuit of the schematic (the .SUBCKT
line and every device line) is a relabelling of the same graph, and the kit calls it `Match`, pairing layout pin rfin
with schematic pin RFOUT. The project's verdict (otrex.spiral.verify.lvs) requires the names to agree as well.

* the case's variants (tests/fixtures/c-lvs-pin-names/variants.toml, a copy of ../shared/cases/c-lvs-pin-names/):
  the LNA's written CDL with rfin/rfout, vbl/vcas, vdd/vss exchanged, and the CDL as written, against the unchanged
  GDS; each FAIL variant is a kit `Match` that the verdict fails naming both names, the control passes;
* other inputs, the same rule: the mixer's ifp/ifn and the bias cell's vbm/vref exchanged (with their own controls);
  the tile (flat LVS) is in tests/test_layout_tile.py (its top's ifp/ifn exchanged);
* the name comparison itself on in-memory netlists (no kit run): a swap, the flat tile's joined texts, a flattened
  subcircuit's names, the lone spiral whose two leads the kit numbers by position.

Kit runs: 4 LNA + 4 mixer/bias LVS (~10 s each, two at a time; the controls come from the verify cache when the block
tests ran first) and three block builds.
"""
from __future__ import annotations

import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex.layout import load_block_script
from otrex.spiral import verify
from tests.cases.net_exchange import exchange

ROOT = Path(__file__).resolve().parent.parent
CASE = "c-lvs-pin-names"
FIXTURE = ROOT / "tests" / "fixtures" / CASE / "variants.toml"
SHARED = ROOT.parent / "shared" / "cases" / CASE / "variants.toml"
#: other blocks, other port pairs (expected FAIL), each beside its CDL as written (PASS)
OTHER = {"mixer_if": ("mixer", ["ifp", "ifn"]), "bias_vbm_vref": ("bias", ["vbm", "vref"]),
         "mixer_control": ("mixer", []), "bias_control": ("bias", [])}


def variants() -> list:
    return tomllib.loads(FIXTURE.read_text())["variant"]


def test_the_fixture_is_the_shared_case():
    """The committed copy is byte-identical to the checker's case (a changed case is noticed here)."""
    assert SHARED.is_file(), f"the shared case {SHARED} is missing"
    assert FIXTURE.read_bytes() == SHARED.read_bytes(), f"{FIXTURE} differs from {SHARED}: copy the case again"
    v = variants()
    assert {x["expect"] for x in v} == {"FAIL", "PASS"} and all(len(x["exchange"]) in (0, 2) for x in v)


def test_exchange_touches_only_the_subckt():
    cdl = (".SUBCKT L_G LA LB SUB\nL1 LA LB SUB inductor w=12u\n.ENDS\n"
           ".SUBCKT otrex_lna rfin rfout vdd\n* rfin comment\nCCO c2 rfout cap_cmim w=1u\nRRB rfin b vdd rppd w=1u\n"
           ".ENDS otrex_lna\n.SUBCKT other rfin rfout\nR1 rfin rfout rppd w=1u\n.ENDS\n")
    out = exchange(cdl, "otrex_lna", "rfin", "rfout")
    assert ".SUBCKT otrex_lna rfout rfin vdd" in out
    assert "CCO c2 rfin cap_cmim w=1u" in out and "RRB rfout b vdd rppd w=1u" in out
    assert "* rfin comment" in out and "R1 rfin rfout rppd w=1u" in out      # other subckt, comments: as written
    assert exchange(out, "otrex_lna", "rfin", "rfout") == cdl


# ------------------------------------------------------------------------------------------- kit runs
@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    """Each block's GDS and CDL as its layout step writes them."""
    lna = load_block_script("lna")
    if not (lna.ROOT / "build/spirals/spirals.json").is_file():      # the LNA is drawn with the spirals' geometry
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0
    d = tmp_path_factory.mktemp("pin_names")
    out = {"lna": lna.generate(d / "lna"),
           "mixer": load_block_script("mixer").build(d / "mixer"),
           "bias": load_block_script("bias").build(d / "bias" / "otrex_bias.gds")}
    return d, out


def _run(d: Path, info: dict, name: str, pair: list):
    top, text = info["topcell"], Path(info["cdl"]).read_text()
    if pair:
        text = exchange(text, top, *pair)
        assert text != Path(info["cdl"]).read_text()
    cdl = d / f"{name}.cdl"
    cdl.write_text(text)
    return verify.lvs(Path(info["gds"]), cdl, top, d / f"lvs_{name}")


@pytest.fixture(scope="module")
def runs(blocks):
    d, info = blocks
    jobs = {f"lna_{v['name']}": ("lna", v["exchange"]) for v in variants()}
    jobs.update(OTHER)
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(_run, d, info[blk], k, pair) for k, (blk, pair) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def _named(r, a: str, b: str) -> bool:
    """A detail line names the layout's a against the schematic's b (and the kit's own verdict was a Match)."""
    return any(ln.strip().startswith(f"Pin {a} <> {b.upper()}: names differ") for ln in r.detail)


@pytest.mark.parametrize("v", variants(), ids=lambda v: v["name"])
def test_case_variant(runs, v):
    r = runs[f"lna_{v['name']}"]
    # the kit's compare calls every variant a match: the names are what fails
    assert "circuit otrex_lna/OTREX_LNA: Match" in r.detail, r.detail
    if v["expect"] == "PASS":
        assert r.passed, r.detail
    else:
        a, b = v["exchange"]
        assert not r.passed, f"{v['name']}: {a} <-> {b} exchanged passes LVS"
        assert _named(r, a, b) and _named(r, b, a), r.detail


@pytest.mark.parametrize("name", sorted(OTHER))
def test_other_blocks(runs, name):
    blk, pair = OTHER[name]
    r = runs[name]
    top = {"mixer": "otrex_mixer", "bias": "otrex_bias"}[blk]
    assert f"circuit {top}/{top.upper()}: Match" in r.detail, r.detail
    if not pair:
        assert r.passed, r.detail
    else:
        assert not r.passed and _named(r, *pair) and _named(r, *pair[::-1]), r.detail


def test_a_cached_run_is_judged_again(blocks, runs, monkeypatch):
    """The verify cache keeps the kit's reports, never a verdict: a cache hit is judged by the same code, names
    included (an entry stored before the name check existed cannot pass an exchanged schematic)."""
    import pickle
    monkeypatch.delenv(verify.VERIFY_CACHE_ENV, raising=False)              # cache on
    d, info = blocks
    gds, cdl, top = Path(info["lna"]["gds"]), d / "lna_rf.cdl", info["lna"]["topcell"]
    r = verify.lvs(gds, cdl, top, d / "lvs_lna_rf_again")                  # stored by the run above (or now)
    r = verify.lvs(gds, cdl, top, d / "lvs_lna_rf_again")
    assert "from the LVS cache" in (r.run_dir / "run_lvs.stdout").read_text()
    assert not r.passed and _named(r, "rfin", "rfout"), r.detail
    key = verify.verify_key("lvs", gds, top, ["--run_mode=deep"], cdl)
    doc = pickle.loads(verify._cache_file(key).read_bytes())
    assert set(doc) == {"format", "returncode", "files"}
    assert {Path(f).suffix for f in doc["files"]} <= {".lvsdb", ".cir"}


# ------------------------------------------------------------------------- the comparison itself (in memory)
class _Db:
    """What name_mismatches reads of a LayoutVsSchematic: the cross-reference and the layout netlist."""
    def __init__(self, layout, schematic):
        import klayout.db as kdb
        self.nl, self.sch, self.x = layout, schematic, kdb.NetlistCrossReference()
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
    return nl, p


LAYOUT = ".SUBCKT TOP rfin rfout vss\nR1 rfin mid 1k\nC1 mid rfout 1p\nR2 rfout vss 50\n.ENDS\n"


def test_names_swapped_in_memory(tmp_path):
    lay, _ = _spice(tmp_path, "lay", LAYOUT)
    sch, p = _spice(tmp_path, "sch", exchange(LAYOUT, "TOP", "rfin", "rfout"))
    db = _Db(lay, sch)
    assert db.ok                                      # the topological compare: a match
    bad = verify.name_mismatches(db, verify.read_cdl_names(p))
    assert any(ln.strip().startswith("Pin RFIN <> RFOUT") for ln in bad), bad
    assert any(ln.strip().startswith("Net RFOUT <> RFIN") for ln in bad), bad
    same, p2 = _spice(tmp_path, "same", LAYOUT)
    assert verify.name_mismatches(_Db(lay, same), verify.read_cdl_names(p2)) == []


def test_aliases_down_the_hierarchy(tmp_path):
    """The flat tile's texts: RF1 is also the LNA's rfout and the mixer's rfin; a flattened subcircuit's net is
    "<instance without X>.<net>", followed into its subckt; an untraced name keeps only itself and its last part."""
    cdl = tmp_path / "t.cdl"
    cdl.write_text(".SUBCKT L_E LA LB SUB\nL1 LA LB SUB inductor\n.ENDS\n"
                   ".SUBCKT lna rfin rfout vss\nXLE e vss vss L_E\nR1 rfin e vss rppd w=1u\n.ENDS\n"
                   ".SUBCKT mix rfin\nR1 rfin 0 50\n.ENDS\n"
                   ".SUBCKT top rfin vss\nXLNA rfin rf1 vss lna\n+\nXMIX rf1 mix\n.ENDS\n")
    s = verify.read_cdl_names(cdl)
    assert verify.schematic_aliases(s, "TOP", "RF1") == {"RF1", "RFOUT", "RFIN"}
    assert verify.schematic_aliases(s, "TOP", "LNA.E") == {"LNA.E", "E", "LA"}
    assert verify.schematic_aliases(s, "TOP", "VSS") >= {"VSS", "LB", "SUB"}
    assert verify.schematic_aliases(s, "TOP", "NOPE.X") == {"NOPE.X", "X"}
    assert verify.layout_labels("LB,SUB,vss") == {"LB", "SUB", "VSS"} and verify.layout_labels("$12") == set()


def _lone(names_on_leads, cls="inductor"):
    """A one-device cell L_X with pins LA LB SUB; the device's lead terminals 0, 1 on the nets named."""
    import klayout.db as kdb
    nl = kdb.Netlist()
    dc = kdb.DeviceClass()
    dc.name = cls
    for t in ("T1", "T2", "SUB"):
        dc.add_terminal(kdb.DeviceTerminalDefinition(t))
    nl.add(dc)
    c = kdb.Circuit()
    c.name = "L_X"
    nl.add(c)
    nets = {n: c.create_net(n) for n in ("LA", "LB", "SUB")}
    for n in ("LA", "LB", "SUB"):
        c.connect_pin(c.create_pin(n), nets[n])
    d = c.create_device(dc, "1")
    for i, n in enumerate([*names_on_leads, "SUB"]):
        d.connect_terminal(i, nets[n])
    return nl


def test_lone_spiral_leads_pair_either_way(tmp_path):
    """The kit numbers a spiral's leads by position, so a lone spiral (leads = pins) is paired LA <-> LB by the
    compare when its LB lead comes first: not a name fault. Any other device class so paired is one."""
    cdl = tmp_path / "l.cdl"
    cdl.write_text(".SUBCKT L_X LA LB SUB\nL1 LA LB SUB inductor\n.ENDS\n")
    s = verify.read_cdl_names(cdl)
    db = _Db(_lone(["LB", "LA"]), _lone(["LA", "LB"]))
    assert db.ok
    assert verify.name_mismatches(db, s) == []
    other = _Db(_lone(["LB", "LA"], "rppd"), _lone(["LA", "LB"], "rppd"))
    assert other.ok
    bad = verify.name_mismatches(other, s)
    assert any(ln.strip().startswith("Pin LA <> LB") for ln in bad), bad
