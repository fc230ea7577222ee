"""Kit PCell instantiation (IHP SG13G2, library SG13_dev) in a klayout.db.Layout.

Parameters are passed as the PCells expect them: strings with SI suffixes ("57u"); Nx is an integer.
"""
from __future__ import annotations

import sys

from .. import kit as _kit


class PCellError(RuntimeError):
    """The kit's PCell library could not be loaded or a PCell refused its parameters."""


_LOADED = False


def load_kit_pcells() -> None:
    """Put the kit's KLayout Python on sys.path and import sg13g2_pycell_lib (registers SG13_dev)."""
    global _LOADED
    if _LOADED:
        return
    py = _kit.kit() / "libs.tech/klayout/python"
    if not (py / "sg13g2_pycell_lib").is_dir():
        raise PCellError(f"{py}/sg13g2_pycell_lib missing: the kit's KLayout PCells are not installed; check PDK_ROOT")
    for p in (py, py / "pycell4klayout-api/source/python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    import contextlib
    import io
    import shutil
    import tempfile
    # The kit's loader writes each preprocessed PCell module to <tempdir>/<module>_pre.py and deletes it after the
    # import: two processes loading the library at once (two flows, a test beside a flow) delete each other's file
    # (FileNotFoundError: /tmp/SVaricap_code_pre.py, seen here). Each load gets a private temporary folder.
    shared, private = tempfile.tempdir, tempfile.mkdtemp(prefix="otrex_pcells_")
    tempfile.tempdir = private
    try:
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):  # psutil warnings
            import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    _LOADED = True


def new_layout():
    import klayout.db as kdb
    load_kit_pcells()
    ly = kdb.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    return ly


def um(x: float) -> str:
    """Length in um as the PCells want it ("57u"), rounded to the 5 nm grid."""
    v = round(x * 200) / 200
    return f"{v:g}u"


def pcell(ly, name: str, params: dict):
    """A variant cell of SG13_dev PCell `name`; PCellError if the library or the PCell is missing."""
    import klayout.db as kdb
    load_kit_pcells()
    lib = kdb.Library.library_by_name("SG13_dev")
    if lib is None:
        raise PCellError("library SG13_dev not registered (sg13g2_pycell_lib import failed)")
    if lib.layout().pcell_declaration(name) is None:
        raise PCellError(f"PCell '{name}' not in SG13_dev")
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None or c.bbox().empty():
        raise PCellError(f"PCell {name} with {params} produced no geometry")
    # a static copy with a name of its own: a cell named like a device class ("rppd", "npn13G2") makes the
    # kit's LVS drop the whole layout netlist, and the copy keeps the GDS free of library proxies
    tag = "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    cname = f"{name}_{tag}"
    old = ly.cell(cname)
    if old is not None:
        return old
    ci = ly.convert_cell_to_static(c.cell_index())
    s = ly.cell(ci)
    s.name = cname
    if c.parent_cells() == 0:
        ly.delete_cell(c.cell_index())
    return s


def npn13g2(ly, nx: int):
    if not (isinstance(nx, int) and 1 <= nx <= 10):
        raise PCellError(f"npn13G2 Nx={nx!r}: the kit allows integer 1..10")
    return pcell(ly, "npn13G2", {"Nx": nx})


def rppd(ly, w: float, l: float):
    return pcell(ly, "rppd", {"w": um(w), "l": um(l), "b": "0"})


def rsil(ly, w: float, l: float):
    return pcell(ly, "rsil", {"w": um(w), "l": um(l)})


def cmim(ly, w: float, l: float):
    if min(w, l) < 1.14:
        raise PCellError(f"cap_cmim {w}x{l} um: below the 1.14 um minimum (MIM.a)")
    return pcell(ly, "cmim", {"w": um(w), "l": um(l)})


MIM_MAX_AREA_UM2 = 5625.0  # MIM.g: max. area of one MIM (sg13g2_tech_default.json "Mim_g"); the DRC deck checks it


def cmim_parts(w: float, l: float) -> tuple[int, float, float]:
    """A cap_cmim above MIM.g is built as n equal parallel parts split along w: (n, w_part, l), in um.
    The same split is applied by the layout and by the LVS schematic writer (otrex.layout.cdl)."""
    import math
    n = max(1, math.ceil(w * l / MIM_MAX_AREA_UM2 - 1e-9))
    wp = round(w / n * 200) / 200
    if abs(wp * n - w) > 1e-6:
        raise PCellError(f"cap_cmim {w}x{l} um: split into {n} parts of w={w / n} um is off the 5 nm grid")
    return n, wp, l
