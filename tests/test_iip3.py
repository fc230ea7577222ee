"""The two-tone IIP3 instrument of the LNA bench (otrex.benches.lna, issue 14 part 2), checked independently of the
LNA: the same bench code (input time constant, settling, coherent tones, both IM3 products, slope check) drives a
known cubic nonlinearity (tests/cases/cubic_two_tone.spice, a behavioural source behind an RC input like the LNA's)
whose IIP3 is known in closed form; the spec check passes it just inside the limit and fails it just past; the worse
of the two IM3 products is the figure and the slope check runs on it."""
import math

import numpy as np
import pytest

from otrex import corners, faults, spec, spice
from otrex.benches import lna

from conftest import CASES

TYP = corners.get("typ")
CASE = (CASES / "cubic_two_tone.spice").read_text()
#: the case's input network (tests/cases/cubic_two_tone.spice) and the bench's source resistance
CB, RT, RS = 2e-12, 5e3, 50.0
G1, G2 = 0.02, 0.1
ROW = next(r for r in spec.load_table() if r.key == "lna.iip3")
SPACING = 20e6


def h_in(f):
    """v(x) / EMF of one tone: the source's 50 ohm, CB in series, RT to ground."""
    return RT / (RT + RS + 1 / (2j * math.pi * f * CB))


def g3_for(iip3_dbm, f1, f2):
    """g3 (negative: compressive) whose small-signal IIP3, referred to the available power per tone, is iip3_dbm:
    at the intercept (3/4)|g3| A1 A2 = |g1| with A_k = |H(f_k)| a and a^2 = 8 * 50 ohm * P."""
    a2 = 8 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)
    return -G1 / (0.75 * abs(h_in(f1)) * abs(h_in(f2)) * a2)


def expected(g3, plan, powers=lna.P_TONES_SIGNOFF_DBM):
    """What the bench must read, in closed form: per input power (default: the sign-off form's), the output at each tone (g1 A + g3 (3/4 A^3 +
    3/2 A B^2)) and at each IM3 product ((3/4) g3 A^2 B) of the memoryless cubic; the IIP3 of each product referred to
    the tone beside it, averaged over the powers. -> {lower, upper} in dBm."""
    out = {"lower": [], "upper": []}
    for p in powers:
        a = math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10))
        A1, A2 = abs(h_in(plan.f1)) * a, abs(h_in(plan.f2)) * a
        fund1 = abs(G1 * A1 + g3 * (0.75 * A1 ** 3 + 1.5 * A1 * A2 ** 2))
        fund2 = abs(G1 * A2 + g3 * (0.75 * A2 ** 3 + 1.5 * A2 * A1 ** 2))
        out["lower"].append(p + 10 * math.log10(fund1 / abs(0.75 * g3 * A1 ** 2 * A2)))
        out["upper"].append(p + 10 * math.log10(fund2 / abs(0.75 * g3 * A2 ** 2 * A1)))
    return {k: float(np.mean(v)) for k, v in out.items()}


def cubic(g3, tag):
    text = f".param g1={G1} g2={G2} g3={g3:.9e}\n" + CASE
    return lna.TwoToneDUT(f"cubic_{tag}", lambda rf: text + "\n" + rf, "x")


def measure(g3, tag, powers=None):
    tt = lna.spice_two_tone(TYP, spacings=(SPACING,), dut=cubic(g3, tag), powers=powers)
    return tt, lna.iip3_over_spacings(tt)


@pytest.fixture(scope="module")
def at_minus_ten():
    plan = lna.tone_plan(SPACING)
    g3 = g3_for(-10.0, plan.f1, plan.f2)
    return plan, g3, measure(g3, "m10")


def test_the_input_time_constant_is_the_rc_of_the_case(at_minus_ten):
    tt = at_minus_ten[2][0]
    # one pole at 1 / (2 pi CB (RT + RS)); its zero (1 / (2 pi CB RS), 100x higher) moves the -45 degree point by
    # ~2 % (measured 9.90 ns against 10.1 ns)
    assert tt["tau"]["tau_s"] == pytest.approx(CB * (RT + RS), rel=0.05)
    assert tt["settle_s"] == pytest.approx(lna.N_TAU * tt["tau"]["tau_s"])
    # |Z| at the difference frequency: RT || (RS + 1 / (j w CB))
    w = 2 * math.pi * SPACING
    z = 1 / (1 / RT + 1 / (RS + 1 / (1j * w * CB)))
    assert tt["tau"]["z_at_spacing_ohm"]["20"] == pytest.approx(abs(z), rel=0.01)


def test_a_known_cubic_reads_its_closed_form_iip3(at_minus_ten):
    """20 MHz spacing, the sign-off form's two powers: both products within 0.05 dB of the closed form (incl. the
    tones' compression by g3), and within 0.5 dB of the textbook small-signal IIP3 (-10 dBm)."""
    plan, g3, (tt, (iip3, info)) = at_minus_ten
    assert tt["powers_dbm"] == list(lna.P_TONES_SIGNOFF_DBM)
    want = expected(g3, plan)
    got = info["spacings"]["20"]
    assert got["iip3_lower"] == pytest.approx(want["lower"], abs=0.05)
    assert got["iip3_upper"] == pytest.approx(want["upper"], abs=0.05)
    assert iip3 == pytest.approx(-10.0, abs=0.5)
    assert iip3 == min(got["iip3_lower"], got["iip3_upper"])
    # the slopes of the worse product are 1:1 and 3:1
    assert all(abs(s1 - 1) < 0.02 and abs(s3 - 3) < 0.02 for s1, s3 in got[got["worse"]]["slopes"])


def test_the_datasheet_form_s_three_powers_read_the_same_cubic(at_minus_ten):
    """The datasheet form (--corners long, make faults) runs all three powers (two slopes checked): the same cubic
    reads its closed form for those powers, and the two forms agree within 0.05 dB."""
    plan, g3, (_, (iip3_signoff, _)) = at_minus_ten
    tt, (iip3, info) = measure(g3, "m10_long", powers=lna.tone_powers("long"))
    assert tt["powers_dbm"] == list(lna.P_TONES_DBM) and len(lna.P_TONES_DBM) == 3
    want = expected(g3, plan, lna.P_TONES_DBM)
    got = info["spacings"]["20"]
    assert got["iip3_lower"] == pytest.approx(want["lower"], abs=0.05)
    assert got["iip3_upper"] == pytest.approx(want["upper"], abs=0.05)
    assert len(got[got["worse"]]["slopes"]) == 2 and iip3 == pytest.approx(iip3_signoff, abs=0.05)
    assert lna.tone_powers("signoff") == lna.P_TONES_SIGNOFF_DBM and lna.tone_powers(None) == lna.P_TONES_SIGNOFF_DBM


def test_the_two_tone_needs_two_powers_at_least():
    plan = lna.tone_plan(SPACING)
    with pytest.raises(lna.BenchError, match="two or more"):
        lna.spice_two_tone(TYP, spacings=(SPACING,), dut=cubic(g3_for(-10.0, plan.f1, plan.f2), "one"),
                           powers=(-40.0,))


def test_the_spec_check_passes_a_cubic_just_inside_the_limit_and_fails_it_just_past(gate):
    """Cubics whose closed-form reading is 0.05 dB inside / past lna.iip3's limit, through the bench and the spec
    check (faults.verdicts: the LNA rows of spec.toml against a results file)."""
    plan = lna.tone_plan(SPACING)
    # the closed-form reading of a cubic is its small-signal IIP3 plus the tones' compression (a fixed offset): aim
    # the reading, not the small-signal figure, at limit +/- 0.05 dB
    off = min(expected(g3_for(ROW.limit, plan.f1, plan.f2), plan).values()) - ROW.limit
    seen = {}
    for side, step in (("inside", 0.05), ("past", -0.05)):
        g3 = g3_for(ROW.limit + step - off, plan.f1, plan.f2)
        assert min(expected(g3, plan).values()) == pytest.approx(ROW.limit + step, abs=1e-3)
        _, (iip3, _) = measure(g3, side)
        v = faults.verdicts([{"name": "iip3", "corner": "typ", "value": iip3}], "typ")["iip3"]
        assert v["status"] == ("pass" if side == "inside" else "FAIL")
        seen[side] = (f"{iip3:.3f}", v["pass"])
    gate("spec row lna.iip3 through the two-tone bench (a known cubic, 20 MHz)", f"{ROW.limit:g} dBm",
         *seen["inside"], *seen["past"])


def _points(lower, upper, slope_lower=3.0, slope_upper=3.0):
    """Two-tone points at the bench's powers: both tones on a 1:1 line, each product on its own line and IIP3."""
    pts = []
    for p in lna.P_TONES_DBM:
        fund = p + 17.0
        pts.append(dict(p_in=p, f1=fund, f2=fund,
                        im3_lower=fund - 2 * (lower - p) + (slope_lower - 3.0) * (p - lna.P_TONES_DBM[0]),
                        im3_upper=fund - 2 * (upper - p) + (slope_upper - 3.0) * (p - lna.P_TONES_DBM[0])))
    return pts


def test_the_worse_product_is_the_figure_not_the_db_average():
    iip3, info = lna.iip3_products(_points(lower=-7.5, upper=-4.5))
    assert iip3 == pytest.approx(-7.5) and info["worse"] == "lower"
    assert info["iip3_lower"] == pytest.approx(-7.5) and info["iip3_upper"] == pytest.approx(-4.5)
    iip3, info = lna.iip3_products(_points(lower=-3.0, upper=-6.0))
    assert iip3 == pytest.approx(-6.0) and info["worse"] == "upper"


def test_the_slope_check_runs_on_the_worse_product():
    # the worse product off its 3:1 line: no IIP3 (the bench stops; a fault run reports NaN, which fails)
    with pytest.raises(lna.SlopeError, match="slopes"):
        lna.iip3_products(_points(lower=-7.5, upper=-4.5, slope_lower=2.5))
    # the better product off its line does not hide the worse one's figure (nor can it make it better)
    iip3, info = lna.iip3_products(_points(lower=-7.5, upper=-4.5, slope_upper=2.5))
    assert iip3 == pytest.approx(-7.5)


@pytest.mark.parametrize("lower_worse", [True, False])
def test_a_window_not_settled_beside_the_worse_product_gives_no_figure(lower_worse):
    """Issue 36: a window whose empty bins beside the worse IM3 product hold more than BESIDE_DB against it (a start-up
    still ringing: the extracted LNA at typical read its -45 dBm product 0.2 dB under its neighbour) gives no figure
    (SlopeError: the bench stops; a fault or extracted run reports NaN); just inside the limit it gives the figure; the
    better product's neighbours do not decide it."""
    lo, up = (-7.5, -4.5) if lower_worse else (-4.5, -7.5)
    worse, better = ("lower", "upper") if lower_worse else ("upper", "lower")
    seen = {}
    for name, d in (("inside", -0.5), ("past", 0.5)):
        pts = _points(lower=lo, upper=up)
        for i, q in enumerate(pts):
            q[f"im3_{worse}_beside"] = q[f"im3_{worse}"] + (lna.BESIDE_DB + d if i == 0 else -60.0)
            q[f"im3_{better}_beside"] = q[f"im3_{better}"] + 10.0        # the better product's: never read
        try:
            seen[name] = lna.iip3_products(pts)[0]
        except lna.SlopeError as e:
            assert "not settled" in str(e)
            seen[name] = None
    assert seen["inside"] == pytest.approx(-7.5) and seen["past"] is None


@pytest.mark.parametrize("spacing", sorted(set(lna.SPACINGS + lna.SPACINGS_LONG)))
def test_the_bins_beside_each_product_are_empty(spacing):
    """empty_beside: near each IM3 product some bins hold no mixing product of order <= 7, in every plan (the
    spacing's own grid at 40 MHz included), and none of them is a product's."""
    plan = lna.tone_plan(spacing)
    taken = {plan.bin(abs(i * plan.f1 + j * plan.f2)) for i in range(-7, 8) for j in range(-7, 8)
             if abs(i) + abs(j) <= 7}
    for f in plan.im3.values():
        b = lna.empty_beside(plan, f)
        assert b and not set(b) & taken and all(abs(k - plan.bin(f)) <= 4 for k in b)


def test_the_worst_spacing_is_the_figure_and_a_spacing_off_the_slopes_fails_it():
    tt = {"tau": {}, "settle_s": 0.0, "h_s": lna.H_TT,
          "points": {"20": _points(-7.0, -6.0), "100": _points(-4.0, -3.5)}}
    iip3, info = lna.iip3_over_spacings(tt)
    assert iip3 == pytest.approx(-7.0) and info["worst_spacing_mhz"] == 20.0
    tt["points"]["100"] = _points(-4.0, -3.5, slope_lower=3.4)
    with pytest.raises(lna.SlopeError, match="100 MHz"):
        lna.iip3_over_spacings(tt)


@pytest.mark.parametrize("spacing", sorted(set(lna.SPACINGS + lna.SPACINGS_LONG)))
def test_every_tone_and_product_sits_on_its_own_bin(spacing):
    plan = lna.tone_plan(spacing)
    fs = [plan.f1, plan.f2, *plan.im3.values()]
    assert plan.f1 + plan.f2 == pytest.approx(2 * lna.F_TT) and plan.f2 - plan.f1 == pytest.approx(spacing)
    assert all(abs(f * plan.t_win - round(f * plan.t_win)) < 1e-9 for f in fs)       # whole periods in the window
    assert len({plan.bin(f) for f in fs}) == 4 and plan.n * plan.h == pytest.approx(plan.t_win, rel=1e-12)
    # and no other product of order <= 3 (difference frequency, harmonics, sums) lands on an IM3 bin
    others = {plan.bin(abs(i * plan.f1 + j * plan.f2)) for i in range(-3, 4) for j in range(-3, 4)
              if abs(i) + abs(j) <= 3 and (i, j) not in ((2, -1), (-2, 1), (-1, 2), (1, -2))}
    assert not others & {plan.bin(f) for f in plan.im3.values()}


def test_a_two_tone_deck_past_the_point_count_is_refused_before_it_runs():
    """Limits by count: a spacing whose coherent window needs more than MAX_POINTS steps (7 MHz about 5.5 GHz: a 500
    kHz grid, a 2 us window, 400 000 steps) is refused by the runner before ngspice starts."""
    plan = lna.tone_plan(7e6)
    assert plan.n > spice.MAX_POINTS
    dut = cubic(g3_for(-10.0, plan.f1, plan.f2), "refused")
    with pytest.raises(spice.SpiceError, match="max_points"):
        lna.two_tone(TYP, -40.0, plan, 1e-9, dut)


def test_a_probe_at_no_node_of_the_dut_stops_the_bench():
    """A probe node the DUT does not have (a renamed base, a wrong netlist) sees only ngspice's shunt conductance:
    no pole, no time constant to settle on - the bench stops instead of settling on a made-up figure."""
    plan = lna.tone_plan(SPACING)
    dut = cubic(g3_for(-10.0, plan.f1, plan.f2), "noprobe")
    with pytest.raises(lna.BenchError, match="no dominant pole"):
        lna.input_time_constant(TYP, lna.TwoToneDUT(dut.name, dut.netlist, "nonode"), (SPACING,))
