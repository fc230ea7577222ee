"""Planted faults of the LNA (issue 4), run through the same bench and spec check as the design (make faults).

    python -m otrex.faults [--corners long|signoff|short|typ|<corner,corner>] [--report PATH]

Each fault is a modified copy of blocks/lna/lna.spice (the block file itself is never touched). For every corner
of the set the faulted block is measured with otrex.benches.lna.measure - in the two-tone form the design's own bench
uses for that set (lna.two_tone_form / lna.tone_powers: the datasheet form, worst of the long spacings at three powers,
for `--corners long`; the sign-off form, the spec's 20 MHz at two powers, otherwise) - and judged by otrex.spec.check
against spec/spec.toml, and so is the unfaulted block (its verdicts come from the same run, so a fault is never
compared with a stale reference). Writes build/results/faults[_<set>].json and a report (reports/faults.md for the
long set, build/results/faults_<set>.md otherwise): per fault and row, how many corners fail, the worst value and the
unfaulted worst value, which rows fail and which do not, and for a fault the brief names rows of, whether those rows
fail (BRIEF_EXPECTS: a row the brief expects to fail that passes is said so, with its worst value - the design is not
weakened to make it fail). A bench that fails at a corner is an error naming the corner: a fault "caught" because a
deck crashed proves nothing.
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
    replica sets the base voltage through the base feed XRB, so the current falls with the area - by less than half
    (half the base current drops less across XRB: the LNA's supply 3.81 -> 2.55 mA at typ)."""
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

#: where CI holds the half-input-device fault (tests/test_lna.py, and the generated table of blocks/lna/README.md):
#: the whole bench in the sign-off form at HALF_CORNERS (the corners where the checker's outside bench of case
#: c-half-input-device measured IIP3), the S-parameter deck alone at HALF_SP_CORNERS
HALF_CORNERS = ("typ", "wcs_lv_hot")
HALF_SP_CORNERS = ("bcs_hv_cold", "bcs_lv_hot")

#: the rows the brief says a fault makes fail, with its words ("Emitter count of the input device halved: NF and IIP3
#: limits fail."). The report says for each of them whether it does; a fault the brief names no rows for has no entry.
BRIEF_EXPECTS = {"lna_half_input": ("nf", "iip3")}
BRIEF_WORDS = {"lna_half_input": "Emitter count of the input device halved: NF and IIP3 limits fail."}


def verdicts(rows: list[dict], corner: str, table=None) -> dict:
    """Spec verdicts of the LNA rows measured at one corner: {row name: spec.check record}."""
    table = table if table is not None else _spec.load_table()
    lna_rows = [r for r in table if r.bench == "lna"]
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "lna.json").write_text(json.dumps({"bench": "lna", "corners": [corner], "rows": rows,
                                                      "soa": [{"corner": corner, "pass": True}]}))
        return {r["name"]: r for r in _spec.check(lna_rows, Path(d)) if r["corner"] == corner}


def _measure(c, block_text, spacings, powers):
    from .benches import lna
    try:
        return lna.measure(c, block_text=block_text, iip3_strict=False, spacings=spacings, powers=powers)[0]
    except Exception as e:  # noqa: BLE001 - re-raised with the corner named
        raise FaultError(f"{c.name}: LNA bench failed ({e}); a crashed run cannot show a fault") from e


def failing(res: dict, fault: str) -> dict:
    """{row: [corners where the row fails]} of one fault in a run() result, for every row of ROWS (empty list: the
    row passes at every corner of the set)."""
    per = res["variants"][fault]
    return {row: [c for c in res["corners"] if not per[c][row]["pass"]] for row in ROWS}


def commit() -> str:
    """The checkout's commit (with '+changes' when the working tree differs from it), or 'unknown' outside git."""
    import subprocess
    from . import ROOT
    try:
        sha = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return sha + ("+changes" if dirty else "")


def run(corner_set: str, faults=tuple(FAULTS), jobs: int = 8) -> dict:
    from .benches import lna
    cs = _corners.corner_set(corner_set)
    # the two-tone form of the design's own bench for this set (the spec's condition for it)
    spacings, powers = lna.two_tone_form(corner_set), lna.tone_powers(corner_set)
    texts = {"design": None, **{f: FAULTS[f]() for f in faults}}
    work = [(name, c) for name in texts for c in cs]
    with ThreadPoolExecutor(jobs) as ex:
        measured = list(ex.map(lambda w: _measure(w[1], texts[w[0]], spacings, powers), work))
    return collect(corner_set, [c.name for c in cs], {(name, c.name): rows for (name, c), rows in zip(work, measured)},
                   spacings, powers)


def collect(corner_set: str, corners: list[str], measured: dict, spacings, powers) -> dict:
    """The spec verdicts of measured rows: measured = {(variant, corner): lna.measure rows}, variant 'design' (the
    unfaulted block) or a fault's name, every variant at every corner. -> run()'s result (report() reads it)."""
    table = _spec.load_table()
    out = {"corner_set": corner_set, "corners": list(corners), "commit": commit(),
           "iip3_spacings_mhz": [s / 1e6 for s in spacings], "iip3_powers_dbm": list(powers), "variants": {}}
    for (name, c), rows in measured.items():
        v = verdicts(rows, c, table)
        for r in v.values():
            # iip3 alone may be unmeasurable (two-tone slopes off 1:1/3:1, measure(iip3_strict=False)); any
            # other non-numeric row is a broken run
            if not (r["pass"] or r["status"] == "FAIL") and not (r["name"] == "iip3" and r["status"] == "not a number"):
                raise FaultError(f"{name} at {c}: row {r['name']} is '{r['status']}'")
        if name == "design" and not all(r["pass"] or r["status"] == "FAIL" for r in v.values()):
            raise FaultError(f"unfaulted design at {c}: a row is not measurable - fix the bench first")
        out["variants"].setdefault(name, {})[c] = {k: {"value": r["value"], "pass": r["pass"],
                                                       "status": r["status"]} for k, r in v.items()}
    for name, per in out["variants"].items():
        if set(per) != set(out["corners"]):
            raise FaultError(f"{name}: measured at {sorted(per)}, not at every corner of {out['corners']}")
    return out


def report(res: dict) -> str:
    table = {r.name: r for r in _spec.load_table() if r.bench == "lna"}
    design = res["variants"]["design"]
    n = len(res["corners"])
    form = (f"IIP3 at {', '.join(f'{s:g}' for s in res['iip3_spacings_mhz'])} MHz tone spacing "
            f"(the worst), {' / '.join(f'{p:g}' for p in res['iip3_powers_dbm'])} dBm per tone")
    lines = [f"# Planted faults of the LNA over the {res['corner_set']} corner set ({n} corners)", "",
             f"Generated by `python -m otrex.faults --corners {res['corner_set']}` (otrex/faults.py) at commit "
             f"{res['commit']}, from the LNA bench and the spec check. {form}. NF in dB referred to T0 = 290 K "
             "(otrex.noise.nf_to_t0). Each row: corners where the row fails, worst value over the corners, "
             "unfaulted worst over the same corners.", ""]
    for name, per in res["variants"].items():
        if name == "design":
            continue
        fails = failing(res, name)
        lines += [f"## {name}", "", " ".join((FAULTS[name].__doc__ or "").split()), "",
                  "| row | limit | brief | fails at | of which unmeasurable | worst measured (fault) | "
                  "worst (design) | failing corners |", "|---|---|---|---|---|---|---|---|"]
        worst = {}
        for row in ROWS:
            t = table[row]
            pick = min if t.kind == "min" else max
            vals = [per[c][row]["value"] for c in res["corners"] if per[c][row]["value"] is not None]
            ref = [design[c][row]["value"] for c in res["corners"]]
            bad = fails[row]
            nan = [c for c in res["corners"] if per[c][row]["value"] is None]
            worst[row] = pick(vals) if vals else None
            op = ">=" if t.kind == "min" else "<="
            shown = ", ".join(bad[:6]) + (f" (+{len(bad) - 6})" if len(bad) > 6 else "")
            lines.append(f"| {row} | {op} {t.limit:g} {t.unit} | {t.brief} | {len(bad)}/{n} | "
                         f"{len(nan)} | {f'{pick(vals):.2f}' if vals else '-'} | {pick(ref):.2f} | {shown or '-'} |")
        lines += ["", "Rows that fail: " + (", ".join(f"{r} ({len(c)}/{n})" for r, c in fails.items() if c) or "none")
                  + ". Rows that pass at every corner: " + (", ".join(r for r, c in fails.items() if not c) or "none")
                  + "."]
        if name in BRIEF_EXPECTS:
            held = [r for r in BRIEF_EXPECTS[name] if fails[r]]
            not_held = [r for r in BRIEF_EXPECTS[name] if not fails[r]]
            txt = f"The brief: \"{BRIEF_WORDS[name]}\" "
            if held:
                txt += "Failing as the brief says: " + ", ".join(held) + ". "
            if not_held:
                txt += "**Not failing, against the brief:** " + "; ".join(
                    f"{r} (worst {worst[r]:.2f} {table[r].unit}, limit {table[r].limit:g})" for r in not_held) + \
                    " - the design's margin on the row is wider than this fault moves it; no limit is moved and the " \
                    "design is not weakened to make it fail."
            lines.append(txt.rstrip())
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
    ap.add_argument("--corners", default="long",
                    help="long (default, datasheet form), signoff, short, typ, or corner names joined by commas")
    ap.add_argument("--fault", action="append", choices=sorted(FAULTS), help="only this fault (repeatable)")
    ap.add_argument("--report", type=Path, help="markdown report (default: reports/faults.md for the long set, "
                    "build/results/faults_<set>.md otherwise - the committed report is the long set's)")
    ap.add_argument("--jobs", type=int, default=8)
    a = ap.parse_args(argv)
    try:
        res = run(a.corners, faults=tuple(a.fault or FAULTS), jobs=a.jobs)
    except (FaultError, _corners.UnknownCorner) as e:
        print(f"faults: {e}", file=sys.stderr)
        return 1
    stem = "faults" if a.corners == "long" else "faults_" + "".join(ch if ch.isalnum() or ch in "_-" else "_"
                                                                    for ch in a.corners)
    write_atomic(BUILD / "results" / f"{stem}.json", json.dumps(res, indent=1))     # whole: others read results/
    text = report(res)
    out = a.report or (REPORTS / "faults.md" if a.corners == "long" else BUILD / "results" / f"{stem}.md")
    if Path(out).resolve() == (REPORTS / "faults.md").resolve():
        from .provenance import stamped
        text = stamped(text, "reports/faults.md", f"python -m otrex.faults --corners {a.corners}")
    write_atomic(out, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
