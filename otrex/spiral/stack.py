"""Back-end data of SG13G2 shared by the spiral model and the wire extraction (otrex/pex.py): sheet and via
resistances at min/typ/max, their temperature coefficients, the dielectric stack under TopMetal2 (read from the
kit's ITF), the capacitance spreads, and the RC (metal/dielectric) corners that spec/corners.toml pairs with the
device corners.

Sources - the process spec is $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, Rev. 1.2:
  * sheet resistance min/target/max, section 2.13 (page 14): RSMET1 85/110/135, RSMET2..RSMET5 73/88/103,
    RSTM1 15/18/21, RSTM2 7.5/11/14.5 mOhm/sq. SNAKETM2 (drawn width 2.0 um) lists the same 7.5/11/14.5, so the
    drawn width with this sheet range already covers the line-width delta DWTM2.
  * temperature coefficients, section 2.13 (pages 14-15): TC1RSMET1 3400, TC1RSMET2..5 3500, TC1RSTM1 3700,
    TC1RSTM2 3800 ppm/K; measured at T0 = 27 C, valid -40..125 C (section 1.2). No via TC is listed.
  * via resistance per cut, section 2.14 (page 15): RVIA1..RVIA4 5/9/20, RTV1 1/2.2/4, RTV2 0.5/1.1/2.2 ohm.
  * layer thicknesses, section 2.16 (page 17): targets only (TTM2 3000 nm, TILTM2 2800 nm, TTM1 2000 nm,
    TILDTM1 850 nm, ...) - the spec gives no thickness min/max.
  * area capacitances min/target/max, section 2.17 (page 18), measured on 250 x 1200 um plates: CAMET1SUB 31/37/43,
    CAMET1/2 .. CAMET4/5 54/68/82, CATOPMET1 (TopMetal1-Metal5) 36/42.5/49, CATOPMET2 (TopMetal2-TopMetal1)
    10/13/16 aF/um2. These spreads hold the thickness and permittivity spread of each dielectric; they are the only
    dielectric min/max the spec gives, so the C corners are built from them (c_factor).
  * substrate resistivity RSBLK 37.5/50/62.5 ohm cm, section 2.13 (page 14).
The kit's Magic extract tech file (libs.tech/magic/ihp-sg13g2-extract.tech) holds the same typical R and, in its
(hrhc)/(lrlc) variants, R corners equal to these except TopMetal2 (15 / 7 mOhm/sq there); its C corners are
narrower (TopMetal2 area cap 3.543 / 2.922 aF/um2 around 3.233, +-10 %) and are not used: the brief takes the
dielectric spread from the process spec. tests/test_pex.py compares the resistances with the Magic file.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

LEVELS = ("min", "typ", "max")
METAL_NAMES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIA_NAMES = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

#: sheet resistance, ohm/sq, (min, typ, max) - process spec section 2.13
SHEET = {"Metal1": (0.085, 0.110, 0.135), "Metal2": (0.073, 0.088, 0.103), "Metal3": (0.073, 0.088, 0.103),
         "Metal4": (0.073, 0.088, 0.103), "Metal5": (0.073, 0.088, 0.103), "TopMetal1": (0.015, 0.018, 0.021),
         "TopMetal2": (0.0075, 0.011, 0.0145)}
#: first-order temperature coefficient of the sheet resistance, 1/K, about T0 = 27 C - process spec section 2.13
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
       "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
#: temperature at which the sheet values hold (process spec section 1.2: T0 = 27 C) = ngspice's default TNOM
T0_C = 27.0
#: resistance of one via cut, ohm, (min, typ, max) - process spec section 2.14; no temperature coefficient is given
VIA = {"Via1": (5.0, 9.0, 20.0), "Via2": (5.0, 9.0, 20.0), "Via3": (5.0, 9.0, 20.0), "Via4": (5.0, 9.0, 20.0),
       "TopVia1": (1.0, 2.2, 4.0), "TopVia2": (0.5, 1.1, 2.2)}
VIA_TC1 = 0.0
#: area capacitance (min, typ, max) aF/um2 of the dielectric between two levels - process spec section 2.17
AREA_CAP = {"CAMET1SUB": (31.0, 37.0, 43.0), "CAMET": (54.0, 68.0, 82.0), "CATOPMET1": (36.0, 42.5, 49.0),
            "CATOPMET2": (10.0, 13.0, 16.0)}
#: which measured pair spans each ITF dielectric under TopMetal2 (its spread is that layer's)
ITF_SPREAD = {"oxTopMetal1": "CATOPMET2", "ox5": "CATOPMET1", "ox4": "CAMET", "ox3": "CAMET", "ox2": "CAMET",
              "ox1": "CAMET", "dummyOx": "CAMET1SUB", "nitride": "CAMET1SUB", "fox": "CAMET1SUB"}
#: substrate resistivity, ohm m (min, typ, max) - process spec section 2.13 (37.5 / 50 / 62.5 ohm cm)
RHO_SUB = (0.375, 0.50, 0.625)
#: relative permittivity of silicon (substrate capacitance; its R*C = rho * eps_Si holds for any electrode shape)
ER_SI = 11.9
#: TopMetal2 thickness, um (process spec 2.16 TTM2 3000 nm = ITF), TopMetal1 2.0 um (TTM1)
T_TM2_UM, T_TM1_UM = 3.0, 2.0
#: TopMetal1-TopMetal2 dielectric (process spec TILTM2 2800 nm)
T_TM1_TM2_UM = 2.8
#: Magic's TopMetal2 coefficients (kit extract tech, nominal variant): area to substrate aF/um2, fringe aF/um per edge,
#: sidewall coupling cap/(space + offset) aF/um, TopMetal2 over TopMetal1 area aF/um2 and fringe of each layer's edge
#: over the other, aF/um ("defaultareacap/defaultperimeter/defaultsidewall/defaultoverlap/defaultsideoverlap allm7")
MAGIC_TM2 = {"area": 3.233, "perimeter": 31.175, "sidewall": (227.323, 1.893), "over_tm1": 12.965,
             "fringe_tm2_over_tm1": 44.735, "fringe_tm1_under_tm2": 33.071}

EPS0 = 8.854187817e-12


class StackError(ValueError):
    pass


def itf_path() -> Path:
    from .. import kit as _kit
    return _kit.kit() / "libs.tech/parasitics/itf/sg13g2_typ.itf"


@lru_cache(maxsize=None)
def itf_layers(path: str | None = None) -> tuple:
    """(kind, name, thickness um, er or None) of the kit's ITF, top down."""
    p = Path(path) if path else itf_path()
    try:
        text = p.read_text()
    except OSError as e:
        raise StackError(f"cannot read the kit's layer stack {p}: {e}") from None
    out = []
    for ln in text.splitlines():
        m = re.match(r"\s*(CONDUCTOR|DIELECTRIC)\s+(\S+)\s*\{([^}]*)\}", ln)
        if not m:
            continue
        body = m.group(3)
        th = re.search(r"THICKNESS=([0-9.]+)", body)
        er = re.search(r"\bER=([0-9.]+)", body)
        out.append((m.group(1), m.group(2), float(th.group(1)), float(er.group(1)) if er else None))
    if not out:
        raise StackError(f"{p}: no CONDUCTOR/DIELECTRIC lines")
    return tuple(out)


def stack_below(conductor: str = "TopMetal2", path: str | None = None) -> list:
    """[(name, thickness um, er)] of the dielectrics between `conductor`'s bottom and the substrate, top down, as the
    ITF stacks them (each layer listed once: a conductor sits on the dielectric below it; the listing ends at the
    field oxide, under which the substrate - Activ's level and the trench - begins)."""
    layers = itf_layers(path)
    names = [n for _, n, _, _ in layers]
    if conductor not in names:
        raise StackError(f"{conductor} not in the ITF stack")
    out = []
    for kind, name, t, er in layers[names.index(conductor) + 1:]:
        if kind == "DIELECTRIC":
            out.append((name, t, er))
            if name == "fox":
                return out
    raise StackError("ITF: no field oxide (fox) below the metal stack")


def plate(stack: list) -> tuple[float, float]:
    """(total thickness m, effective relative permittivity) of a series stack of dielectrics."""
    h = sum(t for _, t, _ in stack)
    return h * 1e-6, h / sum(t / er for _, t, er in stack)


def c_factor(level: str, stack: list | None = None) -> float:
    """Capacitance to substrate at `level` over typical: every dielectric of the stack thinned (max) or thickened
    (min) by the spread of the area capacitance spanning it (ITF_SPREAD), all at once (fully correlated: the wafer
    that has one thin oxide has the others thin too, a bound rather than a statistic)."""
    if level == "typ":
        return 1.0
    if level not in LEVELS:
        raise StackError(f"unknown C level '{level}'; use one of {LEVELS}")
    stack = stack or stack_below()
    k = 0 if level == "min" else 2
    num = sum(t / er for _, t, er in stack)
    den = 0.0
    for name, t, er in stack:
        if name not in ITF_SPREAD:
            raise StackError(f"ITF dielectric {name} has no process-spec spread in otrex/spiral/stack.py ITF_SPREAD")
        lo_typ_hi = AREA_CAP[ITF_SPREAD[name]]
        den += t / er / (lo_typ_hi[k] / lo_typ_hi[1])
    return num / den


def tm1_tm2_factor(level: str) -> float:
    """TopMetal2-TopMetal1 capacitance at `level` over typical (CATOPMET2 10 / 13 / 16 aF/um2)."""
    v = AREA_CAP["CATOPMET2"]
    return v[LEVELS.index(level)] / v[1]


def sheet(layer: str, level: str = "typ") -> float:
    return SHEET[layer][LEVELS.index(level)]


def via(name: str, level: str = "typ") -> float:
    return VIA[name][LEVELS.index(level)]


# ------------------------------------------------------------------------------------------------- RC corners
@dataclass(frozen=True)
class RC:
    """An RC corner: the level of the metal (sheet and via) resistances and of the dielectric capacitances."""
    name: str
    r: str
    c: str


def rc_corners() -> dict:
    """{name: RC} of spec/corners.toml [rc.*] (the one source of corners)."""
    from .. import corners as _corners
    t = _corners._table()
    out = {}
    for name, v in t.get("rc", {}).items():
        r, c = v.get("r"), v.get("c")
        if r not in LEVELS or c not in LEVELS:
            raise StackError(f"{_corners.CORNER_FILE}: [rc.{name}] needs r and c each one of {LEVELS}, got r={r!r} "
                             f"c={c!r}")
        out[name] = RC(name, r, c)
    if "typ" not in out:
        raise StackError(f"{_corners.CORNER_FILE}: no [rc.typ] RC corner")
    return out


def rc_of(corner) -> RC:
    """The RC corner paired with a device corner (spec/corners.toml [process.<p>] rc = "...")."""
    from .. import corners as _corners
    t = _corners._table()
    proc = t["process"].get(corner.process)
    if proc is None:
        raise StackError(f"corner {corner.name}: unknown process '{corner.process}'")
    name = proc.get("rc")
    if name is None:
        raise StackError(f"{_corners.CORNER_FILE}: [process.{corner.process}] names no rc corner (rc = \"...\"): "
                         "every process must pair with an RC corner of [rc.*]")
    rcs = rc_corners()
    if name not in rcs:
        raise StackError(f"{_corners.CORNER_FILE}: [process.{corner.process}] rc = {name!r} is not an [rc.*] corner "
                         f"({sorted(rcs)})")
    return rcs[name]


def tc_factor(tc1: float, temp_c: float) -> float:
    """R(T) / R(T0) of a first-order coefficient (what ngspice's tc1 does about TNOM = 27 C)."""
    return 1.0 + tc1 * (temp_c - T0_C)


def skin_depth(rsh: float, t_um: float, f: float) -> float:
    """Skin depth (m) in a metal of sheet resistance rsh (ohm/sq) and thickness t_um at frequency f."""
    rho = rsh * t_um * 1e-6
    return math.sqrt(rho / (math.pi * f * 4e-7 * math.pi))
