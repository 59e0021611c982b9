import numpy as np
import pytest

from girtrim import design, law
from girtrim.trim import (Codes, FIRST_LEVELS, MEASURE_TEMPS, TEMP_GRID, TrimError, deviation_pct,
                          fit, place_levels, placed_levels, solve, vout_grid, worst_deviation)

ALPHA_DIE = 1.3


CURVATURE_DIE = -6e-6


def synthetic_die(threshold_tempco, scale=1.0, mobility_exponent=1.5, curvature=0.0):
    """Alpha-power ring: the threshold falls and the mobility falls when hot."""
    def frequency(vout, temp_c):
        delta = np.asarray(temp_c) - 27.0
        threshold = 0.855 - threshold_tempco * delta
        kelvin = np.asarray(temp_c) + 273.15
        bend = np.exp(curvature * delta * (np.asarray(temp_c) - 85.0))
        return (scale * 575e6 * (np.asarray(vout) - threshold) ** 1.3 * (kelvin / 300.15) ** -mobility_exponent
                * bend)
    return frequency


def measure(die, levels=FIRST_LEVELS):
    return {(t, level): die(design.vout(level, 0, False, t), t)
            for t in MEASURE_TEMPS for level in levels}


def true_deviation(die, codes):
    vouts = vout_grid(codes.level, codes.slope, codes.negative)
    return abs(worst_deviation(die(vouts, TEMP_GRID)))


def best_possible(die, level):
    return min(true_deviation(die, Codes(level + shift, slope, negative))
               for negative in (False, True) for slope in range(16) for shift in (0,))


def test_faster_when_hot_picks_the_negative_slope():
    die = synthetic_die(2.8e-3)
    codes, predicted = solve(fit(measure(die), ALPHA_DIE, 0.0))
    assert codes.negative
    assert 5 <= codes.slope <= 9
    assert true_deviation(die, codes) < 0.015
    assert true_deviation(die, codes) < best_possible(die, codes.level) + 0.005
    assert predicted == pytest.approx(true_deviation(die, codes), abs=0.003)


def test_slower_when_hot_picks_the_positive_slope():
    die = synthetic_die(1.2e-3)
    codes, _ = solve(fit(measure(die), ALPHA_DIE, 0.0))
    assert not codes.negative
    assert codes.slope >= 1
    assert true_deviation(die, codes) < best_possible(die, codes.level) + 0.005


def test_doubled_tempco_roughly_doubles_the_slope():
    single, _ = solve(fit(measure(synthetic_die(0.5e-3, mobility_exponent=0)), ALPHA_DIE, 0.0))
    double, _ = solve(fit(measure(synthetic_die(1.0e-3, mobility_exponent=0)), ALPHA_DIE, 0.0))
    assert single.negative and double.negative
    assert 1.6 <= double.slope / single.slope <= 2.4


def test_level_follows_the_target():
    die = synthetic_die(2.8e-3)
    model = fit(measure(die), ALPHA_DIE, 0.0)
    codes, _ = solve(model, target_hz=200e6)
    assert abs(design.vout(codes.level, codes.slope, codes.negative, 27) - 1.30) < 0.015
    higher, _ = solve(model, target_hz=230e6)
    assert higher.level > codes.level


def test_curvature_bends_only_away_from_the_measured_temperatures():
    model = fit(measure(synthetic_die(2.8e-3)), ALPHA_DIE, 0.0)
    bent = fit(measure(synthetic_die(2.8e-3)), ALPHA_DIE, CURVATURE_DIE)
    vouts = np.full(3, 1.30)
    temps = np.array([-20.0, 27.0, 85.0])
    ratio = bent.frequency(vouts, temps) / model.frequency(vouts, temps)
    # (-20 - 27)(-20 - 85) = 4935 C^2
    assert ratio == pytest.approx([np.exp(CURVATURE_DIE * 4935), 1.0, 1.0], rel=1e-9)
    assert np.allclose(law.curvature_shape(law.MEASURE_TEMPS), 0.0)


def test_curved_die_needs_the_stored_curvature():
    die = synthetic_die(2.8e-3, curvature=CURVATURE_DIE)
    knowing, predicted = solve(fit(measure(die), ALPHA_DIE, CURVATURE_DIE))
    blind, _ = solve(fit(measure(die), ALPHA_DIE, 0.0))
    assert predicted == pytest.approx(true_deviation(die, knowing), abs=0.002)
    assert true_deviation(die, knowing) < best_possible(die, knowing.level) + 0.002
    assert true_deviation(die, knowing) < true_deviation(die, blind)


def test_worst_deviation_keeps_sign_in_both_orders():
    freq = 100 * (1 + np.interp(TEMP_GRID, [-20, 27, 85], [-0.01, 0.0, 0.03]))
    assert worst_deviation(freq) == pytest.approx(0.03)
    freq = 100 * (1 + np.interp(TEMP_GRID, [-20, 27, 85], [-0.03, 0.0, 0.01]))
    assert worst_deviation(freq) == pytest.approx(-0.03)


def test_deviation_pct_picks_the_worst_in_both_orders():
    assert deviation_pct({-20.0: 98.0, 27.0: 100.0, 85.0: 101.0}) == pytest.approx(2.0)
    assert deviation_pct({-20.0: 101.0, 27.0: 100.0, 85.0: 98.0}) == pytest.approx(2.0)


def test_missing_or_bad_input_fails():
    good = measure(synthetic_die(2.8e-3))
    partial = dict(good)
    partial.pop((85.0, FIRST_LEVELS[1]))
    with pytest.raises(TrimError):
        fit(partial, ALPHA_DIE)
    for bad in (float("nan"), -1.0, 0.0):
        broken = dict(good)
        broken[(27.0, FIRST_LEVELS[0])] = bad
        with pytest.raises(TrimError):
            fit(broken, ALPHA_DIE)
    with pytest.raises(TrimError):
        deviation_pct({-20.0: 98.0, 85.0: 101.0})
    with pytest.raises(TrimError):
        deviation_pct({-20.0: float("nan"), 27.0: 100.0})


def test_replica_that_slows_with_vout_fails():
    swapped = {(t, level): f for (t, level), f in measure(synthetic_die(2.8e-3)).items()}
    low, high = FIRST_LEVELS
    for t in MEASURE_TEMPS:
        swapped[(t, low)], swapped[(t, high)] = swapped[(t, high)], swapped[(t, low)]
    with pytest.raises(TrimError):
        fit(swapped, ALPHA_DIE)


# level 56, slope 7, falling: VOUT 1.2534 V at 85 C and 1.3636 V at -20 C,
# between level 51 (1.2429 V) and level 60 (1.3714 V)
@pytest.mark.parametrize("codes, levels", [
    (Codes(56, 7, True), (51, 60)),
    (Codes(45, 7, True), (40, 49)),
    (Codes(56, 14, True), (47, 63)),
    (Codes(40, 4, False), (50, 56)),
])
def test_levels_bracket_the_trimmed_range(codes, levels):
    assert place_levels(codes) == levels
    vouts = vout_grid(codes.level, codes.slope, codes.negative)
    low, high = (design.vout(level, 0, False, 27.0) for level in levels)
    assert low <= vouts.min() and vouts.max() <= high
    assert design.vout(levels[0] + 1, 0, False, 27.0) > vouts.min()
    assert design.vout(levels[1] - 1, 0, False, 27.0) < vouts.max()


def test_levels_stop_at_the_ends_of_the_code_range():
    # the slow die at the top code reaches 1.4636 V at -20 C, above level 63
    assert place_levels(Codes(63, 7, True)) == (57, 63)
    assert place_levels(Codes(63, 15, False)) == (57, 63)
    assert place_levels(Codes(0, 0, False)) == (0, 6)
    assert place_levels(Codes(30, 0, False)) == (27, 33)


def test_placed_levels_bracket_the_die_that_is_trimmed_there():
    for scale in (0.8, 1.0, 1.5):
        die = synthetic_die(2.8e-3, scale=scale)
        levels = placed_levels(measure(die), ALPHA_DIE, 0.0)
        codes, predicted = solve(fit(measure(die, levels), ALPHA_DIE, 0.0, levels))
        vouts = vout_grid(codes.level, codes.slope, codes.negative)
        low, high = (design.vout(level, 0, False, 27.0) for level in levels)
        assert low <= vouts.min() and (vouts.max() <= high or levels[1] == design.LEVELS - 1)
        assert predicted == pytest.approx(true_deviation(die, codes), abs=1e-6)


@pytest.mark.parametrize("codes", [
    Codes(64, 7, True), Codes(-1, 7, True), Codes(56, 16, True), Codes(56.5, 7, True),
    Codes(56, 7, "yes"), Codes(None, 7, True),
])
def test_garbled_codes_fail(codes):
    with pytest.raises(TrimError):
        place_levels(codes)


def test_garbled_levels_or_first_reading_fail():
    die = synthetic_die(2.8e-3)
    for levels in ((60, 50), (50, 64), (50,), (50.0, 60), (50, 50)):
        with pytest.raises(TrimError):
            fit(measure(die, (40, 63)), ALPHA_DIE, 0.0, levels)
    partial = measure(die)
    partial.pop((85.0, FIRST_LEVELS[0]))
    with pytest.raises(TrimError):
        placed_levels(partial, ALPHA_DIE, 0.0)
    with pytest.raises(TrimError):
        fit(measure(die), ALPHA_DIE, 0.0, (51, 60))
