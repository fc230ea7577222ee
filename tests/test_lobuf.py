"""LO buffer (blocks/lobuf): netlist rules, the bench's measurement code, the unfaulted block at typ, Monte Carlo
machinery, and planted faults that the bench must catch.

The simulations run in parallel (spice.run_many) once per session; each takes ~25 s alone on this machine.
"""
import re
from pathlib import Path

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


# ------------------------------------------------------------- the rows' reductions, on unequal inputs in both orders
# Issue 36: a min-for-max slip in a reduction of a reported figure must fail CI. lobuf.swing is the least over the
# window's LO periods of the differential peak-to-peak (otrex.spec.worst, kind min); duty_error is |mean duty - 50 %|
# (the duty cycle of the periodic wave, averaged over the window's periods); idd the mean current; the Monte Carlo
# figures in extra are each row's worst end over the draws. These tests drive bench.run - the code path of the rows -
# on synthetic waveforms (no simulation) whose cycles and draws are unequal, in both orders.
def _wave(t: np.ndarray, amp, high, phase0: float = 0.3, ramp: float = 0.05) -> np.ndarray:
    """A differential LO wave at F_LO: cycle k (between rising zero crossings) swings +-amp(k) and is high for the
    fraction high(k) of its period; linear edges `ramp` periods wide, centred on the crossings."""
    x = t * lobuf.F_LO + phase0
    k = np.floor(x).astype(int)
    p = x - k
    a = np.array([amp(i) for i in range(k.max() + 1)])[k]
    h = np.array([high(i) for i in range(k.max() + 1)])[k]
    s = np.select([p < ramp, p < h - ramp, p < h + ramp, p < 1 - ramp],
                  [p / ramp, 1.0, 1 - (p - (h - ramp)) / ramp, -1.0], -1 + (p - (1 - ramp)) / ramp)
    return a * s


class _Vectors(dict):
    """Raw-file vectors of a synthetic run: the device nodes the SOA peak scan reads are at 0 V."""

    def __missing__(self, name):
        return np.zeros_like(self["time"])


def _tran_result(name: str, t0: float, t1: float, amp, high, idd: float) -> spice.Result:
    t = np.arange(t0, t1 + 1e-15, 1e-12)
    d = _wave(t, amp, high)
    v = _Vectors({"time": t, "v(lop)": 0.6 + d / 2, "v(lon)": 0.6 - d / 2, "i(vdd)": np.full_like(t, -idd),
                  "v(xdut.vlo)": np.full_like(t, 1.2), "v(xdut.xldo.gp)": np.full_like(t, 0.9)})
    return spice.Result(Path(name), "", {"tr": v})


def _cycles_in_window(t_stop: float):
    """Indices k of the synthetic cycles whose both rising crossings lie in the bench's window (phase0 0.3)."""
    t_rise = lambda k: (k - 0.3) / lobuf.F_LO          # noqa: E731
    return [k for k in range(int(t_stop * lobuf.F_LO) + 2)
            if t_rise(k) >= t_stop - lobuf.T_WIN and t_rise(k + 1) <= t_stop]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_rows_and_monte_carlo_take_each_row_s_worst_end(monkeypatch, order):
    """bench.run on synthetic waves: at each corner one weak and one strong cycle inside the window (their places
    exchanged between the orders and between the two corners) -> swing is the weak cycle's peak-to-peak (not the
    mean or the strong one's); duty_error is |mean duty - 50 %|; the Monte Carlo draws (unequal swings, duties and
    currents, in either seed order) give the least swing, the greatest duty error, the greatest idd."""
    cs = [get("typ"), get("wcs_lv_hot")]
    ks = _cycles_in_window(lobuf.T_STOP)
    assert len(ks) >= 15
    weak, strong = (ks[3], ks[-4]) if order > 0 else (ks[-4], ks[3])
    place = {"typ": (weak, strong), "wcs_lv_hot": (strong, weak)}
    highs = {k: 0.47 + 0.01 * (i % 3) for i, k in enumerate(ks)}       # 47, 48, 49 %: mean duty ~48 %
    n_mc = lobuf.MC_SHORT
    seeds = list(range(lobuf.SEED0, lobuf.SEED0 + n_mc))
    # per draw: swing amplitude, duty, current - unequal, the extremes at different draws, in either order
    draw = {s: (1.0 + 0.01 * ((i * 7) % n_mc), 0.5 + 0.004 * ((i * 3) % n_mc - n_mc / 2),
                2.5e-3 + 1e-5 * ((i * 11) % n_mc)) for i, s in enumerate(seeds[::order])}

    def fake_run_many(jobs, workers=None):
        out = []
        for j in jobs:
            n = j["name"]
            if n.startswith("lobuf_mc_"):
                plots = {}
                first = int(re.search(r"let s = k \+ (\d+)", j["control"]).group(1))
                count = int(re.search(r"while k < (\d+)", j["control"]).group(1))
                for s in range(first, first + count):
                    a, h, i = draw[s]
                    r = _tran_result(n, lobuf.T_STOP_MC - 3 * lobuf.T_WIN, lobuf.T_STOP_MC, lambda k, a=a: a,
                                     lambda k, h=h: h, i)
                    plots[f"mc_{s}"] = r.plots["tr"]
                out.append(spice.Result(Path(n), "", plots))
            elif n.startswith("lobuf_tr_"):
                w, st = place[n[len("lobuf_tr_"):]]
                amp = lambda k, w=w, st=st: 0.8 if k == w else 1.2 if k == st else 1.0      # noqa: E731
                out.append(_tran_result(n, lobuf.T_STOP - 3.5 * lobuf.T_WIN, lobuf.T_STOP, amp,
                                        lambda k: highs.get(k, 0.48), 2.9e-3))
            else:   # regulator loop: one pole
                f = np.logspace(3, 10, 281)
                out.append(spice.Result(Path(n), "", {"loop": {"frequency": f, "tloop": 1e3 / (1 + 1j * f / 1e4)}}))
        return out
    monkeypatch.setattr(lobuf.spice, "run_many", fake_run_many)
    monkeypatch.setattr(lobuf, "soa_with_peaks", lambda name, c, tr, text=None: {"corner": c.name, "pass": True})
    res = lobuf.run(cs, short=True)
    rows = {(r["name"], r["corner"]): r["value"] for r in res["rows"]}
    for c in ("typ", "wcs_lv_hot"):
        assert rows[("swing", c)] == pytest.approx(1.6, abs=1e-6), (c, rows[("swing", c)])   # 2 x 0.8: the weak cycle
        want = abs(100 * np.mean([highs[k] for k in ks]) - 50)
        assert rows[("duty_error", c)] == pytest.approx(want, abs=0.02)
        assert rows[("idd", c)] == pytest.approx(2.9, rel=1e-6)
    mc = res["extra"]["monte_carlo"]
    assert mc["swing_min"] == pytest.approx(2 * min(a for a, _, _ in draw.values()), abs=1e-6)
    assert mc["duty_error_max"] == pytest.approx(max(abs(100 * h - 50) for _, h, _ in draw.values()), abs=0.02)
    assert mc["idd_max_ma"] == pytest.approx(1e3 * max(i for _, _, i in draw.values()), rel=1e-6)
    assert (lobuf.KIND["swing"], lobuf.KIND["duty_error"], lobuf.KIND["idd"]) == ("min", "max", "max")


@pytest.mark.parametrize("order", [1, -1])
def test_measure_window_swing_is_the_least_cycle_and_duty_the_rising_to_falling_share(order):
    """measure_window alone: cycles of unequal swing (ascending or descending over the window) -> the least; a wave
    high for 40 % of each period reads duty 40 % (not 60 %: the edges not exchanged), duty error 10 %."""
    t = np.arange(0, 12 / lobuf.F_LO, 1e-13)
    amps = np.linspace(0.7, 1.3, 14)[::order]
    m = lobuf.measure_window(t, _wave(t, lambda k: amps[k], lambda k: 0.40))
    full = range(1, 12)                               # the cycles between two rising crossings inside the span
    assert m["swing"] == pytest.approx(2 * min(amps[k] for k in full), abs=1e-6)
    assert abs(m["duty"] - 40.0) < 0.01 and abs(m["duty_error"] - 10.0) < 0.01
