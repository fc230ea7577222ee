"""The benches simulate what the spec files say (issue 13): the corner sections, supply and temperature written
into the decks are those of spec/corners.toml, and the frequencies the LNA and chain benches use are the f_ghz of
their rows in spec/spec.toml. Both files are read here with tomllib directly (not through otrex), so a bench that
kept its own copy of a corner or a band fails."""
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from otrex import BUILD, ROOT, corners, spice
from otrex.benches import chain, lna

SPEC = tomllib.loads((ROOT / "spec" / "spec.toml").read_text())
CORN = tomllib.loads((ROOT / "spec" / "corners.toml").read_text())
LIBS = {"hbt": "cornerHBT.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib", "mos": "cornerMOSlv.lib",
        "mos_hv": "cornerMOShv.lib"}


def f_of(block, name):
    return [f * 1e9 for f in next(r for r in SPEC["row"] if r["block"] == block and r["name"] == name)["f_ghz"]]


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    if not all((BUILD / "spirals" / "models" / rc / f"{n}.spice").is_file() for n in lna.SPIRALS for rc in CORN["rc"]):
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


@pytest.mark.parametrize("name", ["wcs_lv_hot", "bcs_hv_cold"])
def test_lna_deck_holds_the_corner_and_the_bands_of_the_spec_files(name):
    sp = lna.sp_run(corners.get(name), tag="_t_conditions")
    deck = Path(sp["deck"]).read_text()
    c = CORN["corner"][name]
    proc = CORN["process"][c["process"]]
    for fam, lib in LIBS.items():
        assert re.search(rf"(?m)^\.lib {re.escape(lib)} {proc.get(fam, proc['mos'])}$", deck), (fam, lib)
    assert re.search(rf"(?m)^\.param vdd={float(c['vdd'])}$", deck)
    assert re.search(rf"(?m)^\.temp {float(c['temp'])}$", deck)
    # the spiral models and the extracted wires' level come from the corner's RC pair in corners.toml
    rc = proc["rc"]
    _assert_rc_pair(deck, rc)
    band = re.search(r"(?m)^sp lin \d+ (\S+) (\S+) 1$", deck)
    assert band and [float(band.group(1)), float(band.group(2))] == pytest.approx(f_of("lna", "gain"))
    wide = re.search(r"(?m)^sp dec \d+ (\S+) (\S+) 0$", deck)
    assert wide and [float(wide.group(1)), float(wide.group(2))] == pytest.approx(f_of("lna", "k_min"))
    # the in-band rows the bench reports are taken over exactly that band
    assert sp["f_band"][0] == pytest.approx(f_of("lna", "s11")[0]) and sp["f_band"][-1] == pytest.approx(
        f_of("lna", "s11")[1])


def _assert_rc_pair(deck: str, rc: str):
    """The deck includes every LNA spiral model from build/spirals/models/<rc>/ (and from no other RC corner), those
    files are that RC corner's models, and the extracted-wire level is the pair's."""
    inc = re.findall(r"(?m)^\.include (\S*/spirals/models/\S+)$", deck)
    assert sorted(Path(p).name for p in inc) == sorted(f"{n}.spice" for n in lna.SPIRALS), inc
    assert {Path(p).parent.name for p in inc} == {rc}, inc
    lv = CORN["rc"][rc]
    for p in inc:
        assert f"RC corner {rc} (metal R {lv['r']}, dielectric C {lv['c']})" in Path(p).read_text()
    sel = {"min": -1, "typ": 0, "max": 1}[lv["r"]]
    m = re.search(r"(?m)^\.param otrex_rc_r=(-?\d) otrex_rc_c=(\S+)$", deck)
    assert m and int(m.group(1)) == sel
    assert (float(m.group(2)) > 1) == (lv["c"] == "max") and (float(m.group(2)) < 1) == (lv["c"] == "min")


@pytest.mark.parametrize("name", sorted(CORN["corner"]))
def test_every_corner_s_spiral_models_are_its_rc_pair(name):
    """Each named corner's LNA deck (and so the chain's and the extracted LNA's, which include the same spiral
    models) takes the spiral models of its process's RC pair in corners.toml; a process without a pair is refused."""
    c = corners.get(name)
    rc = CORN["process"][CORN["corner"][name]["process"]]["rc"]
    _assert_rc_pair(lna.netlist(c, lna.PORTS), rc)
    from otrex.benches import mixer
    assert mixer.netlist(c).count(".param otrex_rc_r=") == 1


def test_a_process_without_an_rc_pair_is_refused(monkeypatch):
    import dataclasses
    from otrex.spiral import stack
    t = {**corners._table(), "process": {**corners._table()["process"], "nopair": {"hbt": "hbt_typ"}}}
    monkeypatch.setattr(corners, "_table", lambda path=None: t)
    with pytest.raises(stack.StackError, match="names no rc corner"):
        lna.spiral_includes(dataclasses.replace(corners.get("typ"), process="nopair"))


def test_lna_spot_frequency_is_the_gain_change_row_s():
    assert [lna.F0] == pytest.approx(f_of("lna", "gain_change"))


def test_chain_measures_both_band_edges_and_the_centre_of_its_rows(monkeypatch):
    seen = []

    def conv(c, f, top_text=None, f_lo=None):
        seen.append((f, f - 1e9 if f_lo is None else f_lo))
        return {"gain_db": 25.0, "idd_ma": 10.0}
    fb = np.linspace(*f_of("chain", "gain"), 13)
    sp = {"f_band": fb, "s_band": np.tile(np.array([[0.1, 0.01], [5.0, 0.1]], dtype=complex), (13, 1, 1)),
          "nf_band": np.full(13, 1.5), "nf_band_circuit_t": np.full(13, 1.4)}
    sp_seen = []

    def sp_at(c, freqs, tag=""):
        sp_seen.extend(freqs)
        return {f: {"nf_db": 1.5, "nf_circuit_t_db": 1.4, "g_a_db": 10.0} for f in freqs}
    from otrex.benches import mixer
    monkeypatch.setattr(chain, "conversion", conv)
    monkeypatch.setattr(chain, "lna_sp_at", sp_at)
    monkeypatch.setattr(mixer, "mixer_nf", lambda c, tag=None: {
        "nf_ssb_db": 10.0, "nf_ssb_circuit_t_db": 9.9, "source_share_image": 1.0, "source_share_harmonics": 0.2,
        "source_shares_by_harmonic": {}})
    monkeypatch.setattr(mixer, "image_conversion", lambda c, tag=None: {"image_ratio": 0.9})
    monkeypatch.setattr(lna, "sp_run", lambda c, tag="": sp)
    m = chain.measure(corners.get("typ"))
    lo, hi = f_of("chain", "gain")
    band = [lo, (lo + hi) / 2, hi]
    # each band point with its low-side LO, and its image (f - 2 GHz) with the same LO
    want = sorted([(f, f - 1e9) for f in band] + [(f - 2e9, f - 1e9) for f in band])
    assert np.allclose(sorted(seen), want, rtol=0, atol=1.0), (sorted(seen), want)
    assert sorted(m["nf"]) == pytest.approx(band)
    # the LNA's NF at every image and at the LO's 3rd-harmonic bands
    assert set(np.round(np.array(sp_seen) / 1e6)) >= {round((f - 2e9) / 1e6) for f in band} | \
        {round((3 * (f - 1e9) + s * 1e9) / 1e6) for f in band for s in (-1, 1)}
    assert f_of("chain", "nf") == f_of("chain", "gain")


def test_every_named_and_long_set_corner_is_the_table_s():
    for name, c in CORN["corner"].items():
        k = corners.get(name)
        p = CORN["process"][c["process"]]
        assert (k.vdd, k.temp, k.hbt, k.res, k.cap, k.mos) == (c["vdd"], c["temp"], p["hbt"], p["res"], p["cap"],
                                                               p["mos"])
    longs = {(c.process, c.vdd, c.temp) for c in corners.long_set()}
    assert longs == {(p, float(v), float(t)) for p in CORN["process"] for v in CORN["sets"]["long_vdd"]
                     for t in CORN["sets"]["long_temp"]}


def _iip3_row():
    return next(r for r in SPEC["row"] if r["block"] == "lna" and r["name"] == "iip3")


@pytest.mark.parametrize("corner_set", ["signoff", "long"])
def test_lna_two_tone_decks_hold_the_iip3_row_s_centre_and_spacings(corner_set):
    """The two-tone decks (sign-off form; datasheet form at --corners long) put their tones at the centre f_ghz of
    lna.iip3 -/+ half of each spacing of spacing_mhz (spacing_mhz_long), with a window of whole periods of the tones
    and IM3 products, within the runner's point count for a settling of N_TAU x 25 ns (the slowest input time constant
    measured at the sign-off corners is 18 ns)."""
    row = _iip3_row()
    want = row["spacing_mhz_long" if corner_set == "long" else "spacing_mhz"]
    spacings = lna.two_tone_form(corner_set)
    assert [s / 1e6 for s in spacings] == pytest.approx(want)
    c = corners.get("typ")
    dut = lna.lna_dut(c)
    for s in spacings:
        plan = lna.tone_plan(s)
        for p in lna.tone_powers(corner_set):
            d = lna.two_tone_deck(c, p, plan, lna.N_TAU * 25e-9, dut)
            f = sorted(float(m) for m in re.findall(r"(?m)^VT\d \S+ \S+ dc 0 sin\(0 \S+ (\S+)\)$", d["netlist"]))
            assert len(f) == 2 and (f[0] + f[1]) / 2 == pytest.approx(row["f_ghz"][0] * 1e9, rel=1e-12)
            assert f[1] - f[0] == pytest.approx(s, rel=1e-9)
            assert "otrex_lna" in d["netlist"] and "RS s2 rfin 50" in d["netlist"]
            tran = re.search(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", d["control"])
            h, t_end = float(tran.group(1)), float(tran.group(2))
            win = t_end - d["k0"] * h
            for fk in (f[0], f[1], 2 * f[0] - f[1], 2 * f[1] - f[0]):
                assert fk * win == pytest.approx(round(fk * win), abs=1e-6)
            assert max(n for _, n in spice.planned_points(d["control"])) <= spice.MAX_POINTS


def test_the_benches_command_gives_the_lna_benches_their_corner_set(monkeypatch):
    """`python -m otrex.benches --corners long` runs the LNA (and the extracted LNA) in the datasheet form: the
    command passes the corner set to a bench whose run() takes it (the results writer is held off here)."""
    import inspect
    from otrex.benches import __main__ as bm, lna_pex
    for mod in (lna, lna_pex):
        assert "corner_set" in inspect.signature(mod.run).parameters
    seen = []

    def run(cs, short=True, corner_set=None):
        seen.append((len(cs), short, corner_set))
        return {"rows": []}
    monkeypatch.setattr(lna, "run", run)
    monkeypatch.setattr(bm, "write_results", lambda *a, **k: "(not written)")
    assert bm.main(["--corners", "long", "--only", "lna", "--short"]) == 0
    assert bm.main(["--corners", "signoff", "--only", "lna"]) == 0
    assert seen == [(len(corners.corner_set("long")), True, "long"), (len(CORN["sets"]["signoff"]), True, "signoff")]
    assert lna.two_tone_form("long") == lna.SPACINGS_LONG and lna.two_tone_form("signoff") == lna.SPACINGS
    assert lna.tone_powers("long") == lna.P_TONES_DBM and lna.tone_powers("signoff") == lna.P_TONES_SIGNOFF_DBM
