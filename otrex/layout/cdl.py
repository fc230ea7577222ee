"""LVS schematic (CDL for the kit's KLayout LVS) written from a block's SPICE netlist.

Mapping (names and parameters the kit deck extracts, libs.tech/klayout/tech/lvs/rule_decks):
  X.. c b e s npn13G2 Nx=N m=   -> Q.. c b e s npn13G2 we=0.07u le=0.9u Nx=N m=M
  X.. a b s rppd|rsil w= l= b= m= -> R.. a b s rppd|rsil w=..u l=..u b=0 m=M; a bent resistor (b>0) as the deck
                                   extracts it: l = leg + w and the leg spacing ps (custom_extractor.lvs,
                                   calc_res_params; the SPICE/PCell l is one leg)
  X.. p m cap_cmim w= l= m=     -> C.. p m cap_cmim w=..u l=..u m=M   (p = TopMetal1 plate, m = Metal5 plate);
                                   a cap above the kit's max. MIM area (MIM.g, 5625 um2) becomes n equal
                                   parallel parts split along w (pcells.cmim_parts), drawn so in the layout
  X.. a b s L_X (our spiral)    -> X.. a b s L_X, with .SUBCKT L_X LA LB SUB holding the kit `inductor` device
                                   with the drawn w, s, d (inner diameter), nr_r (otrex.spiral.flow.lvs_netlist)
The netlist's m (and b) are carried over, never replaced. Parameters given as {expr} are taken from the
subckt's defaults.
"""
from __future__ import annotations

import re
from pathlib import Path

from .pcells import cmim_parts


#: um: poly space between the legs of a bent kit rppd/rsil as the PCell draws it (its default ps)
RES_PS = 0.18


class CdlError(ValueError):
    """The SPICE netlist holds something this writer cannot map; the message names the line."""


def _num(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    if not m:
        raise CdlError(f"not a number: {tok!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    suf = m.group(2).lower()
    if suf not in scale:
        raise CdlError(f"unknown suffix in {tok!r}")
    return float(m.group(1)) * scale[suf]


def _um(v: float) -> str:
    return f"{round(v * 1e6, 4):g}u"


def logical_lines(path: Path) -> list[str]:
    """A SPICE/CDL file's statements: '+' continuation lines joined, blank and '*' comment lines left out."""
    lines, cur = [], ""
    for raw in Path(path).read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            cur += " " + s[1:]
            continue
        if cur:
            lines.append(cur)
        cur = s
    if cur:
        lines.append(cur)
    return lines


def read_subckt(spice: Path, name: str):
    """(pins, defaults, instances) of subckt `name`; instances are (iname, nodes, model, params)."""
    lines = logical_lines(spice)
    pins, defaults, inst, inside = None, {}, [], False
    for ln in lines:
        tok = ln.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            inside = True
            pins = [t for t in tok[2:] if "=" not in t]
            for t in tok[2:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    defaults[k] = _num(v)
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside:
            if tok[0][0].upper() != "X":
                raise CdlError(f"{spice}: only X instances are mapped, got: {ln}")
            pos = [t for t in tok[1:] if "=" not in t]
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    if v.startswith("{") and v.endswith("}"):
                        key = v[1:-1].strip()
                        if key not in defaults:
                            raise CdlError(f"{spice}: parameter {v} has no default in .subckt {name}")
                        params[k] = defaults[key]
                    else:
                        params[k] = _num(v)
            inst.append((tok[0], pos[:-1], pos[-1], params))
    if pins is None:
        raise CdlError(f"{spice}: no .subckt {name}")
    return pins, defaults, inst


def _mult(p: dict, iname: str) -> int:
    m = p.get("m", 1)
    if m < 1 or abs(m - round(m)) > 1e-9:
        raise CdlError(f"{iname}: m={m} is not a whole number >= 1")
    return int(round(m))


def write_cdl(spice: Path, name: str, spirals: dict, out: Path) -> str:
    """spirals: {cell name: otrex.spiral.geometry.Geometry} of the drawn spirals."""
    from ..spiral.flow import lvs_netlist
    pins, _, inst = read_subckt(spice, name)
    body, used = [], []
    for iname, nodes, model, p in inst:
        base = iname[1:]
        if model == "npn13G2":
            nx = int(p.get("Nx", 1))
            body.append(f"Q{base} {' '.join(nodes)} npn13G2 we=0.07u le=0.9u Nx={nx} m={_mult(p, iname)}")
        elif model in ("rppd", "rsil"):
            b = int(p.get("b", 0))
            # bent (b > 0): the deck reports l = leg + w and the leg spacing ps
            l, ps = (p["l"] + p["w"], f"ps={_um(RES_PS * 1e-6)} ") if b > 0 else (p["l"], "")
            body.append(f"R{base} {' '.join(nodes)} {model} w={_um(p['w'])} l={_um(l)} {ps}b={b} "
                        f"m={_mult(p, iname)}")
        elif model == "cap_cmim":
            n, wp, lp = cmim_parts(p["w"] * 1e6, p["l"] * 1e6)
            m = _mult(p, iname)
            for k in range(n):   # above MIM.g: n equal parallel parts, as the layout draws them
                tag = f"{base}_{k + 1}" if n > 1 else base
                body.append(f"C{tag} {' '.join(nodes)} cap_cmim w={_um(wp * 1e-6)} l={_um(lp * 1e-6)} m={m}")
        elif model in spirals:
            body.append(f"{iname} {' '.join(nodes)} {model}")
            used.append(model)
        else:
            raise CdlError(f"{spice}: instance {iname} of '{model}' has no LVS mapping (add it to otrex.layout.cdl)")
    txt = f"* LVS schematic of {name}, written by otrex.layout.cdl from {Path(spice).name}\n"
    for m in dict.fromkeys(used):
        txt += lvs_netlist(m, spirals[m])
    txt += f".SUBCKT {name} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ENDS {name}\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(txt)
    return txt
