"""A small extraction test cell we draw ourselves: npn13G2 (Nx=2), rppd 1x10 um, cap_cmim 10x10 um (kit PCells)
and plain wires with known geometry, for tests/test_pex.py.

Nets: E - the emitter bar and a 50 x 2 um Metal2 wire to the label E (R = 25 squares of Metal2 plus the via cuts);
B - the base bar and a 10 x 2 um Metal1 wire; C - collector to the rppd's top head (Metal1); R - rppd bottom head;
CB / CT - the MIM plates. PEXT.cdl is its schematic.
"""
from pathlib import Path

CDL = """.SUBCKT PEXT B E R CB CT
Q1 C B E sub npn13G2 we=0.07u le=0.9u Nx=2
R1 R C sub rppd w=1u l=10u b=0
C1 CT CB cap_cmim w=10u l=10u
.ENDS
"""
#: the emitter wire: Metal2 from x = 2 to 52 um, 2 um wide; label E at x = 51.5 um
E_WIRE = dict(x0=2.0, x1=52.0, w=2.0, label_x=51.5)
#: Via1 cuts between the npn13G2 Nx=2 PCell's emitter stripes (Metal1) and its Metal2 bar: 4 rows x 2 per emitter
E_VIA1_CUTS = 16


def draw(out: Path) -> Path:
    import klayout.db as db
    from otrex.layout.pcells import new_layout
    ly = new_layout()   # the kit's SG13_dev PCells registered, technology sg13g2, dbu 1 nm
    top = ly.create_cell("PEXT")
    q = ly.create_cell("npn13G2", "SG13_dev", {"Nx": 2})
    r = ly.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "10u"})
    c = ly.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
    top.insert(db.CellInstArray(q.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(r.cell_index(), db.Trans(30000, 0)))
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(60000, 0)))

    def box(lt, x0, y0, x1, y1):
        top.shapes(ly.layer(*lt)).insert(db.Box(*(int(round(v * 1000)) for v in (x0, y0, x1, y1))))

    def text(lt, s, x, y):
        top.shapes(ly.layer(*lt)).insert(db.Text(s, db.Trans(int(x * 1000), int(y * 1000))))

    M1, M2, TM1 = (8, 0), (10, 0), (126, 0)
    w = E_WIRE
    box(M2, w["x0"], -0.785, w["x1"], -0.785 + w["w"])
    text((10, 25), "E", w["label_x"], 0.2)
    box(M1, 0.0, 1.02, 2.0, 6.0)
    box(M1, 0.0, 4.0, 31.0, 6.0)
    box(M1, 30.02, 6.0, 30.98, 10.43)
    box(M1, 30.02, -5.0, 30.98, -0.13)
    text((8, 25), "R", 30.5, -4.5)
    box(M1, 0.0, -11.0, 2.0, -1.02)
    text((8, 25), "B", 1.0, -10.5)
    text((67, 25), "CB", 59.6, 5.0)
    box(TM1, 70.0, 2.0, 80.0, 8.0)   # top-plate lead outside the MIM, where the label sits
    text((126, 25), "CT", 78.0, 5.0)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    (out.parent / "PEXT.cdl").write_text(CDL)
    return out
