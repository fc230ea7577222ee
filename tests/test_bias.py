"""Bias block (blocks/bias, blocks/bias/bench.py): conventions, the unfaulted block at typ, and planted faults.

Each planted fault is applied to the netlist text (the repository file is never touched) and must be caught:
  - start-up circuit removed          -> startup = 0 (the cell stays in its zero-current state)
  - one PMOS mirror unit doubled      -> LNA bias current out of +-10 % of the design value (reports/sizing.json)
  - the follower-rail clamp removed   -> the SOA check fails (follower drain-bulk over the thin-oxide rating)
"""
import math
import re
from pathlib import Path

import pytest

from otrex import BLOCKS, corners, soa, spec
from otrex.benches import bias

BLOCK = (BLOCKS / "bias" / "bias.spice").read_text()
STARTUP_DEVICES = ("XRS1", "XRS2A", "XRS2B", "XRS2C", "XCSU", "XCSG", "XMSE", "XRSG", "XMK", "XMS")
#: PMOS that set no ratio: the start-up sense device (1/4 unit) and the clamp of the follower rail vdf
NON_MIRROR_PMOS = ("XMSE", "XMDC")


def limits() -> dict:
    return {r.name: r for r in spec.load_table() if r.bench == "bias"}


def without(text: str, names) -> str:
    out, n = re.subn(rf"(?m)^({'|'.join(names)})\s.*\n", "", text)
    assert n == len(names), f"expected to delete {len(names)} lines, deleted {n}"
    return out


# ------------------------------------------------------------------------------------------------ conventions
def test_block_is_one_subckt_with_the_agreed_ports():
    subs = re.findall(r"(?mi)^\.subckt\s+(\S+)\s+(.*)$", BLOCK)
    assert subs == [("otrex_bias", "vdd vss vbl vcas vbm vref")]
    assert re.search(r"(?mi)^\.ends\b", BLOCK)


def test_block_holds_only_kit_devices_with_mismatch_enabled():
    body = [ln for ln in BLOCK.splitlines() if ln.strip() and not ln.startswith(("*", ".", "+"))]
    ideal = [ln for ln in body if ln[0].upper() in "RLCVIEGFHB"]
    assert not ideal, f"ideal elements in the block: {ideal}"
    kit = re.compile(r"\s(npn13G2|rppd|cap_cmim|sg13_lv_nmos|sg13_lv_pmos)\s")
    for ln in body:
        assert ln[0].upper() == "X" and kit.search(ln), f"not a kit device: {ln}"
        assert "mm_ok=1" in ln, f"no mm_ok=1 (no Monte Carlo mismatch): {ln}"


def test_pmos_ratios_are_unit_counts():
    """Every PMOS is the same unit (ratios by counting units), so a ratio cannot hide in a size."""
    pm = [ln for ln in BLOCK.splitlines() if "sg13_lv_pmos" in ln and not ln.startswith(NON_MIRROR_PMOS)]
    assert pm and all(re.search(r"w=8e-05 l=4e-06 ng=8 m=1 ", ln) for ln in pm)
    assert len([ln for ln in pm if re.match(r"XMR[PC]_", ln)]) == 8      # LNA replica: 4 PTAT + 4 CTAT units


# ------------------------------------------------------------------------------------------------ unfaulted
@pytest.fixture(scope="module")
def typ_run():
    return bias.run(corners.corner_set("typ"), short=True)


def test_unfaulted_block_passes_its_rows_at_typ(typ_run):
    lim = limits()
    rows = {(r["name"], r["corner"]): r["value"] for r in typ_run["rows"]}
    assert set(rows) == {("drift", "across"), ("startup", "typ"), ("idd", "typ")}
    for (name, _), v in rows.items():
        assert lim[name].ok(v), f"bias.{name} = {v} fails {lim[name].kind} {lim[name].limit}"
    # an SOA failure passes only where the not-yet-met list covers it (as in the sign-off)
    assert all(s["pass"] or spec.listed("bias", "soa", s["corner"]) for s in typ_run["soa"]), typ_run["soa"]


def test_lna_current_is_the_design_value_with_a_positive_tc(typ_run):
    ex = typ_run["extra"]
    assert abs(ex["ilna_error_vs_target_pct"]) < 5
    g = ex["drift_grid"]
    assert g["typ_1.8V_-40C"] < g["typ_1.8V_27C"] < g["typ_1.8V_125C"]   # partly PTAT (milestone 1, sec. 4)
    assert 1.15 < ex["dc"]["typ"]["vref"] < 1.25


def test_startup_proves_the_zero_state_was_forced_and_left(typ_run):
    z = typ_run["extra"]["startup"]["typ"]["zero"]
    assert z["zero_forced"] and z["pass"] and abs(z["err_ilna_pct"]) < 5


def test_monte_carlo_has_a_spread_and_is_reproducible(typ_run):
    mc = typ_run["extra"]["monte_carlo"]
    assert mc["n"] >= 20 and mc["ilna_sigma_pct"] > 0.5 and mc["vref_sigma_mv"] > 0.5
    again = bias.monte_carlo(3)
    assert again["ilna_ma"] == pytest.approx(bias.monte_carlo(3)["ilna_ma"], rel=1e-6)
    assert len(set(round(x, 6) for x in again["ilna_ma"])) == 3


# ------------------------------------------------------------------------------------------------ planted faults
def test_fault_startup_removed_is_caught():
    faulty = without(BLOCK, STARTUP_DEVICES)
    c = corners.get("typ")
    ok_dc = bias.dc_points([c])                        # the reference point of the unfaulted cell
    st = bias.startup([c], ok_dc, faulty)["typ"]
    assert st["pass"] == 0
    z = st["zero"]
    # caught = the zero-state deck ran, the zero state was really forced, and the cell stayed in it; a deck that
    # crashed proves nothing and is never a caught fault
    assert not z["crashed"] and "error" not in z, z
    assert z["zero_forced"] and z["ilna_end_ma"] < 0.05 * ok_dc["typ"]["ilna_ma"], z


def test_a_startup_deck_that_cannot_run_is_no_result_not_a_caught_fault():
    """A block whose decks all fail (an unknown device): every attempt crashes, the start-up is NaN - which the spec
    check fails as 'not a number' - and each kind is marked crashed, with the deck's error kept."""
    broken = BLOCK.replace(".ends", "XBROKEN vdd vss nokit_device\n.ends", 1)
    c = corners.get("typ")
    st = bias.startup([c], bias.dc_points([c]), broken)["typ"]
    assert st["pass"] != st["pass"]                     # NaN
    for k in bias.STARTUP_KINDS:
        d = st[k]
        assert d["crashed"] and not d["pass"] and "nokit_device" in d["error"].lower(), d
        assert d["attempts_tried"] == [a[0] for a in bias.ATTEMPTS]
    lim = limits()["startup"]
    assert not lim.ok(st["pass"])


@pytest.mark.parametrize("unit", ["XMRC_0", "XMB_0", "XMPC_0"])
def test_fault_mirror_unit_doubled_is_caught(unit):
    """One PMOS unit doubled (m=2): a CTAT unit of the LNA replica (+15 %), the core mirror output (+14 %, vref moves)
    or the CTAT mirror diode (-30 %). The LNA current leaves +-10 % of the design value. (A doubled PTAT unit of the
    replica, XMRP_0, gives +9.6 %: the detection limit of this check, README.)"""
    faulty, n = re.subn(rf"(?m)^({unit} .* m=)1( .*)$", r"\g<1>2\2", BLOCK)
    assert n == 1
    target = bias.target_ilna_ma()
    typ = corners.get("typ")
    good = bias.dc_points([typ])["typ"]["ilna_ma"]
    bad = bias.dc_points([typ], faulty)["typ"]["ilna_ma"]
    band = limits()["drift"].limit / 100          # the drift row's limit, read from spec/spec.toml
    assert abs(good / target - 1) < band
    assert abs(bad / target - 1) > band, f"{unit} doubled gives {bad:.3f} mA vs {target:.3f} mA"


def test_fault_follower_rail_clamp_removed_fails_the_soa_check():
    """The rail vdf (XRD from vdd, clamped by XMDC at xd + |V_GS|) is what keeps the followers' drains and the
    cascodes' gates within the thin-oxide rating at VDD = 2.0 V. At the SOA corner with the highest rail (bcs, 2.0 V,
    -40 C) the cell passes; without XMDC the rail follows vdd through XRD and the followers' drain-bulk pair exceeds
    spec.toml [soa] mos_lv_vmax."""
    c = corners.get("bcs_hv_cold")
    rows, warns = soa.check("t_bias_rail_ok", bias.netlist(), c)
    assert soa.verdict(rows, warns), [f"{r.device} {r.quantity} {r.value:.3f}" for r in rows if not r.ok]
    lim = soa.limits()["mos_lv_vmax"]
    worst = max(abs(r.value) for r in rows if r.kind == "sg13_lv")
    assert worst <= lim
    rows_cut, _ = soa.check("t_bias_rail_cut", bias.netlist(without(BLOCK, ("XMDC",))), c)
    bad = {(r.device.split(".")[2], r.quantity) for r in rows_cut if not r.ok}
    assert {("xmf", "Vdb"), ("xmfm", "Vdb")} <= bad, bad


# ------------------------------------------------------------- the rows' reductions, on unequal inputs in both orders
# Issue 36: a min-for-max slip in a reduction of a reported figure must fail CI. The drift row is the greatest |I/I_ref
# - 1| over the typ supply x temperature grid, the startup row the least verdict over the start-up kinds (every kind
# must start); both go through otrex.spec.worst with the row's kind (bias.KIND, read from spec/spec.toml). These tests
# drive bench.run and bench.startup themselves - the code path the rows take - with synthetic operating points and
# start-up verdicts (no simulation), each in two orders.
def _grid_points(devs: dict) -> dict:
    """Synthetic operating points: {corner: {...}} with the LNA current 4 mA x (1 + dev/100) on the typ grid (devs:
    corner -> % deviation), 4 mA elsewhere."""
    pts = {}
    for c in [*bias._typ_grid("typ"), *bias._typ_grid("wcs"), *bias._typ_grid("bcs"), *corners.corner_set("signoff")]:
        i = 4.0 * (1 + devs.get(c.name, 0.0) / 100)
        pts[c.name] = {"ilna_ma": i, "idd_ma": 0.5, "vref": 1.2, "vbl": 0.8, "vcas": 1.5, "vbm": 0.95, "vce1": 0.74,
                       "imix_ma": 3.0}
    return pts


#: % deviations from typ 1.8 V 27 C on the grid, unequal, the largest magnitude negative (first) or positive (second)
DEVS = ({"typ_1.6V_-40C": -7.5, "typ_1.6V_27C": -1.0, "typ_1.6V_125C": 2.0, "typ_1.8V_-40C": -3.0,
         "typ_1.8V_125C": 4.0, "typ_2.0V_-40C": -2.5, "typ_2.0V_27C": 0.5, "typ_2.0V_125C": 6.0},
        {"typ_1.6V_-40C": -6.0, "typ_1.6V_27C": -0.5, "typ_1.6V_125C": 2.5, "typ_1.8V_-40C": -4.0,
         "typ_1.8V_125C": 3.0, "typ_2.0V_-40C": -2.0, "typ_2.0V_27C": 1.0, "typ_2.0V_125C": 7.5})


def _stub_bench(monkeypatch, pts: dict, verdicts: dict, crash=()):
    """bias.run's simulations replaced: dc_points -> pts; every start-up deck 'runs' and _judge gives
    verdicts[(corner, kind)]; (corner, kind) in crash: every attempt of that deck fails to run."""
    from otrex import spice as _sp

    monkeypatch.setattr(bias, "dc_points", lambda cs, block=None: {c.name: pts[c.name] for c in cs})
    monkeypatch.setattr(bias, "soa_entry", lambda name, net, c: {"corner": c.name, "pass": True, "worst": ""})
    monkeypatch.setattr(bias, "port_loading", lambda corner=None, block=None: {})

    def fake_run(name, **_):
        c, k = next((c, k) for (c, k) in verdicts if f"bias_st_{c}_" in name and f"_{k}_" in name)
        if (c, k) in crash:
            raise _sp.SpiceError(f"{name}: timestep too small (stub)")
        return _sp.Result(Path(name), "", {})
    monkeypatch.setattr(bias.spice, "run", fake_run)

    def fake_judge(kind, r, label, ref):
        name = str(r.deck)
        c = next(c for (c, k) in verdicts if f"bias_st_{c}_" in name and k == kind)
        return {"attempt": label, "pass": bool(verdicts[(c, kind)])}
    monkeypatch.setattr(bias, "_judge", fake_judge)


@pytest.mark.parametrize("devs", DEVS, ids=["negative_end_largest", "positive_end_largest"])
@pytest.mark.parametrize("order", [1, -1])
def test_the_drift_row_is_the_greatest_deviation_over_the_grid(monkeypatch, devs, order):
    """bench.run's drift row on a grid of unequal deviations, the grid's values in either order: the greatest |dev|
    (never the least - 0 at the reference -, the mean or a signed end)."""
    names = [c.name for c in bias._typ_grid("typ") if c.name != "typ_1.8V_27C"]
    vals = [devs[n] for n in names][::order]
    devs = dict(zip(names, vals))
    pts = _grid_points(devs)
    cs = [corners.get("typ"), corners.get("wcs_lv_hot")]
    _stub_bench(monkeypatch, pts, {(c.name, k): 1 for c in cs for k in bias.STARTUP_KINDS})
    out = bias.run(cs, short=True, monte_carlo_runs=0)
    rows = {(r["name"], r["corner"]): r["value"] for r in out["rows"]}
    want = max(abs(v) for v in vals)
    assert rows[("drift", "across")] == pytest.approx(want, rel=1e-9)
    assert want > max(vals) or want > -min(vals)          # the signed ends differ from it in one of the two sets
    assert out["extra"]["drift_pct_by_process"]["typ"] == pytest.approx(want, rel=1e-9)
    assert bias.KIND["drift"] == "max"


@pytest.mark.parametrize("order", [1, -1])
def test_drift_of_a_grid_with_a_failed_point_is_no_figure(order):
    grid = bias._typ_grid("typ")
    pts = _grid_points(dict(zip([c.name for c in grid], [1.0, -2.0, 3.0, 0.0, 0.0, 5.0, -1.0, 2.0, 4.0][::order])))
    pts[grid[2].name]["ilna_ma"] = float("nan")
    assert math.isnan(bias.drift(pts, grid, "typ_1.8V_27C"))


#: start-up verdicts at two corners: one kind failing (in turn each of them) at the first, all passing at the second
@pytest.mark.parametrize("failing", bias.STARTUP_KINDS)
@pytest.mark.parametrize("order", [1, -1])
def test_the_startup_row_is_zero_when_any_ramp_fails(monkeypatch, failing, order):
    """bench.startup (and the row bench.run writes from it): 0 at a corner where one kind does not start, whichever
    kind and whichever corner comes first; 1 where every kind starts."""
    cs = [corners.get("typ"), corners.get("wcs_lv_hot")][::order]
    verdicts = {(c.name, k): int(not (c.name == "typ" and k == failing)) for c in cs for k in bias.STARTUP_KINDS}
    pts = _grid_points({})
    _stub_bench(monkeypatch, pts, verdicts)
    st = bias.startup(cs, pts)
    assert st["typ"]["pass"] == 0.0 and st["wcs_lv_hot"]["pass"] == 1.0
    out = bias.run(cs, short=True, monte_carlo_runs=0)
    rows = {(r["name"], r["corner"]): r["value"] for r in out["rows"]}
    assert rows[("startup", "typ")] == 0.0 and rows[("startup", "wcs_lv_hot")] == 1.0
    assert not limits()["startup"].ok(rows[("startup", "typ")])
    assert bias.KIND["startup"] == "min"


@pytest.mark.parametrize("order", [1, -1])
def test_a_startup_kind_that_never_ran_makes_the_row_no_figure(monkeypatch, order):
    """One kind's every attempt fails to run, another kind fails to start: NaN (no result), not 0 and not 1."""
    cs = [corners.get("typ")]
    kinds = bias.STARTUP_KINDS[::order]
    verdicts = {("typ", k): 1 for k in kinds}
    verdicts[("typ", kinds[0])] = 0
    _stub_bench(monkeypatch, _grid_points({}), verdicts, crash={("typ", kinds[-1])})
    st = bias.startup(cs, _grid_points({}))["typ"]
    assert math.isnan(st["pass"]) and st[kinds[-1]]["crashed"] and not st[kinds[0]]["crashed"]


@pytest.mark.parametrize("vals,want", [([1, 1, 1], 1.0), ([1, 0, 1], 0.0), ([0, 1, 1], 0.0), ([1, 1, 0], 0.0),
                                       ([0, 0, 0], 0.0)])
def test_startup_verdict_is_the_least_over_the_kinds(vals, want):
    e = {k: {"pass": bool(v), "crashed": False} for k, v in zip(bias.STARTUP_KINDS, vals)}
    assert bias.startup_verdict(e) == want
