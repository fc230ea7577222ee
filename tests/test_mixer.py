"""Gilbert mixer (blocks/mixer): the unfaulted block passes its spec rows at typ, Monte Carlo has a real spread,
the noise-figure method reproduces the ideal switching mixer, and planted faults are caught.

Planted faults:
* LO far too small (0.05 Vpp differential) -> conversion gain fails its row.
* one quad transistor 2x its partner (XQ3 Nx=2): see test_fault_quad_size for what it does and does not move.
"""
import math
import re

import numpy as np
import pytest

from otrex import BLOCKS
from otrex.benches import mixer
from otrex.spec import load_table

BLOCK = BLOCKS / "mixer" / "mixer.spice"


def limits() -> dict:
    """The rows the mixer bench measures (the mixer's yield row is the Monte Carlo bench's: tests/test_montecarlo.py)."""
    return {r.name: r for r in load_table() if r.block == "mixer" and r.bench == "mixer"}


def failing(rows) -> set:
    lim = limits()
    return {r["name"] for r in rows if not lim[r["name"]].ok(r["value"])}


@pytest.fixture(scope="module")
def typ():
    return mixer.measure("typ", mc_runs=mixer.MC_SHORT, tag="tmix")


def test_block_has_only_kit_devices():
    body = BLOCK.read_text()
    inst = [ln.split()[0] for ln in body.splitlines() if ln.strip() and ln.strip()[0] not in "*.+"]
    assert inst and all(i[0].upper() == "X" for i in inst), inst
    for ln in body.splitlines():
        if ln.startswith("X"):
            assert "mm_ok=1" in ln, f"mismatch not enabled: {ln}"
            assert re.search(r"\b(npn13G2|rppd|cap_cmim)\b", ln), ln


def test_unfaulted_passes_at_typ(typ):
    rows = mixer.rows_of(typ)
    assert {r["name"] for r in rows} == set(limits())
    assert not failing(rows), rows
    assert typ["soa"]["pass"], typ["soa"]
    nom = typ["nominal"]
    assert nom["s11_db"] < -10                       # on-chip 50-ohm match
    assert max(nom["quad_vce_peak"], nom["rfpair_vce_peak"]) < 1.3   # transient Vce, well below 1.6 V
    assert min(nom["quad_vce_min"], nom["rfpair_vce_min"]) > 0.3     # no hard saturation


def test_monte_carlo_has_spread(typ):
    mc = typ["mc"]
    assert len(mc) >= 20
    assert len({r["seed"] for r in mc}) == len(mc)
    lo_if = np.array([r["lo_to_if_dbm"] for r in mc])
    off = np.array([r["if_dc_offset_mv"] for r in mc])
    assert lo_if.std() > 1.0 and np.abs(off).max() > 0.5   # mismatch really drawn per run
    assert lo_if.max() > typ["nominal"]["lo_to_if_dbm"] + 3


def test_fault_lo_amplitude_too_small():
    m = mixer.measure("typ", mc_runs=0, lo_vpp=0.05, tag="tmix_lo005", with_soa=False)
    assert "conv_gain" in failing(mixer.rows_of(m)), m["nominal"]["conv_gain"]


def test_fault_quad_size(typ):
    """XQ3 made Nx=2 (its partner XQ4 Nx=1).

    Physics (README "Planted faults"): a size (I_S) mismatch inside one switching pair is an offset of that pair;
    in a double-balanced quad it shifts the pair's switching instants symmetrically, so it appears at the IF as DC
    offset and 2 f_LO, while the f_LO term cancels to first order (f_LO at the IF needs I_C1 != I_C2 of the RF pair
    or a capacitive imbalance). The bench catches the fault in the 2 f_LO and DC terms and in LO-to-RF; the
    lo_to_if row (limit -30 dBm) does NOT fail: measured -57 dBm faulted vs -59 dBm unfaulted nominal.
    """
    txt = BLOCK.read_text()
    bad, n = re.subn(r"(?m)^(XQ3 .*?)Nx=1", r"\1Nx=2", txt)
    assert n == 1
    f = mixer.measure("typ", mc_runs=0, block_text=bad, tag="tmix_q3x2", with_soa=False)["nominal"]
    nom = typ["nominal"]
    mc_off = max(abs(r["if_dc_offset_mv"]) for r in typ["mc"])
    assert f["lo2_to_if_dbm"] > nom["lo2_to_if_dbm"] + 60          # 2 f_LO at the IF: ~ -53 dBm vs < -130 dBm
    assert abs(f["if_dc_offset_mv"]) > 1.5 * mc_off                  # DC offset beyond every Monte Carlo draw
    assert f["lo_to_rf_dbm"] > max(r["lo_to_rf_dbm"] for r in typ["mc"])   # LO-to-RF beyond every MC draw
    # documented, not hidden: the f_LO feedthrough row itself stays within its limit
    assert f["lo_to_if_dbm"] < limits()["lo_to_if"].limit


def test_nf_method_reproduces_ideal_switching_mixer():
    """Source at the circuit temperature (nf_ssb_circuit_t_db): pi^2/4, +3.01 dB with a noisy termination. Referred to
    290 K (nf_ssb_db, the figure the bench reports): still pi^2/4 (the source is the only noise, and the IEEE SSB
    figure puts it at 290 K in every band), while the termination is circuit noise: +10 log10(1 + T/290)."""
    pi2 = 10 * math.log10(math.pi ** 2 / 4)                                          # 3.92 dB
    hard = mixer.nf_validation(1e3, False, tag="tnfv")
    assert hard["nf_ssb_circuit_t_db"] == pytest.approx(pi2, abs=0.05)
    assert hard["nf_ssb_db"] == pytest.approx(pi2, abs=0.05)
    noisy = mixer.nf_validation(1e3, True, tag="tnfv")
    assert noisy["nf_ssb_circuit_t_db"] - hard["nf_ssb_circuit_t_db"] == pytest.approx(3.0103, abs=0.01)
    assert noisy["nf_ssb_db"] - hard["nf_ssb_db"] == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.01)
    assert noisy["nf_ssb_db"] == pytest.approx(noisy["nf_analytic_db"], abs=0.05)
    soft = mixer.nf_validation(5.0, False, tag="tnfv")
    assert soft["nf_ssb_db"] == pytest.approx(soft["nf_analytic_db"], abs=0.02)
    assert soft["nf_ssb_circuit_t_db"] == pytest.approx(soft["nf_analytic_circuit_t_db"], abs=0.02)
    tr = mixer.nf_validation_tran(5.0, tag="tnfv_tr")
    assert tr["g_tran"] == pytest.approx(tr["g_analytic"], rel=1e-3)


def test_nf_method_at_125c_refers_circuit_noise_to_290k_and_keeps_the_source_s():
    """At 125 C (wcs_lv_hot) the ideal commutator is still pi^2/4 at both references, and the noisy termination adds
    3.01 dB at the circuit temperature but 10 log10(1 + 398.15/290) = 3.75 dB referred to 290 K."""
    pi2 = 10 * math.log10(math.pi ** 2 / 4)
    hard = mixer.nf_validation(1e3, False, tag="tnfv_hot", corner="wcs_lv_hot")
    noisy = mixer.nf_validation(1e3, True, tag="tnfv_hot", corner="wcs_lv_hot")
    assert hard["nf_ssb_circuit_t_db"] == pytest.approx(pi2, abs=0.05) and hard["nf_ssb_db"] == pytest.approx(pi2, abs=0.05)
    assert noisy["nf_ssb_circuit_t_db"] - hard["nf_ssb_circuit_t_db"] == pytest.approx(3.0103, abs=0.01)
    assert noisy["nf_ssb_db"] - hard["nf_ssb_db"] == pytest.approx(10 * math.log10(1 + 398.15 / 290), abs=0.01)
    assert noisy["nf_ssb_db"] == pytest.approx(noisy["nf_analytic_db"], abs=0.05)
