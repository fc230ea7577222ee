"""Safe-operating-area check: planted over-voltages on an npn13G2 and on sg13_lv MOS are caught."""
from otrex import corners, soa

NPN_OK = """
.subckt stage c b e
X1 c b e 0 npn13G2 Nx=2
.ends
VC c 0 1.2
VB b 0 0.85
XS c b 0 stage
"""
MOS_OK = """
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
VD d 0 1.2
VG g 0 0.8
"""


def test_good_operating_point_passes():
    rows, warns = soa.check("t_soa_ok", NPN_OK + MOS_OK)
    kinds = {r.kind for r in rows}
    assert kinds == {"npn13G2", "sg13_lv"}
    vce = [r for r in rows if r.quantity == "Vce"]
    assert len(vce) == 1 and vce[0].value == __import__("pytest").approx(1.2, abs=1e-6)
    assert "xs.x1" in vce[0].device  # found inside the subcircuit
    assert soa.verdict(rows, warns)


def test_planted_npn_overvoltage_fails():
    rows, warns = soa.check("t_soa_npn", NPN_OK.replace("VC c 0 1.2", "VC c 0 1.7") + MOS_OK)
    assert not soa.verdict(rows, warns)
    assert any(r.quantity == "Vce" and not r.ok for r in rows)
    assert warns  # the kit's own vce_max warning is seen too


def test_planted_mos_overvoltage_fails():
    rows, warns = soa.check("t_soa_mos", NPN_OK + MOS_OK.replace("VD d 0 1.2", "VD d 0 1.9"))
    bad = [r for r in rows if not r.ok]
    assert bad and all(r.kind == "sg13_lv" for r in bad)
    assert not soa.verdict(rows, warns)


# ------------------------------------------------------------------------------- just past and just inside (issue 13)
import pytest  # noqa: E402

LIM = soa.limits()
STEP = 0.01   # V: 10 mV past / inside each limit


def test_npn_vce_just_past_the_limit_fails_and_just_inside_passes(gate):
    ok = {}
    for side in ("inside", "past"):
        vce = LIM["npn_vce_max"] + (STEP if side == "past" else -STEP)
        rows, warns = soa.check(f"t_soa_vce_{side}", NPN_OK.replace("VC c 0 1.2", f"VC c 0 {vce:.4f}"))
        r = [r for r in rows if r.quantity == "Vce"][0]
        assert r.value == pytest.approx(vce, abs=1e-6)
        ok[side] = soa.verdict(rows, warns)
    gate("SOA npn13G2 V_CE (V)", LIM["npn_vce_max"], LIM["npn_vce_max"] - STEP, ok["inside"],
         LIM["npn_vce_max"] + STEP, ok["past"])


# one bias per terminal pair that puts exactly that pair (and no other) at +/- v, the others at 0.5 V or less:
# d, g, s, b for the NMOS; the PMOS the same with its bulk where the pair needs it
def _mos_case(kind, pair, v):
    base = {"d": 0.5, "g": 0.5, "s": 0.5, "b": 0.5}
    a, b = {"Vgs": ("g", "s"), "Vgd": ("g", "d"), "Vgb": ("g", "b"), "Vds": ("d", "s"), "Vdb": ("d", "b"),
            "Vbs": ("b", "s")}[pair]
    base[a], base[b] = 0.5 + v / 2, 0.5 - v / 2
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    return (f"XM1 d g s b {model} w=1u l=0.13u\n"
            + "\n".join(f"V{n.upper()} {n} 0 {x:.4f}" for n, x in base.items()) + "\n"), base


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("pair", ["Vgs", "Vgd", "Vgb", "Vds", "Vdb", "Vbs"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_every_mos_pair_just_past_the_limit_fails_and_just_inside_passes(kind, pair, sign, gate):
    lim = LIM["mos_lv_vmax"]
    verdicts = {}
    for side in ("inside", "past"):
        v = sign * (lim + (STEP if side == "past" else -STEP))
        net, _ = _mos_case(kind, pair, v)
        rows, warns = soa.check(f"t_soa_{kind}_{pair}_{sign:+d}_{side}", net)
        hit = [r for r in rows if r.quantity == pair]
        assert len(hit) == 1 and hit[0].value == pytest.approx(v, abs=1e-6)
        others = [r for r in rows if r.quantity != pair]
        assert all(abs(r.value) <= lim - STEP + 1e-9 for r in others), others
        verdicts[side] = soa.verdict(rows, warns)
    gate(f"SOA sg13_lv {kind} {pair} (V)", lim, f"{sign * (lim - STEP):+.2f}", verdicts["inside"],
         f"{sign * (lim + STEP):+.2f}", verdicts["past"])


# --------------------------- the reductions over devices, on unequal inputs in both orders (issue 36)
def _rows(vces, mos):
    rows = [soa.SoaRow(f"q.x{i}", "npn13G2", "Vce", v, LIM["npn_vce_max"]) for i, v in enumerate(vces)]
    rows += [soa.SoaRow(f"n.m{i}", "sg13_lv", q, v, LIM["mos_lv_vmax"]) for i, (q, v) in enumerate(mos)]
    return rows


VCES = [1.21, 0.35, 1.612, -0.40, 1.05]          # one npn13G2 just past 1.6 V
MOS = [("Vgs", 1.20), ("Vds", -1.70), ("Vgd", 0.90), ("Vbs", 1.64)]   # one pair past 1.65 V, negative (a PMOS)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_device_is_the_greatest_magnitude_and_fails_the_verdict(order):
    """soa.worst_row (what the bench's SOA entry names) takes the greatest |V| of each kind - negative pairs
    included - and soa.verdict fails on any one device past its rating, wherever it stands in the list."""
    rows = _rows(VCES[::order], MOS[::order])
    assert soa.worst_row(rows, "npn13G2").value == 1.612
    w = soa.worst_row(rows, "sg13_lv")
    assert (w.quantity, w.value) == ("Vds", -1.70)
    assert not soa.verdict(rows, [])
    # the same devices all within their ratings: the verdict passes and the worst is still the greatest magnitude
    ok = _rows([v if v != 1.612 else 1.588 for v in VCES][::order],
               [(q, v if abs(v) < 1.65 else -1.62) for q, v in MOS][::order])
    assert soa.verdict(ok, []) and soa.worst_row(ok, "npn13G2").value == 1.588
    assert soa.worst_row(ok, "sg13_lv").value == 1.64
    assert not soa.verdict(ok, ["|Vce|=1.7 has exceeded Vce_max=1.6"])     # a kit warning fails it too
    assert not soa.verdict([], []) and soa.worst_row([], "npn13G2") is None


@pytest.mark.parametrize("order", [1, -1])
def test_the_bench_soa_entry_names_the_worst_device_and_fails_past_a_rating(monkeypatch, order):
    """otrex.benches.soa_entry (every bench's SOA verdict per corner) on synthetic operating points: the entry names
    the greatest V_CE and the greatest |V| of the MOS pairs, and fails with the device past its rating listed."""
    from otrex import benches
    rows = _rows(VCES[::order], MOS[::order])
    monkeypatch.setattr(soa, "check", lambda name, netlist, corner, mismatch=False: (rows, []))
    e = benches.soa_entry("t", "* no deck", corners.get("typ"))
    assert e["pass"] is False
    assert "Vce 1.612 V (q.x" in e["worst"] and "lv Vds -1.700 V" in e["worst"]
    assert sorted(e["failures"]) == sorted([f"q.x{VCES[::order].index(1.612)} Vce=1.612 V (limit 1.6)",
                                            f"n.m{MOS[::order].index(('Vds', -1.70))} Vds=-1.700 V (limit 1.65)"])
    ok = [r for r in rows if r.ok]
    monkeypatch.setattr(soa, "check", lambda name, netlist, corner, mismatch=False: (ok, []))
    e = benches.soa_entry("t", "* no deck", corners.get("typ"))
    assert e["pass"] is True and "Vce 1.210 V" in e["worst"] and "lv Vbs 1.640 V" in e["worst"]
