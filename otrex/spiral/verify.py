"""Kit DRC and LVS of a spiral cell, and the guard-ring check.

DRC: the kit's run_drc.py (main + extra + antenna rules; --no_density unless the cell is a finished tile); verdict is
the number of items in the .lyrdb files, antenna items included (zero is the pass; a missing/unreadable lyrdb, or a
report without the antenna deck's rules, is a failure).
LVS: the kit's run_lvs.py; it exits 0 on a mismatch, so the verdict is read from the .lvsdb. The kit's compare is
topological: it pairs pins and nets by their place in the graph, not by name, so a schematic whose port names sit on
other ports' nets (rfin and rfout exchanged) is a "Match" to it. The verdict therefore also requires the names to
agree (`name_mismatches`): every pin pair and every net pair where both sides carry a real name; and, since the
kit's Match needs no pin at all, every pin of either side to have a partner (`unpaired_pins`: a schematic port whose
text is missing from the layout, a layout pin that is no port).

Both are cached by content (build/verify_cache/, see `verify_key`): the kit decks are deterministic, so a layout whose
geometry, top cell and options (and, for LVS, schematic) are those of an earlier run, checked by the same kit deck
and KLayout, gives that run's reports. The sign-off and the tests draw the same real layouts again and again; each
planted fault is a geometry of its own and runs the kit. A cached run's reports are copied into the run folder and
read by the same code as a fresh run's; only readable runs are stored; OTREX_VERIFY_CACHE=0 turns the cache off.
"""
from __future__ import annotations

import functools
import hashlib
import os
import pickle
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import BUILD as _BUILD
from .. import kit as _kit
from .. import runs as _runs


class VerifyError(RuntimeError):
    """A DRC/LVS run could not produce a readable verdict."""


CRASH_RETRIES = 2


def _py() -> str:
    return _kit.kit_python()


# ---------------------------------------------------------------------------------------------- result cache
#: "0" turns the DRC/LVS cache off (every run calls the kit deck); anything else or unset: on.
VERIFY_CACHE_ENV = "OTREX_VERIFY_CACHE"
#: Where readable runs are kept, one file per key (build/ is never committed).
CACHE_DIR = _BUILD / "verify_cache"
#: Bump when what a cache file holds, or how a key is made, changes.
VERIFY_CACHE_FORMAT = 1
#: GDSII record types whose data is a modification/access time (BGNLIB, BGNSTR: twelve 2-byte integers): KLayout
#: writes the clock into them, so two writes of one geometry differ there and nowhere else.
_GDS_TIMESTAMPED = (0x01, 0x05)


class GdsError(VerifyError, ValueError):
    """A layout file that is missing or not a readable GDSII stream (a failed check, never a pass)."""


def gds_digest(gds: Path) -> str:
    """SHA-256 of a GDSII file with the time stamps of BGNLIB/BGNSTR zeroed: equal for equal layouts (the same
    records: cells, shapes, names, units) whenever they were written."""
    try:
        data = bytearray(Path(gds).read_bytes())
    except OSError as e:
        raise GdsError(f"layout {gds} cannot be read ({e.strerror}); build it first (make layout)") from None
    i, n = 0, len(data)
    while i + 4 <= n:
        size = int.from_bytes(data[i:i + 2], "big")
        if size < 4 or i + size > n:
            if size == 0 and not any(data[i:]):       # zero padding after ENDLIB (tape-block writers)
                break
            raise GdsError(f"{gds}: not a readable GDSII stream (record of {size} bytes at offset {i}); "
                           "write it again with the layout script")
        if data[i + 2] in _GDS_TIMESTAMPED:
            data[i + 4:i + size] = bytes(size - 4)
        i += size
    return hashlib.sha256(bytes(data)).hexdigest()


def _tree_fingerprint(root: Path) -> str:
    """Path, size and modification time of every file below root (a kit deck folder): a changed deck is a new key."""
    h = hashlib.sha256()
    for dp, dns, fns in sorted(os.walk(root)):
        dns.sort()
        for f in sorted(fns):
            st = os.stat(os.path.join(dp, f))
            h.update(f"{os.path.relpath(os.path.join(dp, f), root)}|{st.st_size}|{st.st_mtime_ns}\n".encode())
    return h.hexdigest()


def _tool_fingerprint(kind: str) -> str:
    return _tool_fingerprint_of(kind, str(_kit.kit()), _py())


@functools.lru_cache(maxsize=None)
def _tool_fingerprint_of(kind: str, kit: str, py: str) -> str:
    """The kit's deck folder (drc or lvs, with the scripts it runs), KLayout's binary and the kit Python."""
    h = hashlib.sha256(_tree_fingerprint(Path(kit) / "libs.tech/klayout/tech" / kind).encode())
    for tool in ("klayout", py):
        p = shutil.which(tool) or tool
        try:
            st = Path(p).stat()
            h.update(f"{tool}|{p}|{st.st_size}|{st.st_mtime_ns}\n".encode())
        except OSError:
            h.update(f"{tool}|missing\n".encode())
    return h.hexdigest()


def verify_key(kind: str, gds: Path, topcell: str, options: list[str], netlist: Path | None = None) -> str:
    """What a kit DRC/LVS verdict is a function of: the layout's geometry (gds_digest), the top cell, the deck's
    options (density, run mode), the LVS schematic's bytes, the kit deck and the tools."""
    h = hashlib.sha256(f"otrex-verify-cache {VERIFY_CACHE_FORMAT} {kind} {topcell} {' '.join(options)}\n".encode())
    h.update(gds_digest(gds).encode())
    if netlist is not None:
        h.update(b"netlist|" + hashlib.sha256(Path(netlist).read_bytes()).digest())
    h.update(_tool_fingerprint(kind).encode())
    return h.hexdigest()


def cache_enabled() -> bool:
    return os.environ.get(VERIFY_CACHE_ENV, "1") != "0"


def _cache_file(key: str) -> Path:
    return CACHE_DIR / f"{key}.pkl"


def _cache_get(key: str, run_dir: Path) -> int | None:
    """On a hit, write the stored run's reports into run_dir and return its exit code; None on a miss."""
    if not cache_enabled():
        return None
    try:
        with open(_cache_file(key), "rb") as fh:
            doc = pickle.load(fh)
    except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ValueError, TypeError):
        return None
    if not isinstance(doc, dict) or doc.get("format") != VERIFY_CACHE_FORMAT:
        return None
    for name, data in doc["files"].items():
        (run_dir / name).write_bytes(data)
    return doc["returncode"]


def _cache_put(key: str, run_dir: Path, patterns: tuple, returncode: int) -> None:
    if not cache_enabled():
        return
    files = {f.name: f.read_bytes() for pat in patterns for f in sorted(run_dir.glob(pat)) if f.is_file()}
    _runs.write_atomic(_cache_file(key), pickle.dumps({"format": VERIFY_CACHE_FORMAT, "returncode": returncode,
                                                      "files": files}))


@dataclass
class DrcResult:
    passed: bool
    count: int
    by_rule: dict = field(default_factory=dict)
    run_dir: Path | None = None
    antenna_count: int = 0   # items of the antenna deck (Ant.*), also counted in `count`


#: rules the kit's antenna deck (rule_decks/antenna.drc, run by run_drc.py --antenna) writes to its report, each
#: as a category even when it holds no item: a report without one of them means the antenna deck did not run.
ANTENNA_RULES = (("Ant.a", "Ant.c")
                 + tuple(f"Ant.{r}_{m}" for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                                                  "TopMetal2") for r in "be")
                 + tuple(f"Ant.{r}_{v}" for v in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2") for r in "df")
                 + ("Ant.g", "Ant.h", "Ant.i"))


def crashed(returncode: int, output: str) -> bool:
    """KLayout itself died (segmentation fault, signal 11) - as opposed to a DRC run that found violations."""
    return (returncode < 0 or "Segmentation fault" in output or "Signal number: 11" in output
            or "signal 11" in output or "exit status 11" in output)


def drc(gds: Path, topcell: str, run_dir: Path, *, density: bool = False) -> DrcResult:
    """Kit DRC in run_dir - or run_dir.w2 ... while another run holds it (otrex.runs.claim: one run folder per
    worker), emptied first; the result names the folder used."""
    with _runs.claim(Path(run_dir), clean=True) as d:
        return _drc(gds, topcell, d, density=density)


# No wall-clock limit on the kit's DRC and LVS: each is a fixed sequence of geometric operations on a finite layout
# and ends by itself; a KLayout crash is run again at most CRASH_RETRIES times (a count). A hang could only be a fault
# of KLayout itself (none seen here); it is not cut.
def _drc(gds: Path, topcell: str, run_dir: Path, *, density: bool) -> DrcResult:
    import klayout.rdb as rdb
    script = _kit.kit() / "libs.tech/klayout/tech/drc/run_drc.py"
    # --antenna: the antenna rules (Ant.a-i) are off in the kit's default run; every DRC here runs them
    # --mp=1: the whole deck in one KLayout process (the script's own default). Split per rule table (--mp=N) every
    # table is a KLayout process that loads the layout and the deck again: measured on 2 cores, a 100 um spiral cell
    # took 95 s wall / 172 CPU-s at --mp=2 against 30 s / 28 CPU-s in one process, the LNA 57 s either way.
    # --density_thr: the deck's tiling threads, the cores this run may use (the script's default is every machine core)
    cmd = [_py(), str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}", "--antenna",
           "--mp=1", f"--density_thr={_runs.cores()}"]
    if not density:
        cmd.append("--no_density")
    key = verify_key("drc", gds, topcell, ["--antenna", "" if density else "--no_density"])
    returncode = _cache_get(key, run_dir)
    if returncode is not None:
        (run_dir / "run_drc.stdout").write_text(f"otrex: reports from the DRC cache {_cache_file(key)}\n")
    else:
        returncode = _run_drc(cmd, run_dir)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise VerifyError(f"DRC of {gds}: no .lyrdb in {run_dir} (exit {returncode}); see run_drc.stdout")
    count, by_rule, cats = 0, {}, set()
    for f in dbs:
        db = rdb.ReportDatabase("")
        try:
            db.load(str(f))
        except Exception as e:  # noqa: BLE001
            raise VerifyError(f"DRC report {f} unreadable: {e}") from None
        for cat in db.each_category():
            cats.add(cat.name())
            n = cat.num_items()
            if n and not any(True for _ in cat.each_sub_category()):
                by_rule[cat.name()] = by_rule.get(cat.name(), 0) + n
        count += db.num_items()
    missing = [r for r in ANTENNA_RULES if r not in cats]
    if missing:
        raise VerifyError(f"DRC of {gds}: the antenna deck's report is missing from {run_dir} (no category "
                          f"{', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}); see run_drc.stdout - "
                          "run_drc.py must be called with --antenna")
    antenna = sum(n for r, n in by_rule.items() if r.startswith("Ant."))
    passed = count == 0 and returncode == 0
    if count == 0 and returncode != 0:
        raise VerifyError(f"DRC of {gds}: exit {returncode} with zero items - see {run_dir}/run_drc.stdout")
    _cache_put(key, run_dir, ("*.lyrdb",), returncode)     # a readable verdict (errors above are never stored)
    return DrcResult(passed, count, by_rule, run_dir, antenna)


def _run_drc(cmd: list[str], run_dir: Path) -> int:
    """The kit deck itself; its exit code. The kit's extra-rules deck crashes KLayout now and then (signal 11): the
    main deck's report may already be written, the extra rules' is not - such a run proves nothing and is run again
    from scratch, at most CRASH_RETRIES times; every attempt is logged in run_drc.stdout. After the last crash the
    missing report stands (an error)."""
    for attempt in range(CRASH_RETRIES + 1):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        p = subprocess.run(cmd, capture_output=True, text=True)
        with open(run_dir / "run_drc.stdout", "a") as fh:
            fh.write(f"--- attempt {attempt + 1}: exit {p.returncode}\n{p.stdout}\n{p.stderr}\n")
        if not crashed(p.returncode, p.stdout + p.stderr):
            break
    return p.returncode


@dataclass
class LvsResult:
    passed: bool
    detail: list
    extracted: str
    run_dir: Path


def lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, run_mode: str = "deep",
        flattened_from: Path | None = None) -> LvsResult:
    """Kit LVS; run_mode "deep" (hierarchical, the default) or "flat" (whole layout flattened: for a top cell whose
    sub-blocks hold spirals - the kit deck derives the inductor's substrate from the top cell's extent and so
    extracts the spirals in the top cell, not in their block; the schematic's subcircuits are then flattened too).
    flattened_from: `gds` is a flat copy of that layout (otrex.pex), whose sub-cells' texts - a spiral's LA/LB, which
    the kit needs to find its leads - now sit in the top cell: the ports are then the texts of that layout's top
    cell (top_text_mismatches), as in a flat run."""
    if run_mode not in ("deep", "flat"):
        raise ValueError(f"run_mode {run_mode!r}: 'deep' or 'flat'")
    with _runs.claim(Path(run_dir), clean=True) as d:     # one run folder per worker, as drc()
        return _lvs(gds, netlist, topcell, d, run_mode, flattened_from)


def _lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, run_mode: str,
         flattened_from: Path | None = None) -> LvsResult:
    import klayout.db as kdb
    script = _kit.kit() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [_py(), str(script), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={topcell}",
           f"--run_mode={run_mode}", f"--run_dir={run_dir}"]
    key = verify_key("lvs", gds, topcell, [f"--run_mode={run_mode}"], netlist)
    returncode = _cache_get(key, run_dir)
    if returncode is not None:
        (run_dir / "run_lvs.stdout").write_text(f"otrex: reports from the LVS cache {_cache_file(key)}\n")
    else:
        p = subprocess.run(cmd, capture_output=True, text=True)
        (run_dir / "run_lvs.stdout").write_text(p.stdout + "\n" + p.stderr)
        returncode = p.returncode
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise VerifyError(f"LVS of {gds}: no .lvsdb in {run_dir} (exit {returncode}); see run_lvs.stdout")
    lvsdb = kdb.LayoutVsSchematic()
    try:
        lvsdb.read(str(dbs[0]))
    except Exception as e:  # noqa: BLE001
        raise VerifyError(f"LVS database {dbs[0]} unreadable: {e}") from None
    xref = lvsdb.xref()
    if xref is None:
        raise VerifyError(f"LVS database {dbs[0]} holds no cross-reference")
    ok_status = {kdb.NetlistCrossReference.Match}
    detail, passed, ncirc = [], True, 0
    for cp in xref.each_circuit_pair():
        ncirc += 1
        a, b = cp.first(), cp.second()
        st = cp.status()
        detail.append(f"circuit {a.name if a else None}/{b.name if b else None}: {st}")
        if st not in ok_status:
            passed = False
        for grp in (xref.each_net_pair(cp), xref.each_device_pair(cp), xref.each_pin_pair(cp)):
            for pr in grp:
                if pr.status() not in ok_status:
                    passed = False
                    f, s = pr.first(), pr.second()
                    detail.append(f"  {type(f or s).__name__} {f.expanded_name() if hasattr(f, 'expanded_name') else f} <> "
                                  f"{s.expanded_name() if hasattr(s, 'expanded_name') else s}: {pr.status()}")
    if ncirc == 0:
        passed = False
        detail.append("no circuit pairs in the LVS database")
    # the kit's compare pairs by topology: the names of ports and labelled nets are compared here (recomputed from the
    # .lvsdb and the schematic on every call, a cached run's too)
    try:
        subckts = read_cdl_names(netlist)
    except (OSError, UnicodeDecodeError) as e:
        raise VerifyError(f"LVS of {gds}: schematic {netlist} unreadable for the name check ({e})") from None
    names = name_mismatches(lvsdb, subckts)
    # every port has its pin and every pin is a port: the kit's pin pairs in a hierarchical run; in a flat run (or
    # on a flat copy) the schematic's side of them and the texts of the hierarchical layout's top cell
    flat = run_mode == "flat" or flattened_from is not None
    names += unpaired_pins(lvsdb, layout_side=not flat)
    if flat:
        names += top_text_mismatches(Path(flattened_from or gds), topcell, subckts)
    if names:
        passed = False
        detail += names
    ext = sorted(run_dir.glob("*_extracted.cir"))
    _cache_put(key, run_dir, ("*.lvsdb", "*_extracted.cir"), returncode)   # a readable verdict, match or not
    return LvsResult(passed, detail, ext[0].read_text() if ext else "", run_dir)


# ------------------------------------------------------------------------------------------- LVS name check
# The kit's netlist compare (KLayout's NetlistComparer) is topological: it pairs the layout's pins and nets with the
# schematic's by their place in the graph. Exchanging two port names in the schematic (rfin <-> rfout, vdd <-> vss)
# is a relabelling of the same graph, so the kit pairs layout pin rfin with schematic pin RFOUT and calls it a Match.
# The names are a block's interface: the verdict requires them to agree.
#
# What each side's names are (case-insensitive: the kit's reader upper-cases the schematic):
# * layout: a net takes the texts (<metal>/25) on it, joined with "," when there are several ("LB,SUB,vss"); a net
#   without one has a name KLayout makes up ("$12"), which names nothing. In deep mode a cell's texts name its own
#   nets; in flat mode (the tile) every cell's texts land on the one flat net: the LNA's "rfout" and the mixer's
#   "rfin" both on the tile's rf1, a spiral's own "LA"/"LB" on the net its lead touches.
# * schematic: the CDL's names; a subcircuit that the compare flattened (no layout cell of its own: the blocks in the
#   flat tile, the LO buffer's LDO) gives its internal nets "<instance>.<net>" (instance name without its X), and
#   its pins take the outer net's name.
# So a net's schematic names are all the names the CDL gives it down the hierarchy (`net_aliases`: RF1 of the tile is
# also the LNA's RFOUT and the mixer's RFIN; the LNA's E is also L_E's LA), and the rule is: every text on a layout
# net is one of the names of the schematic net it is paired with; a pin pair's schematic name is one of the texts on
# the layout pin's net. A schematic name that cannot be traced in the CDL keeps only itself and its last part (fewer
# names: a stricter check, never a looser one).
#: a name KLayout makes up for a net or pin without a text: "$12"
_GENERATED = re.compile(r"^\$\d+$")


def _name(obj) -> str:
    n = obj.name                  # a property on Net, a method on Pin
    return (n() if callable(n) else n) or ""


def layout_labels(name: str) -> set:
    """The texts a layout net or pin carries (upper case), from its name ("LB,SUB,vss" -> {LB, SUB, VSS}); none for
    a generated name."""
    return {t.strip().upper() for t in name.split(",") if t.strip() and not _GENERATED.match(t.strip())}


def read_cdl_names(cdl: Path) -> dict:
    """{SUBCKT: (pins, instances)} of an LVS schematic, upper case; instances are (name, nodes, subckt) of its X
    lines (the last positional token is the subckt). Only names are read (devices are the kit's business)."""
    from ..layout.cdl import logical_lines
    lines = logical_lines(cdl)
    subckts, cur_name = {}, None
    for ln in lines:
        tok = [t for t in ln.upper().split() if "=" not in t and t != "/"]
        if not tok:
            continue
        if tok[0] == ".SUBCKT" and len(tok) > 1:
            cur_name = tok[1]
            subckts[cur_name] = (tok[2:], [])
        elif tok[0].startswith(".ENDS"):
            cur_name = None
        elif cur_name is not None and tok[0].startswith("X") and len(tok) > 2:
            subckts[cur_name][1].append((tok[0], tok[1:-1], tok[-1]))
    return subckts


def net_aliases(subckts: dict, circuit: str, net: str, _seen=None) -> set:
    """Every name the schematic gives net `net` of subckt `circuit`: its own, and those of the subckt pins it
    connects to, down the hierarchy."""
    circuit, net = circuit.upper(), net.upper()
    seen = set() if _seen is None else _seen
    if (circuit, net) in seen:
        return set()
    seen.add((circuit, net))
    names = {net}
    for _, nodes, sub in subckts.get(circuit, ((), ()))[1]:
        pins = subckts.get(sub, ((), ()))[0]
        for node, pin in zip(nodes, pins):
            if node == net:
                names |= net_aliases(subckts, sub, pin, seen)
    return names


def schematic_aliases(subckts: dict, circuit: str, name: str) -> set:
    """The names of the schematic net `name` of `circuit` as the .lvsdb gives it: a flattened subcircuit's net is
    "<instance>.<net>" (KLayout drops the instance's X), followed down to its subckt."""
    name, circ = name.upper(), circuit.upper()
    parts = name.split(".")
    if len(parts) == 1 or circ not in subckts:
        return net_aliases(subckts, circ, name) | {name}
    for part in parts[:-1]:
        inst = next((i for i in subckts.get(circ, ((), ()))[1] if part in (i[0], i[0][1:])), None)
        if inst is None or inst[2] not in subckts:
            return {name, parts[-1]}       # not traced: only its own names (stricter)
        circ = inst[2]
    return net_aliases(subckts, circ, parts[-1]) | {name}


#: the kit's two-lead spiral device class. Its extractor (custom_extractor.lvs, GeneralNTerminalExtractor) numbers the
#: leads by the position of their port shapes (sort_polygons) and the class declares no equivalent terminals, so which
#: lead is terminal 1 depends on how the spiral is placed: the lone L_G cell has its LB lead first, the same cell as
#: placed in otrex_lna its LA lead. Its two lead nets are therefore paired by the kit in either order.
INDUCTOR_CLASS = "inductor"


def _agree(lay_net, sch_net, subckts: dict, circuit: str) -> bool:
    lab, sn = layout_labels(_name(lay_net)), _name(sch_net)
    if not lab or not sn or _GENERATED.match(sn):
        return True
    return lab <= schematic_aliases(subckts, circuit, sn)


def _inductor_exchanges(circuit, b, partner: dict, subckts: dict) -> None:
    """Where a spiral's two lead nets touch nothing but its leads (the lone spiral cell: the leads are the pins) and
    their names agree only crosswise, pair them crosswise in `partner` (the kit's lead order is a placement
    accident, INDUCTOR_CLASS). A lead net that touches anything else is paired by the kit's compare and stays."""
    leads = {}        # inductor device id -> {lead terminal id: its net}, from the nets' terminal references
    for n in circuit.each_net():
        for t in n.each_terminal():
            if t.device().device_class().name == INDUCTOR_CLASS and t.terminal_id() in (0, 1):
                leads.setdefault(t.device().id(), {})[t.terminal_id()] = n
    for ends in leads.values():
        n0, n1 = ends.get(0), ends.get(1)
        if n0 is None or n1 is None or n0.expanded_name() == n1.expanded_name():
            continue
        if any(n.terminal_count() != 1 or n.subcircuit_pin_count() != 0 for n in (n0, n1)):
            continue
        k0, k1 = n0.expanded_name(), n1.expanded_name()
        s0, s1 = partner.get(k0), partner.get(k1)
        if s0 is None or s1 is None:
            continue
        direct = _agree(n0, s0, subckts, b.name) and _agree(n1, s1, subckts, b.name)
        if not direct and _agree(n0, s1, subckts, b.name) and _agree(n1, s0, subckts, b.name):
            partner[k0], partner[k1] = s1, s0


def unpaired_pins(lvsdb, layout_side: bool = True) -> list:
    """Detail lines, one per pin of a circuit pair that has no partner on the other side: a schematic port with no
    layout pin (its text missing from the layout: nobody can wire the block there) or (layout_side) a layout pin that
    is no port of the schematic. The kit's compare lists such a pin pair with one side empty and still calls it a
    Match (a pin is not needed to make the graphs alike), so the verdict judges it here. Both pin lists are read from
    the .lvsdb's own netlists (each_pin of the layout and the schematic circuit), not only from its pin pairs, so
    that a pin the cross-reference leaves out altogether is not lost either. layout_side=False for a flat run: there
    every sub-cell's texts are pins of the flat top (top_text_mismatches judges the top cell's own texts)."""
    xref, bad = lvsdb.xref(), []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None:
            continue            # a circuit without a partner: the kit's status fails it
        lay = lvsdb.netlist().circuit_by_name(a.name)
        ref = lvsdb.reference.circuit_by_name(b.name)
        paired_lay, paired_ref = set(), set()
        for pp in xref.each_pin_pair(cp):
            f, s = pp.first(), pp.second()
            if f is not None and s is not None:
                paired_lay.add(f.id())
                paired_ref.add(s.id())
        for p in (ref.each_pin() if ref is not None else ()):
            if p.id() not in paired_ref:
                bad.append(f"  Pin (none) <> {_name(p)}: the schematic's port {_name(p)} of {b.name} has no pin in "
                           f"the layout {a.name} (no text of that name on its net at the top of the cell)")
        for p in (lay.each_pin() if lay is not None and layout_side else ()):
            if p.id() not in paired_lay:
                bad.append(f"  Pin {_name(p)} <> (none): the layout pin {_name(p)} of {a.name} is no port of the "
                           f"schematic {b.name}")
    return bad


#: the kit's label layers (layers_definitions.lvs: `labels(L, D)`): the texts its LVS reads as net names and pins
_LABELS = re.compile(r"=\s*labels\((\d+),\s*(\d+)\)")


@functools.lru_cache(maxsize=1)
def label_layers() -> frozenset:
    """{(layer, datatype)} of the kit LVS deck's label layers (read from the kit, not typed here)."""
    f = _kit.kit() / "libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs"
    try:
        found = frozenset((int(a), int(b)) for a, b in _LABELS.findall(f.read_text()))
    except OSError as e:
        raise VerifyError(f"the kit's LVS layer definitions {f} unreadable ({e}): check PDK_ROOT") from None
    if not found:
        raise VerifyError(f"no labels(...) layer in {f}: the kit's LVS deck changed; otrex.spiral.verify reads its "
                          "label layers from there")
    return found


def top_texts(gds: Path, topcell: str) -> set:
    """The texts (upper case) on the kit's label layers in the top cell itself, not in its sub-cells."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(topcell)
    if cell is None:
        raise VerifyError(f"{gds} has no cell {topcell}")
    out = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in label_layers():
            continue
        out |= {sh.text_string.upper() for sh in cell.shapes(li).each() if sh.is_text()}
    return out


def top_text_mismatches(gds: Path, topcell: str, subckts: dict) -> list:
    """Detail lines for a flat run: every port of the schematic's top subckt must be a text of the layout's top cell
    and every text of the top cell a port. (Flattened, a sub-cell's texts land on the top's nets and become pins of
    the flat top - the mixer's own `ifn` text keeps a pin ifn on the tile's net when the tile's text is gone - so the
    kit's pin list cannot tell a missing top-level pin.)"""
    ports = set(subckts.get(topcell.upper(), ((), ()))[0])
    if not ports:
        return [f"  Pin: the schematic has no subckt {topcell} with ports"]
    texts = top_texts(gds, topcell)
    bad = [f"  Pin (none) <> {p}: the schematic's port {p} of {topcell.upper()} has no text in the layout's top cell "
           f"{topcell}" for p in sorted(ports - texts)]
    bad += [f"  Pin {t} <> (none): the text {t} of the layout's top cell {topcell} is no port of the schematic"
            for t in sorted(texts - ports)]
    return bad


def name_mismatches(lvsdb, subckts: dict) -> list:
    """Detail lines, one per pin pair or net pair of the LVS database's cross-reference whose names disagree (empty:
    they agree). A pin pair: the schematic pin's name must be a text on the layout pin's net. A net pair: every text
    on the layout net must be a name of its schematic net (schematic_aliases). A side without a real name is not
    compared (an unlabelled internal net, a pin with no counterpart: the kit judges those). The two leads of a spiral
    that touch nothing else may pair either way round (_inductor_exchanges).

    The layout circuits are walked in lvsdb.netlist() (iterating the nets of the cross-reference's own circuit
    objects corrupts memory in KLayout 0.30 when read from a file)."""
    xref, bad = lvsdb.xref(), []
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None:
            continue
        circuit = lvsdb.netlist().circuit_by_name(a.name)
        partner = {f.expanded_name(): s for f, s in ((p.first(), p.second()) for p in xref.each_net_pair(cp))
                   if f is not None and s is not None}
        if circuit is not None:
            _inductor_exchanges(circuit, b, partner, subckts)
        for pp in xref.each_pin_pair(cp):
            f, s = pp.first(), pp.second()
            if f is None or s is None:
                continue
            net = circuit.net_for_pin(f.id()) if circuit is not None else None
            sch = partner.get(net.expanded_name()) if net is not None else None
            sn = (_name(sch) if sch is not None and sch.pin_count() else _name(s)).upper()
            lab = layout_labels(_name(f))
            if lab and sn and not _GENERATED.match(sn) and sn not in lab:
                bad.append(f"  Pin {_name(f)} <> {_name(s)}: names differ (circuit {a.name}; the kit pairs pins by "
                           "topology, not by name)")
        for npair in xref.each_net_pair(cp):
            f = npair.first()
            s = partner.get(f.expanded_name()) if f is not None else None
            if f is None or s is None or _agree(f, s, subckts, b.name):
                continue
            extra = layout_labels(_name(f)) - schematic_aliases(subckts, b.name, _name(s))
            bad.append(f"  Net {_name(f)} <> {_name(s)}: names differ ({', '.join(sorted(extra))} not a name of "
                       f"the schematic net; circuit {a.name})")
    return bad


# ---------------------------------------------------------------------------------------------------- guard ring
#: the LNA's cell: guarded by default (the brief: a ring around the LNA and around each spiral)
LNA_CELL = "otrex_lna"
#: contact reach along a ring: every point of a ring lies within this distance (nm) of one of its own contacts,
#: so a ring side of more than ~10 um without contacts (a floating stretch of p+) is an open ring
RING_CONT_REACH = 5000
#: an HBT's own ring must pass within this distance (um) of it: the npn13G2 model's substrate terminal is taken at
#: vss, which holds only with a substrate contact close by (a far ring leaves substrate resistance the model does not
#: have, and lets the switching quad's substrate current spread to its neighbours). The drawn HBTs have their rings
#: within ~14 um (LNA Q1 in L_E's ring), 1.5 um (bias array), ~4 um (mixer quad and pair).
RING_REACH_UM = {"npn13G2": 20.0}


@dataclass
class RingCheck:
    passed: bool
    flagged: list  # descriptions of unguarded items
    checked: list = field(default_factory=list)  # descriptions of every item checked


def check_guard_rings(gds: Path, topcell: str, guarded_cells: tuple = (LNA_CELL,),
                      reach: dict | None = None) -> RingCheck:
    """Every item must sit inside a hole of a closed, contacted p+ substrate ring: a merged Activ&pSD&Metal1 polygon
    with a hole that contains the item, and Cont on the ring within RING_CONT_REACH of every point of it (no ring
    side without contacts). Rings that touch merge into one polygon with several holes (the LNA's core ring shares
    sides with the coil rings); an item in any of its holes is enclosed.

    Items: every IND marker (each spiral), anywhere in the hierarchy; and every occurrence, the top cell included
    and at any depth below it, of a cell whose name starts with one of `guarded_cells`. A guarded cell that holds
    a closed ring of its own (a block such as otrex_lna: its rings are part of the cell) is judged by its parts -
    each child instance that is not a spiral (those are the IND items) must sit in a ring; a guarded cell without
    a ring of its own (a device such as npn13G2) must itself sit inside one. A guarded name that matches no cell is
    flagged too (a misspelt name would otherwise check nothing). An item whose cell name starts with a key of
    `reach` (default RING_REACH_UM: HBTs) must also have its ring within that many um (its own ring, not only a
    block's outer one)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    if top is None:
        raise VerifyError(f"guard-ring check: top cell '{topcell}' not in {gds}")
    lis = {k: ly.find_layer(*k) for k in ((1, 0), (14, 0), (8, 0), (6, 0), (27, 0))}

    def reg(cell, layer):
        li = lis[layer]
        return kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()

    def ring_of(cell):
        return (reg(cell, (1, 0)) & reg(cell, (14, 0)) & reg(cell, (8, 0))).merged()

    ring = ring_of(top)
    ring_cont = reg(top, (6, 0)) & ring
    closed = []  # (inside: the holes, contacted, bbox) per ring polygon with a hole
    for rp in ring.each():
        if rp.holes() == 0:
            continue
        body = kdb.Region(rp)
        inside = kdb.Region(kdb.Polygon(list(rp.each_point_hull()))) - body
        contacted = (body - ring_cont.sized(RING_CONT_REACH)).is_empty()
        closed.append((inside, contacted, rp.bbox(), body))

    reach = RING_REACH_UM if reach is None else reach
    items = [("IND marker", "", p.bbox()) for p in reg(top, (27, 0)).merged().each()]
    own_ring, has_ind = {}, {}

    def holds_ring(cell):
        if cell.cell_index() not in own_ring:
            own_ring[cell.cell_index()] = any(p.holes() > 0 for p in ring_of(cell).each())
        return own_ring[cell.cell_index()]

    def holds_ind(cell):
        if cell.cell_index() not in has_ind:
            has_ind[cell.cell_index()] = lis[(27, 0)] is not None and not reg(cell, (27, 0)).is_empty()
        return has_ind[cell.cell_index()]

    occ = [(top, kdb.ICplxTrans())]
    it = top.begin_instances_rec()
    while not it.at_end():
        occ.append((it.inst_cell(), it.trans() * it.inst_trans()))
        it.next()
    matched, seen = set(), set()
    # blocks first: a device that is both a block's part and a guarded cell itself is named as the block's part
    occ.sort(key=lambda ct: not holds_ring(ct[0]))
    for cell, t in occ:
        g = next((g for g in guarded_cells if cell.name.startswith(g)), None)
        if g is None:
            continue
        matched.add(g)
        if holds_ring(cell):
            parts = [(f"{inst.cell.name} in {cell.name}", inst.cell.name, (t * inst.bbox()))
                     for inst in cell.each_inst() if not holds_ind(inst.cell)]
        else:
            parts = [(f"cell {cell.name}", cell.name, t * cell.bbox())]
        for what, name, box in parts:
            key = (box.left, box.bottom, box.right, box.top)
            if key not in seen:
                seen.add(key)
                items.append((what, name, box))
    flagged = [f"guarded cell name '{g}': no cell of that name in {topcell} - nothing of it was checked"
               for g in guarded_cells if g not in matched]
    um = ly.dbu
    for what, name, box in items:
        target = kdb.Region(box)
        inside = [c for c in closed if (target - c[0]).is_empty()]
        lim = next((r for k, r in reach.items() if name.startswith(k)), None)
        near = inside if lim is None else [c for c in inside if not (c[3] & target.sized(int(lim / um))).is_empty()]
        if not inside:
            flagged.append(f"{what} at {box.to_dtype(um)} not enclosed by a closed p+ guard ring")
        elif not near:
            flagged.append(f"{what} at {box.to_dtype(um)}: no closed ring within {lim:g} um of it (its nearest "
                           f"enclosing ring is {inside[0][2].to_dtype(um)})")
        elif not any(c[1] for c in near):
            flagged.append(f"{what} at {box.to_dtype(um)}: its ring ({near[0][2].to_dtype(um)}) has a stretch "
                           f"without contacts (> {2 * RING_CONT_REACH / 1000:g} um)")
    if not items:
        flagged.append("no IND marker and no guarded cell found: nothing to check is a failure")
    return RingCheck(not flagged, flagged, [f"{w} at {b.to_dtype(um)}" for w, _, b in items])


# ------------------------------------------------------------------------------------------ spiral continuity
#: the spiral's layers (GDS layer, datatype): IND marker, its pin shapes and their texts, the conductors
IND_LAYER, INDPIN_LAYER, INDTXT_LAYER = (27, 0), (27, 2), (27, 25)
TM2_LAYER, TM1_LAYER, TV2_LAYER = (134, 0), (126, 0), (133, 0)
#: how far (um) beyond its IND marker a spiral's metal is followed: the leads leave the marker by 4 um
#: (otrex.spiral.geometry, ext) and land on their pads there
LEAD_REACH_UM = 6.0


@dataclass
class ContinuityCheck:
    passed: bool
    flagged: list                                   # an open spiral (or a spiral whose leads cannot be found)
    checked: list = field(default_factory=list)     # every spiral checked, by its marker's box


def check_spiral_continuity(gds: Path, topcell: str) -> ContinuityCheck:
    """Every spiral's drawn metal joins its lead LA to its lead LB: TopMetal2 and TopMetal1 pieces joined through
    TopVia2 cuts, from the TopMetal2 at the LA pin to the TopMetal2 at the LB pin (the pins straddle the IND marker's
    edge, otrex.spiral.geometry). The kit's LVS takes a spiral as a device from its IND marker and cuts the metal
    inside it, and the extraction replaces it by the spiral model, so neither sees an open winding, a missing
    underpass via or a broken bridge; this check does. Every IND marker of the layout (any level of the hierarchy)
    is checked in a window of its marker grown by LEAD_REACH_UM. A layout that cannot be read raises VerifyError."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001
        raise VerifyError(f"{gds} unreadable: {e}") from None
    top = ly.cell(topcell)
    if top is None:
        raise VerifyError(f"{gds}: no cell {topcell}")

    def layer(ld):
        li = ly.find_layer(*ld)
        return kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()
    inds = layer(IND_LAYER).merged()
    tm2, tm1, tv2, pins = layer(TM2_LAYER), layer(TM1_LAYER), layer(TV2_LAYER), layer(INDPIN_LAYER)
    texts = {}
    li = ly.find_layer(*INDTXT_LAYER)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                texts.setdefault(t.string, []).append(kdb.Point(t.x, t.y))
            it.next()
    reach = int(round(LEAD_REACH_UM / ly.dbu))
    flagged, checked = [], []
    for ind in inds.each():
        box = ind.bbox()
        where = f"spiral at {box.to_dtype(ly.dbu)}"
        checked.append(where)
        win = kdb.Region(box.enlarged(reach, reach))
        m2 = (tm2 & win).merged()
        m1 = (tm1 & win).merged()
        cuts = tv2 & win
        lead = {}
        for name in ("LA", "LB"):
            pts = [p for p in texts.get(name, []) if box.enlarged(1, 1).contains(p)]
            pin = [pp for pp in pins.each() if pts and any(pp.bbox().enlarged(1, 1).contains(p) for p in pts)]
            if not pin:
                flagged.append(f"{where}: no pin {name} (IND pin shape with its text) on the marker's edge")
                continue
            lead[name] = kdb.Region(pin[0])
        if len(lead) < 2:
            continue
        # union-find over the TopMetal2 and TopMetal1 pieces, joined where a TopVia2 cut lands on both
        pieces = [("TopMetal2", kdb.Region(p)) for p in m2.each()] + [("TopMetal1", kdb.Region(p)) for p in m1.each()]
        parent = list(range(len(pieces)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for cut in cuts.each():
            c = kdb.Region(cut)
            on = [i for i, (_, r) in enumerate(pieces) if not (r & c).is_empty()]
            for i in on[1:]:
                parent[find(i)] = find(on[0])
        ends = {}
        for name, pin in lead.items():
            ends[name] = {find(i) for i, (lay, r) in enumerate(pieces) if lay == "TopMetal2" and not (r & pin).is_empty()}
            if not ends[name]:
                flagged.append(f"{where}: no TopMetal2 at its pin {name}")
        if ends.get("LA") and ends.get("LB") and not (ends["LA"] & ends["LB"]):
            flagged.append(f"{where}: open - the metal from LA does not reach LB (TopMetal2/TopMetal1 through TopVia2)")
    return ContinuityCheck(not flagged and bool(checked), flagged, checked)
