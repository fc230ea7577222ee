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

import numpy as np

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
    #: frequency condition in GHz: (f_lo, f_hi) band or (f,) spot; () when the row has none
    f_ghz: tuple = ()
    #: two-tone rows: the tone spacing(s) in MHz about the spot f_ghz - the sign-off form (CI) and the datasheet form
    #: (`--corners long`); the row's figure is the worst over the spacings of the form run. () when not a two-tone row
    spacing_mhz: tuple = ()
    spacing_mhz_long: tuple = ()

    @property
    def f_hz(self) -> tuple:
        return tuple(f * 1e9 for f in self.f_ghz)

    def ok(self, value: float) -> bool:
        return value >= self.limit if self.kind == "min" else value <= self.limit

    def worst(self, values) -> float:
        """The worst of several values of this row (over a band, draws, or results of one corner): worst()."""
        return worst(values, self.kind)

    def margin(self, value: float) -> float:
        return value - self.limit if self.kind == "min" else self.limit - value

    @property
    def key(self) -> str:
        return f"{self.block}.{self.name}"


def worst(values, kind: str) -> float:
    """The worst of `values` for a row of `kind`: the least for a "min" row (value >= limit: gain, K), the greatest
    for a "max" row (value <= limit: |S11|, NF). Every band, draw and corner reduction of a reported figure goes
    through here. A NaN among the values gives NaN (a point that failed is never skipped); no value raises."""
    a = np.asarray(values, dtype=float).ravel()
    if a.size == 0:
        raise SpecError("worst of no values")
    if kind == "min":
        return float(np.min(a))
    if kind == "max":
        return float(np.max(a))
    raise SpecError(f"worst: kind must be 'min' or 'max', not {kind!r}")


def spread(values) -> float:
    """Greatest minus least of `values` (>= 0): an across-corner change such as lna.gain_change."""
    a = np.asarray(values, dtype=float).ravel()
    if a.size == 0:
        raise SpecError("spread of no values")
    return float(np.max(a) - np.min(a))


def kinds(block: str, path: Path = SPEC_FILE) -> dict:
    """{row name: kind} of a block's rows: the sense each bench reduction takes its worst in."""
    return {r.name: r.kind for r in load_table(path) if r.block == block}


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
                      stage=r.get("stage", "schematic"), f_ghz=tuple(float(f) for f in r.get("f_ghz", ())),
                      spacing_mhz=tuple(float(f) for f in r.get("spacing_mhz", ())),
                      spacing_mhz_long=tuple(float(f) for f in r.get("spacing_mhz_long", ())))
        except (KeyError, TypeError, ValueError) as e:
            raise SpecError(f"{path}: row {r.get('block')}.{r.get('name')} is malformed ({e})") from None
        if row.kind not in ("min", "max"):
            raise SpecError(f"{path}: {row.key}: kind must be 'min' or 'max', not {row.kind!r}")
        if row.stage not in ("schematic", "extracted"):
            raise SpecError(f"{path}: {row.key}: stage must be 'schematic' or 'extracted', not {row.stage!r}")
        if len(row.f_ghz) > 2 or (len(row.f_ghz) == 2 and not 0 < row.f_ghz[0] < row.f_ghz[1]):
            raise SpecError(f"{path}: {row.key}: f_ghz must be [f] or [f_lo, f_hi] with 0 < f_lo < f_hi")
        if row.spacing_mhz or row.spacing_mhz_long:
            if not (row.spacing_mhz and row.spacing_mhz_long) or len(row.f_ghz) != 1:
                raise SpecError(f"{path}: {row.key}: a two-tone row needs a spot f_ghz = [f] (the centre) and both "
                                "spacing_mhz (sign-off) and spacing_mhz_long (datasheet)")
            if min(row.spacing_mhz + row.spacing_mhz_long) <= 0 or \
                    max(row.spacing_mhz + row.spacing_mhz_long) >= 2e3 * row.f_ghz[0]:
                raise SpecError(f"{path}: {row.key}: tone spacings must lie between 0 and twice the centre frequency")
            if not set(row.spacing_mhz) <= set(row.spacing_mhz_long):
                raise SpecError(f"{path}: {row.key}: the datasheet spacings spacing_mhz_long must hold the sign-off "
                                "spacings spacing_mhz (the datasheet figure is never better than the sign-off's)")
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
FLOW_TARGETS = {"layout": "make tile", "montecarlo": "make mc-short"}


def bench_exists(bench: str) -> bool:
    """A bench exists once a block folder gives its driver (blocks/<block>/bench.py or bench_<x>.py, otrex.blocks)."""
    from .blocks import BlockError, bench_files
    try:
        return bench in bench_files(BLOCKS)
    except BlockError as e:
        raise SpecError(str(e)) from None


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
    netlist = _netlist(data.get("stage", "schematic"))
    # a results file that fills rows of several blocks (the Monte Carlo yields) names the block of each result
    hits = [r for r in data["rows"] if r.get("name") == row.name and r.get("corner") == c
            and r.get("block", row.block) == row.block]
    if not hits:
        return {**base, "corner": c, "value": None, "pass": False, "status": "missing", "counts": True,
                "netlist": netlist}
    # a result written more than once for the same row and corner is judged by its worst value (never the last)
    try:
        v = row.worst([float(h.get("value")) for h in hits])
    except (TypeError, ValueError):
        v = float("nan")
    if not math.isfinite(v):
        return {**base, "corner": c, "value": None, "pass": False, "status": "not a number", "counts": True,
                "netlist": netlist}
    ok = row.ok(v)
    stage = data.get("stage", "schematic")
    return {**base, "corner": c, "value": v, "margin": row.margin(v), "pass": ok,
            "status": "pass" if ok else "FAIL", "counts": True, "stage": stage, "netlist": _netlist(stage)}


def _netlist(stage: str) -> str:
    return "extracted" if stage == "extracted" else "schematic"


def check(rows: list[Row], results_dir: Path = RESULTS_DIR, exists=bench_exists, required=None) -> list[dict]:
    """Every row at every corner against its limit. `required` (the CI sign-off, otrex.corners.signoff_corners):
    bench -> the corners its results must hold; then a results file that does not exist, or a corner it does not
    hold, is a missing result that fails - for flow targets and extracted benches too. Without it, each file's own
    corners are judged. Every record says which netlist it was measured on ('schematic' or 'extracted')."""
    out = []
    cache: dict = {}

    def corners_of(src: str, data: dict) -> list[str]:
        return list(required(src)) if required else data["corners"]

    for row in rows:
        base = dict(block=row.block, name=row.name, unit=row.unit, limit=row.limit, brief=row.brief, kind=row.kind)
        # a row defined after extraction reads the extracted bench's results (<bench>_pex.json) once they exist, and
        # in the sign-off always
        src = row.bench
        if row.stage == "extracted" and (required or (results_dir / f"{row.bench}_pex.json").exists()):
            src = f"{row.bench}_pex"
        data = _results(cache, results_dir, src, extracted=src != row.bench)
        if data is None:
            has = exists(row.bench)
            netlist = _netlist("extracted" if src != row.bench else "schematic")
            if required:
                out.append({**base, "corner": "-", "value": None, "pass": False, "netlist": netlist,
                            "status": f"missing ({src}.json not written: run its bench)", "counts": True})
                continue
            # results written by a flow target outside `make` (layout/extraction): not yet run is listed, with the
            # target that fills it, and does not count until that target has run
            if not has and row.bench in FLOW_TARGETS:
                out.append({**base, "corner": "-", "value": None, "pass": False, "netlist": netlist,
                            "status": f"missing (run `{FLOW_TARGETS[row.bench]}`)", "counts": False})
                continue
            out.append({**base, "corner": "-", "value": None, "pass": False, "netlist": netlist,
                        "status": "missing" if has else "missing (no bench yet)", "counts": has})
            continue
        if isinstance(data, Exception):
            out.append({**base, "corner": "-", "value": None, "pass": False, "netlist": _netlist(
                        "extracted" if src != row.bench else "schematic"),
                        "status": f"unreadable: {data}", "counts": True})
            continue
        for c in (corners_of(src, data) if row.corners == "each" else ["across"]):
            r = _judge(row, base, data, c)
            if r["pass"] and row.stage == "extracted" and r["stage"] != "extracted":
                r["status"] = "pass (schematic; extracted pending)"
            out.append(r)
    # after extraction: once a bench's extracted results exist (<bench>_pex.json), every other row of that bench is
    # judged on them too, as block '<block> (extracted)' - a block counts only if it still meets its specification
    # after extraction. In the sign-off, a bench named in its extracted plan must have them.
    for row in rows:
        if row.stage == "extracted":
            continue
        src = f"{row.bench}_pex"
        data = _results(cache, results_dir, src, extracted=True)
        base = dict(block=f"{row.block} (extracted)", name=row.name, unit=row.unit, limit=row.limit,
                    brief=row.brief, kind=row.kind)
        if data is None:
            if required and src in _planned_pex():
                out.append({**base, "corner": "-", "value": None, "pass": False, "netlist": "extracted",
                            "status": f"missing ({src}.json not written: run its bench)", "counts": True})
            continue
        if isinstance(data, Exception):
            out.append({**base, "corner": "-", "value": None, "pass": False, "status": f"unreadable: {data}",
                        "counts": True, "netlist": "extracted"})
            continue
        if row.corners == "across" and not any(r.get("name") == row.name for r in data["rows"]):
            continue   # an across row the extracted bench does not measure stays with the schematic's verdict
        out += [_judge(row, base, data, c)
                for c in (corners_of(src, data) if row.corners == "each" else ["across"])]
    # safe operating area, per bench and corner
    for bench, data in sorted(cache.items(), key=lambda kv: kv[0]):
        if not isinstance(data, dict):
            continue
        if isinstance(data.get("soa"), str):
            continue   # a results file that makes no SOA claim says why (the Monte Carlo: each bench checks it)
        soa = {s.get("corner"): s for s in data.get("soa", [])}
        for c in corners_of(bench, data):
            s = soa.get(c)
            ok = bool(s and s.get("pass") is True)
            block = f"{bench[:-4]} (extracted)" if bench.endswith("_pex") else bench
            out.append(dict(block=block, name="soa", unit="", limit=_soa_label(), brief="brief",
                            kind="soa", corner=c, value=(s or {}).get("worst"), **{"pass": ok},
                            netlist=_netlist(data.get("stage", "schematic")),
                            status="pass" if ok else ("missing" if s is None else "FAIL"), counts=True))
    return out


def _soa_label() -> str:
    """The SOA limits in force, from spec/spec.toml [soa]."""
    from .soa import limits
    lim = limits()
    return f"Vce<{lim['npn_vce_max']:g} V, lv MOS<={lim['mos_lv_vmax']:g} V"


def _planned_pex() -> set[str]:
    """The extracted benches (<bench>_pex) that the sign-off plan (spec/corners.toml [signoff]) names."""
    from .corners import signoff_plan
    return {b for b in signoff_plan() if b.endswith("_pex")}


# ------------------------------------------------------------------------------------- not yet met
NOT_YET_MET = SPEC_DIR / "not_yet_met.toml"


@dataclass(frozen=True)
class Pending:
    """One entry of spec/not_yet_met.toml: a spec row (block.name, or block.soa) on one netlist at some corners
    that does not meet its limit yet, with its measured value, reason and the work that closes it."""
    row: str
    netlist: str
    corners: tuple
    measured: str
    reason: str
    closes: str

    def matches(self, r: dict) -> bool:
        block = r["block"].replace(" (extracted)", "")
        return (f"{block}.{r['name']}" == self.row and r.get("netlist", "schematic") == self.netlist
                and ("*" in self.corners or r["corner"] in self.corners))


def load_pending(path: Path = NOT_YET_MET, rows: list[Row] | None = None) -> list[Pending]:
    """The not-yet-met list; every entry must name an existing row, a netlist and known corners (a typo never hides
    a failure)."""
    from .corners import get as get_corner, UnknownCorner
    if not path.exists():
        raise SpecError(f"{path} missing: the not-yet-met list must exist (it may hold no entry)")
    try:
        with open(path, "rb") as fh:
            t = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"cannot read the not-yet-met list {path}: {e}") from None
    rows = rows if rows is not None else load_table()
    keys = {r.key for r in rows} | {f"{b}.soa" for b in {r.bench for r in rows} | {r.block for r in rows}}
    out = []
    for e in t.get("item", []):
        try:
            p = Pending(row=e["row"], netlist=e["netlist"], corners=tuple(e["corners"]), measured=str(e["measured"]),
                        reason=e["reason"], closes=e["closes"])
        except KeyError as k:
            raise SpecError(f"{path}: entry {e.get('row')} lacks {k} (row, netlist, corners, measured, reason, "
                            "closes)") from None
        if p.row not in keys:
            raise SpecError(f"{path}: entry {p.row!r} names no row of spec/spec.toml")
        if p.netlist not in ("schematic", "extracted"):
            raise SpecError(f"{path}: entry {p.row}: netlist must be 'schematic' or 'extracted', not {p.netlist!r}")
        if not p.corners or not p.reason.strip() or not p.closes.strip():
            raise SpecError(f"{path}: entry {p.row}: corners, reason and closes must not be empty")
        for c in p.corners:
            if c not in ("*", "across", "-"):
                try:
                    get_corner(c)
                except UnknownCorner as err:
                    raise SpecError(f"{path}: entry {p.row}: {err}") from None
        out.append(p)
    return out


def listed(block: str, name: str, corner: str, netlist: str = "schematic") -> Pending | None:
    """The entry of the committed not-yet-met list that covers a failing result, or None (tests judge a failing
    verdict through the list, as the sign-off does)."""
    r = {"block": block, "name": name, "corner": corner, "netlist": netlist}
    return next((p for p in load_pending() if p.matches(r)), None)


_FIG = r"([-+−]?\d+(?:\.(\d+))?)"


def stated_figures(p: Pending) -> dict:
    """The figures an entry's `measured` text states for the corners it lists, as (value, printed decimals):
    'V (corner)' or 'not a number (corner)' per corner, else one leading figure for an entry of one corner; a text
    that starts 'not a number at ...' states NaN at every corner it lists. {} when it states none that can be read that way (the long-set entries' prose)."""
    import re
    text = p.measured.strip()
    if text.startswith("not a number"):
        return {c: (math.nan, 0) for c in p.corners}
    out = {}
    for c in p.corners:
        m = re.search(_FIG + r"\s*(?:[A-Za-z%]+\s*)?\(" + re.escape(c) + r"\)", text)
        if m:
            out[c] = (float(m.group(1).replace("−", "-")), len(m.group(2) or ""))
        elif re.search(r"not a number \(" + re.escape(c) + r"\)", text):
            out[c] = (math.nan, 0)
    if not out and len(p.corners) == 1:
        m = re.match(_FIG, text)
        if m:
            out[p.corners[0]] = (float(m.group(1).replace("−", "-")), len(m.group(2) or ""))
    return out


def stated_differs(stated: tuple, value) -> bool:
    """A stated figure against the run's: NaN only equals NaN; a number must lie within one unit of its last printed
    digit (a rounding that fell the other side is no change)."""
    v, d = stated
    got = value if isinstance(value, (int, float)) and not isinstance(value, bool) else math.nan
    if math.isnan(v) or math.isnan(got):
        return not (math.isnan(v) and math.isnan(got))
    return abs(got - v) > 10.0 ** -d * 1.0001


def apply_pending(results: list[dict], pending: list[Pending]) -> list[dict]:
    """Marks each failing record that an entry covers as 'not yet met' (it no longer fails the check, and is printed
    with the list). Returns one status per entry: 'still failing' (it covers a failing record), 'passes now' (every
    record it covers passes: the entry must be removed - this fails the check), 'states another figure' (a figure
    its `measured` text states for a corner judged in this run is not what the run measured: the entry must be
    updated - this fails the check too) or 'not judged in this run'."""
    status = []
    for p in pending:
        hit = [r for r in results if r.get("counts") and p.matches(r)]
        failing = [r for r in hit if not r["pass"]]
        for r in failing:
            r["listed"] = True
            r["status"] += " (not yet met: listed)"
        stated = stated_figures(p)
        differ = [f"{r['corner']}: states {stated[r['corner']][0]:.{stated[r['corner']][1]}f}, measured "
                  f"{_fmt(r['value'])}" for r in failing if r["corner"] in stated and r.get("kind") != "soa"
                  and stated_differs(stated[r["corner"]], r["value"])]
        state = ("passes now" if hit and not failing else "states another figure" if differ
                 else "still failing" if failing else "not judged in this run")
        status.append({"entry": p, "covers": len(hit), "failing": len(failing), "state": state, "differs": differ})
    return status


def pending_text(status: list[dict], path: Path = NOT_YET_MET) -> str:
    lines = [f"Not yet met ({path.name}): {len(status)} entr{'y' if len(status) == 1 else 'ies'}"
             + ("; no release while it holds one." if status else ".")]
    for s in status:
        p = s["entry"]
        judged = "" if s["state"] == "listed" else \
            f"  [{s['state']}: {s['failing']} of {s['covers']} results fail in this run]"
        lines.append(f"  - {p.row} [{p.netlist}] at {', '.join(p.corners)}: measured {p.measured}; {p.reason} "
                     f"-> {p.closes}{judged}")
    return "\n".join(lines)


def _fmt(v, unit=""):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.3g}"
    return str(v)


def report(results: list[dict], rows: list[Row], pending: list[dict] | None = None) -> str:
    lines = ["# OTREX spec check", "",
             "Generated by `make spec` from spec/spec.toml and build/results/*.json. Brief = the brief's figure; "
             "'none' = a row the brief does not have (added for the datasheet). Netlist = what was simulated: the "
             "schematic, or the netlist extracted from the layout.", "",
             "| block | row | corner | netlist | measured | unit | limit | brief | margin | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        kind = {"min": ">=", "max": "<="}.get(r["kind"], "")
        lines.append(f"| {r['block']} | {r['name']} | {r['corner']} | {r.get('netlist', '-')} | {_fmt(r['value'])} | "
                     f"{r['unit']} | {kind} {_fmt(r['limit'])} | {_fmt(r['brief'])} | {_fmt(r.get('margin'))} | "
                     f"{r['status']} |")
    ref = sorted({row.key for row in rows if "referred to T0 = 290 K" in row.what})
    if ref:
        lines += ["", "Reference temperature: " + ", ".join(ref) + " (noise figures) are referred to T0 = 290 K "
                  "(IEEE), the circuit at the corner's temperature (otrex.noise.nf_to_t0)."]
    schem = sorted({f"{r['block']}.{r['name']}" for r in results if r["status"].startswith("pass (schematic")})
    if schem:
        lines += ["", "Measured on the schematic netlist only (the row is defined after extraction; no extracted "
                  "netlist of the block yet): " + ", ".join(schem) + "."]
    revised = [row for row in rows if row.reason]
    lines += ["", "Revised limits: " + (", ".join(f"{r.key} ({r.reason})" for r in revised) if revised
                                         else "none (milestone 1 confirmed every brief figure).")]
    if pending is not None:
        lines += ["", pending_text(pending)]
    return "\n".join(lines) + "\n"


def verdict(res: list[dict], status: list[dict]) -> tuple[list[dict], list[dict]]:
    """(failing records not on the not-yet-met list, list entries that pass now): either fails the check."""
    failing = [r for r in res if r["counts"] and not r["pass"] and not r.get("listed")]
    stale = [s for s in status if s["state"] in ("passes now", "states another figure")]
    return failing, stale


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--results", type=Path, default=RESULTS_DIR)
    ap.add_argument("--table", type=Path, default=SPEC_FILE)
    ap.add_argument("--pending", type=Path, default=NOT_YET_MET, help="the not-yet-met list")
    ap.add_argument("--out", type=Path, default=BUILD / "spec" / "results.json")
    ap.add_argument("--report", type=Path, default=BUILD / "spec" / "spec.md",
                    help="markdown report (the committed reports/spec.md is written by make spec-report)")
    ap.add_argument("--signoff", action="store_true",
                    help="CI sign-off: every bench must hold the corners of spec/corners.toml [signoff] / "
                         "sets.signoff, extracted benches included; a result not run is missing and fails")
    ap.add_argument("--datasheet", action="store_true",
                    help="the datasheet check: every bench must hold every corner of the long set (spec/corners.toml "
                         "[datasheet] for the exceptions), extracted benches included")
    ap.add_argument("--block", default="", help="judge only the rows of this block (make spec BLOCK=<block>)")
    ap.add_argument("--list-pending", action="store_true", help="print the not-yet-met list and exit")
    ap.add_argument("--release-check", action="store_true",
                    help="print the not-yet-met list; exit 1 while it holds an entry (no release)")
    a = ap.parse_args(argv)
    try:
        rows = load_table(a.table)
        pend = load_pending(a.pending, rows)
        if a.list_pending or a.release_check:
            print(pending_text([{"entry": p, "state": "listed", "covers": "-", "failing": "-"} for p in pend],
                               a.pending))
            if a.release_check and pend:
                print(f"release-check: {len(pend)} figure(s) not yet met: no release", file=sys.stderr)
                return 1
            return 0
        if a.block:   # the list is checked against the whole table, then holds the block's entries only
            rows = [r for r in rows if r.block == a.block]
            pend = [p for p in pend if p.row.split(".")[0] == a.block]
            if not rows:
                raise SpecError(f"{a.table}: no row of block '{a.block}' (each [[row]] names its block)")
        required = None
        if a.signoff or a.datasheet:
            from .corners import required_corners
            which = "signoff" if a.signoff else "long"
            required = lambda bench: required_corners(which, bench)   # noqa: E731
        res = check(rows, a.results, required=required)
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        return 2
    status = apply_pending(res, pend)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(res, indent=1))
    gaps = [r for r in res if r["status"].startswith(("missing", "unreadable"))]
    if gaps and a.report.resolve().is_relative_to(REPORTS.resolve()):
        # a committed report is never replaced by one with holes in it
        print(f"spec: {a.report} NOT written: {len(gaps)} results missing or unreadable (first: "
              f"{gaps[0]['block']}.{gaps[0]['name']} {gaps[0]['corner']}: {gaps[0]['status']}); run the benches that "
              "fill them (make corners pex-long mc tile for the datasheet form)", file=sys.stderr)
        return 2
    a.report.parent.mkdir(parents=True, exist_ok=True)
    text = report(res, rows, status)
    if a.report.resolve().is_relative_to(REPORTS.resolve()):
        from .provenance import stamped
        text = stamped(text, "reports/spec.md", "python -m otrex.spec " + " ".join(argv if argv is not None
                                                                                    else sys.argv[1:]))
    a.report.write_text(text)
    w = max(len(f"{r['block']}.{r['name']}") for r in res)
    print(f"{'row':{w}}  {'corner':14} {'netlist':10} {'measured':>10} {'limit':>12} {'brief':>8} {'margin':>8}  "
          "verdict")
    for r in res:
        kind = {"min": ">=", "max": "<="}.get(r["kind"], "")
        print(f"{r['block'] + '.' + r['name']:{w}}  {r['corner']:14} {r.get('netlist', '-'):10} "
              f"{_fmt(r['value']):>10} {kind + ' ' + _fmt(r['limit']) + ' ' + r['unit']:>12} {_fmt(r['brief']):>8} "
              f"{_fmt(r.get('margin')):>8}  {r['status']}")
    failing, stale = verdict(res, status)
    on_list = [r for r in res if r.get("listed")]
    waiting = [r for r in res if not r["counts"]]
    schematic = [r for r in res if r["status"].startswith("pass (schematic")]
    print(f"\nspec{' (sign-off)' if a.signoff else ''}: {sum(r['pass'] for r in res)} pass ({len(schematic)} of "
          f"them on the schematic only, the row asks for after-extraction), {len(failing)} failing, {len(on_list)} "
          f"failing and on the not-yet-met list, {len(waiting)} missing (no bench yet, or a flow target not run)  ->  "
          f"{a.out}")
    print(pending_text(status, a.pending))
    for s in stale:
        what = ("passes now: remove it from the list" if s["state"] == "passes now" else
                "states a measured figure this run does not reproduce (" + "; ".join(s["differs"]) + "): update it")
        print(f"spec: {a.pending}: entry {s['entry'].row} [{s['entry'].netlist}] at {', '.join(s['entry'].corners)} "
              + what, file=sys.stderr)
    return 1 if failing or stale else 0


def frequencies(block: str, name: str, path: Path = SPEC_FILE) -> tuple:
    """A row's frequency condition in Hz (spec.toml f_ghz): (f_lo, f_hi) or (f,); SpecError when it has none."""
    for r in load_table(path):
        if r.block == block and r.name == name:
            if not r.f_ghz:
                raise SpecError(f"{path}: row {block}.{name} has no f_ghz")
            return r.f_hz
    raise SpecError(f"{path}: no row {block}.{name}")


def tone_spacings(block: str, name: str, long: bool = False, path: Path = SPEC_FILE) -> tuple:
    """A two-tone row's tone spacings in Hz (spec.toml spacing_mhz, or spacing_mhz_long for the datasheet form);
    SpecError when the row has none."""
    for r in load_table(path):
        if r.block == block and r.name == name:
            sp = r.spacing_mhz_long if long else r.spacing_mhz
            if not sp:
                raise SpecError(f"{path}: row {block}.{name} has no tone spacing (spacing_mhz, spacing_mhz_long)")
            return tuple(f * 1e6 for f in sp)
    raise SpecError(f"{path}: no row {block}.{name}")


def limit(block: str, name: str, path: Path = SPEC_FILE) -> float:
    """The limit in force for one row (benches use it for yields; the spec table stays the one source)."""
    for r in load_table(path):
        if r.block == block and r.name == name:
            return r.limit
    raise SpecError(f"{path}: no row {block}.{name}")


if __name__ == "__main__":
    sys.exit(main())
