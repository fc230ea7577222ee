"""LO buffer (blocks/lobuf): netlist rules, the bench's measurement code, the unfaulted block at typ, Monte Carlo
machinery, and planted faults that the bench must catch.

The simulations run in parallel (spice.run_many) once per session; each takes ~25 s alone on this machine.
"""
import re

import numpy as np
import pytest

from otrex import spec as _spec
from otrex import spice
from otrex.benches import lobuf
from otrex.corners import get

LIMITS = {r.name: r for r in _spec.load_table() if r.bench == "lobuf"}
IDEAL = re.compile(r"^\s*[RLCVIEGFHB]\S*\s", re.I)


def _fault(pattern: str, repl: str) -> str:
    text, n = re.subn(pattern, repl, lobuf.block_text(), flags=re.M)
    assert n == 1, f"planted fault did not apply: {pattern}"
    return text


# Planted faults (each must make the bench fail a row or the SOA check):
WEAK_PMOS = _fault(r"^(XPDP lop dpi vlo vlo sg13_lv_pmos) w=16e-6", r"\1 w=4e-6")          # output PMOS / 4
PASS_OFF = _fault(r"^(XMP vlo) gp (vdd vdd sg13_hv_pmos)", r"\1 vdd \2")                   # pass gate tied off
PASS_ON = _fault(r"^(XMP vlo) gp (vdd vdd sg13_hv_pmos)", r"\1 vss \2")                    # gate at ground: no regulation
PASS_GONE = _fault(r"^XMP vlo gp vdd vdd sg13_hv_pmos.*$", "* pass device removed")        # pass device removed


# ------------------------------------------------------------------------------------------------ static checks
def test_block_has_only_kit_devices_with_mismatch_enabled():
    text = lobuf.block_text()
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith(("*", "."))]
    assert not [ln for ln in body if IDEAL.match(ln)], "ideal elements in the block netlist"
    for ln in body:
        assert ln.upper().startswith("X"), ln
        is_sub = ln.split()[-1].startswith("otrex_lobuf")
        assert is_sub or "mm_ok=1" in ln, f"kit device without mm_ok=1: {ln}"


def test_lv_devices_never_touch_vdd_and_hv_devices_are_in_the_regulator():
    text = lobuf.block_text()
    lv = lobuf.lv_devices(text)
    assert len(lv) >= 20
    for inst, nodes in lv:
        assert "v(vdd)" not in nodes, inst
    for ln in text.splitlines():
        if "sg13_lv_" in ln and not ln.lstrip().startswith("*"):
            assert " vdd " not in f" {ln} ", ln
    hv = lobuf.hv_nodes(text)
    assert {i for i, _ in hv} >= {"XMP", "XM1", "XM2", "XM3", "XM4"}


def test_measure_window_duty_and_swing_on_a_synthetic_wave():
    f = lobuf.F_LO
    t = np.arange(0, 20 / f, 1e-13)
    ph = (t * f) % 1.0
    d = np.where(ph < 0.45, 1.0, -1.0) + 0.05 * np.sin(2 * np.pi * 3 * f * t)
    m = lobuf.measure_window(t, d, idd=np.full_like(t, 2e-3))
    assert m["switching"]
    assert abs(m["duty"] - 45.0) < 0.2 and abs(m["duty_error"] - 5.0) < 0.2
    assert abs(m["swing"] - 2.1) < 0.05 and abs(m["idd"] - 2e-3) < 1e-9
    flat = lobuf.measure_window(t, 0.01 * np.sin(2 * np.pi * 1e8 * t))
    assert not flat["switching"] and flat["duty_error"] == 50.0


def test_corners_carry_the_hv_mos_library():
    for c in ("typ", "wcs_lv_hot", "bcs_hv_cold"):
        lines = get(c).lib_lines()
        assert any(ln.startswith(".lib cornerMOShv.lib mos_") for ln in lines)
        assert get(c).lib_lines(mismatch=True)[-1].endswith("_mismatch")


# ------------------------------------------------------------------------------------------------ simulations
@pytest.fixture(scope="session")
def sims():
    """All transients of this file in one parallel batch."""
    typ, hot = get("typ"), get("typ_hv_hot")
    cases = {"typ": (typ, None), "weak_pmos": (typ, WEAK_PMOS), "pass_off": (typ, PASS_OFF),
             "pass_gone": (typ, PASS_GONE), "pass_on_hot": (hot, PASS_ON)}
    jobs = [lobuf.tran_job(c, f"t_lobuf_{k}", txt) for k, (c, txt) in cases.items()]
    mc = [lobuf.mc_job(typ, "t_lobuf_mc_a", [7, 8]), lobuf.mc_job(typ, "t_lobuf_mc_b", [7])]
    res = spice.run_many(jobs + mc)
    out = {k: lobuf.evaluate_tran(r, txt) for (k, (c, txt)), r in zip(cases.items(), res[:len(jobs)])}
    out["mc_a"] = lobuf.evaluate_mc(res[-2], [7, 8])
    out["mc_b"] = lobuf.evaluate_mc(res[-1], [7])
    return out


def _passes(m: dict) -> dict:
    return {"swing": LIMITS["swing"].ok(m["swing"]), "duty_error": LIMITS["duty_error"].ok(m["duty_error"]),
            "idd": LIMITS["idd"].ok(m["idd"] * 1e3)}


def test_unfaulted_block_passes_its_rows_and_soa_at_typ(sims):
    m = sims["typ"]
    assert m["switching"]
    assert all(_passes(m).values()), (m["swing"], m["duty_error"], m["idd"])
    assert abs(m["vdd_lo"] - 1.2) < 0.03 and m["vdd_lo_drift"] < lobuf.SETTLE_TOL
    assert not m["lv_peak"]["failures"]
    e = lobuf.soa_with_peaks("t_lobuf_soa_typ", get("typ"), m)
    assert e["pass"], e


def test_monte_carlo_draws_mismatch_and_repeats_with_the_seed(sims):
    a7, a8 = sims["mc_a"]
    (b7,) = sims["mc_b"]
    assert a7["seed"] == b7["seed"] == 7
    assert a7["duty"] == pytest.approx(b7["duty"], abs=1e-6)          # same seed, same draw
    assert a7["duty"] != pytest.approx(a8["duty"], abs=1e-4)          # different seed, different draw
    assert abs(a7["duty"] - sims["typ"]["duty"]) > 1e-4               # mismatch really reaches the devices


def test_fault_weak_output_pmos_breaks_duty(sims):
    m = sims["weak_pmos"]
    assert not _passes(m)["duty_error"], m["duty_error"]


def test_fault_pass_gate_tied_off_kills_the_swing(sims):
    m = sims["pass_off"]
    assert m["vdd_lo"] < 0.5 and not m["switching"]
    assert not _passes(m)["swing"], m["swing"]


def test_fault_pass_device_removed_kills_the_swing(sims):
    m = sims["pass_gone"]
    assert not _passes(m)["swing"], m["swing"]


def test_fault_pass_gate_grounded_fails_soa_at_2v(sims):
    m = sims["pass_on_hot"]
    assert m["vdd_lo"] > 1.8                                           # the rail follows vdd = 2.0 V
    e = lobuf.soa_with_peaks("t_lobuf_soa_pass_on", get("typ_hv_hot"), m, PASS_ON)
    assert not e["pass"] and e["failures"], e
