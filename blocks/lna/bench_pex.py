"""The LNA after extraction (otrex.benches.postlayout): the LNA benches of otrex.benches.lna on the netlist
extracted from build/layout/lna (make layout). `python -m otrex.benches --only lna_pex` -> lna_pex.json."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from functools import partial

from .. import spice
from ..corners import Corner
from . import lna as _lna
from . import soa_entry
from .postlayout import PostLayout

TOP = "otrex_lna"


def _one(c: Corner, block_text: str | None, spacings=None, powers=None):
    """All LNA rows at one corner; if only the two-tone transient cannot find its operating point, or its points
    are off the 1:1 / 3:1 lines (no IIP3 can be extrapolated: an input that is not stable, a product at the floor),
    the other rows stand and iip3 is NaN with the reason (the spec check fails it: not measured is not a pass); if no
    operating point is found at all, every row is NaN."""
    try:
        return _lna.measure(c, block_text=block_text, spacings=spacings, powers=powers,
                            iip3_strict=block_text is None)
    except spice.SpiceError as e:
        if block_text is None:
            raise
        if "lna_tt_" not in str(e):
            # no operating point for the extracted netlist at this corner: every row is NaN with the reason - the
            # spec check fails them ('not a number'): a failed convergence is a failure, never a pass
            names = ("gain", "nf", "s11", "idd", "s22", "s12", "k_min", "mu_min", "iip3")
            return ([{"name": n, "corner": c.name, "value": float("nan")} for n in names],
                    {"nf_sp_f0": float("nan"), "gain_f0": float("nan"), "iip3_error": str(e)[:300]})
        sp = _lna.sp_run(c, block_text=block_text)
        rows = [{"name": n, "corner": c.name, "value": sp[n]}
                for n in ("gain", "nf", "s11", "idd", "s22", "s12", "k_min", "mu_min")]
        rows.append({"name": "iip3", "corner": c.name, "value": float("nan")})
        return rows, {"nf_sp_f0": sp["nf_f0"], "gain_f0": sp["gain_f0"], "iip3_error": str(e)[:300],
                      "nf_sp_f0_circuit_t": sp["nf_f0_circuit_t"], "nf_max_circuit_t": sp["nf_circuit_t"]}


def _measure(corners: list[Corner], block_text: str | None, with_soa: bool, spacings=None, powers=None):
    with ThreadPoolExecutor(max(1, len(corners))) as ex:   # otrex.spice.slots() bounds ngspice runs
        measured = list(ex.map(lambda c: _one(c, block_text, spacings, powers), corners))
    rows, soa, per = [], [], {}
    for c, (r, info) in zip(corners, measured):
        rows += r
        # NF referred to T0 = 290 K (the rows); ngspice's circuit-temperature figures beside them
        per[c.name] = {"nf_f0": info["nf_sp_f0"], "gain_f0": info["gain_f0"],
                       "nf_f0_circuit_t": info.get("nf_sp_f0_circuit_t"), "nf_max_circuit_t": info.get("nf_max_circuit_t")}
        if info.get("iip3_error"):
            per[c.name]["iip3_error"] = info["iip3_error"]
        if info.get("two_tone"):   # both IM3 products per spacing, the input time constant and the settling
            per[c.name]["two_tone"] = info["two_tone"]
        if with_soa:
            try:
                soa.append(soa_entry("lna_pex", _lna.netlist(c, _lna.PORTS, block_text), c))
            except spice.SpiceError as e:   # not simulated: the SOA verdict fails
                soa.append({"corner": c.name, "pass": False, "worst": f"not simulated: {str(e)[:200]}"})
    return rows, soa, {"corners": per}


#: devices-only vs schematic at typical (dB, mA): the devices-only form differs from the schematic only in device
#: parameters as drawn (e.g. XCDD drawn as two 40 x 80 um MIM caps: the kit's MIM.g area limit)
def _across(text: str):
    """The gain change over supply and temperature (typical process) on the extracted netlist."""
    row, g = _lna.gain_change(text)
    return [row], {"gain_f0_supply_temperature": g}


#: rows the devices-only proof compares (|extracted - schematic| allowed)
PROOF_TOLERANCE = {"gain": 0.1, "nf": 0.05, "s11": 0.5, "s22": 0.5, "idd": 0.05}


def _proof_measure(corners: list[Corner], block_text: str | None, with_soa: bool):
    """The proof's rows (PROOF_TOLERANCE) from the S-parameter bench alone: the proof compares no IIP3, and the
    two-tone transients (N_TAU input time constants + a 100 ns window at 5 ps, two or three powers) are most of the LNA
    bench's time - run twice more at typical they would add ~3 CPU-minutes to every extraction."""
    rows = []
    for c in corners:
        sp = _lna.sp_run(c, block_text=block_text)
        rows += [{"name": n, "corner": c.name, "value": sp[n]} for n in PROOF_TOLERANCE]
    return rows, [], {}


PL = PostLayout("lna", TOP, _measure, PROOF_TOLERANCE, _across, proof_measure=_proof_measure)
LAYOUT = PL.layout_dir


def layout_files():
    return PL.layout_files()


def extracted(devices_only: bool = False):
    return PL.extracted(devices_only)


def prove_devices_only(c: Corner | None = None) -> dict:
    return PL.prove_devices_only(c)


def run(corners: list[Corner], short: bool = True, corner_set: str | None = None) -> dict:
    """The extracted LNA at `corners`; IIP3 in the two-tone form of the corner set (the datasheet form at long: its
    spacings and input powers)."""
    return replace(PL, measure=partial(_measure, spacings=_lna.two_tone_form(corner_set),
                                       powers=_lna.tone_powers(corner_set))).run(corners)
