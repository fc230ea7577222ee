"""Block benches over corners. Each block's bench driver is a file of its folder (otrex/blocks.py):
blocks/<block>/bench.py is the module otrex.benches.<block>, blocks/<block>/bench_<x>.py is otrex.benches.<block>_<x>
(bench_pex.py: the block after extraction). This package resolves those names to the files (a meta-path finder
installed below), so `from otrex.benches import lna`, `importlib.import_module("otrex.benches.lna")` and the
drivers' own relative imports (`from . import include`, `from .. import spice`) work as for modules of the package.
Each driver has

    run(corners: list[Corner], short: bool) -> dict(rows=[{name, corner, value}], soa=[{corner, pass, worst}],
                                                    extra={...})

and `python -m otrex.benches --corners typ|short|long [--only lna,mixer]` writes build/results/<bench>.json for
the spec checker (otrex.spec). A bench that raises is recorded as failed: its rows are absent, so the spec check
fails them (a run that failed proves nothing).
"""
from __future__ import annotations

import importlib.abc
import importlib.util
import json
import sys
from pathlib import Path

from .. import BLOCKS, BUILD
from .. import blocks as _blocks
from .. import runs as _runs
from ..corners import Corner
from .. import soa as _soa

RESULTS = BUILD / "results"


class _BlockBenchFinder(importlib.abc.MetaPathFinder):
    """otrex.benches.<bench> -> the bench file of its block folder (otrex.blocks: bench.py, bench_<x>.py)."""

    def find_spec(self, fullname, path=None, target=None):
        pkg, _, bench = fullname.rpartition(".")
        if pkg != __name__ or not bench:
            return None
        f = _blocks.bench_files().get(bench)
        return importlib.util.spec_from_file_location(fullname, f) if f else None


if not any(isinstance(f, _BlockBenchFinder) for f in sys.meta_path):
    sys.meta_path.insert(0, _BlockBenchFinder())


def bench_names() -> list[str]:
    """The blocks' own benches (blocks/<block>/bench.py), in name order: what `python -m otrex.benches` runs
    without --only. Further benches of a block (bench_pex.py -> <block>_pex) run when named (make pex, signoff)."""
    return [b.name for b in _blocks.discover()]


def block_file(block: str) -> Path:
    p = BLOCKS / block / f"{block}.spice"
    if not p.is_file():
        raise FileNotFoundError(f"block netlist {p} missing")
    return p


def include(*blocks: str) -> str:
    """`.include` lines of block netlists (absolute paths, so decks in build/ find them)."""
    return "\n".join(f".include {block_file(b)}" for b in blocks)


def write_variant(folder: Path, stem: str, text: str) -> Path:
    """A generated netlist that decks include: folder/<stem>_<sha1 of the text>.spice, published whole. The name
    follows the content, so concurrent runs that write the same text share one file (the same bytes), and runs with
    different texts never overwrite each other's - whatever their deck names."""
    import hashlib
    p = Path(folder) / f"{stem}_{hashlib.sha1(text.encode()).hexdigest()[:10]}.spice"
    if not (p.is_file() and p.read_text() == text):
        _runs.write_atomic(p, text)
    return p


def include_variant(block: str, text: str | None, tag: str | None = None) -> str:
    """`.include` of a block, or of a modified copy of it (planted faults) written to
    build/<block>_variants/<tag or block>_<sha1 of the text>.spice (write_variant)."""
    if text is None:
        return include(block)
    return f".include {write_variant(BUILD / f'{block}_variants', tag or block, text)}"


def soa_entry(name: str, netlist: str, corner: Corner) -> dict:
    """Run the SOA check of a bench netlist (sources included) at a corner -> {corner, pass, worst, rows}."""
    rows, warns = _soa.check(f"{name}_{corner.name}", netlist, corner)
    ok = _soa.verdict(rows, warns)
    parts = []
    w = _soa.worst_row(rows, "npn13G2")        # the greatest |V_CE| (otrex.spec.worst through soa.worst_row)
    if w is not None:
        parts.append(f"Vce {w.value:.3f} V ({w.device}; {w.note})")
    w = _soa.worst_row(rows, "sg13_lv")        # the greatest |V| of any rated terminal pair of a thin-oxide MOS
    if w is not None:
        parts.append(f"lv {w.quantity} {w.value:.3f} V ({w.device})")
    if warns:
        parts.append(f"kit warning: {warns[0]}")
    return {"corner": corner.name, "pass": ok, "worst": "; ".join(parts),
            "failures": [f"{r.device} {r.quantity}={r.value:.3f} V (limit {r.limit})" for r in rows if not r.ok]}


def write_results(bench: str, corner_set: str, corners: list[Corner], data: dict, out: Path = RESULTS) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    doc = {"bench": bench, "corner_set": corner_set, "corners": [c.name for c in corners],
           "rows": data.get("rows", []), "soa": data.get("soa", []), "extra": data.get("extra", {})}
    if "stage" in data:   # "extracted": results of an extracted netlist (otrex.spec reads them for such rows)
        doc["stage"] = data["stage"]
    return _runs.write_atomic(out / f"{bench}.json", json.dumps(doc, indent=1, default=str))


def variant_tag(text: str | None, prefix: str = "_m") -> str:
    """Deck-name suffix for a modified netlist (planted faults): '' for the repository's own, else prefix + a hash."""
    import hashlib
    return "" if text is None else f"{prefix}{hashlib.sha1(text.encode()).hexdigest()[:8]}"
