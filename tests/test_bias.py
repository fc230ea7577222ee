"""Bias block (blocks/bias, blocks/bias/bench.py): conventions, the unfaulted block at typ, and planted faults.

Each planted fault is applied to the netlist text (the repository file is never touched) and must be caught:
  - start-up circuit removed          -> startup = 0 (the cell stays in its zero-current state)
  - one PMOS mirror unit doubled      -> LNA bias current out of +-10 % of the design value (reports/sizing.json)
  - the follower-rail clamp removed   -> the SOA check fails (follower drain-bulk over the thin-oxide rating)
"""
import re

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
