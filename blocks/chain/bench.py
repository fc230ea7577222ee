"""Chain bench (blocks/chain): RF-to-IF conversion gain over the band, noise figure, supply current, SOA.

Conversion gain: coherent transient of the whole front end (real bias cell, LNA, LO buffer from a 0 dBm 50-ohm LO
source, mixer) at RF 5.2/5.5/5.8 GHz with low-side LO f_RF - 1 GHz; gain = 20 log10(|V_IF,diff| / (E_RF/2)), the
same available-voltage definition as the mixer bench (blocks/mixer/README.md), over a window that opens once the
chain has settled (SETTLE: the LO path takes 35-60 ns); supply current: the mean over the same window. Each row is the worst over the three
frequencies (band_worst). The independent check of both rows: blocks/chain/check.py.

Noise figure (chain.nf), the IEEE SSB figure of a frequency converter: the source at T0 = 290 K in every band that
reaches the IF, only the signal band's response counted as gain. ngspice has no periodic noise analysis, so the
noise is summed band by band (noise_figure), at 5.2/5.5/5.8 GHz with low-side LO f_s - 1 GHz:

  F = F_LNA(f_s) + G_c(f_i)/G_c(f_s) * F_LNA(f_i) + [(F_mix - 1 - rho_i - rho_h) + rho_h * T_h/T0] / G_A,LNA(f_s)

* signal and image bands: for a fixed 50-ohm source the LNA's noise is one equivalent input source, so the source's
  and the LNA's noise in a band reach the IF as a tone in that band does. G_c(f_s), G_c(f_i) are the whole chain's
  conversion gains by its own coherent transients, a tone at f_s and one at the image f_i = 2 f_LO - f_s = f_s - 2 GHz
  (same LO); F_LNA from the LNA's `.sp` (50-ohm ports, the LNA bench's netlist) at f_s and at f_i (lna_sp_at), both
  referred to 290 K (otrex.noise.nf_to_t0). The LNA still has 15-20 dB of gain at 3.2-3.8 GHz, so the image term is
  up to about half of F at 5.8 GHz.
* the mixer: F_mix,SSB from the frozen-LO phase average of its 50-ohm bench (otrex.benches.mixer.mixer_nf, validated
  against pi^2/4 in tests/test_mixnoise.py and tests/test_mixer.py). Its 290-K figure holds its own source's noise in
  every band: 1 (signal) + rho_i (image: |c_-1|^2/|c_1|^2 of the frozen transfer, 1.0000-1.0001 here - what F_mix
  holds; the mixer's own transients give 0.89-0.95 for its true image, the frozen transfer taking both bands at
  f_RF) + rho_h (the other LO harmonics, 0.12-0.24, nearly all 3 f_LO -/+ f_IF) + its devices. Behind the LNA the signal and image bands
  are the two terms above, so F_mix - 1 - rho_i - rho_h (its devices) is referred through the LNA's available gain
  G_A = |S21|^2/(1 - |S22|^2) at f_s (Friis); the harmonic bands arrive with the LNA's available output noise there,
  T_h/T0 = G_A F_LNA at 3 f_LO -/+ f_IF (the larger of the two, at least T_circuit/T0: 9-20 here, not the kT0 of the
  mixer bench) over all of rho_h. The mixer's own transients check the shares it stands for (image_conversion).
* before issue 30 the sum was F_LNA + (F_mix - 1)/G_A: it took the noise entering the mixer at the image as kT0,
  where behind the LNA it is G_A(f_i) F_LNA(f_i) kT0; that sum and every term are kept in the results (nf_terms).
The same sum over ngspice's circuit-temperature figures is kept beside it (nf_circuit_t) for comparison.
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
from ..noise import T0, kelvin
from . import include, include_variant, soa_entry, variant_tag
from . import bias as _bias
from . import lna as _lna

TB = BLOCKS / "chain" / "tb_chain.spice"
#: the RF band of the chain rows (spec/spec.toml f_ghz): gain and NF are the worst of both edges and the centre
FREQS_BAND = _spec.frequencies("chain", "gain")
F_IF = 1.0e9
RF_EMF = 2e-3          # V: -50 dBm available, well below the chain's compression
LO_EMF = 0.632         # V: 0 dBm available from 50 ohm
#: the coherent window (100 MHz grid: 5.2/4.2, 5.5/4.5, 5.8/4.8 GHz and 1 GHz all on it) and the settling before it.
#: SETTLE (issue 36; 10 ns before): the LO starts at t = 0, and the LO path needs 35-60 ns to reach its running state -
#: the LO buffer's AC-coupled self-biased stages and its regulated rail VDD_LO, whose loop settles in 30-70 ns
#: (blocks/lobuf/README.md). Measured on the chain by its independent check (blocks/chain/check.py, 4 ps step, 5 ns
#: windows; blocks/chain/README.md, "Independent check"): at wcs 2.0 V -40 C, 5.8 GHz, the conversion gain reads
#: 20-28 dB up to 30 ns and 31.18 dB from 35 ns on - the window at 10-20 ns had reported 24.74 dB - and the supply
#: current 8.15 mA against 8.81 mA settled; at wcs 1.6 V 125 C the gain read +0.06 dB and the current -2.1 %. From
#: 50 ns on the gain moves by less than 0.003 dB and the current by less than 0.1 % at every sign-off corner.
WINDOW, SETTLE, N = 10e-9, 50e-9, 2500


def netlist(c: Corner, f_rf: float, rf_emf: float = RF_EMF, top_text: str | None = None,
            f_lo: float | None = None) -> str:
    """Bench netlist; `top_text` replaces blocks/chain/chain.spice (planted faults; the file is never touched).
    The LO is f_rf - 1 GHz (low side) unless `f_lo` is given (the image tone: f_rf = f_lo - 1 GHz).
    The operating point starts as the LNA bench's does: the bias cell from its own solution (xfe.xbias) and every
    self-heating kit device at ambient - without them ngspice lost the chain's op at bcs/2.0 V/125 C ("Transient op
    failed ... trouble with xfe.xbias.xq1_0")."""
    f_lo = f_rf - F_IF if f_lo is None else f_lo
    deck = "\n".join([_lna.spiral_includes(c), include("bias", "lna", "lobuf", "mixer"),
                      include_variant("chain", top_text),
                      TB.read_text().format(rf_a=f"{rf_emf:.6g}", f_rf=f"{f_rf:.6e}", lo_a=f"{LO_EMF:.6g}",
                                            f_lo=f"{f_lo:.6e}")])
    return "\n".join([deck, _bias.nodeset(c, "xfe.xbias", "xfe."), spice.thermal_nodeset(deck)])


def image_of(f_rf: float) -> float:
    """The image of a signal at f_rf with the chain's low-side LO (f_rf - 1 GHz): 2 f_LO - f_rf = f_rf - 2 GHz."""
    return f_rf - 2 * F_IF


def conversion(c: Corner, f_rf: float, top_text: str | None = None, f_lo: float | None = None) -> dict:
    """Conversion gain (dB, available-voltage definition) of a tone at f_rf to the 1 GHz IF and the supply current,
    over the window [SETTLE, SETTLE + WINDOW] (the chain settled).
    f_lo: the LO, f_rf - 1 GHz unless given (f_lo = f_rf + 1 GHz puts the tone in the image band of f_lo + 1 GHz)."""
    if f_lo is not None and abs(abs(f_rf - f_lo) - F_IF) > 1.0:
        raise ValueError(f"tone {f_rf} Hz and LO {f_lo} Hz are not 1 GHz apart")
    dt = WINDOW / N
    ctl = (f"tran {dt:.4e} {SETTLE + WINDOW:.4e} 0 {dt:.4e}\n"
           "linearize v(ifp) v(ifn) i(vdd)\nwrite tt.raw v(ifp) v(ifn) i(vdd)\n")
    tag = variant_tag(top_text, "_v") + ("" if f_lo is None else f"_lo{f_lo / 1e8:.0f}")
    r = spice.run(f"chain_{c.name}_{f_rf / 1e8:.0f}{tag}", netlist(c, f_rf, top_text=top_text, f_lo=f_lo), ctl, c,
                  expect={"tt": ["v(ifp)", "v(ifn)", "i(vdd)"]})
    t = r.vec("tt", "time").real
    vif = r.vec("tt", "v(ifp)").real - r.vec("tt", "v(ifn)").real
    a = coherent_amplitude(t, vif, F_IF, SETTLE, WINDOW)
    sel = (t >= SETTLE - 1e-18) & (t < SETTLE + WINDOW - 1e-18)
    return dict(gain_db=20 * math.log10(a / (RF_EMF / 2)), idd_ma=float(-np.mean(r.vec("tt", "i(vdd)").real[sel]) * 1e3))


def lna_sp_at(c: Corner, freqs, tag: str = "_chain_img") -> dict:
    """The LNA's `.sp` (50-ohm ports, noise on) at the given frequencies (on a 50 MHz grid), as the LNA bench runs
    it in band (otrex.benches.lna.sp_run: same netlist and ports): NF referred to 290 K and at the circuit
    temperature, available gain G_A = |S21|^2 / (1 - |S22|^2) with the 50-ohm source. The LNA bench's own rows are
    untouched (its own deck)."""
    fs = sorted({float(f) for f in freqs})
    step = 50e6
    n = int(round((fs[-1] - fs[0]) / step)) + 1
    grid = fs[0] + step * np.arange(n)
    idx = [int(round((f - fs[0]) / step)) for f in fs]
    if any(abs(grid[i] - f) > 1.0 for i, f in zip(idx, fs)):
        raise ValueError(f"frequencies {fs} are not on a {step:g} Hz grid")
    ctl = f"sp lin {n} {fs[0]:.6e} {fs[-1]:.6e} 1\nwrite sp.raw all\n"
    r = spice.run(f"lna_sp_{c.name}{tag}", _lna.netlist(c, _lna.PORTS), ctl, c,
                  expect={"sp": ["s_1_1", "s_2_1", "s_2_2", "s_1_2", "nf"]})
    f_sim = r.vec("sp", "frequency").real
    nf_t = r.vec("sp", "nf").real
    nf_290 = np.atleast_1d(_lna.sp_nf_t0(nf_t, c))
    s21, s22 = r.vec("sp", "s_2_1"), r.vec("sp", "s_2_2")
    g_a = np.abs(s21) ** 2 / (1 - np.abs(s22) ** 2)
    out = {}
    for i, f in zip(idx, fs):
        if abs(f_sim[i] - f) > 1e3:
            raise spice.SpiceError(f"lna .sp point {i} at {f_sim[i]} Hz, expected {f}")
        out[f] = dict(nf_db=float(nf_290[i]), nf_circuit_t_db=float(nf_t[i]), g_a_db=float(10 * np.log10(g_a[i])),
                      s21_db=float(20 * np.log10(abs(s21[i]))), s22_db=float(20 * np.log10(abs(s22[i]))))
    return out


def noise_figure(f_lna_sig: float, f_lna_img: float, g_c_sig: float, g_c_img: float, g_a_lna_sig: float,
                 f_mix_ssb: float, rho_img: float, rho_harm: float = 0.0, t_harm: float = 1.0) -> dict:
    """SSB noise factor of the chain (IEEE: source at T0 in every band that reaches the IF, only the signal band's
    response counted as gain), its terms, and the old two-stage Friis sum beside it. Linear power ratios:
      f_lna_sig, f_lna_img   the LNA's noise factor from 50 ohm (290 K) at the signal and at the image
      g_c_sig, g_c_img       the chain's conversion gain of a tone at the signal and at the image (same LO)
      g_a_lna_sig            the LNA's available gain at the signal
      f_mix_ssb              the mixer's SSB noise factor in its 50-ohm bench (290 K; its source at T0 in every band)
      rho_img, rho_harm      the parts of that F_mix that are its 50-ohm source's noise in the image band and in the
                             other LO harmonics' bands (over the signal band's part, which is 1)
      t_harm                 the noise at the mixer input in those harmonic bands behind the LNA, over kT0 (1: kT0 as
                             in the mixer bench; the chain takes the LNA's available output noise G_A F there)

      F = F_LNA(f_s) + G_c(f_i)/G_c(f_s) F_LNA(f_i) + [(F_mix - 1 - rho_img - rho_harm) + rho_harm t_harm] / G_A(f_s)

    1st term: the source's and the LNA's noise in the signal band (for a fixed source the LNA's noise is one
    equivalent input source, so it converts as the signal does); 2nd: the same in the image band, converted with the
    chain's own image gain; 3rd: the mixer's own noise (F_mix less its source's signal, image and harmonic bands)
    and the harmonic bands' noise as it arrives behind the LNA, referred through the LNA's available gain at f_s.
    The old sum F_LNA + (F_mix - 1)/G_A took the noise entering the mixer at the image as kT0 (f_friis_old)."""
    vals = dict(f_lna_sig=f_lna_sig, f_lna_img=f_lna_img, g_c_sig=g_c_sig, g_c_img=g_c_img,
                g_a_lna_sig=g_a_lna_sig, f_mix_ssb=f_mix_ssb, rho_img=rho_img, rho_harm=rho_harm, t_harm=t_harm)
    for k, v in vals.items():
        if not math.isfinite(v) or v < 0 or (k in ("g_c_sig", "g_a_lna_sig") and v == 0):
            raise ValueError(f"noise_figure: {k} = {v}")
    if min(f_lna_sig, f_lna_img, f_mix_ssb) < 1:
        raise ValueError(f"noise_figure: a noise factor below 1 ({vals})")
    mixer_own = f_mix_ssb - 1 - rho_img - rho_harm
    if mixer_own < -1e-9:
        raise ValueError(f"noise_figure: the mixer's source shares {rho_img} + {rho_harm} exceed F_mix - 1 = "
                         f"{f_mix_ssb - 1}")
    t_sig = f_lna_sig
    t_img = g_c_img / g_c_sig * f_lna_img
    t_mix = max(mixer_own, 0.0) / g_a_lna_sig
    t_harm_term = rho_harm * t_harm / g_a_lna_sig
    f = t_sig + t_img + t_mix + t_harm_term
    f_old = f_lna_sig + (f_mix_ssb - 1) / g_a_lna_sig
    out = dict(f=f, nf_db=10 * math.log10(f), term_lna_signal=t_sig, term_image=t_img, term_mixer_own=t_mix,
               term_harmonics=t_harm_term, lower_bound_db=10 * math.log10(t_sig + t_img), f_friis_old=f_old,
               nf_friis_old_db=10 * math.log10(f_old))
    return {k: float(v) for k, v in out.items()}


def harmonic_bands(f_lo: float) -> list[float]:
    """The two bands that reach the IF through the LO's 3rd harmonic, 3 f_LO -/+ f_IF (the mixer's largest source
    share after signal and image: blocks/mixer/bench.py source_shares_by_harmonic)."""
    return [3 * f_lo - F_IF, 3 * f_lo + F_IF]


def _db(x: float) -> float:
    return 10 ** (x / 10)


def band_points() -> tuple[float, float, float]:
    """The chain rows' frequencies: both band edges and the centre."""
    f_lo, f_hi = FREQS_BAND
    return (f_lo, (f_lo + f_hi) / 2, f_hi)


def measure(c: Corner, freqs=None) -> dict:
    """Conversion gain at 5.2/5.5/5.8 GHz (or `freqs`) and at their images (3.2/3.5/3.8 GHz, same LO), NF (referred
    to 290 K) at the same frequencies (noise_figure), supply current - one corner."""
    from . import mixer as _mixer
    freqs = tuple(band_points() if freqs is None else freqs)
    imgs = {f: image_of(f) for f in freqs}
    with ThreadPoolExecutor(2 * len(freqs) + 2) as ex:
        conv_f = {f: ex.submit(conversion, c, f) for f in freqs}
        img_f = {f: ex.submit(conversion, c, imgs[f], None, f - F_IF) for f in freqs}
        mix_f = ex.submit(_mixer.mixer_nf, c, tag="chain_mixnf")
        mimg_f = ex.submit(_mixer.image_conversion, c, tag="chain_miximg")
        conv = {f: conv_f[f].result() for f in freqs}
        conv_img = {f: img_f[f].result() for f in freqs}
        mix_nf = mix_f.result()
        mix_img = mimg_f.result()
    sp = _lna.sp_run(c, tag="_chain")
    harms = {f: harmonic_bands(f - F_IF) for f in freqs}
    # one LNA deck for the band's images and harmonic bands (the same deck whichever of the band's points are asked)
    sp_img = lna_sp_at(c, [x for f in set(band_points()) | set(freqs) for x in (image_of(f), *harmonic_bands(f - F_IF))])
    out_nf, out_nf_t, terms = {}, {}, {}
    for f in freqs:
        i = int(np.argmin(abs(sp["f_band"] - f)))
        if abs(sp["f_band"][i] - f) > 1e3:
            raise spice.SpiceError(f"lna .sp band has no point at {f} Hz")
        s = sp["s_band"][i]
        g_a = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
        g_sig, g_img = _db(conv[f]["gain_db"]), _db(conv_img[f]["gain_db"])
        li = sp_img[imgs[f]]
        # the harmonic bands behind the LNA: its available output noise there, G_A F kT0 (at least the circuit's
        # temperature), the largest of the two 3 f_LO -/+ f_IF bands taken for every harmonic band (conservative:
        # the LNA's gain falls above them)
        t_h = max([float(kelvin(c.temp)) / T0] + [_db(sp_img[h]["g_a_db"] + sp_img[h]["nf_db"]) for h in harms[f]])
        t_h_t = max([1.0] + [_db(sp_img[h]["g_a_db"] + sp_img[h]["nf_circuit_t_db"]) for h in harms[f]])
        args = dict(g_c_sig=g_sig, g_c_img=g_img, g_a_lna_sig=g_a, rho_img=mix_nf["source_share_image"],
                    rho_harm=mix_nf["source_share_harmonics"])
        nf = noise_figure(_db(float(sp["nf_band"][i])), _db(li["nf_db"]), f_mix_ssb=_db(mix_nf["nf_ssb_db"]),
                          t_harm=t_h, **args)
        nf_t = noise_figure(_db(float(sp["nf_band_circuit_t"][i])), _db(li["nf_circuit_t_db"]),
                            f_mix_ssb=_db(mix_nf["nf_ssb_circuit_t_db"]), t_harm=t_h_t, **args)
        nf_kt0 = noise_figure(_db(float(sp["nf_band"][i])), _db(li["nf_db"]), f_mix_ssb=_db(mix_nf["nf_ssb_db"]),
                              **args)
        out_nf[f], out_nf_t[f] = nf["nf_db"], nf_t["nf_db"]
        terms[f] = {**nf, "f_image": imgs[f], "f_lo": f - F_IF,
                    "conv_gain_signal_db": conv[f]["gain_db"], "conv_gain_image_db": conv_img[f]["gain_db"],
                    "image_minus_signal_db": conv_img[f]["gain_db"] - conv[f]["gain_db"],
                    "nf_lna_signal_db": float(sp["nf_band"][i]), "nf_lna_image_db": li["nf_db"],
                    "g_a_lna_signal_db": 10 * math.log10(g_a), "g_a_lna_image_db": li["g_a_db"],
                    "f_harmonic_bands": harms[f], "t_harm_over_t0": t_h, "nf_harmonics_at_kt0_db": nf_kt0["nf_db"],
                    "nf_circuit_t_db": nf_t["nf_db"], "nf_friis_old_circuit_t_db": nf_t["nf_friis_old_db"]}
    return dict(conversion=conv, conversion_image={f: conv_img[f] for f in freqs}, nf=out_nf, nf_circuit_t=out_nf_t,
                nf_terms=terms, f_mix_ssb_db=mix_nf["nf_ssb_db"], f_mix_ssb_circuit_t_db=mix_nf["nf_ssb_circuit_t_db"],
                mixer_source_shares={"image": float(mix_nf["source_share_image"]),
                                     "harmonics": float(mix_nf["source_share_harmonics"]),
                                     "by_harmonic": mix_nf["source_shares_by_harmonic"],
                                     "image_ratio_tran": mix_img["image_ratio"], "image_tran": mix_img},
                lna_image=sp_img,
                **band_worst(conv, out_nf))


def band_worst(conv: dict, nfs: dict) -> dict:
    """The chain rows' worst over their frequencies ({f: {gain_db, idd_ma}}, {f: NF dB}): the least gain, the
    greatest NF and the greatest supply current (otrex.spec.worst, the end by the row's kind). The current is taken
    at every band point (issue 36; before, the centre's alone): the LO follows the RF (f_RF - 1 GHz), and the LO
    buffer's switching current with it."""
    k = _spec.kinds("chain")
    return dict(gain=_spec.worst([v["gain_db"] for v in conv.values()], k["gain"]),
                nf_max=_spec.worst(list(nfs.values()), k["nf"]),
                idd=_spec.worst([v["idd_ma"] for v in conv.values()], k["idd"]))


def run(corners: list[Corner], short: bool = True) -> dict:
    rows, extra = [], {"corners": {}}
    with ThreadPoolExecutor(max(1, len(corners))) as ex:
        ms = list(ex.map(measure, corners))
        soa = list(ex.map(lambda c: soa_entry("chain", netlist(c, sum(FREQS_BAND) / 2), c), corners))
    for c, m in zip(corners, ms):
        rows += [{"name": "gain", "corner": c.name, "value": m["gain"]},
                 {"name": "nf", "corner": c.name, "value": m["nf_max"]},
                 {"name": "idd", "corner": c.name, "value": m["idd"]}]
        extra["corners"][c.name] = {k: m[k] for k in ("conversion", "conversion_image", "nf", "nf_terms",
                                                      "f_mix_ssb_db", "nf_circuit_t", "f_mix_ssb_circuit_t_db",
                                                      "mixer_source_shares", "lna_image")}
        extra["corners"][c.name]["nf_reference"] = ("nf, f_mix_ssb_db referred to T0 = 290 K; *_circuit_t: source "
                                                    "noise at the circuit temperature (ngspice's own)")
    return {"rows": rows, "soa": soa, "extra": extra}
