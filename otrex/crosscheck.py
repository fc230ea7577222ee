"""Independent checks of the blocks' reported figures (issue 36; the LNA's, issue 31, is otrex/lnacheck.py).

The brief: each reported figure is compared with an independent simulation - another analysis or method, its own
deck and its own post-processing - tightly enough to catch a factor of 2, a swapped edge or sense, and min for max.
A block's check is the file blocks/<block>/check.py (beside its deck blocks/<block>/tb_<block>_check.spice); it
shares nothing with the block's bench.py but the block netlist, the kit and the corner definitions. It defines

    BENCHES    the results files it checks (build/results/<bench>.json), e.g. ("mixer", "mixer_pex")
    ROWS       the spec rows (names of spec/spec.toml for this block) it holds against an own simulation
    TOLERANCE  {row: Tolerance}: how far reported and independent may differ, each with its engineering reason
    check_bench(bench, results_dir) -> list of records (compare() below)

    python -m otrex.crosscheck [--results build/results] [--only mixer,bias]

runs every block's check (or those named), prints one table, writes build/crosscheck/<block>.json, and exits 1
when any figure disagrees, is missing, is NaN or its simulation failed. Part of the CI sign-off (step crosscheck).
What here is shared by every check (the LNA's too): the tolerance, the check's own worst-end reduction (`end`: on
purpose not otrex.spec.worst, so that a slip in one is not repeated by the other), the comparison record, its
message and table, the reader of a results file's rows, and a reading of transients that is none of the benches'
(`fit_tones`: least squares over a window of any length, where the benches read a coherent window by FFT).
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BLOCKS, BUILD

RESULTS = BUILD / "results"
OUT = BUILD / "crosscheck"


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


def compare(block: str, reported: dict, independent: dict, corner: str, netlist_name: str, tolerance: dict,
            rows, coarse: dict | None = None) -> list[dict]:
    """One record per row of `rows`: reported (the results file) against independent (the check's figure), within
    tolerance[row]. `coarse`: the check's figure on the bench's own grid where the check's grid is denser (the
    reported worst must then lie between the two, within the tolerance). A row missing from either side, or not a
    finite number, fails."""
    out = []
    for n in rows:
        a, b = reported.get(n), independent.get(n)
        bc = (coarse or {}).get(n, b)
        rec = dict(row=f"{block}.{n}", corner=corner, netlist=netlist_name, reported=a, independent=b,
                   independent_coarse=bc)
        try:
            a, b, bc = float(a), float(b), float(bc)
        except (TypeError, ValueError):
            out.append({**rec, "ok": False, "why": a if isinstance(a, str) else "missing"})
            continue
        if not all(math.isfinite(x) for x in (a, b, bc)):
            out.append({**rec, "ok": False, "why": "not a number"})
            continue
        tol = tolerance[n].allowed(b)
        lo, hi = min(b, bc), max(b, bc)
        diff = a - hi if a > hi else a - lo if a < lo else 0.0
        ok = abs(diff) <= tol
        span = f"{b:.4g}" if lo == hi else f"{lo:.4g} ... {hi:.4g}"
        note = ""
        if ok and abs(b - bc) > tol:
            note = (f"the check's dense grid reads {b:.4g} between the bench's points ({bc:.4g} on them): the bench's "
                    "grid misses the deepest point")
        out.append({**rec, "diff": diff, "tolerance": tol, "ok": ok, "note": note,
                    "why": "" if ok else f"differs by {diff:+.4g} from {span} (tolerance {tol:.3g})"})
    return out


def failed(row: str, corner: str, netlist_name: str, why: str) -> dict:
    """A record for a check that could not compare (results unreadable, simulation failed): a failure."""
    return dict(row=row, corner=corner, netlist=netlist_name, reported=None, independent=None, ok=False, why=why)


def message(r: dict) -> str:
    def f(x):
        return f"{x:.4g}" if isinstance(x, (int, float)) else str(x)
    grid = ""
    if isinstance(r.get("independent_coarse"), (int, float)) and r["independent_coarse"] != r.get("independent"):
        grid = f" ({f(r['independent_coarse'])} on the bench's grid)"
    return (f"{r['row']} at {r['corner']} ({r['netlist']}): reported {f(r['reported'])}, independent "
            f"{f(r['independent'])}{grid}: {r['why']}")


def reported_rows(data: dict) -> dict:
    """{corner: {row: value}} of a results file's rows ("across" for an across-corner row). A row written more than
    once at a corner is given as the text 'written N times' (compare fails it: which one is the figure is not
    clear)."""
    seen: dict = {}
    for r in data.get("rows", []):
        if r.get("corner") in data.get("corners", []) + ["across"]:
            seen.setdefault(r["corner"], {}).setdefault(r["name"], []).append(r.get("value"))
    return {c: {n: v[0] if len(v) == 1 else f"written {len(v)} times" for n, v in rows.items()}
            for c, rows in seen.items()}


def read_results(bench: str, results_dir: Path = RESULTS) -> dict:
    """build/results/<bench>.json; CheckError naming the file when it is missing or unreadable."""
    f = Path(results_dir) / f"{bench}.json"
    try:
        return json.loads(f.read_text())
    except (OSError, ValueError) as e:
        raise CheckError(f"results unreadable or missing ({f}: {e}); run the bench (make signoff)") from None


def table(records: list[dict]) -> str:
    lines = [f"{'row':18} {'corner':12} {'netlist':10} {'reported':>10} {'independent':>12} {'(bench grid)':>12} "
             f"{'diff':>9} {'tol':>7}  verdict"]
    for r in records:
        fmt = lambda x: f"{x:.4g}" if isinstance(x, float) else "-"   # noqa: E731
        lines.append(f"{r['row']:18} {r['corner']:12} {r['netlist']:10} {fmt(r.get('reported')):>10} "
                     f"{fmt(r.get('independent')):>12} {fmt(r.get('independent_coarse')):>12} "
                     f"{fmt(r.get('diff')):>9} {fmt(r.get('tolerance')):>7}  "
                     f"{'agree' if r['ok'] else 'DISAGREE: ' + r['why']}")
    return "\n".join(lines)


def fit_tones(t, v, freqs, trend: int = 2) -> dict:
    """The checks' own reading of a transient (no coherent window, no FFT): cosines and sines at every frequency of
    `freqs` and a polynomial in time of degree `trend` (what is left of a slow settling), fitted to v(t) together by
    least squares over whatever window t spans. -> {f: peak amplitude} for each f, 'mean' (the fit's non-periodic
    part averaged over the window) and 'rms_residual'. The basis must hold every component of the signal that is not
    negligible: what it leaves out leaks into the amplitudes (the residual shows it). Frequencies that the window
    separates by less than half a cycle, or a window of fewer than 4 samples per basis function, are refused."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    freqs = np.asarray(sorted(float(f) for f in freqs), dtype=float)
    span = float(t[-1] - t[0])
    if freqs.size == 0 or freqs[0] <= 0:
        raise CheckError("fit_tones: no frequency, or one not above 0 Hz")
    if freqs.size > 1 and np.min(np.diff(freqs)) < 0.5 / span:
        raise CheckError(f"fit_tones: two frequencies {np.min(np.diff(freqs)):g} Hz apart cannot be told apart in a "
                         f"{span:g} s window")
    if len(t) < 4 * (2 * freqs.size + trend + 1):
        raise CheckError(f"fit_tones: {len(t)} samples for {2 * freqs.size + trend + 1} basis functions")
    x = (t - t[0]) / span
    cols = [x ** k for k in range(trend + 1)]
    for f in freqs:
        w = 2 * np.pi * f * (t - t[0])
        cols += [np.cos(w), np.sin(w)]
    a = np.stack(cols, axis=1)
    coef, *_ = np.linalg.lstsq(a, v, rcond=None)
    if not np.all(np.isfinite(coef)):
        raise CheckError("fit_tones: the fit is not a number")
    res = v - a @ coef
    out = {float(f): float(np.hypot(coef[trend + 1 + 2 * i], coef[trend + 2 + 2 * i])) for i, f in enumerate(freqs)}
    out["mean"] = float(sum(coef[k] / (k + 1) for k in range(trend + 1)))     # the polynomial's mean over x in [0, 1]
    out["rms_residual"] = float(np.sqrt(np.mean(res ** 2)))
    return out


# ------------------------------------------------------------------------------------------------ the checks
def check_files(root: Path = BLOCKS) -> dict[str, Path]:
    """{block: blocks/<block>/check.py} for every block folder that has one."""
    return {p.parent.name: p for p in sorted(Path(root).glob("*/check.py"))}


def load(block: str, root: Path = BLOCKS):
    """The check module of a block (blocks/<block>/check.py), imported as otrex_check_<block>."""
    f = check_files(root).get(block)
    if f is None:
        raise CheckError(f"block {block!r} has no independent check (blocks/{block}/check.py); checks: "
                         f"{', '.join(check_files(root)) or 'none'}")
    name = f"otrex_check_{block}"
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, f)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    for attr in ("BENCHES", "ROWS", "TOLERANCE", "check_bench"):
        if not hasattr(mod, attr):
            raise CheckError(f"{f} defines no {attr} (otrex/crosscheck.py: what a block's check defines)")
    missing = [r for r in mod.ROWS if r not in mod.TOLERANCE]
    if missing:
        raise CheckError(f"{f}: rows {missing} have no TOLERANCE")
    return mod


def run(block: str, results_dir: Path = RESULTS) -> list[dict]:
    """Every results file of one block's check against its simulation (a check that raises is a failed record)."""
    mod = load(block)
    recs = []
    for bench in mod.BENCHES:
        try:
            recs += mod.check_bench(bench, results_dir)
        except (CheckError, RuntimeError, OSError, ValueError) as e:
            recs.append(failed(f"{block}.*", "-", bench, f"check failed: {str(e)[:300]}"))
    return recs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, default=RESULTS)
    ap.add_argument("--only", default="", help="blocks to check (default: every block with a check.py)")
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    known = list(check_files())
    blocks = [b for b in a.only.split(",") if b] or known
    bad = [b for b in blocks if b not in known]
    if bad:
        print(f"crosscheck: no check for {', '.join(bad)}; checks: {', '.join(known)}", file=sys.stderr)
        return 2
    for b in blocks:          # imported one after another; their simulations then run side by side
        load(b)
    # the blocks' checks at once: otrex.spice.slots() bounds the decks of all of them together, so one block's last
    # long decks do not leave the other cores idle
    with ThreadPoolExecutor(len(blocks)) as ex:
        per_block = list(ex.map(lambda b: run(b, a.results), blocks))
    allrecs = []
    for b, recs in zip(blocks, per_block):
        allrecs += recs
        a.out.mkdir(parents=True, exist_ok=True)
        mod = load(b)
        (a.out / f"{b}.json").write_text(json.dumps(
            {"tolerance": {k: vars(v) for k, v in mod.TOLERANCE.items()}, "records": recs}, indent=1, default=str))
    print(table(allrecs))
    for r in allrecs:
        if r.get("note"):
            print(f"crosscheck: note: {r['row']} at {r['corner']} ({r['netlist']}): {r['note']}")
    bad = [r for r in allrecs if not r["ok"]]
    for r in bad:
        print("crosscheck: " + message(r), file=sys.stderr)
    print(f"crosscheck: {len(allrecs) - len(bad)} of {len(allrecs)} figures agree with the independent simulations "
          f"({', '.join(blocks)}) -> {a.out}")
    return 1 if bad or not allrecs else 0


if __name__ == "__main__":
    sys.exit(main())
