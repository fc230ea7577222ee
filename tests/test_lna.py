"""LNA block at typical against the spec table, and the planted faults of issue 4:
L_e cut by one turn -> S11 out of spec; input-device emitter count halved -> the spec check fails."""
import json
import math

import pytest

from otrex import BUILD, corners, spec
from otrex.benches import lna
from otrex.spiral import Geometry, model_subckt

TYP = corners.get("typ")
ROWS = [r for r in spec.load_table() if r.block == "lna"]
BLOCK = (lna.BLOCKS / "lna" / "lna.spice").read_text()


def _verdict(rows, tmp_path, name):
    d = tmp_path / name
    d.mkdir()
    (d / "lna.json").write_text(json.dumps({"bench": "lna", "corners": ["typ"], "rows": rows,
                                            "soa": [{"corner": "typ", "pass": True}]}))
    return {r["name"]: r for r in spec.check(ROWS, d) if r["corner"] == "typ"}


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
    assert {r.name for r in ROWS if r.corners == "each"} <= set(v)
    assert all(r["pass"] for r in v.values()), {k: (r["value"], r["status"]) for k, r in v.items()}
    assert abs(info["nf_noise_f0"] - info["nf_sp_f0"]) < 0.1


def _l_e_one_turn_less() -> str:
    rec = {r["name"]: r for r in json.loads((BUILD / "spirals" / "spirals.json").read_text())["spirals"]}["L_E"]
    g = Geometry(**rec["geometry"])
    if g.n - 1 >= 1:
        fault = model_subckt("L_E_CUT", Geometry(**{**rec["geometry"], "n": g.n - 1}))
        return fault + BLOCK.replace("XLE e vss vss L_E", "XLE e vss vss L_E_CUT")
    # a one-turn L_e cut by one turn is no coil at all: the emitter goes straight to the ground ring
    return BLOCK.replace("XLE e vss vss L_E", "XLE e vss vss rppd w=20e-6 l=0.4e-6 b=0 m=4")


def test_planted_fault_l_e_cut_by_one_turn_fails_s11(typ_rows, tmp_path):
    rows, _ = lna.measure(TYP, block_text=_l_e_one_turn_less())
    v = _verdict(rows, tmp_path, "le")
    assert v["s11"]["status"] == "FAIL"
    good = _verdict(typ_rows[0], tmp_path, "le_ref")
    assert good["s11"]["pass"]


def test_planted_fault_half_the_emitters_fails_the_spec_check(typ_rows, tmp_path):
    half = BLOCK.replace("XQ1C c1 b e vss npn13G2 Nx=10 mm_ok=1\n", "").replace(
        "XQ1D c1 b e vss npn13G2 Nx=10 mm_ok=1\n", "")
    assert half != BLOCK
    rows, info = lna.measure(TYP, block_text=half)
    v = _verdict(rows, tmp_path, "half")
    failing = {k for k, r in v.items() if not r["pass"]}
    assert failing, "halving the input device must fail the spec check"
    # NF and IIP3 both get worse than the unfaulted design (whether past their limits is reported, not assumed)
    ok = {r["name"]: r["value"] for r in typ_rows[0]}
    bad = {r["name"]: r["value"] for r in rows}
    assert bad["iip3"] < ok["iip3"] and bad["nf"] > ok["nf"]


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
