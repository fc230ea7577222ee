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

import numpy as np

MU0 = 4e-7 * math.pi
T_TM2 = 3.0e-6  # TopMetal2 thickness, m (parasitics/itf/sg13g2_typ.itf line 25)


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
