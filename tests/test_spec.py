"""The spec checker: every verdict can fail. Results are built from the real table (one source of truth),
then faults are planted: a value past its limit, a NaN, a missing corner, an unreadable file, an SOA failure."""
import json
import math
import shutil

import pytest

from otrex import spec
from tests.conftest import CASES

ROWS = spec.load_table()
CORNERS = ["typ", "wcs_lv_hot"]


def _results(tmp_path, mutate=None, benches=("lna",)):
    d = tmp_path / "results"
    d.mkdir(exist_ok=True)
    for b in benches:
        rows = []
        for r in (r for r in ROWS if r.bench == b):
            good = r.limit + 1.0 if r.kind == "min" else r.limit - 1.0
            for c in (CORNERS if r.corners == "each" else ["across"]):
                rows.append({"name": r.name, "corner": c, "value": good})
        data = {"bench": b, "corner_set": "test", "corners": CORNERS, "rows": rows,
                "soa": [{"corner": c, "pass": True, "worst": "Vce 1.2 V"} for c in CORNERS]}
        if mutate:
            mutate(b, data)
        (d / f"{b}.json").write_text(json.dumps(data))
    return d


def _verdicts(d, exists=lambda b: True):
    return spec.check(ROWS, d, exists=exists)


#: the rows the LNA bench fills (lna.yield comes from the Monte Carlo, a results file of its own)
LNA_BENCH = {r.name for r in ROWS if r.bench == "lna"} | {"soa"}


def _lna_failures(d):
    return [r for r in _verdicts(d) if r["block"] == "lna" and r["name"] in LNA_BENCH and not r["pass"]
            and r["counts"]]


def test_table_has_every_brief_row_with_its_figure():
    keys = {r.key: r for r in ROWS}
    for k, brief in {"lna.gain": 15, "lna.nf": 3, "lna.s11": -10, "lna.iip3": -8, "lna.idd": 5,
                     "lna.gain_change": 2, "chain.gain": 20, "chain.nf": 6, "bias.drift": 10, "tile.area": 0.6}.items():
        assert keys[k].brief == brief and not keys[k].added
    for k in ("lna.s22", "lna.s12", "lna.k_min", "mixer.conv_gain", "mixer.lo_to_rf", "lobuf.swing", "lobuf.idd"):
        assert keys[k].added


def test_all_good_results_pass(tmp_path):
    res = _verdicts(_results(tmp_path))
    lna = [r for r in res if r["block"] == "lna" and r["name"] in LNA_BENCH]
    assert lna and all(r["pass"] for r in lna)
    assert {r["corner"] for r in lna if r["name"] == "gain"} == set(CORNERS)


def test_value_past_limit_fails(tmp_path):
    def m(b, data):
        for r in data["rows"]:
            if r["name"] == "s11" and r["corner"] == "wcs_lv_hot":
                r["value"] = -9.0
    bad = _lna_failures(_results(tmp_path, m))
    assert [(r["name"], r["corner"], r["status"]) for r in bad] == [("s11", "wcs_lv_hot", "FAIL")]


@pytest.mark.parametrize("value", [float("nan"), None, "n/a"])
def test_not_a_number_fails(tmp_path, value):
    def m(b, data):
        data["rows"][0]["value"] = value
    bad = _lna_failures(_results(tmp_path, m))
    assert len(bad) == 1 and bad[0]["status"] == "not a number"


def test_missing_corner_fails(tmp_path):
    def m(b, data):
        data["rows"] = [r for r in data["rows"] if not (r["name"] == "gain" and r["corner"] == "typ")]
    bad = _lna_failures(_results(tmp_path, m))
    assert [(r["name"], r["status"]) for r in bad] == [("gain", "missing")]


def test_soa_failure_fails(tmp_path):
    def m(b, data):
        data["soa"][1]["pass"] = False
    bad = _lna_failures(_results(tmp_path, m))
    assert [(r["name"], r["corner"]) for r in bad] == [("soa", "wcs_lv_hot")]


def test_unreadable_results_fail(tmp_path):
    d = _results(tmp_path)
    (d / "lna.json").write_text("{ not json")
    bad = [r for r in _verdicts(d) if r["block"] == "lna" and r["name"] in LNA_BENCH]
    assert bad and all(not r["pass"] and r["counts"] and r["status"].startswith("unreadable") for r in bad)


def test_missing_bench_is_listed_never_dropped(tmp_path):
    d = _results(tmp_path)
    res = _verdicts(d, exists=lambda b: False)
    mixer = [r for r in res if r["block"] == "mixer" and r["name"] != "yield"]
    assert len(mixer) == sum(1 for r in ROWS if r.block == "mixer" and r.bench == "mixer")
    assert all(r["status"] == "missing (no bench yet)" and not r["counts"] for r in mixer)
    # once the bench exists, missing counts as failing
    res = _verdicts(d, exists=lambda b: True)
    assert all(r["counts"] and not r["pass"] for r in res if r["block"] == "mixer" and r["name"] != "yield")


def test_main_exit_code_and_outputs(tmp_path):
    d = _results(tmp_path, benches=("lna",))
    out, rep = tmp_path / "r.json", tmp_path / "spec.md"
    rc = spec.main(["--results", str(d), "--out", str(out), "--report", str(rep)])
    rows = json.loads(out.read_text())
    for r in rows:
        assert {"block", "name", "corner", "value", "unit", "limit", "brief", "pass"} <= set(r)
    assert "| lna | gain | typ |" in rep.read_text()
    # other benches exist in the repository only if their tb_*.spice does; the exit code follows the verdicts
    assert rc == (1 if any(r["counts"] and not r["pass"] for r in rows) else 0)

    def m(b, data):
        data["rows"][0]["value"] = -1e9 if ROWS[0].kind == "min" else 1e9
    (tmp_path / "x").mkdir()
    d2 = _results(tmp_path / "x", m)
    assert spec.main(["--results", str(d2), "--out", str(out), "--report", str(rep)]) == 1


def test_revised_limit_needs_a_reason(tmp_path):
    src = spec.SPEC_FILE.read_text()
    t = tmp_path / "spec.toml"
    t.write_text(src.replace('name = "gain"\nwhat = "S21, minimum over 5.2-5.8 GHz"\nunit = "dB"\nkind = "min"\n'
                             'limit = 15.0', 'name = "gain"\nwhat = "S21, minimum over 5.2-5.8 GHz"\nunit = "dB"\n'
                             'kind = "min"\nlimit = 12.0'))
    assert t.read_text() != src
    with pytest.raises(spec.SpecError, match="without a written reason"):
        spec.load_table(t)
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load_table(tmp_path / "nope.toml")


def test_after_extraction_row_is_marked_schematic_until_an_extracted_result(tmp_path):
    """lna.nf is defined after extraction: a schematic result is judged (a FAIL still fails) but labelled
    schematic-only; a result written with stage 'extracted' is a plain pass."""
    assert next(r for r in ROWS if r.key == "lna.nf").stage == "extracted"
    for sub in ("s", "x", "f"):
        (tmp_path / sub).mkdir()
    res = [r for r in _verdicts(_results(tmp_path / "s")) if r["block"] == "lna" and r["name"] == "nf"]
    assert res and all(r["pass"] and r["status"] == "pass (schematic; extracted pending)" for r in res)
    assert "schematic netlist only" in spec.report(res, ROWS) and "lna.nf" in spec.report(res, ROWS)

    def extracted(b, data):
        data["stage"] = "extracted"
    res = [r for r in _verdicts(_results(tmp_path / "x", extracted)) if r["block"] == "lna" and r["name"] == "nf"]
    assert all(r["status"] == "pass" for r in res)

    def bad_nf(b, data):
        for r in data["rows"]:
            if r["name"] == "nf":
                r["value"] = 3.5
    res = [r for r in _verdicts(_results(tmp_path / "f", bad_nf)) if r["block"] == "lna" and r["name"] == "nf"]
    assert res and all(r["status"] == "FAIL" and r["counts"] for r in res)


def test_unknown_stage_is_rejected(tmp_path):
    t = tmp_path / "spec.toml"
    t.write_text(spec.SPEC_FILE.read_text().replace('stage = "extracted"', 'stage = "post-layout"'))
    with pytest.raises(spec.SpecError, match="stage must be"):
        spec.load_table(t)


def test_the_two_tone_row_carries_its_tone_spacings(tmp_path):
    """lna.iip3 states its condition: the centre (f_ghz) and the tone spacings of the sign-off and datasheet forms;
    a malformed condition is refused with the row named."""
    assert spec.frequencies("lna", "iip3") == (5.5e9,)
    assert spec.tone_spacings("lna", "iip3") == (20e6,)
    assert spec.tone_spacings("lna", "iip3", long=True) == (10e6, 20e6, 40e6, 100e6)
    with pytest.raises(spec.SpecError, match="no tone spacing"):
        spec.tone_spacings("lna", "gain")
    src = spec.SPEC_FILE.read_text()
    bad = {"datasheet spacings": src.replace("spacing_mhz_long = [10.0, 20.0, 40.0, 100.0]",
                                             "spacing_mhz_long = [10.0, 40.0, 100.0]"),
           "both": src.replace("spacing_mhz_long = [10.0, 20.0, 40.0, 100.0]\n", ""),
           "between 0 and": src.replace("spacing_mhz = [20.0]", "spacing_mhz = [-20.0]"),
           "spot f_ghz": src.replace('name = "iip3"', 'name = "iip3"\nf_ghz = [5.2, 5.8]', 1).replace(
               "f_ghz = [5.5]\nspacing_mhz", "spacing_mhz")}
    for match, text in bad.items():
        assert text != src, match
        t = tmp_path / "spec.toml"
        t.write_text(text)
        with pytest.raises(spec.SpecError, match=f"lna.iip3.*{match}"):
            spec.load_table(t)


def test_after_extraction_row_reads_the_extracted_bench_once_it_exists(tmp_path):
    d = _results(tmp_path)

    def pex_nf(value, stage="extracted"):
        (d / "lna_pex.json").write_text(json.dumps({
            "bench": "lna_pex", "stage": stage, "corners": CORNERS,
            "rows": [{"name": "nf", "corner": c, "value": value} for c in CORNERS],
            "soa": [{"corner": c, "pass": True, "worst": "Vce 1.2 V"} for c in CORNERS]}))
        return [r for r in _verdicts(d) if r["block"] == "lna" and r["name"] == "nf"]

    assert all(r["status"] == "pass" and r["value"] == 1.5 for r in pex_nf(1.5))   # (schematic rows hold 2.0)
    # planted fault: the extracted NF past the limit fails although the schematic NF passes
    assert all(r["status"] == "FAIL" and r["counts"] for r in pex_nf(3.4))
    # a file that does not say it is extracted is unreadable, not a pass
    assert all(not r["pass"] and r["status"].startswith("unreadable") for r in pex_nf(2.0, stage="schematic"))


def test_every_per_corner_row_is_judged_again_after_extraction(tmp_path):
    d = _results(tmp_path)
    rows = [{"name": r.name, "corner": c, "value": (r.limit + 1.0 if r.kind == "min" else r.limit - 1.0)}
            for r in ROWS if r.bench == "lna" and r.corners == "each" for c in CORNERS]
    for r in rows:   # planted fault: the extracted gain is 2 dB below its limit at one corner
        if r["name"] == "gain" and r["corner"] == "typ":
            r["value"] -= 3.0
    (d / "lna_pex.json").write_text(json.dumps({"bench": "lna_pex", "stage": "extracted", "corners": CORNERS,
                                                 "rows": rows, "soa": []}))
    res = [r for r in _verdicts(d) if r["block"] == "lna (extracted)" and r["name"] != "soa"]
    assert {r["name"] for r in res} == {r.name for r in ROWS if r.bench == "lna" and r.corners == "each"} - {"nf"}
    bad = [(r["name"], r["corner"]) for r in res if not r["pass"]]
    assert bad == [("gain", "typ")]


def test_tile_area_is_listed_with_its_target_until_make_tile_ran(tmp_path):
    d = _results(tmp_path)
    tile = [r for r in _verdicts(d, exists=spec.bench_exists) if r["block"] == "tile"]
    assert [(r["status"], r["counts"], r["pass"]) for r in tile] == [("missing (run `make tile`)", False, False)]
    # once the tile flow wrote its result, the area is judged (planted: one over the limit fails)
    lim = spec.limit("tile", "area")
    (d / "layout.json").write_text(json.dumps({"bench": "layout", "corners": ["across"], "soa": [],
                                               "rows": [{"name": "area", "corner": "across", "value": lim * 1.01}]}))
    tile = [r for r in _verdicts(d, exists=spec.bench_exists) if r["block"] == "tile"]
    assert [(r["status"], r["counts"]) for r in tile] == [("FAIL", True)]
