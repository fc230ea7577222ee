"""The one way OTREX runs ngspice.

`run()` writes a deck into its own run folder build/spice/<name>/ (or <name>.w2, .w3 ... while another worker
holds that one: otrex.runs.claim), puts the kit's .spiceinit beside it (ngspice reads the one in the deck's folder),
runs ngspice 45 in batch with PDK=ihp-sg13g2 and returns the vectors that the deck's control block wrote with
`write <file>.raw ...` (ASCII raw, parsed here before the folder is released). Any ngspice error, a failed
convergence, a run past one of its counts, a missing vector or a NaN raises SpiceError naming the deck: never a silent
number.

Results are cached by content (build/spice_cache/, see `cache_key`): ngspice is deterministic, so a deck whose text,
included files, kit model files, .spiceinit and ngspice binary are all unchanged gives the output it gave before -
the sign-off, the tests and the main job run many of the same decks. A cached output goes through the same checks
as a fresh one; only clean runs are stored; OTREX_SPICE_CACHE=0 turns the cache off.

Limits are counts, not seconds (ngspice's own): ITL1/ITL2/ITL4 Newton iterations, ngspice's gmin and source stepping
(adaptive, each ends by itself when its step factor reaches its floor), and at most MAX_POINTS output points per
analysis (ngspice `stop after`; a transient is also refused before it runs when its step and stop plan more).
"""
from __future__ import annotations

import functools
import hashlib
import math
import os
import pickle
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import BUILD, kit, runs
from .corners import Corner, get as get_corner


class SpiceError(RuntimeError):
    """ngspice failed, did not converge, or produced a missing / non-finite result."""


class SOAError(SpiceError):
    """The kit models warned that a device left its safe operating area (`.option warn=1`) during the run."""


# Lines of ngspice output that mean the result cannot be trusted. A "singular matrix" warning alone is not one:
# ngspice prints it during Newton iterations that gmin stepping then completes. ngspice's operating-point search is a
# chain: direct Newton, dynamic gmin stepping, true gmin stepping, source stepping, transient op. A "... stepping
# failed" line is forgiven only when a later step of the same search prints "... stepping completed" (see
# _unrecovered); a search that reaches the transient-op fallback is not trusted.
_FATAL = [
    re.compile(p, re.I) for p in (
        r"^\s*error\b", r"\berror:", r"timestep too small", r"no convergence", r"simulation\(s\) aborted", r"could not find",
        r"not found", r"unknown (?:subckt|model|parameter|device)", r"can't find", r"cannot open",
        r"fatal", r"aborted", r"iteration limit reached", r"doanalyses: .*failed", r"unable to find",
        r"transient op started",
    )
]
# Kit SOA warnings printed with `.option warn=1` (e.g. "|Vce|=1.7 has exceeded Vce_max=1.6").
SOA_WARNING = re.compile(r"has exceeded", re.I)
# Benign lines that would otherwise match a fatal pattern.
_BENIGN = [re.compile(p, re.I) for p in (r"^\s*$", r"warning: output of command 'listing' will be truncated")]


_STEP_FAILED = re.compile(r"(gmin|source) stepping failed", re.I)
_STEP_DONE = re.compile(r"(gmin|source) stepping completed", re.I)
_STEP_START = re.compile(r"starting dynamic gmin stepping|^\s*doing analysis|initial transient solution", re.I)


def _unrecovered(lines: list[str]) -> list[str]:
    """Stepping failures that no later step of the same operating-point search completed."""
    bad, pending = [], []
    for ln in lines:
        if _STEP_FAILED.search(ln):
            pending.append(ln)
        elif _STEP_DONE.search(ln):
            pending = []
        elif _STEP_START.search(ln) and pending:
            bad += pending
            pending = []
    return bad + pending


#: Appended to the deck folder's copy of the kit's .spiceinit (the kit file itself is untouched). ngspice 45 is built
#: with OpenMP and evaluates devices in num_threads threads (2 when unset) that busy-wait for each other. The benches
#: already run one deck per core; with more deck threads than cores the waiting threads spin on descheduled partners
#: (measured here: 4 LO-buffer decks on 2 cores took 3.5 CPU-minutes each instead of 11 s). One thread per deck.
SPICEINIT_EXTRA = "\n* OTREX (otrex/spice.py): one device-evaluation thread per deck; decks run in parallel\nset num_threads=1\n"

# ---------------------------------------------------------------------------------------------- counts (not seconds)
#: Newton iterations of one operating-point attempt before ngspice moves on to gmin stepping (ngspice default 100;
#: 500 since the LNA bench was written, its convergence policy: kept, so every bench's result stays as measured).
ITL1 = 500
#: Newton iterations per point of a DC sweep (ngspice default, kept).
ITL2 = 50
#: Newton iterations per transient time point before ngspice cuts the step by 8 (ngspice default, kept); repeated cuts
#: end in "timestep too small", a failure.
ITL4 = 10
#: gmin and source stepping: 1 selects ngspice 45's adaptive stepping (its default, kept), which stops by itself when
#: its step factor falls to its floor; a failed search then ends in the transient operating point, which is refused.
GMINSTEPS, SRCSTEPS = 1, 1
#: Output points of one analysis (every point of a DC sweep, AC/SP/noise sweep or transient, counted by ngspice's
#: `stop after`). The largest bench transient plans 14 000 points (LO buffer, 70 ns at 5 ps) and takes ~14 000 with
#: the step control; 200 000 leaves room for a 14x refinement of it. A run that needs more is a run whose step
#: control has collapsed (it would take hours and prove nothing): it fails, naming this count and the deck.
MAX_POINTS = 200_000

_STOPPED = re.compile(r"condition met: stop\s+after\s+(\d+)", re.I)
_CONVERGENCE = re.compile(r"no convergence|timestep too small|iteration limit|stepping failed|transient op", re.I)
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(tok: str) -> float:
    """A SPICE number with an optional scale suffix (1.2m, 20n, 5e-12, 3meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", tok.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def planned_points(control: str) -> list[tuple[str, int]]:
    """[(tran line, time steps it plans)] of every `tran tstep tstop [tstart [tmax]]` in a control block: tstop over
    the smaller of tstep and tmax - ngspice takes at least that many steps to reach tstop, the unrecorded ones before
    tstart included."""
    out = []
    for ln in control.splitlines():
        t = ln.split()
        if len(t) >= 3 and t[0].lower() == "tran":
            nums = []
            for x in t[1:]:
                try:
                    nums.append(spice_number(x))
                except ValueError:
                    break              # 'uic' and the like end the numbers
            if len(nums) < 2:
                continue
            tstep, tstop = nums[0], nums[1]
            step = min(tstep, nums[3]) if len(nums) > 3 else tstep
            out.append((ln.strip(), int(math.ceil(tstop / step * (1 - 1e-9))) if step > 0 else 0))
    return out


def limits_text(max_points: int) -> str:
    return (f"count limits of this deck: itl1={ITL1} Newton iterations per operating point, itl2={ITL2} per DC-sweep "
            f"point, itl4={ITL4} per time point, at most {max_points} points per analysis (otrex/spice.py)")


# ---------------------------------------------------------------------------------------------- one deck per core
_SLOTS: threading.BoundedSemaphore | None = None
_SLOTS_LOCK = threading.Lock()


def slots() -> threading.BoundedSemaphore:
    """The process-wide limit on ngspice runs at once: runs.cores() (the CPU affinity, or $OTREX_JOBS). Benches nest
    thread pools (corners x tone powers x ...) freely; a thread past the limit waits here for a free core instead of
    starting one more ngspice on a busy one."""
    global _SLOTS
    with _SLOTS_LOCK:
        if _SLOTS is None:
            _SLOTS = threading.BoundedSemaphore(runs.cores())
        return _SLOTS


# ---------------------------------------------------------------------------------------------- result cache
#: Where clean runs are kept, one file per cache key (build/ is never committed).
CACHE = BUILD / "spice_cache"
#: "0" turns the cache off (every deck runs ngspice); anything else or unset: on.
CACHE_ENV = "OTREX_SPICE_CACHE"
#: Bump when what a cache file holds changes.
CACHE_FORMAT = 2
#: Control commands with an effect outside the deck (a shell command, a script read at run time): never cached.
_UNCACHEABLE = re.compile(r"(?im)^\s*(shell|source|load)\b")
_INCLUDE = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))")


def cache_enabled() -> bool:
    return os.environ.get(CACHE_ENV, "1") != "0"


@functools.lru_cache(maxsize=None)
def _kit_fingerprint(ng: str) -> str:
    """Path, size and modification time of every file of the kit's ngspice folder (model cards, OSDI libraries,
    .spiceinit) and of the ngspice binary: a changed kit or ngspice is a new key."""
    h = hashlib.sha256()
    root = kit.kit() / "libs.tech" / "ngspice"
    for dp, dns, fns in sorted(os.walk(root)):
        dns.sort()
        for f in sorted(fns):
            st = os.stat(os.path.join(dp, f))
            h.update(f"{os.path.relpath(os.path.join(dp, f), root)}|{st.st_size}|{st.st_mtime_ns}\n".encode())
    st = os.stat(ng)
    h.update(f"ngspice|{ng}|{st.st_size}|{st.st_mtime_ns}".encode())
    return h.hexdigest()


@functools.lru_cache(maxsize=4096)
def _file_digest(path: str, size: int, mtime_ns: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@functools.lru_cache(maxsize=None)
def _kit_model_named(kit_models: str, name: str) -> bool:
    """A file of that name in the kit's ngspice folder (a `.lib cornerHBT.lib ...` found through sourcepath): walked
    once per name and process, not once per deck."""
    return any(Path(kit_models).rglob(name))


def _in_checkout(text: str) -> str:
    """text with this checkout's root written as <ROOT>: decks include the block netlists and spiral models by absolute
    path, so without it a second checkout (a worktree, a datasheet run beside CI) would key every deck anew although
    each included file's content is hashed on its own."""
    return text.replace(str(BUILD.parent), "<ROOT>")


def cache_key(deck: str, spiceinit: str, folder: Path, ng: str) -> str | None:
    """The key of a deck: its text, the .spiceinit beside it, the kit and ngspice (_kit_fingerprint) and the content of
    every file it includes, followed through included files. None (not cacheable) when an included file cannot be
    found or the control has an outside effect (_UNCACHEABLE)."""
    if _UNCACHEABLE.search(deck.split(".control", 1)[-1] if ".control" in deck else ""):
        return None
    kit_models = kit.kit() / "libs.tech" / "ngspice"
    h = hashlib.sha256(f"otrex-spice-cache {CACHE_FORMAT}\n".encode())
    for part in (_in_checkout(deck), spiceinit, _kit_fingerprint(ng)):
        h.update(part.encode())
        h.update(b"\0")
    todo, seen = [(deck, Path(folder))], set()
    while todo:
        text, here = todo.pop()
        for m in _INCLUDE.finditer(text):
            name = next(g for g in m.groups() if g)
            p = Path(os.path.expandvars(name))
            p = p if p.is_absolute() else here / p
            if not p.is_file():
                if not Path(name).is_absolute() and _kit_model_named(str(kit_models), Path(name).name):
                    continue                        # a kit model file found through sourcepath: in the fingerprint
                return None
            p = p.resolve()
            if p in seen:
                continue
            seen.add(p)
            if kit_models in p.parents:
                continue                            # in the kit fingerprint
            st = p.stat()
            h.update(f"{_in_checkout(str(p))}|{_file_digest(str(p), st.st_size, st.st_mtime_ns)}\n".encode())
            if st.st_size < 50_000_000:
                todo.append((p.read_text(errors="replace"), p.parent))
    return h.hexdigest()


def _cache_file(key: str) -> Path:
    return CACHE / key[:2] / f"{key}.pkl"


def _cache_get(key: str | None):
    if key is None or not cache_enabled():
        return None
    f = _cache_file(key)
    try:
        with open(f, "rb") as fh:
            doc = pickle.load(fh)
    except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ValueError):
        return None
    if not isinstance(doc, dict) or doc.get("format") != CACHE_FORMAT:
        return None
    return doc


def _cache_put(key: str | None, returncode: int, out: str, plots: dict) -> None:
    if key is None or not cache_enabled():
        return
    runs.write_atomic(_cache_file(key), pickle.dumps(
        {"format": CACHE_FORMAT, "returncode": returncode, "out": out, "plots": plots},
        protocol=pickle.HIGHEST_PROTOCOL))


@dataclass
class Result:
    deck: Path
    stdout: str
    plots: dict = field(default_factory=dict)  # raw-file stem -> {vector name (lower case): ndarray}
    soa_warnings: list = field(default_factory=list)
    cached: bool = False                       # the output came from the result cache (the same deck ran before)

    def vec(self, raw: str, name: str) -> np.ndarray:
        """A vector written to <raw>.raw; SpiceError if missing."""
        try:
            return self.plots[raw][name.lower()]
        except KeyError:
            have = sorted(self.plots.get(raw, {}))
            raise SpiceError(f"{self.deck}: vector '{name}' missing from {raw}.raw (have: {have[:20]})") from None


def parse_raw(path: Path) -> dict:
    """Parse an ngspice ASCII raw file; all plots are merged (a later plot's vectors override)."""
    text = Path(path).read_text()
    out: dict = {}
    for block in re.split(r"(?m)^Title:", text)[1:]:
        head, _, values = block.partition("\nValues:\n")
        flags = re.search(r"(?m)^Flags:\s*(.*)$", head).group(1)
        nvar = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head).group(1))
        npts = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head).group(1))
        vars_txt = head.split("Variables:\n", 1)[1].strip().splitlines()[:nvar]
        names = [ln.split()[1].lower() for ln in vars_txt]
        cplx = "complex" in flags
        toks = values.split()
        # each point: index, then nvar values
        data = np.zeros((npts, nvar), dtype=complex if cplx else float)
        k = 0
        for p in range(npts):
            k += 1  # point index
            for v in range(nvar):
                t = toks[k]
                k += 1
                if cplx:
                    re_, im_ = t.split(",")
                    data[p, v] = complex(float(re_), float(im_))
                else:
                    data[p, v] = float(t)
        for i, n in enumerate(names):
            out[n] = data[:, i]
    return out


def deck_text(title: str, netlist: str, control: str, corner: Corner, mismatch: bool = False,
              extra_lines: tuple = (), max_points: int = MAX_POINTS) -> str:
    """The deck: corner libraries and conditions, the count limits (ITL1 ... and `stop after`: a run that reaches
    max_points + 1 points in one analysis is stopped there by ngspice and fails in run()), the netlist, the control."""
    lines = [f"* {title}", f"* corner {corner.name}: {corner.process} vdd={corner.vdd} temp={corner.temp}"]
    lines += corner.lib_lines(mismatch)
    lines += [f".param vdd={corner.vdd}", f".temp {corner.temp}",
              f".option warn=1 itl1={ITL1} itl2={ITL2} itl4={ITL4} gminsteps={GMINSTEPS} srcsteps={SRCSTEPS}",
              *extra_lines, netlist.strip(),
              ".control", "set filetype=ascii", "set wr_singlescale", f"stop after {max_points + 1}", control.strip(),
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(name: str, netlist: str, control: str, corner: Corner | str = "typ", *, mismatch: bool = False,
        expect: dict | None = None, allow_soa_warnings: bool = False, max_points: int = MAX_POINTS,
        workdir: Path | None = None, extra_lines: tuple = ()) -> Result:
    """Run one deck in its own run folder (build/spice/<name>, or `workdir`; <...>.w2 ... while another worker holds
    it). `expect` maps raw-file stem -> vector names that must be there and finite. `max_points`: the most output
    points of one analysis (MAX_POINTS)."""
    if isinstance(corner, str):
        corner = get_corner(corner)
    ng = kit.tool("ngspice")
    base = Path(workdir) if workdir else BUILD / "spice" / name
    for line, n in planned_points(control):
        if n > max_points:
            raise SpiceError(f"{base / (name + '.spice')}: '{line}' plans {n} time points, more than max_points = "
                             f"{max_points} (otrex/spice.py MAX_POINTS): shorten the run or coarsen its step")
    with runs.claim(base) as d:
        for old in d.glob("*.raw"):
            old.unlink()
        init = kit.spiceinit().read_text() + SPICEINIT_EXTRA
        (d / ".spiceinit").write_text(init)
        deck = d / f"{name}.spice"
        text = deck_text(name, netlist, control, corner, mismatch, extra_lines, max_points)
        deck.write_text(text)
        # the key leaves out the title line (the deck's name, a comment): decks that differ only in their name - a
        # test's own tag, the chain's copy of the LNA's S-parameter deck - are one simulation
        key = cache_key(text.split("\n", 1)[1], init, d, ng) if cache_enabled() else None
        hit = _cache_get(key)
        if hit is not None:
            returncode, out, plots = hit["returncode"], hit["out"], hit["plots"]
            (d / f"{name}.log").write_text(f"* otrex: output from the result cache {_cache_file(key)}\n" + out)
        else:
            # No wall-clock limit: ngspice's own counts bound the run (see the counts above). Where a hang stays
            # possible: the steps of a transient before its tstart are not counted (ngspice records no point there, so
            # `stop after` does not see them); a step control crawling just above its "timestep too small" floor there
            # would run on.
            with slots():
                p = subprocess.run([ng, "-b", deck.name], cwd=d, env=kit.spice_env(), capture_output=True, text=True)
            returncode, out = p.returncode, p.stdout + "\n" + p.stderr
            (d / f"{name}.log").write_text(out)
            plots = None
        stopped = _STOPPED.search(out)
        if stopped:
            raise SpiceError(f"{deck}: an analysis ran past max_points = {max_points} output points (otrex/spice.py "
                             f"MAX_POINTS; ngspice stopped it at point {stopped.group(1)}): its step control collapsed "
                             "or the analysis plans too many points")
        bad = [ln for ln in out.splitlines()
               if any(f.search(ln) for f in _FATAL) and not any(b.search(ln) for b in _BENIGN)]
        bad += _unrecovered(out.splitlines())
        if returncode != 0 or bad:
            why = " | ".join(bad[:5] or out.splitlines()[-5:])
            if any(_CONVERGENCE.search(b) for b in bad):
                why += f" ({limits_text(max_points)})"
            raise SpiceError(f"{deck}: ngspice failed (exit {returncode}): {why}")
        if plots is None:
            plots = {r.stem: parse_raw(r) for r in sorted(d.glob("*.raw"))}
            _cache_put(key, returncode, out, plots)
        soa = [ln.strip() for ln in out.splitlines() if SOA_WARNING.search(ln)]
        if soa and not allow_soa_warnings:
            raise SOAError(f"{deck}: kit safe-operating-area warning: {soa[0]}")
    res = Result(deck, out, plots, soa, cached=hit is not None)
    for raw, names in (expect or {}).items():
        if raw not in plots:
            raise SpiceError(f"{deck}: expected {raw}.raw was not written (check the deck's write commands)")
        for n in names:
            v = res.vec(raw, n)
            if v.size == 0 or not np.all(np.isfinite(v)):
                raise SpiceError(f"{deck}: vector '{n}' in {raw}.raw is empty or holds NaN/inf")
    for raw, vecs in plots.items():
        for n, v in vecs.items():
            if not np.all(np.isfinite(v)):
                raise SpiceError(f"{deck}: vector '{n}' in {raw}.raw holds NaN/inf")
    return res


def run_many(jobs: list[dict], workers: int | None = None) -> list[Result]:
    """Run several decks in parallel (each job: keyword arguments of run())."""
    workers = workers or max(1, min(len(jobs), runs.cores()))
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(lambda j: run(**j), jobs))


# ---------------------------------------------------------------------------------------------- Monte Carlo
def mc_control(n: int, seed0: int, body: str, after: str) -> str:
    """Control text of an in-deck Monte Carlo loop: for seeds seed0 .. seed0+n-1, `setseed`, `reset` (new draws of the
    kit's *_mismatch parameters) and `body` (which echoes its results as `TAG $&k value ...`), then `after` (the
    nominal analysis and its `write`). The deck must be run with mismatch=True."""
    ind = "\n".join("  " + ln for ln in body.strip().splitlines())
    return (f"let k = 0\nwhile k < {n}\n  let sd = {seed0} + k\n  setseed $&sd\n  reset\n{ind}\n  destroy all\n"
            f"  let k = k + 1\nend\n{after.strip()}\n")


def mc_echoes(res: Result, tag: str, n: int) -> np.ndarray:
    """The values echoed as `tag k v1 v2 ...` by an mc_control loop: an n x m array. Fewer or more than n lines, or a
    value that is not a finite number, raise SpiceError naming the deck."""
    rows = [ln.split()[2:] for ln in res.stdout.splitlines() if ln.split()[:1] == [tag]]
    if len(rows) != n:
        raise SpiceError(f"{res.deck}: Monte Carlo printed {len(rows)} of {n} '{tag}' lines")
    try:
        a = np.array([[float(x) for x in r] for r in rows])
    except ValueError as e:
        raise SpiceError(f"{res.deck}: Monte Carlo line unreadable ({e})") from None
    if a.ndim != 2 or not np.all(np.isfinite(a)):
        raise SpiceError(f"{res.deck}: Monte Carlo result holds NaN or ragged lines")
    return a


#: kit devices with a self-heating node inside their subcircuit: npn13G2 (VBIC, node t) and the poly resistors (dt)
THERMAL_NODE = {"npn13g2": "t", "rppd": "dt", "rsil": "dt", "rhigh": "dt"}


def thermal_nodeset(netlist: str) -> str:
    """`.nodeset` of every kit device's thermal node (`<instance path>.t` of an npn13G2, `.dt` of an rppd/rsil/rhigh:
    the self-heating temperature rise) at 0 K: the operating-point search starts the devices at ambient. Without it
    ngspice's first Newton steps can drive a thermal node to NaN ("The temperature limiting function received NaN")
    and lose the op near 2.0 V / 125 C (measured on the LNA with the bias cell: its own schematic, variants of it,
    its extraction). A nodeset is a start only; the converged point is ngspice's own. Instances are found through
    the netlist's X lines and subcircuits, following `.include` files (kit `.lib` sections are not read: the kit
    devices are the leaves looked for)."""
    subckts: dict[str, list[tuple[str, str]]] = {}   # name -> [(instance, model)]
    top: list[tuple[str, str]] = []

    def scan(text: str, seen: set):
        cur = None
        for raw in text.splitlines():
            s = raw.strip()
            if not s or s[0] in "*+":
                continue
            low = s.lower()
            if low.startswith(".include"):
                p = Path(s.split(None, 1)[1].strip().strip("'\""))
                if p.is_file() and p not in seen:
                    seen.add(p)
                    scan(p.read_text(), seen)
                continue
            if low.startswith(".subckt"):
                cur = low.split()[1]
                subckts[cur] = []
                continue
            if low.startswith(".ends"):
                cur = None
                continue
            if low[0] == "x":
                toks = [t for t in low.split() if "=" not in t]
                (subckts[cur] if cur else top).append((toks[0], toks[-1]))

    scan(netlist, set())
    paths: list[str] = []

    def walk(insts, prefix, depth):
        if depth > 20:
            raise SpiceError("subcircuit nesting deeper than 20: recursive .subckt?")
        for inst, model in insts:
            if model in THERMAL_NODE:
                paths.append(f"{prefix}{inst}.{THERMAL_NODE[model]}")
            elif model in subckts:
                walk(subckts[model], f"{prefix}{inst}.", depth + 1)

    walk(top, "", 0)
    return (".nodeset " + " ".join(f"v({p})=0" for p in paths)) if paths else ""
