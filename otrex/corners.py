"""Corners of OTREX, read from spec/corners.toml (the one source of truth)."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache

from . import SPEC_DIR

CORNER_FILE = SPEC_DIR / "corners.toml"

#: kit library file for each device family
LIBFILE = {"hbt": "cornerHBT.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib", "mos": "cornerMOSlv.lib",
           "mos_hv": "cornerMOShv.lib"}


class UnknownCorner(KeyError):
    def __str__(self):
        return self.args[0]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    mos: str
    vdd: float
    temp: float
    mos_hv: str = "mos_tt"   # cornerMOShv section (sg13_hv devices); same names as cornerMOSlv

    def lib_lines(self, mismatch: bool = False) -> list[str]:
        """`.lib` lines of the kit corner sections; with mismatch, the *_mismatch sections (local MC)."""
        suffix = "_mismatch" if mismatch else ""
        return [f".lib {LIBFILE[f]} {getattr(self, f)}{suffix}" for f in ("hbt", "res", "cap", "mos", "mos_hv")]


@lru_cache(maxsize=None)
def _table(path: str = str(CORNER_FILE)) -> dict:
    with open(path, "rb") as fh:
        return tomllib.load(fh)


def _make(name: str, process: str, vdd: float, temp: float) -> Corner:
    t = _table()
    if process not in t["process"]:
        raise UnknownCorner(f"unknown process '{process}' in corner '{name}'; known: {sorted(t['process'])} "
                            f"(edit {CORNER_FILE})")
    p = t["process"][process]
    return Corner(name, process, p["hbt"], p["res"], p["cap"], p["mos"], float(vdd), float(temp),
                  p.get("mos_hv", p["mos"]))


def long_set() -> list[Corner]:
    t = _table()
    out = []
    for proc in t["process"]:
        for v in t["sets"]["long_vdd"]:
            for temp in t["sets"]["long_temp"]:
                out.append(_make(f"{proc}_{v:.1f}V_{temp}C", proc, v, temp))
    return out


def get(name: str) -> Corner:
    """A corner by name: a named corner of corners.toml, or a long-set name such as 'wcs_1.6V_125C'."""
    t = _table()
    if name in t["corner"]:
        c = t["corner"][name]
        return _make(name, c["process"], c["vdd"], c["temp"])
    for c in long_set():
        if c.name == name:
            return c
    raise UnknownCorner(f"unknown corner '{name}'; known corners: {', '.join(t['corner'])} "
                        f"or long-set names like 'wcs_1.6V_125C' (see {CORNER_FILE})")


def corner_set(which: str) -> list[Corner]:
    """'typ', 'signoff' (CI), 'short' (make corners-short), 'long' (datasheet), or a comma-separated list of corner
    names (e.g. 'typ,wcs_lv_hot')."""
    t = _table()
    if which == "typ":
        return [get("typ")]
    if which == "long":
        names = {c.name for c in long_set()}
        extra = [get(n) for n in t["sets"]["short"] if n not in names]
        return extra + long_set()
    if which in t["sets"] and isinstance(t["sets"][which], list) and which not in ("long_vdd", "long_temp"):
        return [get(n) for n in t["sets"][which]]
    if "," in which or which in t["corner"]:
        return [get(n.strip()) for n in which.split(",") if n.strip()]
    named = [k for k, v in t["sets"].items() if isinstance(v, list) and k not in ("long_vdd", "long_temp")]
    raise UnknownCorner(f"unknown corner set '{which}'; use typ, {', '.join(named)}, long, or corner names "
                        f"separated by commas (see {CORNER_FILE})")


def signoff_plan() -> dict:
    """spec/corners.toml [signoff]: bench -> corners, for the benches whose sign-off corners differ from sets.signoff."""
    return dict(_table().get("signoff", {}))


def required_corners(which: str, bench: str) -> list[str]:
    """The corners `bench`'s results must hold for a check of corner set `which`: 'signoff' (CI) or 'long'
    (the datasheet report; spec/corners.toml [datasheet] names the benches with other corners)."""
    if which == "signoff":
        return signoff_corners(bench)
    if which == "long":
        over = _table().get("datasheet", {})
        return list(over[bench]) if bench in over else [c.name for c in corner_set("long")]
    raise UnknownCorner(f"unknown required corner set '{which}'; use signoff or long")


def signoff_corners(bench: str) -> list[str]:
    """The corners that `bench`'s results must hold for the CI sign-off (spec/corners.toml [signoff]; benches not
    named there: every corner of sets.signoff). Each name is checked against the corner table."""
    t = _table()
    names = signoff_plan().get(bench, t["sets"]["signoff"])
    for n in names:
        get(n)
    return list(names)
