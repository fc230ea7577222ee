"""Kit DRC and LVS of a spiral cell, and the guard-ring check.

DRC: the kit's run_drc.py (main + extra rules; --no_density unless the cell is a finished tile); verdict is the
number of items in the .lyrdb files (zero is the pass; a missing/unreadable lyrdb is a failure).
LVS: the kit's run_lvs.py; it exits 0 on a mismatch, so the verdict is read from the .lvsdb.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit as _kit
from .. import runs as _runs


class VerifyError(RuntimeError):
    """A DRC/LVS run could not produce a readable verdict."""


CRASH_RETRIES = 2


def _py() -> str:
    return _kit.kit_python()


@dataclass
class DrcResult:
    passed: bool
    count: int
    by_rule: dict = field(default_factory=dict)
    run_dir: Path | None = None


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
    cmd = [_py(), str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    if not density:
        cmd.append("--no_density")
    # the kit's extra-rules deck crashes KLayout now and then (signal 11): the main deck's report may already be
    # written, the extra rules' is not - such a run proves nothing and is run again from scratch, at most
    # CRASH_RETRIES times; every attempt is logged in run_drc.stdout. After the last crash the error below stands.
    for attempt in range(CRASH_RETRIES + 1):
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        p = subprocess.run(cmd, capture_output=True, text=True)
        with open(run_dir / "run_drc.stdout", "a") as fh:
            fh.write(f"--- attempt {attempt + 1}: exit {p.returncode}\n{p.stdout}\n{p.stderr}\n")
        if not crashed(p.returncode, p.stdout + p.stderr):
            break
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise VerifyError(f"DRC of {gds}: no .lyrdb in {run_dir} (exit {p.returncode}); see run_drc.stdout")
    count, by_rule = 0, {}
    for f in dbs:
        db = rdb.ReportDatabase("")
        try:
            db.load(str(f))
        except Exception as e:  # noqa: BLE001
            raise VerifyError(f"DRC report {f} unreadable: {e}") from None
        for cat in db.each_category():
            n = cat.num_items()
            if n and not any(True for _ in cat.each_sub_category()):
                by_rule[cat.name()] = by_rule.get(cat.name(), 0) + n
        count += db.num_items()
    passed = count == 0 and p.returncode == 0
    if count == 0 and p.returncode != 0:
        raise VerifyError(f"DRC of {gds}: exit {p.returncode} with zero items - see {run_dir}/run_drc.stdout")
    return DrcResult(passed, count, by_rule, run_dir)


@dataclass
class LvsResult:
    passed: bool
    detail: list
    extracted: str
    run_dir: Path


def lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, run_mode: str = "deep") -> LvsResult:
    """Kit LVS; run_mode "deep" (hierarchical, the default) or "flat" (whole layout flattened: for a top cell whose
    sub-blocks hold spirals - the kit deck derives the inductor's substrate from the top cell's extent and so
    extracts the spirals in the top cell, not in their block; the schematic's subcircuits are then flattened too)."""
    if run_mode not in ("deep", "flat"):
        raise ValueError(f"run_mode {run_mode!r}: 'deep' or 'flat'")
    with _runs.claim(Path(run_dir), clean=True) as d:     # one run folder per worker, as drc()
        return _lvs(gds, netlist, topcell, d, run_mode)


def _lvs(gds: Path, netlist: Path, topcell: str, run_dir: Path, run_mode: str) -> LvsResult:
    import klayout.db as kdb
    script = _kit.kit() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = [_py(), str(script), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={topcell}",
           f"--run_mode={run_mode}", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_lvs.stdout").write_text(p.stdout + "\n" + p.stderr)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise VerifyError(f"LVS of {gds}: no .lvsdb in {run_dir} (exit {p.returncode}); see run_lvs.stdout")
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
    ext = sorted(run_dir.glob("*_extracted.cir"))
    return LvsResult(passed, detail, ext[0].read_text() if ext else "", run_dir)


# ---------------------------------------------------------------------------------------------------- guard ring
@dataclass
class RingCheck:
    passed: bool
    flagged: list  # descriptions of unguarded items


def check_guard_rings(gds: Path, topcell: str, guarded_cells: tuple = ("LNA",)) -> RingCheck:
    """Every IND marker, and every instance of a cell whose name starts with one of `guarded_cells`, must sit
    inside the hole of a closed p+ substrate-contact ring: a merged Activ&pSD&Metal1 polygon with a hole that
    contains the item, and Cont along the ring (no ring side without contacts)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(topcell)
    if top is None:
        raise VerifyError(f"guard-ring check: top cell '{topcell}' not in {gds}")

    def reg(layer, dt):
        li = ly.find_layer(layer, dt)
        return kdb.Region(top.begin_shapes_rec(li)) if li is not None else kdb.Region()

    ring = (reg(1, 0) & reg(14, 0) & reg(8, 0)).merged()
    cont = reg(6, 0)
    items = [("IND marker", p) for p in reg(27, 0).merged().each()]
    for inst in top.each_inst():
        nm = inst.cell.name
        if any(nm.startswith(g) for g in guarded_cells):
            items.append((f"cell {nm}", kdb.Polygon(inst.bbox())))
    flagged = []
    for what, poly in items:
        target = kdb.Region(poly)
        ok = False
        for rp in ring.each():
            if rp.holes() == 0:
                continue
            hull = kdb.Region(kdb.Polygon(list(rp.each_point_hull())))
            body = kdb.Region(rp)
            inside = hull - body  # the hole(s)
            if (target - inside).is_empty():
                # contacts must be present all around: every 10 um stretch of the ring has a contact
                uncovered = body - cont.sized(5000)
                ok = uncovered.is_empty()
                if ok:
                    break
        if not ok:
            flagged.append(f"{what} at {poly.bbox()} not enclosed by a closed, contacted p+ guard ring")
    if not items:
        flagged.append("no IND marker and no guarded cell found: nothing to check is a failure")
    return RingCheck(not flagged, flagged)
