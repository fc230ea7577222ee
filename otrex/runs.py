"""Run folders, one per worker, and files published whole.

A run folder (an ngspice deck's folder, a DRC/LVS run directory, an extraction's work folder) is scratch that one
run writes and reads back. Two runs at once in one checkout - parallel threads of a bench, `make -j`, a test beside a
flow - must never share one: the second would rewrite the first's deck and .spiceinit, delete its raw files, or wipe
its DRC reports mid-run. `claim(base)` hands out `base` itself, or when another worker holds it `base.w2`, `base.w3`,
... : the first folder of that fixed sequence that nobody holds. The hold is an exclusive flock on the folder, taken
for the whole run (write, run the tool, read the results back) and dropped by the kernel if the process dies, so a
killed run leaves no stale claim. Names are deterministic (no pid, random or hash part); the folder stays in build/
after the run for a designer to inspect, and error messages name it.

Files that other runs read while a flow writes them (a block variant a deck includes, spiral models, results) are
published whole with `write_atomic`: written beside the target and renamed over it, so a reader sees the old file or
the new one, never a part.
"""
from __future__ import annotations

import fcntl
import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

#: At most this many workers hold folders of one name at once (base, base.w2 ... base.w16). The project runs at most
#: one deck per core (8 here) per flow, and two or three flows at once; a 17th concurrent holder of one deck name means
#: a runaway loop, and is refused with this count named rather than given yet another folder.
MAX_WORKERS = 16


#: Environment variable that sets how many tool processes (ngspice decks, kit DRC workers) run at once; unset: cores().
JOBS_ENV = "OTREX_JOBS"


def cores() -> int:
    """How many tool processes run at once: $OTREX_JOBS when set (a whole number >= 1), else the cores this process may
    run on - its CPU affinity (`taskset -c 0,1` gives 2), not os.cpu_count(), which counts the machine's cores and
    would put four decks on each of two cores."""
    v = os.environ.get(JOBS_ENV, "").strip()
    if v:
        if not v.isdigit() or int(v) < 1:
            raise ValueError(f"{JOBS_ENV}={v!r}: give a whole number >= 1 (how many tool processes at once), or unset it")
        return int(v)
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this platform
        return max(1, os.cpu_count() or 1)


class RunFolderBusy(RuntimeError):
    """Every folder of a name's sequence is held by another worker."""


def slot_name(base: Path, k: int) -> Path:
    """The k-th folder of base's sequence (k = 1 is base itself)."""
    base = Path(base)
    return base if k == 1 else base.with_name(f"{base.name}.w{k}")


@contextmanager
def claim(base: Path, *, clean: bool = False):
    """Hold the first free folder of base, base.w2, ... base.w<MAX_WORKERS> for the duration of the `with` block and
    yield its path. clean=True empties it first (its previous run's files; the folder itself stays, so the hold does).
    """
    base = Path(base)
    base.parent.mkdir(parents=True, exist_ok=True)
    for k in range(1, MAX_WORKERS + 1):
        d = slot_name(base, k)
        d.mkdir(exist_ok=True)
        fd = os.open(d, os.O_RDONLY | os.O_DIRECTORY)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(fd)
            continue
        try:
            if clean:
                empty(d)
            yield d
        finally:
            fcntl.flock(fd, fcntl.LOCK_UN)
            os.close(fd)
        return
    raise RunFolderBusy(f"{base}: all {MAX_WORKERS} run folders of this name ({base.name} ... "
                        f"{slot_name(base, MAX_WORKERS).name}) are held by other runs (MAX_WORKERS = {MAX_WORKERS} in "
                        "otrex/runs.py): too many concurrent runs of one deck")


def empty(d: Path) -> None:
    """Remove everything inside folder d (not d itself)."""
    for p in Path(d).iterdir():
        if p.is_dir() and not p.is_symlink():
            shutil.rmtree(p)
        else:
            p.unlink()


def write_atomic(path: Path, data: str | bytes) -> Path:
    """Write `data` to `path` whole: into a temporary file in the same folder, then renamed over `path` (readers see
    the old or the new content, never a part; two writers of the same content leave that content)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with publish(path) as tmp:
        if isinstance(data, bytes):
            tmp.write_bytes(data)
        else:
            tmp.write_text(data)
    return path


@contextmanager
def publish(path: Path):
    """Yield a temporary path beside `path` for a writer that needs a file name (GDS writers, Touchstone); on a clean
    exit it is renamed over `path`, on an error removed. The temporary name is not a run folder and never stays."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".part", dir=path.parent)
    os.close(fd)
    tmp = Path(tmp)
    try:
        yield tmp
        os.chmod(tmp, 0o644)     # mkstemp makes it 0600; a published file is read like any other build file
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
