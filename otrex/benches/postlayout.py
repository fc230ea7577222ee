"""Post-layout benches: a block's own benches run on the netlist otrex.pex extracts from its layout.

For each block: the layout (build/layout/<block>/<top>.gds + .cdl, from `make layout`) is flattened, checked by the
kit LVS, extracted (kit devices + wire R, L from the grid + wire C from Magic), and first proven electrically right
on this very layout: its devices-only form must give back the schematic's rows at typical within the block's
tolerances (else the extraction is wrong and no post-layout figure is reported). Then the block's rows are
measured on the RC(L) netlist at every corner of the set; results carry stage "extracted" (<block>_pex.json),
which otrex.spec judges as '<block> (extracted)'.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from typing import Callable

from .. import BUILD
from .. import pex as _pex
from ..corners import Corner, get as _corner


class PostLayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class PostLayout:
    block: str
    top: str
    #: measure(corners, block_text, with_soa) -> (rows, soa, extra); block_text None = the schematic
    measure: Callable
    #: devices-only vs schematic at typical: |difference| allowed per row
    tolerance: dict
    #: across-corner rows on the extracted netlist: across(text) -> (rows, extra), or None
    across: Callable | None = None
    #: the devices-only proof's measure, same signature as `measure`, when the block has a cheaper one for the rows
    #: the proof compares (`tolerance`); None: `measure`
    proof_measure: Callable | None = None

    @property
    def layout_dir(self):
        return BUILD / "layout" / self.block

    @property
    def out_dir(self):
        return BUILD / "pex" / self.block

    def layout_files(self):
        gds, cdl = self.layout_dir / f"{self.top}.gds", self.layout_dir / f"{self.top}.cdl"
        missing = [str(p) for p in (gds, cdl) if not p.is_file()]
        if missing:
            raise PostLayoutError(f"{self.block} layout {missing} missing: run `make layout` first")
        return gds, cdl

    def extracted(self, devices_only: bool = False) -> tuple[str, _pex.Extraction]:
        gds, cdl = self.layout_files()
        _, e = _pex.run_block(self.block, self.top, gds, cdl,
                             self.out_dir / ("devices_only" if devices_only else "rc"),
                             with_r=not devices_only, with_c=not devices_only)
        return e.text, e       # the text this run extracted (the run folder may already serve another run)

    def prove_devices_only(self, c: Corner | None = None) -> dict:
        """{row: (schematic, devices-only extraction, |diff|, within tolerance)} at one corner (typical)."""
        c = c or _corner("typ")
        text, _ = self.extracted(devices_only=True)
        m = self.proof_measure or self.measure
        a = {r["name"]: r["value"] for r in m([c], None, False)[0]}
        b = {r["name"]: r["value"] for r in m([c], text, False)[0]}
        return self.compare(a, b)

    def compare(self, schematic: dict, devices_only: dict) -> dict:
        """{row: (schematic, devices-only, |diff|, within the block's tolerance)}; a NaN is never within."""
        out = {}
        for k, tol in self.tolerance.items():
            a, b = schematic[k], devices_only[k]
            out[k] = (a, b, abs(a - b), bool(abs(a - b) <= tol))
        return out

    def run(self, corners: list[Corner]) -> dict:
        proof = self.prove_devices_only()
        bad = {k: v for k, v in proof.items() if not v[3]}
        if bad:
            raise PostLayoutError(f"{self.block}: devices-only extraction does not reproduce the schematic: {bad} "
                                  "- the extraction is wrong (otrex/pex.py); no post-layout figure is reported")
        text, e = self.extracted()
        rows, soa, extra = self.measure(corners, text, True)
        if self.across is not None:
            a_rows, a_extra = self.across(text)
            rows, extra = rows + a_rows, {**extra, **a_extra}
        return {"rows": rows, "soa": soa, "stage": "extracted",
                "extra": {**extra, "devices_only_proof": {k: list(v) for k, v in proof.items()},
                          # the netlist these figures were measured on (otrex.lnacheck simulates the same one)
                          "extraction": {"netlist_sha1": hashlib.sha1(text.encode()).hexdigest(),
                                         "wire_resistors": e.n_res, "with_inductance": e.n_ind, "k_lines": e.n_k,
                                         "wire_capacitors": e.n_cap, "wire_c_total_fF": e.c_total * 1e15,
                                         "wire_nets": e.wires, "notes": e.notes}}}
