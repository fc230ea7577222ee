"""LNA benches (blocks/lna): S-parameters 0.1-20 GHz and stability, NF by .sp and by .noise, two-tone IIP3 by a
coherent transient FFT, supply current, SOA - at every corner of the set run.

Spec rows filled: lna.gain, nf, s11, iip3, idd, s22, s12, k_min, mu_min (per corner), gain_change (across).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .. import BLOCKS, BUILD
from .. import spice
from ..corners import Corner
from . import bias as _bias
from . import include, soa_entry, variant_tag
from .. import runs as _runs

TB = BLOCKS / "lna" / "tb_lna.spice"
SPIRALS = ("L_G", "L_E", "L_D")
from ..spec import frequencies as _freq
#: the band of the in-band rows, the spot frequency of gain_change (and of NF by .noise, two-tone centre), and the
#: stability sweep - read from spec/spec.toml (f_ghz), the one source
F_BAND = _freq("lna", "gain")
(F0,) = _freq("lna", "gain_change")
F_STAB = _freq("lna", "k_min")
#: two-tone plan: tones 5.45/5.55 GHz, IM3 at 5.35/5.65 GHz, all on a 50 MHz grid; one 20 ns window after 20 ns
DF = 50e6
F1, F2 = 5.45e9, 5.55e9
T_SETTLE, T_WIN, N_FFT = 20e-9, 1 / DF, 2048
#: input powers per tone: below compression, and low enough that the cascode peak V_CE stays < 1.6 V at 2.0 V
#: (at -30 dBm per tone the kit flags V_CE = 1.68 V on Q2 at bcs/2.0 V/-40 C)
P_TONES_DBM = (-45.0, -40.0, -35.0)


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
#: the replica's eight PMOS mirror units and its follower XMF (drain on vdd), and the cascode reference XRT (vdd to
#: vcas) and divider XRA (vdd to xd). The shared PTAT/CTAT core, the mixer replica and vref are the bias cell's own
#: row (bias.idd). Device currents are read from the kit models' operating-point outputs (ids; v / r_dc of rppd).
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
    fw, sw = r.vec("wide", "frequency").real, S("wide")
    k, mu = stability(sw)
    db = lambda x: 20 * np.log10(np.abs(x))
    i0 = int(np.argmin(abs(fb - F0)))
    out = dict(f_band=fb, s_band=sb, f_wide=fw, s_wide=sw, k=k, mu=mu, nf_band=r.vec("band", "nf").real,
               gain=float(db(sb[:, 1, 0]).min()), gain_f0=float(db(sb[i0, 1, 0])),
               s11=float(db(sb[:, 0, 0]).max()), s22=float(db(sb[:, 1, 1]).max()), s12=float(db(sb[:, 0, 1]).max()),
               nf=float(r.vec("band", "nf").real.max()), nf_f0=float(r.vec("band", "nf")[i0].real),
               nfmin_f0=float(r.vec("band", "nfmin")[i0].real),
               k_min=float(k.min()), mu_min=float(mu.min()), idd=float((-r.vec("op", "i(vdd)")[0] + abs(r.vec("op", "i_lnabias")[0])) * 1e3),
               idd_lna=float(-r.vec("op", "i(vdd)")[0] * 1e3),
               idd_lna_branches_of_bias=float(abs(r.vec("op", "i_lnabias")[0]) * 1e3),
               idd_bias_cell=float(-r.vec("op", "i(vddb)")[0] * 1e3), deck=str(r.deck))
    return out


def noise_run(c: Corner, block_text: str | None = None) -> float:
    """NF at 5.5 GHz from .noise (input-referred noise against the 50-ohm source's own), dB."""
    ctl = f"noise v(rfout) VS lin 1 {F0:.4e} {F0:.4e}\nsetplot noise1\nwrite noise.raw inoise_spectrum\n"
    tag = variant_tag(block_text)
    r = spice.run(f"lna_noise_{c.name}{tag}", netlist(c, NOISE_PORTS, block_text), ctl, c,
                  expect={"noise": ["inoise_spectrum"]})
    kt4r = 4 * 1.380649e-23 * (c.temp + 273.15) * 50.0
    return float(10 * math.log10(r.vec("noise", "inoise_spectrum")[0] ** 2 / kt4r))


def two_tone(c: Corner, p_dbm: float, tag: str = "", block_text: str | None = None) -> dict:
    """One two-tone transient; tone/IM3 powers (dBm into the 50-ohm load) from a coherent FFT."""
    a = math.sqrt(8 * 50 * 1e-3 * 10 ** (p_dbm / 10))  # EMF amplitude per tone for that available power
    rf = (f"VT1 s1 0 dc 0 sin(0 {a:.6e} {F1:.6e})\nVT2 s2 s1 dc 0 sin(0 {a:.6e} {F2:.6e})\n"
          "RS s2 rfin 50\nRL rfout 0 50")
    dt = T_WIN / N_FFT
    t_end = T_SETTLE + T_WIN
    ctl = (f"tran {dt:.6e} {t_end:.6e} 0 {dt:.6e}\n"
           f"linearize v(rfout)\nwrite tt.raw v(rfout)\n")
    r = spice.run(f"lna_tt_{c.name}_{int(-p_dbm)}{tag}", netlist(c, rf, block_text), ctl, c,
                  expect={"tt": ["v(rfout)"]})
    t, v = r.vec("tt", "time").real, r.vec("tt", "v(rfout)").real
    sel = t >= T_SETTLE - dt / 4
    tw, vw = t[sel][:N_FFT], v[sel][:N_FFT]
    if len(vw) < N_FFT or abs((tw[-1] - tw[0]) - (N_FFT - 1) * dt) > dt / 2:
        raise BenchError(f"two-tone window not uniform or too short ({len(vw)} samples) at {c.name}")
    spec = np.fft.rfft(vw) / N_FFT * 2
    binf = lambda f: int(round(f * T_WIN))
    p = lambda f: 10 * math.log10(abs(spec[binf(f)]) ** 2 / (2 * 50) / 1e-3 + 1e-30)
    return dict(p_in=p_dbm, fund=(p(F1) + p(F2)) / 2, im3=(p(2 * F1 - F2) + p(2 * F2 - F1)) / 2)


def iip3_from(points: list[dict]) -> tuple[float, dict]:
    """IIP3 after checking the 1:1 and 3:1 slopes between successive input powers."""
    pts = sorted(points, key=lambda d: d["p_in"])
    slopes = []
    for a, b in zip(pts, pts[1:]):
        dp = b["p_in"] - a["p_in"]
        slopes.append(((b["fund"] - a["fund"]) / dp, (b["im3"] - a["im3"]) / dp))
    ok = all(0.9 <= s1 <= 1.1 and 2.7 <= s3 <= 3.3 for s1, s3 in slopes)
    if not ok:
        raise SlopeError(f"two-tone slopes {slopes} are not 1:1 and 3:1: not below compression / above the floor")
    iip3 = [d["p_in"] + (d["fund"] - d["im3"]) / 2 for d in pts]
    return float(np.mean(iip3)), dict(points=pts, slopes=slopes, iip3_each=iip3)


def write_s2p(c: Corner, sp: dict) -> Path:
    import skrf
    out = BUILD / "lna" / f"lna_{c.name}.s2p"
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(sp["f_wide"], unit="Hz"), s=sp["s_wide"], z0=50,
                       name=f"lna_{c.name}")
    return _runs.write_atomic(out, ntw.write_touchstone(return_string=True))   # whole, beside concurrent runs


#: .sp and .noise compute the same NF (the load noiseless, KIT_NOTES): they agree to ~0.01 dB on this bench; 0.1 dB
#: catches a wrong port, a noisy load or a source at the wrong temperature, and is 1/30 of the NF limit
NF_AGREE_DB = 0.1


def nf_methods_agree(nf_noise: float, nf_sp: float) -> bool:
    return abs(nf_noise - nf_sp) <= NF_AGREE_DB


def measure(c: Corner, block_text: str | None = None, iip3_strict: bool = True) -> tuple[list[dict], dict]:
    """Every per-corner row of the LNA at one corner (optionally for a modified block netlist).
    iip3_strict=False (planted faults): two-tone points off the 1:1/3:1 lines, or a two-tone drive that takes a device
    past its kit rating (the kit's SOA warning), give iip3 = NaN - which the spec check fails as 'not a number' - and
    the reason in info['iip3_error'], instead of stopping the bench."""
    sp = sp_run(c, block_text=block_text)
    nf_noise = noise_run(c, block_text=block_text)
    if not nf_methods_agree(nf_noise, sp["nf_f0"]):
        raise BenchError(f"{c.name}: .noise NF {nf_noise:.3f} dB and .sp NF {sp['nf_f0']:.3f} dB disagree "
                         f"(more than {NF_AGREE_DB} dB)")
    try:
        pts = spice_two_tone(c, block_text=block_text)
        iip3, tt_info = iip3_from(pts)
    except SlopeError as e:
        if iip3_strict:
            raise
        iip3, tt_info = float("nan"), dict(points=pts, iip3_error=str(e))
    except spice.SOAError as e:
        # a faulted block whose two-tone drive takes a device past its kit rating has no IIP3 to report: the row
        # fails ('not a number') with the kit's warning as the reason
        if iip3_strict:
            raise
        iip3, tt_info = float("nan"), dict(points=[], iip3_error=f"two-tone drive exceeds a kit rating: {e}")
    rows = [{"name": n, "corner": c.name, "value": sp[n]}
            for n in ("gain", "nf", "s11", "idd", "s22", "s12", "k_min", "mu_min")]
    rows.append({"name": "iip3", "corner": c.name, "value": iip3})
    info = dict(nf_sp_f0=sp["nf_f0"], nf_noise_f0=nf_noise, nfmin_f0=sp["nfmin_f0"], gain_f0=sp["gain_f0"],
                two_tone=tt_info, sp=sp, iip3_error=tt_info.get("iip3_error"))
    return rows, info


def run(corners: list[Corner], short: bool = True) -> dict:
    rows, soa, extra = [], [], {"bias": bias_lines(corners[0])[0], "corners": {}}
    gains = {}
    for c in corners:
        r, info = measure(c)
        rows += r
        sp = info.pop("sp")
        info["s2p"] = str(write_s2p(c, sp))
        gains[c.name] = info["gain_f0"]
        soa.append(soa_entry("lna", netlist(c, PORTS), c))
        extra["corners"][c.name] = info
    row, g_vt = gain_change()
    rows.append(row)
    extra["gain_f0_supply_temperature"] = g_vt
    extra["gain_f0_spread_all_corners_run"] = max(gains.values()) - min(gains.values())
    return {"rows": rows, "soa": soa, "extra": extra}


def gain_change(block_text: str | None = None) -> tuple[dict, dict]:
    """The brief's gain-change row: S21 at 5.5 GHz, max - min over the supply and temperature points of the long set
    at typical process, on the schematic or on `block_text` (e.g. the extracted netlist). -> (row, {corner: dB})."""
    from concurrent.futures import ThreadPoolExecutor
    from ..corners import long_set
    vt = [c for c in long_set() if c.process == "typ"]
    tag = "_vt" + variant_tag(block_text)
    with ThreadPoolExecutor(4) as ex:
        g = dict(zip([c.name for c in vt],
                     ex.map(lambda c: sp_run(c, tag=tag, block_text=block_text)["gain_f0"], vt)))
    return {"name": "gain_change", "corner": "across", "value": max(g.values()) - min(g.values())}, g


def spice_two_tone(c: Corner, block_text: str | None = None) -> list[dict]:
    tag = variant_tag(block_text)
    jobs = [dict(c=c, p_dbm=p, block_text=block_text, tag=tag) for p in P_TONES_DBM]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(jobs)) as ex:
        return list(ex.map(lambda j: two_tone(**j), jobs))


def monte_carlo(n: int, c: Corner, seed0: int = 1, block_text: str | None = None) -> dict:
    """n mismatch draws (kit *_mismatch sections, LNA and bias cell together; seeds seed0 .. seed0+n-1) of the
    in-band rows: minimum gain, maximum NF, maximum |S11| and |S22| over 5.2-5.8 GHz, LNA current."""
    body = f"""op
let mc_i = -i(vdd)
echo MCI $&k $&mc_i
sp lin 7 {F_BAND[0]:.4e} {F_BAND[1]:.4e} 1
let mc_g = minimum(db(s_2_1))
let mc_nf = maximum(real(nf))
let mc_s11 = maximum(db(s_1_1))
let mc_s22 = maximum(db(s_2_2))
echo MCROW $&k $&mc_g $&mc_nf $&mc_s11 $&mc_s22"""
    ctl = spice.mc_control(n, seed0, body, "op\nwrite mcnom.raw i(vdd)")
    tag = variant_tag(block_text)
    r = spice.run(f"lna_mc_{c.name}_{seed0}_{n}{tag}", netlist(c, PORTS, block_text), ctl, c, mismatch=True,
                  expect={"mcnom": ["i(vdd)"]})
    a = np.column_stack([spice.mc_echoes(r, "MCROW", n), spice.mc_echoes(r, "MCI", n)])
    return {"n": n, "seeds": [seed0, seed0 + n - 1], "gain": a[:, 0].tolist(), "nf": a[:, 1].tolist(),
            "s11": a[:, 2].tolist(), "s22": a[:, 3].tolist(), "i_lna_ma": (1e3 * a[:, 4]).tolist()}
