"""Inductance of a drawn spiral: Greenhouse self-inductance of every straight segment of the drawn centre-line path
plus Grover mutual inductance between every pair of parallel segments (seed 002, sec. 2.4, eqs. 2.1 and 2.3-2.7 -
see shared/seeds/002_e9b3f17c4c0a57ee.txt from line 245). Cross-checks: the current-sheet / modified-Wheeler
expression of seed 000 eq. 3.7 (shared/seeds/000_6bebed5b41f6d95b.txt line 483) and the estimate field of
the kit's inductor2 PCell (read by instantiating it, nothing of its code used).

Segments at 45 degrees to each other do not couple in this method (cos 45 weighting is dropped, as in
Greenhouse's original treatment of orthogonal segments); 45-degree diagonals couple with parallel diagonals.
"""
from __future__ import annotations

import math
from functools import lru_cache

import numpy as np

MU0 = 4e-7 * math.pi
T_TM2 = 3.0e-6  # TopMetal2 thickness, m (parasitics/itf/sg13g2_typ.itf line 25)
EPS0 = 8.854187817e-12


def self_l(l: float, w: float, t: float) -> float:
    """Greenhouse self-inductance of a straight rectangular bar (seed 002 eq. 2.1), SI units in/out."""
    # eq. 2.1 is in uH with lengths in cm: L = 0.002 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)]
    lcm = l * 100
    return 0.002 * lcm * (math.log(2 * l / (w + t)) + 0.50049 + (w + t) / (3 * l)) * 1e-6


def _mc(l: float, r: float) -> float:
    """Grover mutual inductance of two equal parallel filaments of length l at distance r (eq. 2.3), SI."""
    if l <= 0:
        return 0.0
    q = l / r
    return MU0 / (2 * math.pi) * l * (math.log(q + math.sqrt(1 + q * q)) - math.sqrt(1 + 1 / (q * q)) + 1 / q)


def mutual_parallel(a0: float, a1: float, b0: float, b1: float, r: float) -> float:
    """Mutual inductance of two parallel filaments at distance r, spanning [a0,a1] and [b0,b1] along their common
    direction (both oriented positively). General offset form built from eq. 2.3 by the same linear combination
    that gives eqs. 2.4-2.6 (F(x) = Mc(x, r) evaluated at the four end-to-end distances)."""
    def F(x):
        x = abs(x)
        return _mc(x, r) if x > 0 else 0.0
    return 0.5 * (F(a1 - b0) + F(a0 - b1) - F(a1 - b1) - F(a0 - b0))


_GL_X, _GL_W = np.polynomial.legendre.leggauss(24)


def _neumann(s1, s2) -> float:
    """Mutual inductance of two straight filaments at an angle, M = mu0/4pi * integral dl1.dl2 / r
    (Gauss-Legendre, 24 x 24 points; the endpoint singularity of touching pairs is integrable)."""
    p0, p1, q0, q1 = s1[:2], s1[2:], s2[:2], s2[2:]
    t = (_GL_X + 1) / 2
    a = p0[None, :] + (p1 - p0)[None, :] * t[:, None]
    b = q0[None, :] + (q1 - q0)[None, :] * t[:, None]
    r = np.linalg.norm(a[:, None, :] - b[None, :, :], axis=2)
    wts = np.outer(_GL_W, _GL_W) / 4
    dl = float(np.dot(p1 - p0, q1 - q0))
    return MU0 / (4 * math.pi) * dl * float(np.sum(wts / r))


def greenhouse(segments, w: float, t: float = T_TM2) -> dict:
    """Total inductance (H) of the centre-line path: sum of self terms + signed mutual terms of parallel
    segment pairs. `segments` are (x0, y0, x1, y1) in um; w in um."""
    segs = [np.array(s, dtype=float) * 1e-6 for s in segments]
    wm = w * 1e-6
    ls = 0.0
    dirs, lens = [], []
    for s in segs:
        v = s[2:] - s[:2]
        ln = float(np.hypot(*v))
        lens.append(ln)
        dirs.append(v / ln)
        ls += self_l(ln, wm, t)
    m = 0.0
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            c = float(np.dot(dirs[i], dirs[j]))
            if abs(abs(c) - 1) > 1e-6:
                if abs(c) > 1e-9:  # 45-degree pairs: Neumann double integral (perpendicular pairs give 0)
                    m += 2 * _neumann(segs[i], segs[j])
                continue
            u = dirs[i]
            nrm = np.array([-u[1], u[0]])
            r = abs(float(np.dot(segs[j][:2] - segs[i][:2], nrm)))
            a0, a1 = float(np.dot(segs[i][:2], u)), float(np.dot(segs[i][2:], u))
            b0, b1 = float(np.dot(segs[j][:2], u)), float(np.dot(segs[j][2:], u))
            sign = 1.0
            if b1 < b0:
                b0, b1, sign = b1, b0, -1.0
            if r < 1e-12:  # collinear: eq. 2.7 form (filaments on one axis)
                gap = max(b0 - a1, a0 - b1)
                if gap <= 0:
                    continue
                l1, l2 = a1 - a0, b1 - b0
                f = lambda x: x * math.log(x) if x > 0 else 0.0  # noqa: E731
                mm = MU0 / (4 * math.pi) * (f(l1 + l2 + gap) - f(l1 + gap) - f(l2 + gap) + f(gap))
            else:
                mm = mutual_parallel(a0, a1, b0, b1, r)
            m += 2 * sign * mm
    return {"L": ls + m, "L_self": ls, "M": m, "length": sum(lens) * 1e6}


def current_sheet(d_out: float, d_in: float, n: float) -> float:
    """Seed 000 eq. 3.7 (coefficients 2.34 and 2.75 as printed there, i.e. the square-spiral set), um in, H out."""
    davg = 0.5 * (d_out + d_in) * 1e-6
    psi = (d_out - d_in) / (d_out + d_in)
    return 2.34 * MU0 * n * n * davg / (1 + 2.75 * psi)


def kit_pcell_estimate(w: float, s: float, d: float, n: int) -> dict:
    """Instantiate the kit's inductor2 PCell with these w, s, d (um), nr_r and read its 'lEstim' parameter.
    Returns {'lEstim': str, 'value_H': float|None}."""
    import sys
    import klayout.db as kdb
    from .. import kit as _kit
    py = _kit.kit() / "libs.tech/klayout/python"
    for p in (py, py / "pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    import contextlib
    import io
    with contextlib.redirect_stdout(io.StringIO()):
        import sg13g2_pycell_lib  # noqa: F401  (registers library SG13_dev)
    ly = kdb.Layout()
    ly.technology_name = "sg13g2"
    cell = ly.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": int(n)})
    if cell is None:
        raise RuntimeError("kit PCell inductor2 could not be instantiated from library SG13_dev")
    est = str(cell.pcell_parameters_by_name().get("lEstim"))
    return {"lEstim": est, "value_H": _si(est)}


def _si(text: str):
    import re
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnumkM]?)H?\s*", text or "")
    if not m:
        return None
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "": 1.0}[m.group(2)]
    return float(m.group(1)) * mult


# ------------------------------------------------------------------------------------------- hand values (issue 14)
TAN225 = math.tan(math.pi / 8)


def octagon_perimeter(d_flats: float) -> float:
    """Perimeter of a regular octagon of width `d_flats` across flats (same unit)."""
    return 8 * d_flats * TAN225


def modified_wheeler_octagon(d_out: float, d_in: float, n: float) -> float:
    """Modified Wheeler expression with the octagonal coefficients K1 = 2.25, K2 = 3.55 (Mohan et al., IEEE JSSC
    34(10), 1999, Table 1): L = K1 mu0 n^2 d_avg / (1 + K2 rho), rho = (d_out - d_in) / (d_out + d_in). um in, H out."""
    davg = 0.5 * (d_out + d_in) * 1e-6
    rho = (d_out - d_in) / (d_out + d_in)
    return 2.25 * MU0 * n * n * davg / (1 + 3.55 * rho)


def current_sheet_octagon(d_out: float, d_in: float, n: float) -> float:
    """Current-sheet expression with the octagonal coefficients c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19 (Mohan et
    al. 1999, Table 2): L = mu0 n^2 d_avg c1 / 2 (ln(c2/rho) + c3 rho + c4 rho^2). um in, H out."""
    davg = 0.5 * (d_out + d_in) * 1e-6
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * n * n * davg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho * rho)


def loop_inductance(d_flats_centre: float, w: float, t: float = T_TM2 * 1e6) -> float:
    """One flat loop: a circle of the octagon's area (radius 0.5135 x the centre-line width across flats), strip of
    geometric mean distance 0.2235 (w + t): L = mu0 R (ln(8 R / GMD) - 2). um in, H out. The hand value for a
    one-turn coil, where the fitted multi-turn expressions above are outside their data."""
    r = d_flats_centre * math.sqrt(2 * (math.sqrt(2) - 1) / math.pi) * 1e-6
    gmd = 0.2235 * (w + t) * 1e-6
    return MU0 * r * (math.log(8 * r / gmd) - 2)


def slab_skin_ratio(f: float, rsh: float, t_um: float) -> float:
    """R_ac / R_dc of a flat conductor of thickness t with the current on both faces (the exact one-dimensional
    solution, a strip much wider than thick, no edge or proximity crowding): Re[(1+j) x coth((1+j) x)], x = t/2delta.
    A lower bound for a coil's strip."""
    from .stack import skin_depth
    if f <= 0:
        return 1.0
    x = t_um * 1e-6 / (2 * skin_depth(rsh, t_um, f))
    z = (1 + 1j) * x
    return float(np.real(z / np.tanh(z)))


def one_face_ratio(f: float, rsh: float, t_um: float) -> float:
    """R_ac / R_dc with the current pushed to one face of the strip (the common spiral hand model: effective thickness
    delta (1 - exp(-t/delta))): the current-crowding bound - the coil's own field drives the current to the face
    nearest the neighbouring turns and the substrate. An upper bound for a coil's strip."""
    from .stack import skin_depth
    if f <= 0:
        return 1.0
    d = skin_depth(rsh, t_um, f)
    t = t_um * 1e-6
    return max(1.0, t / (d * (1 - math.exp(-t / d))))


def crowding_onset(w_um: float, s_um: float, rsh: float) -> float:
    """Frequency (Hz) above which current crowding between turns raises R (Kuhn & Ibrahim, IEEE T-MTT 49(1), 2001):
    f_crit = 3.1 (w + s) R_sheet / (2 pi mu0 w^2)."""
    return 3.1 * (w_um + s_um) * 1e-6 * rsh / (2 * math.pi * MU0 * (w_um * 1e-6) ** 2)


def _graded(length: float, n: int, d0: float) -> np.ndarray:
    """Cell edges across `length`: n cells, geometric from d0 at both faces (the skin layers) to the middle."""
    half = max(1, n // 2)
    if d0 * half >= length / 2:
        cells = np.full(half, length / 2 / half)
    else:
        lo, hi = 1.0 + 1e-9, 4.0
        for _ in range(80):
            r = (lo + hi) / 2
            if d0 * (r ** half - 1) / (r - 1) > length / 2:
                hi = r
            else:
                lo = r
        cells = d0 * r ** np.arange(half)
        cells *= (length / 2) / cells.sum()
    e = np.concatenate([[0.0], np.cumsum(cells)])
    return np.concatenate([e, length - e[::-1][1:]])


#: filaments of one strip's cross-section (across the width, through the thickness) in section_ratio
SECTION_NX, SECTION_NY = 24, 10


@lru_cache(maxsize=4096)
def section_impedance(f: float, n: int, w_um: float, s_um: float, t_um: float, rsh: float) -> complex:
    """Internal impedance of the coil's cross-section over its DC resistance: n parallel strips (w x t, spacing s) in
    series, each carrying the same current, solved as a 2-D filament problem (each strip cut into SECTION_NX x
    SECTION_NY filaments graded to the skin depth; per-length partial inductance -mu0/2pi ln d, self terms with the
    rectangle's geometric mean distance; one current per strip). Gives the skin effect and the proximity (current-
    crowding) effect of the neighbouring turns together. Returns Z/R_dc per unit length (complex; Re = R_ac/R_dc)."""
    from .stack import skin_depth
    rho = rsh * t_um * 1e-6
    if f <= 0:
        return complex(1.0, 0.0)
    dl = skin_depth(rsh, t_um, f) * 1e6
    ex = _graded(w_um, SECTION_NX, min(w_um / SECTION_NX, dl / 3))
    ey = _graded(t_um, SECTION_NY, min(t_um / SECTION_NY, dl / 3))
    cx, cw = (ex[:-1] + ex[1:]) / 2, np.diff(ex)
    cy, ch = (ey[:-1] + ey[1:]) / 2, np.diff(ey)
    X, Y = np.meshgrid(cx, cy, indexing="ij")
    Wd, Hd = np.meshgrid(cw, ch, indexing="ij")
    xs = np.concatenate([X.ravel() + k * (w_um + s_um) for k in range(n)])
    ys = np.tile(Y.ravel(), n)
    ws, hs = np.tile(Wd.ravel(), n), np.tile(Hd.ravel(), n)
    strip = np.repeat(np.arange(n), X.size)
    N = xs.size
    d = np.hypot(xs[:, None] - xs[None, :], ys[:, None] - ys[None, :])
    np.fill_diagonal(d, 0.2235 * (ws + hs))
    Lm = -MU0 / (2 * math.pi) * np.log(d * 1e-6)
    Z = 1j * 2 * math.pi * f * Lm
    Z[np.diag_indices(N)] += rho / (ws * hs * 1e-12)
    B = np.zeros((N, n))
    B[np.arange(N), strip] = 1.0
    A = np.block([[Z, -B], [B.T, np.zeros((n, n))]])
    rhs = np.concatenate([np.zeros(N), np.ones(n)])
    x = np.linalg.solve(A, rhs)
    v = x[N:]                                  # voltage drop per length of each strip at 1 A
    rdc = n * rho / (w_um * t_um * 1e-12)
    # the constant of the log kernel cancels in R but not in the reactance: report the reactance relative to DC
    return complex(float(np.real(v.sum())) / rdc, float(np.imag(v.sum())) / rdc)


def section_ratio(f: float, n: int, w_um: float, s_um: float, t_um: float, rsh: float) -> float:
    """R_ac / R_dc of the coil's cross-section (section_impedance): skin plus proximity of n turns."""
    return section_impedance(round(f, 3), int(n), float(w_um), float(s_um), float(t_um), float(rsh)).real


def sakurai_line_c(w_um: float, h_um: float, t_um: float, er: float) -> float:
    """Capacitance per metre of a line over a ground plane (Sakurai & Tamaru, IEEE T-ED 30(2), 1983):
    C = eps [1.15 (w/h) + 2.80 (t/h)^0.222] - plate and fringe together."""
    return EPS0 * er * (1.15 * w_um / h_um + 2.80 * (t_um / h_um) ** 0.222)


def disc_spreading(rho: float, area_m2: float) -> float:
    """Spreading resistance of a disc electrode of this area on a half-space: rho / (4 a)."""
    return rho / (4 * math.sqrt(area_m2 / math.pi))


def ring_spreading(rho: float, r_mean_m: float, width_m: float) -> float:
    """Spreading resistance of a thin ring electrode (mean radius r, width w) on a half-space: twice the full-space
    value rho eps / C_ring with C_ring = 4 pi^2 eps r / ln(32 r / w) (thin ring, equivalent wire radius w/4):
    R = rho ln(32 r / w) / (2 pi^2 r)."""
    return rho * math.log(32 * r_mean_m / width_m) / (2 * math.pi ** 2 * r_mean_m)
