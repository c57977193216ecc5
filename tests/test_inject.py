import numpy as np
import pytest

from jalrectune import inject, measure


def record(ratio, error=0.0, seed=3):
    rises = 5e-3 + np.random.default_rng(seed).uniform(-400e-6, 400e-6, inject.WINDOWS)
    difference = np.r_[0.0, ratio * (np.diff(rises) + error)] + 2e-6
    return rises, difference


def test_injected_error_is_read_in_rise_difference_with_its_sign():
    found = inject.figures(record(0.42), record(0.42, 250e-6), record(0.42, -120e-6))
    assert found["share_ratio"] == pytest.approx(0.42, rel=1e-6)
    assert found["inject_plus_uv"] == pytest.approx(250, rel=1e-6)
    assert found["inject_minus_uv"] == pytest.approx(-120, rel=1e-6)
    # a ratio twice as large gives the same error, not twice it
    doubled = inject.figures(record(0.84), record(0.84, 250e-6), record(0.84, -120e-6))
    assert doubled["inject_plus_uv"] == pytest.approx(250, rel=1e-6)


def test_a_flat_or_garbled_climb_fails():
    rises, difference = record(0.42)
    with pytest.raises(measure.MeasureError):
        inject.figures((np.full(rises.shape, 5e-3), difference), record(0.42), record(0.42))
    with pytest.raises(measure.MeasureError):
        inject.figures((rises, -difference), record(0.42), record(0.42))
