"""Post-layout re-centring of the LNA's matching components (how C_x, C_o1, the tank shunt and R_o were sized).

    python -m otrex.recentre [--knobs XCX,XCO,XRSH,XRO] [--evals 60] [--views schematic,extracted]

A knob is one device of blocks/lna/lna.spice whose size moves: a square MIM (w = l) or a resistor's length. The
device is found by its size in both views - the schematic and the netlist extracted from the current layout
(build/pex/lna/otrex_lna_pex.spice, `make pex`) - and must be found exactly once in each. A candidate is measured
with the LNA bench (otrex.benches.lna.sp_run: the real bias cell, S-parameters and NF) at the seven short corners in
every view; the objective is the smallest margin of the rows in MARGIN_ROWS against spec/spec.toml, maximised by
Nelder-Mead. The extraction is held fixed while the sizes move (its wire parasitics barely depend on them), so the
result is a proposal: draw it (blocks/lna/layout.py SIZES), lay out and extract again, and measure. Nothing of the
design is changed here; the evaluations go to build/recentre/log.jsonl.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import BLOCKS, BUILD
from . import corners as _corners
from . import spec as _spec

SCHEMATIC = BLOCKS / "lna" / "lna.spice"
EXTRACTED = BUILD / "pex" / "lna" / "otrex_lna_pex.spice"   # the latest extraction (otrex.pex.run_block)
TOP = "otrex_lna"
#: the rows the re-centring trades against each other (the per-corner LNA rows that the matching sizes move)
MARGIN_ROWS = ("s11", "s22", "gain")
#: knob kinds: a square MIM moves w and l together, a resistor its length
KINDS = {"cap_cmim": ("w", "l"), "rppd": ("l",), "rsil": ("l",)}


class RecentreError(RuntimeError):
    pass


def _um(v: float) -> str:
    """A size as the netlists write it: micrometres with an e-6 exponent (6.1e-6)."""
    return f"{round(v * 1e6, 4):g}e-6"


def knobs_of(names: list[str]) -> dict:
    """{instance: (model, {param: value in m})} of the schematic's devices named."""
    from .layout.cdl import read_subckt
    _, _, inst = read_subckt(SCHEMATIC, TOP)
    have = {i: (model, p) for i, _, model, p in inst}
    out = {}
    for n in names:
        if n not in have:
            raise RecentreError(f"knob {n}: no such device in {SCHEMATIC} (devices: {', '.join(sorted(have))})")
        model, p = have[n]
        if model not in KINDS:
            raise RecentreError(f"knob {n}: a {model} has no size knob here (kinds: {', '.join(KINDS)})")
        if model == "cap_cmim" and p["w"] != p["l"]:
            raise RecentreError(f"knob {n}: only square MIM caps are moved (w = l)")
        out[n] = (model, {k: p[k] for k in ("w", "l")})
    return out


def _size_pattern(model: str, size: dict) -> re.Pattern:
    return re.compile(rf"\b{model}\s+w={re.escape(_um(size['w']))}\s+l={re.escape(_um(size['l']))}(?=\s)")


def variant(text: str, knobs: dict, values: dict, view: str) -> str:
    """`text` (one view's netlist) with each knob's device at its new size (values in um: the moved dimension).
    The schematic's device line is found by instance name, the extracted one by model and size; each exactly once."""
    for name, (model, size) in knobs.items():
        new = dict(size)
        for dim in KINDS[model]:
            new[dim] = values[name] * 1e-6
        repl = f"{model} w={_um(new['w'])} l={_um(new['l'])}"
        if view == "schematic":
            pat = re.compile(rf"^({re.escape(name)}\s.*?)\b{model}\s+w=\S+\s+l=\S+(?=\s)", re.M)
            hits = pat.findall(text)
            if len(hits) != 1:
                raise RecentreError(f"knob {name}: {len(hits)} device lines named so in the schematic (need 1)")
            text = pat.sub(lambda m: m.group(1) + repl, text)
        else:
            pat = _size_pattern(model, size)
            hits = pat.findall(text)
            if len(hits) != 1:
                raise RecentreError(f"knob {name}: {len(hits)} {model} of w={_um(size['w'])} l={_um(size['l'])} in the "
                                    "extracted netlist (need exactly 1): the layout does not match the schematic's "
                                    "sizes - run `make layout` and `make pex` first")
            text = pat.sub(repl, text)
    return text


def margin(results: dict, table: list | None = None) -> float:
    """Smallest margin (spec units) of MARGIN_ROWS over {(view, corner): {row: value}}; NaN or a missing value is
    -inf (never a pass)."""
    rows = {r.name: r for r in (table or _spec.load_table()) if r.block == "lna" and r.name in MARGIN_ROWS}
    worst = math.inf
    for vals in results.values():
        for name, row in rows.items():
            v = vals.get(name) if vals else None
            if v is None or not math.isfinite(v):
                return -math.inf
            worst = min(worst, row.margin(v))
    return worst


def measure(views: dict, knobs: dict, values: dict, corners: list) -> dict:
    from .benches import lna
    jobs = [(view, c) for view in views for c in corners]

    def one(job):
        view, c = job
        try:
            sp = lna.sp_run(c, block_text=variant(views[view], knobs, values, view))
        except Exception as e:  # noqa: BLE001 - a candidate without an operating point is a failed candidate
            print(f"recentre: {view}/{c.name}: {str(e)[:160]}", file=sys.stderr)
            return None
        return {k: sp[k] for k in MARGIN_ROWS}
    with ThreadPoolExecutor(min(8, len(jobs))) as ex:
        return dict(zip([(v, c.name) for v, c in jobs], ex.map(one, jobs)))


def main(argv=None) -> int:
    from scipy.optimize import minimize
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--knobs", default="XCX,XCO,XRSH,XRO", help="schematic devices to size (MIM w=l, resistor l)")
    ap.add_argument("--views", default="schematic,extracted")
    ap.add_argument("--corners", default="short")
    ap.add_argument("--evals", type=int, default=60)
    a = ap.parse_args(argv)
    try:
        knobs = knobs_of([k for k in a.knobs.split(",") if k])
        views = {}
        for v in a.views.split(","):
            if v not in ("schematic", "extracted"):
                raise RecentreError(f"view {v!r}: schematic or extracted")
            path = SCHEMATIC if v == "schematic" else EXTRACTED
            if not path.is_file():
                raise RecentreError(f"{path} missing: run `make pex` first")
            views[v] = path.read_text()
        corners = _corners.corner_set(a.corners)
        x0 = [size[KINDS[model][0]] * 1e6 for model, size in knobs.values()]
        for v, t in views.items():   # the unmoved sizes must be found in every view before anything runs
            variant(t, knobs, dict(zip(knobs, x0)), v)
    except (RecentreError, _corners.UnknownCorner) as e:
        print(f"recentre: error: {e}", file=sys.stderr)
        return 2
    log = BUILD / "recentre" / "log.jsonl"
    log.parent.mkdir(parents=True, exist_ok=True)
    table = _spec.load_table()
    best = {"margin": -math.inf}

    def cost(x):
        values = dict(zip(knobs, (float(v) for v in x)))
        if min(values.values()) < 0.4:     # below the kit's smallest drawn sizes here
            return 1e3
        res = measure(views, knobs, values, corners)
        m = margin(res, table)
        with log.open("a") as f:
            f.write(json.dumps({"values": values, "margin": m}) + "\n")
        if m > best["margin"]:
            best.update(margin=m, values=values, results={f"{v}/{c}": r for (v, c), r in res.items()})
        print(f"recentre: {json.dumps({k: round(v, 3) for k, v in values.items()})} margin {m:.3f}", flush=True)
        return -m if math.isfinite(m) else 1e3
    simplex = [x0] + [[v * (1.12 if i == j else 1.0) for j, v in enumerate(x0)] for i in range(len(x0))]
    minimize(cost, x0, method="Nelder-Mead", options={"maxfev": a.evals, "initial_simplex": simplex})
    print(json.dumps(best, indent=1, default=str))
    return 0 if best["margin"] >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
