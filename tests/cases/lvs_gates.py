"""An LVS test cell we draw ourselves for tests/test_lvs_gates.py: one sg13_lv_nmos (w = 1 um, l = 0.13 um) with
its terminals labelled D, G, S, B (otrex.layout.mos draws it as the blocks do). The kit passives and the npn13G2
are covered by tests/cases/pex_cell.py (npn13G2 Nx=2, rppd 1 x 10 um, cap_cmim 10 x 10 um), whose CDL the test
edits. A fault is a schematic with one size one step off; the layout stays as drawn."""
from pathlib import Path

W, L = 1.0, 0.13
CDL = """.SUBCKT LVSG D G S B
MN1 D G S B sg13_lv_nmos w={w}u l={l}u ng=1 m=1
.ENDS
"""


def draw(out: Path) -> Path:
    import klayout.db as db
    from otrex.layout.mos import mos_cell
    from otrex.layout.pcells import new_layout
    ly = new_layout()
    top = ly.create_cell("LVSG")
    m = mos_cell(ly, "sg13_lv_nmos", W, L)
    top.insert(db.DCellInstArray(m.cell.cell_index(), db.DTrans()))
    lay = {"m1": 8, "m2": 10}
    for net, box in (("D", m.d), ("G", m.g), ("S", m.s), ("B", m.b)):
        layer = lay[m.layer[net.lower()]]
        top.shapes(ly.layer(layer, 25)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
        top.shapes(ly.layer(layer, 2)).insert(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def cdl(w: float = W, l: float = L) -> str:
    return CDL.format(w=f"{w:g}", l=f"{l:g}")
