"""The ngspice runner's result cache and its one-deck-per-core limit (otrex/spice.py).

The cache serves a deck's earlier output only when nothing that could change it has changed (its text, every file it
includes - followed through included files - the kit's model folder, ngspice); a cached output goes through the same
checks as a fresh one; failed runs and decks with outside effects are never cached; OTREX_SPICE_CACHE=0 turns it off.
The slot limit holds ngspice to runs.cores() decks at once whatever the thread pools above it."""
import os
import subprocess
import sys

import pytest

from otrex import ROOT, runs, spice

NET = "V1 a 0 dc {v}\nR1 a b 1k\nR2 b 0 3k"
CTL = "op\nwrite op.raw v(b)"


@pytest.fixture(autouse=True)
def own_cache(tmp_path, monkeypatch):
    """Each test starts from an empty cache of its own (the build's cache may hold these decks from an earlier run)."""
    monkeypatch.setattr(spice, "CACHE", tmp_path / "spice_cache")
    monkeypatch.delenv(spice.CACHE_ENV, raising=False)


def _vb(r):
    return float(r.vec("op", "v(b)")[0])


def test_the_same_deck_again_comes_from_the_cache_with_the_same_vectors(tmp_path):
    net = NET.format(v=1.234567)
    a = spice.run("t_cache_same", net, CTL, expect={"op": ["v(b)"]})
    b = spice.run("t_cache_same", net, CTL, expect={"op": ["v(b)"]})
    assert b.cached and _vb(b) == _vb(a) == pytest.approx(0.75 * 1.234567, rel=1e-9)
    assert "result cache" in (b.deck.parent / "t_cache_same.log").read_text().splitlines()[0]
    # another value is another deck: run, not served
    c = spice.run("t_cache_same", NET.format(v=2.0), CTL)
    assert not c.cached and _vb(c) == pytest.approx(1.5, rel=1e-9)


def test_decks_that_differ_only_in_their_name_are_one_simulation():
    net = NET.format(v=1.1)
    a = spice.run("t_cache_name_a", net, CTL)
    b = spice.run("t_cache_name_b", net, CTL)
    assert not a.cached and b.cached and _vb(b) == _vb(a)
    assert b.deck.name == "t_cache_name_b.spice" and b.deck.read_text().startswith("* t_cache_name_b")


def test_a_changed_included_file_is_a_new_key_even_through_a_second_include(tmp_path):
    inner, outer = tmp_path / "inner.spice", tmp_path / "outer.spice"
    inner.write_text(".subckt div a b\nR1 a b 1k\nR2 b 0 3k\n.ends\n")
    outer.write_text(f".include {inner}\n")
    net = f".include {outer}\nV1 a 0 dc 1\nX1 a b div"
    first = spice.run("t_cache_incl", net, CTL)
    assert _vb(first) == pytest.approx(0.75, rel=1e-9)
    assert spice.run("t_cache_incl", net, CTL).cached
    inner.write_text(".subckt div a b\nR1 a b 3k\nR2 b 0 1k\n.ends\n")      # only the inner file changes
    changed = spice.run("t_cache_incl", net, CTL)
    assert not changed.cached and _vb(changed) == pytest.approx(0.25, rel=1e-9)


def test_a_deck_of_another_checkout_has_the_same_key_when_its_files_are_the_same(tmp_path, monkeypatch):
    """Decks include the blocks and spiral models by absolute path: the same deck written in a second checkout (a
    worktree) keys the same when the included files' contents are the same, and anew when one differs."""
    import shutil
    from otrex import BUILD
    ng = shutil.which("ngspice")
    here, there = tmp_path / "a", tmp_path / "b"
    for root, r2 in ((here, "3k"), (there, "3k")):
        (root / "blocks").mkdir(parents=True)
        (root / "blocks" / "div.spice").write_text(f".subckt div a b\nR1 a b 1k\nR2 b 0 {r2}\n.ends\n")
    keys = []
    for root in (here, there, here):
        monkeypatch.setattr(spice, "BUILD", root / "build")
        deck = f"* t\n.include {root}/blocks/div.spice\nV1 a 0 dc 1\nX1 a b div\n.end\n"
        keys.append(spice.cache_key(deck, "", root, ng))
        if root is there:
            (there / "blocks" / "div.spice").write_text(".subckt div a b\nR1 a b 3k\nR2 b 0 1k\n.ends\n")
    monkeypatch.setattr(spice, "BUILD", BUILD)
    assert keys[0] is not None and keys[0] == keys[1]
    monkeypatch.setattr(spice, "BUILD", there / "build")
    changed = spice.cache_key(f"* t\n.include {there}/blocks/div.spice\nV1 a 0 dc 1\nX1 a b div\n.end\n", "",
                              there, ng)
    assert changed != keys[0]


def test_a_missing_include_or_a_shell_command_is_never_cached(tmp_path):
    key = spice.cache_key(f"* t\n.include {tmp_path / 'nothere.spice'}\n.end\n", "", tmp_path, spice.kit.tool("ngspice"))
    assert key is None
    deck = "* t\nR1 a 0 1k\n.control\nshell true\nop\n.endc\n.end\n"
    assert spice.cache_key(deck, "", tmp_path, spice.kit.tool("ngspice")) is None
    a = spice.run("t_cache_shell", NET.format(v=1.0), "shell true\n" + CTL)
    b = spice.run("t_cache_shell", NET.format(v=1.0), "shell true\n" + CTL)
    assert not a.cached and not b.cached


def test_a_failed_run_is_not_stored_and_fails_again():
    for _ in range(2):
        with pytest.raises(spice.SpiceError, match="NaN"):
            spice.run("t_cache_nan", "V1 a 0 1\nR1 a 0 1k", "op\nlet y = ln(0)\nwrite op.raw all y")


def test_a_cached_soa_warning_fails_as_the_fresh_one_did():
    net = "VC c 0 1.75\nVB b 0 0.85\nX1 c b 0 0 npn13G2 Nx=1"
    r = spice.run("t_cache_soa", net, "op\nwrite op.raw all", allow_soa_warnings=True)
    assert r.soa_warnings
    with pytest.raises(spice.SOAError, match="safe-operating-area"):
        spice.run("t_cache_soa", net, "op\nwrite op.raw all")          # the same output, from the cache: same check


def test_the_cache_can_be_turned_off(monkeypatch):
    net = NET.format(v=1.5)
    spice.run("t_cache_off", net, CTL)
    monkeypatch.setenv(spice.CACHE_ENV, "0")
    r = spice.run("t_cache_off", net, CTL)
    assert not r.cached and _vb(r) == pytest.approx(1.125, rel=1e-9)


def test_cores_reads_otrex_jobs_and_the_affinity(monkeypatch):
    monkeypatch.delenv(runs.JOBS_ENV, raising=False)
    assert runs.cores() == len(os.sched_getaffinity(0))
    monkeypatch.setenv(runs.JOBS_ENV, "3")
    assert runs.cores() == 3
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv(runs.JOBS_ENV, bad)
        with pytest.raises(ValueError, match="OTREX_JOBS"):
            runs.cores()


#: a child process with OTREX_JOBS=1 runs three decks from three threads; each deck's control writes its start and
#: end (shell, so never cached) into a log: with one slot no two decks may overlap
CHILD = """
import sys
from concurrent.futures import ThreadPoolExecutor
from otrex import spice
script = sys.argv[1]
def one(k):
    ctl = f"shell sh {script} start {k}\\nop\\nwrite op.raw v(b)\\nshell sh {script} end {k}"
    return spice.run(f"t_slots_{k}", "V1 a 0 dc 1\\nR1 a b 1k\\nR2 b 0 3k", ctl).vec("op", "v(b)")[0]
with ThreadPoolExecutor(3) as ex:
    print(list(ex.map(one, range(3))))
"""


def test_one_slot_runs_one_deck_at_a_time(tmp_path):
    log = tmp_path / "order.txt"
    script = tmp_path / "note.sh"              # ngspice reads '>>' in a control line as its own redirection
    script.write_text(f'echo "$1 $2" >> "{log}"\nsleep 0.2\n')
    env = {**os.environ, runs.JOBS_ENV: "1"}
    p = subprocess.run([sys.executable, "-c", CHILD, str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    ev = log.read_text().split("\n")
    ev = [e.split() for e in ev if e.strip()]
    assert len(ev) == 6
    for i in range(0, 6, 2):        # start k, end k, start j, end j, ...: never two starts in a row
        assert ev[i][0] == "start" and ev[i + 1] == ["end", ev[i][1]]
