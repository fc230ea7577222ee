"""The mixer-noise method (frozen-LO phase average) reproduces the analytic SSB NF of an ideal commutator."""
import math

import pytest

from otrex import mixnoise


@pytest.fixture(scope="module")
def ideal():
    return mixnoise.validate_ideal(phases=8)


def test_method_reproduces_pi2_over_4(ideal):
    assert ideal["a_c"] == pytest.approx(1 / math.pi, rel=2e-3)
    assert abs(ideal["nf_db"] - ideal["nf_analytic_db"]) < 0.05


def test_a_dsb_gain_would_be_caught(ideal):
    """Planted fault: counting both sidebands (conversion power doubled) gives ~0.9 dB - not the analytic 3.92 dB."""
    f = 10 ** (ideal["nf_db"] / 10) / 2
    assert abs(10 * math.log10(f) - ideal["nf_analytic_db"]) > 1.0


def test_off_grid_tone_is_refused():
    import numpy as np
    t = np.linspace(0, 1e-8, 1000, endpoint=False)
    with pytest.raises(ValueError, match="grid"):
        mixnoise.coherent_amplitude(t, np.sin(2 * np.pi * 1.03e9 * t), 1.03e9, 0.0, 1e-8)
