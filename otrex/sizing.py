"""npn13G2 characterisation and LNA input-device sizing (make sizing).

1. Sweep Nx and J_C at Vce = 1 V with `.sp` donoise at 5.2/5.5/5.8 GHz (blocks/npn_char/tb_npn_noise.spice):
   NFmin, Rn, Gamma_opt, fT, beta, gm, C_pi per point.
2. Evaluate eq. (3.1) of the LNA thesis (seed 000 near line 390) from fT(J_C), beta(J_C) of the same runs and
   (r_b + r_e) of the model card, beside ngspice's NFmin.
3. Pick J_C and Nx of the input device, size L_e (eq. 3.5) and L_g (eq. 3.6), verify on a degenerated input
   stage (blocks/npn_char/tb_input_stage.spice, ideal L in this bench only) and write reports/sizing.{md,json}.

Every NF reported (sizing.md, sizing.json, the plot) is referred to T0 = 290 K (otrex.noise.nf_to_t0) - ngspice's
NFmin and eq. (3.1) alike, both evaluated for the device at 27 C (the sweep's circuit temperature), so the eq. (3.1)
comparison stays like with like. The X-parameter cross-check is a check of the arithmetic against ngspice's own
figure and stays at ngspice's reference (the circuit temperature, 300.15 K). The search and the bench tuning rank
figures at the circuit temperature: the conversion is monotonic at one temperature, so the choice is the same.
"""
from __future__ import annotations

import argparse
import sys
import json
import math
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import BLOCKS, BUILD, REPORTS, SPEC_DIR
from . import kit, spice
from .corners import get as _corner
from .noise import K_B, Q_E, T0, f_to_db, kelvin, nf_to_t0, nfmin_eq31

TB_NOISE = BLOCKS / "npn_char" / "tb_npn_noise.spice"
FREQS = (5.2e9, 5.5e9, 5.8e9)
F0 = 5.5e9
#: effective emitter area of one npn13G2 emitter, 0.07 x 0.9 um^2 (SG13G2_os_process_spec.pdf, NPN13G2 rows)
A_E_UNIT = 0.07e-6 * 0.9e-6
VCE = 1.0
#: every sizing deck runs at the typical corner (spice.run's default): its temperature is the devices' (27 C)
SWEEP_CORNER = "typ"


def sweep_temp_c() -> float:
    return _corner(SWEEP_CORNER).temp


def nf_290(nf_db):
    """An NF (dB) of a sizing deck (circuit temperature sweep_temp_c()) referred to T0 = 290 K."""
    return nf_to_t0(nf_db, sweep_temp_c())


@dataclass
class Point:
    nx: int
    i_c: float        # A, measured
    j_c: float        # A/m^2 = I_C / (Nx A_E)
    beta: float
    f_t: float        # Hz, from |h21| at 5.5 GHz
    g_m: float        # S, Re(y21) at 5.5 GHz
    c_pi: float       # F, Im(y11 + y12)/w at 5.5 GHz
    c_mu: float       # F, -Im(y12)/w
    nfmin_db: list    # at FREQS
    rn: list          # ohm
    gopt_re: list
    gopt_im: list
    nf50_db: list     # NF with a 50-ohm source

    @property
    def j_c_ma_um2(self):
        return self.j_c * 1e3 / 1e12

    def at(self, key: str, f: float = F0):
        return getattr(self, key)[FREQS.index(f)]

    def gamma_opt(self, f: float = F0) -> complex:
        i = FREQS.index(f)
        return complex(self.gopt_re[i], self.gopt_im[i])


def model_card() -> dict:
    """Unit-device (Nx = 4 reference) resistances and nf of npn13G2 from the kit's model card, with their Nx law."""
    txt = (kit.kit() / "libs.tech/ngspice/models/sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    body = txt[txt.index(".subckt npn13G2 "):txt.index(".ends npn13G2")]

    def coef(name):
        m = re.search(rf"\+\s*{name}\s*=\s*'([0-9.Ee+-]+)\*\(4/Nx\)\*\*([0-9.]+)", body)
        return float(m.group(1)), float(m.group(2))

    nf = float(re.search(r"\+\s*nf\s*=\s*([0-9.]+)", body).group(1))
    return {"rbx": coef("rbx"), "rbi": coef("rbi"), "re": coef("re"), "nf": nf}


def r_be(nx: int, card: dict | None = None) -> float:
    """(r_b + r_e) of an Nx-emitter npn13G2: rbx + rbi scale (4/Nx)^0.95, re scales 4/Nx (model card)."""
    c = card or model_card()
    return sum(c[k][0] * (4.0 / nx) ** c[k][1] for k in ("rbx", "rbi", "re"))


def _job(nx: int, ie: float, tag: str) -> dict:
    tb = TB_NOISE.read_text().format(nx=nx, ie=f"{ie:.6e}", vce=VCE)
    ctl = (f"op\nwrite op.raw i(vic) i(vbb)\n"
           f"sp lin 3 {FREQS[0]:.4e} {FREQS[-1]:.4e} 1\nwrite sp.raw all\n")
    return dict(name=f"npn_{tag}", netlist=tb, control=ctl,
                expect={"op": ["i(vic)", "i(vbb)"], "sp": ["nfmin", "rn", "sopt", "nf", "y_1_1", "y_2_1", "y_1_2"]})


def sweep(nxs=(1, 2, 4, 6, 8, 10), n_per_decade: int = 8, i_lo=10e-6, i_hi=3e-3) -> list[Point]:
    """I_C per emitter from i_lo to i_hi (log), i.e. J_C over > 2 decades, for every Nx."""
    ndec = math.log10(i_hi / i_lo)
    iu = np.logspace(math.log10(i_lo), math.log10(i_hi), int(round(ndec * n_per_decade)) + 1)
    jobs, keys = [], []
    for nx in nxs:
        for k, i in enumerate(iu):
            jobs.append(_job(nx, i * nx, f"nx{nx}_{k:02d}"))
            keys.append(nx)
    res = spice.run_many(jobs)
    pts = []
    for nx, r in zip(keys, res):
        ic = float(r.vec("op", "i(vic)")[0])
        ib = -float(r.vec("op", "i(vbb)")[0])
        f = r.vec("sp", "frequency").real
        i0 = int(np.argmin(abs(f - F0)))
        w = 2 * np.pi * f[i0]
        y11, y12, y21 = (r.vec("sp", n)[i0] for n in ("y_1_1", "y_1_2", "y_2_1"))
        h21 = abs(y21 / y11)
        so = r.vec("sp", "sopt")
        pts.append(Point(nx=nx, i_c=ic, j_c=ic / (nx * A_E_UNIT), beta=ic / ib, f_t=h21 * f[i0], g_m=y21.real,
                         c_pi=(y11 + y12).imag / w, c_mu=-y12.imag / w,
                         nfmin_db=list(r.vec("sp", "nfmin").real), rn=list(r.vec("sp", "rn").real),
                         gopt_re=list(so.real), gopt_im=list(so.imag), nf50_db=list(r.vec("sp", "nf").real)))
    return pts


def eq31_db(pts: list[Point], f0: float = F0, temp: float | None = None, card: dict | None = None) -> np.ndarray:
    """eq. (3.1) for a list of points of one Nx, from the fT and beta those points measured. Device temperature `temp`
    (K; default: the sweep's), the source at the same temperature - ngspice's reference; nf_290() refers it to 290 K."""
    card = card or model_card()
    temp = float(kelvin(sweep_temp_c())) if temp is None else temp
    out = []
    for p in pts:
        _, db = nfmin_eq31(p.j_c, a_e=p.nx * A_E_UNIT, r_be=r_be(p.nx, card), f0=f0, f_t=p.f_t, beta=p.beta,
                           n=card["nf"], temp=temp)
        out.append(float(db))
    return np.array(out)


# ----------------------------------------------------------------------------------- input device sizing
TB_STAGE = BLOCKS / "npn_char" / "tb_input_stage.spice"
R_S = 50.0


def char_point(nx: int, m: int, i_c: float, tag: str) -> dict:
    """Noise and y-parameters at 5.5 GHz of m parallel npn13G2 (Nx each) at collector current i_c."""
    tb = TB_NOISE.read_text().format(nx=nx, ie=f"{i_c * 1.0015:.6e}", vce=VCE).replace(
        f"npn13G2 Nx={nx}", f"npn13G2 Nx={nx} m={m}")
    r = spice.run(f"char_{tag}", tb, f"op\nwrite op.raw i(vic)\nsp lin 1 {F0:.4e} {F0:.4e} 1\nwrite sp.raw all\n",
                  expect={"op": ["i(vic)"], "sp": ["nfmin", "rn", "sopt", "y_1_1", "y_1_2", "y_2_1"]})
    w = 2 * np.pi * F0
    y11, y12, y21 = (complex(r.vec("sp", n)[0]) for n in ("y_1_1", "y_1_2", "y_2_1"))
    g = complex(r.vec("sp", "sopt")[0])
    yopt = 1 / (R_S * (1 + g) / (1 - g))
    return dict(nx=nx, m=m, i_c=float(r.vec("op", "i(vic)")[0]), nfmin_db=float(r.vec("sp", "nfmin")[0].real),
                rn=float(r.vec("sp", "rn")[0].real), gamma_opt=g, y_opt=yopt, c_pi=(y11 + y12).imag / w,
                g_m=y21.real, w=w)


def hand_design(c: dict, q_lg: float = 10.0) -> dict:
    """Simultaneous noise and power match with an added base-emitter capacitance C_x (thesis sec. 3.3.3).

    A lossless shunt C_x at the input moves Y_opt by -j w C_x and leaves NFmin, Rn and G_opt alone; choose it so
    that R_opt = R_s. Then L_e from eq. (3.5) and L_g from eq. (3.6) with C_pi -> C_pi + C_x.
    Also a figure of merit: NF with L_g of quality q_lg (its series loss added to R_s), to compare candidates.
    """
    G, B, w = c["y_opt"].real, c["y_opt"].imag, c["w"]
    if G >= 1 / R_S:
        return {**c, "feasible": False, "why": "G_opt >= 1/R_s: device too large for R_opt = 50 ohm"}
    b_new = -math.sqrt(G / R_S - G * G)
    c_x = (B - b_new) / w
    if c_x < 0:
        return {**c, "feasible": False, "why": "would need a negative C_x"}
    c_tot = c["c_pi"] + c_x
    l_e = R_S * c_tot / c["g_m"]                       # eq. (3.5): R_s = g_m L_e / C_pi
    l_g = 1 / (c_tot * w * w) - l_e                    # eq. (3.6)
    r_lg = w * l_g / q_lg
    f_est = 10 ** (c["nfmin_db"] / 10) + r_lg / R_S
    return {**c, "feasible": l_g > 0, "c_x": c_x, "c_tot": c_tot, "l_e": l_e, "l_g": l_g,
            "nf_est_db": 10 * math.log10(f_est), "q_lg": q_lg}


def choose(i_c_max: float, j_grid, nxs=(4, 6, 8, 10), ms=(1, 2, 3, 4)) -> tuple[dict, list[dict]]:
    """Every (Nx, m, J_C) with I_C <= i_c_max, hand-designed; the one with the lowest estimated NF wins."""
    cands = []
    jobs = [(nx, m, j) for nx in nxs for m in ms for j in j_grid if j * nx * m * A_E_UNIT <= i_c_max]
    for nx, m, j in jobs:
        c = char_point(nx, m, j * nx * m * A_E_UNIT, f"nx{nx}_m{m}_j{j * 1e-9:.2f}")
        d = hand_design(c)
        d["j_c"] = j
        cands.append(d)
    ok = [d for d in cands if d.get("feasible")]
    if not ok:
        raise RuntimeError("no feasible input device within the current budget")
    return min(ok, key=lambda d: d["nf_est_db"]), cands


def bias_for(nx: int, m: int, i_c: float, vcc: float, vcas: float) -> float:
    """V_BB that sets I_C of the input stage (DC sweep, interpolated)."""
    tb = TB_STAGE.read_text().format(nx=nx, m=m, l_e="100p", l_g="1n", c_x="100f", vbb="VBBSWEEP", vcc=vcc,
                                     vcas=vcas).replace("dc VBBSWEEP", "dc 0.8")
    r = spice.run("stage_bias", tb, "dc VBB 0.70 1.00 0.001\nwrite dc.raw i(vic) v(bb)\n",
                  expect={"dc": ["i(vic)"]})
    v, i = r.vec("dc", "v(bb)"), r.vec("dc", "i(vic)")
    if not (i.min() < i_c < i.max()):
        raise spice.SpiceError(f"{r.deck}: target I_C {i_c} A outside the swept range {i.min()}..{i.max()} A")
    return float(np.interp(i_c, i, v))


def verify_stage(d: dict, vcc: float = 1.8, vcas: float = 1.8, name: str = "stage", vbb: float | None = None) -> dict:
    """S11 over 5.2-5.8 GHz and NF, NFmin at 5.5 GHz of the input stage with ideal L_e, L_g, C_x."""
    if vbb is None:
        vbb = bias_for(d["nx"], d["m"], d["i_c"], vcc, vcas)
    tb = TB_STAGE.read_text().format(nx=d["nx"], m=d["m"], l_e=f"{d['l_e']:.6e}", l_g=f"{d['l_g']:.6e}",
                                     c_x=f"{d['c_x']:.6e}", vbb=f"{vbb:.6f}", vcc=vcc, vcas=vcas)
    r = spice.run(name, tb, "op\nwrite op.raw i(vic)\nsp lin 25 5.0e9 6.0e9 1\nwrite sp.raw all\n",
                  expect={"op": ["i(vic)"], "sp": ["s_1_1", "s_2_1", "y_2_2", "nf", "nfmin", "rn", "sopt"]})
    f = r.vec("sp", "frequency").real
    s11 = 20 * np.log10(np.abs(r.vec("sp", "s_1_1")))
    band = (f >= 5.2e9 - 1) & (f <= 5.8e9 + 1)
    i0 = int(np.argmin(abs(f - F0)))
    return dict(vbb=vbb, i_c=float(r.vec("op", "i(vic)")[0]), f=f.tolist(), s11_db=s11.tolist(),
                s11_max_band_db=float(s11[band].max()), s21_db_f0=float(20 * np.log10(abs(r.vec("sp", "s_2_1")[i0]))),
                nf_db_f0=float(r.vec("sp", "nf")[i0].real), y22_f0=complex(r.vec("sp", "y_2_2")[i0]), nfmin_db_f0=float(r.vec("sp", "nfmin")[i0].real),
                rn_f0=float(r.vec("sp", "rn")[i0].real), gamma_opt_f0=complex(r.vec("sp", "sopt")[i0]))


def refine(d: dict, s11_target_db: float = -14.0, vcc: float = 1.8, vcas: float = 1.8) -> tuple[dict, dict]:
    """Bench-tune L_e, L_g, C_x from the hand values (eqs. 3.5/3.6 leave out C_mu, r_pi and the cascode).

    Cost: the in-band S11 above s11_target_db (a 4 dB guard on the -10 dB limit for spiral and corner spread),
    plus NF - NFmin at 5.5 GHz. Nelder-Mead on log scale factors of the three values.
    """
    from scipy.optimize import minimize

    def design(x):
        return {**d, "l_e": d["l_e"] * math.exp(x[0]), "l_g": d["l_g"] * math.exp(x[1]),
                "c_x": d["c_x"] * math.exp(x[2])}

    vbb = bias_for(d["nx"], d["m"], d["i_c"], vcc, vcas)

    def cost(x):
        v = verify_stage(design(x), vcc, vcas, name="stage_refine", vbb=vbb)
        return 4 * max(v["s11_max_band_db"] - s11_target_db, 0) + (v["nf_db_f0"] - v["nfmin_db_f0"])

    res = minimize(cost, np.zeros(3), method="Nelder-Mead",
                   options={"xatol": 5e-3, "fatol": 2e-3, "maxfev": 120, "initial_simplex":
                            np.array([[0, 0, 0], [0.2, 0, 0], [0, -0.2, 0], [0, 0, 0.2]])})
    best = design(res.x)
    return best, verify_stage(best, vcc, vcas, name="stage_final", vbb=vbb)


# ------------------------------------------------------------------------------------------ eq. 3.1 check
def eq31_stats(pts: list[Point]) -> dict:
    """How well eq. (3.1) tracks ngspice's NFmin at 5.5 GHz over one Nx sweep; both referred to T0 = 290 K (device at
    27 C in both, one conversion: like with like)."""
    pts = sorted(pts, key=lambda p: p.j_c)
    ng = np.atleast_1d(nf_290([p.at("nfmin_db") for p in pts]))
    eq = np.atleast_1d(nf_290(eq31_db(pts)))
    i_ng, i_eq = int(np.argmin(ng)), int(np.argmin(eq))
    d = eq - ng
    return dict(nx=pts[0].nx, n_points=len(pts), n_below_min=i_ng,
                j_min_ngspice=pts[i_ng].j_c_ma_um2, j_min_eq31=pts[i_eq].j_c_ma_um2,
                nfmin_ngspice_min_db=float(ng[i_ng]), nfmin_eq31_min_db=float(eq[i_eq]),
                ngspice_at_eq31_min_minus_min_db=float(ng[i_eq] - ng[i_ng]),
                eq31_min_minus_ngspice_min_db=float(eq[i_eq] - ng[i_ng]),
                rms_db=float(np.sqrt(np.mean(d**2))), max_abs_db=float(np.max(np.abs(d))))


#: pass marks of the eq. (3.1) check (issue 2): tracking of the minimum and of the whole curve
EQ31_LIMITS = dict(ngspice_at_eq31_min_minus_min_db=0.05, eq31_min_minus_ngspice_min_db=0.1, rms_db=0.1,
                   max_abs_db=0.3, n_below_min=5)


def eq31_verdict(s: dict) -> list[str]:
    """Failures of one Nx's eq. (3.1) statistics (empty list = pass)."""
    bad = []
    for k in ("ngspice_at_eq31_min_minus_min_db", "rms_db", "max_abs_db"):
        if not s[k] <= EQ31_LIMITS[k]:
            bad.append(f"{k} = {s[k]:.3f} > {EQ31_LIMITS[k]}")
    if not abs(s["eq31_min_minus_ngspice_min_db"]) <= EQ31_LIMITS["eq31_min_minus_ngspice_min_db"]:
        bad.append(f"|eq31 min - ngspice min| = {abs(s['eq31_min_minus_ngspice_min_db']):.3f} dB > 0.1 dB")
    if s["n_below_min"] < EQ31_LIMITS["n_below_min"]:
        bad.append(f"only {s['n_below_min']} points below the minimum (need >= 5)")
    return bad


def plot_nfmin(pts: list[Point], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    for nx in sorted({p.nx for p in pts}):
        P = sorted((p for p in pts if p.nx == nx), key=lambda p: p.j_c)
        j = [p.j_c_ma_um2 for p in P]
        (ln,) = ax.semilogx(j, nf_290([p.at("nfmin_db") for p in P]), "o-", ms=3, label=f"Nx={nx} ngspice")
        ax.semilogx(j, nf_290(eq31_db(P)), "--", color=ln.get_color(), lw=1)
    ax.set_xlabel("J_C (mA/um^2)")
    ax.set_ylabel(f"NFmin at 5.5 GHz (dB, referred to {T0:g} K)")
    ax.set_title(f"npn13G2 NFmin vs J_C, Vce = 1 V, {sweep_temp_c():g} C (dashed: eq. 3.1)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# ------------------------------------------------------------------------------------------------- main
def s11_limit() -> float:
    """The LNA input-match limit (dB) from the spec table: the sized input stage must meet it."""
    from .spec import limit
    return limit("lna", "s11")


def lna_current_limit() -> float:
    """The LNA supply-current limit (A) from the spec table."""
    with open(SPEC_DIR / "spec.toml", "rb") as fh:
        rows = tomllib.load(fh)["row"]
    return next(r["limit"] for r in rows if r["block"] == "lna" and r["name"] == "idd") * 1e-3


#: current kept out of the input device's share of the LNA budget: bias replica and reference share (~0.3 mA)
#: plus the rise of I_C at the fast/hot corners that the bias cell's +-10 % drift allows.
I_BIAS_ALLOWANCE = 1.0e-3
#: output match: the cascode collector sees R_p = 200 ohm through an L-section (shunt L_d, series C_o1) to 50 ohm:
#: high enough for gain, low against the L_d tank's own parallel loss (Q ~ 10 at ~1.5 nH: ~500 ohm).
R_P_OUT = 200.0


def output_match(c_out: float, w: float = 2 * np.pi * F0) -> dict:
    q = math.sqrt(R_P_OUT / R_S - 1)
    c_o1 = 1 / (w * R_S * q)
    c_par = c_o1 * q * q / (1 + q * q)
    return dict(c_out=c_out, c_o1=c_o1, l_d=1 / (w * w * (c_out + c_par)), r_p=R_P_OUT)



#: significant digits of the floats in the committed sizing.json: the solver's last bits move with the summation
#: order (BLAS threads, CPU), which would rewrite the committed report on every run; 12 digits keep every figure
#: far beyond what any check reads (the spirals and benches take L_e, L_g, C_x in pH/fF to 4-5 digits)
REPORT_DIGITS = 12


def settled(obj):
    """obj with every float rounded to REPORT_DIGITS significant digits (dicts, lists, tuples followed)."""
    if isinstance(obj, float):
        return float(f"{obj:.{REPORT_DIGITS}g}")
    if isinstance(obj, dict):
        return {k: settled(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [settled(v) for v in obj]
    return obj

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="npn13G2 sweep, eq. 3.1 check and LNA input sizing")
    ap.add_argument("--short", action="store_true", help="CI form: fewer Nx, J_C points and candidates")
    ap.add_argument("--out", type=Path, default=REPORTS, help="where sizing.md/.json and the plot go")
    a = ap.parse_args(argv)
    if a.short:
        pts = sweep(nxs=(1, 4, 10), n_per_decade=6)
        cand_kw = dict(nxs=(8, 10), ms=(2, 3))
    else:
        pts = sweep()
        cand_kw = {}
    stats = [eq31_stats([p for p in pts if p.nx == nx]) for nx in sorted({p.nx for p in pts})]
    # J_C candidates: the flat bottom of NFmin(J_C) of the largest Nx swept, within 0.05 dB of its minimum
    big = sorted((p for p in pts if p.nx == max(p.nx for p in pts)), key=lambda p: p.j_c)
    nmin = min(p.at("nfmin_db") for p in big)
    j_grid = [p.j_c for p in big if p.at("nfmin_db") <= nmin + 0.05]
    i_c_max = lna_current_limit() - I_BIAS_ALLOWANCE
    best, cands = choose(i_c_max, j_grid, **cand_kw)
    tuned, ver = refine(best)
    om = output_match(ver["y22_f0"].imag / (2 * np.pi * F0))
    go = tuned["gamma_opt"]
    nf_v, nfmin_v = nf_290(ver["nf_db_f0"]), nf_290(ver["nfmin_db_f0"])
    out = dict(
        nx=best["nx"], m=best["m"], n_emitters=best["nx"] * best["m"], j_c=best["j_c"] * 1e-9,
        j_c_unit="mA/um^2", i_c=ver["i_c"], i_c_max=i_c_max, vce=VCE, f0=F0,
        nf_reference=f"every NF in dB referred to T0 = {T0:g} K (device at {sweep_temp_c():g} C); *_circuit_t: "
                     "ngspice's figure, source at the circuit temperature",
        nfmin_db=nf_290(best["nfmin_db"]), nfmin_db_circuit_t=best["nfmin_db"], rn=best["rn"],
        gamma_opt=[go.real, go.imag],
        c_pi=best["c_pi"], g_m=best["g_m"],
        hand=dict(l_e=best["l_e"], l_g=best["l_g"], c_x=best["c_x"], nf_est_db=nf_290(best["nf_est_db"])),
        l_e=tuned["l_e"], l_g=tuned["l_g"], c_x=tuned["c_x"], l_d=om["l_d"], c_o1=om["c_o1"], r_p=om["r_p"],
        verify=dict(s11_max_band_db=ver["s11_max_band_db"], nf_db=nf_v, nfmin_db=nfmin_v,
                    nf_minus_nfmin_db=nf_v - nfmin_v, nf_db_circuit_t=ver["nf_db_f0"],
                    nfmin_db_circuit_t=ver["nfmin_db_f0"], s21_db=ver["s21_db_f0"],
                    vbb=ver["vbb"], c_out=om["c_out"]),
        eq31=stats, nf_crosscheck=nf_crosscheck(), form="short" if a.short else "long")
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "sizing.json").write_text(json.dumps(settled(out), indent=1))
    plot_nfmin(pts, a.out / "sizing_nfmin.png")
    (BUILD / "sizing").mkdir(parents=True, exist_ok=True)
    (BUILD / "sizing" / "sweep.json").write_text(json.dumps([asdict(p) for p in pts]))
    (BUILD / "sizing" / "candidates.json").write_text(json.dumps(
        [{k: (v if not isinstance(v, complex) else [v.real, v.imag]) for k, v in c.items()} for c in cands]))
    (a.out / "sizing.md").write_text(sizing_md(out, cands))
    bad = [f"Nx={s['nx']}: {b}" for s in stats for b in eq31_verdict(s)]
    s11 = s11_limit()
    if ver["s11_max_band_db"] > s11:
        bad.append(f"input stage S11 {ver['s11_max_band_db']:.2f} dB > {s11:g} dB in 5.2-5.8 GHz")
    for r in out["nf_crosscheck"]:
        if not (abs(r["nf_ieee_db"] - r["nf_ngspice_db"]) < 1e-3 and abs(r["nf_x_db"] - r["nf_ngspice_db"]) < 1e-3):
            bad.append(f"X-parameter cross-check off at Z_s = {r['z_s']} ohm: {r}")
    if not nf_v - nfmin_v <= 0.5:
        bad.append(f"input stage NF - NFmin = {nf_v - nfmin_v:.3f} dB (referred to 290 K) > 0.5 dB")
    print((a.out / "sizing.md").read_text())
    for b in bad:
        print("sizing: FAIL", b, file=sys.stderr)
    return 1 if bad else 0


def sizing_md(o: dict, cands: list[dict]) -> str:
    v = o["verify"]
    L = ["# LNA input-device sizing (generated by `make sizing`)", "",
         f"Form: {o['form']}. Device model: kit npn13G2 (hbt_typ, {sweep_temp_c():g} C), Vce = {o['vce']} V, "
         "f0 = 5.5 GHz.", "",
         f"**Every NF on this page is in dB referred to T0 = {T0:g} K** (IEEE; source noise at 290 K, device at "
         f"{sweep_temp_c():g} C), except the X-parameter cross-check at the end, which checks the arithmetic against "
         "ngspice at ngspice's own reference (the circuit temperature). ngspice gives NF with the source at the "
         "circuit temperature; otrex.noise.nf_to_t0 refers it: F_290 = 1 + (F_T - 1) T/290.", "",
         "## Eq. (3.1) against ngspice", "",
         "Eq. (3.1) of the LNA thesis (shared/seeds/000_6bebed5b41f6d95b.txt, near line 390) in the form "
         "F = 1 + n/beta + sqrt(2 I_C/V_T (r_b+r_e)(f0^2/f_T^2 + 1/beta) + n^2/beta), I_C = J_C A_E, with "
         "(r_b + r_e) = (rbx + rbi)(4/Nx)^0.95 + re (4/Nx) of the kit model card (sg13g2_hbt_mod.lib; the card "
         "scales base resistance with (4/Nx)^0.95, not 1/Nx), n = the card's nf, f_T = f |h21| at 5.5 GHz and "
         "beta = I_C/I_B from the same ngspice runs. A_E = 0.07 x 0.9 um^2 per emitter (process spec). Like with "
         f"like: eq. (3.1) is evaluated with V_T at {sweep_temp_c():g} C and the source at that temperature, as "
         "ngspice computes, then both columns are referred to 290 K by the same conversion.", "",
         "| Nx | points (below min) | J_C min ngspice | J_C min eq.3.1 | NFmin ngspice min | eq.3.1 min | "
         "ngspice at eq.3.1 min - min | RMS diff | max diff | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for s in o["eq31"]:
        bad = eq31_verdict(s)
        L.append(f"| {s['nx']} | {s['n_points']} ({s['n_below_min']}) | {s['j_min_ngspice']:.2f} | "
                 f"{s['j_min_eq31']:.2f} | {s['nfmin_ngspice_min_db']:.3f} | {s['nfmin_eq31_min_db']:.3f} | "
                 f"{s['ngspice_at_eq31_min_minus_min_db']:.3f} | {s['rms_db']:.3f} | {s['max_abs_db']:.3f} | "
                 f"{'pass' if not bad else 'FAIL: ' + '; '.join(bad)} |")
    L += ["", f"J_C in mA/um^2, NF in dB referred to T0 = {T0:g} K. Limits: 0.05 dB, 0.1 dB, RMS 0.1 dB, max 0.3 dB "
          "(issue 2).", "",
          "![NFmin vs J_C](sizing_nfmin.png)", "",
          "## Input device", "",
          "The minimum of NFmin(J_C) is flat; J_C candidates are the sweep points within 0.05 dB of it. Every "
          f"(Nx, m, J_C) with I_C <= {o['i_c_max'] * 1e3:.1f} mA (LNA limit minus 1 mA for bias and corner "
          "spread) is hand-designed: a base-emitter C_x (the thesis' added C_be, sec. 3.3.3) moves Y_opt by "
          "-j w C_x until R_opt = 50 ohm (a lossless shunt C leaves NFmin, Rn and G_opt alone), then L_e from "
          "eq. (3.5) and L_g from eq. (3.6) with C_pi + C_x. The candidate with the lowest NF estimate (L_g of "
          "Q = 10 in series with the source) wins.", "",
          f"- chosen: **{o['m']} x npn13G2 Nx={o['nx']}** ({o['n_emitters']} emitters), J_C = {o['j_c']:.2f} mA/um^2,"
          f" I_C = {o['i_c'] * 1e3:.2f} mA",
          f"- at 5.5 GHz: NFmin = {o['nfmin_db']:.3f} dB (290 K), Rn = {o['rn']:.1f} ohm (ngspice's, v_n^2/4kT at "
          f"{sweep_temp_c():g} C), Gamma_opt = "
          f"{o['gamma_opt'][0]:.3f} {o['gamma_opt'][1]:+.3f}j (device alone, 50-ohm reference), "
          f"C_pi = {o['c_pi'] * 1e15:.0f} fF, g_m = {o['g_m'] * 1e3:.1f} mS",
          f"- hand values: L_e = {o['hand']['l_e'] * 1e12:.0f} pH (eq. 3.5), L_g = {o['hand']['l_g'] * 1e9:.3f} nH "
          f"(eq. 3.6), C_x = {o['hand']['c_x'] * 1e15:.0f} fF",
          f"- bench-tuned (eqs. 3.5/3.6 omit C_mu, r_pi and the cascode; Nelder-Mead on the ideal-L bench for "
          f"S11 <= -14 dB and NF = NFmin): **L_e = {o['l_e'] * 1e12:.0f} pH, L_g = {o['l_g'] * 1e9:.3f} nH, "
          f"C_x = {o['c_x'] * 1e15:.0f} fF**",
          f"- output (first cut for the LNA block): C_out = {v['c_out'] * 1e15:.1f} fF, R_p = {o['r_p']:.0f} ohm, "
          f"L_d = {o['l_d'] * 1e9:.3f} nH, C_o1 = {o['c_o1'] * 1e15:.0f} fF", "",
          "## Verification on the degenerated cascode input stage (blocks/npn_char/tb_input_stage.spice)", "",
          "| quantity | measured | limit | verdict |", "|---|---|---|---|",
          f"| S11 max over 5.2-5.8 GHz | {v['s11_max_band_db']:.2f} dB | <= {s11_limit():g} dB | "
          f"{'pass' if v['s11_max_band_db'] <= s11_limit() else 'FAIL'} |",
          f"| NF - NFmin at 5.5 GHz (referred to 290 K) | {v['nf_minus_nfmin_db']:.3f} dB (NF {v['nf_db']:.3f}, NFmin "
          f"{v['nfmin_db']:.3f}) | <= 0.5 dB | {'pass' if v['nf_minus_nfmin_db'] <= 0.5 else 'FAIL'} |",
          f"| S21 at 5.5 GHz (50-ohm load, information) | {v['s21_db']:.2f} dB | - | - |", "",
          f"{len(cands)} candidates were evaluated (build/sizing/candidates.json).", "",
          "## X-parameter cross-check against ngspice (npn13G2 Nx=4, I_C = 2 mA, 5.5 GHz)", "",
          "NF at real source impedances: ngspice's own NF (port z0 = Z_s), NF rebuilt from ngspice's NFmin, Rn, "
          "SOpt (eq. 3.3), and NF through the X-parameters of seed 004 (ieee_to_x, then T_e(Gamma_s)). A check of "
          "the arithmetic, so at ngspice's own reference: these NFs are referred to the circuit temperature "
          "(T0 = 300.15 K), not to 290 K.", "",
          "| Z_s (ohm) | NF ngspice (dB) | from NFmin/Rn/SOpt (dB) | via X-parameters (dB) |", "|---|---|---|---|"]
    L += [f"| {r['z_s']:.0f} | {r['nf_ngspice_db']:.6f} | {r['nf_ieee_db']:.6f} | {r['nf_x_db']:.6f} |"
          for r in o["nf_crosscheck"]]
    L += [""]
    return "\n".join(L) + "\n"



# ------------------------------------------------------------------------ X-parameter cross-check (ngspice)
def nf_crosscheck(nx: int = 4, i_c: float = 2e-3, z_sources=(25.0, 50.0, 100.0), temp_k: float = 300.15) -> list[dict]:
    """NF of one device at several real source impedances: ngspice's own NF against NF rebuilt from ngspice's
    NFmin, Rn, SOpt (eq. 3.3 in reflection form) and through the X-parameters of seed 004 (IEEE -> X -> T_e(Gs)).

    ngspice computes noise at the circuit temperature (27 C), so T0 = temp_k here.
    """
    from .noise import db_to_f, f_of_source, f_to_te, ieee_to_x, rn_to_t, te_of_source_x, z_to_gamma
    base = TB_NOISE.read_text().format(nx=nx, ie=f"{i_c:.6e}", vce=VCE)
    ctl = f"sp lin 1 {F0:.4e} {F0:.4e} 1\nwrite sp.raw all\n"
    ref = spice.run("xcheck_z50", base, ctl, expect={"sp": ["nfmin", "rn", "sopt", "s_1_1", "nf"]})
    fmin = float(db_to_f(ref.vec("sp", "nfmin")[0].real))
    rn = float(ref.vec("sp", "rn")[0].real)
    gopt = complex(ref.vec("sp", "sopt")[0])
    s11 = complex(ref.vec("sp", "s_1_1")[0])
    x = ieee_to_x(f_to_te(fmin, temp_k), rn_to_t(rn, 50.0, temp_k), gopt, s11)
    rows = []
    for z in z_sources:
        tb = base.replace("portnum 1 z0 50", f"portnum 1 z0 {z}")
        r = spice.run(f"xcheck_z{int(z)}", tb, ctl, expect={"sp": ["nf"]})
        gs = z_to_gamma(z)
        f_ieee = float(f_of_source(fmin, rn, gopt, gs))
        f_x = 1 + float(te_of_source_x(*x, s11, gs)) / temp_k
        rows.append(dict(z_s=z, nf_ngspice_db=float(r.vec("sp", "nf")[0].real), nf_ieee_db=10 * math.log10(f_ieee),
                         nf_x_db=10 * math.log10(f_x)))
    return rows


if __name__ == "__main__":
    sys.exit(main())
