"""Variants for the missing-pin LVS tests (issue 35): a block's GDS with one pin text of its top cell deleted (the
metal of that net and every other text kept: a schematic port with no layout pin), or its CDL with one port taken
off the top subckt's .SUBCKT line (a layout pin that is no port of the schematic)."""
from __future__ import annotations

from pathlib import Path

#: the datatype of the pin texts on every metal layer (<metal>/25, the kit's text purpose)
TEXT_DATATYPE = 25


def drop_text(src: Path, top: str, text: str, out: Path) -> int:
    """Write `out`: `src` with every pin text `text` (case-sensitive, <metal>/25) of cell `top` deleted; returns how
    many were deleted (the caller asserts one)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{src} has no cell {top}")
    n = 0
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype != TEXT_DATATYPE:
            continue
        for s in list(cell.shapes(li).each()):
            if s.is_text() and s.text_string == text:
                cell.shapes(li).erase(s)
                n += 1
    ly.write(str(out))
    return n


def drop_port(cdl_text: str, subckt: str, port: str) -> str:
    """The CDL with `port` taken off the .SUBCKT line of `subckt` (its net stays, now internal): against the unchanged
    layout, a layout pin that is no port of the schematic."""
    out, done = [], False
    for ln in cdl_text.splitlines(keepends=True):
        tok = ln.split()
        if len(tok) > 2 and tok[0].upper() == ".SUBCKT" and tok[1].upper() == subckt.upper():
            kept = [t for t in tok[2:] if t.upper() != port.upper()]
            if len(kept) == len(tok) - 3:
                ln = " ".join(tok[:2] + kept) + "\n"
                done = True
        out.append(ln)
    if not done:
        raise ValueError(f"no port {port} on the .SUBCKT line of {subckt}")
    return "".join(out)
