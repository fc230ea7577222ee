"""Gilbert mixer bench (blocks/mixer): conversion gain, LO feedthrough (Monte Carlo), supply current, SOA.

Deck body: blocks/mixer/tb_mixer.spice (50-ohm single-ended RF source, ideal differential LO sine with 25 ohm per
side, IF load 2 kohm differential, bias-block model = full-size replica fed by an ideal current).

Coherent transients: RF 5.5 GHz, LO 4.5 GHz, IF 1.0 GHz (and 2 LO = 9 GHz) are all multiples of 500 MHz; the deck
runs 8 ns with a fixed 4 ps step (max step = print step), the first 6 ns (6 time constants of the LO coupling
network, 1 ns) are discarded and the last 2 ns (= 4 periods of 500 MHz, 500 samples) are transformed with a
rectangular window: every tone sits on an exact bin (checked against 12 ns / 2 ps / 4 ns: same to 0.02 dB).

Definitions (blocks/mixer/README.md):
  conv_gain = 20 log10( |V_IF,diff(1 GHz)| / (E_RF/2) ),  E_RF = EMF of the 50-ohm RF source, so E_RF/2 is the
              RF voltage a matched 50-ohm port would see (available-voltage reference, -30 dBm available).
  lo_to_rf  = LO (4.5 GHz) power delivered into the 50-ohm RF source, RF off, worst of the Monte Carlo runs.
  lo_to_if  = LO (4.5 GHz) power delivered into the 2 kohm differential IF load, RF off, worst of Monte Carlo.
  idd       = mean current of the mixer's vdd over the window (LO running, RF on).
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import BLOCKS, BUILD
from .. import runs as _runs
from .. import spice
from ..corners import Corner, get as get_corner
from . import include, include_variant, soa_entry, write_variant
from ..noise import K_B as K_BOLTZ, T0, kelvin, nf_to_t0

TB = BLOCKS / "mixer" / "tb_mixer.spice"
F_RF, F_LO, F_IF = 5.5e9, 4.5e9, 1.0e9
T_STEP, T_STOP, T_WIN = 4e-12, 6e-9, 2e-9
MC_CHUNK = 10          # Monte Carlo runs per deck (decks run in parallel)
R_SRC, R_IF = 50.0, 2000.0
RF_EMF = 0.02          # V amplitude: -30 dBm available from 50 ohm
LO_VPP = 1.0           # differential LO, peak-to-peak (bench default; LO buffer spec >= 0.6 Vpp)
I_REF0 = 1.5e-3        # bias-block model current at 27 C (per RF-pair half)
MC_SHORT, MC_LONG = 20, 200
SEED0 = 1000
from ..spec import kinds as _kinds, limit as _limit, worst
#: the feedthrough limits in force, from spec/spec.toml (the yield in extra counts runs against them)
LIMIT_LO_RF, LIMIT_LO_IF = _limit("mixer", "lo_to_rf"), _limit("mixer", "lo_to_if")
#: the sense of each row's worst (spec/spec.toml kind: a "max" row - a leakage - is worst where greatest): rows_of
#: reduces the Monte Carlo draws of the feedthrough rows with otrex.spec.worst in this sense, read here, not written
KIND = _kinds("mixer")

TRAN_VECS = ["v(rfs)", "v(rfin)", "v(ifp)", "v(ifn)", "v(xmix.c1)", "v(xmix.c2)", "v(xmix.e1)", "v(xmix.e2)", "v(xmix.qp)",
             "v(xmix.qn)", "v(xmix.b1)", "i(vdd)"]
MC_VECS = ["v(rfin)", "v(ifp)", "v(ifn)"]


def i_ref(corner: Corner) -> float:
    """Bias-block model: the milestone-1 current law, I ~ T^0.3 (a partly PTAT current)."""
    return I_REF0 * ((corner.temp + 273.15) / 300.15) ** 0.3


def block_include(block_text: str | None, tag: str) -> str:
    """`.include` of the block netlist; a modified block (planted faults) is written to build/ and included."""
    return include_variant("mixer", block_text, tag)


def netlist(corner: Corner, *, rf_emf: float = RF_EMF, lo_vpp: float = LO_VPP, block_text: str | None = None,
            tag: str = "mixer", f_rf: float = F_RF) -> str:
    """The bench deck; `f_rf` moves the RF tone (the LO stays at 4.5 GHz: 3.5 GHz is the image)."""
    from ..pex import rc_params   # the RC pair's level for an extracted netlist's wire R and C (spec/corners.toml)
    tb = TB.read_text()
    if f_rf != F_RF:
        rf_line = "VRF rfs 0 dc 0 sin(0 {rf_a} 5.5g)"
        if rf_line not in tb:
            raise ValueError(f"{TB}: RF source line '{rf_line}' not found")
        tb = tb.replace(rf_line, f"VRF rfs 0 dc 0 sin(0 {{rf_a}} {f_rf:.6e})")
    return "\n".join([block_include(block_text, tag), rc_params(corner),
                      f".param rf_a={rf_emf:.6g} lo_a={lo_vpp / 4:.6g} iref={i_ref(corner):.6g}", tb])


# --------------------------------------------------------------------------------------------- analysis
def _window(t: np.ndarray) -> np.ndarray:
    n = int(round(T_WIN / T_STEP))
    i0 = int(np.searchsorted(t, T_STOP - T_WIN - T_STEP / 2))
    idx = np.arange(i0, i0 + n)
    if idx[-1] >= t.size:
        raise spice.SpiceError("mixer bench: transient shorter than the analysis window")
    return idx


def phasor(v: np.ndarray, idx: np.ndarray, f: float) -> complex:
    """Complex amplitude of tone f over the coherent window (f must be a multiple of 1/T_WIN)."""
    k = f * T_WIN
    if abs(k - round(k)) > 1e-9:
        raise ValueError(f"{f} Hz is not on an FFT bin of the {T_WIN} s window")
    x = v[idx]
    n = x.size
    return complex(2.0 / n * np.sum(x * np.exp(-2j * np.pi * round(k) * np.arange(n) / n)))


def dbm(v_amp: float, r: float) -> float:
    p = v_amp ** 2 / (2 * r)
    return 10 * math.log10(max(p, 1e-30) / 1e-3)


def _tran_ctl(vecs, raw="t") -> str:
    return "\n".join([f"save {' '.join(vecs)}",
                      f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
                      f"linearize {' '.join(vecs)}",
                      f"write {raw}.raw {' '.join(vecs)}"])


def tran_job(name: str, corner: Corner, **kw) -> dict:
    return dict(name=name, netlist=netlist(corner, tag=name, **kw), control=_tran_ctl(TRAN_VECS), corner=corner,
                expect={"t": TRAN_VECS})


def tran_metrics(res: spice.Result, rf_emf: float = RF_EMF) -> dict:
    g = lambda n: res.vec("t", n)  # noqa: E731
    t = g("time")
    idx = _window(t)
    vd = g("v(ifp)") - g("v(ifn)")
    v_if = abs(phasor(vd, idx, F_IF))
    vs = phasor(g("v(rfs)"), idx, F_RF)
    vin = phasor(g("v(rfin)"), idx, F_RF)
    iin = (vs - vin) / R_SRC
    rf_on = rf_emf > 0 and abs(iin) > 0
    zin = vin / iin if rf_on else complex("nan")
    gam = (zin - R_SRC) / (zin + R_SRC) if rf_on else complex("nan")
    c1, c2, e1, e2 = g("v(xmix.c1)"), g("v(xmix.c2)"), g("v(xmix.e1)"), g("v(xmix.e2)")
    ifp, ifn = g("v(ifp)"), g("v(ifn)")
    quad = np.vstack([ifp - c1, ifn - c1, ifp - c2, ifn - c2])
    rfp = np.vstack([c1 - e1, c2 - e2])
    qbc = np.vstack([g("v(xmix.qp)") - ifp, g("v(xmix.qn)") - ifn, g("v(xmix.qn)") - ifp, g("v(xmix.qp)") - ifn])
    out = {
        "conv_gain": 20 * math.log10(max(v_if, 1e-30) / (rf_emf / 2)) if rf_on else float("nan"),
        "conv_gain_node_db": 20 * math.log10(max(v_if, 1e-30) / abs(vin)) if rf_on else float("nan"),
        "s11_db": 20 * math.log10(abs(gam)) if rf_on else float("nan"),
        "zin_ohm": [zin.real, zin.imag] if rf_on else None,
        "lo2_to_if_dbm": dbm(abs(phasor(vd, idx, 2 * F_LO)), R_IF),
        "lo_to_rf_dbm": dbm(abs(phasor(g("v(rfin)"), idx, F_LO)), R_SRC),
        "lo_to_if_dbm": dbm(abs(phasor(vd, idx, F_LO)), R_IF),
        "idd": -float(np.mean(g("i(vdd)")[idx])) * 1e3,
        "if_dc_offset_mv": float(np.mean(vd[idx])) * 1e3,
        "if_cm_v": float(np.mean((ifp + ifn)[idx]) / 2),
        "quad_vce_peak": float(quad.max()), "quad_vce_min": float(quad.min()),
        "rfpair_vce_peak": float(rfp.max()), "rfpair_vce_min": float(rfp.min()),
        "quad_vbc_peak": float(qbc.max()),
    }
    return out


def mc_job(name: str, corner: Corner, runs: int, seed0: int = SEED0, **kw) -> dict:
    """One deck running `runs` Monte Carlo transients with seeds seed0 .. seed0+runs-1 (RF off by default)."""
    ctl = "\n".join([
        f"save {' '.join(MC_VECS)}",
        "let k = 0",
        f"while k < {runs}",
        f"  let s = k + {seed0}",
        "  setseed $&s",
        "  reset",
        f"  tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
        f"  linearize {' '.join(MC_VECS)}",
        "  set fn = mc{$&k}.raw",
        f"  write $fn {' '.join(MC_VECS)}",
        "  destroy all",
        "  let k = k + 1",
        "end",
    ])
    kw.setdefault("rf_emf", 0.0)
    return dict(name=name, netlist=netlist(corner, tag=name, **kw), control=ctl, corner=corner, mismatch=True,
                expect={f"mc{k}": MC_VECS for k in range(runs)})


def mc_metrics(res: spice.Result, runs: int, seed0: int = SEED0) -> list[dict]:
    out = []
    for k in range(runs):
        g = lambda n: res.vec(f"mc{k}", n)  # noqa: E731
        idx = _window(g("time"))
        vd = g("v(ifp)") - g("v(ifn)")
        out.append({"seed": seed0 + k,
                    "lo_to_rf_dbm": dbm(abs(phasor(g("v(rfin)"), idx, F_LO)), R_SRC),
                    "lo_to_if_dbm": dbm(abs(phasor(vd, idx, F_LO)), R_IF),
                    "if_dc_offset_mv": float(np.mean(vd[idx])) * 1e3})
    return out


def image_conversion(corner: Corner | str, tag: str = "miximg", harmonics: bool = False) -> dict:
    """The mixer's conversion of its image (3.5 GHz, LO 4.5 GHz, IF 1 GHz) against its signal (5.5 GHz), each by
    its own coherent transient in the 50-ohm bench: gains (dB, conv_gain's definition) and their power ratio - the
    true image share that the frozen-LO method's source_share_image (c_-1 of the frozen transfer) stands for.
    harmonics: also the bands of the LO's 3rd harmonic, 3 f_LO -/+ f_IF (12.5 / 14.5 GHz; source_shares_by_harmonic
    -3 / +3)."""
    c = get_corner(corner) if isinstance(corner, str) else corner
    f_img = 2 * F_LO - F_RF
    bands = [("signal", F_RF), ("image", f_img)]
    if harmonics:
        bands += [("lo3_minus", 3 * F_LO - F_IF), ("lo3_plus", 3 * F_LO + F_IF)]
    out = {}
    for key, f in bands:
        name = f"{tag}_{c.name}_{f / 1e8:.0f}"
        r = spice.run(name=name, netlist=netlist(c, tag=name, f_rf=f), control=_tran_ctl(TRAN_VECS), corner=c,
                      expect={"t": TRAN_VECS})
        g = lambda n: r.vec("t", n)  # noqa: E731
        idx = _window(g("time"))
        v_if = abs(phasor(g("v(ifp)") - g("v(ifn)"), idx, F_IF))
        out[f"conv_gain_{key}_db"] = 20 * math.log10(v_if / (RF_EMF / 2))
    for key, _ in bands[1:]:
        out[f"{key}_ratio"] = 10 ** ((out[f"conv_gain_{key}_db"] - out["conv_gain_signal_db"]) / 10)
    out.update(f_signal=F_RF, f_image=f_img, f_lo=F_LO)
    return out


# --------------------------------------------------------------------------------------------- noise figure
# Frozen-LO (quasi-static linear time-varying) noise: the LO cycle is sampled at K phases; at each phase the circuit
# is linearised (op + .ac + .noise at f_RF). For white noise and a circuit without memory over the LO cycle:
#   time-averaged output PSD  N = <N_k>                      (every folded sideband included)
#   conversion gain (USB)     G = |(1/K) sum_k H_k exp(-j phi_k)|   (first Fourier coefficient of the frozen gain)
#   F_SSB = N / (4 k T R_s G^2)                              (only the source noise of the signal band is input noise)
# That F is at the circuit temperature T (ngspice's source noise is at T). Referred to T0 = 290 K (IEEE, for a
# multi-response transducer: the source at T0 in every band that reaches the IF, only the signal band's response is
# input noise) with otrex.noise.nf_to_t0 and r = <|H_k|^2> / G^2, the source's whole output noise over its signal
# part (the source resistor's noise reaches the output through H_k, like the EMF):  F_290 = r + (F_T - r) T / T0.
# The output network's frequency response multiplies N and G^2 alike and cancels in F, so evaluating at f_RF is
# right for the RF-side sources (source, termination, RF pair) and neutral for the output side.
# Reference check: an ideal hard-switched (+-1) commutating mixer driven from a noisy R_s into a noiseless load has
# F_SSB = 1 / (2/pi)^2 = pi^2/4 = 3.92 dB (Darabi & Abidi, IEEE JSSC 35(1) 2000, "Noise in RF-CMOS mixers: a simple
# physical model", eq. for the ideal switching mixer; Terrovitis & Meyer, JSSC 34(6) 1999). Its only noise is the
# source's, so pi^2/4 holds with the source at the reference temperature: at the circuit temperature for F_T, and at
# 290 K for F_290 (r = F_T). A noisy termination is circuit noise: F_T = 2 r, F_290 = r (1 + T/T0).
K_PH = 32
TB_NF = BLOCKS / "mixer" / "tb_mixer_nf.spice"


def _phases(k=K_PH):
    return 2 * np.pi * (np.arange(k) + 0.5) / k


def _frozen_ctl(alters: list[list[str]], f: float, out: str, ref: str, src: str) -> str:
    lines = []
    for k, alt in enumerate(alters):
        lines += [*(f"alter {a}" for a in alt),
                  f"ac lin 1 {f:g} {f:g}",
                  f"write ac{k}.raw {out if ref is None else f'v({out[2:-1]}) v({ref})'}",
                  f"noise {out if ref is None else f'v({out[2:-1]},{ref})'} {src} lin 1 {f:g} {f:g}",
                  "setplot noise1",
                  f"write nz{k}.raw onoise_spectrum",
                  "destroy all"]
    return "\n".join(lines)


def _ltv_nf(res: spice.Result, k: int, diff: tuple[str, str] | None, single: str | None, temp_c: float,
            r_s: float = R_SRC) -> dict:
    ph = _phases(k)
    h = np.empty(k, complex)
    n = np.empty(k)
    for i in range(k):
        if diff:
            h[i] = res.vec(f"ac{i}", diff[0])[0] - res.vec(f"ac{i}", diff[1])[0]
        else:
            h[i] = res.vec(f"ac{i}", single)[0]
        n[i] = float(np.real(res.vec(f"nz{i}", "onoise_spectrum")[0])) ** 2
    g = abs(np.mean(h * np.exp(-1j * ph)))
    src = 4 * K_BOLTZ * float(kelvin(temp_c)) * r_s
    f = float(np.mean(n)) / (src * g ** 2)                 # source noise at the circuit temperature
    r_src = float(np.mean(np.abs(h) ** 2) / g ** 2)       # the source's output noise over its signal-band part
    # the same source noise band by band (Parseval over the K phases: r_src = sum_n |c_n|^2 / |c_1|^2): c_1 is the
    # signal's (g), c_-1 the image's, the rest (n = 0, +-2, +-3, ...) the other LO harmonics' bands
    shares = {n: float(abs(np.mean(h * np.exp(-1j * n * ph))) ** 2 / g ** 2) for n in range(-(k // 2) + 1, k // 2 + 1)}
    nf_t = 10 * math.log10(f)
    return {"nf_ssb_db": nf_to_t0(nf_t, temp_c, r_src), "nf_ssb_circuit_t_db": nf_t,
            "source_share_image": shares[-1], "source_share_harmonics": float(r_src - 1 - shares[-1]),
            "source_shares_by_harmonic": {str(n): shares[n] for n in range(-3, 4)},
            "nf_reference": f"nf_ssb_db referred to T0 = {T0:g} K (IEEE SSB: source at T0 in every converting band); "
                            f"nf_ssb_circuit_t_db: source at the circuit temperature {temp_c:g} C",
            "source_ratio": r_src, "nf_ssb_t0_source_ratio_1_db": nf_to_t0(nf_t, temp_c),
            "temp_c": temp_c, "g_ltv": g, "noise_avg_v2hz": float(np.mean(n)),
            "noise_min_max_v2hz": [float(n.min()), float(n.max())]}


def nf_validation(a: float = 1e3, noisy_termination: bool = False, k: int = K_PH, tag: str = "nfval",
                  corner: Corner | str = "typ") -> dict:
    """The frozen-LO method on an ideal commutating mixer (B-source v(in)*tanh(a*v(lo)), 50-ohm source into a
    50-ohm termination, noiseless load) at the corner's temperature. Analytic, source at the circuit temperature:
    F_T = <h^2>/|c1|^2 with h = tanh(a sin phi) (pi^2/4 for a->inf); a noisy termination doubles it (+3.01 dB).
    Referred to 290 K: r = <h^2>/|c1|^2, F_290 = r (quiet termination) or r (1 + T/T0) (noisy termination)."""
    c = get_corner(corner) if isinstance(corner, str) else corner
    net = "\n".join(["VRF rfs 0 dc 0 ac 1", "RS rfs in 50",
                      f"RIN in 0 50{'' if noisy_termination else ' noisy=0'}",
                      "VLO lo 0 dc 0", f"BMIX out 0 V = v(in)*tanh({a:g}*v(lo))", "RL out 0 1k noisy=0"])
    alters = [[f"VLO dc = {math.sin(p):.9f}"] for p in _phases(k)]
    res = spice.run(f"{tag}_{k}_{'n' if noisy_termination else 'q'}_{c.name}", net,
                    _frozen_ctl(alters, F_RF, "v(out)", None, "VRF"), c)
    m = _ltv_nf(res, k, None, "v(out)", c.temp)
    phi = np.linspace(0, 2 * np.pi, 200001)[:-1]
    hh = np.tanh(a * np.sin(phi))
    c1 = abs(np.mean(hh * np.exp(-1j * phi)))
    r_an = np.mean(hh ** 2) / c1 ** 2
    f_an = r_an * (2 if noisy_termination else 1)
    f_an_t0 = r_an * (1 + float(kelvin(c.temp)) / T0) if noisy_termination else r_an
    m.update({"a": a, "noisy_termination": noisy_termination, "corner": c.name,
              "nf_analytic_circuit_t_db": 10 * math.log10(f_an), "nf_analytic_db": 10 * math.log10(f_an_t0),
              "g_analytic": c1 / 2, "pi2_over_4_db": 10 * math.log10(math.pi ** 2 / 4)})
    return m


def nf_validation_tran(a: float = 5.0, tag: str = "nfval_tr") -> dict:
    """Transient conversion gain of the same ideal mixer (1 V LO sine): must equal the frozen-LO gain |c1|/2."""
    vecs = ["v(out)"]
    net = "\n".join([f"VRF rfs 0 dc 0 sin(0 {RF_EMF} {F_RF:g})", "RS rfs in 50", "RIN in 0 50",
                      f"VLO lo 0 dc 0 sin(0 1 {F_LO:g})", f"BMIX out 0 V = v(in)*tanh({a:g}*v(lo))", "RL out 0 1k"])
    res = spice.run(tag, net, _tran_ctl(vecs), "typ", expect={"t": vecs})
    t = res.vec("t", "time")
    g_tr = abs(phasor(res.vec("t", "v(out)"), _window(t), F_IF)) / RF_EMF
    phi = np.linspace(0, 2 * np.pi, 200001)[:-1]
    c1 = abs(np.mean(np.tanh(a * np.sin(phi)) * np.exp(-1j * phi)))
    return {"a": a, "g_tran": g_tr, "g_analytic": c1 / 2}


def nf_block_text(block_text: str | None = None) -> str:
    """The block with its quad-base nodes brought out (qp qn) as subckt otrex_mixer_nf."""
    txt = block_text if block_text is not None else (BLOCKS / "mixer" / "mixer.spice").read_text()
    new, n = re.subn(r"(?im)^\.subckt\s+otrex_mixer\s+(.*)$", r".subckt otrex_mixer_nf \1 qp qn", txt)
    if n != 1:
        raise ValueError("mixer netlist: .subckt otrex_mixer line not found")
    return new


def mixer_nf(corner: Corner | str = "typ", *, lo_vpp: float = LO_VPP, k: int = K_PH, tag: str = "mixnf",
             block_text: str | None = None) -> dict:
    """Frozen-LO SSB noise figure of the mixer at a corner (quad-base waveform from the nominal transient):
    nf_ssb_db referred to T0 = 290 K, nf_ssb_circuit_t_db with the source at the circuit temperature."""
    if isinstance(corner, str):
        corner = get_corner(corner)
    r = spice.run(**tran_job(f"{tag}_{corner.name}_tran", corner, lo_vpp=lo_vpp, block_text=block_text))
    t = r.vec("t", "time")
    idx = _window(t)
    t0 = t[idx[0]]
    tk = t0 + (np.arange(k) + 0.5) / k / F_LO
    qp = np.interp(tk, t, r.vec("t", "v(xmix.qp)"))
    qn = np.interp(tk, t, r.vec("t", "v(xmix.qn)"))
    alters = [[f"VFP dc = {a:.6f}", f"VFN dc = {b:.6f}"] for a, b in zip(qp, qn)]
    bf = write_variant(BUILD / "mixer_variants", f"{tag}_{corner.name}_nf", nf_block_text(block_text))
    net = "\n".join([f".include {bf}", f".param iref={i_ref(corner):.6g}", TB_NF.read_text()])
    res = spice.run(f"{tag}_{corner.name}_frozen", net, _frozen_ctl(alters, F_RF, "v(ifp)", "ifn", "VRF"), corner)
    m = _ltv_nf(res, k, ("v(ifp)", "v(ifn)"), None, corner.temp)
    # the LTV gain is at f_RF on both sides; the transient gain is RF -> IF: compare through the source EMF
    m["conv_gain_ltv_db"] = 20 * math.log10(m["g_ltv"])
    m["conv_gain_tran_emf_db"] = tran_metrics(r)["conv_gain"] - 6.0206
    m["phases"] = k
    m["corner"] = corner.name
    return m


# --------------------------------------------------------------------------------------------- corners
def _chunks(runs: int) -> list[tuple[int, int]]:
    return [(SEED0 + a, min(MC_CHUNK, runs - a)) for a in range(0, runs, MC_CHUNK)]


def measure_many(corners: list[Corner | str], *, mc_runs: int = MC_SHORT, lo_vpp: float = LO_VPP,
                 block_text: str | None = None, tag: str = "mix", with_soa: bool = True,
                 workers: int | None = None) -> list[dict]:
    """Every measurement of every corner: nominal transient, Monte Carlo transients (chunked decks), SOA; all
    decks run in parallel. Returns per corner {corner, nominal, mc, soa}."""
    cs = [get_corner(c) if isinstance(c, str) else c for c in corners]
    jobs, keys = [], []
    for c in cs:
        base = f"{tag}_{c.name}"
        jobs.append(tran_job(f"{base}_tran", c, lo_vpp=lo_vpp, block_text=block_text))
        keys.append((c.name, "tran", None))
        for s0, n in (_chunks(mc_runs) if mc_runs else []):
            jobs.append(mc_job(f"{base}_mc{s0}", c, n, s0, lo_vpp=lo_vpp, block_text=block_text))
            keys.append((c.name, "mc", (s0, n)))
    workers = workers or max(1, min(len(jobs), _runs.cores()))

    def one(i):
        if i < len(jobs):
            return spice.run(**jobs[i])
        c = cs[i - len(jobs)]
        base = f"{tag}_{c.name}"
        return soa_entry(base, netlist(c, lo_vpp=lo_vpp, block_text=block_text, tag=f"{base}_soa"), c)

    n_all = len(jobs) + (len(cs) if with_soa else 0)
    with ThreadPoolExecutor(workers) as ex:
        res = list(ex.map(one, range(n_all)))
    out = {c.name: {"corner": c.name, "nominal": None, "mc": []} for c in cs}
    for (name, kind, arg), r in zip(keys, res):
        if kind == "tran":
            out[name]["nominal"] = tran_metrics(r)
        else:
            out[name]["mc"] += mc_metrics(r, arg[1], arg[0])
    if with_soa:
        for c, r in zip(cs, res[len(jobs):]):
            out[c.name]["soa"] = r
    return [out[c.name] for c in cs]


def measure(corner: Corner | str, **kw) -> dict:
    return measure_many([corner], **kw)[0]


#: the Monte Carlo rows: spec row -> the per-draw figure of mc_metrics it is the worst of
MC_ROWS = {"lo_to_rf": "lo_to_rf_dbm", "lo_to_if": "lo_to_if_dbm"}


def rows_of(m: dict) -> list[dict]:
    """The spec rows of one corner's measure(): conv_gain and idd from the nominal transient; lo_to_rf and lo_to_if
    the worst of the Monte Carlo draws (otrex.spec.worst in the row's kind, KIND), the nominal transient's when no
    draw ran (mc_runs=0: the devices-only proof and the fault tests)."""
    nom, mc, c = m["nominal"], m["mc"], m["corner"]
    fb = {n: worst([r[k] for r in mc] or [nom[k]], KIND[n]) for n, k in MC_ROWS.items()}
    return [{"name": "conv_gain", "corner": c, "value": nom["conv_gain"]},
            {"name": "lo_to_rf", "corner": c, "value": fb["lo_to_rf"]},
            {"name": "lo_to_if", "corner": c, "value": fb["lo_to_if"]},
            {"name": "idd", "corner": c, "value": nom["idd"]}]


def _stats(vals) -> dict:
    a = np.asarray(vals, dtype=float)
    return {"min": float(a.min()), "median": float(np.median(a)), "max": float(a.max()), "std": float(a.std())}


def run(corners: list[Corner], short: bool) -> dict:
    runs = MC_SHORT if short else MC_LONG
    ms = measure_many(corners, mc_runs=runs)
    rows, soa, per_corner = [], [], {}
    n_all = n_ok = 0
    for m in ms:
        rows += rows_of(m)
        soa.append(m["soa"])
        mc = m["mc"]
        ok = [r["lo_to_rf_dbm"] <= LIMIT_LO_RF and r["lo_to_if_dbm"] <= LIMIT_LO_IF for r in mc]
        n_all += len(ok)
        n_ok += sum(ok)
        per_corner[m["corner"]] = {
            **m["nominal"],
            "mc_runs": len(mc),
            "mc_lo_to_rf_dbm": _stats([r["lo_to_rf_dbm"] for r in mc]),
            "mc_lo_to_if_dbm": _stats([r["lo_to_if_dbm"] for r in mc]),
            "mc_if_dc_offset_mv": _stats([r["if_dc_offset_mv"] for r in mc]),
            "mc_yield": sum(ok) / len(ok),
        }
    # noise figure (stretch goal): frozen-LO LTV estimate at typ (or the first corner), with the method's check
    nf_corner = next((c for c in corners if c.name == "typ"), corners[0])
    try:
        nf = mixer_nf(nf_corner)
        val = [nf_validation(1e3, False), nf_validation(1e3, True), nf_validation(5.0, False)]
        val_tr = nf_validation_tran(5.0)
    except spice.SpiceError as e:  # the NF is an estimate in extra, not a spec row: record the failure
        nf, val, val_tr = {"error": str(e)}, [], {}
    lo_min = {}
    for c in [c for c in corners if c.name in ("typ", "wcs_lv_hot", "bcs_lv_hot")]:
        lo_min[c.name] = tran_metrics(spice.run(**tran_job(f"mix_lo06_{c.name}", c, lo_vpp=0.6)))["conv_gain"]
    extra = {
        "conv_gain_at_lo_0p6vpp_db": lo_min,
        "nf_ssb_db": nf.get("nf_ssb_db"),
        "nf_ssb_reference": "referred to T0 = 290 K (IEEE SSB); nf.nf_ssb_circuit_t_db: source at the circuit "
                            "temperature",
        "nf": {**nf, "method": "frozen-LO linear time-varying approximation (README 'Noise figure'): K phases of "
                              "the LO cycle, op+ac+noise at f_RF per phase, F_T = <N_k>/(4kTR_s |c1(H_k)|^2) at the "
                              "circuit temperature T, F_290 = r + (F_T - r) T/290 with r = <|H_k|^2>/|c1(H_k)|^2 "
                              "(otrex.noise.nf_to_t0)",
               "validation": val, "validation_tran_gain": val_tr},
        "definitions": {
            "conv_gain": "20log10(|V_IF,diff(1 GHz)| / (E_RF/2)), E_RF = 50-ohm source EMF, -30 dBm available, "
                         "IF load 2 kohm differential",
            "lo_to_rf": "LO 4.5 GHz power into the 50-ohm RF source (RF off), worst Monte Carlo run",
            "lo_to_if": "LO 4.5 GHz power into the 2 kohm differential IF load (RF off), worst Monte Carlo run",
            "lo_drive": f"{LO_VPP} Vpp differential sine, 25 ohm per side, DC-free",
            "monte_carlo": f"kit *_mismatch sections, mm_ok=1 on every instance, seeds {SEED0}..{SEED0 + runs - 1} "
                           "(setseed per run), RF off",
            "transient_vce": "peak Vce over the whole transient (LO + RF running) of the quad (IF node - RF-pair "
                             "collector) and the RF pair (collector - own emitter)",
            "mc_yield": f"fraction of Monte Carlo runs with lo_to_rf <= {LIMIT_LO_RF} dBm and lo_to_if <= "
                        f"{LIMIT_LO_IF} dBm",
        },
        "mc_runs_per_corner": runs,
        "mc_yield": n_ok / n_all if n_all else None,
        "per_corner": per_corner,
        "transient_vce_peak_max": max(max(p["quad_vce_peak"], p["rfpair_vce_peak"]) for p in per_corner.values()),
    }
    return {"rows": rows, "soa": soa, "extra": extra}
