"""Noise theory: IEEE <-> X-parameter conversions (seed 004 sec. II), their bounds, eq. (3.1), and the
cross-check of the X-parameters against ngspice's own NF."""
import numpy as np
import pytest

from otrex import noise
from otrex.noise import UnphysicalNoise, ieee_to_x, x_to_ieee

RNG = np.random.default_rng(20261216)


def _random_ieee(n):
    """Random physical IEEE sets: |Gamma_opt|, |S11| up to 0.95; those whose X1 < 0 are unphysical (rejected)."""
    out = []
    while len(out) < n:
        te = RNG.uniform(0.5, 1000.0)
        t = RNG.uniform(1.0, 2000.0)
        go = RNG.uniform(0, 0.95) * np.exp(1j * RNG.uniform(-np.pi, np.pi))
        s11 = RNG.uniform(0, 0.95) * np.exp(1j * RNG.uniform(-np.pi, np.pi))
        try:
            x = ieee_to_x(te, t, go, s11)
        except UnphysicalNoise:
            continue
        out.append((te, t, go, s11, x))
    return out


def test_round_trip_ieee_x_ieee_is_exact():
    worst = 0.0
    sets = _random_ieee(1000)
    assert max(abs(s[2]) for s in sets) > 0.9 and max(abs(s[3]) for s in sets) > 0.9
    for te, t, go, s11, x in sets:
        te2, t2, go2 = x_to_ieee(*x, s11)
        worst = max(worst, abs(te2 - te) / te, abs(t2 - t) / t, abs(go2 - go) / max(abs(go), 1e-3))
    assert worst <= 1e-12, worst


def test_round_trip_x_ieee_x_is_exact():
    worst, n = 0.0, 0
    while n < 1000:
        x1, x2 = RNG.uniform(1, 1000, 2)
        x12 = RNG.uniform(0, 0.999) * np.sqrt(x1 * x2) * np.exp(1j * RNG.uniform(-np.pi, np.pi))
        s11 = RNG.uniform(0, 0.95) * np.exp(1j * RNG.uniform(-np.pi, np.pi))
        te, t, go = x_to_ieee(x1, x2, x12, s11)
        if abs(go) >= 0.95:
            continue
        y = ieee_to_x(te, t, go, s11)
        worst = max(worst, abs(y[0] - x1) / x1, abs(y[1] - x2) / x2, abs(y[2] - x12) / abs(x12))
        n += 1
    assert worst <= 1e-12, worst


def test_x1_bound_holds_and_violations_are_rejected():
    for te, t, go, s11, x in _random_ieee(300):
        assert x[0] >= 0 and x[1] >= 0 and abs(x[2]) ** 2 <= x[0] * x[1] * (1 + 1e-12)
    # large T_e,min with tiny t and a matched input: X1 = T_e,min (|S11|^2 - 1) + ... < 0
    with pytest.raises(UnphysicalNoise, match="X1"):
        ieee_to_x(500.0, 1.0, 0.5, 0.0)


@pytest.mark.parametrize("args,needle", [
    ((-1.0, 10.0, 0.1, 0.1), "T_e,min"), ((10.0, -5.0, 0.1, 0.1), "t = "), ((10.0, 10.0, 1.0, 0.1), "Gamma_opt"),
    ((10.0, 10.0, 0.1, 1.2j), "S11"), ((float("nan"), 10.0, 0.1, 0.1), "T_e,min")])
def test_unphysical_ieee_input_is_a_clear_error(args, needle):
    with pytest.raises(UnphysicalNoise, match=needle):
        ieee_to_x(*args)


def test_unphysical_x_input_is_a_clear_error():
    with pytest.raises(UnphysicalNoise, match="X1"):
        x_to_ieee(-10.0, 100.0, 0.0, 0.2)
    with pytest.raises(UnphysicalNoise, match="correlation"):
        x_to_ieee(10.0, 10.0, 20.0, 0.2)


def test_rn_t_helpers_are_inverse_and_explicit():
    assert noise.rn_to_t(50.0) == pytest.approx(4 * 290.0)
    assert noise.t_to_rn(noise.rn_to_t(37.0)) == pytest.approx(37.0)
    assert noise.te_to_f(noise.f_to_te(1.7)) == pytest.approx(1.7)


def test_noise_temperature_from_x_matches_eq33():
    for te, t, go, s11, x in _random_ieee(200):
        gs = RNG.uniform(0, 0.9) * np.exp(1j * RNG.uniform(-np.pi, np.pi))
        f_ieee = noise.f_of_source(1 + te / 290, noise.t_to_rn(t), go, gs)
        assert 1 + noise.te_of_source_x(*x, s11, gs) / 290 == pytest.approx(f_ieee, rel=1e-9)
    # X2 is T_e with a matched source (seed 004, line 130)
    te, t, go, s11, x = _random_ieee(1)[0]
    assert noise.te_of_source_x(*x, s11, 0.0) == pytest.approx(x[1], rel=1e-12)


def test_eq31_limits():
    """Eq. (3.1): with beta and f_T unbounded F -> 1; with r_b + r_e = 0, F = 1 + n/beta + sqrt(n^2/beta)."""
    f, db = noise.nfmin_eq31(1e10, a_e=1e-12, r_be=50.0, f0=5e9, f_t=1e20, beta=1e20)
    assert f == pytest.approx(1.0, abs=1e-6) and db == pytest.approx(0.0, abs=1e-5)
    f, _ = noise.nfmin_eq31(1e10, a_e=1e-12, r_be=0.0, f0=5e9, f_t=2e11, beta=400.0, n=1.0)
    assert f == pytest.approx(1 + 1 / 400 + np.sqrt(1 / 400))
    # NF rises with r_b + r_e and with f0/f_T
    a = noise.nfmin_eq31(1e10, a_e=1e-12, r_be=50.0, f0=5e9, f_t=2e11, beta=400.0)[0]
    assert noise.nfmin_eq31(1e10, a_e=1e-12, r_be=100.0, f0=5e9, f_t=2e11, beta=400.0)[0] > a
    assert noise.nfmin_eq31(1e10, a_e=1e-12, r_be=50.0, f0=5e9, f_t=1e11, beta=400.0)[0] > a
    with pytest.raises(ValueError):
        noise.nfmin_eq31(-1.0, a_e=1e-12, r_be=50.0, f0=5e9, f_t=2e11, beta=400.0)


def test_x_parameters_against_ngspice_nf_at_three_source_impedances():
    from otrex import sizing
    rows = sizing.nf_crosscheck(nx=4, i_c=2e-3, z_sources=(25.0, 50.0, 100.0))
    assert len(rows) == 3
    nfs = [r["nf_ngspice_db"] for r in rows]
    assert max(nfs) - min(nfs) > 0.5  # the three impedances really differ in noise
    for r in rows:
        assert r["nf_ieee_db"] == pytest.approx(r["nf_ngspice_db"], abs=1e-4)
        assert r["nf_x_db"] == pytest.approx(r["nf_ngspice_db"], abs=1e-4)


# ------------------------------------------------------------------- NF referred to T0 = 290 K (issue 14, part 1)
def test_nf_to_t0_is_the_ieee_conversion():
    """F_290 = 1 + (F_T - 1) T/290: identity at 290 K, a noiseless two-port stays 0 dB, arrays and scalars alike."""
    t290 = 290.0 - 273.15
    assert noise.nf_to_t0(1.7, t290) == pytest.approx(1.7, abs=1e-12)
    assert noise.nf_to_t0(0.0, 125.0) == pytest.approx(0.0, abs=1e-12)
    f_t = 10 ** (1.5 / 10)
    assert noise.nf_to_t0(1.5, 125.0) == pytest.approx(10 * np.log10(1 + (f_t - 1) * 398.15 / 290), abs=1e-12)
    a = noise.nf_to_t0(np.array([1.0, 1.5]), 125.0)
    assert a.shape == (2,) and a[1] == pytest.approx(noise.nf_to_t0(1.5, 125.0))
    # the figure: an LNA at 1.50 dB (circuit temperature, 125 C) is 1.95 dB at 290 K
    assert noise.nf_to_t0(1.50, 125.0) == pytest.approx(1.95, abs=0.01)
    # hotter than 290 K the figure rises, colder it falls
    assert noise.nf_to_t0(1.5, 27.0) > 1.5 > noise.nf_to_t0(1.5, -40.0)


def test_nf_to_t0_source_ratio_keeps_source_only_noise_at_its_value():
    """A circuit whose only noise is its source (r = F_T, e.g. an ideal commutator with r = pi^2/4) has the same F at
    every reference; r = 1 is the two-port form."""
    r = np.pi ** 2 / 4
    nf = 10 * np.log10(r)
    for t in (-40.0, 27.0, 125.0):
        assert noise.nf_to_t0(nf, t, r) == pytest.approx(nf, abs=1e-12)
    assert noise.nf_to_t0(2.0, 125.0, 1.0) == noise.nf_to_t0(2.0, 125.0)
    # source noise doubled by a termination as noisy as the source (circuit noise): F_290 = r (1 + T/290)
    assert noise.nf_to_t0(10 * np.log10(2 * r), 125.0, r) == pytest.approx(10 * np.log10(r * (1 + 398.15 / 290)))


@pytest.mark.parametrize("args,needle", [((1.0, -274.0), "absolute zero"), ((1.0, float("nan")), "absolute zero"),
                                         ((1.0, 27.0, 0.5), "source_ratio")])
def test_nf_to_t0_refuses_impossible_input(args, needle):
    with pytest.raises(ValueError, match=needle):
        noise.nf_to_t0(*args)


RES_SP = "V1 in 0 dc 0 ac 1 portnum 1 z0 50\nR1 in out 50\nV2 out 0 dc 0 ac 1 portnum 2 z0 50"
RES_NOISE = "VS src 0 dc 0 ac 1\nRS src in 50\nR1 in out 50\nRL out 0 50 noisy=0"


@pytest.mark.parametrize("corner", ["wcs_hv_cold", "typ", "wcs_lv_hot"])
def test_series_resistor_nf_through_ngspice_is_referred_to_290k(corner):
    """A 50-ohm series resistor between 50-ohm ports: F_T = 2 at any circuit temperature T (ngspice's reference), by
    the IEEE definition F = 1 + T/290 (10 log10(1 + T/290): 2.562 / 3.086 / 3.753 dB at -40 / 27 / 125 C). Through the
    real ngspice path - `.sp` with donoise and `.noise` against 4kTR_s at T - and the LNA bench's own conversions."""
    from otrex import corners, spice
    from otrex.benches import lna
    c = corners.get(corner)
    want = 10 * np.log10(1 + (c.temp + 273.15) / 290.0)
    sp = spice.run(f"t_nf290_res_sp_{c.name}", RES_SP, "sp lin 1 5.5e9 5.5e9 1\nwrite sp.raw nf\n", c,
                   expect={"sp": ["nf"]})
    nf_t = float(sp.vec("sp", "nf")[0].real)
    assert nf_t == pytest.approx(3.0103, abs=1e-3)               # ngspice: source at the circuit temperature
    assert lna.sp_nf_t0(nf_t, c) == pytest.approx(want, abs=1e-3)
    nz = spice.run(f"t_nf290_res_noise_{c.name}", RES_NOISE,
                   "noise v(out) VS lin 1 5.5e9 5.5e9\nsetplot noise1\nwrite n.raw inoise_spectrum\n", c,
                   expect={"n": ["inoise_spectrum"]})
    assert lna.noise_nf_t0(float(abs(nz.vec("n", "inoise_spectrum")[0])), c) == pytest.approx(want, abs=1e-3)
    assert {"wcs_hv_cold": 2.562, "typ": 3.086, "wcs_lv_hot": 3.753}[corner] == pytest.approx(want, abs=5e-4)
