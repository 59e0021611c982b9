import numpy as np
import pytest

from girtrim.figures import largest_gain, load_ramp_step
from girtrim.measure import MeasurementError


def ramp(kink_at=None, kink_mv=0.0, points=3001):
    load = np.linspace(0.0, 3e-3, points)
    vout = 1.30 - 2.0 * load
    if kink_at is not None:
        vout = vout - np.where(load >= kink_at, kink_mv * 1e-3, 0.0)
    return load, vout


def test_smooth_ramp_moves_by_its_slope():
    # 2 V/A over 10 uA is 20 uV
    load, vout = ramp()
    assert load_ramp_step(load, vout) == pytest.approx(20e-6, rel=0.02)


def test_kink_is_found_at_either_end():
    for where in (0.2e-3, 2.8e-3):
        load, vout = ramp(where, 1.5)
        assert load_ramp_step(load, vout) == pytest.approx(1.5e-3 + 20e-6, rel=0.02)


def test_larger_of_two_kinks_in_both_orders():
    load, vout = ramp()
    first = vout - np.where(load >= 0.5e-3, 0.4e-3, 0.0) - np.where(load >= 2.5e-3, 1.2e-3, 0.0)
    second = vout - np.where(load >= 0.5e-3, 1.2e-3, 0.0) - np.where(load >= 2.5e-3, 0.4e-3, 0.0)
    assert load_ramp_step(load, first) == pytest.approx(1.22e-3, rel=0.02)
    assert load_ramp_step(load, second) == pytest.approx(1.22e-3, rel=0.02)


def test_ramp_with_flat_ends_is_accepted():
    load, vout = ramp()
    load = np.concatenate([np.zeros(50), load, np.full(50, 3e-3)])
    vout = np.concatenate([np.full(50, vout[0]), vout, np.full(50, vout[-1])])
    assert load_ramp_step(load, vout) == pytest.approx(20e-6, rel=0.02)


def test_settling_ahead_of_the_ramp_is_not_counted():
    load, vout = ramp()
    hold = np.zeros(100)
    settling = vout[0] + 2e-3 * np.exp(-np.arange(100) / 20.0)
    settling[-1] = vout[0]
    assert load_ramp_step(np.concatenate([hold, load]), np.concatenate([settling, vout])) == pytest.approx(
        20e-6, rel=0.02)


def test_ramp_records_that_cannot_give_the_figure():
    load, vout = ramp()
    with pytest.raises(MeasurementError):
        load_ramp_step(load[:1500], vout[:1500])
    with pytest.raises(MeasurementError):
        load_ramp_step(load[::-1], vout[::-1])
    with pytest.raises(MeasurementError):
        load_ramp_step(load[::400], vout[::400])
    with pytest.raises(MeasurementError):
        load_ramp_step(load, vout[:-1])
    broken = vout.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        load_ramp_step(load, broken)


def test_largest_gain_over_a_sweep():
    freq = np.logspace(1, 8, 141)
    gain = 0.2 / (1 + 1j * freq / 1e6)
    assert largest_gain(gain) == pytest.approx(0.2, rel=0.02)
    assert largest_gain(gain[::-1]) == pytest.approx(0.2, rel=0.02)
    peaked = 0.1 * (1 + 1j * freq / 1e5) / (1 + 1j * freq / 1e6)
    assert largest_gain(peaked) == pytest.approx(1.0, rel=0.02)


def test_largest_gain_refuses_an_empty_or_broken_sweep():
    with pytest.raises(MeasurementError):
        largest_gain(np.array([], dtype=complex))
    with pytest.raises(MeasurementError):
        largest_gain(np.array([0.1, np.nan], dtype=complex))
