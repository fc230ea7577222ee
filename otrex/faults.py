"""Planted faults of the LNA (issue 4), run through the same bench and spec check as the design (make faults).

    python -m otrex.faults [--corners short|long|typ]

Each fault is a modified copy of blocks/lna/lna.spice (the block file itself is never touched). For every corner
of the set the faulted block is measured with otrex.benches.lna.measure and judged by otrex.spec.check against
spec/spec.toml, and so is the unfaulted block (its verdicts come from the same run, so a fault is never compared
with a stale reference). Writes build/results/faults.json and reports/faults.md: per fault and row, how many
corners fail, the worst value and the unfaulted worst value. A bench that fails at a corner is an error naming
the corner: a fault "caught" because a deck crashed proves nothing.
"""
from __future__ import annotations

import argparse
import json
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, REPORTS
from .runs import write_atomic
from . import corners as _corners
from . import spec as _spec

#: the rows the faults are reported on (the LNA rows measured at each corner)
ROWS = ("s11", "nf", "iip3", "gain", "s22", "idd")


class FaultError(RuntimeError):
    pass


def lna_block() -> str:
    from .benches import lna
    return (lna.BLOCKS / "lna" / "lna.spice").read_text()


def lna_half_input(block: str | None = None) -> str:
    """Input device with half its emitters: two of the four npn13G2 Nx=10 removed (40 -> 20 emitters). The
    replica-fed base voltage is unchanged, so the collector current halves with the area."""
    block = block if block is not None else lna_block()
    out = block
    for q in ("XQ1C", "XQ1D"):
        line = f"{q} c1 b e vss npn13G2 Nx=10 mm_ok=1\n"
        if line not in out:
            raise FaultError(f"lna_half_input: '{line.strip()}' not in blocks/lna/lna.spice - the input device "
                             "was resized; update the fault with it")
        out = out.replace(line, "")
    return out


def lna_le_one_turn_less(block: str | None = None) -> str:
    """L_e drawn with one turn fewer (its model regenerated from the spiral record of `make spirals`)."""
    from .spiral import Geometry, model_subckt
    block = block if block is not None else lna_block()
    rec_file = BUILD / "spirals" / "spirals.json"
    if not rec_file.is_file():
        raise FaultError(f"{rec_file} missing: run `make spirals` first")
    rec = {r["name"]: r for r in json.loads(rec_file.read_text())["spirals"]}["L_E"]
    g = Geometry(**rec["geometry"])
    if "XLE e vss vss L_E" not in block:
        raise FaultError("lna_le_one_turn_less: 'XLE e vss vss L_E' not in blocks/lna/lna.spice")
    if g.n - 1 >= 1:
        cut = model_subckt("L_E_CUT", Geometry(**{**rec["geometry"], "n": g.n - 1}))
        return cut + block.replace("XLE e vss vss L_E", "XLE e vss vss L_E_CUT")
    # a one-turn L_e cut by one turn is no coil at all: the emitter goes straight to the ground ring
    return block.replace("XLE e vss vss L_E", "XLE e vss vss rppd w=20e-6 l=0.4e-6 b=0 m=4")


FAULTS = {"lna_half_input": lna_half_input, "lna_le_one_turn_less": lna_le_one_turn_less}


def verdicts(rows: list[dict], corner: str, table=None) -> dict:
    """Spec verdicts of the LNA rows measured at one corner: {row name: spec.check record}."""
    table = table if table is not None else _spec.load_table()
    lna_rows = [r for r in table if r.bench == "lna"]
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "lna.json").write_text(json.dumps({"bench": "lna", "corners": [corner], "rows": rows,
                                                      "soa": [{"corner": corner, "pass": True}]}))
        return {r["name"]: r for r in _spec.check(lna_rows, Path(d)) if r["corner"] == corner}


def _measure(c, block_text):
    from .benches import lna
    try:
        # the three input powers of the datasheet form (two slopes), at the sign-off tone spacing
        return lna.measure(c, block_text=block_text, iip3_strict=False, powers=lna.P_TONES_DBM)[0]
    except Exception as e:  # noqa: BLE001 - re-raised with the corner named
        raise FaultError(f"{c.name}: LNA bench failed ({e}); a crashed run cannot show a fault") from e


def run(corner_set: str, faults=tuple(FAULTS), jobs: int = 8) -> dict:
    cs = _corners.corner_set(corner_set)
    texts = {"design": None, **{f: FAULTS[f]() for f in faults}}
    work = [(name, c) for name in texts for c in cs]
    with ThreadPoolExecutor(jobs) as ex:
        measured = list(ex.map(lambda w: _measure(w[1], texts[w[0]]), work))
    table = _spec.load_table()
    out = {"corner_set": corner_set, "corners": [c.name for c in cs], "variants": {}}
    for (name, c), rows in zip(work, measured):
        v = verdicts(rows, c.name, table)
        for r in v.values():
            # iip3 alone may be unmeasurable (two-tone slopes off 1:1/3:1, measure(iip3_strict=False)); any
            # other non-numeric row is a broken run
            if not (r["pass"] or r["status"] == "FAIL") and not (r["name"] == "iip3" and r["status"] == "not a number"):
                raise FaultError(f"{name} at {c.name}: row {r['name']} is '{r['status']}'")
        if name == "design" and not all(r["pass"] or r["status"] == "FAIL" for r in v.values()):
            raise FaultError(f"unfaulted design at {c.name}: a row is not measurable - fix the bench first")
        out["variants"].setdefault(name, {})[c.name] = {k: {"value": r["value"], "pass": r["pass"],
                                                            "status": r["status"]} for k, r in v.items()}
    return out


def report(res: dict) -> str:
    table = {r.name: r for r in _spec.load_table() if r.bench == "lna"}
    design = res["variants"]["design"]
    lines = [f"# Planted faults of the LNA over the {res['corner_set']} corner set ({len(res['corners'])} corners)",
             "", "Generated by `make faults` (otrex/faults.py) from the LNA bench and the spec check. Each row: corners "
             "where the row fails, worst value over the corners, unfaulted worst over the same corners. NF in dB referred to "
             "T0 = 290 K (otrex.noise.nf_to_t0).", ""]
    for name, per in res["variants"].items():
        if name == "design":
            continue
        lines += [f"## {name}", "", " ".join((FAULTS[name].__doc__ or "").split()), "",
                  "| row | limit | brief | fails at | of which unmeasurable | worst measured (fault) | "
                  "worst (design) | failing corners |", "|---|---|---|---|---|---|---|---|"]
        for row in ROWS:
            t = table[row]
            pick = min if t.kind == "min" else max
            vals = [per[c][row]["value"] for c in res["corners"] if per[c][row]["value"] is not None]
            ref = [design[c][row]["value"] for c in res["corners"]]
            bad = [c for c in res["corners"] if not per[c][row]["pass"]]
            nan = [c for c in res["corners"] if per[c][row]["value"] is None]
            op = ">=" if t.kind == "min" else "<="
            shown = ", ".join(bad[:6]) + (f" (+{len(bad) - 6})" if len(bad) > 6 else "")
            lines.append(f"| {row} | {op} {t.limit:g} {t.unit} | {t.brief} | {len(bad)}/{len(res['corners'])} | "
                         f"{len(nan)} | {f'{pick(vals):.2f}' if vals else '-'} | {pick(ref):.2f} | {shown or '-'} |")
        lines.append("")
    bad_design = sorted({c for c, v in design.items() for r in v.values() if not r["pass"]})
    lines.append("Unmeasurable = the two-tone points are off the 1:1 / 3:1 lines (higher-order distortion), so no "
                 "IIP3 can be extrapolated, or the two-tone drive takes a device past its kit rating (the kit's SOA "
                 "warning); the spec check fails such a row ('not a number'), it is never a pass.")
    lines.append("")
    lines.append(f"Unfaulted design: {'fails at ' + ', '.join(bad_design) if bad_design else 'every row passes at every corner'}.")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="long", help="typ, short or long (default long)")
    ap.add_argument("--jobs", type=int, default=8)
    a = ap.parse_args(argv)
    try:
        res = run(a.corners, jobs=a.jobs)
    except (FaultError, _corners.UnknownCorner) as e:
        print(f"faults: {e}", file=sys.stderr)
        return 1
    write_atomic(BUILD / "results" / "faults.json", json.dumps(res, indent=1))     # whole: others read results/
    from .provenance import stamped
    text = stamped(report(res), "reports/faults.md", f"python -m otrex.faults --corners {a.corners}")
    (REPORTS / "faults.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
