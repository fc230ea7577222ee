"""The LNA's independent check (issue 31): every per-corner figure the LNA bench reports - gain, |S11|, |S22|, |S12|
and NF over 5.2-5.8 GHz, K and mu over 0.1-20 GHz, the supply current - simulated a second time, its own way, and
compared with what the results files say; the gain change over supply and temperature (lna.gain_change); and the
two-tone IIP3 (lna.iip3, issue 36) by a deck, analysis and reading of the check's own (section "IIP3" below).

    python -m otrex.lnacheck [--results build/results] [--only lna,lna_pex]

What is the check's own (nothing of the bench's `.sp` deck, sweeps or reductions):
  deck       blocks/lna/tb_lna_check.spice: the same circuit (the LNA on its real bias cell, the mixer's RF pair on
             vbm, the corner's spiral models) between two explicit 50-ohm Thevenin sources (EMF + series resistor)
  analyses   `.ac` with port 1 driven (VE1 = 1 V, VE2 at rest), then port 2 (alter); `.noise` of v(rfout) against
             VE1 with the load noiseless; the operating point for the current
  grids      N_BAND points over each band row's f_ghz, PER_DECADE per decade over the stability rows' f_ghz: twice
             the bench's density (13 points, 25 per decade), its points every other one of the check's
  post-processing (here): S from the port voltages (S11 = 2 V1/E - 1, S21 = 2 V2/E with port 1 driven; the same
             with the ports exchanged); NF from the output noise over the source's share of it (4 k T R_s |V2/E|^2
             from the .ac run), referred to T0 = 290 K (otrex.noise.nf_to_t0, pinned on a resistor in
             tests/test_noise.py); K and mu from the check's S; each row's worst end by its physics (SENSE, written
             here, not read from spec.toml or the bench): the least gain, K and mu, the greatest |S| and NF.

Compared with build/results/lna.json (the schematic, every corner it holds) and lna_pex.json (the extracted netlist
build/pex/lna/otrex_lna_pex.spice, which must be the netlist those results were measured on: its SHA-1 is in the
results). The reported worst must lie between the check's worst on the bench's points and on all of its own, within
the row's TOLERANCE (compare). A row outside it, a reported figure missing, written twice or NaN, or a simulation
that fails is a failure
(exit 1), printed with row, corner, netlist, reported and independent value. Part of the CI sign-off
(otrex/signoff.py, step lnacheck). Writes build/lnacheck/check.json.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import BLOCKS, BUILD
from . import crosscheck as _cc
from . import spice
from .crosscheck import CheckError, Tolerance, end, message, reported_rows, table  # noqa: F401 (the LNA check's names)
from . import spec as _spec
from .corners import Corner, get as get_corner
from .noise import K_B, kelvin, nf_to_t0

TB = BLOCKS / "lna" / "tb_lna_check.spice"
RESULTS = BUILD / "results"
OUT = BUILD / "lnacheck" / "check.json"
#: the reference impedance of both ports and the EMF of the driven one (V, the sources' ac magnitude in the deck)
Z0 = 50.0
EMF = 1.0
#: points over a band row's f_ghz: 25 (25 MHz apart over 5.2-5.8 GHz) against the bench's 13 (50 MHz apart)
N_BAND = 25
#: points per decade over the stability rows' f_ghz: 50 against the bench's 25 (f_lo x 10^(k/50), up to f_hi)
PER_DECADE = 50
#: the worst end of each row, by its physics: a gain or a stability factor is worst where least, a reflection, a
#: leakage or a noise figure where greatest
SENSE = {"gain": "least", "s11": "greatest", "s22": "greatest", "s12": "greatest", "nf": "greatest",
         "k_min": "least", "mu_min": "least", "iip3": "least"}
BAND_ROWS = ("gain", "s11", "s22", "s12", "nf")
WIDE_ROWS = ("k_min", "mu_min")
ROWS = BAND_ROWS + WIDE_ROWS + ("idd",)
#: the two-tone row, simulated by its own deck (iip3 below); compared beside ROWS
TT_ROW = "iip3"
#: the across-corner row: S21 at its spot frequency, greatest minus least over the supply and temperature points of
#: the long set at typical process (spec/spec.toml: "max - min over supply 1.6-2.0 V and -40..125 C")
ACROSS = "gain_change"
#: the extracted LNA: the results file's bench name and the netlist the sign-off extracted (otrex.pex.run_block
#: publishes the latest as build/pex/<block>/<top>_pex.spice)
PEX_BENCH = "lna_pex"
PEX_NETLIST = BUILD / "pex" / "lna" / "otrex_lna_pex.spice"


#: How far the bench and the check may differ, and why. The two simulate the same circuit by different analyses.
#: Their grids nest: every other point of the check's (25 band points, 50 per decade) is the bench's (13, 25), so
#: compare() holds the reported worst between the check's worst over those points and over all of its points. The
#: measured agreement (blocks/lna/README.md, "Independent check"; schematic at the seven sign-off corners, extracted
#: at its three): on the bench's points gain, |S11|, |S22|, NF, K and mu agree within 1e-6 (dB or relative), |S12|
#: within 3e-4 dB, the current within 1e-6 mA; the check's dense grid reads no band row worse, and K, mu up to 0.5 %
#: lower on the schematic (the minimum of a smooth curve between two points), 20 % lower after extraction (K -1.90
#: against -1.58 at typical: a narrow dip near 2.3 GHz where the extracted input's resistance is negative).
#: What each must catch - the band's other end (min for max), a factor of 2 - sets the upper bound: the least gap
#: between the worst and the best over the band at a sign-off corner is gain 0.95 dB, |S11| 1.12 dB, |S22| 2.40 dB,
#: |S12| 0.098 dB (typical: |S12| is nearly flat in band), NF 0.031 dB (bcs 2.0 V -40 C), K and mu x3 and more;
#: a factor of 2 is 6.02 dB on |S| and gain, 3.01 dB on NF, x2 on K, mu and the current.
TOLERANCE = {
    "gain": Tolerance(0.1, why="0.1 dB: 1/10 of the least worst-to-best gap over the band (0.95 dB), 1000x the "
                               "measured agreement"),
    "s11": Tolerance(0.1, why="as gain (least gap 1.12 dB)"),
    "s22": Tolerance(0.1, why="as gain (least gap 2.40 dB)"),
    "s12": Tolerance(0.03, why="0.03 dB: |S12| moves only 0.10-0.37 dB over the band, so a min-for-max slip moves "
                               "the row by no more than that; 100x the measured agreement"),
    "nf": Tolerance(0.01, why="0.01 dB: NF moves only 0.03-0.14 dB over the band, so a min-for-max slip moves the "
                              "row by no more than that; .noise's output noise and .sp's noise correlation matrix "
                              "agree to 1e-5 dB"),
    "k_min": Tolerance(0.02, 0.03, why="3 % (0.02 near 0): a factor of 2 and the sweep's other end (K > 20 where "
                                       "the bench's minimum is; 1e5 and more at 0.1 GHz) lie far outside"),
    "mu_min": Tolerance(0.02, 0.03, why="as k_min"),
    "idd": Tolerance(0.005, 0.01, why="1 % (5 uA): the same operating point from another deck, the LNA's own supply "
                                      "and its bias branches"),
    "iip3": Tolerance(0.2, why="0.2 dB: the worse IM3 product is the figure and the two products lie 1.08 dB apart "
                              "or more at the sign-off corners (bcs 2.0 V -40 C), so the better one (the min-for-max "
                              "slip) is 5x the tolerance away; a factor of 2 in the figure is 3.01 dB, in the IM3 "
                              "power it rests on 1.5 dB; measured agreement: blocks/lna/README.md"),
    "gain_change": Tolerance(0.02, why="0.02 dB: S21 at one frequency, the same frequency in both, agrees to 1e-6 dB "
                                       "at each point; the spread is 1.7-2.5 dB, so least-for-greatest (a negative "
                                       "change) or a factor of 2 is far outside"),
}


# ------------------------------------------------------------------------------------------------ reductions
def grid(rows) -> tuple:
    """The one frequency condition (Hz) of `rows` (spec/spec.toml f_ghz); CheckError when they differ."""
    b = {_spec.frequencies("lna", n) for n in rows}
    if len(b) != 1:
        raise CheckError(f"rows {rows} have different bands {sorted(b)}: the check sweeps one band for them")
    return b.pop()


# ------------------------------------------------------------------------------------------------ simulation
def netlist(c: Corner, block_text: str | None = None) -> str:
    """The check's deck body at corner c: the corner's spiral models, the LNA (or `block_text`, e.g. the extracted
    netlist), the bias cell, tb_lna_check.spice; the operating-point starts of the bias cell and the thermal nodes."""
    from .benches import bias as _bias
    from .benches import include
    from .benches import lna as _lna
    deck = "\n".join([_lna.spiral_includes(c), block_text if block_text is not None else include("lna"),
                      include("bias"), TB.read_text().format(vbm_load=_bias.TB_VBM.read_text())])
    return "\n".join([deck, _bias.nodeset(c, "xbias"), spice.thermal_nodeset(deck)])


def wide_points() -> np.ndarray:
    """The stability sweep: f_lo x 10^(k / PER_DECADE), k = 0, 1, ... up to f_hi (the stability rows' f_ghz)."""
    fw = grid(WIDE_ROWS)
    n = math.floor(math.log10(fw[1] / fw[0]) * PER_DECADE + 1e-9)
    return fw[0] * 10 ** (np.arange(n + 1) / PER_DECADE)


def control() -> str:
    from .benches import lna as _lna
    fb, fw = grid(BAND_ROWS), wide_points()
    band = f"lin {N_BAND} {fb[0]:.6e} {fb[1]:.6e}"
    # ngspice's `ac dec` spreads its points to end on the stop frequency: stopping on the grid's last point (nudged up
    # by 1e-9, so that the point count does not round down) keeps them on f_lo x 10^(k / PER_DECADE)
    wide = f"dec {PER_DECADE} {fw[0]:.12e} {fw[-1] * (1 + 1e-9):.12e}"
    return f"""op
let idd_replica = {_lna.LNA_BIAS_BRANCHES}
write op.raw i(vdd) idd_replica
noise v(rfout) ve1 {band}
setplot noise1
write noise.raw onoise_spectrum
ac {band}
write p1band.raw v(rfin) v(rfout)
ac {wide}
write p1wide.raw v(rfin) v(rfout)
alter @ve1[acmag]=0
alter @ve2[acmag]={EMF:g}
ac {band}
write p2band.raw v(rfin) v(rfout)
ac {wide}
write p2wide.raw v(rfin) v(rfout)
"""


def s_from_ports(p1: tuple, p2: tuple) -> np.ndarray:
    """S (n x 2 x 2) from the port voltages (V1, V2) with port 1 driven (p1) and with port 2 driven (p2), each from an
    EMF of EMF volts behind Z0: incident wave E / (2 sqrt Z0), reflected (2 V - E) / (2 sqrt Z0) at the driven port,
    2 V / (2 sqrt Z0) at the other."""
    v1a, v2a = (np.asarray(v) for v in p1)
    v1b, v2b = (np.asarray(v) for v in p2)
    s = np.empty((len(v1a), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1a / EMF - 1
    s[:, 1, 0] = 2 * v2a / EMF
    s[:, 0, 1] = 2 * v1b / EMF
    s[:, 1, 1] = 2 * v2b / EMF - 1
    return s


def rollett(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Rollett's K and the Edwards-Sinsky mu (the input-side form) of S (n x 2 x 2)."""
    a, b, c, d = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    det = a * d - b * c
    loop = np.abs(b * c)
    k = (1 - np.abs(a) ** 2 - np.abs(d) ** 2 + np.abs(det) ** 2) / (2 * loop)
    mu = (1 - np.abs(a) ** 2) / (np.abs(d - det * np.conj(a)) + loop)
    return k, mu


def noise_figure(onoise: np.ndarray, h21: np.ndarray, temp_c: float) -> np.ndarray:
    """NF (dB, referred to 290 K) from the output noise density (V/sqrt(Hz), the load noiseless) and the voltage
    gain from the source EMF to the output: F_T = onoise^2 / (4 k T R_s |h21|^2), the source's own noise at the
    circuit temperature T being the denominator."""
    f_t = np.abs(onoise) ** 2 / (4 * K_B * float(kelvin(temp_c)) * Z0 * np.abs(h21) ** 2)
    return np.asarray(nf_to_t0(10 * np.log10(f_t), temp_c), dtype=float)


def simulate(c: Corner, block_text: str | None = None, tag: str = "") -> dict:
    """The check's simulation at one corner -> {f_band, s_band, nf_band, f_wide, s_wide, k, mu, idd_ma}."""
    if block_text is not None and not tag:
        tag = "_m" + hashlib.sha1(block_text.encode()).hexdigest()[:8]
    v = ["v(rfin)", "v(rfout)"]
    r = spice.run(f"lna_check_{c.name}{tag}", netlist(c, block_text), control(), c,
                  expect={"op": ["i(vdd)", "idd_replica"], "noise": ["onoise_spectrum"],
                          "p1band": v, "p1wide": v, "p2band": v, "p2wide": v})
    f = {k: r.vec(k, "frequency").real for k in ("p1band", "p2band", "p1wide", "p2wide", "noise")}
    for a, b in (("p1band", "p2band"), ("p1wide", "p2wide"), ("p1band", "noise")):
        if f[a].shape != f[b].shape or not np.allclose(f[a], f[b], rtol=1e-9):
            raise CheckError(f"{r.deck}: the sweeps {a} and {b} are not on the same frequencies")
    fb, fw = grid(BAND_ROWS), wide_points()
    for name, want in (("p1band", np.linspace(fb[0], fb[1], N_BAND)), ("p1wide", fw)):
        if f[name].shape != want.shape or not np.allclose(f[name], want, rtol=1e-6):
            raise CheckError(f"{r.deck}: the {name} sweep has {len(f[name])} points, not the {len(want)} planned "
                             f"({want[0]:g} ... {want[-1]:g} Hz)")
    sb = s_from_ports([r.vec("p1band", n) for n in v], [r.vec("p2band", n) for n in v])
    sw = s_from_ports([r.vec("p1wide", n) for n in v], [r.vec("p2wide", n) for n in v])
    k, mu = rollett(sw)
    nf = noise_figure(r.vec("noise", "onoise_spectrum"), r.vec("p1band", "v(rfout)") / EMF, c.temp)
    idd = (-float(r.vec("op", "i(vdd)")[0].real) + abs(float(r.vec("op", "idd_replica")[0].real))) * 1e3
    return dict(f_band=f["p1band"], s_band=sb, nf_band=nf, f_wide=f["p1wide"], s_wide=sw, k=k, mu=mu, idd_ma=idd,
                deck=str(r.deck))


def spot_s21_db(c: Corner, f: float, block_text: str | None = None, tag: str = "") -> float:
    """|S21| in dB at one frequency from the check's deck, port 1 driven: 20 log10 |2 V2 / E|."""
    if block_text is not None and not tag:
        tag = "_m" + hashlib.sha1(block_text.encode()).hexdigest()[:8]
    r = spice.run(f"lna_check_s21_{c.name}{tag}", netlist(c, block_text),
                  f"ac lin 1 {f:.6e} {f:.6e}\nwrite spot.raw v(rfin) v(rfout)\n", c,
                  expect={"spot": ["v(rfin)", "v(rfout)"]})
    got = float(r.vec("spot", "frequency").real[0])
    if abs(got - f) > 1e-6 * f:
        raise CheckError(f"{r.deck}: the spot sweep ran at {got:g} Hz, not {f:g} Hz")
    return float(20 * np.log10(abs(2 * r.vec("spot", "v(rfout)")[0] / EMF)))


def gain_change(block_text: str | None = None) -> tuple[float, dict]:
    """The across-corner row by the check: |S21| at the row's spot frequency at every supply and temperature point
    of the long set at typical process, greatest minus least. -> (dB, {corner: dB})."""
    from .corners import long_set
    (f,) = _spec.frequencies("lna", ACROSS)
    pts = [c for c in long_set() if c.process == "typ"]
    with ThreadPoolExecutor(len(pts)) as ex:          # otrex.spice.slots() bounds the decks running at once
        g = dict(zip([c.name for c in pts], ex.map(lambda c: spot_s21_db(c, f, block_text), pts)))
    return end(list(g.values()), "greatest") - end(list(g.values()), "least"), g


def figures(sim: dict, every: int = 1) -> dict:
    """The rows from the check's simulation: each the worst end (SENSE) over its sweep; every=2: over every other
    point of the sweeps (from the first: the bench's grids, see compare)."""
    db = lambda x: 20 * np.log10(np.abs(x))
    sb, e = sim["s_band"][::every], slice(None, None, every)
    out = {"gain": end(db(sb[:, 1, 0]), SENSE["gain"]), "s11": end(db(sb[:, 0, 0]), SENSE["s11"]),
           "s22": end(db(sb[:, 1, 1]), SENSE["s22"]), "s12": end(db(sb[:, 0, 1]), SENSE["s12"]),
           "nf": end(sim["nf_band"][e], SENSE["nf"]), "k_min": end(sim["k"][e], SENSE["k_min"]),
           "mu_min": end(sim["mu"][e], SENSE["mu_min"]), "idd": sim["idd_ma"]}
    return out


def best(sim: dict) -> dict:
    """The other end of each band row (diagnostic: how far a reduction that took the wrong end would be off)."""
    other = {"least": "greatest", "greatest": "least"}
    db = lambda x: 20 * np.log10(np.abs(x))
    sb = sim["s_band"]
    vec = {"gain": db(sb[:, 1, 0]), "s11": db(sb[:, 0, 0]), "s22": db(sb[:, 1, 1]), "s12": db(sb[:, 0, 1]),
           "nf": sim["nf_band"], "k_min": sim["k"], "mu_min": sim["mu"]}
    return {n: end(v, other[SENSE[n]]) for n, v in vec.items()}


# ------------------------------------------------------------------------------------------------ IIP3 (issue 36)
#: The two-tone IIP3 by the check's own deck, analysis settings and post-processing (the bench's: blocks/lna/bench.py).
#: deck        blocks/lna/tb_lna_iip3_check.spice: the tones as a Norton source (current sources E/50 beside the
#:             50-ohm source resistor; the bench drives an EMF in series with 50 ohm)
#: condition   the row's (spec/spec.toml lna.iip3): two equal tones at f_ghz -/+ spacing/2, each spacing of the
#:             run's form (sign-off or datasheet), at each input power of that form (otrex.benches.lna.tone_powers:
#:             -45 and -35 dBm available per tone in the sign-off form). The powers are the figure's condition: where
#:             the IM3 product does not fall exactly 3 dB per dB (the extracted LNA at typical: slope 2.84) the
#:             figure depends on them - a single point at -40 dBm read -16.02 dBm there against the two points'
#:             -16.44 (measured on this check; blocks/lna/README.md)
#: analysis    a transient at a fixed step IIP3_STEP (the bench: 5 ps) to IIP3_SETTLE + 2 IIP3_WINDOW, Newton
#:             tolerances IIP3_OPTIONS of the check's own
#: reading     otrex.crosscheck.fit_tones: a least-squares fit of every mixing product m f1 + n f2 up to order
#:             IIP3_ORDER (and a slow trend) to v(rfout) over each of the last two windows of IIP3_WINDOW (no
#:             coherent window, no FFT: 30 ns is 0.6 period of the 20 MHz spacing and no whole number of periods of
#:             the tones' 10 MHz grid); the later window gives the figure, the earlier one bounds what settling
#:             leaves (IIP3_SETTLED)
#: figure      per IM3 product the mean over the powers of P_in + (P_tone - P_IM3) / 2 (the lower product 2 f1 - f2
#:             referred to f1, the upper to f2); the worse (SENSE["iip3"]: the least) of the two, then of the
#:             spacings. No intercept (NoIntercept) where the worse product's points are off the 1:1 / 3:1 lines
#:             (IIP3_SLOPES) or a window does not settle: the bench then reports not a number, and the check agrees
#:             with that only then
TB_IIP3 = BLOCKS / "lna" / "tb_lna_iip3_check.spice"
#: a power of the check's own (the tests' instrument check; the figure's powers are the form's)
IIP3_P_DBM = -40.0
#: the lines the points must lie on for an intercept: fundamental 1 +/- 0.1, IM3 3 +/- 0.3 dB per dB
IIP3_SLOPES = ((0.9, 1.1), (2.7, 3.3))
IIP3_STEP = 7.5e-12
IIP3_SETTLE = 60e-9
IIP3_WINDOW = 30e-9
IIP3_ORDER = 5
IIP3_OPTIONS = "option reltol=5e-5 vntol=1e-9 abstol=1e-14 trtol=1000"
#: the two windows' IIP3 must agree within this (dB): more is a start-up transient not yet settled - a failure
IIP3_SETTLED = 0.2


class NoIntercept(CheckError):
    """The check's two-tone finds no intercept: a window that does not settle, or points off the 1:1 / 3:1 lines."""


def iip3_netlist(c: Corner, p_dbm: float, f1: float, f2: float, block_text: str | None = None) -> str:
    """The IIP3 check's deck body at corner c: the corner's spiral models, the LNA (or `block_text`), the bias cell,
    tb_lna_iip3_check.spice with the tones; the operating-point starts of the bias cell and the thermal nodes."""
    from .benches import bias as _bias
    from .benches import include
    from .benches import lna as _lna
    i_tone = math.sqrt(8 * Z0 * 1e-3 * 10 ** (p_dbm / 10)) / Z0     # EMF for that available power, over 50 ohm
    deck = "\n".join([_lna.spiral_includes(c), block_text if block_text is not None else include("lna"),
                      include("bias"), TB_IIP3.read_text().format(vbm_load=_bias.TB_VBM.read_text(),
                                                                  i_tone=f"{i_tone:.9e}", f1=f"{f1:.9e}",
                                                                  f2=f"{f2:.9e}")])
    return "\n".join([deck, _bias.nodeset(c, "xbias"), spice.thermal_nodeset(deck)])


def products(f1: float, f2: float, order: int = IIP3_ORDER, f_max: float | None = None) -> np.ndarray:
    """Every frequency |m f1 + n f2| > 0 with |m| + |n| <= order (below f_max), each once, sorted."""
    fs = {abs(m * f1 + n * f2) for m in range(-order, order + 1) for n in range(-order, order + 1)
          if 0 < abs(m) + abs(n) <= order}
    fs = sorted(f for f in fs if f > 0 and (f_max is None or f < f_max))
    return np.array(fs)


def iip3_of(amps: dict, f1: float, f2: float, p_dbm: float) -> dict:
    """IIP3 (dBm) of each IM3 product from the fitted amplitudes at rfout (50-ohm load): P_in + (P_tone - P_IM3)/2
    with P = |V|^2 / (2 Z0); -> {lower, upper}."""
    p = lambda f: 10 * math.log10(amps[f] ** 2 / (2 * Z0) / 1e-3)    # noqa: E731
    return {"lower": p_dbm + (p(f1) - p(2 * f1 - f2)) / 2, "upper": p_dbm + (p(f2) - p(2 * f2 - f1)) / 2}


def window_for(spacing: float) -> float:
    """The fit's window at a tone spacing: IIP3_WINDOW, or 0.6 period of the spacing where that is longer (the fit
    tells frequencies a spacing apart only over at least half its period: 60 ns at 10 MHz, the datasheet form's
    least)."""
    return max(IIP3_WINDOW, 0.6 / spacing)


def two_tone_check(c: Corner, spacing: float, block_text: str | None = None, p_dbm: float = IIP3_P_DBM,
                   tag: str = "") -> dict:
    """The check's two-tone transient at one spacing -> {lower, upper, iip3 (the worse), early (the earlier window's
    worse), windows, ...}. CheckError when the two windows differ by more than IIP3_SETTLED."""
    if block_text is not None and not tag:
        tag = "_m" + hashlib.sha1(block_text.encode()).hexdigest()[:8]
    (f0,) = _spec.frequencies("lna", "iip3")
    f1, f2 = f0 - spacing / 2, f0 + spacing / 2
    win = window_for(spacing)
    t_end = IIP3_SETTLE + 2 * win
    h = IIP3_STEP
    ctl = (f"{IIP3_OPTIONS}\ntran {h:.6e} {t_end:.6e} 0 {h:.6e}\nlinearize v(rfout)\nwrite tt.raw v(rfout)\n")
    r = spice.run(f"lna_check_tt_{c.name}_{spacing / 1e6:g}_{-p_dbm:g}{tag}",
                  iip3_netlist(c, p_dbm, f1, f2, block_text), ctl, c, expect={"tt": ["v(rfout)"]})
    t, v = r.vec("tt", "time").real, r.vec("tt", "v(rfout)").real
    if len(t) < 2 or abs(t[-1] - t_end) > h or np.max(np.abs(np.diff(t) - h)) > 1e-3 * h:
        raise CheckError(f"{r.deck}: the two-tone run is not on a uniform {h:g} s grid to {t_end:g} s")
    freqs = products(f1, f2, f_max=0.4 / h)
    out = {}
    for name, t0 in (("early", IIP3_SETTLE), ("late", IIP3_SETTLE + win)):
        sel = (t >= t0 - h / 4) & (t < t0 + win - h / 4)
        amps = _cc.fit_tones(t[sel], v[sel], freqs)
        out[name] = dict(iip3_of(amps, f1, f2, p_dbm), rms_residual=amps["rms_residual"],
                         tone_dbm={k: 10 * math.log10(amps[f] ** 2 / (2 * Z0) / 1e-3)
                                   for k, f in (("lower", f1), ("upper", f2))})
    late, early = out["late"], out["early"]
    worse = end([late["lower"], late["upper"]], SENSE["iip3"])
    worse_early = end([early["lower"], early["upper"]], SENSE["iip3"])
    if not abs(worse - worse_early) <= IIP3_SETTLED:
        raise NoIntercept(f"{r.deck}: IIP3 {worse_early:.3f} dBm in the window at {IIP3_SETTLE * 1e9:g} ns and "
                         f"{worse:.3f} dBm in the next: not settled (more than {IIP3_SETTLED} dB apart)")
    return dict(iip3=worse, lower=late["lower"], upper=late["upper"], early=worse_early, windows=out,
                spacing_mhz=spacing / 1e6, p_dbm=p_dbm, deck=str(r.deck))


def intercept(points: list[dict]) -> dict:
    """One spacing's figure from the check's points (two_tone_check at each power): per product the mean IIP3 over
    the powers, the worse product (SENSE), and its slopes between successive powers (output tone and IM3 against
    input, from the check's own amplitudes). NoIntercept when the worse product's slopes leave IIP3_SLOPES."""
    pts = sorted(points, key=lambda d: d["p_dbm"])
    if len(pts) < 2:
        raise CheckError(f"intercept: {len(pts)} input power(s); the slopes need two or more")
    mean = {k: float(np.mean([d[k] for d in pts])) for k in ("lower", "upper")}
    worse = end(list(mean.values()), SENSE["iip3"])
    side = next(k for k, v in mean.items() if v == worse)
    # P_IM3 = P_tone - 2 (IIP3 - P_in): the output tone (the one beside the product) and IM3 powers at each power
    tone = [d["windows"]["late"]["tone_dbm"][side] for d in pts]
    im3 = [t - 2 * (d[side] - d["p_dbm"]) for t, d in zip(tone, pts)]
    slopes = [((tone[i + 1] - tone[i]) / (pts[i + 1]["p_dbm"] - pts[i]["p_dbm"]),
               (im3[i + 1] - im3[i]) / (pts[i + 1]["p_dbm"] - pts[i]["p_dbm"])) for i in range(len(pts) - 1)]
    (a1, b1), (a3, b3) = IIP3_SLOPES
    if not all(a1 <= s1 <= b1 and a3 <= s3 <= b3 for s1, s3 in slopes):
        raise NoIntercept(f"the {side} IM3 product's slopes {[(round(a, 3), round(b, 3)) for a, b in slopes]} "
                          f"(output tone, IM3 per dB of input) are off the 1:1 / 3:1 lines: no intercept")
    return dict(iip3=worse, worse=side, lower=mean["lower"], upper=mean["upper"], slopes=slopes,
                each={f"{d['p_dbm']:g}": {k: d[k] for k in ("lower", "upper")} for d in pts})


def iip3(c: Corner, block_text: str | None = None, spacings=None, powers=None) -> tuple[float, dict]:
    """lna.iip3 by the check: at each spacing (default: the sign-off form, spec/spec.toml spacing_mhz) and each
    input power (default: the sign-off form's, otrex.benches.lna.tone_powers) one two-tone transient; per spacing
    the intercept of the worse product (intercept), the worst (SENSE) over the spacings.
    -> (dBm, {spacing MHz: intercept()}); NoIntercept when a spacing has none."""
    from .benches import lna as _lna
    spacings = tuple(spacings or _spec.tone_spacings("lna", "iip3"))
    powers = tuple(sorted(powers or _lna.tone_powers(None)))

    def one_spacing(s):
        # the powers one after the other, the least first: a window that does not settle (NoIntercept) ends the
        # spacing there - the least power's product is the one a start-up left over drowns first
        return intercept([two_tone_check(c, s, block_text, p) for p in powers])
    with ThreadPoolExecutor(len(spacings)) as ex:     # otrex.spice.slots() bounds the decks running at once
        got = list(ex.map(one_spacing, spacings))
    each = {f"{s / 1e6:g}": g for s, g in zip(spacings, got)}
    return end([e["iip3"] for e in each.values()], SENSE["iip3"]), each


# ------------------------------------------------------------------------------------------------ comparison
def compare(reported: dict, independent: dict, corner: str, netlist_name: str, rows=ROWS,
            coarse: dict | None = None) -> list[dict]:
    """One record per LNA row of `rows` (otrex.crosscheck.compare, TOLERANCE): reported (the results file) against
    independent (figures()). `coarse` (figures(sim, every=2)): the check's worst over every other point of its grids
    - the bench's grid (13 of the 25 band points, 25 of the 50 per decade). A worst that falls between two of those
    points is read deeper on the dense grid than on the coarse one; the reported figure must then lie between the
    two, within the tolerance."""
    return _cc.compare("lna", reported, independent, corner, netlist_name, TOLERANCE, rows, coarse)


def extracted_text(data: dict, path: Path = PEX_NETLIST) -> str:
    """The extracted netlist lna_pex.json was measured on: build/pex/lna/otrex_lna_pex.spice, with the SHA-1 the
    results recorded (extra.extraction.netlist_sha1). CheckError when it is missing or another netlist."""
    want = (data.get("extra", {}).get("extraction") or {}).get("netlist_sha1")
    if not path.is_file():
        raise CheckError(f"{path} missing: the extracted netlist of {PEX_BENCH}.json is not there (make pex)")
    text = path.read_text()
    got = hashlib.sha1(text.encode()).hexdigest()
    if want != got:
        raise CheckError(f"{path} (SHA-1 {got[:10]}) is not the netlist {PEX_BENCH}.json was measured on "
                         f"({str(want)[:10]}): run the extracted bench again (make pex BLOCK=lna)")
    return text


def check_bench(bench: str, results_dir: Path = RESULTS) -> list[dict]:
    """Every corner of build/results/<bench>.json (lna or lna_pex) against the check's simulation."""
    f = Path(results_dir) / f"{bench}.json"
    try:
        data = json.loads(f.read_text())
    except (OSError, ValueError) as e:
        return [dict(row="lna.*", corner="-", netlist=bench, reported=None, independent=None, ok=False,
                     why=f"results unreadable or missing ({f}: {e})")]
    netlist_name = "extracted" if bench == PEX_BENCH else "schematic"
    try:
        text = extracted_text(data) if bench == PEX_BENCH else None
    except CheckError as e:
        return [dict(row="lna.*", corner="-", netlist=netlist_name, reported=None, independent=None, ok=False,
                     why=str(e))]
    rep = reported_rows(data)
    corners = list(data.get("corners", []))
    if not corners:
        return [dict(row="lna.*", corner="-", netlist=netlist_name, reported=None, independent=None, ok=False,
                     why=f"{f} holds no corner")]

    # the IIP3 in the form of the run: spec/spec.toml's sign-off spacings, or the datasheet's for --corners long, at
    # that form's input powers (otrex.benches.lna.tone_powers: the figure's condition)
    from .benches import lna as _lna
    form = "long" if data.get("corner_set") == "long" else None
    spacings, powers = _spec.tone_spacings("lna", "iip3", long=form == "long"), _lna.tone_powers(form)

    def one(name):
        try:
            c = get_corner(name)
            sim = simulate(c, text)
            fig, coarse = figures(sim), figures(sim, every=2)
        except (spice.SpiceError, CheckError) as e:
            return e
        try:
            fig[TT_ROW] = coarse[TT_ROW] = iip3(c, text, spacings, powers)[0]
        except NoIntercept as e:
            fig[TT_ROW] = coarse[TT_ROW] = e
        except (spice.SpiceError, CheckError) as e:
            fig[TT_ROW] = coarse[TT_ROW] = CheckError(f"independent two-tone simulation failed: {str(e)[:300]}")
        return fig, coarse
    def across():
        try:
            return gain_change(text)[0]
        except (spice.SpiceError, CheckError) as e:
            return e
    with ThreadPoolExecutor(len(corners) + 1) as ex:  # otrex.spice.slots() bounds the decks running at once
        gc = ex.submit(across)
        sims = list(ex.map(one, corners))
        gc = gc.result()
    out = []
    if isinstance(gc, Exception):
        out.append(dict(row=f"lna.{ACROSS}", corner="across", netlist=netlist_name, reported=None, independent=None,
                        ok=False, why=f"independent simulation failed: {str(gc)[:300]}"))
    else:
        out += compare(rep.get("across", {}), {ACROSS: gc}, "across", netlist_name, rows=(ACROSS,))
    for c, ind in zip(corners, sims):
        if isinstance(ind, Exception):
            out.append(dict(row="lna.*", corner=c, netlist=netlist_name, reported=None, independent=None, ok=False,
                            why=f"independent simulation failed: {str(ind)[:300]}"))
            continue
        rows = ROWS + (TT_ROW,)
        if isinstance(ind[0][TT_ROW], Exception):
            out.append(no_figure(rep.get(c, {}).get(TT_ROW), ind[0][TT_ROW], c, netlist_name))
            rows = ROWS
        out += compare(rep.get(c, {}), ind[0], c, netlist_name, rows=rows, coarse=ind[1])
    return out


def no_figure(reported, err: Exception, corner: str, netlist_name: str) -> dict:
    """The IIP3 record where the check's two-tone gave no figure. It agrees only when the bench reports not a number
    (its own points off the lines) and the check finds no intercept either (NoIntercept: its windows do not settle,
    or its points are off the lines) - both say there is no IIP3 to report; the spec check fails the row (not a
    number) all the same. A number reported where the check finds no intercept, or a check that failed, disagrees."""
    rec = dict(row=f"lna.{TT_ROW}", corner=corner, netlist=netlist_name, reported=reported, independent=None)
    try:
        nan = math.isnan(float(reported))
    except (TypeError, ValueError):
        nan = False
    if nan and isinstance(err, NoIntercept):
        return {**rec, "ok": True, "note": f"no figure in either: {str(err)[:300]}",
                "why": f"both find no intercept (the check: {str(err)[:200]})"}
    why = (f"the bench reports {reported!r} where the check finds no intercept: {str(err)[:300]}"
           if isinstance(err, NoIntercept) else str(err))
    return {**rec, "ok": False, "why": why}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--only", default="lna,lna_pex", help="results files to check (lna, lna_pex)")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    benches = [b for b in a.only.split(",") if b]
    bad_names = [b for b in benches if b not in ("lna", PEX_BENCH)]
    if bad_names or not benches:
        print(f"lnacheck: --only takes lna and/or {PEX_BENCH}, not {bad_names or a.only!r}", file=sys.stderr)
        return 2
    recs = []
    for b in benches:
        recs += check_bench(b, a.results)
    print(table(recs))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps({"tolerance": {k: vars(v) for k, v in TOLERANCE.items()}, "records": recs},
                                indent=1, default=str))
    bad = [r for r in recs if not r["ok"]]
    for r in recs:
        if r.get("note"):
            print(f"lnacheck: note: {r['row']} at {r['corner']} ({r['netlist']}): {r['note']}")
    for r in bad:
        print("lnacheck: " + message(r), file=sys.stderr)
    print(f"lnacheck: {len(recs) - len(bad)} of {len(recs)} figures agree with the independent simulation "
          f"({', '.join(benches)}) -> {a.out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
