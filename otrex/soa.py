"""Safe-operating-area check, usable by every bench.

From the DC operating point of a netlist at a corner: Vce of every npn13G2 (brief: below 1.6 V at 2.0 V / 125 C;
margin against the kit's BVCEO printed) and every terminal pair of every sg13_lv MOS that the kit's model card
rates (gate-source, gate-drain, gate-bulk, drain-source, drain-bulk, bulk-source) against the thin-oxide rating of
the kit's process spec. ngspice's own vce_max/vbe_max warnings (`.option warn=1`) are failures too.

The devices and their nodes are read from ngspice's own expanded listing (`listing e`), so subcircuits at any depth
are covered without a parser of ours.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass

from . import SPEC_DIR
from . import spice

_DEV = re.compile(r"^\s*\d+\s*:\s*([qn]\.\S+)\s+(.*)$", re.I)


def limits() -> dict:
    with open(SPEC_DIR / "spec.toml", "rb") as fh:
        return tomllib.load(fh)["soa"]


@dataclass
class SoaRow:
    device: str
    kind: str       # 'npn13G2' or 'sg13_lv'
    quantity: str   # 'Vce', 'Vgs', 'Vds', 'Vgd'
    value: float
    limit: float
    note: str = ""

    @property
    def ok(self) -> bool:
        return abs(self.value) < self.limit if self.kind == "npn13G2" else abs(self.value) <= self.limit


def devices_from_listing(stdout: str) -> list[tuple[str, str, list[str]]]:
    """(instance, kind, nodes) of every npn13G2 and sg13_lv MOS in an expanded listing."""
    out = []
    for ln in stdout.splitlines():
        m = _DEV.match(ln)
        if not m:
            continue
        inst, rest = m.group(1).lower(), m.group(2).split()
        if inst.startswith("q.") and any("npn13g2" in t.lower() for t in rest[:6]):
            out.append((inst, "npn13G2", rest[:3]))             # c b e
        elif inst.startswith("n.") and any("sg13g2_lv_" in t.lower() for t in rest[:6]):
            out.append((inst, "sg13_lv", rest[:4]))             # d g s b
    return out


def mos_pairs(d, g, s, b):
    """Every terminal pair of a MOS that the kit's model card rates (sg13g2_moslv_parm.lib: VGS_MAX, VGD_MAX,
    VGB_MAX, VDS_MAX, VDB_MAX, VSB_MAX): [(name, value)], values or arrays of d, g, s, b."""
    return [("Vgs", g - s), ("Vgd", g - d), ("Vgb", g - b), ("Vds", d - s), ("Vdb", d - b), ("Vbs", b - s)]


def check(name: str, netlist: str, corner="typ", *, mismatch=False) -> tuple[list[SoaRow], list[str]]:
    """Operating point of `netlist` at `corner`: (rows, kit warnings). Raises SpiceError when the run fails."""
    res = spice.run(f"{name}_soa", netlist, "op\nwrite op.raw all\nlisting e", corner, mismatch=mismatch,
                    allow_soa_warnings=True, expect={"op": []})
    lim = limits()

    def v(node: str) -> float:
        if node in ("0", "gnd"):
            return 0.0
        return float(res.vec("op", f"v({node})")[0])

    rows: list[SoaRow] = []
    devs = devices_from_listing(res.stdout)
    if not devs:
        raise spice.SpiceError(f"{res.deck}: SOA check found no npn13G2 or sg13_lv device in the listing")
    for inst, kind, nodes in devs:
        if kind == "npn13G2":
            c, b, e = (v(n) for n in nodes)
            rows.append(SoaRow(inst, kind, "Vce", c - e, lim["npn_vce_max"],
                               f"BVCEO min {lim['npn_bvceo_min']} V: margin {lim['npn_bvceo_min'] - abs(c - e):+.3f} V"))
        else:
            for q, val in mos_pairs(*(v(n) for n in nodes)):
                rows.append(SoaRow(inst, kind, q, val, lim["mos_lv_vmax"]))
    return rows, res.soa_warnings


def verdict(rows: list[SoaRow], warnings: list[str]) -> bool:
    """The SOA verdict of one netlist at one corner: every row within its rating (SoaRow.ok), no kit warning, and at
    least one device checked (no device read is no proof)."""
    return bool(rows) and all(r.ok for r in rows) and not warnings


def worst_row(rows: list[SoaRow], kind: str | None = None) -> SoaRow | None:
    """The row nearest its rating, or furthest past it, of `rows` (of device `kind` when given): the greatest
    |value| over its limit, reduced by otrex.spec.worst (a "max" quantity); the first such row in `rows` when two
    are equal. None when there is no row of that kind. What the bench's SOA entry names as the worst device."""
    from .spec import worst
    pick = [r for r in rows if kind is None or r.kind == kind]
    if not pick:
        return None
    ratio = [abs(r.value) / r.limit for r in pick]
    w = worst(ratio, "max")
    return next(r for r, x in zip(pick, ratio) if x == w)
