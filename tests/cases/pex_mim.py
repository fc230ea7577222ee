"""A small C-extraction case we draw ourselves (tests/test_pex.py): a cap_cmim (kit PCell, 20 x 20 um) whose top plate
carries a TopMetal2 finger on a TopVia2 array - as the LNA's MIM caps are drawn (blocks/lna/layout.py) - and a
TopMetal2 wire of known size leaving the finger over bare field.

Nets: T - the top plate (TopMetal1), its finger and the wire; B - the Metal5 bottom plate. The top plate's stack is
the cap_cmim model's: the extracted C of net T must be the wire's own, from the MIM's edge on (WIRE).
"""
from pathlib import Path

#: the cap, the finger on its top plate, and the TopMetal2 wire (um)
MIM_UM = 20.0
FINGER = (2.0, 2.0, 18.0, 18.0)
WIRE = dict(x0=18.0, x1=118.0, y0=8.0, y1=12.0)
#: TopVia2 of the kit's rules as blocks/lna/layout.py draws them: cut, space, enclosure (um)
TV2 = (0.9, 1.06, 0.5)


def draw(out: Path, with_vias: bool = True) -> Path:
    import klayout.db as db
    from otrex.layout.pcells import new_layout
    ly = new_layout()
    top = ly.create_cell("PEXM")
    c = ly.create_cell("cmim", "SG13_dev", {"w": f"{MIM_UM}u", "l": f"{MIM_UM}u"})
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, 0)))

    def box(lt, x0, y0, x1, y1):
        top.shapes(ly.layer(*lt)).insert(db.Box(*(int(round(v * 1000)) for v in (x0, y0, x1, y1))))

    TM2, TV2L = (134, 0), (133, 0)
    box(TM2, *FINGER)
    box(TM2, WIRE["x0"], WIRE["y0"], WIRE["x1"], WIRE["y1"])
    if with_vias:
        size, space, enc = TV2
        pitch = size + space
        x0, y0, x1, y1 = FINGER
        n = int((x1 - x0 - 2 * enc + space) // pitch)
        off = (x1 - x0 - (n * pitch - space)) / 2
        for i in range(n):
            for j in range(n):
                vx, vy = x0 + off + i * pitch, y0 + off + j * pitch
                box(TV2L, vx, vy, vx + size, vy + size)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
