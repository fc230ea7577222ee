"""A block is a folder (issue 12): the flow finds the blocks from blocks/*/, runs each target with one command shape
(`python -m otrex.flow <target> <block>`, `make <target> BLOCK=<block>`), and refuses a folder missing a part.

The toy block (tests/cases/divider: two rppd in series, its bench, its spec row, its layout) is copied into a scratch
copy of the repository; only its folder and spec/spec.toml change there. The flow then finds it (otrex.flow, make,
the sign-off's list, the README table), benches it, judges it against its row, lays it out and passes the kit DRC
and LVS; the same layout with its bridge left out fails LVS. ~1 min (kit DRC and LVS of a 4 x 28 um cell).
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from otrex import blocks as B
from otrex import flow

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/divider"
PARTS = ("divider.spice", "tb_divider.spice", "bench.py", "layout.py", "README.md")


def _copy_repo(dst: Path) -> Path:
    """The repository's sources (what git tracks and what is new but not ignored), without build/ and .venv."""
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    return dst


@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    repo = _copy_repo(tmp_path_factory.mktemp("repo"))
    (repo / "blocks/divider").mkdir()
    for p in PARTS:
        shutil.copy2(CASE / p, repo / "blocks/divider" / p)
    with open(repo / "spec/spec.toml", "a") as fh:
        fh.write((CASE / "spec_row.toml").read_text())
    return repo


def _flow(repo: Path, *args: str) -> subprocess.CompletedProcess:
    # cwd first on sys.path (python -m): the scratch copy's otrex, reading the scratch copy's folders
    return subprocess.run([sys.executable, "-m", "otrex.flow", *args], cwd=repo, capture_output=True, text=True)


def test_the_committed_blocks_are_the_folders():
    names = [b.name for b in B.discover()]
    assert names == sorted(p.parent.name for p in (ROOT / "blocks").glob("*/bench.py"))
    assert {"bias", "lna", "lobuf", "mixer", "chain"} <= set(names) and "npn_char" not in names
    lna = B.get("lna")
    assert lna.benches == {"lna": ROOT / "blocks/lna/bench.py", "lna_pex": ROOT / "blocks/lna/bench_pex.py"}
    assert lna.layout == ROOT / "blocks/lna/layout.py" and B.get("chain").layout is None
    # otrex.benches.<bench> is the block's file, for every bench the folders give
    import importlib
    for name, f in B.bench_files().items():
        assert Path(importlib.import_module(f"otrex.benches.{name}").__file__) == f


def test_readme_block_table_is_generated_from_the_folders():
    assert flow.readme_table() == B.table(), "README.md's block table is stale: run python -m otrex.flow readme"


def test_a_folder_missing_a_part_is_refused_naming_it(tmp_path):
    root = tmp_path / "blocks"
    shutil.copytree(CASE, root / "divider", ignore=shutil.ignore_patterns("spec_row.toml"))
    assert [b.name for b in B.discover(root)] == ["divider"]
    for part in ("bench.py", "divider.spice", "README.md"):
        shutil.copytree(CASE, tmp_path / "b2" / "divider", dirs_exist_ok=True)
        (tmp_path / "b2" / "divider" / part).unlink()
        with pytest.raises(B.BlockError, match=part.replace(".", r"\.")):
            B.discover(tmp_path / "b2")
        shutil.rmtree(tmp_path / "b2")
    # a folder of device decks only (blocks/npn_char) is not a block; a name a shared module holds is refused
    (root / "npn_like").mkdir()
    (root / "npn_like" / "tb_x.spice").write_text("* deck\n")
    assert [b.name for b in B.discover(root)] == ["divider"]
    with pytest.raises(B.BlockError, match="no block 'nokit'.*blocks: divider"):
        B.get("nokit", root)
    shutil.copytree(CASE, root / "tile")
    (root / "tile" / "divider.spice").rename(root / "tile" / "tile.spice")
    with pytest.raises(B.BlockError, match="cannot be a block name"):
        B.discover(root)


def test_unknown_block_and_target_fail_clearly():
    r = subprocess.run([sys.executable, "-m", "otrex.flow", "benches", "nokit"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 2 and "no block 'nokit'" in r.stderr
    r = subprocess.run([sys.executable, "-m", "otrex.flow", "layout", "chain"], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 2 and "blocks/chain/layout.py" in r.stderr
    r = subprocess.run([sys.executable, "-m", "otrex.flow", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2 and "unknown target" in r.stderr


def test_toy_block_is_found_everywhere(scratch):
    r = _flow(scratch, "blocks")
    assert r.returncode == 0 and any(ln.split()[0] == "divider" for ln in r.stdout.splitlines()), r.stdout + r.stderr
    r = _flow(scratch, "table")
    assert r.returncode == 0 and "| [divider](blocks/divider/README.md) | otrex_divider — toy resistor divider" in r.stdout
    # make derives its bench list from the folders: the spec target needs the toy's results and benches it
    mk = subprocess.run(["make", "-n", "spec", "BLOCK=divider", f"PY={sys.executable}"], cwd=scratch,
                        capture_output=True, text=True)
    assert "otrex.benches --corners typ --only divider" in mk.stdout and "otrex.flow spec divider" in mk.stdout, \
        mk.stdout + mk.stderr
    mk = subprocess.run(["make", "-n", "spec", f"PY={sys.executable}"], cwd=scratch, capture_output=True, text=True)
    assert "--only divider" in mk.stdout, mk.stdout
    # the spec checker knows its bench exists (a missing result would now fail, not wait as 'no bench yet')
    r = subprocess.run([sys.executable, "-c", "from otrex import spec; print(spec.bench_exists('divider'))"],
                       cwd=scratch, capture_output=True, text=True)
    assert r.stdout.strip() == "True", r.stderr


def test_toy_block_is_benched_and_judged(scratch):
    r = _flow(scratch, "benches", "divider")
    assert r.returncode == 0, r.stdout + r.stderr
    res = json.loads((scratch / "build/results/divider.json").read_text())
    assert res["bench"] == "divider" and res["corners"] == ["typ"]
    (row,) = res["rows"]
    assert row["name"] == "ratio_error" and 0 <= row["value"] < 1.0
    r = _flow(scratch, "spec", "divider")
    assert r.returncode == 0, r.stdout + r.stderr
    verdicts = json.loads((scratch / "build/spec/results.json").read_text())
    assert [(v["block"], v["name"], v["corner"], v["status"]) for v in verdicts] == \
        [("divider", "ratio_error", "typ", "pass")]
    # judged against its row: the same result fails a limit it does not meet
    table = (scratch / "spec/spec.toml").read_text()
    tight = scratch / "spec/tight.toml"
    tight.write_text(table.replace("limit = 1.0\nbrief = \"none\"\nadded = true\n# toy",
                                   f"limit = {row['value'] / 2}\nbrief = \"none\"\nadded = true\n# toy"))
    r = _flow(scratch, "spec", "divider", "--table", str(tight))
    assert r.returncode == 1 and "FAIL" in r.stdout, r.stdout + r.stderr


def test_toy_block_is_laid_out_and_checked(scratch):
    r = _flow(scratch, "layout", "divider")
    v = json.loads((scratch / "build/layout/divider/verdict.json").read_text())
    assert r.returncode == 0 and v["passed"], r.stdout + r.stderr
    assert v["drc"]["count"] == 0 and v["lvs"]["passed"] and not v["errors"]
    # the checks see the layout: the mid bridge left out is an LVS mismatch
    r = _flow(scratch, "lvs", "divider", "--fault", "mid_open", "--out", str(scratch / "build/fault"))
    v = json.loads((scratch / "build/fault/verdict.json").read_text())
    assert r.returncode == 1 and v["lvs"]["passed"] is False and "error" not in v["lvs"], r.stdout + r.stderr
