"""The LNA's independent check (issue 31): every per-corner figure the LNA bench reports - gain, |S11|, |S22|, |S12|
and NF over 5.2-5.8 GHz, K and mu over 0.1-20 GHz, the supply current - simulated a second time, its own way, and
compared with what the results files say; and the gain change over supply and temperature (lna.gain_change).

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
         "k_min": "least", "mu_min": "least"}
BAND_ROWS = ("gain", "s11", "s22", "s12", "nf")
WIDE_ROWS = ("k_min", "mu_min")
ROWS = BAND_ROWS + WIDE_ROWS + ("idd",)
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

    def one(name):
        try:
            sim = simulate(get_corner(name), text)
            return figures(sim), figures(sim, every=2)
        except (spice.SpiceError, CheckError) as e:
            return e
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
        out += compare(rep.get(c, {}), ind[0], c, netlist_name, coarse=ind[1])
    return out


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
