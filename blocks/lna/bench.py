"""LNA benches (blocks/lna): S-parameters 0.1-20 GHz and stability, NF by .sp and by .noise, two-tone IIP3 by a
coherent transient FFT, supply current, SOA - at every corner of the set run.

Spec rows filled: lna.gain, nf, s11, iip3, idd, s22, s12, k_min, mu_min (per corner), gain_change (across).

Every NF here is referred to T0 = 290 K (otrex.noise.nf_to_t0): ngspice's `.sp` and `.noise` take the source noise at
the circuit temperature; the values at that temperature are kept beside them as *_circuit_t.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from .. import BLOCKS, BUILD
from .. import spice
from ..corners import Corner
from . import bias as _bias
from . import include, soa_entry, variant_tag
from .. import runs as _runs
from ..noise import K_B, kelvin, nf_to_t0

TB = BLOCKS / "lna" / "tb_lna.spice"
SPIRALS = ("L_G", "L_E", "L_D")
from ..spec import frequencies as _freq
from ..spec import kinds as _kinds, spread, worst
#: the sense of each row's worst (spec/spec.toml kind: "min" rows take the least over their band, "max" rows the
#: greatest) - the reductions of band_figures read it here, so the band's worst end follows the row's limit
KIND = _kinds("lna")
#: the band of the in-band rows, the spot frequency of gain_change (and of NF by .noise), and the
#: stability sweep - read from spec/spec.toml (f_ghz), the one source
F_BAND = _freq("lna", "gain")
(F0,) = _freq("lna", "gain_change")
F_STAB = _freq("lna", "k_min")
from ..spec import tone_spacings as _spacings
# ---- two-tone IIP3 (spec row lna.iip3; blocks/lna/README.md, "Two-tone IIP3 at the channel spacing")
#: the row's condition, read from spec/spec.toml (the one source): two equal tones at F_TT -/+ spacing/2; the sign-off
#: form (CI) at SPACINGS, the datasheet form (--corners long) the worst over SPACINGS_LONG
(F_TT,) = _freq("lna", "iip3")
SPACINGS = _spacings("lna", "iip3")
SPACINGS_LONG = _spacings("lna", "iip3", long=True)
#: solver step of the two-tone transients (ngspice tmax; ~99.9 % of the steps are exactly this) and the FFT's sample
#: step. At a fixed step h the trapezoidal rule answers as the circuit would at a frequency higher by ~(omega h)^2/12:
#: 4 % at 20 ps, 1 % (55 MHz) at 10 ps, 0.25 % at 5 ps. Measured on the LNA at wcs 1.6 V 125 C, 20 MHz spacing,
#: -35 dBm per tone, IIP3 of the lower / upper product: 20 ps -7.59 / -5.57 dBm, 10 ps -7.79 / -6.11, 5 ps -7.85 / -6.22
#: (h^2 convergence: ~0.02 / 0.04 dB left at 5 ps, and on the optimistic side; at 10 ps 0.08 / 0.15 dB).
H_TT = 5e-12
#: settling before the FFT window, in time constants of the input's bias/DC-block network (measured at every corner,
#: input_time_constant): after N_TAU = 6 of them e^-6 = 0.25 % of the start-up step of Q1's base is left when the window
#: opens - were all of it in an IM3 product, 20 log10(1.0025) = 0.02 dB. Measured (wcs 1.6 V 125 C, 20 MHz, tau 11.6
#: ns, 10 ps step), lower-product IIP3 against 9.7 tau of settling: 1.7 tau (the 20 ns of the old bench) -0.08 dB,
#: 4.1 tau +0.02 dB, 6.9 tau -0.002 dB.
N_TAU = 6
#: ngspice options of the two-tone decks. The IM3 product at -45 dBm per tone is ~2.5 uV at rfout, near ngspice's
#: default vntol (1 uV) and far below reltol x the node's DC: Newton stops before the product is resolved (measured at
#: wcs 1.6 V 125 C, 20 MHz: the -45 dBm point read 0.23 dB high against -40/-35 dBm). reltol 1e-4, vntol 10 nV,
#: abstol 1 fA resolve it (the three points then agree within 0.02 dB). trtol 1000 keeps the truncation-error control
#: from cutting the step below H_TT: a step that follows the two-tone envelope modulates the integration error onto
#: the IM3 bins (reltol 1e-5 with the default trtol: 56 % of the steps cut, the -45 dBm point 0.35 dB off).
TT_OPTIONS = "option reltol=1e-4 vntol=1e-8 abstol=1e-15 trtol=1000"
#: where the slowest time constant lives: Q1's base, between the input DC block (4.9 pF, in series with the 50-ohm
#: source) and the 5.2 kohm base feed in parallel with Q1's input - the node whose impedance at the difference
#: frequency sets how much IIP3 falls at narrow spacings (issue 14)
TAU_PROBE = "xlna.b"
#: the probe's AC sweep (points per decade, from, to): the dominant pole lies at 8-14 MHz at the sign-off corners
TAU_SWEEP = (50, 1e5, 1e9)
#: input powers per tone: below compression, and low enough that the cascode peak V_CE stays < 1.6 V at 2.0 V
#: (at -30 dBm per tone the kit flags V_CE = 1.68 V on Q2 at bcs/2.0 V/-40 C). The datasheet form (--corners long,
#: make faults) runs all three: two slopes are checked.
P_TONES_DBM = (-45.0, -40.0, -35.0)
#: the sign-off form (CI, and the default of measure()): the two ends of the same range, one 3:1 slope over 10 dB. The
#: bias cell is ~88 % of each two-tone deck's time (measured at typical: 7.2 s for 20 ns with it, 0.85 s with the LNA
#: alone), and the bench keeps the real cell (its output impedance at the difference frequency is part of Q1's base
#: network), so the count of decks is the lever: two per corner instead of three. The middle point changes the mean by
#: <= 0.02 dB (the three points agree within 0.02 dB once Newton resolves the -45 dBm product, TT_OPTIONS).
P_TONES_SIGNOFF_DBM = (-45.0, -35.0)


class BenchError(RuntimeError):
    pass


class SlopeError(BenchError):
    """The two-tone points are not on 1:1 / 3:1 lines: no IIP3 can be extrapolated from them."""


def spiral_includes(c: Corner) -> str:
    """The spiral models of corner c's RC pair (spec/corners.toml: [process.<p>] rc -> build/spirals/models/<rc>/)
    and the same pair's level for extracted wires (otrex.pex.rc_params)."""
    from ..pex import rc_params
    from ..spiral.stack import rc_of
    d = BUILD / "spirals" / "models" / rc_of(c).name
    missing = [n for n in SPIRALS if not (d / f"{n}.spice").is_file()]
    if missing:
        raise BenchError(f"spiral models {missing} not in {d}: run `make spirals` first")
    return "\n".join([rc_params(c)] + [f".include {d / n}.spice" for n in SPIRALS])


def bias_lines(c: Corner) -> tuple[str, str]:
    """Bias of the bench: the real bias cell (blocks/bias/bias.spice) on its own supply source VDDB at the same
    voltage, so that the LNA's current and the bias cell's are measured apart. vbm carries the mixer's RF pair
    (blocks/bias/tb_load_vbm.spice) as in the chain; vref is unloaded (< 1 uA in the chain)."""
    return ("bias: the real bias cell otrex_bias (blocks/bias/bias.spice) on VDDB",
            include("bias") + "\nVDDB vddb 0 dc {vdd}\nXBIAS vddb 0 vbl vcas vbm vref otrex_bias\n"
            + _bias.TB_VBM.read_text() + "\n" + _bias.nodeset(c, "xbias"))


#: The bias cell's branches that serve the LNA alone, summed into lna.idd ("the LNA including its bias replica"):
#: the replica's eight PMOS mirror units and its follower XMF (drain on the rail vdf, fed from vdd through XRD), and
#: the cascode reference XRT (vdd to vcas) and divider XRA (vdd to xd). The shared PTAT/CTAT core, the mixer replica,
#: vref and the vdf clamp's own current are the bias cell's own row (bias.idd). Device currents are read from the kit
#: models' operating-point outputs (ids; v / r_dc of rppd).
_PM = "@n.xbias.{}.nsg13_lv_pmos[ids]"
LNA_BIAS_BRANCHES = " + ".join(
    [f"abs({_PM.format(u)})" for u in ("xmrp_0", "xmrp_1", "xmrp_2", "xmrp_3", "xmrc_0", "xmrc_1", "xmrc_2", "xmrc_3")]
    + ["abs(@n.xbias.xmf.nsg13_lv_nmos[ids])"]
    + [f"abs(@n.xbias.{r}.nr1[v] / @n.xbias.{r}.nr1[r_dc])" for r in ("xrt", "xra")])


def netlist(c: Corner, rf_lines: str, block_text: str | None = None) -> str:
    mode, lines = bias_lines(c)
    blk = block_text if block_text is not None else include("lna")
    deck = "\n".join([spiral_includes(c), blk, TB.read_text().format(bias_mode=mode, bias_lines=lines,
                                                                    rf_lines=rf_lines)])
    # every self-heating kit device starts at ambient (its thermal node): without it the op was lost near 2.0 V / 125 C
    return deck + "\n" + spice.thermal_nodeset(deck)


PORTS = "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nV2 rfout 0 dc 0 ac 1 portnum 2 z0 50"
# .noise with a noisy 50-ohm source and a noiseless 50-ohm load (KIT_NOTES: .noise agrees with .sp NF only then)
NOISE_PORTS = "VS src 0 dc 0 ac 1\nRS src rfin 50\nRL rfout 0 50 noisy=0"


def stability(s: np.ndarray):
    """Rollett K and Edwards-Sinsky mu of S (n x 2 x 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    return k, mu


def sp_run(c: Corner, tag: str = "", block_text: str | None = None) -> dict:
    if block_text is not None and not tag:
        tag = variant_tag(block_text)
    ctl = (f"op\nlet i_lnabias = {LNA_BIAS_BRANCHES}\nwrite op.raw i(vdd) i(vddb) i_lnabias\n"
           f"sp lin 13 {F_BAND[0]:.4e} {F_BAND[1]:.4e} 1\nwrite band.raw all\n"
           f"sp dec 25 {F_STAB[0]:.4e} {F_STAB[1]:.4e} 0\nwrite wide.raw s_1_1 s_1_2 s_2_1 s_2_2\n")
    r = spice.run(f"lna_sp_{c.name}{tag}", netlist(c, PORTS, block_text), ctl, c,
                  expect={"op": ["i(vdd)", "i(vddb)", "i_lnabias"], "band": ["s_1_1", "s_2_1", "s_2_2", "s_1_2", "nf", "nfmin"],
                          "wide": ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]})
    def S(raw):
        return np.stack([np.stack([r.vec(raw, "s_1_1"), r.vec(raw, "s_1_2")], -1),
                         np.stack([r.vec(raw, "s_2_1"), r.vec(raw, "s_2_2")], -1)], -2)
    fb, sb = r.vec("band", "frequency").real, S("band")
    nf_t, nfmin_t = r.vec("band", "nf").real, r.vec("band", "nfmin").real      # circuit temperature (ngspice)
    nf_290, nfmin_290 = sp_nf_t0(nf_t, c), sp_nf_t0(nfmin_t, c)
    fw, sw = r.vec("wide", "frequency").real, S("wide")
    k, mu = stability(sw)
    db = lambda x: 20 * np.log10(np.abs(x))
    i0 = int(np.argmin(abs(fb - F0)))
    out = dict(f_band=fb, s_band=sb, f_wide=fw, s_wide=sw, k=k, mu=mu, nf_band=nf_290, nf_band_circuit_t=nf_t,
               **band_figures(sb, nf_290, k, mu), gain_f0=float(db(sb[i0, 1, 0])),
               nf_f0=float(nf_290[i0]), nfmin_f0=float(nfmin_290[i0]),
               nf_circuit_t=worst(nf_t, KIND["nf"]), nf_f0_circuit_t=float(nf_t[i0]), nfmin_f0_circuit_t=float(nfmin_t[i0]),
               idd=float((-r.vec("op", "i(vdd)")[0] + abs(r.vec("op", "i_lnabias")[0])) * 1e3),
               idd_lna=float(-r.vec("op", "i(vdd)")[0] * 1e3),
               idd_lna_branches_of_bias=float(abs(r.vec("op", "i_lnabias")[0]) * 1e3),
               idd_bias_cell=float(-r.vec("op", "i(vddb)")[0] * 1e3), deck=str(r.deck))
    return out


def band_figures(s_band: np.ndarray, nf_band, k, mu) -> dict:
    """The per-corner rows from the S-parameter sweeps: the worst of each over its band (spec/spec.toml f_ghz; KIND
    gives the end) - S21 (gain), |S11|, |S22|, |S12| in dB and NF over 5.2-5.8 GHz (s_band: n x 2 x 2, nf_band dB),
    K and mu over the stability sweep."""
    db = lambda x: 20 * np.log10(np.abs(x))
    return dict(gain=worst(db(s_band[:, 1, 0]), KIND["gain"]), s11=worst(db(s_band[:, 0, 0]), KIND["s11"]),
                s22=worst(db(s_band[:, 1, 1]), KIND["s22"]), s12=worst(db(s_band[:, 0, 1]), KIND["s12"]),
                nf=worst(nf_band, KIND["nf"]), k_min=worst(k, KIND["k_min"]), mu_min=worst(mu, KIND["mu_min"]))


def sp_nf_t0(nf_db, c: Corner):
    """NF (dB) that `.sp` computed at corner c (source noise at the circuit temperature) -> referred to T0 = 290 K."""
    return nf_to_t0(nf_db, c.temp)


def noise_nf_t0(inoise_v_rthz: float, c: Corner, r_s: float = 50.0) -> float:
    """NF (dB, referred to T0 = 290 K) from `.noise`'s input-referred noise (V/sqrt(Hz), the source's EMF): F_T is
    that noise over the source's own 4kTR_s at the circuit temperature (what the circuit really saw), then referred
    to 290 K by the same conversion as the `.sp` NF - so the two methods are compared like with like."""
    f_t = inoise_v_rthz ** 2 / (4 * K_B * float(kelvin(c.temp)) * r_s)
    return nf_to_t0(10 * math.log10(f_t), c.temp)


def noise_run(c: Corner, block_text: str | None = None) -> float:
    """NF at 5.5 GHz from .noise (input-referred noise against the 50-ohm source's own), dB referred to 290 K."""
    ctl = f"noise v(rfout) VS lin 1 {F0:.4e} {F0:.4e}\nsetplot noise1\nwrite noise.raw inoise_spectrum\n"
    tag = variant_tag(block_text)
    r = spice.run(f"lna_noise_{c.name}{tag}", netlist(c, NOISE_PORTS, block_text), ctl, c,
                  expect={"noise": ["inoise_spectrum"]})
    return noise_nf_t0(float(abs(r.vec("noise", "inoise_spectrum")[0])), c)


@dataclass(frozen=True)
class TonePlan:
    """Two equal tones f1 < f2 about a centre, `spacing` apart; IM3 at 2 f1 - f2 (lower) and 2 f2 - f1 (upper). All
    lie on a common grid and the FFT window is one period of that grid, n samples of step h: coherent, each tone and
    product on its own bin."""
    spacing: float
    f1: float
    f2: float
    t_win: float
    n: int
    h: float

    @property
    def im3(self) -> dict:
        return {"lower": 2 * self.f1 - self.f2, "upper": 2 * self.f2 - self.f1}

    def bin(self, f: float) -> int:
        return int(round(f * self.t_win))


def tone_plan(spacing: float, f0: float = F_TT, h: float = H_TT) -> TonePlan:
    """Tones at f0 -/+ spacing/2. The window is one period of their common grid, the greatest common divisor of f1
    and f2 (whole Hz): about 5.5 GHz that is spacing/2 (20 MHz: 5.49/5.51 GHz on a 10 MHz grid, a 100 ns window)."""
    grid = math.gcd(int(round(f0 - spacing / 2)), int(round(f0 + spacing / 2)))
    t_win = 1 / grid
    n = int(round(t_win / h))
    plan = TonePlan(spacing, f0 - spacing / 2, f0 + spacing / 2, t_win, n, t_win / n)
    for f in (plan.f1, plan.f2, *plan.im3.values()):
        if abs(f * t_win - round(f * t_win)) > 1e-6:
            raise BenchError(f"two-tone plan: {f / 1e9:.6f} GHz is not on the {grid / 1e6:g} MHz grid of a "
                             f"{spacing / 1e6:g} MHz spacing about {f0 / 1e9:g} GHz: no coherent window")
    if abs(plan.h - h) > 1e-3 * h:
        raise BenchError(f"two-tone plan: the {t_win * 1e9:g} ns window is not a whole number of {h * 1e12:g} ps steps")
    return plan


@dataclass(frozen=True)
class TwoToneDUT:
    """What the two-tone bench drives. netlist(rf_lines) -> the deck's netlist, with the bench's lines (tone sources,
    50-ohm source resistor into node rfin, 50-ohm load at rfout) inserted; probe: the node that holds the slowest time
    constant (an AC current is injected there to measure it); name and tag make the deck names."""
    name: str
    netlist: Callable[[str], str]
    probe: str
    tag: str = ""


def lna_dut(c: Corner, block_text: str | None = None) -> TwoToneDUT:
    return TwoToneDUT("lna", lambda rf: netlist(c, rf, block_text), TAU_PROBE, variant_tag(block_text))


#: the bench's source and load: the tone sources in series (their EMF), 50 ohm into rfin, 50 ohm at rfout
def _rf_lines(a: float = 0.0, f1: float = 0.0, f2: float = 0.0) -> str:
    src = (f"VT1 s1 0 dc 0 sin(0 {a:.9e} {f1:.9e})\nVT2 s2 s1 dc 0 sin(0 {a:.9e} {f2:.9e})" if a else
           "VT1 s1 0 dc 0\nVT2 s2 s1 dc 0")
    return src + "\nRS s2 rfin 50\nRL rfout 0 50"


def input_time_constant(c: Corner, dut: TwoToneDUT, spacings=()) -> dict:
    """The slowest time constant of the DUT's input network at its operating point: a 1 A AC current into the probe
    node (tones off, the bench's 50-ohm source and load in place) gives the node's impedance Z(f); its dominant pole f_p
    is where Z's phase passes -45 degrees (a single pole R || C: Z = R / (1 + j f / f_p)), tau = 1 / (2 pi f_p).
    Also |Z| at each tone spacing (the difference frequency). -> {tau_s, f_pole_hz, z_dc_ohm, z_at_spacing_ohm}"""
    per_dec, f_lo, f_hi = TAU_SWEEP
    ctl = f"ac dec {per_dec} {f_lo:.4e} {f_hi:.4e}\nwrite tau.raw v({dut.probe})\n"
    r = spice.run(f"{dut.name}_tt_tau_{c.name}{dut.tag}", dut.netlist(_rf_lines() + f"\nIPRB 0 {dut.probe} dc 0 ac 1"),
                  ctl, c, expect={"tau": [f"v({dut.probe})"]})
    f, z = r.vec("tau", "frequency").real, r.vec("tau", f"v({dut.probe})")
    ph = np.degrees(np.unwrap(np.angle(z)))
    below = np.nonzero(ph <= -45.0)[0]
    if ph[0] <= -45.0 or not below.size:
        raise BenchError(f"{r.deck}: the impedance at {dut.probe} has no dominant pole between {f_lo:g} and "
                         f"{f_hi:g} Hz (phase {ph[0]:.1f} ... {ph[-1]:.1f} deg): no time constant to settle on")
    i = int(below[0])
    lf = np.log(f[i - 1 : i + 1])
    f_p = float(np.exp(lf[0] + (lf[1] - lf[0]) * (-45.0 - ph[i - 1]) / (ph[i] - ph[i - 1])))
    lg = np.log(f)
    at = {f"{s / 1e6:g}": float(abs(np.interp(math.log(s), lg, z.real) + 1j * np.interp(math.log(s), lg, z.imag)))
          for s in spacings}
    return {"tau_s": 1 / (2 * math.pi * f_p), "f_pole_hz": f_p, "z_dc_ohm": float(abs(z[0])), "z_at_spacing_ohm": at,
            "probe": dut.probe}


def two_tone_deck(c: Corner, p_dbm: float, plan: TonePlan, settle: float, dut: TwoToneDUT) -> dict:
    """The deck of one two-tone transient: `settle` seconds (rounded up to whole steps k0), then one coherent window
    of plan.n samples. -> {name, netlist, control, k0}"""
    a = math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))  # EMF amplitude per tone for that available power
    h = plan.h
    k0 = int(math.ceil(settle / h - 1e-9))
    t_end = (k0 + plan.n) * h
    return dict(name=f"{dut.name}_tt_{c.name}_{plan.spacing / 1e6:g}_{int(-p_dbm)}{dut.tag}",
                netlist=dut.netlist(_rf_lines(a, plan.f1, plan.f2)), k0=k0,
                control=f"{TT_OPTIONS}\ntran {h:.12e} {t_end:.12e} 0 {h:.12e}\nlinearize v(rfout)\n"
                        "write tt.raw v(rfout)\n")


def two_tone(c: Corner, p_dbm: float, plan: TonePlan, settle: float, dut: TwoToneDUT) -> dict:
    """One two-tone transient (two_tone_deck); tone and IM3 powers (dBm into the 50-ohm load) from the window's FFT."""
    d = two_tone_deck(c, p_dbm, plan, settle, dut)
    k0, h = d["k0"], plan.h
    r = spice.run(d["name"], d["netlist"], d["control"], c, expect={"tt": ["v(rfout)"]})
    t, v = r.vec("tt", "time").real, r.vec("tt", "v(rfout)").real
    tw, vw = t[k0:k0 + plan.n], v[k0:k0 + plan.n]
    if len(vw) < plan.n or abs(tw[0] - k0 * h) > h / 4 or abs((tw[-1] - tw[0]) - (plan.n - 1) * h) > h / 4:
        raise BenchError(f"{r.deck}: two-tone window not uniform or too short ({len(vw)} of {plan.n} samples)")
    spec = np.fft.rfft(vw) / plan.n * 2
    pb = lambda b: 10 * math.log10(abs(spec[b]) ** 2 / (2 * 50) / 1e-3 + 1e-30)   # noqa: E731
    p = lambda f: pb(plan.bin(f))                                                    # noqa: E731
    return dict(p_in=p_dbm, f1=p(plan.f1), f2=p(plan.f2), im3_lower=p(plan.im3["lower"]),
                im3_upper=p(plan.im3["upper"]),
                **{f"im3_{k}_beside": max(pb(b) for b in empty_beside(plan, f)) for k, f in plan.im3.items()},
                deck=str(r.deck))


#: A settled two-tone window holds only the products m f1 + n f2 on its bins; the bins beside an IM3 product hold
#: none of them (empty_beside), only what is left of the start-up. BESIDE_DB: each must lie at least this far below
#: the product, else the window is no steady state and gives no figure (a component 30 dB below would move the
#: product's reading by up to 0.28 dB). Measured (issue 36, the sign-off form, beside the worse product): 53-66 dB
#: below on the schematic at every sign-off corner, 67-71 dB on the extracted LNA at wcs 1.6 V 125 C, 56-58 dB on the
#: half-device fault at typ and wcs 1.6 V 125 C; 0.2 dB above it on the extracted LNA at typical at -45 dBm (its
#: lower product read -16.89 dBm there, -15.99 at -35 dBm, a slope of 2.84: a mode of the potentially unstable
#: extracted input still ringing - the independent check's two windows 50 ns apart read the product 1.5 dB apart),
#: 0.5 dB above it at bcs 2.0 V -40 C.
BESIDE_DB = -30.0


def empty_beside(plan: TonePlan, f: float, order: int = 7, reach: int = 4) -> tuple:
    """The FFT bins within `reach` bins of frequency f's bin that no product m f1 + n f2 of |m| + |n| <= order falls
    on: where a settled window holds nothing above the numerical floor (at 20 MHz spacing the bins between the odd
    ones the products take; at 40 MHz, whose grid is the spacing itself, the bins past the 7th-order products).
    BenchError when there is none (the plan leaves no empty bin to read the floor on)."""
    taken = {abs(plan.bin(m * plan.f1 + n * plan.f2)) for m in range(-order, order + 1)
             for n in range(-order, order + 1) if abs(m) + abs(n) <= order}
    b = plan.bin(f)
    free = tuple(k for k in range(b - reach, b + reach + 1) if k not in taken)
    if not free:
        raise BenchError(f"two-tone plan: every bin within {reach} of {f / 1e9:.4f} GHz holds a mixing product of "
                         f"order <= {order}: no empty bin to read the floor on")
    return free


def slopes_of(points: list[dict]) -> list[tuple[float, float]]:
    """(fundamental, IM3) output slope against input power between successive points of one product."""
    pts = sorted(points, key=lambda d: d["p_in"])
    return [((b["fund"] - a["fund"]) / (b["p_in"] - a["p_in"]), (b["im3"] - a["im3"]) / (b["p_in"] - a["p_in"]))
            for a, b in zip(pts, pts[1:])]


def iip3_from(points: list[dict]) -> tuple[float, dict]:
    """IIP3 of one IM3 product ({p_in, fund, im3[, beside]} per input power) after checking the 1:1 and 3:1 slopes
    between successive input powers and that each window had settled (the empty bins beside the product at least
    BESIDE_DB below it): the mean of P_in + (P_fund - P_IM3) / 2 over the points."""
    pts = sorted(points, key=lambda d: d["p_in"])
    slopes = slopes_of(pts)
    ok = all(0.9 <= s1 <= 1.1 and 2.7 <= s3 <= 3.3 for s1, s3 in slopes)
    if not ok:
        raise SlopeError(f"two-tone slopes {slopes} are not 1:1 and 3:1: not below compression / above the floor")
    unsettled = [(d["p_in"], round(d["beside"] - d["im3"], 1)) for d in pts
                 if "beside" in d and not d["beside"] - d["im3"] <= BESIDE_DB]
    if unsettled:
        raise SlopeError(f"two-tone windows not settled: the empty bins beside the IM3 product lie {unsettled} "
                         f"(input dBm, dB against the product) - more than {BESIDE_DB:g} dB: no steady state")
    iip3 = [d["p_in"] + (d["fund"] - d["im3"]) / 2 for d in pts]
    return float(np.mean(iip3)), dict(points=pts, slopes=slopes, iip3_each=iip3)


#: each IM3 product is referred to the tone beside it (lower 2 f1 - f2 to f1, upper 2 f2 - f1 to f2)
PRODUCTS = (("lower", "f1"), ("upper", "f2"))


def worst_key(values: dict, kind: str):
    """The key of the worst value of `values` ({key: value}) for a row of `kind` (otrex.spec.worst): the IM3 product
    and the tone spacing that give the IIP3 row its figure."""
    w = worst(list(values.values()), kind)
    return next(k for k, v in values.items() if v == w or (math.isnan(w) and math.isnan(v)))


def iip3_products(points: list[dict]) -> tuple[float, dict]:
    """IIP3 from the lower and the upper IM3 product apart, the worse (lower) of the two is the figure; the slope
    check runs on that product (SlopeError when it is off the 1:1 / 3:1 lines). Both are reported."""
    each = {}
    for side, tone in PRODUCTS:
        pts = [dict(p_in=d["p_in"], fund=d[tone], im3=d[f"im3_{side}"],
                    **({"beside": d[f"im3_{side}_beside"]} if f"im3_{side}_beside" in d else {})) for d in points]
        each[side] = dict(iip3=float(np.mean([d["p_in"] + (d["fund"] - d["im3"]) / 2 for d in pts])),
                          slopes=slopes_of(pts), points=pts)
    worse = worst_key({k: v["iip3"] for k, v in each.items()}, KIND["iip3"])
    iip3, chk = iip3_from(each[worse]["points"])
    each[worse].update(iip3_each=chk["iip3_each"])
    return iip3, dict(worse=worse, iip3_lower=each["lower"]["iip3"], iip3_upper=each["upper"]["iip3"], **each)


def iip3_over_spacings(tt: dict) -> tuple[float, dict]:
    """The row's figure from spice_two_tone's points: per spacing the worse product, then the worst spacing.
    SlopeError when the worse product of any spacing is off the slopes (no worst-case can be claimed then)."""
    per = {}
    for key, points in tt["points"].items():
        try:
            per[key] = iip3_products(points)
        except SlopeError as e:
            raise SlopeError(f"{key} MHz spacing: {e}") from None
    w = worst_key({k: v[0] for k, v in per.items()}, KIND["iip3"])
    return per[w][0], dict(worst_spacing_mhz=float(w), tau=tt["tau"], settle_s=tt["settle_s"],
                               h_s=tt["h_s"], spacings={k: dict(iip3=v[0], **v[1]) for k, v in per.items()})


def write_s2p(c: Corner, sp: dict) -> Path:
    import skrf
    out = BUILD / "lna" / f"lna_{c.name}.s2p"
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(sp["f_wide"], unit="Hz"), s=sp["s_wide"], z0=50,
                       name=f"lna_{c.name}")
    return _runs.write_atomic(out, ntw.write_touchstone(return_string=True))   # whole, beside concurrent runs


#: .sp and .noise compute the same NF (the load noiseless, KIT_NOTES): they agree to ~0.01 dB on this bench; 0.1 dB
#: catches a wrong port, a noisy load or a source at the wrong temperature (one figure at 290 K against the other at
#: the circuit temperature differs by 0.45 dB at 125 C), and is 1/30 of the NF limit. Both are referred to 290 K.
NF_AGREE_DB = 0.1


def nf_methods_agree(nf_noise: float, nf_sp: float) -> bool:
    return abs(nf_noise - nf_sp) <= NF_AGREE_DB


def measure(c: Corner, block_text: str | None = None, iip3_strict: bool = True,
            spacings=None, powers=None) -> tuple[list[dict], dict]:
    """Every per-corner row of the LNA at one corner (optionally for a modified block netlist); IIP3 at the tone
    spacings and input powers given (default: the sign-off form, SPACINGS of spec.toml and P_TONES_SIGNOFF_DBM).
    iip3_strict=False (planted faults): two-tone points off the 1:1/3:1 lines, or a two-tone drive that takes a device
    past its kit rating (the kit's SOA warning), give iip3 = NaN - which the spec check fails as 'not a number' - and
    the reason in info['iip3_error'], instead of stopping the bench."""
    sp = sp_run(c, block_text=block_text)
    nf_noise = noise_run(c, block_text=block_text)
    if not nf_methods_agree(nf_noise, sp["nf_f0"]):
        raise BenchError(f"{c.name}: .noise NF {nf_noise:.3f} dB and .sp NF {sp['nf_f0']:.3f} dB (both referred to "
                         f"T0 = 290 K) disagree (more than {NF_AGREE_DB} dB)")
    try:
        tt = spice_two_tone(c, block_text=block_text, spacings=spacings, powers=powers)
        iip3, tt_info = iip3_over_spacings(tt)
    except SlopeError as e:
        if iip3_strict:
            raise
        iip3, tt_info = float("nan"), dict(points=tt["points"], tau=tt["tau"], iip3_error=str(e))
    except spice.SOAError as e:
        # a faulted block whose two-tone drive takes a device past its kit rating has no IIP3 to report: the row
        # fails ('not a number') with the kit's warning as the reason
        if iip3_strict:
            raise
        iip3, tt_info = float("nan"), dict(points=[], iip3_error=f"two-tone drive exceeds a kit rating: {e}")
    rows = [{"name": n, "corner": c.name, "value": sp[n]}
            for n in ("gain", "nf", "s11", "idd", "s22", "s12", "k_min", "mu_min")]
    rows.append({"name": "iip3", "corner": c.name, "value": iip3})
    info = dict(nf_reference="referred to T0 = 290 K (dB); *_circuit_t: ngspice's figure, source at the circuit "
                "temperature", nf_sp_f0=sp["nf_f0"], nf_noise_f0=nf_noise, nfmin_f0=sp["nfmin_f0"],
                nf_sp_f0_circuit_t=sp.get("nf_f0_circuit_t"), nf_max_circuit_t=sp.get("nf_circuit_t"),
                gain_f0=sp["gain_f0"],
                two_tone=tt_info, sp=sp, iip3_error=tt_info.get("iip3_error"))
    return rows, info


def two_tone_form(corner_set: str | None) -> tuple:
    """The tone spacings of a run: the datasheet form (the worst of SPACINGS_LONG) for the long corner set
    (`--corners long`), the sign-off form SPACINGS otherwise."""
    return SPACINGS_LONG if corner_set == "long" else SPACINGS


def tone_powers(corner_set: str | None) -> tuple:
    """The input powers per tone of a run: all three (P_TONES_DBM) in the datasheet form (`--corners long`), the two
    ends (P_TONES_SIGNOFF_DBM) otherwise."""
    return P_TONES_DBM if corner_set == "long" else P_TONES_SIGNOFF_DBM


def run(corners: list[Corner], short: bool = True, corner_set: str | None = None) -> dict:
    spacings, powers = two_tone_form(corner_set), tone_powers(corner_set)
    rows, soa, extra = [], [], {"bias": bias_lines(corners[0])[0], "corners": {},
                                "iip3_spacings_mhz": [s / 1e6 for s in spacings], "iip3_powers_dbm": list(powers)}
    gains = {}
    from concurrent.futures import ThreadPoolExecutor
    # every corner at once: otrex.spice.slots() holds ngspice to one deck per core (the datasheet form's twelve
    # two-tone decks of a corner no longer wait behind the corner before)
    with ThreadPoolExecutor(max(1, len(corners))) as ex:
        measured = list(ex.map(lambda c: measure(c, spacings=spacings, powers=powers), corners))
    for c, (r, info) in zip(corners, measured):
        rows += r
        sp = info.pop("sp")
        info["s2p"] = str(write_s2p(c, sp))
        gains[c.name] = info["gain_f0"]
        soa.append(soa_entry("lna", netlist(c, PORTS), c))
        extra["corners"][c.name] = info
    row, g_vt = gain_change()
    rows.append(row)
    extra["gain_f0_supply_temperature"] = g_vt
    extra["gain_f0_spread_all_corners_run"] = spread(list(gains.values()))
    return {"rows": rows, "soa": soa, "extra": extra}


def gain_change(block_text: str | None = None) -> tuple[dict, dict]:
    """The brief's gain-change row: S21 at 5.5 GHz, max - min over the supply and temperature points of the long set
    at typical process, on the schematic or on `block_text` (e.g. the extracted netlist). -> (row, {corner: dB})."""
    from concurrent.futures import ThreadPoolExecutor
    from ..corners import long_set
    vt = [c for c in long_set() if c.process == "typ"]
    tag = "_vt" + variant_tag(block_text)
    with ThreadPoolExecutor(len(vt)) as ex:
        g = dict(zip([c.name for c in vt],
                     ex.map(lambda c: sp_run(c, tag=tag, block_text=block_text)["gain_f0"], vt)))
    return {"name": "gain_change", "corner": "across", "value": spread(list(g.values()))}, g


def spice_two_tone(c: Corner, block_text: str | None = None, spacings=None, dut: TwoToneDUT | None = None,
                   powers=None) -> dict:
    """The two-tone transients of one corner: the input time constant first (input_time_constant), then for each tone
    spacing (default: the sign-off form SPACINGS) and each input power (default: P_TONES_SIGNOFF_DBM) one deck,
    settling N_TAU time constants before its window.
    -> {tau, settle_s, h_s, powers_dbm, points: {spacing in MHz: [two_tone() per power]}}"""
    from concurrent.futures import ThreadPoolExecutor
    dut = dut or lna_dut(c, block_text)
    spacings = tuple(spacings or SPACINGS)
    powers = tuple(powers or P_TONES_SIGNOFF_DBM)
    if len(powers) < 2:
        raise BenchError(f"two-tone: {len(powers)} input power(s) given; the 3:1 slope needs two or more")
    tau = input_time_constant(c, dut, spacings)
    settle = N_TAU * tau["tau_s"]
    plans = [tone_plan(s) for s in spacings]
    jobs = [(pl, p) for pl in plans for p in powers]
    with ThreadPoolExecutor(len(jobs)) as ex:          # otrex.spice.slots() bounds the decks running at once
        got = list(ex.map(lambda j: two_tone(c, j[1], j[0], settle, dut), jobs))
    points = {}
    for (pl, _), d in zip(jobs, got):
        points.setdefault(f"{pl.spacing / 1e6:g}", []).append(d)
    return {"tau": tau, "settle_s": settle, "h_s": plans[0].h, "powers_dbm": list(powers), "points": points}


#: the Monte Carlo's band: points over F_BAND per draw, and the vectors each draw prints (name, ngspice expression,
#: the spec row whose worst end its reduction takes)
MC_BAND_POINTS = 7
MC_BAND = (("gain", "db(s_2_1)", "gain"), ("nf_circuit_t", "real(nf)", "nf"), ("s11", "db(s_1_1)", "s11"),
           ("s22", "db(s_2_2)", "s22"))


def mc_draw_figures(band: np.ndarray) -> dict:
    """Each draw's worst over the band: band is n draws x len(MC_BAND) quantities x MC_BAND_POINTS frequencies, as
    the draws printed them -> {name: [worst of draw 1, ...]} (the end by KIND of the quantity's row)."""
    band = np.asarray(band, dtype=float)
    return {name: [worst(d, KIND[row]) for d in band[:, j, :]] for j, (name, _, row) in enumerate(MC_BAND)}


def monte_carlo(n: int, c: Corner, seed0: int = 1, block_text: str | None = None) -> dict:
    """n mismatch draws (kit *_mismatch sections, LNA and bias cell together; seeds seed0 .. seed0+n-1) of the
    in-band rows: minimum gain, maximum NF (referred to T0 = 290 K), maximum |S11| and |S22| over 5.2-5.8 GHz, LNA
    current. Each draw prints its band vectors; the worst over the band is taken here (mc_draw_figures)."""
    lets = "\n".join(f"let mc_{name} = {expr}" for name, expr, _ in MC_BAND)
    body = f"""op
let mc_i = -i(vdd)
echo MCI $&k $&mc_i
sp lin {MC_BAND_POINTS} {F_BAND[0]:.4e} {F_BAND[1]:.4e} 1
{lets}
echo MCROW $&k {' '.join(f'$&mc_{name}' for name, _, _ in MC_BAND)}"""
    ctl = spice.mc_control(n, seed0, body, "op\nwrite mcnom.raw i(vdd)")
    tag = variant_tag(block_text)
    r = spice.run(f"lna_mc_{c.name}_{seed0}_{n}{tag}", netlist(c, PORTS, block_text), ctl, c, mismatch=True,
                  expect={"mcnom": ["i(vdd)"]})
    rows = spice.mc_echoes(r, "MCROW", n)
    if rows.shape[1] != len(MC_BAND) * MC_BAND_POINTS:
        raise BenchError(f"{r.deck}: each Monte Carlo draw printed {rows.shape[1]} band values, not "
                         f"{len(MC_BAND)} x {MC_BAND_POINTS}")
    w = mc_draw_figures(rows.reshape(n, len(MC_BAND), MC_BAND_POINTS))
    i_lna = spice.mc_echoes(r, "MCI", n)[:, 0]
    # ngspice's NF is at the circuit temperature; the conversion is monotonic, so the band maximum maps to the maximum
    return {"n": n, "seeds": [seed0, seed0 + n - 1], "gain": w["gain"],
            "nf": np.atleast_1d(sp_nf_t0(np.asarray(w["nf_circuit_t"]), c)).tolist(), "nf_circuit_t": w["nf_circuit_t"],
            "s11": w["s11"], "s22": w["s22"], "i_lna_ma": (1e3 * i_lna).tolist()}
