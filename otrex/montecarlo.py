"""Long-form Monte Carlo (make mc): mismatch draws of the LNA (with its bias cell), the mixer quad and RF pair, and
the bias cell at one corner, with yield against the spec table.

    python -m otrex.montecarlo [--runs 200] [--corner typ]

Kit *_mismatch sections, mm_ok=1 on every instance, fixed seeds 1..N (the same seeds give the same draws). Yield =
fraction of runs meeting every limit of the rows named in YIELD_ROWS, read from spec/spec.toml. A NaN, a missing run
or a failed deck fails the whole command (a run that failed proves nothing). Writes build/results/montecarlo.json
and reports/montecarlo.md.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import BUILD
from .runs import write_atomic
from . import corners as _corners
from . import runs as _runs
from . import spec as _spec

#: which spec rows each block's Monte Carlo samples are judged against (sample name -> spec row name)
YIELD_ROWS = {"lna": {"gain": "gain", "nf": "nf", "s11": "s11", "s22": "s22"},
              "mixer": {"lo_to_rf_dbm": "lo_to_rf", "lo_to_if_dbm": "lo_to_if"},
              # the bias mirrors: each draw's LNA bias current, |deviation from the nominal| against the drift row
              "bias": {"ilna_dev_pct": "drift"}}
BLOCKS = tuple(YIELD_ROWS)
CHUNK = 10


class MonteCarloError(RuntimeError):
    pass


def yields(block: str, samples: dict, table: list | None = None) -> dict:
    """Per-row and joint yield of `samples` ({sample name: [values]}) against the spec rows of `block`.
    Any NaN or a length mismatch raises: an unreadable sample is a failure, not a pass."""
    table = table if table is not None else _spec.load_table()
    rows = {r.name: r for r in table if r.block == block}
    names = YIELD_ROWS[block]
    n = {len(samples[k]) for k in names}
    if len(n) != 1 or 0 in n:
        raise MonteCarloError(f"{block}: samples of unequal or zero length {sorted(n)}")
    ok_all = np.ones(n.pop(), dtype=bool)
    out = {}
    for k, row_name in names.items():
        v = np.asarray(samples[k], dtype=float)
        if not np.all(np.isfinite(v)):
            raise MonteCarloError(f"{block}.{k}: Monte Carlo sample holds NaN/inf")
        row = rows[row_name]
        # each draw judged by the spec check's own verdict (Row.ok: >= limit for a "min" row, <= for a "max" row):
        # the yield counts what the spec check would pass, not a comparison written a second time
        ok = np.array([row.ok(float(x)) for x in v], dtype=bool)
        ok_all &= ok
        worst = row.worst(v)
        out[row_name] = {"limit": row.limit, "kind": row.kind, "brief": row.brief, "mean": float(v.mean()),
                         "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0, "worst": worst,
                         "yield": float(ok.mean())}
    out["joint_yield"] = float(ok_all.mean())
    return out


def bias_deviation_pct(ilna_ma) -> tuple[float, list]:
    """The bias cell's Monte Carlo sample: each draw's LNA bias current as |deviation| in % from the median of the
    draws (the nominal the mirrors scatter about) -> (median mA, [% per draw, in draw order]). Judged against the
    drift row's limit (YIELD_ROWS); a NaN or a median that is not above 0 is an error."""
    il = np.asarray(ilna_ma, dtype=float)
    if il.size == 0 or not np.all(np.isfinite(il)):
        raise MonteCarloError("bias: the LNA bias current sample is empty or holds NaN/inf")
    nom = float(np.median(il))
    if not nom > 0:
        raise MonteCarloError(f"bias: median LNA bias current {nom} mA is not above 0")
    return nom, (100 * np.abs(il / nom - 1)).tolist()


def _lna(c, runs: int) -> dict:
    from .benches import lna
    chunks = [(s0, min(CHUNK, runs - (s0 - 1))) for s0 in range(1, runs + 1, CHUNK)]
    with ThreadPoolExecutor(max(1, min(len(chunks), _runs.cores()))) as ex:
        parts = list(ex.map(lambda a: lna.monte_carlo(a[1], c, a[0]), chunks))
    return {k: sum((p[k] for p in parts), []) for k in ("gain", "nf", "s11", "s22", "i_lna_ma")}


def _mixer(c, runs: int) -> dict:
    from .benches import mixer
    m = mixer.measure_many([c], mc_runs=runs, with_soa=False, tag="mclong")[0]["mc"]
    if len(m) != runs:
        raise MonteCarloError(f"mixer: {len(m)} of {runs} Monte Carlo runs came back")
    return {k: [r[k] for r in m] for k in ("lo_to_rf_dbm", "lo_to_if_dbm", "if_dc_offset_mv")}


def _bias(c, runs: int) -> dict:
    from .benches import bias
    return bias.monte_carlo(runs, c)


def run(runs: int, corner: str = "typ") -> dict:
    c = _corners.get(corner)
    lna_s, mix_s, bias_s = _lna(c, runs), _mixer(c, runs), _bias(c, runs)
    nom, bias_s["ilna_dev_pct"] = bias_deviation_pct(bias_s["ilna_ma"])
    res = {
        "corner": corner, "runs": runs, "seeds": [1, runs],
        "lna": {"yield": yields("lna", lna_s), "i_lna_ma": _summary(lna_s["i_lna_ma"]), "samples": lna_s},
        "mixer": {"yield": yields("mixer", mix_s), "if_dc_offset_mv": _summary(mix_s["if_dc_offset_mv"]),
                  "samples": mix_s},
        "bias": {"yield": yields("bias", bias_s), "ilna_ma": _summary(bias_s["ilna_ma"]),
                 "vref": _summary(bias_s["vref"]), "ilna_nominal_ma": nom, "samples": bias_s},
    }
    return res


def results_doc(res: dict) -> dict:
    """build/results/montecarlo.json for the spec checker: one yield row per block (block.yield, in %, at the
    Monte Carlo corner). SOA is not judged here: the same netlists' SOA is each block bench's verdict."""
    c = res["corner"]
    return {"bench": "montecarlo", "corner_set": f"{res['runs']} runs", "corners": [c],
            "rows": [{"block": b, "name": "yield", "corner": c, "value": 100 * res[b]["yield"]["joint_yield"]}
                     for b in BLOCKS],
            "soa": "not judged here: each block bench checks the SOA of the same netlist", "extra": res}


def _summary(v) -> dict:
    a = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(a)):
        raise MonteCarloError("Monte Carlo sample holds NaN/inf")
    return {"mean": float(a.mean()), "sigma": float(a.std(ddof=1)), "min": float(a.min()), "max": float(a.max())}


def report(res: dict) -> str:
    L = [f"# Monte Carlo — {res['runs']} runs at corner `{res['corner']}` (seeds {res['seeds'][0]}…{res['seeds'][1]})",
         "", "Generated by `make mc` (otrex/montecarlo.py). Kit `*_mismatch` sections, `mm_ok=1` on every instance. "
         "Yield = fraction of runs meeting the limit in force (spec/spec.toml); brief = the brief's figure. LNA NF in "
         "dB referred to T0 = 290 K (otrex.noise.nf_to_t0).", "",
         "| block | row | limit | brief | mean | σ | worst run | yield |", "|---|---|---|---|---|---|---|---|"]
    for b in BLOCKS:
        for name, y in res[b]["yield"].items():
            if name == "joint_yield":
                continue
            k = ">=" if y["kind"] == "min" else "<="
            L.append(f"| {b} | {name} | {k} {y['limit']:g} | {y['brief']} | {y['mean']:.3g} | {y['sigma']:.3g} | "
                     f"{y['worst']:.3g} | {100 * y['yield']:.1f} % |")
        L.append(f"| {b} | all rows above | | | | | | {100 * res[b]['yield']['joint_yield']:.1f} % |")
    b = res["bias"]
    L += ["", "Bias row: each draw's LNA bias current, |deviation from the median of the draws| in %, against the "
          "drift row's limit. Yield rows (block.yield in spec/spec.toml) judge the 'all rows above' line.", "",
          f"- LNA bias current {b['ilna_ma']['mean']:.3f} mA, σ {100 * b['ilna_ma']['sigma'] / b['ilna_ma']['mean']:.1f} %,"
          f" range {b['ilna_ma']['min']:.3f}–{b['ilna_ma']['max']:.3f} mA.",
          f"- vref {b['vref']['mean']:.4f} V, σ {1e3 * b['vref']['sigma']:.1f} mV.",
          f"- LNA supply current (LNA with the bias cell drawn): σ {res['lna']['i_lna_ma']['sigma']:.3f} mA; "
          f"mixer IF DC offset σ {res['mixer']['if_dc_offset_mv']['sigma']:.2f} mV."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=200)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--report", default=str(BUILD / "montecarlo" / "montecarlo.md"),
                    help="markdown report (make mc writes the committed reports/montecarlo.md)")
    a = ap.parse_args(argv)
    if a.runs < 2:
        print("montecarlo: --runs must be at least 2 (a spread needs two draws)", file=sys.stderr)
        return 2
    try:
        res = run(a.runs, a.corner)
    except (MonteCarloError, RuntimeError, _corners.UnknownCorner) as e:
        print(f"montecarlo: FAILED: {e}", file=sys.stderr)
        return 1
    out = write_atomic(BUILD / "results" / "montecarlo.json", json.dumps(results_doc(res), indent=1))   # whole
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    from .provenance import stamped
    text = stamped(report(res), "reports/montecarlo.md", f"python -m otrex.montecarlo --runs {a.runs} --corner {a.corner}")
    Path(a.report).write_text(text)
    print(text)
    print(f"montecarlo: yields -> {out} (judged by the spec check: rows lna.yield, mixer.yield, bias.yield)")
    joint = min(res[b]["yield"]["joint_yield"] for b in BLOCKS)
    return 0 if math.isfinite(joint) else 1


if __name__ == "__main__":
    sys.exit(main())
