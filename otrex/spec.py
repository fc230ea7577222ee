"""Spec check (make spec): the spec table (spec/spec.toml) against the measured results of every bench.

Benches write build/results/<bench>.json:
  {"bench": "lna", "corner_set": "short", "corners": ["typ", ...],
   "rows": [{"name": "gain", "corner": "typ", "value": 17.2}, ...],
   "soa":  [{"corner": "typ", "pass": true, "worst": "Vce 1.21 V (q.x1...)"}, ...]}
Prints measured / limit / brief / margin / pass per row and corner, writes build/spec/results.json and
reports/spec.md, and exits non-zero on any failing, missing (once the bench exists) or unreadable result.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import BLOCKS, BUILD, REPORTS, SPEC_DIR

SPEC_FILE = SPEC_DIR / "spec.toml"
RESULTS_DIR = BUILD / "results"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    block: str
    name: str
    what: str
    unit: str
    kind: str
    limit: float
    brief: object
    bench: str
    corners: str
    reason: str = ""
    added: bool = False
    #: "extracted": the row's figure is defined after parasitic extraction; a result measured on the schematic
    #: netlist is judged against the limit but reported as schematic-only until a bench writes stage "extracted"
    stage: str = "schematic"

    def ok(self, value: float) -> bool:
        return value >= self.limit if self.kind == "min" else value <= self.limit

    def margin(self, value: float) -> float:
        return value - self.limit if self.kind == "min" else self.limit - value

    @property
    def key(self) -> str:
        return f"{self.block}.{self.name}"


def load_table(path: Path = SPEC_FILE) -> list[Row]:
    try:
        with open(path, "rb") as fh:
            t = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"cannot read the spec table {path}: {e}") from None
    rows = []
    for r in t.get("row", []):
        try:
            row = Row(block=r["block"], name=r["name"], what=r["what"], unit=r["unit"], kind=r["kind"],
                      limit=float(r["limit"]), brief=r["brief"], bench=r["bench"], corners=r["corners"],
                      reason=r.get("reason", ""), added=bool(r.get("added", False)),
                      stage=r.get("stage", "schematic"))
        except (KeyError, TypeError, ValueError) as e:
            raise SpecError(f"{path}: row {r.get('block')}.{r.get('name')} is malformed ({e})") from None
        if row.kind not in ("min", "max"):
            raise SpecError(f"{path}: {row.key}: kind must be 'min' or 'max', not {row.kind!r}")
        if row.stage not in ("schematic", "extracted"):
            raise SpecError(f"{path}: {row.key}: stage must be 'schematic' or 'extracted', not {row.stage!r}")
        if row.corners not in ("each", "across"):
            raise SpecError(f"{path}: {row.key}: corners must be 'each' or 'across'")
        if not row.added and isinstance(row.brief, (int, float)) and float(row.brief) != row.limit and not row.reason:
            raise SpecError(f"{path}: {row.key}: limit {row.limit} differs from the brief's {row.brief} "
                            "without a written reason")
        rows.append(row)
    keys = [r.key for r in rows]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise SpecError(f"{path}: duplicate rows {sorted(dup)}")
    if not rows:
        raise SpecError(f"{path}: no rows")
    return rows


#: benches whose results come from a flow target that `make` does not run (layout and extraction take minutes)
FLOW_TARGETS = {"layout": "make tile"}


def bench_exists(bench: str) -> bool:
    """A bench exists once its block folder holds a tb_*.spice."""
    return any((BLOCKS / bench).glob("tb_*.spice")) if (BLOCKS / bench).is_dir() else False


def _results(cache: dict, results_dir: Path, src: str, extracted: bool):
    """The results file `src`.json, read once: its dict, None when it does not exist, or the exception that makes it
    unreadable (no rows/corners list; an extracted bench's file that does not say stage 'extracted')."""
    if src not in cache:
        f = results_dir / f"{src}.json"
        if not f.exists():
            cache[src] = None
        else:
            try:
                data = json.loads(f.read_text())
                if not isinstance(data.get("rows"), list) or not isinstance(data.get("corners"), list):
                    raise ValueError("no 'rows' or 'corners' list")
                if extracted and data.get("stage") != "extracted":
                    raise ValueError("an extracted bench's results must say stage 'extracted'")
                cache[src] = data
            except (OSError, ValueError) as e:
                cache[src] = ValueError(f"{f}: {e}")
    return cache[src]


def _judge(row: Row, base: dict, data: dict, c: str) -> dict:
    """One row at one corner against its limit: missing, not a number, FAIL or pass."""
    hits = [r for r in data["rows"] if r.get("name") == row.name and r.get("corner") == c]
    if not hits:
        return {**base, "corner": c, "value": None, "pass": False, "status": "missing", "counts": True}
    try:
        v = float(hits[-1].get("value"))
    except (TypeError, ValueError):
        v = float("nan")
    if not math.isfinite(v):
        return {**base, "corner": c, "value": None, "pass": False, "status": "not a number", "counts": True}
    ok = row.ok(v)
    return {**base, "corner": c, "value": v, "margin": row.margin(v), "pass": ok,
            "status": "pass" if ok else "FAIL", "counts": True, "stage": data.get("stage", "schematic")}


def check(rows: list[Row], results_dir: Path = RESULTS_DIR, exists=bench_exists) -> list[dict]:
    out = []
    cache: dict = {}
    for row in rows:
        base = dict(block=row.block, name=row.name, unit=row.unit, limit=row.limit, brief=row.brief, kind=row.kind)
        # a row defined after extraction reads the extracted bench's results (<bench>_pex.json) once they exist
        src = row.bench
        if row.stage == "extracted" and (results_dir / f"{row.bench}_pex.json").exists():
            src = f"{row.bench}_pex"
        data = _results(cache, results_dir, src, extracted=src != row.bench)
        if data is None:
            has = exists(row.bench)
            # results written by a flow target outside `make` (layout/extraction): not yet run is listed, with the
            # target that fills it, and does not count until that target has run
            if not has and row.bench in FLOW_TARGETS:
                out.append({**base, "corner": "-", "value": None, "pass": False,
                            "status": f"missing (run `{FLOW_TARGETS[row.bench]}`)", "counts": False})
                continue
            out.append({**base, "corner": "-", "value": None, "pass": False,
                        "status": "missing" if has else "missing (no bench yet)", "counts": has})
            continue
        if isinstance(data, Exception):
            out.append({**base, "corner": "-", "value": None, "pass": False,
                        "status": f"unreadable: {data}", "counts": True})
            continue
        for c in (data["corners"] if row.corners == "each" else ["across"]):
            r = _judge(row, base, data, c)
            if r["pass"] and row.stage == "extracted" and r["stage"] != "extracted":
                r["status"] = "pass (schematic; extracted pending)"
            out.append(r)
    # after extraction: once a bench's extracted results exist (<bench>_pex.json), every other per-corner row of
    # that bench is judged on them too, as block '<block> (extracted)' - a block counts only if it still meets its
    # specification after extraction
    for row in rows:
        if row.stage == "extracted" or row.corners != "each":
            continue
        data = _results(cache, results_dir, f"{row.bench}_pex", extracted=True)
        if data is None:
            continue
        base = dict(block=f"{row.block} (extracted)", name=row.name, unit=row.unit, limit=row.limit,
                    brief=row.brief, kind=row.kind)
        if isinstance(data, Exception):
            out.append({**base, "corner": "-", "value": None, "pass": False, "status": f"unreadable: {data}",
                        "counts": True})
            continue
        out += [_judge(row, base, data, c) for c in data["corners"]]
    # safe operating area, per bench and corner
    for bench, data in sorted(cache.items(), key=lambda kv: kv[0]):
        if not isinstance(data, dict):
            continue
        soa = {s.get("corner"): s for s in data.get("soa", [])}
        for c in data["corners"]:
            s = soa.get(c)
            ok = bool(s and s.get("pass") is True)
            out.append(dict(block=bench, name="soa", unit="", limit="Vce<1.6 V, lv MOS<=1.65 V", brief="brief",
                            kind="soa", corner=c, value=(s or {}).get("worst"), **{"pass": ok},
                            status="pass" if ok else ("missing" if s is None else "FAIL"), counts=True))
    return out


def _fmt(v, unit=""):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.3g}"
    return str(v)


def report(results: list[dict], rows: list[Row]) -> str:
    lines = ["# OTREX spec check", "",
             "Generated by `make spec` from spec/spec.toml and build/results/*.json. Brief = the brief's figure; "
             "'none' = a row the brief does not have (added for the datasheet).", "",
             "| block | row | corner | measured | unit | limit | brief | margin | verdict |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        kind = {"min": ">=", "max": "<="}.get(r["kind"], "")
        lines.append(f"| {r['block']} | {r['name']} | {r['corner']} | {_fmt(r['value'])} | {r['unit']} | "
                     f"{kind} {_fmt(r['limit'])} | {_fmt(r['brief'])} | {_fmt(r.get('margin'))} | {r['status']} |")
    pending = sorted({f"{r['block']}.{r['name']}" for r in results if r["status"].startswith("pass (schematic")})
    if pending:
        lines += ["", "Measured on the schematic netlist only (the row is defined after extraction; no extracted "
                  "netlist of the block yet): " + ", ".join(pending) + "."]
    revised = [row for row in rows if row.reason]
    lines += ["", "Revised limits: " + (", ".join(f"{r.key} ({r.reason})" for r in revised) if revised
                                         else "none (milestone 1 confirmed every brief figure).")]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, default=RESULTS_DIR)
    ap.add_argument("--table", type=Path, default=SPEC_FILE)
    ap.add_argument("--out", type=Path, default=BUILD / "spec" / "results.json")
    ap.add_argument("--report", type=Path, default=REPORTS / "spec.md")
    a = ap.parse_args(argv)
    try:
        rows = load_table(a.table)
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        return 2
    res = check(rows, a.results)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(res, indent=1))
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(report(res, rows))
    w = max(len(f"{r['block']}.{r['name']}") for r in res)
    print(f"{'row':{w}}  {'corner':14} {'measured':>10} {'limit':>12} {'brief':>8} {'margin':>8}  verdict")
    for r in res:
        kind = {"min": ">=", "max": "<="}.get(r["kind"], "")
        print(f"{r['block'] + '.' + r['name']:{w}}  {r['corner']:14} {_fmt(r['value']):>10} "
              f"{kind + ' ' + _fmt(r['limit']) + ' ' + r['unit']:>12} {_fmt(r['brief']):>8} "
              f"{_fmt(r.get('margin')):>8}  {r['status']}")
    failing = [r for r in res if r["counts"] and not r["pass"]]
    pending = [r for r in res if not r["counts"]]
    schematic = [r for r in res if r["status"].startswith("pass (schematic")]
    print(f"\nspec: {sum(r['pass'] for r in res)} pass ({len(schematic)} of them on the schematic only, the row "
          f"asks for after-extraction), {len(failing)} failing, {len(pending)} missing (no bench yet, or a flow target not run)  ->  {a.out}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())


def limit(block: str, name: str, path: Path = SPEC_FILE) -> float:
    """The limit in force for one row (benches use it for yields; the spec table stays the one source)."""
    for r in load_table(path):
        if r.block == block and r.name == name:
            return r.limit
    raise SpecError(f"{path}: no row {block}.{name}")
