"""Bench of the bias block (blocks/bias): LNA bias current and its drift, start-up, supply current, SOA, Monte Carlo.

Deck body: blocks/bias/tb_bias.spice (the block plus emulated loads: the LNA input device 4 x npn13G2 Nx=10 fed
from vbl through one 5 kOhm rppd, the LNA cascode device on vcas, the mixer RF pair on vbm). "LNA bias current" is
-i(VCL), the collector current of that emulated input device.

Rows (spec/spec.toml, block "bias"):
  drift   (across)  worst |I - I_typ| / I_typ in % over typ process x vdd {1.6, 1.8, 2.0} x temp {-40, 27, 125}
                    (I_typ = typ process, 1.8 V, 27 C); wcs/bcs process corners are reported in extra.
  startup (each)    1 when the cell reaches its DC current (LNA current and vref within 5 %) after a 1 ms ramp, after
                    a 10 ns ramp and from forced zero-current initial conditions (.ic) with the supply already up;
                    0 otherwise.
  idd     (each)    mA drawn from vdd by the cell alone (the emulated loads have their own sources).
Monte Carlo (typ corner, kit *_mismatch sections, seeds 1..N): spread and +-10 % yield of the LNA current and of
vref, in extra.

The functions take an optional `block` (netlist text of the block) so that tests can run planted faults.
"""
from __future__ import annotations

import json
import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import BLOCKS, BUILD, REPORTS
from .. import corners as _corners
from .. import runs as _runs
from .. import spice
from ..corners import Corner
from ..spec import kinds as _kinds, worst
from . import include, soa_entry, variant_tag, write_variant

BLOCK_DIR = BLOCKS / "bias"
TB = BLOCK_DIR / "tb_bias.spice"
#: the mixer RF pair on vbm (shared with the LNA bench)
TB_VBM = BLOCK_DIR / "tb_load_vbm.spice"
FAULT_DIR = BUILD / "bias_blocks"

#: LNA input-device current the replica is designed for (reports/sizing.json i_c), mA
def target_ilna_ma() -> float:
    try:
        return 1e3 * float(json.loads((REPORTS / "sizing.json").read_text())["i_c"])
    except (OSError, KeyError, ValueError):
        return 3.9


#: start-up pass mark: final value within this fraction of the DC operating point
STARTUP_TOL = 0.05
#: Monte Carlo runs
MC_SHORT, MC_LONG = 20, 200
#: node voltages of the zero-current state forced by .ic ('vdd' = the supply); every self-biased node of the cell
ZERO_STATE = {"xb.na": "vdd", "xb.pc": "vdd", "xb.n1": 0.0, "xb.e2": 0.0, "xb.c2": 0.0, "xb.xb": 0.0,
              "xb.xc": 0.0, "vref": 0.0, "xb.cr": 0.0, "xb.cm": 0.0, "vbl": 0.0, "vbm": 0.0}

#: the sense of each row's worst (spec/spec.toml kind): drift (max) takes the greatest deviation over its grid,
#: startup (min) the least verdict over its start-up kinds - every reduction of a row here goes through
#: otrex.spec.worst with it
KIND = _kinds("bias")

OP_VECTORS = ["i(vcl)", "i(vdd)", "v(vref)", "v(vbl)", "v(vcas)", "v(vbm)", "v(ec)", "i(vcm)"]


def _tag(text: str | None) -> str:
    return variant_tag(text, "_f")


def no_selfheat(text: str) -> str:
    """The same netlist with the npn13G2 self-heating switched off (selft=0 on every npn13G2 instance)."""
    return re.sub(r"(?m)^(X\S+ .*\bnpn13G2\b.*)$", r"\1 selft=0", text)


def netlist(block: str | None = None, selfheat: bool = True) -> str:
    """Bench netlist: the block (the repository file, or `block` text written to build/) and tb_bias.spice.
    selfheat=False switches the npn13G2 self-heating off everywhere (start-up retries only, see startup_jobs)."""
    tb = TB.read_text() + "\n" + TB_VBM.read_text()
    if block is None and selfheat:
        return include("bias") + "\n" + tb
    text = BLOCK_DIR.joinpath("bias.spice").read_text() if block is None else block
    if not selfheat:
        text, tb = no_selfheat(text), no_selfheat(tb)
    return f".include {write_variant(FAULT_DIR, 'bias', text)}\n" + tb


def _with_supply(net: str, source: str) -> str:
    new, n = re.subn(r"(?m)^VDD vdd 0 .*$", f"VDD vdd 0 {source}", net)
    if n != 1:
        raise ValueError("tb_bias.spice must hold exactly one 'VDD vdd 0 ...' line")
    return new


def _typ_grid(process: str = "typ") -> list[Corner]:
    t = _corners._table()["sets"]
    return [_corners.get(f"{process}_{v:.1f}V_{temp}C") for v in t["long_vdd"] for temp in t["long_temp"]]


# ---------------------------------------------------------------------------------------------- DC points
def dc_job(corner: Corner, block: str | None = None, idx: int = 0) -> dict:
    return dict(name=f"bias_op_{corner.name}_{idx}{_tag(block)}", netlist=netlist(block),
                control="op\nwrite op.raw " + " ".join(OP_VECTORS), corner=corner, expect={"op": OP_VECTORS})


def dc_values(res: spice.Result) -> dict:
    g = lambda n: float(res.vec("op", n)[0])  # noqa: E731
    return {"ilna_ma": -1e3 * g("i(vcl)"), "idd_ma": -1e3 * g("i(vdd)"), "vref": g("v(vref)"), "vbl": g("v(vbl)"),
            "vcas": g("v(vcas)"), "vbm": g("v(vbm)"), "vce1": g("v(ec)"), "imix_ma": -1e3 * g("i(vcm)")}


def dc_points(cs: list[Corner], block: str | None = None) -> dict:
    jobs = [dc_job(c, block, i) for i, c in enumerate(cs)]
    return {c.name: dc_values(r) for c, r in zip(cs, spice.run_many(jobs))}


def deviations_pct(points: dict, grid: list[Corner], i_ref: float) -> list[float]:
    """|I - i_ref| / i_ref in % of the LNA current at each point of the grid."""
    return [abs(points[c.name]["ilna_ma"] / i_ref - 1) * 100 for c in grid]


def drift(points: dict, grid: list[Corner], ref: str) -> float:
    """The drift row: the worst (KIND["drift"]: greatest) |I - I_ref| / I_ref in % over the grid, I_ref at `ref`."""
    return worst(deviations_pct(points, grid, points[ref]["ilna_ma"]), KIND["drift"])


# ---------------------------------------------------------------------------------------------- start-up
#: Transient attempts, in order. The kit's npn13G2 (VBIC with self-heating) makes ngspice 45 stop with "timestep too
#: small" on some of these large-signal start-ups (its thermal node receives NaN, "The temperature limiting function
#: received NaN"; a lone npn13G2 at zero bias prints the same note). A run that fails numerically is repeated with the
#: self-heating off (selft=0, thermal time constants play no part in whether the cell starts), then also with gear
#: integration, then with a finer time step (10 x, then 100 x). Each attempt is judged against the DC point of its
#: own deck (`op` in the same control block), so the comparison is like for like. If every attempt fails, start-up = 0.
#: The 100 x rung (max step 50 ns on the 1 ms ramp): at -40 C the slow ramp crosses the cell's minimum supply near
#: 1.29 V, where the CTAT loop snaps on (xc from ~0.6 V to the supply in < 1 us, the core with it); with the follower
#: rail vdf (issue 13) the 10 x rung also stopped there at wcs 1.6 V -40 C (the earlier cell's first three rungs
#: stopped at the same knee there). With the 100 x rung alone, all nine -40 C corners of the long set complete and pass,
#: on both cells. A cell that does not start still fails: the run completes and ends at zero current.
ATTEMPTS = [("kit", True, "", 1), ("no_selfheat", False, "", 1), ("no_selfheat_gear", False, ".option method=gear", 1),
            ("no_selfheat_fine", False, "", 10), ("no_selfheat_finer", False, "", 100)]
STARTUP_KINDS = ("slow", "fast", "zero")


def _startup_job(corner: Corner, kind: str, block: str | None, idx: int, attempt: tuple) -> dict:
    label, selfheat, opt, fine = attempt
    net = netlist(block, selfheat)
    vdd = corner.vdd
    if kind == "slow":
        net = _with_supply(net, f"dc {vdd} pwl(0 0 1m {vdd})")
        tran = f"tran {1 / fine:g}u 1.2m 0 {5 / fine:g}u"
    elif kind == "fast":
        net = _with_supply(net, f"dc {vdd} pwl(0 0 10n {vdd})")
        tran = f"tran {20 / fine:g}n 6u"
    else:  # supply already up, every self-biased node forced to the zero-current state
        net += "\n.ic " + " ".join(f"v({n})={vdd if v == 'vdd' else v}" for n, v in ZERO_STATE.items())
        tran = f"tran {20 / fine:g}n 6u"
    vecs = "i(vcl) v(vref)"
    return dict(name=f"bias_st_{corner.name}_{idx}_{kind}_{label}{_tag(block)}", netlist=net + "\n" + opt,
                control=f"op\nwrite dc.raw {vecs} v(vdd)\n{tran}\nwrite st.raw {vecs} v(vdd)", corner=corner,
                expect={"dc": ["i(vcl)", "v(vref)"], "st": ["i(vcl)", "v(vref)"]}, allow_soa_warnings=True)


def _judge(kind: str, r: spice.Result, label: str, ref: dict) -> dict:
    """Pass when the run ends within STARTUP_TOL of the bench's DC point `ref` (LNA current and vref) and of its own
    deck's DC point, and `ref` itself is an on-state (LNA current within +-50 % of the design target)."""
    i_dc, v_dc = -1e3 * float(r.vec("dc", "i(vcl)")[0]), float(r.vec("dc", "v(vref)")[0])
    i = -1e3 * r.vec("st", "i(vcl)")
    v = r.vec("st", "v(vref)")
    ei, ev = i[-1] / ref["ilna_ma"] - 1, v[-1] / ref["vref"] - 1
    ei_own, ev_own = i[-1] / i_dc - 1, v[-1] / v_dc - 1
    ref_on = abs(ref["ilna_ma"] / target_ilna_ma() - 1) < 0.5
    ok = ref_on and max(abs(ei), abs(ev), abs(ei_own), abs(ev_own)) < STARTUP_TOL
    d = {"attempt": label, "ilna_ref_ma": ref["ilna_ma"], "vref_ref": ref["vref"], "ref_is_on_state": ref_on,
         "ilna_dc_ma": i_dc, "vref_dc": v_dc, "ilna_end_ma": float(i[-1]), "vref_end": float(v[-1]),
         "err_ilna_pct": 100 * ei, "err_vref_pct": 100 * ev, "ilna_peak_ma": float(i.max()),
         "vref_peak": float(v.max()), "soa_warnings": len(r.soa_warnings),
         "soa_first": r.soa_warnings[0] if r.soa_warnings else ""}
    if kind == "zero":  # the forced state must really be the zero-current state at t = 0
        d["ilna_t0_ma"] = float(i[0])
        d["zero_forced"] = bool(abs(i[0]) < 0.01 * i_dc)
        ok = ok and d["zero_forced"]
    d["pass"] = bool(ok)
    return d


def startup(cs: list[Corner], dcs: dict, block: str | None = None) -> dict:
    """{corner: {"pass": 1/0/NaN, "slow": {...}, "fast": {...}, "zero": {...}}} - every (corner, kind) retried
    through ATTEMPTS until a run completes; NaN when some kind's every attempt failed to run (its entry: "crashed")."""
    todo = [(i, c, k) for i, c in enumerate(cs) for k in STARTUP_KINDS]
    done: dict = {}
    tried: dict = {}
    for att in ATTEMPTS:
        if not todo:
            break
        jobs = [_startup_job(c, k, block, i, att) for i, c, k in todo]

        def one(j):
            try:
                return spice.run(**j)
            except spice.SpiceError as e:
                return e
        with ThreadPoolExecutor(max(1, min(len(jobs), _runs.cores()))) as ex:
            res = list(ex.map(one, jobs))
        left = []
        for (i, c, k), r in zip(todo, res):
            tried.setdefault((c.name, k), []).append(att[0])
            if isinstance(r, Exception):
                left.append((i, c, k))
                done[(c.name, k)] = {"attempt": att[0], "pass": False, "error": str(r)[-300:]}
            else:
                done[(c.name, k)] = _judge(k, r, att[0], dcs[c.name])
        todo = left
    out = {}
    for c in cs:
        e = {}
        for k in STARTUP_KINDS:
            d = done[(c.name, k)]
            d["attempts_tried"] = tried[(c.name, k)]
            d["crashed"] = "error" in d       # every attempt's deck failed: no start-up was simulated at all
            e[k] = d
        e["pass"] = startup_verdict(e)
        out[c.name] = e
    return out


def startup_verdict(entry: dict) -> float:
    """The startup row at one corner from its kinds' results ({kind: {"pass", "crashed"}} for every STARTUP_KINDS):
    the worst (KIND["startup"]: least) of 1 (started) / 0 (did not) over the kinds - the cell must start on every
    one. A kind that no deck completed is no result: NaN (which the spec check fails as such), never a 0 that reads
    as "simulated, and the cell did not start" (a planted fault would count a crash as caught)."""
    return float(worst([math.nan if entry[k]["crashed"] else float(bool(entry[k]["pass"])) for k in STARTUP_KINDS],
                       KIND["startup"]))


# ---------------------------------------------------------------------------------------------- port loading
#: extra DC loads (A, drawn from the port to ground) for the output-impedance check at typ
LOADS = {"vref_1uA": ("vref", 1e-6), "vbl_10uA": ("vbl", 10e-6), "vcas_src_20uA": ("vcas", 20e-6),
         "vcas_sink_20uA": ("vcas", -20e-6), "vbm_10uA": ("vbm", 10e-6)}


def port_loading(corner: Corner | None = None, block: str | None = None) -> dict:
    """Change of each port voltage (mV) and of the LNA current (%) under an extra DC load on that port."""
    corner = corner or _corners.get("typ")
    vec = "v(vref) v(vbl) v(vcas) v(vbm) i(vcl)"
    net = netlist(block) + "\n" + "\n".join(f"IL_{k} {port} 0 dc 0" for k, (port, _) in LOADS.items())
    ctl = [f"op\nwrite l_nom.raw {vec}"]
    for k, (_, amp) in LOADS.items():
        ctl.append(f"alter il_{k.lower()} dc={amp:g}\nop\nwrite l_{k.lower()}.raw {vec}\nalter il_{k.lower()} dc=0")
    r = spice.run(f"bias_loads_{corner.name}{_tag(block)}", net, "\n".join(ctl), corner,
                  expect={"l_nom": ["v(vref)"], **{f"l_{k.lower()}": ["v(vref)"] for k in LOADS}})
    g = lambda raw, n: float(r.vec(raw, n)[0])  # noqa: E731
    out = {}
    for k, (port, amp) in LOADS.items():
        raw = f"l_{k.lower()}"
        out[k] = {"dv_mv": 1e3 * (g(raw, f"v({port})") - g("l_nom", f"v({port})")),
                  "r_out_ohm": (g("l_nom", f"v({port})") - g(raw, f"v({port})")) / amp,
                  "d_ilna_pct": 100 * (g(raw, "i(vcl)") / g("l_nom", "i(vcl)") - 1)}
    return out


# ---------------------------------------------------------------------------------------------- Monte Carlo
def monte_carlo(n: int, corner: Corner | None = None, block: str | None = None, seed0: int = 1) -> dict:
    """n mismatch draws (seeds seed0 .. seed0+n-1) at one corner: LNA current and vref of every run."""
    corner = corner or _corners.get("typ")
    body = "op\nlet mc_il = -i(vcl)\nlet mc_vr = v(vref)\necho MCROW $&k $&mc_il $&mc_vr"
    ctl = spice.mc_control(n, seed0, body, "op\nwrite mcnom.raw i(vcl)")
    r = spice.run(f"bias_mc_{corner.name}_{n}{_tag(block)}", netlist(block), ctl, corner, mismatch=True,
                  expect={"mcnom": ["i(vcl)"]})
    a = spice.mc_echoes(r, "MCROW", n)
    il, vr = 1e3 * a[:, 0], a[:, 1]
    return {"n": n, "seeds": [seed0, seed0 + n - 1], "ilna_ma": il.tolist(), "vref": vr.tolist()}


def _drift_limit() -> float:
    """The bias drift row's limit in % (spec/spec.toml)."""
    from ..spec import limit
    return limit("bias", "drift")


def mc_summary(mc: dict, ilna_nom: float, vref_nom: float) -> dict:
    il, vr = np.array(mc["ilna_ma"]), np.array(mc["vref"])
    return {"n": mc["n"], "seeds": mc["seeds"],
            "ilna_mean_ma": float(il.mean()), "ilna_sigma_pct": float(100 * il.std(ddof=1) / il.mean()),
            "ilna_min_ma": float(il.min()), "ilna_max_ma": float(il.max()),
            "ilna_yield_drift_limit": float(np.mean(np.abs(il / ilna_nom - 1) <= _drift_limit() / 100)),
            "vref_mean": float(vr.mean()), "vref_sigma_mv": float(1e3 * vr.std(ddof=1)),
            "vref_min": float(vr.min()), "vref_max": float(vr.max()),
            "vref_yield_drift_limit": float(np.mean(np.abs(vr / vref_nom - 1) <= _drift_limit() / 100)),
            "vref_yield_1pct": float(np.mean(np.abs(vr / vref_nom - 1) <= 0.01)),
            "nominal": {"ilna_ma": ilna_nom, "vref": vref_nom}}


# ---------------------------------------------------------------------------------------------- the bench
def run(corners: list[Corner], short: bool, block: str | None = None, monte_carlo_runs: int | None = None) -> dict:
    grid = _typ_grid("typ")
    proc_grids = {p: _typ_grid(p) for p in ("wcs", "bcs")}
    want = {c.name: c for c in list(corners) + grid + [c for g in proc_grids.values() for c in g]}
    pts = dc_points(list(want.values()), block)
    ref = "typ_1.8V_27C"
    i_typ = pts[ref]["ilna_ma"]

    rows = [{"name": "drift", "corner": "across", "value": drift(pts, grid, ref)}]
    st = startup(corners, pts, block)
    soa = [soa_entry(f"bias{_tag(block)}", netlist(block), c) for c in corners]
    for c in corners:
        rows.append({"name": "startup", "corner": c.name, "value": float(st[c.name]["pass"])})
        rows.append({"name": "idd", "corner": c.name, "value": pts[c.name]["idd_ma"]})

    n_mc = monte_carlo_runs if monte_carlo_runs is not None else (MC_SHORT if short else MC_LONG)
    typ = _corners.get("typ")
    mc = mc_summary(monte_carlo(n_mc, typ, block), pts.get("typ", pts[ref])["ilna_ma"],
                    pts.get("typ", pts[ref])["vref"]) if n_mc else {}

    target = target_ilna_ma()
    extra = {
        "ilna_typ_ma": i_typ,
        "ilna_target_ma": target,
        "ilna_error_vs_target_pct": 100 * (i_typ / target - 1),
        "drift_grid": {c.name: pts[c.name]["ilna_ma"] for c in grid},
        "drift_pct_by_process": {p: worst(deviations_pct(pts, g, i_typ), KIND["drift"])
                                 for p, g in {"typ": grid, **proc_grids}.items()},
        "drift_pct_within_process": {p: drift(pts, g, f"{p}_1.8V_27C") for p, g in {"typ": grid, **proc_grids}.items()},
        "vref_range": [min(p["vref"] for p in pts.values()), max(p["vref"] for p in pts.values())],
        "dc": pts,
        "startup": st,
        "monte_carlo": mc,
        "port_loading_typ": port_loading(typ, block),
    }
    return {"rows": rows, "soa": soa, "extra": extra}


# ---------------------------------------------------------------------------------------------- nodesets
_NODESETS: dict = {}
_NODESET_LOCK = threading.Lock()


def nodeset(corner: Corner, inst: str, ports: str = "") -> str:
    """`_nodeset` cached per corner and instance path (the LNA bench: xbias; the chain: xfe.xbias with ports "xfe."):
    benches run decks from threads, and each corner's start is computed once."""
    with _NODESET_LOCK:
        key = (corner, inst, ports)
        if key not in _NODESETS:
            _NODESETS[key] = _nodeset(corner, inst, ports)
        return _NODESETS[key]


def _nodeset(corner: Corner, inst: str, ports: str = "") -> str:
    """`.nodeset` of every node of the bias cell (instance name `inst` in the caller's bench) and of its ports, from
    the cell's own operating point on tb_bias at that corner. A self-biased cell inside a larger bench (LNA, chain)
    can fail ngspice's operating-point search (gmin and source stepping both fail at 2.0 V / 125 C); a start from
    the cell's own solution removes that. It sets the start only: the final point is the bench's own solution.
    `ports` is the path prefix of the nets on the cell's ports (e.g. "xfe." when the cell sits in the front end)."""
    j = dc_job(corner, idx=99)
    j.update(name=f"bias_nodeset_{corner.name}", control="op\nwrite op.raw all", expect={"op": ["v(vbl)"]})
    r = spice.run(**j)
    sets = []
    for k, v in r.plots["op"].items():
        m = re.fullmatch(r"v\(xb\.([a-z0-9_]+)\)", k)
        if m:
            sets.append(f"v({inst}.{m.group(1)})={float(v[0].real):.6g}")
    for port in ("vbl", "vcas", "vbm", "vref"):
        sets.append(f"v({ports}{port})={float(r.vec('op', f'v({port})')[0].real):.6g}")
    if len(sets) < 10:
        raise spice.SpiceError(f"{r.deck}: only {len(sets)} bias-cell nodes found for the nodeset")
    return ".nodeset " + " ".join(sets)
