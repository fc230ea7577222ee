"""The Gilbert mixer after extraction (otrex.benches.postlayout): the mixer benches of otrex.benches.mixer
(conversion gain, current, LO feedthrough under the quad's mismatch Monte Carlo) on the netlist extracted from
build/layout/mixer (make layout). `python -m otrex.benches --only mixer_pex` -> mixer_pex.json."""
from __future__ import annotations

from ..corners import Corner
from . import mixer as _mixer
from .postlayout import PostLayout

TOP = "otrex_mixer"


def _measure(corners: list[Corner], block_text: str | None, with_soa: bool, mc_runs: int | None = None):
    runs = (_mixer.MC_SHORT if with_soa else 0) if mc_runs is None else mc_runs
    ms = _mixer.measure_many(corners, mc_runs=runs, block_text=block_text, with_soa=with_soa,
                             tag="mixpex" if block_text else "mix")
    rows, soa = [], []
    for m in ms:
        rows += _mixer.rows_of(m)
        if with_soa:
            soa.append(m["soa"])
    return rows, soa, {"mc_runs_per_corner": runs,
                       "per_corner": {m["corner"]: m["nominal"] for m in ms}}


#: devices-only vs schematic at typical, nominal (no Monte Carlo): dB, dBm, mA
PL = PostLayout("mixer", TOP, _measure, {"conv_gain": 0.1, "lo_to_rf": 1.0, "lo_to_if": 1.0, "idd": 0.02})


def run(corners: list[Corner], short: bool = True) -> dict:
    return PL.run(corners)
