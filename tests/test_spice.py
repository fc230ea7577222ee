"""The ngspice runner: a good deck returns vectors; every kind of failure raises SpiceError naming the deck."""
import numpy as np
import pytest

from otrex import corners, spice

GOOD = "V1 a 0 1\nR1 a b 1k\nR2 b 0 3k"


def test_good_deck_returns_named_vectors():
    r = spice.run("t_good", GOOD, "op\nwrite op.raw v(b) i(v1)", expect={"op": ["v(b)"]})
    assert r.vec("op", "v(b)")[0] == pytest.approx(0.75, rel=1e-9)
    assert r.vec("op", "i(v1)")[0] == pytest.approx(-0.25e-3, rel=1e-9)
    assert (r.deck.parent / ".spiceinit").is_file()


@pytest.mark.parametrize("name,net,ctl,needle", [
    ("unknown_model", "X1 c b 0 0 npn13G9 Nx=2\nV1 c 0 1\nV2 b 0 0.8", "op\nwrite op.raw all", "unknown subckt"),
    ("singular", "R1 a b 1k\nR2 b a 1k\nV1 c 0 1\nR3 c 0 1k", "op\nwrite op.raw all", "stepping failed"),
    ("voltage_loop", "V1 a 0 1\nV2 a 0 2\nR1 a 0 1k", "op\nwrite op.raw all", "exit 1"),
    ("nan", "V1 a 0 1\nR1 a 0 1k", "op\nlet y = ln(0)\nwrite op.raw all y", "NaN"),
    ("missing_vector", GOOD, "op\nwrite op.raw v(a)", "missing"),
    ("no_raw", GOOD, "op", "was not written"),
])
def test_failures_raise_naming_the_deck(name, net, ctl, needle):
    with pytest.raises(spice.SpiceError) as e:
        spice.run(f"t_{name}", net, ctl, expect={"op": ["v(b)"]})
    assert f"t_{name}.spice" in str(e.value)
    assert needle.lower() in str(e.value).lower()


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: "
                                  "trouble with node \"b\"", "Error: no such vector v(x)",
                                  "tran simulation(s) aborted"])
def test_fatal_log_lines_are_recognised(line):
    assert any(p.search(line) for p in spice._FATAL)


def test_kit_soa_warning_fails_unless_asked_for():
    net = "VC c 0 1.75\nVB b 0 0.85\nX1 c b 0 0 npn13G2 Nx=1"
    with pytest.raises(spice.SpiceError, match="safe-operating-area"):
        spice.run("t_soa_warn", net, "op\nwrite op.raw all")
    r = spice.run("t_soa_warn2", net, "op\nwrite op.raw all", allow_soa_warnings=True)
    assert r.soa_warnings and "Vce" in r.soa_warnings[0]


def test_corner_libs_and_conditions_reach_the_deck():
    c = corners.get("wcs_lv_hot")
    r = spice.run("t_corner", GOOD, "op\nwrite op.raw v(b)", c)
    txt = r.deck.read_text()
    for lib in c.lib_lines():
        assert lib in txt
    assert f".temp {c.temp}" in txt and f".param vdd={c.vdd}" in txt
    assert "TEMP = 125" in r.stdout


def test_parse_raw_complex(tmp_path):
    r = spice.run("t_ac", "V1 a 0 dc 0 ac 1\nR1 a b 1k\nC1 b 0 1n", "ac lin 3 1e5 3e5\nwrite ac.raw v(b)")
    f, vb = r.vec("ac", "frequency").real, r.vec("ac", "v(b)")
    expect = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-9)
    assert np.allclose(vb, expect, rtol=1e-6)


def test_a_stepping_failure_counts_only_when_no_later_step_completes():
    recovered = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert spice._unrecovered(recovered) == []
    lost = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Warning: True gmin stepping failed", "Warning: source stepping failed"]
    assert len(spice._unrecovered(lost)) == 3
    # a failure of one search is not forgiven by a later, separate search completing
    two = lost + ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert len(spice._unrecovered(two)) == 3


def test_monte_carlo_loop_redraws_and_a_short_or_nan_loop_fails():
    net = "V1 a 0 1\nXR1 a b 0 rppd w=1e-6 l=10e-6 b=0 m=1 mm_ok=1\nXR2 b 0 0 rppd w=1e-6 l=10e-6 b=0 m=1 mm_ok=1"
    body = "op\nlet vb = v(b)\necho MCV $&k $&vb"
    r = spice.run("t_mc", net, spice.mc_control(3, 1, body, "op\nwrite nom.raw v(b)"), mismatch=True,
                  expect={"nom": ["v(b)"]})
    a = spice.mc_echoes(r, "MCV", 3)
    assert a.shape == (3, 1) and len(set(np.round(a[:, 0], 9))) == 3      # three different draws
    with pytest.raises(spice.SpiceError, match="printed 3 of 4"):
        spice.mc_echoes(r, "MCV", 4)
    r.stdout += "\nMCV 3 nan"
    with pytest.raises(spice.SpiceError, match="NaN"):
        spice.mc_echoes(r, "MCV", 4)


def test_deck_folder_spiceinit_is_the_kits_plus_one_thread_per_deck():
    from otrex import kit
    r = spice.run("t_init", GOOD, "op\nwrite op.raw v(b)")
    text = (r.deck.parent / ".spiceinit").read_text()
    assert text.startswith(kit.spiceinit().read_text()) and text.rstrip().endswith("set num_threads=1")


def test_thermal_nodeset_names_every_self_heating_node_ngspice_has(tmp_path):
    """The nodeset reaches devices inside nested subcircuits and included files, and each name it writes is a node
    ngspice knows (its operating point prints it); a netlist without kit devices gets none."""
    inc = tmp_path / "inner.spice"
    inc.write_text(".subckt inner c b e\nXQ c b e 0 npn13G2 Nx=1\nXR b e 0 rppd w=1e-6 l=2e-6 b=0 m=1\n.ends inner\n")
    net = (f".include {inc}\n.subckt outer c b\nXI c b e inner\nXRE e 0 0 rsil w=1e-6 l=2e-6 b=0 m=1\n.ends outer\n"
           "XO c b outer\nXQTOP c b 0 0 npn13G2 Nx=1\nV1 c 0 1.2\nV2 b 0 0.8")
    ns = spice.thermal_nodeset(net)
    names = sorted(x.split("(")[1].split(")")[0] for x in ns.split()[1:])
    assert names == ["xo.xi.xq.t", "xo.xi.xr.dt", "xo.xre.dt", "xqtop.t"]
    r = spice.run("t_thermal", net + "\n" + ns, "op\nwrite op.raw " + " ".join(f"v({n})" for n in names),
                  expect={"op": [f"v({n})" for n in names]})
    # a device that dissipates has a temperature rise: the node is the real thermal node, not a stray name
    assert r.vec("op", "v(xqtop.t)")[0].real > 0
    assert spice.thermal_nodeset(GOOD) == ""


# ------------------------------------------------------------------------------------------------ counts, not seconds
RC = "V1 a 0 dc 1\nR1 a b 1k\nC1 b 0 1n"
TRAN = "tran 1n 1u 0 1n\nwrite tr.raw v(b)"


def test_point_count_just_inside_passes_and_one_past_fails_naming_the_count_and_deck():
    n = spice.run("t_points", RC, TRAN).vec("tr", "v(b)").size      # 1008: 1000 planned + the first small steps
    assert n > 1000
    assert spice.run("t_points_in", RC, TRAN, max_points=n).vec("tr", "v(b)").size == n
    with pytest.raises(spice.SpiceError) as e:
        spice.run("t_points_past", RC, TRAN, max_points=n - 1)
    assert f"max_points = {n - 1}" in str(e.value) and "t_points_past.spice" in str(e.value)


def test_a_transient_planning_more_points_than_the_count_is_refused_before_it_runs():
    with pytest.raises(spice.SpiceError, match="plans 1000 time points, more than max_points = 999") as e:
        spice.run("t_plan", RC, TRAN, max_points=999)
    assert "t_plan.spice" in str(e.value)
    assert spice.planned_points("op\n  tran 5e-12 4e-08 2.5e-08 5e-12 uic\nwrite a.raw x") == [
        ("tran 5e-12 4e-08 2.5e-08 5e-12 uic", 8000)]      # from 0, the unrecorded steps included
    assert spice.planned_points("tran 1u 1.2m 0 5u") == [("tran 1u 1.2m 0 5u", 1200)]
    assert spice.planned_points("tran 20n 6u") == [("tran 20n 6u", 300)]


@pytest.mark.parametrize("tok,val", [("20n", 20e-9), ("1.2m", 1.2e-3), ("5e-12", 5e-12), ("3meg", 3e6), ("1uF", 1e-6),
                                     ("2", 2.0), (".5p", 0.5e-12)])
def test_spice_numbers(tok, val):
    assert spice.spice_number(tok) == pytest.approx(val, rel=1e-12)


def test_every_deck_states_its_counts_and_a_convergence_failure_names_them():
    r = spice.run("t_counts", GOOD, "op\nwrite op.raw v(b)")
    txt = r.deck.read_text()
    assert f"itl1={spice.ITL1} itl2={spice.ITL2} itl4={spice.ITL4}" in txt
    assert f"stop after {spice.MAX_POINTS + 1}" in txt
    with pytest.raises(spice.SpiceError, match=f"itl1={spice.ITL1} Newton iterations") as e:
        spice.run("t_counts_fail", "R1 a b 1k\nR2 b a 1k\nV1 c 0 1\nR3 c 0 1k", "op\nwrite op.raw all")
    assert "t_counts_fail.spice" in str(e.value)


def test_no_wall_clock_limit_is_left_in_the_runner():
    import inspect
    assert "timeout" not in inspect.signature(spice.run).parameters
