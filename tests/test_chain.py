"""Chain (blocks/chain): RF-to-IF conversion gain and current at typical against the spec table, and a planted fault
(the noise figure: tests/test_chain_nf.py).

Planted fault: the mixer's LO inputs tied to one phase of the LO buffer (lop on both quad inputs) - the quad no
longer commutates, so the conversion gain collapses and chain.gain fails."""
import pytest

from otrex import BLOCKS, BUILD, corners, spec
from otrex.benches import chain, lna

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


def test_chain_gain_and_current_at_typical(typ55):
    """(The chain's NF with its image band: tests/test_chain_nf.py.)"""
    assert LIM["gain"].ok(typ55["gain_db"]), typ55
    assert LIM["idd"].ok(typ55["idd_ma"]), typ55


def test_planted_fault_lo_on_one_phase_fails_chain_gain(typ55):
    bad_top = TOP.replace("XMIX rf1 lop lon ", "XMIX rf1 lop lop ")
    assert bad_top != TOP
    bad = chain.conversion(TYP, 5.5e9, top_text=bad_top)
    assert not LIM["gain"].ok(bad["gain_db"]), bad
    assert bad["gain_db"] < typ55["gain_db"] - 20
