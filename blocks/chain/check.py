"""The chain's independent check (issue 36; the framework: otrex/crosscheck.py): chain.gain and chain.idd simulated a
second time, the check's own way, and compared with build/results/chain.json at every corner it holds.

    python -m otrex.crosscheck --only chain

What is the check's own (nothing of the bench's blocks/chain/bench.py, tb_chain.spice, windows or reductions; the
same circuit: blocks/chain/chain.spice and the four block netlists, the corner's spiral models, the bias cell's
operating-point start):
  deck       blocks/chain/tb_chain_check.spice: RF and LO as Norton sources (a current source beside 50 ohm; the
             bench drives an EMF behind 50 ohm), the 2 kohm differential IF load
  condition  RF at the edges and the centre of the row's band (spec/spec.toml chain.gain f_ghz), the LO F_IF below
             it (low side) at 0 dBm available, RF at P_RF_DBM - 6 dB below the bench's -50 dBm, still far from
             compression (the chain's gain at both agrees within the tolerance, see TOLERANCE)
  analysis   a transient at STEP (the bench: 4 ps) to SETTLE + 2 WINDOW with ngspice's default tolerances
  reading    fit_tones (otrex/crosscheck.py): a least-squares fit of the IF voltage and of the supply current with
             every product |f_RF + m f_LO| and every LO harmonic below F_MAX, and a slow trend, over each of the last
             two windows of WINDOW (not a whole number of periods of all tones: no coherent window, no FFT); the
             later window gives the figure, the earlier one bounds what settling leaves (SETTLED)
  figures    gain: 20 log10 of the IF amplitude over the RF source's available voltage (its open-circuit voltage
             I_RF x 50 ohm over 2: the bench's available-voltage definition, blocks/chain/README.md), the least over
             the band points; idd: the supply current's mean (the fit's non-periodic part), the greatest over the
             band points (the LO, and so the LO buffer's switching current, follows the RF)

The chain's NF (chain.nf) is not simulated a second time here: ngspice has no periodic noise analysis, and the
bench's band-by-band sum is the only method this project has (blocks/chain/README.md says what is and is not
checked of it).
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from otrex import BLOCKS, spice
from otrex import crosscheck as cc
from otrex import spec as _spec
from otrex.corners import Corner, get as get_corner

TB = BLOCKS / "chain" / "tb_chain_check.spice"
BENCHES = ("chain",)
ROWS = ("gain", "idd")
#: the worst end of each row, written here (not read from spec.toml or the bench): a gain is worst where least, a
#: supply current where greatest
SENSE = {"gain": "least", "idd": "greatest"}
#: the chain's IF (low-side LO f_RF - F_IF)
F_IF = 1.0e9
#: available powers: RF per tone, LO
P_RF_DBM = -56.0
P_LO_DBM = 0.0
R_S = 50.0
#: fixed transient step (the bench: 4 ps; 5 and 4.5 ps lose ngspice's time step - "timestep too small" - at bcs
#: 1.6 V 125 C and bcs 2.0 V 125 C within 3 ns, 3.5 ps and 4 ps do not); settling before the first window (the LO
#: path reaches its running state in 35-60 ns: blocks/chain/README.md, "Independent check"); the two windows' length
STEP = 3.5e-12
SETTLE = 56e-9
WINDOW = 4e-9
#: the fit's basis: LO harmonics and products |f_RF + m f_LO| below F_MAX
F_MAX = 40e9
#: the two windows must agree within this (gain dB, idd relative): more is a start-up not yet settled - a failure
SETTLED = {"gain": 0.02, "idd": 0.001}

#: How far the bench and the check may differ, and why. What each must catch sets the upper bound: the least gap
#: between the worst and the best over the band at a sign-off corner (settled: gain 0.5 dB at the bcs corners, idd
#: 0.07 mA at wcs 2.0 V -40 C) and a factor of 2 (6.02 dB, x2). Measured agreement: blocks/chain/README.md,
#: "Independent check" (generated table).
TOLERANCE = {
    "gain": cc.Tolerance(0.1, why="0.1 dB: 1/5 of the least worst-to-best gap over the band (0.5 dB); above what the "
                                  "two steps' frequency warping (4 against 3.5 ps: 2.4 MHz at 5.8 GHz) and the two RF "
                                  "powers leave"),
    "idd": cc.Tolerance(0.025, why="25 uA: below half the least gap between the band's least and greatest current "
                                   "(0.07 mA at wcs 2.0 V -40 C); above what the bench's window (50-60 ns) leaves "
                                   "of the LO path's settling (< 0.1 %)"),
}


def band_points() -> tuple:
    """The check's RF frequencies: the edges and the centre of the row's band (spec/spec.toml chain.gain f_ghz)."""
    lo, hi = _spec.frequencies("chain", "gain")
    return (lo, (lo + hi) / 2, hi)


def amplitude(p_dbm: float) -> float:
    """Norton current (A, peak) of a source of available power p_dbm behind R_S: P = (I R_S)^2 / (8 R_S)."""
    return math.sqrt(8 * R_S * 1e-3 * 10 ** (p_dbm / 10)) / R_S


def netlist(c: Corner, f_rf: float, f_lo: float) -> str:
    from otrex.benches import bias as _bias
    from otrex.benches import include
    from otrex.benches import lna as _lna
    deck = "\n".join([_lna.spiral_includes(c), include("bias", "lna", "lobuf", "mixer", "chain"),
                      TB.read_text().format(i_rf=f"{amplitude(P_RF_DBM):.9e}", f_rf=f"{f_rf:.9e}",
                                            i_lo=f"{amplitude(P_LO_DBM):.9e}", f_lo=f"{f_lo:.9e}")])
    return "\n".join([deck, _bias.nodeset(c, "xfe.xbias", "xfe."), spice.thermal_nodeset(deck)])


def basis(f_rf: float, f_lo: float, f_max: float = F_MAX) -> list:
    """Every LO harmonic k f_LO and every product |f_RF + m f_LO| in (0, f_max), each once."""
    fs = {k * f_lo for k in range(1, int(f_max / f_lo) + 1)}
    m_max = int((f_max + f_rf) / f_lo) + 1
    fs |= {abs(f_rf + m * f_lo) for m in range(-m_max, m_max + 1)}
    return sorted(f for f in fs if 0 < f < f_max)


def conversion(c: Corner, f_rf: float) -> dict:
    """One transient: RF at f_rf, LO at f_rf - F_IF -> {gain_db, idd_ma, early: {...}}. CheckError when the two
    windows disagree by more than SETTLED."""
    f_lo = f_rf - F_IF
    t_end = SETTLE + 2 * WINDOW
    ctl = f"tran {STEP:.6e} {t_end:.6e} 0 {STEP:.6e}\nlinearize v(ifp) v(ifn) i(vdd)\nwrite tt.raw v(ifp) v(ifn) i(vdd)\n"
    r = spice.run(f"chain_check_{c.name}_{f_rf / 1e8:.0f}", netlist(c, f_rf, f_lo), ctl, c,
                  expect={"tt": ["v(ifp)", "v(ifn)", "i(vdd)"]})
    t = r.vec("tt", "time").real
    if len(t) < 2 or abs(t[-1] - t_end) > STEP or np.max(np.abs(np.diff(t) - STEP)) > 1e-3 * STEP:
        raise cc.CheckError(f"{r.deck}: the run is not on a uniform {STEP:g} s grid to {t_end:g} s")
    vif = r.vec("tt", "v(ifp)").real - r.vec("tt", "v(ifn)").real
    idd = -r.vec("tt", "i(vdd)").real
    fs = basis(f_rf, f_lo)
    f_if = min(fs, key=lambda f: abs(f - F_IF))
    if abs(f_if - F_IF) > 1.0:
        raise cc.CheckError(f"the fit's basis holds no IF ({F_IF:g} Hz) for RF {f_rf:g} Hz and LO {f_lo:g} Hz")
    v_avail = amplitude(P_RF_DBM) * R_S / 2
    out = {}
    for name, t0 in (("early", SETTLE), ("late", SETTLE + WINDOW)):
        sel = (t >= t0 - STEP / 4) & (t < t0 + WINDOW - STEP / 4)
        a = cc.fit_tones(t[sel], vif[sel], fs)
        i = cc.fit_tones(t[sel], idd[sel], fs)
        out[name] = dict(gain_db=20 * math.log10(a[f_if] / v_avail), idd_ma=1e3 * i["mean"],
                         rms_residual_v=a["rms_residual"])
    late, early = out["late"], out["early"]
    if not (abs(late["gain_db"] - early["gain_db"]) <= SETTLED["gain"]
            and abs(late["idd_ma"] / early["idd_ma"] - 1) <= SETTLED["idd"]):
        raise cc.CheckError(f"{r.deck}: not settled: gain {early['gain_db']:.3f} / {late['gain_db']:.3f} dB, idd "
                            f"{early['idd_ma']:.4f} / {late['idd_ma']:.4f} mA in the windows at {SETTLE * 1e9:g} and "
                            f"{(SETTLE + WINDOW) * 1e9:g} ns")
    return dict(late, early=early, f_rf=f_rf, f_lo=f_lo, deck=str(r.deck))


def simulate(c: Corner) -> dict:
    """The check's transients at the band points of one corner -> {f_rf: conversion()}."""
    fs = band_points()
    with ThreadPoolExecutor(len(fs)) as ex:          # otrex.spice.slots() bounds the decks running at once
        return dict(zip(fs, ex.map(lambda f: conversion(c, f), fs)))


def figures(sim: dict) -> dict:
    """The rows from the check's simulation: each the worst end (SENSE) over the band points."""
    return {"gain": cc.end([v["gain_db"] for v in sim.values()], SENSE["gain"]),
            "idd": cc.end([v["idd_ma"] for v in sim.values()], SENSE["idd"])}


def best(sim: dict) -> dict:
    """The other end of each row over the band (diagnostic: what a reduction that took the wrong end would read)."""
    other = {"least": "greatest", "greatest": "least"}
    return {"gain": cc.end([v["gain_db"] for v in sim.values()], other[SENSE["gain"]]),
            "idd": cc.end([v["idd_ma"] for v in sim.values()], other[SENSE["idd"]])}


def compare(reported: dict, independent: dict, corner: str, rows=ROWS) -> list[dict]:
    return cc.compare("chain", reported, independent, corner, "schematic", TOLERANCE, rows)


def check_bench(bench: str, results_dir: Path = cc.RESULTS) -> list[dict]:
    """Every corner of build/results/chain.json against the check's simulation."""
    data = cc.read_results(bench, results_dir)
    rep = cc.reported_rows(data)
    corners = list(data.get("corners", []))
    if not corners:
        return [cc.failed("chain.*", "-", "schematic", f"{bench}.json holds no corner")]

    def one(name):
        try:
            return figures(simulate(get_corner(name)))
        except (spice.SpiceError, cc.CheckError) as e:
            return e
    with ThreadPoolExecutor(len(corners)) as ex:      # otrex.spice.slots() bounds the decks running at once
        sims = list(ex.map(one, corners))
    out = []
    for c, ind in zip(corners, sims):
        if isinstance(ind, Exception):
            out.append(cc.failed("chain.*", c, "schematic", f"independent simulation failed: {str(ind)[:300]}"))
            continue
        out += compare(rep.get(c, {}), ind, c)
    return out
