"""The bias cell's independent check (issue 36; the framework and its rules: otrex/crosscheck.py).

Every row the bias bench reports (build/results/bias.json) is simulated a second time, its own way, and compared:

  drift    (across) the bench: one `.op` deck per point of the 3 x 3 grid (corners.toml long_vdd x long_temp, typ
           process), |I/I_ref - 1| reduced in Python. The check: ONE `.dc` analysis that sweeps the temperature
           (TEMP, 1 degC steps) inside a supply sweep of its own source VSUP (0.1 V steps) over the same span - 830
           points, the bench's nine among them - on its own deck; I_ref at the nominal corner's supply and
           temperature (corners.toml [corner.typ]) read from the same sweep; the worst end written here (SENSE).
           compare() holds the reported figure between the check's worst on the bench's nine points and on all of
           its own points.
  startup  (each)   the bench: a 1 ms and a 10 ns supply ramp and a forced zero-current state (.ic on every
           self-biased node), each judged by its final sample against two DC points, with a retry ladder. The check:
           its own three transients per corner - the row's two ramps (1 ms then a 0.4 ms hold, max step 1 us; 10 ns
           then an 8 us hold, max step 10 ns) and a dead start (supply up, only the two mirror-gate rails na and pc
           held at the supply by .ic, so every mirror is off) - with the npn13G2 self-heating off in one go
           (instance selft=0: the kit's VBIC thermal node receives NaN on cold ramps, KIT notes; whether the loops
           start does not depend on thermal time constants). Its own settle criterion: every sample of the last
           SETTLE_SPAN of the run within SETTLE_BAND of the deck's own operating point, for the LNA current and vref,
           and that operating point the on-state (LNA current at least ON_FRACTION of the design current,
           reports/sizing.json). The row: the least verdict over the three (SENSE).
  idd      (each)   the bench: -i(VDD) of an `.op`. The check: the time average of -i(VSUP) over the settled last
           SETTLE_SPAN of its slow-ramp transient (trapezoid over the samples), in mA.

What is shared with the bench: the cell (blocks/bias/bias.spice), the kit, the corner definitions. Not its decks
(tb_bias.spice, tb_load_vbm.spice) or Python; the loads are drawn again in tb_bias_check.spice.
"""
from __future__ import annotations

import hashlib
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from otrex import BLOCKS, BUILD, REPORTS
from otrex import corners as _corners
from otrex import crosscheck as _cc
from otrex import spice
from otrex.benches import include, write_variant
from otrex.corners import Corner
from otrex.crosscheck import CheckError, Tolerance, end

BLOCK = "bias"
BENCHES = ("bias",)
ROWS = ("drift", "startup", "idd")
PER_CORNER = ("startup", "idd")
ACROSS = ("drift",)
CELL = BLOCKS / "bias" / "bias.spice"
TB = BLOCKS / "bias" / "tb_bias_check.spice"
VARIANTS = BUILD / "crosscheck" / "bias_variants"

#: the worst end of each row, by its meaning: the drift is worst where the current is furthest from its reference;
#: start-up is 1 only when the cell starts in every case (the least verdict)
SENSE = {"drift": "greatest", "startup": "least"}
#: the check's sweep steps (the span is corners.toml's long_vdd / long_temp, the bench's grid lies on these steps)
V_STEP, T_STEP = 0.1, 1.0
#: start-up judgement: the last 15 % of a run, every sample of the LNA current and vref within 2 % of the deck's
#: operating point (the bench takes the final sample against 5 %); the operating point is the on-state when the LNA
#: current is at least 25 % of the design current (the zero-current state carries < 0.1 %)
SETTLE_SPAN, SETTLE_BAND, ON_FRACTION = 0.15, 0.02, 0.25
#: the dead start must begin dead: LNA current at t = 0 below 1 % of the operating point, or the case proves nothing
DEAD_FRACTION = 0.01
#: the three start-up cases: supply source, transient (max step, stop), .ic
CASES = {
    "slow": ("pwl(0 0 1m {v})", "tran 1u 1.4m 0 1u"),
    "fast": ("pwl(0 0 10n {v})", "tran 10n 8u 0 10n"),
    "dead": ("", "tran 10n 8u 0 10n"),
}

#: How far the bench and the check may differ, and why. Measured agreement (blocks/bias/README.md, "Independent
#: check"; the sign-off's seven corners): drift 4.2908 % against 4.2909 % (the .dc sweep and the bench's .op agree
#: to 6e-7 of the current at each of the nine points; the dense grid's worst is the bench's corner 2.0 V 125 C);
#: startup 1 = 1 at every corner; idd within 0.37 uA (0.066 %: selft=0 and the transient's settled tail against the
#: .op with self-heating). What each must catch: the least deviation over the grid (min for max) is 0 (the reference
#: point itself), the drift halved or doubled is 2.1 % or 4.3 % off; a start-up verdict is 0 or 1; idd x2 is 100 % off.
TOLERANCE = {
    "drift": Tolerance(0.05, why="0.05 % of the current: 1/40 of the smallest slip to catch (a factor of 2 on a drift "
                                 "of >= 4 %: 2 %); the two analyses agree to 1e-4 %"),
    "startup": Tolerance(0.0, why="a verdict, 1 or 0: equal or not"),
    "idd": Tolerance(0.003, 0.005, why="0.5 % (3 uA): the settled transient average with the self-heating off "
                                       "against the .op with it; measured within 0.066 %"),
}


# ------------------------------------------------------------------------------------------------ decks
def deck(selfheat: bool = True, cell: str | None = None) -> str:
    """The check's deck body: the cell (the repository's, or the netlist text `cell`: planted faults in tests) and
    tb_bias_check.spice; selfheat=False adds selft=0 to every npn13G2 instance of both. A modified cell is written
    to build/crosscheck/bias_variants/ under the hash of its text."""
    tb = TB.read_text()
    if selfheat and cell is None:
        return include(BLOCK) + "\n" + tb
    off = lambda text: text if selfheat else re.sub(   # noqa: E731
        r"(?im)^(x\S*\s[^*\n]*\bnpn13G2\b[^\n]*)$", r"\1 selft=0", text)
    text = off(CELL.read_text() if cell is None else cell)
    return f".include {write_variant(VARIANTS, 'bias', text)}\n" + off(tb)


def _with_source(net: str, src: str) -> str:
    new, n = re.subn(r"(?m)^VSUP vdd 0 dc \{vdd\}$", f"VSUP vdd 0 dc {{vdd}} {src}".rstrip(), net)
    if n != 1:
        raise CheckError(f"{TB} must hold exactly one 'VSUP vdd 0 dc {{vdd}}' line")
    return new


def sweep_span() -> tuple[list[float], list[float]]:
    """(supplies, temperatures) of the check's grid over corners.toml's long_vdd x long_temp span."""
    s = _corners._table()["sets"]
    v0, v1 = min(s["long_vdd"]), max(s["long_vdd"])
    t0, t1 = min(s["long_temp"]), max(s["long_temp"])
    vs = [round(v0 + k * V_STEP, 6) for k in range(int(round((v1 - v0) / V_STEP)) + 1)]
    ts = [t0 + k * T_STEP for k in range(int(round((t1 - t0) / T_STEP)) + 1)]
    return vs, ts


def drift_sweep() -> dict:
    """The LNA current over the check's grid: {(vdd, temp): mA} from one .dc (TEMP inner, VSUP outer) at typ."""
    vs, ts = sweep_span()
    typ = _corners.get("typ")
    ctl = (f"dc TEMP {ts[0]:g} {ts[-1]:g} {T_STEP:g} VSUP {vs[0]:g} {vs[-1]:g} {V_STEP:g}\n"
           "write drift.raw i(vlna) v(vdd)")
    r = spice.run("bias_check_drift", deck(), ctl, typ, expect={"drift": ["i(vlna)", "v(vdd)"]})
    i = -1e3 * r.vec("drift", "i(vlna)").real
    v = r.vec("drift", "v(vdd)").real
    t = r.vec("drift", "temp-sweep").real
    if len(i) != len(vs) * len(ts):
        raise CheckError(f"{r.deck}: the sweep gave {len(i)} points, not {len(vs)} x {len(ts)}")
    out = {(round(float(a), 6), round(float(b), 6)): float(c) for a, b, c in zip(v, t, i)}
    if len(out) != len(i) or any(k not in out for k in ((round(a, 6), round(b, 6)) for a in vs for b in ts)):
        raise CheckError(f"{r.deck}: the sweep's points are not the planned grid")
    return out


def drift_figures(points: dict) -> tuple[float, float, dict]:
    """(the check's drift on all its points, on the bench's nine, {point: %}) with I_ref at the nominal corner."""
    nom = _corners.get("typ")
    s = _corners._table()["sets"]
    key = lambda v, t: (round(float(v), 6), round(float(t), 6))   # noqa: E731
    if key(nom.vdd, nom.temp) not in points:
        raise CheckError(f"the nominal point {nom.vdd} V {nom.temp} C is not on the check's grid")
    i_ref = points[key(nom.vdd, nom.temp)]
    dev = {k: 100 * abs(i / i_ref - 1) for k, i in points.items()}
    coarse = [dev[key(v, t)] for v in s["long_vdd"] for t in s["long_temp"]]
    return end(list(dev.values()), SENSE["drift"]), end(coarse, SENSE["drift"]), dev


def startup_job(c: Corner, case: str, cell: str | None = None) -> dict:
    src, tran = CASES[case]
    net = _with_source(deck(selfheat=False, cell=cell), src.format(v=c.vdd))
    if case == "dead":
        net += f"\n.ic v(xcell.na)={c.vdd} v(xcell.pc)={c.vdd}"
    vec = "i(vlna) v(vref) i(vsup)"
    tag = "" if cell is None else "_m" + hashlib.sha1(cell.encode()).hexdigest()[:8]
    return dict(name=f"bias_check_st_{c.name}_{case}{tag}", netlist=net + "\n.option method=gear",
                control=f"op\nwrite op.raw {vec}\n{tran}\nwrite st.raw {vec}", corner=c,
                expect={"op": ["i(vlna)", "v(vref)"], "st": ["i(vlna)", "v(vref)", "i(vsup)"]},
                allow_soa_warnings=True)


def design_current_ma() -> float:
    f = REPORTS / "sizing.json"
    try:
        return 1e3 * float(json.loads(f.read_text())["i_c"])
    except (OSError, KeyError, ValueError) as e:
        raise CheckError(f"{f}: no design current i_c ({e}); run the sizing (make sizing)") from None


def judge(case: str, r: spice.Result) -> dict:
    """The check's verdict on one start-up run (SETTLE_SPAN / SETTLE_BAND / ON_FRACTION) and its settled supply
    current."""
    i_op, v_op = -1e3 * float(r.vec("op", "i(vlna)")[0].real), float(r.vec("op", "v(vref)")[0].real)
    t = r.vec("st", "time").real
    i, v = -1e3 * r.vec("st", "i(vlna)").real, r.vec("st", "v(vref)").real
    idd = -1e3 * r.vec("st", "i(vsup)").real
    tail = t >= t[-1] * (1 - SETTLE_SPAN)
    if tail.sum() < 10:
        raise CheckError(f"{r.deck}: only {tail.sum()} samples in the settling span")
    on = i_op >= ON_FRACTION * design_current_ma()
    err = max(float(np.max(np.abs(i[tail] / i_op - 1))), float(np.max(np.abs(v[tail] / v_op - 1))))
    d = {"on_state": bool(on), "i_op_ma": i_op, "tail_error": err, "i_end_ma": float(i[-1]),
         "idd_ma": float(np.trapezoid(idd[tail], t[tail]) / (t[tail][-1] - t[tail][0]))}
    if case == "dead":
        d["i_t0_ma"] = float(i[0])
        if not abs(i[0]) < DEAD_FRACTION * abs(i_op):
            raise CheckError(f"{r.deck}: the dead start began at {i[0]:.3g} mA (operating point {i_op:.3g} mA): the "
                             ".ic did not force the zero-current state, the case proves nothing")
    d["started"] = 1.0 if on and err <= SETTLE_BAND else 0.0
    return d


def per_corner(cs: list[Corner], cell: str | None = None) -> dict:
    """{corner: {"startup": least verdict over CASES, "idd": mA, "cases": {...}}} from the check's transients."""
    jobs = [(c, k) for c in cs for k in CASES]
    res = spice.run_many([startup_job(c, k, cell) for c, k in jobs])
    out: dict = {}
    for (c, k), r in zip(jobs, res):
        out.setdefault(c.name, {"cases": {}})["cases"][k] = judge(k, r)
    for e in out.values():
        e["startup"] = end([e["cases"][k]["started"] for k in CASES], SENSE["startup"])
        e["idd"] = e["cases"]["slow"]["idd_ma"]
    return out


# ------------------------------------------------------------------------------------------------ the check
def compare(reported: dict, independent: dict, corner: str, rows, coarse: dict | None = None) -> list[dict]:
    return _cc.compare(BLOCK, reported, independent, corner, "schematic", TOLERANCE, rows, coarse)


def check_bench(bench: str, results_dir: Path = _cc.RESULTS) -> list[dict]:
    """Every row of build/results/bias.json at every corner it holds (and the across-corner drift) against the
    check's simulations."""
    data = _cc.read_results(bench, results_dir)
    rep = _cc.reported_rows(data)
    names = list(data.get("corners", []))
    if not names:
        raise CheckError(f"{results_dir}/{bench}.json holds no corner")
    with ThreadPoolExecutor(2) as ex:                 # otrex.spice.slots() bounds the decks running at once
        fd = ex.submit(lambda: drift_figures(drift_sweep()))
        fc = ex.submit(per_corner, [_corners.get(n) for n in names])
    out = []
    try:
        dense, coarse, _ = fd.result()
        out += compare(rep.get("across", {}), {"drift": dense}, "across", ACROSS, {"drift": coarse})
    except (spice.SpiceError, CheckError) as e:
        out.append(_cc.failed(f"{BLOCK}.drift", "across", "schematic",
                              f"independent simulation failed: {str(e)[:300]}"))
    try:
        ind = fc.result()
    except (spice.SpiceError, CheckError) as e:
        return out + [_cc.failed(f"{BLOCK}.{k}", "-", "schematic", f"independent simulation failed: {str(e)[:300]}")
                      for k in PER_CORNER]
    for n in names:
        out += compare(rep.get(n, {}), {k: ind[n][k] for k in PER_CORNER}, n, PER_CORNER)
    return out


if __name__ == "__main__":
    import sys
    recs = check_bench("bias")
    print(_cc.table(recs))
    sys.exit(0 if all(r["ok"] for r in recs) else 1)
