"""Lumped model of a drawn spiral: a kit-independent ngspice subcircuit of our own, after the equivalent circuit of
seed 003 Fig. 6 (shared/seeds/003_0b06d9f2336e5954.txt line 75), extended for issue 14 with a frequency-dependent
series resistance, temperature, RC corners, fringe capacitance and a capacitive substrate:

    a --[Rs]--[Rs1 || Ls1]--[Rs2 || Ls2]--[Rv]--[Ls]-- b      Cf from a to b
    a --[Cp1]-- s1 --[Rp1 || Csub1]-- sub                    b --[Cp2]-- s2 --[Rp2 || Csub2]-- sub

Values, all from the drawn geometry and the kit (otrex/spiral/stack.py holds the process-spec figures and cites them):
  * L (at DC): Greenhouse + Grover on the drawn centre-line path (calc.greenhouse) - uniform current, the DC value.
  * Series R(f): DC resistance from the sheet resistance of the RC corner's metal level (TopMetal2, TopMetal1
    bridges) and the TopVia2 cuts; its rise with frequency (skin effect and current crowding between the turns)
    from a 2-D filament solution of the winding's cross-section (calc.section_impedance). The metal part is a
    two-branch R-L ladder Rs + (Rs1 || Ls1) + (Rs2 || Ls2) fitted to that R(f) from 0.1 to 20 GHz (FIT_F); the
    ladder's Ls1 + Ls2 is the internal inductance the crowding removes, so Ls = L - Ls1 - Ls2 keeps L at DC.
  * Temperature: tc1 on the ladder's three resistors (the metals' TC1 of the process spec, about TNOM = 27 C), so
    the simulation's own temperature sets R at every corner. With all ladder R scaled by k and the L fixed,
    Z(f) becomes k Z(f/k) - exactly how a conductor's internal impedance scales with its resistivity (the skin
    depth goes as sqrt(rho/f)) - so one tc1 carries DC and skin/crowding alike. The vias (Rv) get no tc1: the
    process spec lists none.
  * RC corner (spec/corners.toml [rc.*], paired with the device corner there): sheet and via resistance at the R
    level, capacitances times the C level's factor (stack.c_factor; TopMetal1-TopMetal2 overlap: CATOPMET2).
  * Cp1 + Cp2: TopMetal2 to substrate, plate + fringe: the plate over the ITF's 11.23 um under TopMetal2
    (stack.stack_below: oxTopMetal1 4.8, ox5 1.34, ox4..ox2 3 x 1.03, ox1 0.92, dummyOx 0.64, nitride 0.04, fox
    0.4 um) on the metal area; Magic's TopMetal2 fringe (31.175 aF/um per edge, kit extract tech) on the winding's
    outer and inner outline; the gaps between turns fill like plate while narrow and like two free edges while
    wide: per gap length 2 c_edge (1 - exp(-s c_area / 2 c_edge)). Half at each end.
  * Cf: the TopMetal1 underpass under the turns it crosses (Magic's TopMetal2-over-TopMetal1 area and both edges'
    fringe) plus the turn-to-turn sidewall capacitance (Magic's TopMetal2 sidewall, cap / (s + offset)) weighted by
    the voltage between neighbouring turns: (n - 1) gaps at V/n each store the energy of sum C_gap / n^2 across a-b.
  * Substrate: Rp = spreading resistance of a disc of half the coil's metal area into silicon of 50 ohm cm
    (rho / 4a), in parallel with Csub = rho eps_Si / Rp (for a homogeneous substrate R C = rho eps whatever the
    electrode's shape): above f = 1 / (2 pi rho eps_Si) = 3.0 GHz the silicon is a capacitor, not a resistor.
Q(f) and the self-resonance are computed by ngspice from Z11 (simulate).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, asdict, field

import numpy as np

from . import calc
from . import stack as _stack
from .calc import greenhouse
from .geometry import Plan, centerline_segments

EPS0 = _stack.EPS0
MU0 = 4e-7 * math.pi
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
TM2_T, TM1_T = _stack.T_TM2_UM * 1e-6, _stack.T_TM1_UM * 1e-6
RHO_SUB = _stack.RHO_SUB[1]
#: frequencies of the ladder fit (Hz): 0.1 to 20 GHz, log-spaced, and the model frequency f0 (weighted FIT_F0_WEIGHT)
FIT_F = tuple(float(f) for f in np.geomspace(0.1e9, 20e9, 13))
FIT_F0_WEIGHT = 3.0
#: the ladder must follow the cross-section's R(f) within this over FIT_F (the fit is refused past it)
LADDER_TOL = 0.03


class ModelError(ValueError):
    pass


@dataclass
class Model:
    L: float            # H, at DC (Greenhouse)
    Rs: float           # ohm, series R at f0 (ladder + vias), the RC corner at 27 C
    Rdc: float          # ohm, series R at DC (metal + vias)
    Cp1: float
    Cp2: float
    Cf: float
    Rp1: float
    Rp2: float
    f0: float
    length_um: float
    area_um2: float
    rc: str = "typ"
    r_level: str = "typ"
    c_level: str = "typ"
    R_metal_dc: float = 0.0
    R_via: float = 0.0
    R_tm2_dc: float = 0.0
    R_tm1_dc: float = 0.0
    tc1: float = 0.0
    ladder: tuple = ()          # (R1, L1, R2, L2)
    ladder_err: float = 0.0     # largest |R_ladder / R_section - 1| over FIT_F
    L0: float = 0.0             # series L of the ladder (L at infinite frequency)
    L_f0: float = 0.0           # series-branch L at f0
    Csub1: float = 0.0
    Csub2: float = 0.0
    C_plate: float = 0.0
    C_fringe: float = 0.0
    C_gap: float = 0.0
    Cf_overlap: float = 0.0
    Cf_turns: float = 0.0
    geo: dict = field(default_factory=dict)   # outline perimeters, gap lengths (um) for the closed-form checks

    def as_dict(self):
        return asdict(self)


def skin_factor(f: float, rsh: float, t: float) -> float:
    """Former model's skin factor (current on both faces, effective thickness 2 delta (1 - exp(-t / 2 delta)));
    kept for comparison in the report."""
    rho = rsh * t
    delta = math.sqrt(rho / (math.pi * f * MU0))
    teff = 2 * delta * (1 - math.exp(-t / (2 * delta)))
    return max(1.0, t / teff)


def _via_count(box, w_nm):
    from .geometry import TV2, TV2_S, TV2_ENC
    pitch = TV2 + TV2_S
    n = (w_nm - 2 * TV2_ENC + TV2_S) // pitch
    return max(1, n) ** 2


def _oct_perimeter(A: float, K: float) -> float:
    """Perimeter of the drawn octagon of apothem A and diagonal constant K (x + y = K on the 45-degree sides)."""
    return 8 * (K - A) + 4 * math.sqrt(2) * (2 * A - K)


def outline(pl: Plan) -> dict:
    """Outer and inner outline perimeter of the winding and the length of each gap between turns (um)."""
    n = pl.npieces
    p_out = _oct_perimeter(pl.A_o[0], pl.K_o[0]) / 1000
    p_in = _oct_perimeter(pl.A_i[-1], pl.K_i[-1]) / 1000
    gaps = []
    for k in range(n - 1):
        g = _oct_perimeter((pl.A_i[k] + pl.A_o[k + 1]) / 2, (pl.K_i[k] + pl.K_o[k + 1]) / 2) / 1000
        gaps.append(g * (0.5 if pl.half and k == n - 2 else 1.0))
    return {"p_outer": p_out, "p_inner": p_in * (0.5 if pl.half else 1.0), "gaps": gaps}


def inductance(pl: Plan) -> dict:
    """Greenhouse/Grover inductance of the drawn path (calc.greenhouse): {'L', 'length', ...}."""
    return greenhouse(centerline_segments(pl), pl.w / 1000)


def section_r(f: float, pl: Plan, rsh_tm2: float, rsh_tm1: float, r_tm2: float, r_tm1: float) -> float:
    """Metal series resistance at f (ohm): TopMetal2 winding with its turns' crowding, TopMetal1 pieces alone."""
    w, s = pl.w / 1000, pl.s / 1000
    r = r_tm2 * calc.section_ratio(f, pl.npieces, w, s, _stack.T_TM2_UM, rsh_tm2)
    if r_tm1 > 0:
        r += r_tm1 * calc.section_ratio(f, 1, w, s, _stack.T_TM1_UM, rsh_tm1)
    return r


def ladder_z(f, rdc: float, lad: tuple) -> np.ndarray:
    """Impedance of the ladder's resistive part Rs + (Rs1 || Ls1) + (Rs2 || Ls2) (no series Ls)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z = np.full(w.shape, rdc, dtype=complex)
    for R, Lk in ((lad[0], lad[1]), (lad[2], lad[3])):
        z = z + R * 1j * w * Lk / (R + 1j * w * Lk)
    return z


def fit_ladder(r_of_f, rdc: float, f0: float) -> tuple[tuple, float]:
    """(R1, L1, R2, L2) of the two branches so that Re(ladder) follows r_of_f (ohm) over FIT_F and f0; returns the
    ladder and its largest relative error over those frequencies."""
    from scipy.optimize import least_squares
    F = np.array(sorted(set(FIT_F) | {float(f0)}))
    target = np.array([r_of_f(f) for f in F]) / rdc
    wgt = np.where(np.isclose(F, f0), FIT_F0_WEIGHT, 1.0)

    def lad(p):
        R1, t1, R2, t2 = np.exp(p)
        return (R1 * rdc, t1 * R1 * rdc, R2 * rdc, t2 * R2 * rdc)

    def res(p):
        return wgt * (ladder_z(F, rdc, lad(p)).real / rdc / target - 1)
    p0 = np.log([0.5, 1 / (2 * math.pi * 2e9), 2.5, 1 / (2 * math.pi * 15e9)])
    sol = least_squares(res, p0, method="lm", max_nfev=2000)
    out = lad(sol.x)
    err = float(np.max(np.abs(ladder_z(F, rdc, out).real / rdc / target - 1)))
    if not all(math.isfinite(v) and v > 0 for v in out):
        raise ModelError(f"ladder fit gave non-physical elements {out}")
    return out, err


def ladder_ok(err: float) -> bool:
    """The ladder's largest relative error over FIT_F is within LADDER_TOL."""
    return err <= LADDER_TOL


def values(pl: Plan, tm1_boxes, f0: float = 5.5e9, rho_sub: float = RHO_SUB, rc: _stack.RC | None = None,
           ladder: bool = True) -> Model:
    """The model of a drawn spiral at RC corner `rc` (default: typical). ladder=False skips the ladder fit (the
    design search ranks by R at f0 only)."""
    rc = rc or _stack.RC("typ", "typ", "typ")
    gh = inductance(pl)
    w_m = pl.w * 1e-9
    rsh2, rsh1 = _stack.sheet("TopMetal2", rc.r), _stack.sheet("TopMetal1", rc.r)
    # TopMetal2 length: path minus the bridges' vertical parts (on TopMetal1)
    tm1_len = sum(abs(b[3] - b[1]) for b in tm1_boxes) * 1e-9
    tm2_len = max(gh["length"] * 1e-6 - sum(abs(b[3] - b[1]) for b in tm1_boxes[:-1]) * 1e-9, 0)
    r_tm2 = rsh2 * tm2_len / w_m
    r_tm1 = rsh1 * tm1_len / w_m
    nv = _via_count(None, pl.w)
    r_via = 2 * len(tm1_boxes) * _stack.via("TopVia2", rc.r) / nv
    r_metal = r_tm2 + r_tm1
    tc1 = (r_tm2 * _stack.TC1["TopMetal2"] + r_tm1 * _stack.TC1["TopMetal1"]) / r_metal

    def r_of_f(f):
        return section_r(f, pl, rsh2, rsh1, r_tm2, r_tm1)
    if ladder:
        lad, err = fit_ladder(r_of_f, r_metal, f0)
        if not ladder_ok(err):
            raise ModelError(f"the R-L ladder follows the coil's R(f) only within {err:.1%} (> {LADDER_TOL:.0%})")
        z0 = complex(ladder_z([f0], r_metal, lad)[0])
        L0 = gh["L"] - lad[1] - lad[3]
        if L0 <= 0:
            raise ModelError(f"ladder internal inductance {lad[1] + lad[3]:.3g} H exceeds L {gh['L']:.3g} H")
        rs_f0 = z0.real + r_via
        L_f0 = L0 + z0.imag / (2 * math.pi * f0)
    else:
        lad, err, L0, L_f0 = (), 0.0, gh["L"], gh["L"]
        rs_f0 = r_of_f(f0) + r_via
    # capacitance to substrate: plate on the metal area + fringe on the outline + filled gaps (see the docstring)
    area = tm2_len * w_m
    h, er = _stack.plate(_stack.stack_below())
    c_area = EPS0 * er / h                       # F/m2 (3.232 aF/um2)
    c_edge = _stack.MAGIC_TM2["perimeter"] * 1e-12   # aF/um -> F/m
    geo = outline(pl)
    s_m = pl.s * 1e-9
    kc = _stack.c_factor(rc.c)
    c_plate = c_area * area * kc
    c_fringe = c_edge * (geo["p_outer"] + geo["p_inner"]) * 1e-6 * kc
    c_gap = 2 * c_edge * (1 - math.exp(-s_m * c_area / (2 * c_edge))) * sum(geo["gaps"]) * 1e-6 * kc
    cox = c_plate + c_fringe + c_gap
    # a-b: underpass crossings (area + both edges' fringe) and the turn-to-turn sidewall, energy-weighted
    ncross = max(pl.npieces - 1, 0)
    mt = _stack.MAGIC_TM2
    wu = pl.w / 1000
    cross = (mt["over_tm1"] * wu * wu + 2 * wu * (mt["fringe_tm2_over_tm1"] + mt["fringe_tm1_under_tm2"])) * 1e-18
    cf_over = ncross * cross * _stack.tm1_tm2_factor(rc.c)
    a_side, b_side = mt["sidewall"]
    c_side = a_side / (pl.s / 1000 + b_side) * 1e-12          # F/m of facing edges
    cf_turns = c_side * sum(geo["gaps"]) * 1e-6 / max(pl.npieces, 1) ** 2 * kc
    a_half = math.sqrt(area / 2 / math.pi)
    rp = rho_sub / (4 * a_half)
    csub = rho_sub * _stack.ER_SI * EPS0 / rp
    return Model(L=gh["L"], Rs=rs_f0, Rdc=r_metal + r_via, Cp1=cox / 2, Cp2=cox / 2, Cf=cf_over + cf_turns,
                 Rp1=rp, Rp2=rp, f0=f0, length_um=gh["length"], area_um2=area * 1e12, rc=rc.name, r_level=rc.r,
                 c_level=rc.c, R_metal_dc=r_metal, R_via=r_via, R_tm2_dc=r_tm2, R_tm1_dc=r_tm1, tc1=tc1,
                 ladder=tuple(lad), ladder_err=err, L0=L0, L_f0=L_f0, Csub1=csub, Csub2=csub, C_plate=c_plate,
                 C_fringe=c_fringe, C_gap=c_gap, Cf_overlap=cf_over, Cf_turns=cf_turns,
                 geo={**geo, "tm2_len_um": tm2_len * 1e6, "tm1_len_um": tm1_len * 1e6, "vias_per_landing": nv})


def subckt(name: str, m: Model, meta: str = "") -> str:
    """SPICE subcircuit `.subckt NAME a b sub` of the lumped model (the only place ideal R/L/C are allowed)."""
    if not m.ladder:
        raise ModelError(f"{name}: model values without the R-L ladder (values(..., ladder=False)) cannot be written")
    R1, L1, R2, L2 = m.ladder
    tc = f"tc1={m.tc1:.6g}"
    lines = [f"* lumped model of spiral {name} (seed 003 Fig. 6 topology + R-L ladder, substrate R||C), "
             "generated by otrex.spiral",
             f"* {meta}" if meta else "*",
             f"* RC corner {m.rc} (metal R {m.r_level}, dielectric C {m.c_level}); R at 27 C, tc1 from the process "
             "spec (the simulation's temperature sets R)",
             f"* R at DC {m.Rdc:.4g} ohm, at f0 = {m.f0 / 1e9:.3g} GHz {m.Rs:.4g} ohm; L at DC {m.L:.5g} H, series L "
             f"at f0 {m.L_f0:.5g} H; ladder fit within {m.ladder_err:.2%} from 0.1 to 20 GHz",
             f".subckt {name} a b sub",
             f"Rs a n1 {m.R_metal_dc:.6g} {tc}",
             f"Rs1 n1 n2 {R1:.6g} {tc}",
             f"Ls1 n1 n2 {L1:.6g}",
             f"Rs2 n2 n3 {R2:.6g} {tc}",
             f"Ls2 n2 n3 {L2:.6g}",
             f"Rv n3 n4 {m.R_via:.6g}",
             f"Ls n4 b {m.L0:.6g}",
             f"Cf a b {m.Cf:.6g}" if m.Cf > 0 else "* Cf = 0 (no crossing)",
             f"Cp1 a s1 {m.Cp1:.6g}",
             f"Rp1 s1 sub {m.Rp1:.6g}",
             f"Csub1 s1 sub {m.Csub1:.6g}",
             f"Cp2 b s2 {m.Cp2:.6g}",
             f"Rp2 s2 sub {m.Rp2:.6g}",
             f"Csub2 s2 sub {m.Csub2:.6g}",
             f".ends {name}", ""]
    return "\n".join(lines)


#: spot frequencies of the Q table (Hz)
Q_SPOTS = (1e9, 2e9, 5.5e9, 10e9, 20e9)


def simulate(name: str, sub_text: str, f0: float = 5.5e9, fmax: float = 100e9, temp: float | None = None) -> dict:
    """Z11 of the subcircuit with port b tied to sub (ground) by ngspice at `temp` (deg C; default the typical
    corner's); Q(f) = Im/Re, SRF at Im(Z11) = 0."""
    import dataclasses
    from .. import spice
    from ..corners import get as _get
    corner = _get("typ")
    tag = ""
    if temp is not None and float(temp) != corner.temp:
        corner = dataclasses.replace(corner, name=f"typ_{temp:g}C", temp=float(temp))
        tag = f"_{temp:g}C".replace("-", "m")
    net = "\n".join([sub_text, f"X1 a 0 0 {name}", "I1 0 a dc 0 ac 1"])
    ctl = "\n".join([f"ac lin 2000 50e6 {fmax:g}", "let zr = real(v(a))", "let zi = imag(v(a))",
                     "write zspiral.raw zr zi",
                     f"ac lin 1 {f0:g} {f0:g}", "let zr0 = real(v(a))", "let zi0 = imag(v(a))",
                     "write z0.raw zr0 zi0",
                     "op", "write zdc.raw v(a)", "quit"])
    # dc: 1 A into a (the ac source's dc is 0; an op with a 1 A dc source gives R at DC)
    net_dc = net.replace("I1 0 a dc 0 ac 1", "I1 0 a dc 1 ac 1")
    r = spice.run(f"spiral_{name}{tag}", net_dc, ctl, corner,
                  expect={"zspiral": ["v(zr)", "v(zi)", "frequency"], "z0": ["v(zr0)", "v(zi0)"], "zdc": ["v(a)"]})
    f = np.real(r.vec("zspiral", "frequency"))
    zr, zi = np.real(r.vec("zspiral", "v(zr)")), np.real(r.vec("zspiral", "v(zi)"))
    q = zi / zr
    zr0, zi0 = float(np.real(r.vec("z0", "v(zr0)"))[0]), float(np.real(r.vec("z0", "v(zi0)"))[0])
    srf = None
    idx = np.where((zi[:-1] > 0) & (zi[1:] <= 0))[0]
    if idx.size:
        i = idx[0]
        srf = float(f[i] - zi[i] * (f[i + 1] - f[i]) / (zi[i + 1] - zi[i]))
    ipk = int(np.argmax(q))
    spots = {f"{fs / 1e9:g}": float(np.interp(fs, f, q)) for fs in Q_SPOTS if fs <= fmax}
    rspots = {f"{fs / 1e9:g}": float(np.interp(fs, f, zr)) for fs in Q_SPOTS if fs <= fmax}
    return {"f": f, "Q": q, "Q_f0": zi0 / zr0, "L_eff_f0": zi0 / (2 * math.pi * f0), "R_f0": zr0,
            "R_dc": float(np.real(r.vec("zdc", "v(a)"))[0]), "srf": srf, "Q_peak": float(q[ipk]),
            "f_Q_peak": float(f[ipk]), "fmax": fmax, "Q_spots": spots, "R_spots": rspots,
            "temp": corner.temp}
