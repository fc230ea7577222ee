"""The CI sign-off gate (issue 10): the spec check in sign-off form requires every row at the sign-off corners and
after extraction; a failing row fails CI unless it stands on the not-yet-met list; a listed entry that passes again
fails; the list is validated against the spec and corner tables (a typo never hides a failure).

Results are built from the real tables (spec/spec.toml, spec/corners.toml), then faults are planted."""
import ast
import json
import subprocess
import sys

import pytest

from otrex import ROOT, corners, signoff, spec

ROWS = spec.load_table()
PEX = sorted(b for b in corners.signoff_plan() if b.endswith("_pex"))


def _good(r):
    return r.limit + 1.0 if r.kind == "min" else r.limit - 1.0


def _signoff_results(d, mutate=None):
    """Passing results for every bench of the spec table and every planned extracted bench, each at exactly the
    corners the sign-off requires of it."""
    d.mkdir(parents=True, exist_ok=True)
    benches = sorted({r.bench for r in ROWS}) + PEX
    for b in benches:
        base = b[:-4] if b.endswith("_pex") else b
        cs = corners.signoff_corners(b)
        rows = []
        for r in (r for r in ROWS if r.bench == base):
            for c in (cs if r.corners == "each" else ["across"]):
                row = {"name": r.name, "corner": c, "value": _good(r)}
                if base == "montecarlo":
                    row["block"] = r.block
                rows.append(row)
        data = {"bench": b, "corner_set": "signoff", "corners": cs, "rows": rows,
                "soa": [{"corner": c, "pass": True, "worst": "Vce 1.2 V"} for c in cs]}
        if b.endswith("_pex"):
            data["stage"] = "extracted"
        if mutate:
            mutate(b, data)
        (d / f"{b}.json").write_text(json.dumps(data))
    return d


def _pending(path, entries):
    lines = []
    for e in entries:
        lines.append("[[item]]")
        for k, v in e.items():
            lines.append(f"{k} = {json.dumps(v)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def _main(tmp_path, results, pending_entries=(), extra=()):
    pend = _pending(tmp_path / "nym.toml", list(pending_entries))
    return spec.main(["--results", str(results), "--pending", str(pend), "--out", str(tmp_path / "r.json"),
                      "--report", str(tmp_path / "spec.md"), "--signoff", *extra])


def _set(bench, name, corner, value):
    def m(b, data):
        if b == bench:
            for r in data["rows"]:
                if r["name"] == name and r["corner"] == corner:
                    r["value"] = value
    return m


EXTREME = "wcs_lv_hot"
GAIN = next(r for r in ROWS if r.key == "lna.gain")
ENTRY = dict(row="lna.gain", netlist="schematic", corners=[EXTREME], measured="14.99 dB",
             reason="planted in a test", closes="a test")


def test_sign_off_corners_are_the_corner_table_s():
    import tomllib
    t = tomllib.loads((ROOT / "spec" / "corners.toml").read_text())
    assert [c.name for c in corners.corner_set("signoff")] == t["sets"]["signoff"]
    # typical and the two extremes the issue names are signed off, with the SOA stress corners
    need = {"typ", "wcs_lv_hot", "bcs_hv_cold", "typ_hv_hot", "bcs_hv_hot"}
    assert need <= set(t["sets"]["signoff"])
    assert corners.get("wcs_lv_hot").vdd == 1.6 and corners.get("wcs_lv_hot").temp == 125
    assert corners.get("bcs_hv_cold").vdd == 2.0 and corners.get("bcs_hv_cold").temp == -40
    for b, cs in t["signoff"].items():
        assert corners.signoff_corners(b) == cs
    assert {"typ", "wcs_lv_hot", "bcs_hv_cold"} <= set(corners.signoff_corners("lna_pex"))
    with pytest.raises(corners.UnknownCorner, match="nokit"):
        corners.corner_set("nokit")


def test_all_rows_met_pass_the_sign_off(tmp_path):
    assert _main(tmp_path, _signoff_results(tmp_path / "res")) == 0
    res = json.loads((tmp_path / "r.json").read_text())
    # every row of the table is judged, at every sign-off corner of its bench, and extracted rows say so
    keys = {(r["block"], r["name"], r["corner"]) for r in res}
    for row in ROWS:
        bench = row.bench + ("_pex" if row.stage == "extracted" else "")
        for c in (corners.signoff_corners(bench) if row.corners == "each" else ["across"]):
            assert (row.block, row.name, c) in keys, (row.key, c)
    ext = [r for r in res if r["block"] == "lna (extracted)"]
    assert ext and all(r["netlist"] == "extracted" for r in ext)
    nf = [r for r in res if r["block"] == "lna" and r["name"] == "nf"]
    assert nf and all(r["netlist"] == "extracted" and r["status"] == "pass" for r in nf)
    assert all(r.get("netlist") in ("schematic", "extracted") for r in res)


@pytest.mark.parametrize("delta, rc", [(-0.01, 1), (+0.01, 0)])
def test_a_row_just_past_its_limit_at_an_extreme_corner_fails(tmp_path, delta, rc):
    d = _signoff_results(tmp_path / "res", _set("lna", "gain", EXTREME, GAIN.limit + delta))
    assert _main(tmp_path, d) == rc


def test_a_failing_extracted_row_fails_and_its_list_entry_lets_it_pass(tmp_path, capsys):
    s22 = next(r for r in ROWS if r.key == "lna.s22")
    d = _signoff_results(tmp_path / "res", _set("lna_pex", "s22", "bcs_hv_cold", s22.limit + 0.01))
    assert _main(tmp_path, d) == 1
    out = json.loads((tmp_path / "r.json").read_text())
    bad = [r for r in out if r["counts"] and not r["pass"]]
    assert [(r["block"], r["name"], r["corner"], r["netlist"]) for r in bad] == \
        [("lna (extracted)", "s22", "bcs_hv_cold", "extracted")]
    # the schematic entry does not cover the extracted result
    entry = dict(ENTRY, row="lna.s22", corners=["bcs_hv_cold"], measured=f"{s22.limit + 0.01:.2f} dB")
    assert _main(tmp_path, d, [entry]) == 1
    capsys.readouterr()
    assert _main(tmp_path, d, [dict(entry, netlist="extracted")]) == 0
    printed = capsys.readouterr().out
    assert "Not yet met" in printed and "lna.s22 [extracted] at bcs_hv_cold" in printed and "still failing" in printed


def test_the_listed_row_passes_ci_and_is_printed(tmp_path, capsys):
    d = _signoff_results(tmp_path / "res", _set("lna", "gain", EXTREME, GAIN.limit - 0.01))
    assert _main(tmp_path, d, [ENTRY]) == 0
    printed = capsys.readouterr().out
    assert "1 failing and on the not-yet-met list" in printed and "lna.gain [schematic] at wcs_lv_hot" in printed
    assert "not yet met" in (tmp_path / "spec.md").read_text().lower()
    # an entry for another corner does not cover it
    assert _main(tmp_path, d, [dict(ENTRY, corners=["typ"])]) == 1


def test_a_listed_row_that_passes_again_fails_until_it_is_removed(tmp_path, capsys):
    d = _signoff_results(tmp_path / "res")
    assert _main(tmp_path, d, [ENTRY]) == 1
    assert "passes now: remove it" in capsys.readouterr().err


def test_a_list_entry_that_states_another_figure_than_the_run_fails_until_it_is_updated(tmp_path, capsys, gate):
    """Issue 29: the list's `measured` text is a stated figure too; where the run judges the entry's corner, the
    figure it states must be the run's, within one unit of its last printed digit."""
    d = _signoff_results(tmp_path / "res", _set("lna", "gain", EXTREME, GAIN.limit - 0.0149))   # prints 14.99
    inside = _main(tmp_path, d, [ENTRY])
    d2 = _signoff_results(tmp_path / "res2", _set("lna", "gain", EXTREME, GAIN.limit - 0.0301))  # prints 14.97
    capsys.readouterr()
    past = _main(tmp_path, d2, [ENTRY])
    assert "states a measured figure this run does not reproduce" in capsys.readouterr().err
    gate("not-yet-met entry's stated figure vs the run", "1 unit of the last printed digit", "14.99 vs 14.9851",
         inside == 0, "14.99 vs 14.9699", past == 0)
    # per corner: 'V (corner)' is read for each corner it names; NaN only matches 'not a number'
    e2 = spec.Pending("lna.k_min", "extracted", ("typ", "wcs_lv_hot"), "-1.58 (typ), -1.13 (wcs_lv_hot) (limit 1.0; "
                      "6.47 / 10.27 before)", "r", "c")
    assert spec.stated_figures(e2) == {"typ": (-1.58, 2), "wcs_lv_hot": (-1.13, 2)}
    nan = spec.Pending("lna.iip3", "extracted", ("typ",), "not a number at typ: slopes off", "r", "c")
    assert not spec.stated_differs(spec.stated_figures(nan)["typ"], float("nan"))
    assert spec.stated_differs(spec.stated_figures(nan)["typ"], -6.3)
    assert spec.stated_differs((-6.34, 2), float("nan"))
    # prose that names no figure per corner states nothing that can be compared
    assert spec.stated_figures(spec.Pending("lna.iip3", "schematic", ("typ", "wcs_lv_hot"),
                                            "datasheet form: fails at 12 points", "r", "c")) == {}


def test_a_corner_not_run_is_missing_and_fails(tmp_path):
    def typ_only(b, data):
        if b == "chain":
            data["corners"] = ["typ"]
            data["rows"] = [r for r in data["rows"] if r["corner"] in ("typ", "across")]
            data["soa"] = [s for s in data["soa"] if s["corner"] == "typ"]
    d = _signoff_results(tmp_path / "res", typ_only)
    assert _main(tmp_path, d) == 1
    out = json.loads((tmp_path / "r.json").read_text())
    miss = {(r["name"], r["corner"]) for r in out if r["block"] == "chain" and r["status"] == "missing"}
    assert ("gain", "bcs_hv_cold") in miss and ("nf", "wcs_lv_hot") in miss and ("soa", "bcs_hv_cold") in miss
    # without --signoff a typical-only file is judged at its own corners (the main job, make spec)
    pend = _pending(tmp_path / "empty.toml", [])
    assert spec.main(["--results", str(d), "--pending", str(pend), "--out", str(tmp_path / "r2.json"),
                      "--report", str(tmp_path / "s2.md")]) == 0


@pytest.mark.parametrize("bench", ["lna_pex", "montecarlo", "layout"])
def test_a_result_file_not_written_fails_the_sign_off(tmp_path, bench):
    d = _signoff_results(tmp_path / "res")
    (d / f"{bench}.json").unlink()
    assert _main(tmp_path, d) == 1
    out = json.loads((tmp_path / "r.json").read_text())
    assert any(r["status"].startswith(f"missing ({bench}.json") and r["counts"] for r in out)


@pytest.mark.parametrize("field, value, match", [
    ("row", "lna.gian", "names no row"),
    ("corners", ["nokit_hot"], "unknown corner"),
    ("netlist", "layout", "netlist must be"),
    ("reason", " ", "must not be empty"),
])
def test_a_malformed_list_entry_is_refused(tmp_path, field, value, match):
    p = _pending(tmp_path / "nym.toml", [dict(ENTRY, **{field: value})])
    with pytest.raises(spec.SpecError, match=match):
        spec.load_pending(p)
    bare = dict(ENTRY)
    del bare["closes"]
    with pytest.raises(spec.SpecError, match="lacks"):
        spec.load_pending(_pending(tmp_path / "nym2.toml", [bare]))
    with pytest.raises(spec.SpecError, match="must exist"):
        spec.load_pending(tmp_path / "none.toml")


def test_the_committed_list_loads_and_release_waits_for_it(tmp_path):
    committed = spec.load_pending()
    assert spec.main(["--release-check"]) == (1 if committed else 0)
    p = _pending(tmp_path / "nym.toml", [ENTRY])
    assert spec.main(["--release-check", "--pending", str(p)]) == 1
    assert spec.main(["--release-check", "--pending", str(_pending(tmp_path / "e.toml", []))]) == 0


def test_sign_off_runs_every_step_and_the_check_last():
    steps = [" ".join(a) for _, a in signoff.STEPS + [signoff.SPEC]]
    assert steps[-1] == "-m otrex.spec --signoff"
    assert any("otrex.benches --corners signoff" in s and "--only" not in s for s in steps)
    assert any("lna_pex" in s and "mixer_pex" in s for s in steps)
    assert any("otrex.montecarlo --runs" in s for s in steps) and signoff.MC_RUNS >= 20
    assert any("otrex.layout.tile" in s for s in steps)
    out = subprocess.run([sys.executable, "-m", "otrex.signoff", "--list"], cwd=ROOT, capture_output=True,
                         text=True)
    assert out.returncode == 0 and "otrex.spec --signoff" in out.stdout


def test_every_module_runs_main_after_everything_is_defined():
    """`python -m otrex.sizing` once called main() above a function main() needed (NameError in `make`, unseen by
    the tests that import the module): the `if __name__ == "__main__"` block is the last statement of every module."""
    for p in sorted((ROOT / "otrex").rglob("*.py")) + sorted((ROOT / "blocks").rglob("*.py")):
        body = ast.parse(p.read_text()).body
        mains = [i for i, n in enumerate(body) if isinstance(n, ast.If) and "__main__" in ast.unparse(n.test)]
        assert all(i == len(body) - 1 for i in mains), f"{p}: code after the __main__ block"


def test_makefile_declares_what_each_target_needs():
    mk = (ROOT / "Makefile").read_text()
    targets = {ln.split(":")[0]: ln for ln in mk.splitlines() if ln and not ln[0].isspace() and ":" in ln
               and not ln.startswith((".", "#")) and "=" not in ln.split(":")[0]}
    for t in ("benches", "corners-short", "corners", "mc", "mc-short", "faults", "layout", "drc", "lvs", "tile",
              "pex", "pex-long", "signoff", "recentre"):
        assert "$(SPIRAL_MODELS)" in targets[t], t
    assert "$(BENCH_RESULTS)" in targets["spec"]
    assert targets["test"].startswith("test: all")
    assert "not slow" not in mk and "pytest -q" in mk


@pytest.mark.parametrize("value, rc", [(94.99, 1), (95.0, 0)])
def test_the_monte_carlo_yield_rows_gate_at_their_limit(tmp_path, value, rc):
    lim = {r.block: r.limit for r in ROWS if r.name == "yield"}
    assert set(lim) == {"lna", "mixer", "bias"} and set(lim.values()) == {95.0}

    def m(b, data):
        if b == "montecarlo":
            for r in data["rows"]:
                if r["block"] == "mixer":
                    r["value"] = value
    assert _main(tmp_path, _signoff_results(tmp_path / "res", m)) == rc


def _just(r, side):
    """A value 0.01 (of the row's unit) just inside or just past the row's limit."""
    step = 0.01 if side == "inside" else -0.01
    return r.limit + step if r.kind == "min" else r.limit - step


#: every row on the netlist it is judged on, plus every per-corner row of an extracted block again on its extraction
JUDGED = [(r.key, r.bench + ("_pex" if r.stage == "extracted" else "")) for r in ROWS] + \
    [(r.key, f"{r.bench}_pex") for r in ROWS if f"{r.bench}_pex" in PEX and r.stage != "extracted"]


@pytest.mark.parametrize("key, bench", JUDGED)
def test_every_row_fails_just_past_its_limit_and_passes_just_inside(tmp_path, key, bench, gate):
    """Each row of spec/spec.toml (min and max, per corner and across corners, schematic and after extraction) at
    limit -/+ 0.01 of its unit: just past fails the sign-off, just inside passes."""
    row = next(r for r in ROWS if r.key == key)
    corner = corners.signoff_corners(bench)[-1] if row.corners == "each" else "across"

    def plant(value):
        def m(b, data):
            if b == bench:
                for r in data["rows"]:
                    if r["name"] == row.name and r["corner"] == corner and r.get("block", row.block) == row.block:
                        r["value"] = value
        return m
    ok = {}
    for side in ("inside", "past"):
        d = _signoff_results(tmp_path / side, plant(_just(row, side)))
        rc = _main(tmp_path, d)
        assert rc in (0, 1)
        ok[side] = rc == 0
    net = "extracted" if bench.endswith("_pex") else "schematic"
    gate(f"spec row {key} ({row.kind}, {net}, {corner})", f"{row.limit:g} {row.unit}", f"{_just(row, 'inside'):.4g}",
         ok["inside"], f"{_just(row, 'past'):.4g}", ok["past"])


def test_an_extracted_soa_failure_fails_and_is_named_after_its_block(tmp_path):
    def m(b, data):
        if b == "lna_pex":
            data["soa"][0]["pass"] = False
    d = _signoff_results(tmp_path / "res", m)
    assert _main(tmp_path, d) == 1
    bad = [r for r in json.loads((tmp_path / "r.json").read_text()) if r["counts"] and not r["pass"]]
    assert [(r["block"], r["name"], r["netlist"]) for r in bad] == [("lna (extracted)", "soa", "extracted")]
    c = corners.signoff_corners("lna_pex")[0]
    entry = dict(ENTRY, row="lna.soa", netlist="extracted", corners=[c])
    assert _main(tmp_path, d, [entry]) == 0


def test_a_committed_report_is_never_replaced_by_one_with_holes(tmp_path, capsys):
    """make spec-report writes reports/spec.md; with results missing it must refuse and leave the file alone."""
    from otrex import REPORTS
    target = REPORTS / "spec_refusal_test.md"
    d = _signoff_results(tmp_path / "res")
    (d / "chain.json").unlink()
    pend = _pending(tmp_path / "nym.toml", [])
    try:
        rc = spec.main(["--results", str(d), "--pending", str(pend), "--out", str(tmp_path / "r.json"),
                        "--report", str(target), "--signoff"])
        assert rc == 2 and not target.exists()
        assert "NOT written" in capsys.readouterr().err
    finally:
        target.unlink(missing_ok=True)


def test_the_datasheet_check_requires_the_long_set(tmp_path):
    long_names = [c.name for c in corners.corner_set("long")]
    assert corners.required_corners("long", "lna") == long_names
    assert corners.required_corners("long", "lna_pex") == long_names
    assert corners.required_corners("long", "montecarlo") == ["typ"]
    # sign-off results (7 corners) are not a datasheet: the long corners are missing
    d = _signoff_results(tmp_path / "res")
    pend = _pending(tmp_path / "nym.toml", [])
    assert spec.main(["--results", str(d), "--pending", str(pend), "--out", str(tmp_path / "r.json"),
                      "--report", str(tmp_path / "s.md"), "--datasheet"]) == 1
    with pytest.raises(corners.UnknownCorner):
        corners.required_corners("nokit", "lna")


def test_listed_finds_only_what_an_entry_covers():
    for p in spec.load_pending():
        block, name = p.row.split(".")
        c = next(c for c in p.corners if c != "*")
        assert spec.listed(block, name, c, p.netlist) == p
        other = "extracted" if p.netlist == "schematic" else "schematic"
        assert spec.listed(block, name, c, other) in (None, *[q for q in spec.load_pending()
                                                               if q.row == p.row and q.netlist == other])
    assert spec.listed("mixer", "conv_gain", "typ") is None
