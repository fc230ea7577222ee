"""Mixer noise without a periodic noise analysis (ngspice has none): the frozen-LO phase average.

Method. The quad's LO drive is sampled at K phases over one LO period (from a transient of the real LO path); at
each phase the LO nodes are held at those voltages and an ordinary `.noise` gives the IF-output noise density
S_k(f_IF) of that frozen, linear circuit. For white device noise (shot and thermal, which dominate at GHz) and a
circuit whose transfer from each noise source to the IF port does not change over the few GHz that fold, the
time-averaged (cyclostationary) output density is the phase average (1/K) sum S_k. The signal's SSB conversion
voltage gain A_c = V_IF / V_source,EMF comes from a coherent transient, and

    F_SSB = mean_k S_k(f_IF) / (|A_c|^2 * 4 k T R_s).

That F is referred to the circuit temperature T (ngspice's source noise is at T). Referred to T0 = 290 K it is
otrex.noise.nf_to_t0 with r = mean_k |H_k|^2 / |A_c|^2 (the source's whole output noise over its signal-band part,
H_k the frozen transfer from the source EMF): F_290 = r + (F_T - r) T/T0, the IEEE SSB figure (source at T0 in
every band that converts to the IF).

Validation (validate_ideal): an ideal +-1 commutator after a 50-ohm source, whose SSB noise figure is pi^2/4
(3.92 dB) analytically with the source at the reference temperature - at the circuit temperature for F_T and at
290 K for F_290, since the source is its only noise; the method must reproduce both (tests/test_mixnoise.py). Limits: noise in the band where the
frozen transfer differs from the true LPTV transfer (here: the mixer's RF input network at f_IF versus f_RF) is
weighted wrongly; the figure is an estimate, stated as such in the reports.
"""
from __future__ import annotations

import math

import numpy as np

from . import BLOCKS
from . import spice
from .noise import K_B, nf_to_t0
TB_IDEAL = BLOCKS / "chain" / "tb_ideal_commutator.spice"


def coherent_amplitude(t: np.ndarray, v: np.ndarray, f: float, t0: float, window: float) -> float:
    """Amplitude of the tone f in v(t) over [t0, t0 + window) of a linearized (uniform) transient."""
    sel = (t >= t0 - 1e-18) & (t < t0 + window - 1e-18)
    tw, vw = t[sel], v[sel]
    n = len(vw)
    if n < 64:
        raise spice.SpiceError(f"coherent window has only {n} samples")
    k = f * window
    if abs(k - round(k)) > 1e-6:
        raise ValueError(f"{f} Hz is not on the window's FFT grid (window {window} s)")
    spec = np.fft.rfft(vw) / n * 2
    return float(abs(spec[int(round(k))]))


def f_ssb(noise_densities_v2_hz, a_c: float, temp_k: float, r_s: float = 50.0) -> float:
    """SSB noise factor with the source noise at temp_k (the circuit temperature of the ngspice run)."""
    s = float(np.mean(noise_densities_v2_hz))
    return s / (a_c**2 * 4 * K_B * temp_k * r_s)


def validate_ideal(phases: int = 16, f_rf: float = 5.5e9, f_lo: float = 4.5e9, corner="typ") -> dict:
    """The method on the ideal commutator at the corner's temperature; returns the method's NF with the source at
    the circuit temperature (nf_circuit_t_db) and referred to 290 K (nf_db), and the analytic pi^2/4 (which both
    must give: the source is the only noise)."""
    from .corners import get
    c = get(corner) if isinstance(corner, str) else corner
    tb = TB_IDEAL.read_text()
    f_if = f_rf - f_lo
    window = 10e-9  # 100 MHz grid: RF, LO, IF are all on it
    n = 4096
    dt = window / n
    # signal: EMF amplitude 1 mV at f_rf, commutator sgn(sin(2 pi f_lo t))
    tran = tb.format(vs_spec=f"sin(0 1e-3 {f_rf:.6e})",
                     mix_line=f"BMIX out 0 v = v(in) * (sin(2*3.141592653589793*{f_lo:.6e}*time) >= 0 ? 1 : -1)")
    r = spice.run(f"mixnoise_ideal_tran_{c.name}", tran,
                  f"tran {dt:.4e} {2 * window:.4e} 0 {dt / 4:.4e}\nlinearize v(out)\nwrite tt.raw v(out)\n", c,
                  expect={"tt": ["v(out)"]})
    a_if = coherent_amplitude(r.vec("tt", "time").real, r.vec("tt", "v(out)").real, f_if, window, window)
    a_c = a_if / 1e-3
    dens, h = [], []
    for k in range(phases):
        g = 1.0 if math.sin(2 * math.pi * (k + 0.5) / phases) >= 0 else -1.0
        net = tb.format(vs_spec="", mix_line=f"EMIX out 0 in 0 {g}")
        rn = spice.run(f"mixnoise_ideal_ph{k}_{c.name}", net,
                       f"ac lin 1 {f_if:.4e} {f_if:.4e}\nwrite a.raw v(out)\n"
                       f"noise v(out) VS lin 1 {f_if:.4e} {f_if:.4e}\nsetplot noise1\nwrite n.raw onoise_spectrum\n",
                       c, expect={"a": ["v(out)"], "n": ["onoise_spectrum"]})
        dens.append(float(abs(rn.vec("n", "onoise_spectrum")[0])) ** 2)
        h.append(complex(rn.vec("a", "v(out)")[0]))
    f = f_ssb(dens, a_c, c.temp + 273.15)
    r = float(np.mean(np.abs(h) ** 2)) / a_c ** 2
    nf_t = 10 * math.log10(f)
    return dict(a_c=a_c, a_c_analytic=1 / math.pi, nf_circuit_t_db=nf_t, nf_db=nf_to_t0(nf_t, c.temp, r),
                source_ratio=r, temp_c=c.temp, nf_analytic_db=10 * math.log10(math.pi**2 / 4))
