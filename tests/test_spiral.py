"""Spiral inductors: generator errors, calculator, model via ngspice, DRC/LVS/guard-ring verdicts with planted
faults. Short form: one small spiral, DRC without density, one good and one bad LVS."""
import dataclasses
import json
import math
import re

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
    for el in ("Rs ", "Rs1 ", "Ls1 ", "Rs2 ", "Ls2 ", "Rv ", "Ls ", "Cp1 ", "Cp2 ", "Rp1 ", "Rp2 ", "Csub1 ",
               "Csub2 "):
        assert el in t
    # the temperature comes from the simulation: tc1 on the three ladder resistors, none on the vias
    assert len(re.findall(r"(?m)^Rs\d? .* tc1=0\.0037\d+$", t)) == 3
    assert not re.search(r"(?m)^Rv .*tc1", t)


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


@pytest.mark.parametrize("g", [SMALL, Geometry(100.0, 12.0, 2.0, 1), Geometry(193.8, 8.0, 2.0, 4),
                               Geometry(150.0, 8.0, 2.0, 2.5)], ids=["2turns", "1turn", "4turns", "2.5turns"])
def test_the_drawn_metal_joins_la_to_lb_and_an_open_underpass_is_caught(tmp_path, g):
    """The kit's LVS cuts the metal inside IND and the extraction puts the spiral model there, so neither sees an
    open winding: the continuity check follows TopMetal2/TopMetal1 through TopVia2 from LA to LB. Every spiral was
    drawn with lead B's underpass vias left out until this check found it; that drawing must fail, as must a
    bridge without its vias."""
    import gdstk
    for fault in ("none", "lead_b_vias", "bridge_vias"):
        d = draw(g, "SP_C", drop_lead_b_vias=fault == "lead_b_vias")
        if fault == "bridge_vias":
            if not any(p.layer == 133 for p in d.cell.polygons):
                continue            # a one-turn coil has no bridge
            x0, y0, x1, y1 = (v / 1000 for v in d.tm1_pieces[0])      # the first bridge's TopMetal1 (um)
            polys = d.cell.polygons
            cuts = [p for p in polys if p.layer == 133 and x0 <= p.points[0][0] <= x1 and y0 <= p.points[0][1] <= y1]
            assert cuts
            d.cell.remove(*cuts)
        f = tmp_path / f"{fault}.gds"
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(d.cell)
        lib.write_gds(str(f))
        r = verify.check_spiral_continuity(f, "SP_C")
        assert len(r.checked) == 1
        assert r.passed == (fault == "none"), (fault, r.flagged)
        if fault != "none":
            assert "open" in r.flagged[0]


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
    monkeypatch.setenv(verify.VERIFY_CACHE_ENV, "0")     # the kit must run (test_drc_clean stored this cell's reports)
    with pytest.raises(verify.VerifyError, match="antenna"):
        verify.drc(p, "SP_SMALL", OUT / "drc_small_noant")
    assert seen and all(seen)


# ------------------------------------------------------------------------- the model against hand values (issue 14)
def _lna_models():
    """The three locked LNA coils: (name, geometry, plan, typical model)."""
    from otrex.spiral.flow import read_overrides
    _, locks = read_overrides(ROOT / "blocks" / "lna" / "inductors.json")
    out = []
    for name, g in sorted(locks.items()):
        d = draw(g, name, ring=False)
        out.append((name, g, d.plan, model.values(d.plan, d.tm1_pieces)))
    return out


@pytest.fixture(scope="module")
def lna_coils():
    from otrex.spiral.flow import hand_values
    return [(n, g, pl, m, hand_values(g, pl, m)) for n, g, pl, m in _lna_models()]


def test_stack_under_topmetal2_is_the_itf_s():
    """Three 1.03 um oxides (ox4..ox2), 11.23 um in all (the former model had four: 12.26 um); the plate capacitance
    is then the kit's Magic coefficient for TopMetal2 to substrate (3.233 aF/um2)."""
    from otrex.spiral import stack
    st = stack.stack_below()
    assert [n for n, t, _ in st if t == 1.03] == ["ox4", "ox3", "ox2"]
    h, er = stack.plate(st)
    assert h * 1e6 == pytest.approx(11.23, abs=1e-9)
    assert stack.EPS0 * er / h * 1e6 == pytest.approx(stack.MAGIC_TM2["area"], rel=2e-3)
    from otrex import kit
    mt = (kit.kit() / "libs.tech/magic/ihp-sg13g2-extract.tech").read_text()
    # the coefficients the model takes from the kit's Magic tech (nominal block: its first occurrence)
    assert re.search(r"defaultareacap\s+allm7 metal7 3\.233", mt)
    assert re.search(r"defaultperimeter\s+allm7 metal7 31\.175", mt)
    assert re.search(r"defaultsidewall\s+allm7 metal7 227\.323 1\.893", mt)
    assert re.search(r"defaultoverlap\s+allm7 metal7 allm6 metal6 12\.965", mt)


def test_c_levels_come_from_the_spec_spreads():
    """c_factor thins/thickens every ITF dielectric by its process-spec area-cap spread at once: +-20 % (the layers'
    own spreads are 15-23 %); an unknown level is refused."""
    from otrex.spiral import stack
    assert 1.18 < stack.c_factor("max") < 1.23 and 0.77 < stack.c_factor("min") < 0.82
    assert stack.tm1_tm2_factor("max") == pytest.approx(16 / 13) and stack.tm1_tm2_factor("min") == pytest.approx(10 / 13)
    with pytest.raises(stack.StackError, match="unknown C level"):
        stack.c_factor("nokit")


def test_every_process_corner_pairs_with_an_rc_corner():
    import tomllib
    from otrex import corners
    from otrex.spiral import stack
    t = tomllib.loads((ROOT / "spec" / "corners.toml").read_text())
    assert t["process"]["wcs"]["rc"] == "rmax_cmax" and t["process"]["bcs"]["rc"] == "rmin_cmin"
    assert t["process"]["typ"]["rc"] == "typ"
    assert (t["rc"]["rmax_cmax"]["r"], t["rc"]["rmax_cmax"]["c"]) == ("max", "max")
    assert (t["rc"]["rmin_cmin"]["r"], t["rc"]["rmin_cmin"]["c"]) == ("min", "min")
    for c in corners.corner_set("long"):
        assert stack.rc_of(c).name == t["process"][c.process]["rc"]
    bad = dataclasses.replace(corners.get("typ"), process="nokit")
    with pytest.raises(stack.StackError, match="nokit"):
        stack.rc_of(bad)


def test_inductance_against_current_sheet_and_wheeler(lna_coils):
    """Model L (Greenhouse, DC) within 12 % of the octagonal modified-Wheeler and current-sheet expressions for the
    multi-turn coils (those are fits to multi-turn data, a few % typical, worse for hollow few-turn coils; a
    multi-filament check of Greenhouse here agreed within 2 %), and within 5 % of a flat loop for the one-turn
    L_E; the series L at f0 is below L by the internal inductance the crowding removes, at most 6 %."""
    for name, g, pl, m, h in lna_coils:
        if pl.npieces > 1:
            assert abs(m.L / h["L_wheeler"] - 1) < 0.12, name
            assert abs(m.L / h["L_current_sheet"] - 1) < 0.12, name
        else:
            assert abs(m.L / h["L_loop"] - 1) < 0.05, name
        assert 0.94 * m.L < m.L_f0 < m.L, name


def test_series_resistance_against_sheet_skin_and_crowding(lna_coils):
    """R_dc within 6 % of the sheet resistance on n octagonal rings (the hand path has no gap, bridge or lead);
    R(f)/R_dc of the ladder within 3 % of the cross-section solution and between the two hand bounds - the skin slab
    without crowding (below) and the one-face crowding model (above) - at 1 GHz, f0 and 20 GHz."""
    for name, g, pl, m, h in lna_coils:
        assert abs(m.Rdc / h["Rdc_hand"] - 1) < 0.06, name
        for f, q in h["R_ratio"].items():
            assert abs(q["model"] / q["section"] - 1) < 0.03, (name, f)
            assert q["slab"] * 0.99 <= q["model"] <= q["one_face"], (name, f, q)
        assert h["f_crowding"] < m.f0   # crowding is active in the band for these wide TopMetal2 turns


def test_substrate_capacitance_plate_fringe_against_sakurai(lna_coils):
    """C to substrate (plate + fringe + gaps) within 25 % of Sakurai-Tamaru for the winding as one strip, and at
    least 1.6 x the plate alone (the former model had the plate only: the fringe roughly doubles it); turn-to-turn
    Cf within 15 % of the parallel-plate sidewall."""
    for name, g, pl, m, h in lna_coils:
        c = m.Cp1 + m.Cp2
        assert abs(c / h["C_sub_hand"] - 1) < 0.25, name
        assert c > 1.6 * h["C_sub_plate_only"], name
        if pl.npieces > 1:
            assert abs(m.Cf_turns / h["Cf_turns_hand"] - 1) < 0.15, name


def test_substrate_rc_against_ring_electrode(lna_coils):
    """Rp (both ends in parallel) within 20 % of a thin ring electrode's spreading resistance; Rp * Csub = rho eps_Si
    exactly (3.0 GHz): above it the silicon is capacitive."""
    for name, g, pl, m, h in lna_coils:
        assert abs(h["R_sub_model_parallel"] / h["R_sub_ring"] - 1) < 0.20, name
        assert h["f_sub_model"] == pytest.approx(h["f_sub_hand"], rel=1e-9)
        assert 2.9e9 < h["f_sub_hand"] < 3.1e9


def test_self_resonance_and_low_frequency_q_by_ngspice(lna_coils):
    """ngspice's SRF within 15 % of the hand LC (the substrate's capacitance in; the former model, R only, put it
    ~3x higher), and Q at 1 GHz within 10 % of omega L / R_hand(1 GHz) (the former model, Rs fixed at f0, was
    ~35 % low there)."""
    from otrex.spiral import stack
    for name, g, pl, m, h in lna_coils:
        sim = model.simulate(f"t_hand_{name.lower()}", model.subckt(f"t_hand_{name.lower()}", m))
        if h["srf_hand"] < sim["fmax"]:
            assert sim["srf"] is not None and abs(sim["srf"] / h["srf_hand"] - 1) < 0.15, (name, sim["srf"])
        r1 = m.R_metal_dc * h["R_ratio"]["1"]["section"] + m.R_via
        q_hand = 2 * math.pi * 1e9 * m.L / r1
        assert abs(sim["Q_spots"]["1"] / q_hand - 1) < 0.10, (name, sim["Q_spots"]["1"], q_hand)
        assert sim["R_dc"] == pytest.approx(m.Rdc, rel=1e-4)
    assert stack.T0_C == 27.0


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_temperature_comes_from_the_simulation(temp):
    """One model, simulated at -40 and 125 C: R_dc = R_metal (1 + 3800e-6 (T - 27)) + R_vias (x1.37 at 125 C on
    TopMetal2), and R at f0 scales with it - the skin and crowding rise carried by the same tc1."""
    d = draw(Geometry(200.0, 8.0, 2.0, 3), "TC", ring=False)
    m = model.values(d.plan, d.tm1_pieces)
    t = model.subckt("t_tc", m)
    cold = model.simulate("t_tc", t, temp=27.0)
    hot = model.simulate("t_tc", t, temp=temp)
    hand = m.R_metal_dc * (1 + m.tc1 * (temp - 27.0)) + m.R_via
    assert hot["R_dc"] == pytest.approx(hand, rel=1e-4)
    assert cold["R_dc"] == pytest.approx(m.Rdc, rel=1e-4)
    k = 1 + m.tc1 * (temp - 27.0)
    z = model.ladder_z([m.f0 / k], m.R_metal_dc, m.ladder)[0].real * k   # Z(f; kR) = k Z(f/k; R)
    zc = model.ladder_z([m.f0], m.R_metal_dc * k,
                        (m.ladder[0] * k, m.ladder[1], m.ladder[2] * k, m.ladder[3]))[0].real
    assert zc == pytest.approx(z, rel=1e-9)
    assert (hot["R_f0"] > cold["R_f0"]) == (temp > 27.0)


def test_rc_corner_models_scale_r_and_c():
    from otrex.spiral import stack
    d = draw(SMALL, "RCX", ring=False)
    rcs = stack.rc_corners()
    typ = model.values(d.plan, d.tm1_pieces, rc=rcs["typ"])
    hi = model.values(d.plan, d.tm1_pieces, rc=rcs["rmax_cmax"])
    lo = model.values(d.plan, d.tm1_pieces, rc=rcs["rmin_cmin"])
    assert hi.R_tm2_dc / typ.R_tm2_dc == pytest.approx(14.5 / 11) and lo.R_tm2_dc / typ.R_tm2_dc == pytest.approx(7.5 / 11)
    assert hi.Cp1 / typ.Cp1 == pytest.approx(stack.c_factor("max")) and lo.Cp1 / typ.Cp1 == pytest.approx(stack.c_factor("min"))
    assert hi.L == typ.L == lo.L
    assert lo.Rs < typ.Rs < hi.Rs


def test_flow_writes_one_model_per_rc_corner_with_the_validation():
    """The short flow (what CI runs) writes build/spirals/models/<rc>/ for every RC corner of corners.toml and the
    hand comparison into its report."""
    from otrex.spiral import flow, stack
    if not (BUILD / "spirals" / "spirals_short.md").is_file():
        assert flow.main(["--short"]) == 0
    for rc in stack.rc_corners():
        for n in ("L_G", "L_E", "L_D"):
            t = (BUILD / "spirals" / "models" / rc / f"{n}.spice").read_text()
            assert f"RC corner {rc} " in t and f".subckt {n} a b sub" in t
    rep = (BUILD / "spirals" / "spirals_short.md").read_text()
    for head in ("## The model against hand values", "modified Wheeler", "Sakurai-Tamaru", "ring hand",
                 "SRF hand", "## RC corners and temperature"):
        assert head in rep
    rec = json.loads((BUILD / "spirals" / "spirals.json").read_text())
    assert {r["name"] for r in rec["spirals"]} == {"L_G", "L_E", "L_D"}
