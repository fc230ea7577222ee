"""Chain bench (blocks/chain): RF-to-IF conversion gain over the band, noise figure, supply current, SOA.

Conversion gain: coherent transient of the whole front end (real bias cell, LNA, LO buffer from a 0 dBm 50-ohm LO
source, mixer) at RF 5.2/5.5/5.8 GHz with low-side LO f_RF - 1 GHz; gain = 20 log10(|V_IF,diff| / (E_RF/2)), the
same available-voltage definition as the mixer bench (blocks/mixer/README.md).

Noise figure: ngspice has no periodic noise analysis. Friis over the two stages, each with its own method:
F = F_LNA + (F_mix,SSB - 1) / G_A,LNA, where F_LNA and the available gain G_A = |S21|^2 / (1 - |S22|^2) come from the
LNA's `.sp` at the same corner and frequency, and F_mix,SSB from the frozen-LO phase average of the mixer bench
(otrex.benches.mixer.mixer_nf; the method is validated against the analytic SSB NF of an ideal commutator, pi^2/4,
in tests/test_mixnoise.py and tests/test_mixer.py) on the mixer in its 50-ohm bench.
"""
from __future__ import annotations

import math

import numpy as np

from .. import BLOCKS
from .. import spice
from ..corners import Corner
from ..mixnoise import coherent_amplitude
from . import include, soa_entry
from . import lna as _lna

TB = BLOCKS / "chain" / "tb_chain.spice"
F_IF = 1.0e9
RF_EMF = 2e-3          # V: -50 dBm available, well below the chain's compression
LO_EMF = 0.632         # V: 0 dBm available from 50 ohm
WINDOW, SETTLE, N = 10e-9, 10e-9, 2500   # 100 MHz grid: 5.2/4.2, 5.5/4.5, 5.8/4.8 GHz and 1 GHz all on it


def netlist(c: Corner, f_rf: float, rf_emf: float = RF_EMF) -> str:
    return "\n".join([_lna.spiral_includes(), include("bias", "lna", "lobuf", "mixer", "chain"),
                      TB.read_text().format(rf_a=f"{rf_emf:.6g}", f_rf=f"{f_rf:.6e}", lo_a=f"{LO_EMF:.6g}",
                                            f_lo=f"{f_rf - F_IF:.6e}")])


def conversion(c: Corner, f_rf: float) -> dict:
    dt = WINDOW / N
    ctl = (f"tran {dt:.4e} {SETTLE + WINDOW:.4e} 0 {dt:.4e}\n"
           "linearize v(ifp) v(ifn) i(vdd)\nwrite tt.raw v(ifp) v(ifn) i(vdd)\n")
    r = spice.run(f"chain_{c.name}_{f_rf / 1e8:.0f}", netlist(c, f_rf), ctl, c,
                  expect={"tt": ["v(ifp)", "v(ifn)", "i(vdd)"]})
    t = r.vec("tt", "time").real
    vif = r.vec("tt", "v(ifp)").real - r.vec("tt", "v(ifn)").real
    a = coherent_amplitude(t, vif, F_IF, SETTLE, WINDOW)
    sel = t >= SETTLE
    return dict(gain_db=20 * math.log10(a / (RF_EMF / 2)), idd_ma=float(-np.mean(r.vec("tt", "i(vdd)").real[sel]) * 1e3))


def noise_figure(c: Corner, f_rf: float, f_mix_ssb: float) -> float:
    sp = _lna.sp_run(c, tag="_chain")
    i = int(np.argmin(abs(sp["f_band"] - f_rf)))
    s = sp["s_band"][i]
    g_a = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    f = 10 ** (float(sp["nf_band"][i]) / 10) + (f_mix_ssb - 1) / g_a
    return 10 * math.log10(f)


def run(corners: list[Corner], short: bool = True) -> dict:
    from . import mixer as _mixer
    rows, soa, extra = [], [], {"corners": {}}
    for c in corners:
        freqs = (5.2e9, 5.5e9, 5.8e9)
        conv = {f: conversion(c, f) for f in freqs}
        mix_nf = _mixer.mixer_nf(c, tag="chain_mixnf")
        f_mix = 10 ** (mix_nf["nf_ssb_db"] / 10)
        nfs = {f: noise_figure(c, f, f_mix) for f in freqs}
        rows += [{"name": "gain", "corner": c.name, "value": min(v["gain_db"] for v in conv.values())},
                 {"name": "nf", "corner": c.name, "value": max(nfs.values())},
                 {"name": "idd", "corner": c.name, "value": conv[5.5e9]["idd_ma"]}]
        soa.append(soa_entry("chain", netlist(c, 5.5e9), c))
        extra["corners"][c.name] = dict(conversion=conv, nf=nfs, f_mix_ssb_db=10 * math.log10(f_mix))
    return {"rows": rows, "soa": soa, "extra": extra}
