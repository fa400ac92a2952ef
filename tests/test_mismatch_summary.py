import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("mismatch_summary",
                                              Path(__file__).parent.parent / "tools" / "mismatch_summary.py")
mismatch_summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch_summary)


def to_dbc(ratio):
    return 20 * np.log10(ratio)


def test_fit_recovers_known_coefficients():
    h2 = np.array([0.002, 0.01, 0.03, 0.05, 0.08, 0.004, 0.02])
    h3 = np.array([0.03, 0.001, 0.02, 0.004, 0.01, 0.06, 0.045])
    osc_err = 2.3 - 194 * h2**2 - 1017 * h3**2
    c, a2, a3, r2 = mismatch_summary.harmonic_fit(osc_err, to_dbc(h2), to_dbc(h3))
    assert (c, a2, a3) == pytest.approx((2.3, -194, -1017), rel=1e-6)
    assert r2 == pytest.approx(1.0)


def test_fit_tells_the_two_harmonics_apart():
    h2 = np.array([0.002, 0.01, 0.03, 0.05, 0.08, 0.004, 0.02])
    h3 = np.array([0.03, 0.001, 0.02, 0.004, 0.01, 0.06, 0.045])
    osc_err = 0.1 - 1000 * h3**2
    _, a2, a3, _ = mismatch_summary.harmonic_fit(osc_err, to_dbc(h2), to_dbc(h3))
    assert a3 == pytest.approx(-1000, rel=1e-6)
    assert abs(a2) < 1e-6


def test_fit_refuses_short_or_unequal_figures():
    with pytest.raises(ValueError):
        mismatch_summary.harmonic_fit([0.1, 0.2, 0.3], [-40, -50, -60], [-45, -55, -65])
    with pytest.raises(ValueError):
        mismatch_summary.harmonic_fit([0.1, 0.2, 0.3, 0.4], [-40, -50, -60], [-45, -55, -65, -70])
