"""Issue 29: the figures a README states as measured are generated from the run's results and checked against them
(otrex/figures.py; `make figures` writes them, `make test` checks them after the sign-off)."""
from __future__ import annotations

import json

import pytest

from otrex import figures
from otrex.figures import FiguresError, Results

MARK = "<!-- figures {n}: " + figures.NOTE + "-->\n"


def _results(tmp_path, nf_typ=1.135, nf_hot=2.030, gc=2.51, listed_gc=True, extra=None):
    """A synthetic run: the spec check's records of lna.nf at every LNA sign-off corner (schematic and extracted) and
    lna.gain_change, and an LNA bench results file with the extras the lna.nf table reads."""
    from otrex.corners import signoff_corners
    recs = []
    for c in signoff_corners("lna"):
        v = {"typ": nf_typ, "wcs_lv_hot": nf_hot}.get(c, 1.0)
        recs.append(dict(block="lna", name="nf", corner=c, netlist="schematic", value=v, limit=3.0, kind="max",
                         unit="dB", status="pass", **{"pass": True}))
    for c in signoff_corners("lna_pex"):
        recs.append(dict(block="lna", name="nf", corner=c, netlist="extracted", value=1.5, limit=3.0, kind="max",
                         unit="dB", status="pass", **{"pass": True}))
    for nl, v in (("schematic", gc), ("extracted", 2.34)):
        recs.append(dict(block="lna" if nl == "schematic" else "lna (extracted)", name="gain_change", corner="across",
                         netlist=nl, value=v, limit=2.0, kind="max", unit="dB", status="FAIL", listed=listed_gc,
                         **{"pass": False}))
    spec = tmp_path / "results.json"
    spec.write_text(json.dumps(recs))
    rdir = tmp_path / "results"
    rdir.mkdir(exist_ok=True)
    corners = {c: dict(nf_max_circuit_t=0.9, nfmin_f0=1.0) for c in signoff_corners("lna")}
    if extra:
        corners["typ"].update(extra)
    (rdir / "lna.json").write_text(json.dumps({"bench": "lna", "extra": {"corners": corners}}))
    return Results(spec, rdir)


def _readme(tmp_path, names=("lna.nf", "lna.across"), body="stale\n"):
    f = tmp_path / "README.md"
    f.write_text("# x\n\ntext 1.269 dB outside a block is not touched\n\n" + "".join(
        MARK.format(n=n) + body + figures.END.format(name=n) + "\n\nprose\n" for n in names))
    return f


def test_write_then_check_agrees_and_outside_text_is_kept(tmp_path):
    res = _results(tmp_path)
    f = _readme(tmp_path)
    assert figures.process([f], res, write=True) == []
    text = f.read_text()
    assert "stale" not in text and "text 1.269 dB outside a block is not touched" in text
    assert "| typ 1.8 V 27 °C | 0.900 | 1.135 | 1.000 | 1.500 |" in text
    assert "**2.51** (fails; not-yet-met list)" in text          # a failing figure says so
    assert figures.process([f], res, write=False) == []
    # writing again changes nothing
    assert figures.process([f], res, write=True) == [] and f.read_text() == text


def test_a_figure_that_the_run_no_longer_produces_fails_the_check(tmp_path):
    f = _readme(tmp_path)
    figures.process([f], _results(tmp_path), write=True)
    # the run now measures the typical NF 0.134 dB lower (the README's 1.269 against 1.135 of issue 29, mirrored)
    problems = figures.process([f], _results(tmp_path, nf_typ=1.001), write=False)
    assert problems and "stated 1.135, measured 1.001" in problems[0]
    # a README whose figure was edited past the measured figure fails too, either sign
    for stated in ("1.137", "1.133"):
        f2 = tmp_path / "b.md"
        f2.write_text(f.read_text().replace("| 1.135 |", f"| {stated} |"))
        assert figures.process([f2], _results(tmp_path), write=False), stated


def test_one_unit_of_the_last_printed_digit_is_a_rounding_not_a_change(tmp_path, gate):
    f = _readme(tmp_path)
    figures.process([f], _results(tmp_path), write=True)       # states 1.135 (3 decimals)
    inside = figures.process([f], _results(tmp_path, nf_typ=1.1359), write=False)   # prints 1.136: one unit
    past = figures.process([f], _results(tmp_path, nf_typ=1.1371), write=False)     # prints 1.137: two units
    gate("README figure vs the run (figures --check)", "1 unit of the last printed digit", "1.135 vs 1.1359",
         not inside, "1.135 vs 1.1371", not past)


def test_a_verdict_that_changes_fails_the_check_even_when_the_number_holds(tmp_path):
    f = _readme(tmp_path)
    figures.process([f], _results(tmp_path), write=True)
    problems = figures.process([f], _results(tmp_path, listed_gc=False), write=False)
    assert problems and "FAILS" in problems[0]


def test_a_missing_or_nan_result_is_no_figure(tmp_path):
    f = _readme(tmp_path)
    figures.process([f], _results(tmp_path), write=True)
    res = _results(tmp_path)
    recs = [r for r in res.records if not (r["name"] == "nf" and r["corner"] == "typ" and r["netlist"] == "schematic")]
    (tmp_path / "results.json").write_text(json.dumps(recs))
    problems = figures.process([f], Results(tmp_path / "results.json", tmp_path / "results"), write=False)
    assert problems and "no result of lna.nf at typ (schematic)" in problems[0]
    recs = json.loads((tmp_path / "results.json").read_text())
    recs.append(dict(block="lna", name="nf", corner="typ", netlist="schematic", value=float("nan"), status="FAIL"))
    (tmp_path / "results.json").write_text(json.dumps(recs))
    problems = figures.process([f], Results(tmp_path / "results.json", tmp_path / "results"), write=True)
    assert problems and "not a figure" in problems[0]
    # nothing was written over the README's table when a figure could not be made
    assert "| 1.135 |" in f.read_text()
    with pytest.raises(FiguresError, match="unreadable"):
        Results(tmp_path / "none.json", tmp_path).records


def test_blocks_that_cannot_be_read_are_errors(tmp_path):
    f = tmp_path / "r.md"
    f.write_text(MARK.format(n="lna.nf") + "x\n")
    with pytest.raises(FiguresError, match="no end marker"):
        figures.blocks_of(f)
    f.write_text(MARK.format(n="lna.nosuch") + "x\n" + figures.END.format(name="lna.nosuch"))
    with pytest.raises(FiguresError, match="names no table"):
        figures.blocks_of(f)
    f.write_text("x\n" + figures.END.format(name="lna.nf"))
    with pytest.raises(FiguresError, match="without a begin"):
        figures.blocks_of(f)


def test_the_project_readmes_name_only_known_tables_and_hold_the_measured_ones():
    """Every generated block of the READMEs parses and names a table; the tables of issue 29's figures are there."""
    found = {b.name for f in figures.readme_files() for b in figures.blocks_of(f)}
    assert {"lna.nf", "lna.across"} <= found
    assert found <= set(figures.TABLES)


def test_differences_compare_words_and_numbers():
    assert figures.differences("| a | 1.25 |", "| a | 1.26 |") == []
    assert figures.differences("| a | 1.25 |", "| a | 1.27 |") == ["stated 1.25, measured 1.27"]
    assert figures.differences("| a | −1.25 |", "| a | 1.25 |")          # the sign is part of the figure
    assert figures.differences("| a | 1.25 |", "| b | 1.25 |")
    assert figures.differences("| a | 1.25 |\n| c | 2 |", "| a | 1.25 |")


def test_bench_extra_tables_read_each_corner_and_fail_on_a_missing_figure(tmp_path):
    """ExtrasTable / ListTable (a bench's extra, per sign-off corner or single figures, list items by index) and
    SoaTable (the spec check's SOA verdicts): a missing corner or figure is a FiguresError, never a blank cell."""
    from otrex.corners import signoff_corners
    corners = signoff_corners("mixer")
    rdir = tmp_path / "results"
    rdir.mkdir()
    pc = {c: {"s11_db": -12.0 - i, "vce": [0.5, 0.9 + i / 100]} for i, c in enumerate(corners)}
    (rdir / "mixer.json").write_text(json.dumps({"bench": "mixer", "extra": {"per_corner": pc, "nf": 14.53}}))
    recs = [dict(block="mixer", name="soa", corner=c, netlist="schematic", value=f"Vce {0.9 + i / 100:.3f} V (q1)",
                 **{"pass": c != "typ"}) for i, c in enumerate(corners)]
    (tmp_path / "results.json").write_text(json.dumps(recs))
    res = Results(tmp_path / "results.json", rdir)
    t = figures.ExtrasTable("mixer", (("S11 (dB)", ("per_corner", "{key}", "s11_db"), 1),
                                      ("Vce (V)", ("per_corner", "{key}", "vce"), 2)))
    with pytest.raises(FiguresError, match="not a figure"):      # a list is not a figure
        t(res)
    t = figures.ExtrasTable("mixer", (("S11 (dB)", ("per_corner", "{key}", "s11_db"), 1),))
    text = t(res)
    assert "| typ 1.8 V 27 °C | −12.0 |" in text and len(text.splitlines()) == 2 + len(corners)
    lt = figures.ListTable("mixer", (("NF", ("nf",), 2, "dB"), ("Vce typ", ("per_corner", "typ", "vce", 1), 2, "V")))
    assert "| NF | 14.53 dB |" in lt(res) and "| Vce typ | 0.90 V |" in lt(res)
    soa = figures.SoaTable("mixer", "mixer")(res)
    assert "| typ 1.8 V 27 °C | **FAILS** | Vce 0.900 V (q1) |" in soa
    del pc[corners[-1]]
    (rdir / "mixer.json").write_text(json.dumps({"bench": "mixer", "extra": {"per_corner": pc, "nf": 14.53}}))
    with pytest.raises(FiguresError, match="no extra per_corner"):
        t(Results(tmp_path / "results.json", rdir))
    with pytest.raises(FiguresError, match="no extra"):
        figures.ListTable("mixer", (("x", ("per_corner", "typ", "vce", 2), 2, "V"),))(res)
    (tmp_path / "results.json").write_text(json.dumps(recs[1:]))
    with pytest.raises(FiguresError, match="no SOA verdict of mixer at typ"):
        figures.SoaTable("mixer", "mixer")(Results(tmp_path / "results.json", rdir))
