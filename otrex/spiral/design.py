"""Choose a spiral geometry for a target inductance: highest Q at f0 within a stated outer-diameter limit.

Search: integer turns 1..6 (half turns are drawn by the generator, but the kit's LVS extractor mis-measures
spirals whose ports leave on opposite sides, so blocks use integer turns), w 2..20 um, s 2..4 um; for each
(n, w, s) the outer diameter (10 nm grid) is bisected until the calculated L is within 1 % of the target.
Candidates are ranked by the model's wL/Rs at f0 and the best few are simulated in ngspice; the ngspice Q(f0)
picks the winner.
"""
from __future__ import annotations

import math

from .geometry import Geometry, GeometryError, plan, draw
from . import model as _model


def _L(g: Geometry, ladder: bool = False):
    """Model values of a candidate (without the R-L ladder unless asked: the search needs L and R at f0 only)."""
    d = draw(g, "TMP", ring=False)
    return _model.values(d.plan, d.tm1_pieces, ladder=ladder), d


def fit_diameter(L_target: float, n: int, w: float, s: float, dmax: float, f0: float):
    lo, hi = None, dmax
    # smallest diameter that fits
    try:
        m_hi, _ = _L(Geometry(hi, w, s, n))
    except GeometryError:
        return None
    if m_hi.L < L_target * 0.99:
        return None
    lo = 2 * n * (w + s) + 20
    for _ in range(30):
        mid = round((lo + hi) / 2, 2)
        try:
            m, _ = _L(Geometry(mid, w, s, n))
            ok = True
        except GeometryError:
            ok = False
        if not ok or m.L < L_target:
            lo = mid
        else:
            hi = mid
        if hi - lo < 0.05:
            break
    g = Geometry(round(hi, 2) if abs(hi * 100 - round(hi * 100)) < 1e-6 else round(hi, 2), w, s, n)
    # snap to the 10 nm grid
    g = Geometry(round(g.d_out * 100) / 100, w, s, n)
    m, _ = _L(g)
    if abs(m.L / L_target - 1) > 0.02:
        return None
    return g, m


def design(L_target: float, f0: float = 5.5e9, max_outer_diameter: float = 300.0, *, simulate_top: int = 4,
           name: str = "cand", quick: bool = False):
    """Return (geometry, model, sim) of the best candidate; raises ValueError if nothing fits the area."""
    if not (L_target > 0 and math.isfinite(L_target)):
        raise ValueError(f"design: target inductance must be positive, got {L_target!r}")
    cands = []
    ws = (4, 8, 12, 20) if quick else (2, 3, 4, 5, 6, 8, 10, 12, 15, 20)
    ss = (2,) if quick else (2, 3, 4)
    for n in range(1, 5 if quick else 7):
        for w in ws:
            for s in ss:
                r = fit_diameter(L_target, n, float(w), float(s), max_outer_diameter, f0)
                if r:
                    g, m = r
                    cands.append((2 * math.pi * f0 * m.L / m.Rs, g, m))
    if not cands:
        raise ValueError(f"design: no spiral of {L_target * 1e9:.3g} nH fits an outer diameter of "
                         f"{max_outer_diameter} um (1-6 turns, w 2-20 um); raise max_outer_diameter")
    cands.sort(key=lambda c: -c[0])
    best = None
    for i, (_, g, m) in enumerate(cands[:simulate_top]):
        m, _ = _L(g, ladder=True)
        sim = _model.simulate(f"{name}_c{i}", _model.subckt(f"{name}_c{i}", m), f0)
        if sim["srf"] is not None and sim["srf"] < 2 * f0:
            continue  # usable only well below self-resonance
        if best is None or sim["Q_f0"] > best[2]["Q_f0"]:
            best = (g, m, sim)
    if best is None:
        raise ValueError(f"design: every candidate for {L_target * 1e9:.3g} nH resonates below 2 f0")
    return best
