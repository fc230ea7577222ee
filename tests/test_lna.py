"""LNA block at typical against the spec table, and the planted faults of issue 4:
L_e cut by one turn -> S11 out of spec; input-device emitter count halved -> S11 out of spec (NF and IIP3 worse, inside
their limits)."""
import math

import pytest

from otrex import BUILD, corners, faults, spec
from otrex.benches import lna

TYP = corners.get("typ")
ROWS = [r for r in spec.load_table() if r.block == "lna" and r.bench == "lna"]   # lna.yield: the Monte Carlo bench
BLOCK = (lna.BLOCKS / "lna" / "lna.spice").read_text()


def _verdict(rows, tmp_path, name, corner="typ"):
    return faults.verdicts(rows, corner)


@pytest.fixture(scope="module", autouse=True)
def spiral_models():
    """The LNA's spiral models come from `make spirals`; a fresh checkout builds them here (short flow)."""
    if not all((BUILD / "spirals" / "models" / f"{n}.spice").is_file() for n in lna.SPIRALS) or \
            not (BUILD / "spirals" / "spirals.json").is_file():
        from otrex.spiral import flow
        assert flow.main(["--short"]) == 0


@pytest.fixture(scope="module")
def typ_rows():
    return lna.measure(TYP)


def test_lna_meets_its_rows_at_typical(typ_rows, tmp_path):
    rows, info = typ_rows
    v = _verdict(rows, tmp_path, "ok")
    # the LNA bench's own per-corner rows (lna.yield is filled by the montecarlo bench, not by lna.measure)
    assert {r.name for r in ROWS if r.corners == "each" and r.bench == "lna"} <= set(v)
    assert all(r["pass"] for r in v.values()), {k: (r["value"], r["status"]) for k, r in v.items()}
    assert abs(info["nf_noise_f0"] - info["nf_sp_f0"]) < 0.1
    # every NF of the bench is referred to T0 = 290 K: ngspice's figure (source at 27 C) through the one conversion
    from otrex.noise import nf_to_t0
    assert info["nf_sp_f0"] == pytest.approx(nf_to_t0(info["nf_sp_f0_circuit_t"], TYP.temp), abs=1e-12)
    assert info["nf_sp_f0"] > info["nf_sp_f0_circuit_t"]
    assert next(r["value"] for r in rows if r["name"] == "nf") == pytest.approx(
        nf_to_t0(info["nf_max_circuit_t"], TYP.temp), abs=1e-12)


def test_iip3_is_the_worse_im3_product_at_the_sign_off_spacing(typ_rows):
    """The bench's IIP3 at typical: two tones at the row's sign-off spacing, settled N_TAU input time constants, both
    IM3 products reported and the worse one taken (issue 14)."""
    rows, info = typ_rows
    tt = info["two_tone"]
    iip3 = next(r["value"] for r in rows if r["name"] == "iip3")
    assert set(tt["spacings"]) == {f"{s / 1e6:g}" for s in lna.SPACINGS}
    per = tt["spacings"][f"{lna.SPACINGS[0] / 1e6:g}"]
    assert iip3 == min(per["iip3_lower"], per["iip3_upper"]) == per["iip3"]
    # the input network's time constant is Q1's base RC (4.9 pF DC block with the ~3 kohm base feed and input)
    assert 5e-9 < tt["tau"]["tau_s"] < 40e-9 and tt["settle_s"] == pytest.approx(lna.N_TAU * tt["tau"]["tau_s"])


def test_planted_fault_l_e_cut_by_one_turn_fails_s11(typ_rows, tmp_path):
    # the fault is caught through S11: the S-parameter bench's rows (its two-tone decks would add ~80 s and no verdict)
    sp = lna.sp_run(TYP, block_text=faults.lna_le_one_turn_less(BLOCK))
    rows = [{"name": n, "corner": TYP.name, "value": sp[n]}
            for n in ("gain", "nf", "s11", "idd", "s22", "s12", "k_min", "mu_min")]
    v = _verdict(rows, tmp_path, "le")
    assert v["s11"]["status"] == "FAIL"
    good = _verdict(typ_rows[0], tmp_path, "le_ref")
    assert good["s11"]["pass"]


# The half-size input device fails the spec check through S11 (a brief row) at every corner of the long set; NF and
# IIP3 get worse (reports/faults.md: the fault came nearest to the IIP3 limit at bcs 1.6 V 27 C, -7.6 dBm, on the
# former spiral model and 100 MHz tones) - issue 4 expected NF and IIP3 to fail, this design's margins are wider than
# the fault (reported, no limit moved). Run at the sign-off corner of the same process and supply, bcs 1.6 V 125 C:
# its unfaulted rows are the sign-off bench's own decks (served by the result cache in make test), so only the faulted
# block is simulated here (measured there: S11 fails, NF and IIP3 worse, IIP3 by more than 1 dB).
HALF_CORNER = "bcs_lv_hot"


def test_planted_fault_half_the_emitters_fails_the_spec_check(tmp_path):
    half = faults.lna_half_input(BLOCK)
    assert half.count("npn13G2 Nx=10") == BLOCK.count("npn13G2 Nx=10") - 2
    c = corners.get(HALF_CORNER)
    good_rows, _ = lna.measure(c)
    bad_rows, _ = lna.measure(c, block_text=half)
    good = _verdict(good_rows, tmp_path, "half_ref", c.name)
    bad = _verdict(bad_rows, tmp_path, "half", c.name)
    assert all(r["pass"] for r in good.values()), {k: (r["value"], r["status"]) for k, r in good.items()}
    assert bad["s11"]["status"] == "FAIL", {k: (r["value"], r["status"]) for k, r in bad.items()}
    # NF and IIP3 get worse with half the input device (measured, not assumed)
    assert bad["nf"]["value"] > good["nf"]["value"]
    assert bad["iip3"]["value"] < good["iip3"]["value"] - 1.0


def test_iip3_slope_check_rejects_compressed_points():
    pts = [{"p_in": -20.0, "fund": 0.0, "im3": -40.0}, {"p_in": -15.0, "fund": 3.0, "im3": -30.0}]
    with pytest.raises(lna.BenchError, match="slopes"):
        lna.iip3_from(pts)


def test_stability_factors_of_a_known_network():
    import numpy as np
    # a matched attenuator (S11 = S22 = 0, S21 = S12 = 0.5) is unconditionally stable: K = (1 + 0.0625)/0.5
    s = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, mu = lna.stability(s)
    assert k[0] == pytest.approx((1 + 0.0625) / 0.5) and mu[0] == pytest.approx(1 / 0.25)
    # an active unilateral-ish network with |S22| > 1 is not
    s = np.array([[[0.2, 0.1], [3.0, 1.1]]], dtype=complex)
    assert lna.stability(s)[1][0] < 1


def test_lna_current_counts_its_own_bias_branches(typ_rows):
    """lna.idd = the LNA's supply + the bias cell's LNA-only branches (replica units, follower, cascode reference):
    more than the LNA alone, less than the LNA plus the whole bias cell."""
    sp = typ_rows[1]["sp"]
    assert 0.15 < sp["idd_lna_branches_of_bias"] < sp["idd_bias_cell"]
    assert sp["idd"] == pytest.approx(sp["idd_lna"] + sp["idd_lna_branches_of_bias"], rel=1e-9)


def test_bench_biases_from_the_real_cell_with_a_nodeset():
    net = lna.netlist(TYP, lna.PORTS)
    assert "otrex_bias" in net and ".nodeset" in net and "v(xbias.na)=" in net


def test_a_fault_that_no_longer_fits_the_block_says_so():
    with pytest.raises(faults.FaultError, match="input device was resized"):
        faults.lna_half_input(BLOCK.replace("XQ1C c1 b e vss npn13G2 Nx=10", "XQ1C c1 b e vss npn13G2 Nx=8"))


def test_unmeasurable_iip3_is_a_failure_not_a_pass():
    rows = [{"name": "iip3", "corner": "typ", "value": float("nan")}, {"name": "s11", "corner": "typ", "value": -20.0}]
    v = faults.verdicts(rows, "typ")
    assert v["iip3"]["status"] == "not a number" and not v["iip3"]["pass"] and v["s11"]["pass"]


def test_two_tone_past_the_kit_rating_fails_iip3_in_a_fault_run(monkeypatch):
    """Planted: the two-tone decks raise the kit's SOA warning (as the L_e-less fault does at bcs/2.0 V/-40 C).
    The design's bench stops on it; a fault run reports iip3 as NaN with the warning - the spec check fails it."""
    from otrex import spice
    sp = dict(gain=20.0, nf=1.2, s11=-12.0, idd=4.0, s22=-12.0, s12=-50.0, k_min=5.0, mu_min=1.5, nf_f0=1.2,
              nfmin_f0=1.1, gain_f0=20.0)
    monkeypatch.setattr(lna, "sp_run", lambda c, block_text=None: sp)
    monkeypatch.setattr(lna, "noise_run", lambda c, block_text=None: 1.2)

    def over(c, block_text=None, spacings=None, powers=None):
        raise spice.SOAError("deck: kit safe-operating-area warning: |Vce|=1.603 has exceeded Vce_max=1.6")
    monkeypatch.setattr(lna, "spice_two_tone", over)
    with pytest.raises(spice.SOAError):
        lna.measure(TYP)
    rows, info = lna.measure(TYP, iip3_strict=False)
    iip3 = [r for r in rows if r["name"] == "iip3"][0]
    assert math.isnan(iip3["value"]) and "kit rating" in info["iip3_error"]
    v = faults.verdicts(rows, "typ")
    assert not v["iip3"]["pass"] and v["iip3"]["status"] == "not a number"
