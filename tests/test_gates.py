"""Gates just inside and just past (issue 13) that are not spec rows: the bias cell's size budget, the .sp/.noise
NF agreement, the devices-only extraction proof, the Monte Carlo yield count and the tile area as the tile flow
writes it. Each uses the project's own check function on a value just inside (passes) and just past (fails)."""
import math

import pytest

from otrex import corners, spec
from otrex.benches import lna, lna_pex, mixer_pex
from otrex.layout import load_block_script

STEP = {"um": 0.005, "mm2": 1e-4, "dB": 0.001}


def test_bias_cell_size_budget(gate):
    L = load_block_script("bias")
    w = L.WIDTH_MAX_UM
    h = L.AREA_MAX_MM2 / (w * 1e-6) - STEP["um"]    # one grid step under the height that fills the area budget
    gate("bias cell width (um, layout budget)", L.WIDTH_MAX_UM, L.WIDTH_MAX_UM,
         L.size_check(L.WIDTH_MAX_UM, 100.0)["size_ok"], L.WIDTH_MAX_UM + STEP["um"],
         L.size_check(L.WIDTH_MAX_UM + STEP["um"], 100.0)["size_ok"])
    h_past = h + 2 * STEP["um"]
    gate("bias cell area (mm2, layout budget)", L.AREA_MAX_MM2, f"{w * h * 1e-6:.6f}", L.size_check(w, h)["size_ok"],
         f"{w * h_past * 1e-6:.6f}", L.size_check(w, h_past)["size_ok"])


def test_sp_and_noise_nf_agreement(gate):
    t = lna.NF_AGREE_DB
    nf = 1.5
    gate(".sp vs .noise NF agreement (dB)", t, f"{t - STEP['dB']:g}", lna.nf_methods_agree(nf + t - STEP["dB"], nf),
         f"{t + STEP['dB']:g}", lna.nf_methods_agree(nf + t + STEP["dB"], nf))
    assert not lna.nf_methods_agree(math.nan, nf)


def test_nf_agreement_compares_like_with_like_at_290k():
    """Both methods are referred to 290 K by the bench's own conversions: the same circuit-temperature noise gives the
    same figure through either, and a figure left at the circuit temperature beside one at 290 K is caught at 125 C
    (1.50 dB vs 1.95 dB) - the check still sees a source at the wrong temperature."""
    c = corners.get("wcs_lv_hot")
    nf_t = 1.50
    inoise = math.sqrt(10 ** (nf_t / 10) * 4 * 1.380649e-23 * (c.temp + 273.15) * 50.0)   # V/sqrt(Hz) for F_T
    nf_sp, nf_noise = lna.sp_nf_t0(nf_t, c), lna.noise_nf_t0(inoise, c)
    assert nf_sp == pytest.approx(1.95, abs=0.01) and nf_noise == pytest.approx(nf_sp, abs=1e-9)
    assert lna.nf_methods_agree(nf_noise, nf_sp)
    assert not lna.nf_methods_agree(nf_t, nf_sp) and not lna.nf_methods_agree(nf_noise, nf_t)


def test_the_bench_stops_when_the_two_nf_methods_disagree(monkeypatch):
    sp = dict(gain=20.0, nf=1.2, s11=-12.0, idd=4.0, s22=-12.0, s12=-50.0, k_min=5.0, mu_min=1.5, nf_f0=1.2,
              nfmin_f0=1.1, gain_f0=20.0)
    monkeypatch.setattr(lna, "sp_run", lambda c, block_text=None: sp)
    monkeypatch.setattr(lna, "noise_run", lambda c, block_text=None: 1.2 + lna.NF_AGREE_DB + STEP["dB"])
    with pytest.raises(lna.BenchError, match="disagree"):
        lna.measure(corners.get("typ"))


@pytest.mark.parametrize("pl", [lna_pex.PL, mixer_pex.PL], ids=["lna", "mixer"])
def test_devices_only_extraction_proof_tolerances(gate, pl):
    for row, tol in pl.tolerance.items():
        a = {k: 1.0 for k in pl.tolerance}
        inside = {**a, row: 1.0 + tol * 0.999}
        past = {**a, row: 1.0 + tol * 1.001}
        gate(f"{pl.block} devices-only proof, {row} (|extracted - schematic|)", tol, f"{tol * 0.999:.4g}",
             pl.compare(a, inside)[row][3], f"{tol * 1.001:.4g}", pl.compare(a, past)[row][3])
    assert not pl.compare(a, {**a, row: math.nan})[row][3]


def test_monte_carlo_yield_counts_a_draw_just_past_a_limit():
    from otrex import montecarlo
    lim = {r.name: r for r in spec.load_table() if r.block == "lna" and r.bench == "lna"}
    n = 20
    good = {"gain": [lim["gain"].limit + 0.01] * n, "nf": [lim["nf"].limit - 0.01] * n,
            "s11": [lim["s11"].limit - 0.01] * n, "s22": [lim["s22"].limit - 0.01] * n}
    assert montecarlo.yields("lna", good)["joint_yield"] == 1.0
    bad = {**good, "s11": good["s11"][:-1] + [lim["s11"].limit + 0.01]}
    assert montecarlo.yields("lna", bad)["joint_yield"] == (n - 1) / n


def test_tile_area_as_the_tile_flow_writes_it(gate, tmp_path):
    from otrex.layout import tile
    row = next(r for r in spec.load_table() if r.key == "tile.area")
    verdicts = {}
    for side, area in (("inside", row.limit - STEP["mm2"]), ("past", row.limit + STEP["mm2"])):
        d = tmp_path / side
        assert tile.write_results({"passed": True, "fault": "none", "area_mm2": area}, d / "layout.json")
        res = [r for r in spec.check([row], d) if r["name"] == "area"]
        verdicts[side] = (area, res[0]["pass"])
    gate("tile area (mm2, spec row tile.area)", row.limit, verdicts["inside"][0], verdicts["inside"][1],
         verdicts["past"][0], verdicts["past"][1])


def test_spiral_ladder_fit_gate(gate):
    """The spiral model's R-L ladder is refused when it follows the coil's cross-section R(f) worse than LADDER_TOL
    (3 %) anywhere from 0.1 to 20 GHz (otrex/spiral/model.py, issue 14)."""
    from otrex.spiral import model
    t = model.LADDER_TOL
    gate("spiral R-L ladder fit error (fraction, 0.1-20 GHz)", t, f"{t - 1e-4:g}", model.ladder_ok(t - 1e-4),
         f"{t + 1e-4:g}", model.ladder_ok(t + 1e-4))
