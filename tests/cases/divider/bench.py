"""Bench of the toy divider (blocks/divider in the scratch repository of tests/test_block_folder.py): the tap ratio
v(mid)/v(in) at each corner, by one operating point, as its error against the nominal 1/2 in percent (spec row
divider.ratio_error). Loaded as otrex.benches.divider (otrex.benches resolves the name to this file)."""
from __future__ import annotations

from .. import BLOCKS, spice
from ..corners import Corner
from . import include

TB = BLOCKS / "divider" / "tb_divider.spice"
NOMINAL = 0.5


def measure(c: Corner) -> float:
    res = spice.run(f"divider_op_{c.name}", include("divider") + "\n" + TB.read_text(),
                    "op\nwrite op.raw v(in) v(mid)", c, expect={"op": ["v(in)", "v(mid)"]})
    ratio = float(res.vec("op", "v(mid)")[0] / res.vec("op", "v(in)")[0])
    return abs(ratio / NOMINAL - 1.0) * 100.0


def run(corners: list[Corner], short: bool = True) -> dict:
    rows = [{"name": "ratio_error", "corner": c.name, "value": measure(c)} for c in corners]
    return {"rows": rows,
            # otrex.soa judges npn13G2 and sg13_lv devices; the divider holds neither, so it makes no SOA claim
            "soa": "no device with an SOA limit (rppd only)"}
