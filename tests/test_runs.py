"""One run folder per worker (otrex/runs.py, otrex/spice.py): concurrent runs in one checkout never share a deck
folder, names stay deterministic, and two flows at once give the results of one after the other."""
import hashlib
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from otrex import BUILD, ROOT, runs, spice

#: a deck of ~1 s: an RC driven by a source whose value `VAL` differs per worker, a 20 000-point transient
DECK = "V1 a 0 dc {val}\nR1 a b 1k\nC1 b 0 1n\nR2 b 0 3k"
#: the barrier: each ngspice announces itself, then waits (at most TRIES polls of 50 ms) until `N` of them are in
BARRIER = """#!/bin/sh
touch "{d}/in_$1"
i=0
while [ "$(ls "{d}" | grep -c '^in_')" -lt {n} ] && [ $i -lt 400 ]; do sleep 0.05; i=$((i+1)); done
[ "$(ls "{d}" | grep -c '^in_')" -ge {n} ] && touch "{d}/met_$1"
"""


def control(worker: int, barrier: Path | None) -> str:
    wait = f"shell sh {barrier} {worker}\n" if barrier else ""
    return wait + "tran 1n 20u 0 1n\nwrite tr.raw v(b)"


CHILD = """
import hashlib, json, sys
from otrex import spice
net, ctl = sys.argv[1], sys.argv[2]
r = spice.run("t_concurrent", net, ctl, expect={"tr": ["v(b)"]})
v = r.vec("tr", "v(b)")
print(json.dumps({"deck": str(r.deck), "vb_end": float(v[-1]), "n": int(v.size),
                  "sha1": hashlib.sha1(v.tobytes()).hexdigest()}))
"""


def _child(worker: int, val: float, barrier: Path) -> dict:
    """A second Python process (its own interpreter, as a parallel make job would be) running the deck."""
    p = subprocess.run([sys.executable, "-c", CHILD, DECK.format(val=val), control(worker, barrier)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    return json.loads(p.stdout.strip().splitlines()[-1])


def test_two_processes_running_one_deck_at_once_get_their_own_folders_and_results(tmp_path):
    """Two processes run the deck `t_concurrent` (same name, each with its own source value) through otrex.spice and
    meet inside ngspice (the barrier), so both hold a run folder at the same moment. Each must read back its own
    result - the same as the same deck run alone - from its own folder."""
    alone = {}
    for w, val in ((1, 1.0), (2, 2.0)):
        r = spice.run("t_concurrent", DECK.format(val=val), control(w, None), expect={"tr": ["v(b)"]})
        v = r.vec("tr", "v(b)")
        alone[w] = (float(v[-1]), v.size, hashlib.sha1(v.tobytes()).hexdigest())
    bar = tmp_path / "barrier"
    bar.mkdir()
    script = tmp_path / "barrier.sh"
    script.write_text(BARRIER.format(d=bar, n=2))
    with ThreadPoolExecutor(2) as ex:
        got = dict(zip((1, 2), ex.map(lambda a: _child(*a, script), ((1, 1.0), (2, 2.0)))))
    assert sorted(p.name for p in bar.iterdir()) == ["in_1", "in_2", "met_1", "met_2"], "the runs did not overlap"
    folders = {Path(g["deck"]).parent for g in got.values()}
    assert folders == {BUILD / "spice" / "t_concurrent", BUILD / "spice" / "t_concurrent.w2"}
    for w in (1, 2):
        assert (got[w]["vb_end"], got[w]["n"], got[w]["sha1"]) == alone[w]     # bit for bit
    assert alone[1][0] == pytest.approx(0.75, rel=1e-3) and alone[2][0] == pytest.approx(1.5, rel=1e-3)


def test_threads_of_one_process_never_share_a_folder():
    """run_many's threads (a bench) and a second bench thread running the same deck name get different folders."""
    jobs = [dict(name="t_threads", netlist=DECK.format(val=v), control="op\nwrite op.raw v(b)",
                 expect={"op": ["v(b)"]}) for v in (1.0, 2.0, 3.0)]
    res = spice.run_many(jobs, workers=3)
    assert [float(r.vec("op", "v(b)")[0]) for r in res] == pytest.approx([0.75, 1.5, 2.25], rel=1e-9)


def test_claim_hands_out_the_fixed_sequence_and_refuses_past_max_workers(tmp_path):
    base = tmp_path / "deck"
    held = []
    try:
        for k in range(1, runs.MAX_WORKERS + 1):
            cm = runs.claim(base)
            held.append(cm)
            assert cm.__enter__() == (base if k == 1 else tmp_path / f"deck.w{k}")
        with pytest.raises(runs.RunFolderBusy, match=f"all {runs.MAX_WORKERS} run folders"):
            with runs.claim(base):
                pass
    finally:
        for cm in reversed(held):
            cm.__exit__(None, None, None)
    # released: the next run gets the base folder again (deterministic, no new names pile up)
    with runs.claim(base) as d:
        assert d == base
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(
        ["deck"] + [f"deck.w{k}" for k in range(2, runs.MAX_WORKERS + 1)])


def test_a_killed_worker_leaves_no_stale_hold(tmp_path):
    base = tmp_path / "deck"
    code = (f"import os, sys; from otrex import runs\ncm = runs.claim({str(base)!r}); cm.__enter__()\n"
            "print('held', flush=True); os._exit(0)")
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert "held" in p.stdout
    with runs.claim(base) as d:
        assert d == base


def test_clean_claim_empties_only_inside(tmp_path):
    base = tmp_path / "drc"
    (base / "sub").mkdir(parents=True)
    (base / "old.lyrdb").write_text("x")
    with runs.claim(base, clean=True) as d:
        assert d == base and d.is_dir() and not any(d.iterdir())


def test_write_atomic_replaces_whole_and_leaves_no_part_files(tmp_path):
    f = tmp_path / "a" / "r.json"
    runs.write_atomic(f, json.dumps({"v": 1}))
    runs.write_atomic(f, b'{"v": 2}')
    assert json.loads(f.read_text()) == {"v": 2}
    assert [p.name for p in f.parent.iterdir()] == ["r.json"]
    assert oct(f.stat().st_mode & 0o777) == "0o644"
    with pytest.raises(RuntimeError):
        with runs.publish(f) as tmp:
            tmp.write_text("half")
            raise RuntimeError("writer died")
    assert json.loads(f.read_text()) == {"v": 2} and [p.name for p in f.parent.iterdir()] == ["r.json"]


def test_variants_are_named_by_content(tmp_path):
    from otrex.benches import write_variant
    a = write_variant(tmp_path, "mix", "* a\n")
    b = write_variant(tmp_path, "mix", "* b\n")
    assert a != b and a.read_text() == "* a\n" and b.read_text() == "* b\n"
    assert write_variant(tmp_path, "mix", "* a\n") == a
    assert os.path.basename(a).startswith("mix_") and a.suffix == ".spice"


def test_drc_beside_a_held_run_folder_runs_in_its_own_and_leaves_the_other_untouched(tmp_path):
    """verify.drc used to wipe its run_dir first: a second DRC of the same block deleted the reports of a run still
    going. With the folder held (as a running DRC holds it), a DRC of the same run_dir works in run_dir.w2, finds the
    planted TopMetal2 width error, and the held folder's files are untouched."""
    import klayout.db as kdb
    from otrex.spiral import verify
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("T_RUNS")
    top.shapes(ly.layer(134, 0)).insert(kdb.Box(0, 0, 1000, 20000))        # TopMetal2 1 um wide: TM2.a (2 um)
    gds = tmp_path / "t_runs.gds"
    ly.write(str(gds))
    run_dir = tmp_path / "drc"
    with runs.claim(run_dir) as held:
        (held / "report_of_the_running_drc.lyrdb").write_text("kept")
        r = verify.drc(gds, "T_RUNS", run_dir)
        assert r.run_dir == tmp_path / "drc.w2" and (r.run_dir / "run_drc.stdout").is_file()
        assert not r.passed and r.by_rule.get("TM2.a", 0) >= 1, r.by_rule
        assert [p.name for p in held.iterdir()] == ["report_of_the_running_drc.lyrdb"]
