"""Spiral inductors: generator errors, calculator, model via ngspice, DRC/LVS/guard-ring verdicts with planted
faults. Short form: one small spiral, DRC without density, one good and one bad LVS."""
import dataclasses
import math

import pytest

from otrex import BUILD, ROOT
from otrex.spiral import Geometry, GeometryError, draw, write_gds, model_subckt
from otrex.spiral import calc, model, verify
from otrex.spiral.flow import lvs_netlist, read_targets, FlowError

OUT = BUILD / "spirals" / "tests"
SMALL = Geometry(120.0, 6.0, 2.0, 2)  # 2 turns, ~0.7 nH, fast to check


def _gds(g, name, **kw):
    d = draw(g, name, **kw)
    p = OUT / f"{name}.gds"
    write_gds(d, p)
    return d, p


# ------------------------------------------------------------------------------------------------- generator
@pytest.mark.parametrize("field,value,word", [("w", 1.5, "'w'"), ("s", 1.9, "'s'"), ("d_out", -10.0, "'d_out'"),
                                              ("n", 0.0, "'n'"), ("n", 1.3, "'n'"), ("n", 6, "'n'")])
def test_bad_geometry_names_parameter(field, value, word):
    with pytest.raises(GeometryError) as e:
        draw(dataclasses.replace(SMALL, **{field: value}), "BAD")
    assert word in str(e.value)


def test_grid_and_angles():
    d = draw(SMALL, "GRID")
    for p in d.cell.polygons:
        for (x0, y0), (x1, y1) in zip(p.points, list(p.points[1:]) + [p.points[0]]):
            for v in (x0, y0):
                assert abs(v * 1000 / 5 - round(v * 1000 / 5)) < 1e-6, (p.layer, v)
            dx, dy = abs(x1 - x0), abs(y1 - y0)
            assert dx < 1e-9 or dy < 1e-9 or abs(dx - dy) < 1e-6, (p.layer, p.points)


def test_fault_switch_allows_rule_violation():
    g = dataclasses.replace(SMALL, s=1.5)
    with pytest.raises(GeometryError):
        draw(g, "X")
    draw(g, "X", unchecked=True)  # fault planting only


# ------------------------------------------------------------------------------------------------ calculator
def test_greenhouse_single_bar_and_pair():
    # a single straight bar equals eq. 2.1; two antiparallel bars reduce it by 2M
    one = calc.greenhouse([(0, 0, 100, 0)], 5)["L"]
    assert one == pytest.approx(calc.self_l(100e-6, 5e-6, calc.T_TM2))
    two = calc.greenhouse([(0, 0, 100, 0), (100, 20, 0, 20)], 5)
    assert two["M"] < 0


def test_calculator_tracks_current_sheet():
    d = draw(SMALL, "CS", ring=False)
    L = model.values(d.plan, d.tm1_pieces).L
    d_in = SMALL.d_out - 2 * SMALL.n * SMALL.w - 2 * (SMALL.n - 1) * SMALL.s
    cs = calc.current_sheet(SMALL.d_out, d_in, SMALL.n)
    assert 0.6 < L / cs < 1.1, (L, cs)  # octagon path vs square-coefficient current sheet


def test_model_q_and_srf_from_ngspice():
    d = draw(dataclasses.replace(SMALL, n=3, d_out=200.0, w=8.0), "QM", ring=False)
    m = model.values(d.plan, d.tm1_pieces)
    sim = model.simulate("test_qm", model.subckt("test_qm", m), fmax=200e9)
    assert math.isfinite(sim["Q_f0"]) and 1 < sim["Q_f0"] < 60
    assert sim["srf"] is not None and sim["srf"] > 5.5e9
    # the simulated Im(Z11)/w at f0 stays near the calculated L (checks the subckt is what ngspice ran)
    assert sim["L_eff_f0"] == pytest.approx(m.L, rel=0.2)


def test_model_subckt_text():
    t = model_subckt("LX", SMALL)
    assert t.count(".subckt LX a b sub") == 1 and ".ends LX" in t
    for el in ("Rs ", "Ls ", "Cp1 ", "Cp2 ", "Rp1 ", "Rp2 "):
        assert el in t


def test_flow_requires_sizing(tmp_path):
    with pytest.raises(FlowError, match="make sizing"):
        read_targets(tmp_path / "sizing.json")


# ---------------------------------------------------------------------------------------- DRC / LVS / ring
@pytest.fixture(scope="module")
def small_gds():
    return _gds(SMALL, "SP_SMALL")


def test_drc_clean(small_gds):
    _, p = small_gds
    r = verify.drc(p, "SP_SMALL", OUT / "drc_small")
    assert r.passed and r.count == 0 and r.antenna_count == 0, r.by_rule


def test_drc_catches_spacing_fault():
    _, p = _gds(dataclasses.replace(SMALL, s=1.5), "SP_BADS", unchecked=True)
    r = verify.drc(p, "SP_BADS", OUT / "drc_bads")
    assert not r.passed and r.by_rule.get("TM2.b", 0) > 0, r.by_rule


def test_guard_ring_check(small_gds):
    _, p = small_gds
    assert verify.check_guard_rings(p, "SP_SMALL", ()).passed
    _, p_nr = _gds(SMALL, "SP_NORING", ring=False)
    assert not verify.check_guard_rings(p_nr, "SP_NORING", ()).passed
    _, p_br = _gds(SMALL, "SP_BROKEN", break_ring=True)
    assert not verify.check_guard_rings(p_br, "SP_BROKEN", ()).passed


def test_lvs_pass_and_turns_fault(small_gds):
    _, p = small_gds
    net = OUT / "SP_SMALL.cdl"
    net.write_text(lvs_netlist("SP_SMALL", SMALL))
    r = verify.lvs(p, net, "SP_SMALL", OUT / "lvs_small")
    assert r.passed, r.detail
    # planted fault: the layout gets one turn more than the netlist says (same outer diameter)
    g3 = dataclasses.replace(SMALL, n=3, d_out=160.0)
    _, p3 = _gds(g3, "SP_SMALL3")
    net3 = OUT / "SP_SMALL3.cdl"
    net3.write_text(lvs_netlist("SP_SMALL3", dataclasses.replace(g3, n=2)))
    r3 = verify.lvs(p3, net3, "SP_SMALL3", OUT / "lvs_small3")
    assert not r3.passed


def test_guard_ring_check_flags_an_unguarded_lna_cell(tmp_path):
    """The LNA cell (by its real name, the check's default) must sit inside a closed ring too: flagged bare, passes
    inside a ring. A guarded name that matches no cell is flagged, not passed (the old default 'LNA' matched
    nothing in the real layouts and so checked nothing)."""
    import gdstk
    from otrex.spiral import geometry as geo
    core = gdstk.Cell(verify.LNA_CELL)
    core.add(gdstk.rectangle((-20, -20), (20, 20), layer=8, datatype=0))
    for ringed in (False, True):
        top = gdstk.Cell("TOP_RING" if ringed else "TOP_BARE")
        top.add(gdstk.Reference(core))
        if ringed:
            geo._guard_ring(top, 40_000, (-20_000, -20_000, 20_000, 20_000), broken=False)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(top, core)
        p = tmp_path / f"{top.name}.gds"
        lib.write_gds(str(p))
        r = verify.check_guard_rings(p, top.name)
        assert r.passed == ringed, r
        assert any(verify.LNA_CELL in c for c in r.checked), r.checked
    r = verify.check_guard_rings(p, "TOP_RING", ("LNA",))
    assert not r.passed and any("'LNA'" in f for f in r.flagged), r.flagged


def _ring_gds(path, item_name, item_x, drop_right=0):
    """A square p+ ring (Activ + pSD + Metal1, inner edge at +-60 um, 0.62 um wide, Cont 0.16 um every 0.5 um) and
    one 2 x 2 um item cell `item_name` with its left edge at x = item_x, y centred; drop_right: that many
    consecutive contacts left out in the middle of the right side (a stretch without contacts)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    item = ly.create_cell(item_name)
    item.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, -1, 2, 1))
    top.insert(kdb.DCellInstArray(item.cell_index(), kdb.DTrans(kdb.DVector(item_x, 0))))
    h, w = 60.0, 0.62
    ring = kdb.Region(kdb.DBox(-h - w, -h - w, h + w, h + w).to_itype(ly.dbu)) - \
        kdb.Region(kdb.DBox(-h, -h, h, h).to_itype(ly.dbu))
    for lay in ((1, 0), (8, 0)):
        top.shapes(ly.layer(*lay)).insert(ring)
    top.shapes(ly.layer(14, 0)).insert(ring.sized(300))
    m, n = h + w / 2, int(2 * (h + w / 2) / 0.5)
    ts = [-m + 0.5 * k for k in range(n + 1)]
    k0 = (n - drop_right) // 2
    gone = set(ts[k0:k0 + drop_right])
    pts = {(t, y) for t in ts for y in (-m, m)} | {(-m, t) for t in ts} | {(m, t) for t in ts if t not in gone}
    for (x, y) in pts:
        top.shapes(ly.layer(6, 0)).insert(kdb.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("drop, ok", [(19, True), (20, False)])
def test_ring_contact_reach_gate(tmp_path, drop, ok):
    """A ring stretch without contacts: up to 2 x RING_CONT_REACH (10 um) between contact edges passes (19 contacts
    left out: 9.84 um), just past it (20 left out: 10.34 um) the ring is open - a floating stretch of p+."""
    assert verify.RING_CONT_REACH == 5000
    gap = (drop + 1) * 0.5 - 0.16
    assert (gap <= 10.0) == ok
    r = verify.check_guard_rings(_ring_gds(tmp_path / "r.gds", "DEV", -10.0, drop), "TOP", ("DEV",))
    assert r.passed == ok, (gap, r.flagged)
    if not ok:
        assert "without contacts" in r.flagged[0]


@pytest.mark.parametrize("dist_um, ok", [(19.5, True), (20.5, False)])
def test_hbt_ring_reach_gate(tmp_path, dist_um, ok):
    """An HBT (cell named npn13G2...) must have its ring within RING_REACH_UM (20 um): just inside passes, just
    past fails; any other device may sit anywhere inside the ring."""
    assert verify.RING_REACH_UM["npn13G2"] == 20.0
    p = _ring_gds(tmp_path / "q.gds", "npn13G2_Nx1", -60.0 + dist_um)
    r = verify.check_guard_rings(p, "TOP", ("npn13G2",))
    assert r.passed == ok, r.flagged
    p = _ring_gds(tmp_path / "c.gds", "cmim_x", -60.0 + dist_um)
    assert verify.check_guard_rings(p, "TOP", ("cmim",)).passed


def test_shield_flag_is_refused_until_drawn():
    from otrex.spiral import GeometryError
    with pytest.raises(GeometryError, match="shield"):
        draw(dataclasses.replace(SMALL, shield=True))


# ------------------------------------------------------------------------------------------- locked geometries
def test_lna_spirals_are_locked_and_give_their_targets():
    """blocks/lna/inductors.json locks the three drawn LNA geometries; each still gives its target inductance."""
    from otrex import REPORTS
    from otrex.spiral.flow import read_overrides, locked_model
    extra, locks = read_overrides(ROOT / "blocks" / "lna" / "inductors.json")
    assert set(locks) == {"L_G", "L_E", "L_D"}
    targets = read_targets(REPORTS / "sizing.json", extra)
    for name, g in locks.items():
        m = locked_model(name, targets[name], g)
        assert abs(m.L / targets[name] - 1) <= 0.02


def test_a_lock_that_misses_its_target_stops_the_flow():
    """Planted: L_D's locked geometry with one turn fewer no longer gives 3.46 nH - the flow refuses it and names
    the fix, instead of silently drawing another coil."""
    from otrex.spiral.flow import read_overrides, locked_model
    _, locks = read_overrides(ROOT / "blocks" / "lna" / "inductors.json")
    g = Geometry(**{**locks["L_D"].as_dict(), "n": locks["L_D"].n - 1})
    with pytest.raises(FlowError, match="--search"):
        locked_model("L_D", 3.46e-9, g)


def test_an_undrawable_lock_is_refused(tmp_path):
    from otrex.spiral.flow import read_overrides
    p = tmp_path / "inductors.json"
    p.write_text('{"geometry": {"L_D": {"d_out": 193.8, "w": 8.0, "s": 0.5, "n": 4}}}')
    with pytest.raises(FlowError, match="L_D"):
        read_overrides(p)
    p.write_text('{"geometry": {"L_D": {"d_out": 193.8, "width": 8.0, "s": 2, "n": 4}}}')
    with pytest.raises(FlowError, match="not drawable"):
        read_overrides(p)


def test_a_klayout_crash_is_told_from_a_drc_finding():
    """A KLayout segfault in the kit's extra-rules deck (after the main deck wrote its report) is a crash to run again;
    an ordinary exit 1 of a run with violations is not."""
    seg = ("ERROR: Signal number: 11\n... subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' "
           "returned non-zero exit status 11.")
    assert verify.crashed(1, seg)
    assert verify.crashed(-11, "")
    assert not verify.crashed(1, "ERROR : Klayout DRC run found 3 violations")
    assert not verify.crashed(0, "")


def test_drc_without_antenna_report_fails(small_gds, monkeypatch):
    """Every DRC runs the kit's antenna deck: a run whose reports hold no antenna rule (run_drc.py called without
    --antenna, here by stripping the switch from the real kit run) is a failure, not a pass."""
    import subprocess
    _, p = small_gds
    real = subprocess.run
    seen = []

    def no_antenna(cmd, *a, **k):
        seen.append("--antenna" in cmd)
        return real([c for c in cmd if c != "--antenna"], *a, **k)
    monkeypatch.setattr(subprocess, "run", no_antenna)
    with pytest.raises(verify.VerifyError, match="antenna"):
        verify.drc(p, "SP_SMALL", OUT / "drc_small_noant")
    assert seen and all(seen)
