"""The mixer's independent check (issue 36): every row the mixer bench reports - conv_gain, lo_to_rf, lo_to_if, idd -
simulated a second time, its own way, and compared with build/results/mixer.json (the schematic) and mixer_pex.json
(the extracted netlist) at every corner those files hold.

    python -m otrex.crosscheck --only mixer

What is the check's own (nothing of the bench's deck tb_mixer.spice or of its Python, blocks/mixer/bench.py):
  deck       blocks/mixer/tb_mixer_check.spice: the block (mixer.spice, or the extraction the results were measured
             on) between an RF Thevenin source (EMF behind 50 ohm), two antiphase LO sines behind 25 ohm each, the
             2 kohm differential IF load as two 1 kohm halves, the vbm replica of the block's interface
  analyses   transients with a 5 ps step (the bench: 4 ps), 9 ns long, recorded from 5 ns on (tran tstart): a 4 ns
             window (the bench: the 2 ns after 4 ns), two periods of 500 MHz, on which every tone falls on a bin
  drive      RF 10 mV EMF (-36 dBm available; the bench: 20 mV) for the conversion gain, RF off for the feedthrough
  Monte Carlo the kit's *_mismatch sections with the draws of the bench's population: setseed 1000, 1001, ... (as
             many as the results file says the bench ran) each before `reset`, all in one ngspice run per corner (the
             bench: decks of 10). The block and the replica come first in the deck, in the bench's order, so seed s
             draws the bench's seed s (tests/test_mixer_check.py compares them draw by draw)
  post-processing (here): the window through numpy's FFT (the bench sums its own DFT): the 1 GHz line of the IF
             difference over E/2 for the gain, the 4.5 GHz lines at the RF port (in 50 ohm) and of the IF difference
             (in 2 kohm) for the feedthrough, the DC line of the supply current for idd; the worst of the draws by
             SENSE, written here (a leakage is worst where greatest), not read from spec.toml or the bench, reduced by
             otrex.crosscheck.end (not otrex.spec.worst, which the bench uses: a slip in one is not repeated by the
             other).

Each reported row must lie within its TOLERANCE of the check's figure (otrex.crosscheck.compare); a row missing,
written twice or NaN, an extracted netlist that is not the one measured, or a simulation that fails is a failure.
"""
from __future__ import annotations

import hashlib
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from otrex import BLOCKS, BUILD, spice
from otrex.corners import Corner, UnknownCorner, get as get_corner
from otrex.crosscheck import CheckError, Tolerance, compare as _compare, end, read_results, reported_rows

BLOCK = "mixer"
TB = BLOCKS / "mixer" / "tb_mixer_check.spice"
NETLIST = BLOCKS / "mixer" / "mixer.spice"
#: the results files checked; the extracted mixer's is measured on the netlist the sign-off extracted (otrex.pex
#: publishes the latest as build/pex/<block>/<top>_pex.spice; its SHA-1 is in the results file)
BENCHES = ("mixer", "mixer_pex")
PEX_BENCH = "mixer_pex"
PEX_NETLIST = BUILD / "pex" / "mixer" / "otrex_mixer_pex.spice"
ROWS = ("conv_gain", "lo_to_rf", "lo_to_if", "idd")
#: the worst end of each Monte Carlo row, by its physics: a leakage is worst where it is greatest
SENSE = {"lo_to_rf": "greatest", "lo_to_if": "greatest"}
OTHER = {"greatest": "least", "least": "greatest"}

# conditions (the rows' definitions, blocks/mixer/README.md "Bench and definitions"; the same circuit as the bench's)
F_RF, F_LO, F_IF = 5.5e9, 4.5e9, 1.0e9
R_RF, R_IF = 50.0, 2000.0
#: each LO side's amplitude: 1.0 Vpp differential
LO_SIDE = 0.25
#: the replica's current, 1.5 mA (T / 300.15 K)^0.3 (the bias law of the block's interface, README)
I_BIAS_27, I_BIAS_EXP = 1.5e-3, 0.3
#: the first seed of the draws; draw k has seed SEED0 + k (blocks/mixer/README.md: seeds 1000 ...)
SEED0 = 1000

# the check's own settings
#: RF EMF for the gain (V amplitude): -36 dBm available, 6 dB below the bench's drive (the gain is read at two drives:
#: compression between them would show as a disagreement)
RF_EMF = 0.01
#: the time step (fixed: tmax = step): 44 points per LO period; 2 ps (the first form of this check) agreed with the
#: bench no better and cost 2.7x the CPU time on the extracted netlist (143 against 52 s per corner, measured)
T_STEP = 5e-12
#: recorded from T_START on (5 time constants of the 1 ns LO coupling), the window is the T_WIN after it
T_START, T_WIN = 5e-9, 4e-9
T_STOP = T_START + T_WIN
N_WIN = int(round(T_WIN / T_STEP))
VECS = ["v(rfin)", "v(ifp)", "v(ifn)", "i(vcc)"]

#: How far the bench and the check may differ, and why. The two simulate the same circuit with the same draws by
#: different decks, drives, time steps, windows and transforms. Measured agreement, bench minus check, at the seven
#: sign-off corners of the schematic and the three of the extraction (blocks/mixer/README.md, "Independent check"):
#: conv_gain -0.008 ... -0.020 dB (the check's 10 mV drive reads a hair more gain), lo_to_rf -0.030 ... +0.047 dB,
#: lo_to_if +0.009 ... +0.018 dB, idd +0.0001 ... +0.0011 mA (<= 0.04 %). What each must catch sets the upper bound:
#: the best draw for the worst (min for max) lies 30.3 ... 32.4 dB below on lo_to_rf and 12.9 ... 18.5 dB on lo_to_if
#: (schematic), 5.2 ... 11.6 dB and 17.3 ... 34.4 dB (extracted; the check's own draws); a factor of 2 is 6.02 dB on
#: the gain (a voltage ratio), 3.01 dB on a feedthrough power (6.02 dB on its line's amplitude), x2 on the current.
TOLERANCE = {
    "conv_gain": Tolerance(0.1, why="0.1 dB: 5x the measured agreement (<= 0.020 dB); a factor of 2 (6.02 dB) and "
                                    "the node-referred gain for the available-voltage one (0.65 dB lower at typ) lie "
                                    "outside"),
    "lo_to_rf": Tolerance(0.25, why="0.25 dB: 5x the measured agreement at the worst draw (<= 0.047 dB); the best "
                                    "draw (>= 5.2 dB below, extracted at bcs 2.0 V -40 C) and a factor of 2 in power "
                                    "(3.01 dB) lie outside"),
    "lo_to_if": Tolerance(0.1, why="0.1 dB: 5x the measured agreement (<= 0.018 dB); the best draw (>= 12.9 dB below) "
                                   "and a factor of 2 in power (3.01 dB) lie outside"),
    "idd": Tolerance(0.01, 0.01, why="1 % (10 uA at least): 25x the measured agreement (<= 0.04 %); x2, /2 and the "
                                      "replica's 1.5 mA counted in lie far outside"),
}


# ------------------------------------------------------------------------------------------------ the deck
def i_bias(c: Corner) -> float:
    return I_BIAS_27 * ((c.temp + 273.15) / 300.15) ** I_BIAS_EXP


def netlist(c: Corner, emf: float, block_text: str | None = None) -> str:
    """The check's deck body at corner c: the block (or `block_text`, the extraction), the RC level of an extracted
    netlist's wires, the deck's parameters, tb_mixer_check.spice."""
    from otrex.pex import rc_params
    block = block_text if block_text is not None else f".include {NETLIST}"
    return "\n".join([block, rc_params(c), f".param emf={emf:.6g} lop={LO_SIDE:.6g} ibias={i_bias(c):.6g}",
                      TB.read_text()])


def _tran() -> list[str]:
    return [f"tran {T_STEP:g} {T_STOP:g} {T_START:g} {T_STEP:g}", f"linearize {' '.join(VECS)}"]


def control_nominal() -> str:
    return "\n".join([f"save {' '.join(VECS)}", *_tran(), f"write nom.raw {' '.join(VECS)}"])


def control_draws(n: int, seed0: int = SEED0) -> str:
    """n Monte Carlo transients in one run: draw k with setseed seed0 + k, then reset (new draws), raw file d<k>."""
    return "\n".join([f"save {' '.join(VECS)}", "let k = 0", f"while k < {n}", f"  let sd = {seed0} + k",
                      "  setseed $&sd", "  reset", *("  " + ln for ln in _tran()), "  set fn = d{$&k}.raw",
                      f"  write $fn {' '.join(VECS)}", "  destroy all", "  let k = k + 1", "end"])


# ------------------------------------------------------------------------------------------------ post-processing
def lines(res: spice.Result, raw: str) -> dict:
    """The spectral lines of one transient's window: {vector: rfft / N x 2 (amplitude of each bin; bin 0 the mean x
    2)} and the bin spacing."""
    t = res.vec(raw, "time")
    i0 = int(np.argmin(np.abs(t - T_START)))
    if abs(t[i0] - T_START) > T_STEP / 100 or t.size < i0 + N_WIN:
        raise CheckError(f"{res.deck}: {raw}: the window {T_START:g} + {T_WIN:g} s is not on the recorded grid "
                         f"({t[0]:g} ... {t[-1]:g} s, {t.size} points)")
    w = slice(i0, i0 + N_WIN)
    if not np.allclose(np.diff(t[w]), T_STEP, rtol=1e-6):
        raise CheckError(f"{res.deck}: {raw}: the window is not uniformly sampled at {T_STEP:g} s")
    out = {v: np.fft.rfft(res.vec(raw, v)[w]) * 2 / N_WIN for v in VECS}
    out["if"] = out["v(ifp)"] - out["v(ifn)"]
    return out


def line(spec: dict, name: str, f: float) -> complex:
    k = f * T_WIN
    if abs(k - round(k)) > 1e-9:
        raise CheckError(f"{f:g} Hz is not on a bin of the {T_WIN:g} s window")
    return complex(spec[name][int(round(k))])


def dbm(v_amp: float, r: float) -> float:
    """Power in dBm of a sine of amplitude v_amp in r (a line of exactly 0 is a failure, not -inf)."""
    if not v_amp > 0:
        raise CheckError(f"a line of amplitude {v_amp}: nothing to read")
    return 10 * math.log10(v_amp ** 2 / (2 * r) / 1e-3)


def nominal_figures(spec: dict, emf: float = RF_EMF) -> dict:
    """conv_gain (dB, IF 1 GHz over the available voltage E/2) and idd (mA, the mean supply current) of the nominal
    transient; the nominal feedthrough beside them (no row: the rows are the draws')."""
    return {"conv_gain": 20 * math.log10(abs(line(spec, "if", F_IF)) / (emf / 2)),
            "idd": -spec["i(vcc)"][0].real / 2 * 1e3,
            "lo_to_if_nominal": dbm(abs(line(spec, "if", F_LO)), R_IF)}


def draw_figures(spec: dict) -> dict:
    """The feedthrough of one RF-off draw: the 4.5 GHz line at the RF port in 50 ohm and of the IF difference in
    2 kohm (dBm)."""
    return {"lo_to_rf": dbm(abs(line(spec, "v(rfin)", F_LO)), R_RF), "lo_to_if": dbm(abs(line(spec, "if", F_LO)), R_IF)}


def figures(nominal: dict, draws: list[dict]) -> dict:
    """The rows by the check: the nominal's conv_gain and idd, the worst draw (SENSE) of each feedthrough row."""
    if not draws:
        raise CheckError("no Monte Carlo draw to take the feedthrough rows from")
    return {"conv_gain": nominal["conv_gain"], "idd": nominal["idd"],
            **{n: end([d[n] for d in draws], s) for n, s in SENSE.items()}}


def best(draws: list[dict]) -> dict:
    """The other end of each Monte Carlo row (diagnostic: what a reduction that took the wrong end would report)."""
    return {n: end([d[n] for d in draws], OTHER[s]) for n, s in SENSE.items()}


# ------------------------------------------------------------------------------------------------ simulation
def _tag(block_text: str | None) -> str:
    return "" if block_text is None else "_m" + hashlib.sha1(block_text.encode()).hexdigest()[:8]


def simulate_nominal(c: Corner, block_text: str | None = None, emf: float = RF_EMF) -> dict:
    r = spice.run(f"mixer_check_{c.name}{_tag(block_text)}_nom", netlist(c, emf, block_text), control_nominal(), c,
                  expect={"nom": VECS})
    return nominal_figures(lines(r, "nom"), emf)


def simulate_draws(c: Corner, n: int, block_text: str | None = None, seed0: int = SEED0) -> list[dict]:
    """The n draws (seeds seed0 ... seed0 + n - 1) at corner c, RF off: [{seed, lo_to_rf, lo_to_if}]."""
    r = spice.run(f"mixer_check_{c.name}{_tag(block_text)}_mc{seed0}x{n}", netlist(c, 0.0, block_text),
                  control_draws(n, seed0), c, mismatch=True, expect={f"d{k}": VECS for k in range(n)})
    return [{"seed": seed0 + k, **draw_figures(lines(r, f"d{k}"))} for k in range(n)]


def simulate(c: Corner, n_draws: int, block_text: str | None = None) -> dict:
    """The check at one corner: {nominal, draws, figures, best}."""
    with ThreadPoolExecutor(2) as ex:             # otrex.spice.slots() bounds the decks running at once
        nom = ex.submit(simulate_nominal, c, block_text)
        draws = simulate_draws(c, n_draws, block_text)
        nom = nom.result()
    return {"nominal": nom, "draws": draws, "figures": figures(nom, draws), "best": best(draws)}


# ------------------------------------------------------------------------------------------------ comparison
def compare(reported: dict, independent: dict, corner: str, netlist_name: str, rows=ROWS) -> list[dict]:
    return _compare(BLOCK, reported, independent, corner, netlist_name, TOLERANCE, rows)


def extracted_text(data: dict, path: Path = PEX_NETLIST) -> str:
    """The extracted netlist mixer_pex.json was measured on (its SHA-1 in extra.extraction.netlist_sha1)."""
    want = (data.get("extra", {}).get("extraction") or {}).get("netlist_sha1")
    if not path.is_file():
        raise CheckError(f"{path} missing: the extracted netlist of {PEX_BENCH}.json is not there (make pex)")
    text = path.read_text()
    got = hashlib.sha1(text.encode()).hexdigest()
    if want != got:
        raise CheckError(f"{path} (SHA-1 {got[:10]}) is not the netlist {PEX_BENCH}.json was measured on "
                         f"({str(want)[:10]}): run the extracted bench again (make pex BLOCK=mixer)")
    return text


def draws_of(data: dict, bench: str) -> int:
    """How many Monte Carlo draws the results' feedthrough rows are the worst of (extra.mc_runs_per_corner)."""
    n = (data.get("extra") or {}).get("mc_runs_per_corner")
    if not isinstance(n, int) or n < 1:
        raise CheckError(f"{bench}.json does not say how many Monte Carlo draws it ran (extra.mc_runs_per_corner: "
                         f"{n!r}): the feedthrough rows are the worst of the draws, the check runs the same draws")
    return n


def check_bench(bench: str, results_dir: Path) -> list[dict]:
    """Every corner of build/results/<bench>.json (mixer or mixer_pex) against the check's simulation."""
    data = read_results(bench, results_dir)
    netlist_name = "extracted" if bench == PEX_BENCH else "schematic"
    text = extracted_text(data) if bench == PEX_BENCH else None
    n = draws_of(data, bench)
    corners = list(data.get("corners", []))
    if not corners:
        raise CheckError(f"{bench}.json holds no corner")
    rep = reported_rows(data)

    def one(name):
        try:
            return simulate(get_corner(name), n, text)
        except (spice.SpiceError, CheckError, UnknownCorner) as e:
            return e
    with ThreadPoolExecutor(len(corners)) as ex:   # otrex.spice.slots() bounds the decks running at once
        sims = list(ex.map(one, corners))
    out = []
    for c, sim in zip(corners, sims):
        if isinstance(sim, Exception):
            out.append(dict(row=f"{BLOCK}.*", corner=c, netlist=netlist_name, reported=None, independent=None,
                            ok=False, why=f"independent simulation failed: {str(sim)[:300]}"))
            continue
        out += compare(rep.get(c, {}), sim["figures"], c, netlist_name)
    return out
