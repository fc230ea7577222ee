"""Chain (blocks/chain): RF-to-IF conversion gain and NF at typical against the spec table, and a planted fault.

Planted fault: the mixer's LO inputs tied to one phase of the LO buffer (lop on both quad inputs) - the quad no
longer commutates, so the conversion gain collapses and chain.gain fails."""
import math

import pytest

from otrex import BLOCKS, BUILD, corners, spec
from otrex.benches import chain, lna, mixer

TYP = corners.get("typ")
LIM = {r.name: r for r in spec.load_table() if r.bench == "chain"}
TOP = (BLOCKS / "chain" / "chain.spice").read_text()


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS):
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


@pytest.fixture(scope="module")
def typ55():
    return chain.conversion(TYP, 5.5e9)


def test_chain_gain_current_and_nf_at_typical(typ55):
    assert LIM["gain"].ok(typ55["gain_db"]), typ55
    assert LIM["idd"].ok(typ55["idd_ma"]), typ55
    mix = mixer.mixer_nf(TYP, tag="t_chain_mixnf")
    f_mix = 10 ** (mix["nf_ssb_db"] / 10)
    sp = lna.sp_run(TYP, tag="_t_chain")
    nf = chain.noise_figure(sp, 5.5e9, f_mix)
    assert LIM["nf"].ok(nf), nf
    # Friis: the chain NF lies between the LNA's own NF and the LNA's NF plus the mixer's full NF
    assert sp["nf_f0"] < nf < sp["nf_f0"] + 10 * math.log10(f_mix)
    # both stages referred to 290 K; at 27 C each is a little above its circuit-temperature figure, so is the chain
    nf_t = chain.noise_figure(sp, 5.5e9, 10 ** (mix["nf_ssb_circuit_t_db"] / 10), "nf_band_circuit_t")
    assert 0 < nf - nf_t < 0.1


def test_planted_fault_lo_on_one_phase_fails_chain_gain(typ55):
    bad_top = TOP.replace("XMIX rf1 lop lon ", "XMIX rf1 lop lop ")
    assert bad_top != TOP
    bad = chain.conversion(TYP, 5.5e9, top_text=bad_top)
    assert not LIM["gain"].ok(bad["gain_db"]), bad
    assert bad["gain_db"] < typ55["gain_db"] - 20
