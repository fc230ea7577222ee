"""LO-buffer bench (blocks/lobuf): differential swing, duty error, supply current, SOA (DC and transient peaks),
duty-error Monte Carlo, regulator loop gain.

Deck bodies: blocks/lobuf/tb_lobuf.spice (50-ohm LO source at 0 dBm available, ideal vref = 1.2 V, emulated mixer
load 2 x (cap_cmim 14x14 um ~0.30 pF in series into 60 fF || 2 kohm to 1.5 V) per output) and
blocks/lobuf/tb_lobuf_loop.spice (regulator with its loop broken at the feedback input).

The transient starts from the DC operating point with the LO on from t = 0: the regulator sees the step from the
buffer's DC current (~1 mA) to its running current (~2-3 mA) and settles in 30-70 ns (loop 15-50 MHz). The deck
runs T_STOP and measures over the last T_WIN; the settling of VDD_LO is checked (drift between two windows) and a
bench that has not settled raises instead of reporting a number.

Definitions (blocks/lobuf/README.md):
  swing      = the least over the window's LO periods of (max - min) of v(lop) - v(lon)      [Vpp differential]
               (the row's worst, otrex.spec.worst with its kind: every cycle must drive the mixer's quad)
  duty_error = |mean high time / mean period of v(lop) - v(lon) (zero crossings) - 50 %|      [%]
               (the duty cycle of the periodic wave: the average over the window's periods, not a worst-of; the
               cycle-to-cycle spread of the periods is reported as jitter_pp)
  idd        = mean current from vdd over an integer number of LO periods (buffer + regulator) [mA]
  SOA        = otrex.soa DC check at the corner, plus the transient peak of |Vgs|, |Vds|, |Vgd| of every sg13_lv
               device of the block over the whole transient (start-up included) against 1.65 V.
The Monte Carlo figures in extra (least swing, worst duty error, most idd over the draws) are the rows' worst ends,
through otrex.spec.worst with each row's kind.
"""
from __future__ import annotations

import re

import numpy as np

from .. import BLOCKS, BUILD
from .. import soa as _soa
from ..spec import kinds as _kinds, limit as _spec_limit, worst
from .. import spice
from ..corners import Corner, get as get_corner
from . import include, include_variant, soa_entry

BLOCK = BLOCKS / "lobuf" / "lobuf.spice"
TB = BLOCKS / "lobuf" / "tb_lobuf.spice"
TB_LOOP = BLOCKS / "lobuf" / "tb_lobuf_loop.spice"
F_LO = 4.5e9
F_BAND = (4.2e9, 4.8e9)
VEMF_0DBM = 0.632          # V amplitude: 0 dBm available from 50 ohm (0.316 V across a matched load)
T_STEP = 5e-12             # maximum time step (44 points per LO period; 2 ps gives the same figures to 5 mV/0.01 %)
T_STOP = 70e-9             # corner runs: VDD_LO settles in ~25 ns (typ) ... ~55 ns (wcs_lv_hot)
T_STOP_MC = 40e-9          # Monte Carlo at typ (settles in ~25 ns)
T_WIN = 5e-9               # measurement window (22 LO periods)
MIN_SWITCH = 0.05          # V: below this differential swing the output is not switching (crossings are noise)
SETTLE_TOL = 5e-3          # V: VDD_LO drift between [T-15n, T-10n] and the window must stay below this
MC_SHORT, MC_LONG = 20, 200
SEED0 = 4500
#: the duty-error limit in force (spec/spec.toml), for the Monte Carlo yield in extra; the spec check reads the same row
LIMIT_DUTY = _spec_limit("lobuf", "duty_error")
#: the sense of each row's worst (spec/spec.toml kind): swing (min) the least, duty_error and idd (max) the greatest
KIND = _kinds("lobuf")
LV_VMAX = _soa.limits()["mos_lv_vmax"]
HV_VMAX = 3.3              # sg13_hv nominal (thick oxide): stated in extra, not part of otrex.soa

PORTS = ("loin", "lop", "lon", "vdd", "vss", "vref")   # port order of .subckt otrex_lobuf


# ------------------------------------------------------------------------------------------------ netlists
def block_text() -> str:
    return BLOCK.read_text()


def block_include(text: str | None) -> str:
    """`.include` of the block; a modified block (planted faults) is written to build/ under its hash."""
    return include_variant("lobuf", text)


def tb_netlist(text: str | None = None, flo: float = F_LO, vemf: float = VEMF_0DBM) -> str:
    tb = TB.read_text()
    tb, n = re.subn(r"(?m)^\.param flo=\S+ vemf=\S+$", f".param flo={flo:.6g} vemf={vemf:.6g}", tb)
    if n != 1:
        raise ValueError(f"{TB}: expected one '.param flo=... vemf=...' line")
    return block_include(text) + "\n" + tb


def _subckt(text: str, name: str) -> list[str]:
    lines, inside = [], False
    for ln in text.splitlines():
        s = ln.strip()
        if s.lower().startswith(".subckt") and s.split()[1].lower() == name:
            inside = True
            continue
        if inside and s.lower().startswith(".ends"):
            break
        if inside and s and not s.startswith("*"):
            lines.append(s)
    return lines


def _vec(node: str, prefix: str = "xdut") -> str:
    n = node.lower()
    return f"v({n})" if n in PORTS else f"v({prefix}.{n})"


def lv_devices(text: str) -> list[tuple[str, list[str]]]:
    """(instance, [d, g, s, b] vector names) of every sg13_lv MOS of otrex_lobuf (the regulator has none)."""
    out = []
    for name in ("otrex_lobuf", "otrex_lobuf_ldo"):
        for ln in _subckt(text, name):
            tok = ln.split()
            if tok[0].upper().startswith("X") and len(tok) > 5 and tok[5].lower().startswith("sg13_lv_"):
                pre = "xdut" if name == "otrex_lobuf" else "xdut.xldo"
                if name == "otrex_lobuf_ldo":
                    raise ValueError("sg13_lv device inside the regulator: it would see vdd")
                out.append((tok[0], [_vec(t, pre) for t in tok[1:5]]))
    return out


def hv_nodes(text: str) -> list[tuple[str, list[str]]]:
    """(instance, [d, g, s, b] vector names) of the regulator's sg13_hv devices."""
    ports = ["vdd", "vss", "vref", "vlo", "fb"]
    bench = {"vdd": "v(vdd)", "vss": "v(vss)", "vref": "v(vref)", "vlo": "v(xdut.vlo)", "fb": "v(xdut.vlo)"}
    out = []
    for ln in _subckt(text, "otrex_lobuf_ldo"):
        tok = ln.split()
        if tok[0].upper().startswith("X") and len(tok) > 5 and tok[5].lower().startswith("sg13_hv_"):
            out.append((tok[0], [bench[t.lower()] if t.lower() in ports else f"v(xdut.xldo.{t.lower()})"
                                 for t in tok[1:5]]))
    return out


# ------------------------------------------------------------------------------------------------ analysis
def crossings(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Interpolated rising and falling zero crossings of v(t)."""
    s = np.signbit(v)
    i = np.where(s[:-1] != s[1:])[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    up = v[i + 1] > v[i]
    return tc[up], tc[~up]


def measure_window(t: np.ndarray, d: np.ndarray, idd: np.ndarray | None = None) -> dict:
    """swing / duty / period (and mean current) of the differential output d(t) over whole periods."""
    up, dn = crossings(t, d)
    span = t[-1] - t[0]
    expect = span * F_LO
    highs = []
    ok = len(up) >= 0.8 * expect and len(dn) >= 0.8 * expect and np.ptp(d) > MIN_SWITCH
    if ok:
        for a, b in zip(up[:-1], up[1:]):
            f = dn[(dn > a) & (dn < b)]
            if len(f) != 1:       # glitching: more than two zero crossings in a period
                ok = False
                break
            highs.append(f[0] - a)
    if not ok:
        # the output does not switch cleanly at the LO rate: no duty cycle to speak of -> worst value (50 %)
        out = {"swing": float(np.ptp(d)), "duty": float("nan"), "duty_error": 50.0, "period": float("nan"),
               "freq": float("nan"), "jitter_pp": float("nan"), "switching": False,
               "crossings": [len(up), len(dn)]}
        if idd is not None:
            out["idd"] = float(np.trapezoid(idd, t) / span)  # whole window
        return out
    per = np.diff(up)
    period = float(np.mean(per))
    duty = 100.0 * float(np.mean(highs)) / period
    swings = []
    for a, b in zip(up[:-1], up[1:]):
        m = (t >= a) & (t <= b)
        swings.append(d[m].max() - d[m].min())
    out = {"swing": worst(swings, KIND["swing"]), "duty": duty, "duty_error": abs(duty - 50.0),
           "period": period, "freq": 1.0 / period, "jitter_pp": float(np.ptp(per)), "switching": True}
    if idd is not None:
        m = (t >= up[0]) & (t <= up[-1])
        out["idd"] = float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]))
    return out


def _peak_pairs(res: spice.Result, raw: str, devices, vmax: float) -> dict:
    worst = {"value": 0.0, "device": "", "quantity": "", "failures": []}
    for inst, (d, g, s, b) in devices:
        vd, vg, vs, vb = (res.vec(raw, n) for n in (d, g, s, b))
        for q, x in _soa.mos_pairs(vd, vg, vs, vb):
            pk = float(np.max(np.abs(x)))
            if pk > worst["value"]:
                worst.update(value=pk, device=inst, quantity=q)
            if pk > vmax:
                worst["failures"].append(f"{inst} {q} transient peak {pk:.3f} V (limit {vmax})")
    return worst


def _hv_peak(res: spice.Result, raw: str, devices) -> dict:
    worst = {"value": 0.0, "device": "", "pair": ""}
    for inst, nodes in devices:
        vs = [res.vec(raw, n) for n in nodes]
        for a in range(4):
            for b in range(a + 1, 4):
                pk = float(np.max(np.abs(vs[a] - vs[b])))
                if pk > worst["value"]:
                    worst.update(value=pk, device=inst, pair="dgsb"[a] + "dgsb"[b])
    return worst


# ------------------------------------------------------------------------------------------------ decks
def tran_job(corner: Corner, name: str, text: str | None = None, flo: float = F_LO, vemf: float = VEMF_0DBM,
             t_stop: float = T_STOP) -> dict:
    t = text if text is not None else block_text()
    vecs = sorted({"v(lop)", "v(lon)", "v(xdut.vlo)", "v(xdut.xldo.gp)", "i(vdd)", "v(vdd)", "v(vss)"}
                  | {n for _, ns in lv_devices(t) for n in ns} | {n for _, ns in hv_nodes(t) for n in ns})
    ctl = f"tran {T_STEP:g} {t_stop:g} 0 {T_STEP:g}\nwrite tr.raw {' '.join(vecs)}"
    return dict(name=name, netlist=tb_netlist(text, flo, vemf), control=ctl, corner=corner,
                expect={"tr": ["v(lop)", "v(lon)", "i(vdd)", "v(xdut.vlo)"]})


def evaluate_tran(res: spice.Result, text: str | None = None, t_stop: float = T_STOP) -> dict:
    t_txt = text if text is not None else block_text()
    t = res.vec("tr", "time").real
    d = res.vec("tr", "v(lop)") - res.vec("tr", "v(lon)")
    idd = -res.vec("tr", "i(vdd)")
    vlo = res.vec("tr", "v(xdut.vlo)")
    w = t >= t_stop - T_WIN
    out = measure_window(t[w], d[w], idd[w])
    w0 = (t >= t_stop - 3 * T_WIN) & (t < t_stop - 2 * T_WIN)
    out["vdd_lo"] = float(np.mean(vlo[w]))
    out["vdd_lo_ripple_pp"] = float(np.ptp(vlo[w]))
    out["vdd_lo_drift"] = float(abs(np.mean(vlo[w]) - np.mean(vlo[w0])))
    out["gate"] = float(np.mean(res.vec("tr", "v(xdut.xldo.gp)")[w]))
    out["vdd_lo_max"] = float(np.max(vlo))
    out["lv_peak"] = _peak_pairs(res, "tr", lv_devices(t_txt), LV_VMAX)
    out["hv_peak"] = _hv_peak(res, "tr", hv_nodes(t_txt))
    return out


def loop_job(corner: Corner, name: str, iload: float, text: str | None = None) -> dict:
    tb = TB_LOOP.read_text().replace(".param iload=3e-3", f".param iload={iload:g}")
    ctl = "ac dec 40 1e3 1e10\nlet tloop = -v(vlo)/v(fb)\nwrite loop.raw tloop"
    return dict(name=name, netlist=block_include(text) + "\n" + tb, control=ctl, corner=corner,
                expect={"loop": ["tloop"]})


def evaluate_loop(res: spice.Result) -> dict:
    f = res.vec("loop", "frequency").real
    tl = res.vec("loop", "tloop")
    mag = 20 * np.log10(np.abs(tl))
    ph = np.degrees(np.unwrap(np.angle(tl)))
    below = np.where(mag < 0)[0]
    if not len(below) or mag[0] < 0:
        return {"dc_gain_db": float(mag[0]), "ugf_mhz": float("nan"), "pm_deg": float("nan")}
    k = below[0]
    # interpolate the crossing in log f
    x = np.interp(0.0, [mag[k], mag[k - 1]], [np.log10(f[k]), np.log10(f[k - 1])])
    p = np.interp(x, [np.log10(f[k - 1]), np.log10(f[k])], [ph[k - 1], ph[k]])
    # phase of T at DC is 0 (negative feedback, T defined with the minus sign); PM = 180 + phase at crossing
    return {"dc_gain_db": float(mag[0]), "ugf_mhz": float(10 ** x / 1e6), "pm_deg": float(180.0 + p - ph[0])}


def mc_job(corner: Corner, name: str, seeds: list[int], text: str | None = None,
           t_stop: float = T_STOP_MC) -> dict:
    """One deck running len(seeds) Monte Carlo transients (mismatch sections), each re-drawn by setseed."""
    vecs = "v(lop) v(lon) i(vdd) v(xdut.vlo)"
    ctl = (f"let k = 0\nwhile k < {len(seeds)}\n  let s = k + {seeds[0]}\n  setseed $&s\n  reset\n"
           f"  tran {T_STEP:g} {t_stop:g} {t_stop - 3 * T_WIN:g} {T_STEP:g}\n"
           f"  set kk = $&s\n  set fn = mc_{{$kk}}.raw\n  write $fn {vecs}\n  destroy all\n  let k = k + 1\nend")
    if seeds != list(range(seeds[0], seeds[0] + len(seeds))):
        raise ValueError("Monte Carlo seeds must be consecutive")
    return dict(name=name, netlist=tb_netlist(text), control=ctl, corner=corner, mismatch=True)


def evaluate_mc(res: spice.Result, seeds: list[int], t_stop: float = T_STOP_MC) -> list[dict]:
    out = []
    for s in seeds:
        raw = f"mc_{s}"
        if raw not in res.plots:
            raise spice.SpiceError(f"{res.deck}: Monte Carlo run {s} wrote no {raw}.raw")
        t = res.vec(raw, "time").real
        d = res.vec(raw, "v(lop)") - res.vec(raw, "v(lon)")
        vlo = res.vec(raw, "v(xdut.vlo)")
        w = t >= t_stop - T_WIN
        m = measure_window(t[w], d[w], -res.vec(raw, "i(vdd)")[w])
        w0 = t < t_stop - 2 * T_WIN
        m.update(seed=s, vdd_lo=float(np.mean(vlo[w])), vdd_lo_drift=float(abs(np.mean(vlo[w]) - np.mean(vlo[w0]))))
        out.append(m)
    return out


# ------------------------------------------------------------------------------------------------ top
def measure_corner(corner: Corner, text: str | None = None, tag: str = "lobuf") -> dict:
    """Transient figures at one corner (used by run() and by the planted-fault tests)."""
    res = spice.run(**tran_job(corner, f"{tag}_tr_{corner.name}", text))
    return evaluate_tran(res, text)


def soa_with_peaks(name: str, corner: Corner, tr: dict | None, text: str | None = None) -> dict:
    e = soa_entry(name, tb_netlist(text), corner)
    if tr is not None:
        pk = tr["lv_peak"]
        e["worst"] += f"; lv transient peak {pk['quantity']} {pk['value']:.3f} V ({pk['device']})"
        if pk["failures"]:
            e["pass"] = False
            e["failures"] = e["failures"] + pk["failures"]
        e["hv_peak"] = f"{tr['hv_peak']['value']:.3f} V ({tr['hv_peak']['device']} {tr['hv_peak']['pair']}), " \
                       f"rating {HV_VMAX} V"
    return e


def run(corners: list[Corner], short: bool = True) -> dict:
    n_mc = MC_SHORT if short else MC_LONG
    typ = get_corner("typ")
    jobs = [tran_job(c, f"lobuf_tr_{c.name}") for c in corners]
    extra_cases = [] if short else [f"{int(f / 1e6)} MHz" for f in F_BAND] + ["4500 MHz, -3 dBm"]
    if not short:
        # LO band edges at typ, and input sensitivity 3 dB below the lab source's 0 dBm
        jobs += [tran_job(typ, f"lobuf_tr_typ_{int(f / 1e6)}MHz", flo=f) for f in F_BAND]
        jobs += [tran_job(typ, "lobuf_tr_typ_m3dBm", vemf=VEMF_0DBM / 10 ** (3 / 20))]
    # Monte Carlo at typ, split into two decks (two cores)
    seeds = list(range(SEED0, SEED0 + n_mc))
    halves = [seeds[: n_mc // 2], seeds[n_mc // 2:]]
    mc_jobs = [mc_job(typ, f"lobuf_mc_{k}", h) for k, h in enumerate(halves)]
    loop_jobs = [loop_job(c, f"lobuf_loop_{c.name}_{int(i * 1e4)}", i) for c in corners for i in (1e-3, 3e-3)]
    res = spice.run_many(mc_jobs + jobs + loop_jobs)
    mc_res, tr_res, loop_res = res[:2], res[2:2 + len(jobs)], res[2 + len(jobs):]

    rows, soa, per_corner = [], [], {}
    for c, r in zip(corners, tr_res[:len(corners)]):
        m = evaluate_tran(r)
        if m["vdd_lo_drift"] > SETTLE_TOL:
            raise spice.SpiceError(f"{r.deck}: VDD_LO still moving ({m['vdd_lo_drift'] * 1e3:.1f} mV over "
                                   f"{2 * T_WIN * 1e9:.0f} ns): lengthen T_STOP")
        per_corner[c.name] = m
        rows += [{"name": "swing", "corner": c.name, "value": m["swing"]},
                 {"name": "duty_error", "corner": c.name, "value": m["duty_error"]},
                 {"name": "idd", "corner": c.name, "value": m["idd"] * 1e3}]
        soa.append(soa_with_peaks(f"lobuf_{c.name}", c, m))

    band = {}
    for lab, r in zip(extra_cases, tr_res[len(corners):]):
        m = evaluate_tran(r)
        band[lab] = {k: round(m[k], 4) for k in ("swing", "duty_error", "idd")}

    loops = {}
    for (c, i), r in zip([(c, i) for c in corners for i in (1e-3, 3e-3)], loop_res):
        loops[f"{c.name} {i * 1e3:.0f} mA"] = {k: round(v, 2) for k, v in evaluate_loop(r).items()}

    mc = []
    for h, r in zip(halves, mc_res):
        mc += evaluate_mc(r, h)
    de = np.array([m["duty_error"] for m in mc])
    duty = np.array([m["duty"] for m in mc])
    extra = {
        "definitions": "swing = differential Vpp of v(lop)-v(lon) at the block outputs with the emulated mixer load; "
                       "duty from the zero crossings of v(lop)-v(lon); idd = mean vdd current (buffer + regulator)",
        "bench": {"lo": f"{F_LO / 1e9} GHz sine, 50-ohm source, {VEMF_0DBM} V EMF amplitude (0 dBm available)",
                  "vref": "ideal 1.2 V",
                  "mixer_load": "per output: 2 x (cap_cmim 14x14 um ~0.30 pF in series into 60 fF || 2 kohm to "
                                "ideal 1.5 V)",
                  "t_stop_ns": T_STOP * 1e9, "window_ns": T_WIN * 1e9, "max_step_ps": T_STEP * 1e12},
        "per_corner": {c: {k: (round(v, 5) if isinstance(v, float) else v) for k, v in m.items()}
                       for c, m in per_corner.items()},
        "band_typ": band or "long run only (--corners long)",
        "regulator_loop": loops,
        "monte_carlo": {
            "corner": "typ", "runs": len(mc), "seeds": f"{seeds[0]}..{seeds[-1]}",
            "t_stop_ns": T_STOP_MC * 1e9,
            "duty_mean": float(duty.mean()), "duty_sigma": float(duty.std(ddof=1)),
            "duty_error_max": worst(de, KIND["duty_error"]), "duty_error_mean": float(de.mean()),
            "yield_duty_error_le_limit": float(np.mean(de <= LIMIT_DUTY)),
            "swing_min": worst([m["swing"] for m in mc], KIND["swing"]),
            "idd_max_ma": worst([m["idd"] * 1e3 for m in mc], KIND["idd"]),
            "vdd_lo_drift_max_mv": float(max(m["vdd_lo_drift"] for m in mc) * 1e3),
            "runs_detail": [{k: round(m[k], 4) for k in ("seed", "duty", "swing", "idd", "vdd_lo")} for m in mc],
        },
        "hv_devices": "regulator sg13_hv devices (3.3 V rated) are outside otrex.soa; their worst terminal-pair "
                      "transient peak per corner is in per_corner.hv_peak and soa[].hv_peak",
    }
    return {"rows": rows, "soa": soa, "extra": extra}
