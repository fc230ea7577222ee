"""npn13G2 characterisation and LNA input-device sizing (make sizing).

1. Sweep Nx and J_C at Vce = 1 V with `.sp` donoise at 5.2/5.5/5.8 GHz (blocks/npn_char/tb_npn_noise.spice):
   NFmin, Rn, Gamma_opt, fT, beta, gm, C_pi per point.
2. Evaluate eq. (3.1) of the LNA thesis (seed 000 near line 390) from fT(J_C), beta(J_C) of the same runs and
   (r_b + r_e) of the model card, beside ngspice's NFmin.
3. Pick J_C and Nx of the input device, size L_e (eq. 3.5) and L_g (eq. 3.6), verify on a degenerated input
   stage (blocks/npn_char/tb_input_stage.spice, ideal L in this bench only) and write reports/sizing.{md,json}.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import BLOCKS, BUILD, REPORTS, SPEC_DIR
from . import kit, spice
from .noise import K_B, Q_E, f_to_db, nfmin_eq31

TB_NOISE = BLOCKS / "npn_char" / "tb_npn_noise.spice"
FREQS = (5.2e9, 5.5e9, 5.8e9)
F0 = 5.5e9
#: effective emitter area of one npn13G2 emitter, 0.07 x 0.9 um^2 (SG13G2_os_process_spec.pdf, NPN13G2 rows)
A_E_UNIT = 0.07e-6 * 0.9e-6
VCE = 1.0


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
    fl = " ".join(f"{f:.4e}" for f in FREQS)
    ctl = (f"op\nwrite op.raw i(vic) i(vbb)\n"
           f"sp lin 3 {FREQS[0]:.4e} {FREQS[-1]:.4e} 1\nwrite sp.raw all\n")
    del fl
    return dict(name=f"npn_{tag}", netlist=tb, control=ctl,
                expect={"op": ["i(vic)", "i(vbb)"], "sp": ["nfmin", "rn", "sopt", "nf", "y_1_1", "y_2_1", "y_1_2"]})


def sweep(nxs=(1, 2, 4, 6, 8, 10), n_per_decade: int = 8, i_lo=20e-6, i_hi=3e-3) -> list[Point]:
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


def eq31_db(pts: list[Point], f0: float = F0, temp: float = 300.15, card: dict | None = None) -> np.ndarray:
    """eq. (3.1) for a list of points of one Nx, from the fT and beta those points measured."""
    card = card or model_card()
    out = []
    for p in pts:
        _, db = nfmin_eq31(p.j_c, a_e=p.nx * A_E_UNIT, r_be=r_be(p.nx, card), f0=f0, f_t=p.f_t, beta=p.beta,
                           n=card["nf"], temp=temp)
        out.append(float(db))
    return np.array(out)
