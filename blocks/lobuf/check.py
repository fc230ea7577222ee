"""The LO buffer's independent check (issue 36; the framework and its rules: otrex/crosscheck.py).

Every row the LO-buffer bench reports (build/results/lobuf.json) at every corner it holds is simulated a second
time, its own way, and compared; and the signed duty cycle the bench reports beside duty_error (extra.per_corner
duty), which is what shows a swapped edge (|duty - 50 %| does not: a high time measured as the low time gives
100 % - duty, the same error).

  the bench  transient from the operating point, 70 ns, maximum step 5 ps, window the last 5 ns; interpolated zero
             crossings of v(lop) - v(lon): swing = the least over the periods between rising crossings of the
             peak-to-peak, duty = mean high time / mean period, idd = the mean current between the first and last
             rising crossing.
  the check  its own deck (tb_lobuf_check.spice) and transient (maximum step T_STEP = 6 ps, stop T_STOP = 75 ns),
             and no crossing detection: the window is N_PERIODS whole periods of the LO source's own frequency
             ending at T_STOP (the buffer is driven: its output period is the source's); the waveforms are taken as
             piecewise linear between the samples, cut exactly at the window's and periods' edges:
               duty  = the time v(lop) - v(lon) > 0 within the window / the window's length (the exact
                       positive-time integral of the linear segments)
               swing = the least (SENSE) over the window's periods of (max - min) of v(lop) - v(lon) within it
               idd   = the integral of -i(VSUP) over the window / its length
             It holds VDD_LO settled by its own criterion (mean over the window against the mean over the
             N_PERIODS before it, within SETTLE_V) and fails the corner otherwise.

What is shared with the bench: the block (blocks/lobuf/lobuf.spice), the kit, the corner definitions. Not its decks
(tb_lobuf.spice) or Python.
"""
from __future__ import annotations

import hashlib
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from otrex import BLOCKS
from otrex import corners as _corners
from otrex import crosscheck as _cc
from otrex import spice
from otrex.benches import include, include_variant
from otrex.corners import Corner
from otrex.crosscheck import CheckError, Tolerance, end

BLOCK = "lobuf"
BENCHES = ("lobuf",)
ROWS = ("swing", "duty_error", "idd")
#: compared beside the rows: the signed duty cycle (%) the results report in extra.per_corner
EXTRA = ("duty",)
TB = BLOCKS / "lobuf" / "tb_lobuf_check.spice"
#: the rows' condition (spec/spec.toml lobuf.swing: "at f_LO 4.5 GHz"; 0 dBm available from 50 ohm: 0.632 V EMF)
F_LO = 4.5e9
A_LO = 0.632
T_STEP = 6e-12
T_STOP = 75e-9
#: the window: 45 LO periods (10 ns) ending at T_STOP, and the same length before it for the settling criterion
N_PERIODS = 45
#: VDD_LO settled: its mean over the window within 4 mV of its mean over the 45 periods before. 4 mV on the 1.2 V rail
#: moves the swing by < 6 mV (it scales with the rail) - inside the swing's tolerance - and the duty by < 0.005 %;
#: measured at 75 ns: 1.9 mV at wcs 2.0 V -40 C (the slowest), < 0.5 mV elsewhere
SETTLE_V = 4e-3
#: the worst end of each row by its meaning: the swing is worst where least
SENSE = {"swing": "least"}

#: How far the bench and the check may differ, and why. Measured agreement (blocks/lobuf/README.md, "Independent
#: check"; the sign-off's seven corners): swing within 1.6 mV (0.09 %), duty and duty_error within 0.0042 % (of the
#: period: 0.009 ps), idd within 1.4 uA (0.045 %). What each must catch: the duty error is 0.08-0.43 % at these
#: corners, so a factor of 2 moves it by >= 0.04 %, and a swapped edge moves the duty by 2 x duty_error >= 0.16 %; a
#: factor of 2 on the swing or idd is 50 % or more. The greatest swing over the window's cycles instead of the least
#: moves the row by only 2-5 mV (the cycles of a settled run differ that little): below what two simulations on
#: different time steps resolve, so that reduction is held by tests/test_lobuf.py on unequal synthetic cycles.
TOLERANCE = {
    "swing": Tolerance(0.01, why="10 mV (0.5 %): the peak-to-peak sampled on the two time grids (6 ps, 5 ps) differs "
                                 "by up to 1.6 mV; a factor of 2 is 0.8 V or more"),
    "duty_error": Tolerance(0.02, why="0.02 % of the period: half the least factor-of-2 change (0.04 % at bcs, duty "
                                      "error 0.08 %); measured within 0.0042 %"),
    "duty": Tolerance(0.02, why="as duty_error: a swapped edge moves it by 2 x duty_error >= 0.16 %"),
    "idd": Tolerance(0.005, 0.005, why="0.5 % (15 uA): the same current averaged over another window and step; "
                                       "measured within 0.045 %"),
}


# ------------------------------------------------------------------------------------------------ simulation
def deck(block_text: str | None = None) -> str:
    tb = TB.read_text()
    tb, n = re.subn(r"(?m)^\.param f_lo=\S+ a_lo=\S+$", f".param f_lo={F_LO:.6g} a_lo={A_LO:.6g}", tb)
    if n != 1:
        raise CheckError(f"{TB}: expected one '.param f_lo=... a_lo=...' line")
    body = include(BLOCK) if block_text is None else include_variant(BLOCK, block_text, "lobuf_check")
    return body + "\n" + tb


def job(c: Corner, block_text: str | None = None) -> dict:
    t0 = T_STOP - 2 * N_PERIODS / F_LO
    ctl = f"tran {T_STEP:g} {T_STOP:g} {t0 * 0.98:g} {T_STEP:g}\nwrite lo.raw v(lop) v(lon) i(vsup) v(xbuf.vlo)"
    tag = "" if block_text is None else "_m" + hashlib.sha1(block_text.encode()).hexdigest()[:8]
    return dict(name=f"lobuf_check_{c.name}{tag}", netlist=deck(block_text), control=ctl, corner=c,
                expect={"lo": ["v(lop)", "v(lon)", "i(vsup)", "v(xbuf.vlo)"]})


def _cut(t: np.ndarray, y: np.ndarray, a: float, b: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples of y(t) within [a, b], with the linearly interpolated values at a and b added."""
    if not (t[0] <= a < b <= t[-1]):
        raise CheckError(f"window {a:.4g} ... {b:.4g} s outside the run ({t[0]:.4g} ... {t[-1]:.4g} s)")
    inside = (t > a) & (t < b)
    return (np.concatenate(([a], t[inside], [b])),
            np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)])))


def positive_time(t: np.ndarray, y: np.ndarray) -> float:
    """The time y > 0 of the piecewise-linear y(t): each segment's share where it is positive, exactly."""
    t0, t1, y0, y1 = t[:-1], t[1:], y[:-1], y[1:]
    dt = t1 - t0
    both = (y0 > 0) & (y1 > 0)
    cross = (y0 > 0) != (y1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        frac = np.where(cross, np.where(y1 > 0, y1, y0) / np.abs(y1 - y0), 0.0)
    return float(np.sum(dt[both]) + np.sum((dt * frac)[cross]))


def mean_over(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    tt, yy = _cut(t, y, a, b)
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)) / (b - a))


def figures(t: np.ndarray, d: np.ndarray, idd: np.ndarray, vlo: np.ndarray, t_end: float = T_STOP) -> dict:
    """The check's figures from v(lop) - v(lon) = d, the supply current idd (A, drawn) and VDD_LO over the window of
    N_PERIODS periods of F_LO ending at t_end."""
    period = 1.0 / F_LO
    a = t_end - N_PERIODS * period
    drift = abs(mean_over(t, vlo, a, t_end) - mean_over(t, vlo, a - N_PERIODS * period, a))
    if not drift <= SETTLE_V:
        raise CheckError(f"VDD_LO still moving: {1e3 * drift:.2f} mV between the last two windows of {N_PERIODS} "
                         f"periods (more than {1e3 * SETTLE_V:g} mV)")
    tw, dw = _cut(t, d, a, t_end)
    duty = 100 * positive_time(tw, dw) / (t_end - a)
    pp = []
    for k in range(N_PERIODS):
        _, dk = _cut(t, d, a + k * period, a + (k + 1) * period)
        pp.append(float(dk.max() - dk.min()))
    return {"swing": end(pp, SENSE["swing"]), "duty": duty, "duty_error": abs(duty - 50.0),
            "idd": 1e3 * mean_over(t, idd, a, t_end), "vdd_lo_drift": drift}


def simulate(c: Corner, block_text: str | None = None) -> dict:
    return evaluate(spice.run(**job(c, block_text)))


def evaluate(r: spice.Result) -> dict:
    t = r.vec("lo", "time").real
    d = (r.vec("lo", "v(lop)") - r.vec("lo", "v(lon)")).real
    return figures(t, d, -r.vec("lo", "i(vsup)").real, r.vec("lo", "v(xbuf.vlo)").real, float(t[-1]))


# ------------------------------------------------------------------------------------------------ the check
def reported(data: dict, corner: str) -> dict:
    """The rows of the results file at one corner (crosscheck.reported_rows) and the signed duty of its extra."""
    rep = dict(_cc.reported_rows(data).get(corner, {}))
    pc = (data.get("extra", {}).get("per_corner") or {}).get(corner, {})
    rep["duty"] = pc.get("duty", "missing (extra.per_corner.duty)")
    return rep


def compare(rep: dict, ind: dict, corner: str, rows=ROWS + EXTRA) -> list[dict]:
    return _cc.compare(BLOCK, rep, ind, corner, "schematic", TOLERANCE, rows)


def check_bench(bench: str, results_dir: Path = _cc.RESULTS) -> list[dict]:
    """Every row (and the signed duty) of build/results/lobuf.json at every corner it holds against the check's
    transient at that corner."""
    data = _cc.read_results(bench, results_dir)
    names = list(data.get("corners", []))
    if not names:
        raise CheckError(f"{results_dir}/{bench}.json holds no corner")

    def one(n):
        try:
            return simulate(_corners.get(n))
        except (spice.SpiceError, CheckError) as e:
            return e
    with ThreadPoolExecutor(len(names)) as ex:         # otrex.spice.slots() bounds the decks running at once
        sims = list(ex.map(one, names))
    out = []
    for n, ind in zip(names, sims):
        if isinstance(ind, Exception):
            out.append(_cc.failed(f"{BLOCK}.*", n, "schematic", f"independent simulation failed: {str(ind)[:300]}"))
            continue
        out += compare(reported(data, n), ind, n)
    return out


if __name__ == "__main__":
    import sys
    recs = check_bench("lobuf")
    print(_cc.table(recs))
    sys.exit(0 if recs and all(r["ok"] for r in recs) else 1)
