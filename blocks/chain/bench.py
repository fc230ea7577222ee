"""Chain bench (blocks/chain): RF-to-IF conversion gain over the band, noise figure, supply current, SOA.

Conversion gain: coherent transient of the whole front end (real bias cell, LNA, LO buffer from a 0 dBm 50-ohm LO
source, mixer) at RF 5.2/5.5/5.8 GHz with low-side LO f_RF - 1 GHz; gain = 20 log10(|V_IF,diff| / (E_RF/2)), the
same available-voltage definition as the mixer bench (blocks/mixer/README.md).

Noise figure: ngspice has no periodic noise analysis. Friis over the two stages, each with its own method:
F = F_LNA + (F_mix,SSB - 1) / G_A,LNA, where F_LNA and the available gain G_A = |S21|^2 / (1 - |S22|^2) come from the
LNA's `.sp` at the same corner and frequency, and F_mix,SSB from the frozen-LO phase average of the mixer bench
(otrex.benches.mixer.mixer_nf; the method is validated against the analytic SSB NF of an ideal commutator, pi^2/4,
in tests/test_mixnoise.py and tests/test_mixer.py) on the mixer in its 50-ohm bench. Both factors are referred to
T0 = 290 K (otrex.noise.nf_to_t0), so Friis over them gives the chain's NF referred to 290 K; the same Friis over
ngspice's circuit-temperature figures is kept beside it (nf_circuit_t) for comparison.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import BLOCKS
from .. import spec as _spec
from .. import spice
from ..corners import Corner
from ..mixnoise import coherent_amplitude
from . import include, include_variant, soa_entry, variant_tag
from . import bias as _bias
from . import lna as _lna

TB = BLOCKS / "chain" / "tb_chain.spice"
#: the RF band of the chain rows (spec/spec.toml f_ghz): gain and NF are the worst of both edges and the centre
FREQS_BAND = _spec.frequencies("chain", "gain")
F_IF = 1.0e9
RF_EMF = 2e-3          # V: -50 dBm available, well below the chain's compression
LO_EMF = 0.632         # V: 0 dBm available from 50 ohm
WINDOW, SETTLE, N = 10e-9, 10e-9, 2500   # 100 MHz grid: 5.2/4.2, 5.5/4.5, 5.8/4.8 GHz and 1 GHz all on it


def netlist(c: Corner, f_rf: float, rf_emf: float = RF_EMF, top_text: str | None = None) -> str:
    """Bench netlist; `top_text` replaces blocks/chain/chain.spice (planted faults; the file is never touched).
    The operating point starts as the LNA bench's does: the bias cell from its own solution (xfe.xbias) and every
    self-heating kit device at ambient - without them ngspice lost the chain's op at bcs/2.0 V/125 C ("Transient op
    failed ... trouble with xfe.xbias.xq1_0")."""
    deck = "\n".join([_lna.spiral_includes(c), include("bias", "lna", "lobuf", "mixer"),
                      include_variant("chain", top_text),
                      TB.read_text().format(rf_a=f"{rf_emf:.6g}", f_rf=f"{f_rf:.6e}", lo_a=f"{LO_EMF:.6g}",
                                            f_lo=f"{f_rf - F_IF:.6e}")])
    return "\n".join([deck, _bias.nodeset(c, "xfe.xbias", "xfe."), spice.thermal_nodeset(deck)])


def conversion(c: Corner, f_rf: float, top_text: str | None = None) -> dict:
    dt = WINDOW / N
    ctl = (f"tran {dt:.4e} {SETTLE + WINDOW:.4e} 0 {dt:.4e}\n"
           "linearize v(ifp) v(ifn) i(vdd)\nwrite tt.raw v(ifp) v(ifn) i(vdd)\n")
    tag = variant_tag(top_text, "_v")
    r = spice.run(f"chain_{c.name}_{f_rf / 1e8:.0f}{tag}", netlist(c, f_rf, top_text=top_text), ctl, c,
                  expect={"tt": ["v(ifp)", "v(ifn)", "i(vdd)"]})
    t = r.vec("tt", "time").real
    vif = r.vec("tt", "v(ifp)").real - r.vec("tt", "v(ifn)").real
    a = coherent_amplitude(t, vif, F_IF, SETTLE, WINDOW)
    sel = t >= SETTLE
    return dict(gain_db=20 * math.log10(a / (RF_EMF / 2)), idd_ma=float(-np.mean(r.vec("tt", "i(vdd)").real[sel]) * 1e3))


def noise_figure(sp: dict, f_rf: float, f_mix_ssb: float, nf_key: str = "nf_band") -> float:
    """Friis over the LNA's .sp result `sp` (otrex.benches.lna.sp_run) and the mixer's SSB noise factor, dB.
    Both at the same reference: nf_key "nf_band" (LNA referred to 290 K) with the mixer's 290 K factor (the chain
    row), or "nf_band_circuit_t" with the mixer's circuit-temperature factor (for comparison only)."""
    i = int(np.argmin(abs(sp["f_band"] - f_rf)))
    s = sp["s_band"][i]
    g_a = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    f = 10 ** (float(sp[nf_key][i]) / 10) + (f_mix_ssb - 1) / g_a
    return 10 * math.log10(f)


def measure(c: Corner) -> dict:
    """Conversion gain at 5.2/5.5/5.8 GHz, NF (referred to 290 K) by Friis at the same frequencies, supply current -
    one corner."""
    from . import mixer as _mixer
    f_lo, f_hi = FREQS_BAND
    freqs = (f_lo, (f_lo + f_hi) / 2, f_hi)       # both band edges and the centre
    with ThreadPoolExecutor(len(freqs) + 1) as ex:
        conv_f = {f: ex.submit(conversion, c, f) for f in freqs}
        mix_f = ex.submit(_mixer.mixer_nf, c, tag="chain_mixnf")
        conv = {f: conv_f[f].result() for f in freqs}
        mix_nf = mix_f.result()
    f_mix = 10 ** (mix_nf["nf_ssb_db"] / 10)
    sp = _lna.sp_run(c, tag="_chain")
    nfs = {f: noise_figure(sp, f, f_mix) for f in freqs}
    f_mix_t = 10 ** (mix_nf["nf_ssb_circuit_t_db"] / 10)
    nfs_t = {f: noise_figure(sp, f, f_mix_t, "nf_band_circuit_t") for f in freqs}
    return dict(conversion=conv, nf=nfs, f_mix_ssb_db=mix_nf["nf_ssb_db"], nf_circuit_t=nfs_t,
                f_mix_ssb_circuit_t_db=mix_nf["nf_ssb_circuit_t_db"],
                **band_worst(conv, nfs), idd=conv[freqs[1]]["idd_ma"])


def band_worst(conv: dict, nfs: dict) -> dict:
    """The chain rows' worst over their frequencies ({f: {gain_db}}, {f: NF dB}): the least gain, the greatest NF
    (otrex.spec.worst, the end by the row's kind)."""
    k = _spec.kinds("chain")
    return dict(gain=_spec.worst([v["gain_db"] for v in conv.values()], k["gain"]),
                nf_max=_spec.worst(list(nfs.values()), k["nf"]))


def run(corners: list[Corner], short: bool = True) -> dict:
    rows, extra = [], {"corners": {}}
    with ThreadPoolExecutor(max(1, len(corners))) as ex:
        ms = list(ex.map(measure, corners))
        soa = list(ex.map(lambda c: soa_entry("chain", netlist(c, sum(FREQS_BAND) / 2), c), corners))
    for c, m in zip(corners, ms):
        rows += [{"name": "gain", "corner": c.name, "value": m["gain"]},
                 {"name": "nf", "corner": c.name, "value": m["nf_max"]},
                 {"name": "idd", "corner": c.name, "value": m["idd"]}]
        extra["corners"][c.name] = {k: m[k] for k in ("conversion", "nf", "f_mix_ssb_db", "nf_circuit_t",
                                                      "f_mix_ssb_circuit_t_db")}
        extra["corners"][c.name]["nf_reference"] = ("nf, f_mix_ssb_db referred to T0 = 290 K; *_circuit_t: source "
                                                    "noise at the circuit temperature (ngspice's own)")
    return {"rows": rows, "soa": soa, "extra": extra}
