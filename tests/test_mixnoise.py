"""The mixer-noise method (frozen-LO phase average) reproduces the analytic SSB NF of an ideal commutator."""
import math

import pytest

from otrex import mixnoise


@pytest.fixture(scope="module")
def ideal():
    return mixnoise.validate_ideal(phases=8)


def test_method_reproduces_pi2_over_4(ideal):
    """pi^2/4 with the source at the circuit temperature (ngspice's figure) and referred to 290 K (the source is the
    commutator's only noise, so its SSB figure is pi^2/4 at any reference)."""
    assert ideal["a_c"] == pytest.approx(1 / math.pi, rel=2e-3)
    assert abs(ideal["nf_circuit_t_db"] - ideal["nf_analytic_db"]) < 0.05
    assert abs(ideal["nf_db"] - ideal["nf_analytic_db"]) < 0.05
    assert ideal["source_ratio"] == pytest.approx(math.pi ** 2 / 4, rel=5e-3)


def test_method_at_125c_still_gives_pi2_over_4_at_both_references():
    hot = mixnoise.validate_ideal(phases=8, corner="wcs_lv_hot")
    assert hot["temp_c"] == 125.0
    assert abs(hot["nf_circuit_t_db"] - hot["nf_analytic_db"]) < 0.05
    assert abs(hot["nf_db"] - hot["nf_analytic_db"]) < 0.05


def test_a_dsb_gain_would_be_caught(ideal):
    """Planted fault: counting both sidebands (conversion power doubled) gives ~0.9 dB - not the analytic 3.92 dB."""
    f = 10 ** (ideal["nf_db"] / 10) / 2
    assert abs(10 * math.log10(f) - ideal["nf_analytic_db"]) > 1.0


def test_off_grid_tone_is_refused():
    import numpy as np
    t = np.linspace(0, 1e-8, 1000, endpoint=False)
    with pytest.raises(ValueError, match="grid"):
        mixnoise.coherent_amplitude(t, np.sin(2 * np.pi * 1.03e9 * t), 1.03e9, 0.0, 1e-8)
