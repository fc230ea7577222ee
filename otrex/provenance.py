"""Where a committed long-form report comes from, and whether it still states what the code would measure.

The datasheet reports (reports/spec.md from `make spec-report`, reports/faults.md from `make faults`,
reports/montecarlo.md from `make mc`) take an hour or more to make, so CI cannot regenerate them. Each is written
with a stamp line naming the command, the commit and a digest of the files its figures depend on (REPORT_INPUTS):

    Provenance: `make mc` at commit 32a27a0, inputs 5d1c0e9a3b7f1c22.

`check_report` (tests/test_reports.py, every CI run) holds each committed report to it: a report without a stamp
fails; a report whose inputs changed since its stamp must say plainly, in a line that starts with
`**Superseded**`, that its figures are not the code's any more (or be regenerated). The digest is of file contents
(no git history needed): the same inputs give the same digest on any checkout.
"""
from __future__ import annotations

import hashlib
import re
import subprocess
from pathlib import Path

from . import ROOT

#: what the figures of the simulated reports are a function of: the blocks (netlists, bench decks and drivers,
#: layouts, locked spiral geometries), the spec and corner tables, and the shared code that simulates, extracts and
#: judges. READMEs, the generator of the README tables and the not-yet-met list (it judges no figure) are not inputs.
_SIM = ("blocks/**/*.spice", "blocks/**/*.py", "blocks/**/*.json", "spec/spec.toml", "spec/corners.toml", "otrex/spice.py",
        "otrex/corners.py", "otrex/noise.py", "otrex/soa.py", "otrex/runs.py", "otrex/blocks.py",
        "otrex/benches/*.py", "otrex/spiral/*.py", "otrex/mixnoise.py")
REPORT_INPUTS = {
    "reports/montecarlo.md": _SIM + ("otrex/montecarlo.py",),
    "reports/faults.md": _SIM + ("otrex/faults.py", "otrex/spec.py"),
    "reports/spec.md": _SIM + ("otrex/spec.py", "otrex/pex.py", "otrex/layout/*.py", "otrex/montecarlo.py"),
}
STAMP = re.compile(r"^Provenance: `(?P<cmd>[^`]+)` at commit (?P<commit>[0-9a-f]{7,40}(?:-dirty)?|unknown), "
                   r"inputs (?P<digest>[0-9a-f]{16})\.", re.M)
SUPERSEDED = re.compile(r"^\*\*Superseded\*\*", re.M)


class ProvenanceError(ValueError):
    pass


def _is_check(p: Path) -> bool:
    """A block's independent check (blocks/<block>/check.py, tb_<block>_check.spice, otrex/crosscheck.py): it
    compares figures after they are made and makes none of a report's."""
    return p.name in ("check.py", "crosscheck.py", "lnacheck.py") or p.name.endswith("_check.spice")


def input_files(report: str, root: Path = ROOT) -> list[Path]:
    globs = REPORT_INPUTS.get(report)
    if globs is None:
        raise ProvenanceError(f"{report}: no input list (otrex.provenance.REPORT_INPUTS)")
    files = sorted({p for g in globs for p in Path(root).glob(g)
                    if p.is_file() and "__pycache__" not in p.parts and p.name != "README.md"
                    and not _is_check(p)})
    if not files:
        raise ProvenanceError(f"{report}: its inputs match no file under {root}")
    return files


def inputs_digest(report: str, root: Path = ROOT) -> str:
    """SHA-256 (16 hex digits) over the relative path and content of every input file of the report."""
    h = hashlib.sha256()
    for p in input_files(report, root):
        h.update(str(p.relative_to(root)).encode() + b"\0" + p.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def commit(root: Path = ROOT) -> str:
    """The checkout's commit (short), '-dirty' with uncommitted changes to tracked files; 'unknown' outside git."""
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=root).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return sha + ("-dirty" if dirty else "")


def stamp(report: str, command: str, root: Path = ROOT) -> str:
    """The stamp line a generator writes into its report."""
    return f"Provenance: `{command}` at commit {commit(root)}, inputs {inputs_digest(report, root)}."


def stamped(text: str, report: str, command: str, root: Path = ROOT) -> str:
    """The report's text with its stamp line after the title (a report's first line)."""
    title, _, rest = text.partition("\n")
    return f"{title}\n\n{stamp(report, command, root)}\n{rest}"


def check_report(report: str, root: Path = ROOT, text: str | None = None) -> list[str]:
    """Problems of one committed report: no stamp, or inputs changed since it without a **Superseded** line."""
    text = (Path(root) / report).read_text() if text is None else text
    m = STAMP.search(text)
    if not m:
        return [f"{report}: no provenance stamp line ('Provenance: `<command>` at commit <sha>, inputs <digest>.'); "
                "regenerate it with its command"]
    now = inputs_digest(report, root)
    if m["digest"] != now and not SUPERSEDED.search(text):
        return [f"{report}: its inputs changed since `{m['cmd']}` wrote it at {m['commit']} (inputs {m['digest']}, now "
                f"{now}): regenerate it with `{m['cmd']}`, or say in a line starting with **Superseded** that its "
                "figures are not the code's any more"]
    return []
