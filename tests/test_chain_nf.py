"""Chain noise figure with the image band (issue 30; blocks/chain/bench.py `noise_figure`, blocks/chain/README.md).

* the formula with known numbers (no simulation): closed forms, the image term's sense, the old Friis sum as the
  special case of an LNA that adds nothing at the image;
* the mixer's source shares (c_n of the frozen transfer) on the ideal commutator, and against the mixer's own
  transients at the image and at 3 f_LO -/+ f_IF;
* the chain at typ and wcs_lv_hot, 5.8 GHz, against the checker's case c-chain-image-nf (tests/fixtures/): chain.nf at
  or above the lower bound built from the same run's own gains and LNA NFs, and at or above the case's bounds; the
  run's gains and LNA NFs agree with the case's outside measurement; the LNA's NF at the image by `.noise` too.
The chain decks are those of the sign-off (`python -m otrex.benches --corners signoff`), taken from the result
cache when it ran first (make test).
"""
import math
import re

import numpy as np
import pytest

from otrex import BUILD, ROOT, corners, spice
from otrex.benches import chain, lna, mixer
from conftest import md_table

CASE = "c-chain-image-nf"
FIXTURE = ROOT / "tests" / "fixtures" / CASE / "README.md"
SHARED = ROOT.parent / "shared" / "cases" / CASE / "README.md"
F_SIG = 5.8e9
db = lambda x: 10 ** (x / 10)  # noqa: E731


# ------------------------------------------------------------------------------------------------ the formula
def nf(**kw):
    base = dict(f_lna_sig=1.0, f_lna_img=1.0, g_c_sig=1000.0, g_c_img=1000.0, g_a_lna_sig=100.0, f_mix_ssb=2.0,
                rho_img=1.0)
    base.update(kw)
    return chain.noise_figure(**base)


def test_noiseless_lna_and_mixer_with_equal_image_gain_is_the_ssb_3db():
    """A noiseless chain whose image converts as the signal does: the source's two bands, F = 2 (3.01 dB)."""
    r = nf()
    assert r["f"] == pytest.approx(2.0, rel=1e-12)
    assert r["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert r["term_mixer_own"] == 0 and r["term_harmonics"] == 0


def test_closed_form_with_a_noisy_lna_and_a_noiseless_mixer():
    """F_LNA 1.5 at the signal and 1.2 at the image, image gain 3 dB below the signal:
    F = 1.5 + 0.5012 * 1.2 (the lower bound) - the mixer adds nothing beyond its source's two bands."""
    r = nf(f_lna_sig=1.5, f_lna_img=1.2, g_c_sig=1000.0, g_c_img=1000.0 * db(-3.0), f_mix_ssb=2.0, rho_img=1.0)
    f = 1.5 + db(-3.0) * 1.2
    assert r["f"] == pytest.approx(f, rel=1e-12)
    assert r["lower_bound_db"] == pytest.approx(10 * math.log10(f), abs=1e-12)


def test_mixer_terms_referred_through_the_lna_gain():
    """Mixer F 20 (13 dB) with image share 1 and harmonic share 0.2; LNA G_A 20 dB; harmonic bands at T_h = 10 T0:
    mixer's own (20 - 1 - 1 - 0.2)/100, harmonics 0.2 * 10 / 100."""
    r = nf(f_lna_sig=1.3, f_lna_img=1.25, g_c_img=500.0, f_mix_ssb=20.0, rho_img=1.0, rho_harm=0.2, t_harm=10.0)
    assert r["term_mixer_own"] == pytest.approx(17.8 / 100, rel=1e-12)
    assert r["term_harmonics"] == pytest.approx(0.02, rel=1e-12)
    assert r["f"] == pytest.approx(1.3 + 0.5 * 1.25 + 0.178 + 0.02, rel=1e-12)
    # the harmonic bands at kT0 (t_harm 1, the mixer bench's assumption): F_mix - 1 - rho_img over G_A
    r1 = nf(f_lna_sig=1.3, f_lna_img=1.25, g_c_img=500.0, f_mix_ssb=20.0, rho_img=1.0, rho_harm=0.2)
    assert r1["term_mixer_own"] + r1["term_harmonics"] == pytest.approx(18.0 / 100, rel=1e-12)


def test_image_term_vanishes_without_image_gain():
    r = nf(f_lna_sig=1.4, f_lna_img=3.0, g_c_img=0.0, f_mix_ssb=10.0, rho_img=1.0, g_a_lna_sig=50.0)
    assert r["term_image"] == 0
    assert r["f"] == pytest.approx(1.4 + 8.0 / 50.0, rel=1e-12)


def test_swapping_signal_and_image_gains_moves_the_figure_the_right_way():
    """Image 6 dB below the signal against 6 dB above it: the image term is x1/4 against x4."""
    lo = nf(f_lna_sig=1.4, f_lna_img=1.4, g_c_sig=1000.0, g_c_img=250.0)
    hi = nf(f_lna_sig=1.4, f_lna_img=1.4, g_c_sig=250.0, g_c_img=1000.0)
    assert lo["term_image"] == pytest.approx(0.35, rel=1e-12)
    assert hi["term_image"] == pytest.approx(5.6, rel=1e-12)
    assert hi["f"] > lo["f"]


def test_old_friis_sum_is_the_case_of_an_lna_adding_nothing_at_the_image():
    """If the noise entering the mixer at the image were kT0 (G_A(f_i) F_LNA(f_i) = 1), the chain's image gain is
    the mixer's image share over the LNA's signal gain, and the sum is the old F_LNA + (F_mix - 1)/G_A."""
    g_a, f_mix, rho, g_mix = 80.0, 25.0, 0.93, 10.0
    f_lna_img = 1.25
    g_a_img = 1 / f_lna_img                   # the LNA's available output noise at the image is kT0
    r = nf(f_lna_sig=1.35, g_a_lna_sig=g_a, f_mix_ssb=f_mix, rho_img=rho, g_c_sig=g_a * g_mix,
           g_c_img=g_a_img * rho * g_mix, f_lna_img=f_lna_img)
    assert r["f"] == pytest.approx(1.35 + (f_mix - 1) / g_a, rel=1e-12)
    assert r["f_friis_old"] == pytest.approx(1.35 + (f_mix - 1) / g_a, rel=1e-12)


@pytest.mark.parametrize("bad", [dict(f_lna_sig=0.9), dict(f_mix_ssb=0.5), dict(g_c_sig=0.0), dict(g_a_lna_sig=0.0),
                                 dict(g_c_img=-1.0), dict(f_lna_img=float("nan")), dict(rho_img=1.5),
                                 dict(rho_img=0.9, rho_harm=0.2), dict(t_harm=float("inf"))])
def test_unphysical_inputs_are_refused(bad):
    with pytest.raises(ValueError):
        nf(**bad)


# ------------------------------------------------------------------------------------- the mixer's source shares
def test_source_shares_of_the_ideal_commutator():
    """Hard-switched commutator through the frozen-LO decks: c_-1 = c_1 (share 1), c_+-3 / c_1 of the 32-phase
    square wave (sin(pi/32) / sin(3 pi/32))^2, no even harmonics; the shares add up to the source ratio."""
    m = mixer.nf_validation(1e3, False, tag="t_shares")
    by = m["source_shares_by_harmonic"]
    k = mixer.K_PH
    c3 = (math.sin(math.pi / k) / math.sin(3 * math.pi / k)) ** 2
    assert m["source_share_image"] == pytest.approx(1.0, abs=1e-6)
    assert by["3"] == pytest.approx(c3, rel=1e-3) and by["-3"] == pytest.approx(c3, rel=1e-3)
    assert abs(by["0"]) < 1e-9 and abs(by["2"]) < 1e-9
    assert 1 + m["source_share_image"] + m["source_share_harmonics"] == pytest.approx(m["source_ratio"], rel=1e-12)
    assert m["source_ratio"] == pytest.approx(math.pi ** 2 / 4, rel=0.02)


def test_mixer_source_shares_against_its_own_transients():
    """The shares that the frozen-LO F_mix holds (image, 3 f_LO -/+ f_IF) against the mixer bench's transients at
    3.5 / 12.5 / 14.5 GHz over 5.5 GHz (LO 4.5 GHz). The frozen transfer takes every band at f_RF, the transient sees
    the input network at the band's own frequency: within 1 dB (a factor 2 would be 3 dB)."""
    c = corners.get("typ")
    m = mixer.mixer_nf(c, tag="chain_mixnf")
    t = mixer.image_conversion(c, tag="chain_miximg", harmonics=True)
    by = m["source_shares_by_harmonic"]
    assert abs(10 * math.log10(t["image_ratio"] / m["source_share_image"])) < 1.0, (t, m["source_share_image"])
    for key, n in (("lo3_minus", "-3"), ("lo3_plus", "3")):
        assert abs(10 * math.log10(t[f"{key}_ratio"] / by[n])) < 1.0, (key, t, by)
    # the 3rd harmonic's two bands are most of what is not signal or image
    assert by["3"] + by["-3"] > 0.7 * m["source_share_harmonics"]


# --------------------------------------------------------------------------------------- the checker's case
def case_table() -> dict:
    """{quantity: {corner: value}} from the fixture's markdown table."""
    rows = md_table(FIXTURE.read_text())
    first = next(iter(rows[0]))
    return {r[first]: {h: float(v) for h, v in r.items() if h != first} for r in rows}


def case_value(table: dict, pattern: str, corner: str) -> float:
    hits = [k for k in table if re.search(pattern, k)]
    assert len(hits) == 1, (pattern, list(table))
    return table[hits[0]][corner]


def test_fixture_is_the_checker_s_case():
    assert FIXTURE.read_text() == SHARED.read_text()


@pytest.fixture(scope="module", autouse=False)
def spiral_models():
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS):
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


@pytest.fixture(scope="module", params=["typ", "wcs_lv_hot"])
def at58(request, spiral_models):
    c = corners.get(request.param)
    return c, chain.measure(c, freqs=(F_SIG,))


def test_chain_nf_counts_the_image_band(at58):
    c, m = at58
    t = m["nf_terms"][F_SIG]
    assert t["f_image"] == pytest.approx(3.8e9) and t["f_lo"] == pytest.approx(4.8e9)
    # the lower bound from this run's own transient gains and LNA NFs (no mixer noise at all)
    bound = 10 * math.log10(db(t["nf_lna_signal_db"])
                            + db(t["conv_gain_image_db"] - t["conv_gain_signal_db"]) * db(t["nf_lna_image_db"]))
    assert m["nf"][F_SIG] >= bound, (m["nf"][F_SIG], bound)
    assert t["lower_bound_db"] == pytest.approx(bound, abs=1e-9)
    # the mixer only adds: strictly above the bound, and above the old sum that left the image out
    assert m["nf"][F_SIG] > bound + 0.1 and m["nf"][F_SIG] > t["nf_friis_old_db"] + 0.5
    # the terms make the figure
    assert 10 * math.log10(t["term_lna_signal"] + t["term_image"] + t["term_mixer_own"] + t["term_harmonics"]) \
        == pytest.approx(m["nf"][F_SIG], abs=1e-9)
    # the case's bounds (its table, measured outside the project)
    tab = case_table()
    assert m["nf"][F_SIG] >= case_value(tab, r"^lower bound", c.name), (m["nf"][F_SIG], tab)
    # the row is the worst of the frequencies measured
    assert m["nf_max"] == max(m["nf"].values())
    # every factor referred to 290 K; at 27 C the circuit's own noise is a little above its 290-K share and the
    # source's the same in every band, so the chain's 290-K figure is a little above its circuit-temperature one
    if c.name == "typ":
        assert 0 < m["nf"][F_SIG] - m["nf_circuit_t"][F_SIG] < 0.1


def test_chain_gains_and_lna_nfs_agree_with_the_case(at58):
    """Against the checker's own decks and DFT: gains within 0.3 dB (different step, window and post-processing;
    0.3 dB is 7 % of the image term, a factor 2 is 3 dB), the image-minus-signal difference within 0.2 dB, LNA NFs
    within 0.05 dB (the same `.sp` analysis of the same netlist; the table gives 3 decimals)."""
    c, m = at58
    t = m["nf_terms"][F_SIG]
    tab = case_table()
    g_s = case_value(tab, r"tone at 5\.8 GHz", c.name)
    g_i = case_value(tab, r"tone at the image 3\.8 GHz", c.name)
    assert t["conv_gain_signal_db"] == pytest.approx(g_s, abs=0.3)
    assert t["conv_gain_image_db"] == pytest.approx(g_i, abs=0.3)
    assert t["image_minus_signal_db"] == pytest.approx(g_i - g_s, abs=0.2)
    assert t["nf_lna_signal_db"] == pytest.approx(case_value(tab, r"^LNA NF at 5\.8 GHz", c.name), abs=0.05)
    assert t["nf_lna_image_db"] == pytest.approx(case_value(tab, r"^LNA NF at 3\.8 GHz", c.name), abs=0.05)


def test_lna_nf_at_the_image_by_noise_analysis(at58):
    """The LNA's NF at 3.8 GHz by `.noise` (input-referred noise against the 50-ohm source's own, noiseless load)
    against the `.sp` figure the chain uses: another analysis, its own post-processing."""
    c, m = at58
    f = 3.8e9
    ctl = f"noise v(rfout) VS lin 1 {f:.4e} {f:.4e}\nsetplot noise1\nwrite noise.raw inoise_spectrum\n"
    r = spice.run(f"t_chain_lna_noise_{c.name}_38", lna.netlist(c, lna.NOISE_PORTS), ctl, c,
                  expect={"noise": ["inoise_spectrum"]})
    nf_noise = lna.noise_nf_t0(float(abs(r.vec("noise", "inoise_spectrum")[0])), c)
    assert nf_noise == pytest.approx(m["nf_terms"][F_SIG]["nf_lna_image_db"], abs=0.05)
    # and the LNA still amplifies the image: its available gain there within 3 dB of the signal's
    t = m["nf_terms"][F_SIG]
    assert t["g_a_lna_image_db"] > t["g_a_lna_signal_db"] - 3
