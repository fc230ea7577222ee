"""Width and spacing test structures we draw ourselves for tests/test_drc_gates.py: on each layer, a pair of lines
at the kit's minimum space (or one grid step, 5 nm, under it) and a line at the kit's minimum width (or one step
under it). The rule values are read from the kit's DRC rule table (sg13g2_tech_default.json), never typed here.

Layers: Metal1 (the blocks' device wiring), Metal3 (the blocks' and tile's DC routes; rules Mn.a / Mn.b) and
TopMetal2 (spiral turns and RF routes).
"""
import json
from pathlib import Path

GRID = 0.005   # um, the kit's manufacturing grid: one step under a rule
#: layer (GDS layer/datatype), width rule, space rule, the kit rule names the DRC reports
LAYERS = {
    "Metal1": ((8, 0), "M1_a", "M1_b", "M1.a", "M1.b"),
    "Metal3": ((30, 0), "Mn_a", "Mn_b", "M3.a", "M3.b"),
    "TopMetal2": ((134, 0), "TM2_a", "TM2_b", "TM2.a", "TM2.b"),
}


def rules(kit: Path) -> dict:
    t = json.loads((kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    flat = {}

    def walk(o):
        if isinstance(o, dict):
            for k, v in o.items():
                if isinstance(v, (int, float)) and not isinstance(v, bool):
                    flat.setdefault(k, float(v))
                else:
                    walk(v)
    walk(t)
    return flat


def draw(out: Path, kit: Path, under: bool) -> Path:
    """One cell DRC_GATES with every structure; `under` draws each space and width one grid step under its rule."""
    import klayout.db as db
    r = rules(kit)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("DRC_GATES")
    d = GRID if under else 0.0
    y = 0.0
    for name, ((l, dt), wa, sb, _, _) in LAYERS.items():
        li = ly.layer(l, dt)
        w_line = 2 * r[wa]                 # the spaced lines are twice the minimum width: only the space is at issue
        length = max(20.0, 10 * r[wa])
        gap = r[sb] - d
        top.shapes(li).insert(db.DBox(0, y, length, y + w_line))
        top.shapes(li).insert(db.DBox(0, y + w_line + gap, length, y + 2 * w_line + gap))
        # the minimum-width line, well clear of the pair
        x0 = length + 10 * r[sb] + 5.0
        top.shapes(li).insert(db.DBox(x0, y, x0 + length, y + r[wa] - d))
        y += 2 * w_line + gap + 10 * r[sb] + 5.0
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
