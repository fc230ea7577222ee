"""The LNA after extraction (otrex.benches.postlayout): the LNA benches of otrex.benches.lna on the netlist
extracted from build/layout/lna (make layout). `python -m otrex.benches --only lna_pex` -> lna_pex.json."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

from ..corners import Corner
from . import lna as _lna
from . import soa_entry
from .postlayout import PostLayout

TOP = "otrex_lna"


def _measure(corners: list[Corner], block_text: str | None, with_soa: bool):
    with ThreadPoolExecutor(min(4, len(corners))) as ex:
        measured = list(ex.map(lambda c: _lna.measure(c, block_text=block_text), corners))
    rows, soa, per = [], [], {}
    for c, (r, info) in zip(corners, measured):
        rows += r
        per[c.name] = {"nf_f0": info["nf_sp_f0"], "gain_f0": info["gain_f0"]}
        if with_soa:
            soa.append(soa_entry("lna_pex", _lna.netlist(c, _lna.PORTS, block_text), c))
    return rows, soa, {"corners": per}


#: devices-only vs schematic at typical (dB, mA): the devices-only form differs from the schematic only in device
#: parameters as drawn (e.g. XCDD drawn as two 40 x 80 um MIM caps: the kit's MIM.g area limit)
PL = PostLayout("lna", TOP, _measure, {"gain": 0.1, "nf": 0.05, "s11": 0.5, "s22": 0.5, "idd": 0.05})
LAYOUT = PL.layout_dir


def layout_files():
    return PL.layout_files()


def extracted(devices_only: bool = False):
    return PL.extracted(devices_only)


def prove_devices_only(c: Corner | None = None) -> dict:
    return PL.prove_devices_only(c)


def run(corners: list[Corner], short: bool = True) -> dict:
    return PL.run(corners)
