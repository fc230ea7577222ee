"""The LNA's independent check (issue 31): every per-corner figure the LNA bench reports - gain, |S11|, |S22|, |S12|
and NF over 5.2-5.8 GHz, K and mu over 0.1-20 GHz, the supply current - simulated a second time, its own way, and
compared with what the results files say.

    python -m otrex.lnacheck [--results build/results] [--only lna,lna_pex]

What is the check's own (nothing of the bench's `.sp` deck, sweeps or reductions):
  deck       blocks/lna/tb_lna_check.spice: the same circuit (the LNA on its real bias cell, the mixer's RF pair on
             vbm, the corner's spiral models) between two explicit 50-ohm Thevenin sources (EMF + series resistor)
  analyses   `.ac` with port 1 driven (VE1 = 1 V, VE2 at rest), then port 2 (alter); `.noise` of v(rfout) against
             VE1 with the load noiseless; the operating point for the current
  grids      N_BAND points over each band row's f_ghz (the bench: 13), PER_DECADE per decade over the stability
             rows' f_ghz (the bench: 25)
  post-processing (here): S from the port voltages (S11 = 2 V1/E - 1, S21 = 2 V2/E with port 1 driven; the same
             with the ports exchanged); NF from the output noise over the source's share of it (4 k T R_s |V2/E|^2
             from the .ac run), referred to T0 = 290 K (otrex.noise.nf_to_t0, pinned on a resistor in
             tests/test_noise.py); K and mu from the check's S; each row's worst end by its physics (SENSE, written
             here, not read from spec.toml or the bench): the least gain, K and mu, the greatest |S| and NF.

Compared with build/results/lna.json (the schematic, every corner it holds) and lna_pex.json (the extracted netlist
build/pex/lna/otrex_lna_pex.spice, which must be the netlist those results were measured on: its SHA-1 is in the
results). A row outside its TOLERANCE, a reported figure missing or NaN, or a simulation that fails is a failure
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
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BLOCKS, BUILD
from . import spice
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
#: points per decade over the stability rows' f_ghz: 50 against the bench's 25
PER_DECADE = 50
#: the worst end of each row, by its physics: a gain or a stability factor is worst where least, a reflection, a
#: leakage or a noise figure where greatest
SENSE = {"gain": "least", "s11": "greatest", "s22": "greatest", "s12": "greatest", "nf": "greatest",
         "k_min": "least", "mu_min": "least"}
BAND_ROWS = ("gain", "s11", "s22", "s12", "nf")
WIDE_ROWS = ("k_min", "mu_min")
ROWS = BAND_ROWS + WIDE_ROWS + ("idd",)
#: the extracted LNA: the results file's bench name and the netlist the sign-off extracted (otrex.pex.run_block
#: publishes the latest as build/pex/<block>/<top>_pex.spice)
PEX_BENCH = "lna_pex"
PEX_NETLIST = BUILD / "pex" / "lna" / "otrex_lna_pex.spice"


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tolerance:
    """|reported - independent| allowed: the larger of `abs` and `rel` x |independent|."""
    abs: float
    rel: float = 0.0
    why: str = ""

    def allowed(self, independent: float) -> float:
        return max(self.abs, self.rel * abs(independent))


#: How far the bench and the check may differ, and why. The two simulate the same circuit by different analyses on
#: different grids: the bench's 13 band points lie on the check's 25, its 25 points per decade on the check's 50, so
#: the check's worst is the bench's or a point between two of them. Measured on the landed schematic at the seven
#: sign-off corners (blocks/lna/README.md, "Independent check"): gain, |S11|, |S22| agree within 1e-4 dB, |S12|
#: within 3e-4 dB, NF within 1e-4 dB, mu within 2e-4, K within 0.5 % (the denser grid finds a lower minimum: 0.12
#: of 24.3 at typical), the current within 1e-4 mA.
#: What each must catch - the band's other end (min for max), a factor of 2 - sets the upper bound: the least gap
#: between the worst and the best over the band at a sign-off corner is gain 0.95 dB, |S11| 1.12 dB, |S22| 2.40 dB,
#: |S12| 0.098 dB (typical: |S12| is nearly flat in band), NF 0.031 dB (bcs 2.0 V -40 C), K and mu x3 and more;
#: a factor of 2 is 6.02 dB on |S| and gain, 3.01 dB on NF, x2 on K, mu and the current.
TOLERANCE = {
    "gain": Tolerance(0.1, why="0.1 dB: 1/10 of the least worst-to-best gap over the band (0.95 dB); a worst between "
                               "two bench points 50 MHz apart on a response that moves 1-1.6 dB over the band is "
                               "off by < 0.01 dB"),
    "s11": Tolerance(0.1, why="as gain (least gap 1.12 dB)"),
    "s22": Tolerance(0.1, why="as gain (least gap 2.40 dB)"),
    "s12": Tolerance(0.03, why="0.03 dB: |S12| moves only 0.10-0.37 dB over the band, so a min-for-max slip moves "
                               "the row by no more than that; 100x the measured agreement"),
    "nf": Tolerance(0.01, why="0.01 dB: NF moves only 0.03-0.14 dB over the band; .noise's output noise and .sp's "
                              "noise correlation matrix agree to 1e-4 dB; a maximum between two bench points on a "
                              "curve that moves 0.14 dB over 600 MHz is off by < 0.001 dB"),
    "k_min": Tolerance(0.02, 0.03, why="3 % (0.02 near 0): the check's stability sweep is twice as dense; a minimum "
                                       "between two bench points reads lower (0.5 % measured)"),
    "mu_min": Tolerance(0.02, 0.03, why="as k_min"),
    "idd": Tolerance(0.005, 0.01, why="1 % (5 uA): the same operating point from another deck, the LNA's own supply "
                                      "and its bias branches"),
}


# ------------------------------------------------------------------------------------------------ reductions
def end(values, sense: str) -> float:
    """The least ('least') or the greatest ('greatest') of `values`; a NaN among them gives NaN (never skipped)."""
    a = np.asarray(values, dtype=float).ravel()
    if a.size == 0:
        raise CheckError("no values to reduce")
    if sense == "least":
        return float(np.min(a))
    if sense == "greatest":
        return float(np.max(a))
    raise CheckError(f"sense must be 'least' or 'greatest', not {sense!r}")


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


def control() -> str:
    from .benches import lna as _lna
    fb, fw = grid(BAND_ROWS), grid(WIDE_ROWS)
    band = f"lin {N_BAND} {fb[0]:.6e} {fb[1]:.6e}"
    wide = f"dec {PER_DECADE} {fw[0]:.6e} {fw[1]:.6e}"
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
    sb = s_from_ports([r.vec("p1band", n) for n in v], [r.vec("p2band", n) for n in v])
    sw = s_from_ports([r.vec("p1wide", n) for n in v], [r.vec("p2wide", n) for n in v])
    k, mu = rollett(sw)
    nf = noise_figure(r.vec("noise", "onoise_spectrum"), r.vec("p1band", "v(rfout)") / EMF, c.temp)
    idd = (-float(r.vec("op", "i(vdd)")[0].real) + abs(float(r.vec("op", "idd_replica")[0].real))) * 1e3
    return dict(f_band=f["p1band"], s_band=sb, nf_band=nf, f_wide=f["p1wide"], s_wide=sw, k=k, mu=mu, idd_ma=idd,
                deck=str(r.deck))


def figures(sim: dict) -> dict:
    """The rows from the check's simulation: each the worst end (SENSE) over its sweep."""
    db = lambda x: 20 * np.log10(np.abs(x))
    sb = sim["s_band"]
    out = {"gain": end(db(sb[:, 1, 0]), SENSE["gain"]), "s11": end(db(sb[:, 0, 0]), SENSE["s11"]),
           "s22": end(db(sb[:, 1, 1]), SENSE["s22"]), "s12": end(db(sb[:, 0, 1]), SENSE["s12"]),
           "nf": end(sim["nf_band"], SENSE["nf"]), "k_min": end(sim["k"], SENSE["k_min"]),
           "mu_min": end(sim["mu"], SENSE["mu_min"]), "idd": sim["idd_ma"]}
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
def compare(reported: dict, independent: dict, corner: str, netlist_name: str) -> list[dict]:
    """One record per row of ROWS: reported (the results file) against independent (figures()), within TOLERANCE.
    A row missing from either, or not a finite number, fails."""
    out = []
    for n in ROWS:
        a, b = reported.get(n), independent.get(n)
        rec = dict(row=f"lna.{n}", corner=corner, netlist=netlist_name, reported=a, independent=b)
        try:
            a, b = float(a), float(b)
        except (TypeError, ValueError):
            out.append({**rec, "ok": False, "why": "missing"})
            continue
        if not (math.isfinite(a) and math.isfinite(b)):
            out.append({**rec, "ok": False, "why": "not a number"})
            continue
        tol = TOLERANCE[n].allowed(b)
        ok = abs(a - b) <= tol
        out.append({**rec, "diff": a - b, "tolerance": tol, "ok": ok,
                    "why": "" if ok else f"differs by {a - b:+.4g} (tolerance {tol:.3g})"})
    return out


def message(r: dict) -> str:
    def f(x):
        return f"{x:.4g}" if isinstance(x, (int, float)) else str(x)
    return (f"{r['row']} at {r['corner']} ({r['netlist']}): reported {f(r['reported'])}, independent "
            f"{f(r['independent'])}: {r['why']}")


def reported_rows(data: dict) -> dict:
    """{corner: {row: value}} of a results file's LNA rows (the last of a row written twice: what the spec check
    is given; a duplicate is judged there by its worst)."""
    out: dict = {}
    for r in data.get("rows", []):
        if r.get("corner") in data.get("corners", []):
            out.setdefault(r["corner"], {})[r["name"]] = r.get("value")
    return out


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
            return figures(simulate(get_corner(name), text))
        except (spice.SpiceError, CheckError) as e:
            return e
    with ThreadPoolExecutor(len(corners)) as ex:      # otrex.spice.slots() bounds the decks running at once
        sims = list(ex.map(one, corners))
    out = []
    for c, ind in zip(corners, sims):
        if isinstance(ind, Exception):
            out.append(dict(row="lna.*", corner=c, netlist=netlist_name, reported=None, independent=None, ok=False,
                            why=f"independent simulation failed: {str(ind)[:300]}"))
            continue
        out += compare(rep.get(c, {}), ind, c, netlist_name)
    return out


def table(records: list[dict]) -> str:
    lines = [f"{'row':12} {'corner':12} {'netlist':10} {'reported':>10} {'independent':>12} {'diff':>9} "
             f"{'tol':>7}  verdict"]
    for r in records:
        fmt = lambda x: f"{x:.4g}" if isinstance(x, float) else "-"   # noqa: E731
        lines.append(f"{r['row']:12} {r['corner']:12} {r['netlist']:10} {fmt(r.get('reported')):>10} "
                     f"{fmt(r.get('independent')):>12} {fmt(r.get('diff')):>9} {fmt(r.get('tolerance')):>7}  "
                     f"{'agree' if r['ok'] else 'DISAGREE: ' + r['why']}")
    return "\n".join(lines)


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
    for r in bad:
        print("lnacheck: " + message(r), file=sys.stderr)
    print(f"lnacheck: {len(recs) - len(bad)} of {len(recs)} figures agree with the independent simulation "
          f"({', '.join(benches)}) -> {a.out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
