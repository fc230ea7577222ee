"""The LNA after extraction: the same benches as otrex.benches.lna, run on the netlist otrex.pex extracts from the
LNA layout (build/layout/lna, `make layout`), at every corner of the set.

Writes results with stage "extracted" (build/results/lna_pex.json); the spec rows defined after extraction
(lna.nf) are judged on them. Before that the extraction is proven electrically right on this very layout: the
devices-only form (kit devices and connectivity from LVS, no wire R or C) must reproduce the schematic's rows at
typical within DEVICES_ONLY_TOL - otherwise the extraction, not the layout, is wrong and the bench stops.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

from .. import BUILD
from .. import pex as _pex
from ..corners import Corner, get as _corner
from . import lna as _lna
from . import soa_entry

LAYOUT = BUILD / "layout" / "lna"
TOP = "otrex_lna"
OUT = BUILD / "pex" / "lna"
#: devices-only extraction vs schematic at typical: |difference| allowed per row (dB, mA). The devices-only form
#: differs from the schematic only in device parameters as drawn (e.g. a resistor length snapped to the grid).
DEVICES_ONLY_TOL = {"gain": 0.1, "nf": 0.05, "s11": 0.5, "s22": 0.5, "idd": 0.05}


class PexBenchError(RuntimeError):
    pass


def layout_files():
    gds, cdl = LAYOUT / f"{TOP}.gds", LAYOUT / f"{TOP}.cdl"
    missing = [p for p in (gds, cdl) if not p.is_file()]
    if missing:
        raise PexBenchError(f"LNA layout {[str(p) for p in missing]} missing: run `make layout` first")
    return gds, cdl


def extracted(devices_only: bool = False) -> tuple[str, _pex.Extraction]:
    gds, cdl = layout_files()
    path, e = _pex.run_block("lna", TOP, gds, cdl, OUT / ("devices_only" if devices_only else "rc"),
                             with_r=not devices_only, with_c=not devices_only)
    return path.read_text(), e


def prove_devices_only(c: Corner | None = None) -> dict:
    """Schematic vs devices-only extraction at one corner: {row: (schematic, extracted, |diff|, ok)}."""
    c = c or _corner("typ")
    text, _ = extracted(devices_only=True)
    sch, _ = _lna.measure(c)
    ext, _ = _lna.measure(c, block_text=text)
    a = {r["name"]: r["value"] for r in sch}
    b = {r["name"]: r["value"] for r in ext}
    out = {k: (a[k], b[k], abs(a[k] - b[k]), abs(a[k] - b[k]) <= tol) for k, tol in DEVICES_ONLY_TOL.items()}
    return out


def run(corners: list[Corner], short: bool = True) -> dict:
    proof = prove_devices_only()
    bad = {k: v for k, v in proof.items() if not v[3]}
    if bad:
        raise PexBenchError(f"devices-only extraction does not reproduce the schematic: {bad} - the extraction "
                            "is wrong (see otrex/pex.py), no post-layout figure is reported")
    text, e = extracted()
    with ThreadPoolExecutor(min(4, len(corners))) as ex:
        measured = list(ex.map(lambda c: _lna.measure(c, block_text=text), corners))
    rows, soa, per = [], [], {}
    for c, (r, info) in zip(corners, measured):
        rows += r
        soa.append(soa_entry("lna_pex", _lna.netlist(c, _lna.PORTS, text), c))
        per[c.name] = {"nf_f0": info["nf_sp_f0"], "gain_f0": info["gain_f0"]}
    return {"rows": rows, "soa": soa, "stage": "extracted",
            "extra": {"devices_only_proof": {k: list(v) for k, v in proof.items()},
                      "extraction": {"wire_resistors": e.n_res, "wire_capacitors": e.n_cap,
                                     "wire_c_total_fF": e.c_total * 1e15, "wire_nets": e.wires, "notes": e.notes},
                      "corners": per}}
