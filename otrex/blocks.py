"""The blocks of OTREX, found from the folders under blocks/ (no typed list anywhere).

A block is a folder blocks/<name>/ that holds what is the block's own:

    <name>.spice    its netlist (one block per file)                                    required
    bench.py        its bench driver: run(corners, short) -> rows (bench name <name>)   required
    README.md       what it is and its measured figures (first line: '# <top> — <summary>')  required
    tb_*.spice      its bench decks (read by bench.py)
    bench_<x>.py    further benches of the block, named <name>_<x> (bench_pex.py: <name>_pex, the block after
                    extraction, otrex.benches.postlayout)
    layout.py       its layout script (KLayout Python): main(argv) with --out DIR, --fault F and
                    --only all|layout|drc|lvs|rings; build() draws the GDS and the LVS schematic. A block without
                    one is not laid out by itself (the chain: its layout is the tile, otrex.layout.tile)

A folder with none of the three parts that make a block (netlist, bench.py, layout.py) is not a block: it holds
device benches that the sizing reads (blocks/npn_char). A folder with one of them and not every required part is
refused with an error naming the part, and so is a block named like a shared module of otrex.benches or
otrex.layout (its bench and layout modules would hide it).

The flow reads this list everywhere: `python -m otrex.benches` (otrex.benches resolves otrex.benches.<bench> to the
block's bench file), `python -m otrex.flow <target> [<block>]` and the Makefile's BLOCK=<block>, the spec checker
(a row's bench exists once its block folder has the bench file), the sign-off's extracted benches, and the
README's block table (`python -m otrex.flow table`).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import BLOCKS

REQUIRED = ("{name}.spice", "bench.py", "README.md")
#: names of the shared modules beside the block modules (a block of that name would hide or be hidden by one)
SHARED_BENCH_MODULES = ("postlayout",)
SHARED_LAYOUT_MODULES = ("cdl", "mos", "pcells", "picture", "route", "tile")


class BlockError(RuntimeError):
    """A block folder missing a required part, or a block name the flow does not know."""


@dataclass(frozen=True)
class Block:
    name: str
    folder: Path
    #: bench name -> its driver file (<name>: bench.py; <name>_<x>: bench_<x>.py)
    benches: dict = field(default_factory=dict)

    @property
    def netlist(self) -> Path:
        return self.folder / f"{self.name}.spice"

    @property
    def readme(self) -> Path:
        return self.folder / "README.md"

    @property
    def layout(self) -> Path | None:
        p = self.folder / "layout.py"
        return p if p.is_file() else None

    @property
    def decks(self) -> list[Path]:
        return sorted(self.folder.glob("tb_*.spice"))

    @property
    def pex_benches(self) -> list[str]:
        """The block's benches after extraction (bench_pex.py -> <name>_pex)."""
        return [b for b in self.benches if b == f"{self.name}_pex"]

    def summary(self) -> str:
        """The README's title line: '# <top> — <summary>' -> (top, summary)."""
        first = self.readme.read_text().splitlines()[0] if self.readme.stat().st_size else ""
        if not first.startswith("# ") or " — " not in first:
            raise BlockError(f"{self.readme}: the first line must be '# <top cell> — <one-line summary>' "
                             f"(the README's block table is generated from it), not {first!r}")
        return first[2:]


def _is_block(folder: Path) -> bool:
    return any((folder / p).is_file() for p in (f"{folder.name}.spice", "bench.py", "layout.py"))


def load(folder: Path) -> Block:
    """The block of one folder; BlockError naming the missing part."""
    folder = Path(folder)
    name = folder.name
    missing = [p.format(name=name) for p in REQUIRED if not (folder / p.format(name=name)).is_file()]
    if missing:
        raise BlockError(f"block folder {folder} lacks {', '.join(missing)}: a block holds its netlist "
                         f"{name}.spice, its bench driver bench.py (run(corners, short)) and README.md "
                         "(otrex/blocks.py); add the missing part(s)")
    if not name.isidentifier() or name in SHARED_BENCH_MODULES + SHARED_LAYOUT_MODULES:
        raise BlockError(f"block folder {folder}: '{name}' cannot be a block name (a Python identifier that no "
                         f"shared module of otrex.benches / otrex.layout uses: {SHARED_BENCH_MODULES + SHARED_LAYOUT_MODULES}); "
                         "rename the folder")
    benches = {name: folder / "bench.py"}
    for p in sorted(folder.glob("bench_*.py")):
        benches[f"{name}_{p.stem[len('bench_'):]}"] = p
    return Block(name, folder, benches)


def discover(root: Path = BLOCKS) -> list[Block]:
    """Every block under `root`, in name order; BlockError on a folder that is a block but lacks a part."""
    return [load(d) for d in sorted(Path(root).iterdir()) if d.is_dir() and _is_block(d)]


def get(name: str, root: Path = BLOCKS) -> Block:
    folder = Path(root) / name
    if not (folder.is_dir() and _is_block(folder)):
        known = ", ".join(b.name for b in discover(root))
        raise BlockError(f"no block '{name}' (blocks/{name}/ with {name}.spice, bench.py, README.md); "
                         f"blocks: {known}")
    return load(folder)


def bench_files(root: Path = BLOCKS) -> dict[str, Path]:
    """Every bench name -> its driver file, over all blocks."""
    return {n: p for b in discover(root) for n, p in b.benches.items()}


def table(root: Path = BLOCKS) -> str:
    """The README's block table, generated from the folders."""
    lines = ["| block | top cell — summary (its README) | netlist | bench decks | bench drivers | layout |",
             "|---|---|---|---|---|---|"]
    for b in discover(root):
        rel = f"blocks/{b.name}"
        decks = ", ".join(f"`{p.name}`" for p in b.decks) or "-"
        drivers = ", ".join(f"`{p.name}` ({n})" for n, p in b.benches.items())
        lay = "`layout.py`" if b.layout else "-"
        lines.append(f"| [{b.name}]({rel}/README.md) | {b.summary()} | `{rel}/{b.name}.spice` | {decks} | "
                     f"{drivers} | {lay} |")
    return "\n".join(lines) + "\n"
