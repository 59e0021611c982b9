"""Production trim: level, slope and polarity codes from replica frequencies.

The die is read at 27 and 85 C, each time at two level codes with the slope
code at 0, where VOUT is 3 VSET and flat. A first reading at levels 50 and 60
gives provisional codes, and the two levels are then placed so that the VOUT
which those codes give from -20 to 85 C lies between them. The die is read
again there, and the codes come from that second pair. The ring is taken to
follow the law of girtrim.law, with ALPHA and CURVATURE stored once for every
die, so the -20 C end, which production never sees, is extrapolated by the
law and not by the die's corner.
"""

from dataclasses import dataclass

import numpy as np

from . import design
from .constants import ALPHA, CURVATURE
from .law import MEASURE_TEMPS, log_frequency

FIRST_LEVELS = (50, 60)
# Two levels closer than this leave the threshold fit at the mercy of one
# reading's error, so a narrow range is widened about its middle.
SPAN_CODES = 6
CHECK_TEMPS = (-20.0, 0.0, 27.0, 55.0, 85.0)
TEMP_GRID = np.arange(-20.0, 85.0 + 0.5, 1.0)
TARGET_HZ = 200e6


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Codes:
    level: int
    slope: int
    negative: bool


@dataclass(frozen=True)
class Fit:
    scale: float
    threshold_27: float
    threshold_tempco: float
    mobility_exponent: float
    alpha: float
    curvature: float

    def frequency(self, vout, temp_c):
        """Frequency at VOUT and temperature, both arrays of one shape."""
        return np.exp(log_frequency(np.log(self.scale), self.threshold_27, self.threshold_tempco,
                                    self.mobility_exponent, self.alpha, self.curvature, temp_c, vout))


def _threshold(vouts, freqs, alpha):
    """Threshold from two points on one alpha-power curve."""
    (v_low, v_high), (f_low, f_high) = vouts, freqs
    ratio = (f_high / f_low) ** (1 / alpha)
    if ratio <= 1:
        raise TrimError("frequency does not rise with VOUT; the replica or the codes are wrong")
    threshold = (ratio * v_low - v_high) / (ratio - 1)
    if threshold >= v_low:
        raise TrimError(f"fitted threshold {threshold:.3f} V lies above the measured VOUT")
    return threshold


def _check_levels(levels):
    if len(levels) != 2:
        raise TrimError(f"two measurement levels needed, not {levels!r}")
    for level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, np.integer)) or not 0 <= level < design.LEVELS:
            raise TrimError(f"measurement level {level!r} is not a code from 0 to {design.LEVELS - 1}")
    low, high = (int(level) for level in levels)
    if low >= high:
        raise TrimError(f"measurement levels {low} and {high} are not rising")
    return low, high


def fit(measurements, alpha=ALPHA, curvature=CURVATURE, levels=FIRST_LEVELS):
    """measurements: {(temp_c, level): frequency in Hz} at slope code 0, read at least at levels."""
    levels = _check_levels(levels)
    needed = {(temp, level) for temp in MEASURE_TEMPS for level in levels}
    missing = needed - set(measurements)
    if missing:
        raise TrimError(f"missing measurements {sorted(missing)}")
    for key in needed:
        value = measurements[key]
        if not np.isfinite(value) or value <= 0:
            raise TrimError(f"bad frequency {value!r} at {key}")

    cold_temp, hot_temp = MEASURE_TEMPS
    vouts = [design.vout(level, 0, False, design.TEMP_NOMINAL) for level in levels]
    cold = [measurements[(cold_temp, level)] for level in levels]
    hot = [measurements[(hot_temp, level)] for level in levels]

    threshold_27 = _threshold(vouts, cold, alpha)
    threshold_85 = _threshold(vouts, hot, alpha)
    scale = cold[0] / (vouts[0] - threshold_27) ** alpha
    mobility = np.mean([np.log(scale * (v - threshold_85) ** alpha / f) for v, f in zip(vouts, hot)])
    mobility /= np.log(design.kelvin(hot_temp) / design.kelvin(cold_temp))
    tempco = (threshold_27 - threshold_85) / (hot_temp - cold_temp)
    return Fit(float(scale), float(threshold_27), float(tempco), float(mobility), float(alpha), float(curvature))


def place_levels(codes, temps=TEMP_GRID):
    """Two level codes at slope 0 whose VOUT brackets the VOUT of these codes over temps.

    Where the code range ends, the bracket stops at its end code."""
    for name, value in (("level", codes.level), ("slope", codes.slope)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise TrimError(f"{name} code {value!r} is not an integer")
    if not isinstance(codes.negative, (bool, np.bool_)):
        raise TrimError(f"polarity {codes.negative!r} is not a boolean")
    try:
        vouts = vout_grid(codes.level, codes.slope, codes.negative, temps)
    except (TypeError, ValueError) as error:
        raise TrimError(f"codes {codes}: {error}") from error
    if vouts.size == 0 or not np.all(np.isfinite(vouts)):
        raise TrimError(f"codes {codes} give no VOUT over {temps!r}")

    flat = np.array([design.vout(level, 0, False, design.TEMP_NOMINAL) for level in range(design.LEVELS)])
    # a level that lands within 0.1 mV of an end counts as reaching it
    below = np.nonzero(flat <= vouts.min() + 1e-4)[0]
    above = np.nonzero(flat >= vouts.max() - 1e-4)[0]
    low = int(below[-1]) if below.size else 0
    high = int(above[0]) if above.size else design.LEVELS - 1

    short = SPAN_CODES - (high - low)
    if short > 0:
        low -= short // 2
        high += short - short // 2
    if low < 0:
        low, high = 0, high - low
    if high > design.LEVELS - 1:
        low, high = low - (high - design.LEVELS + 1), design.LEVELS - 1
    return low, high


def placed_levels(first_readings, alpha=ALPHA, curvature=CURVATURE):
    """Levels for the second reading, from the readings at FIRST_LEVELS."""
    codes, _ = solve(fit(first_readings, alpha, curvature, FIRST_LEVELS))
    return place_levels(codes)


def vout_grid(level, slope, negative, temps=TEMP_GRID):
    return np.array([design.vout(level, slope, negative, t) for t in temps])


def worst_deviation(freq, temps=TEMP_GRID):
    """Largest relative deviation from the 27 C value, with its sign kept."""
    freq = np.asarray(freq, dtype=float)
    temps = np.asarray(temps, dtype=float)
    nominal = np.nonzero(temps == design.TEMP_NOMINAL)[0]
    if freq.shape != temps.shape or nominal.size != 1:
        raise TrimError("deviation needs one frequency a temperature, 27 C among them")
    deviation = freq / freq[nominal[0]] - 1
    return float(deviation[np.argmax(np.abs(deviation))])


def solve(model, target_hz=TARGET_HZ):
    """Codes that hold the frequency flattest, with the level nearest the target."""
    best = None
    for negative in (False, True):
        for slope in range(design.SLOPES):
            level = _level_for_target(model, slope, negative, target_hz)
            freq = model.frequency(vout_grid(level, slope, negative), TEMP_GRID)
            worst = abs(worst_deviation(freq))
            if best is None or worst < best[0] - 1e-12:
                best = (worst, Codes(level, slope, negative))
    return best[1], best[0]


def _level_for_target(model, slope, negative, target_hz):
    levels = np.arange(design.LEVELS)
    vouts = np.array([design.vout(level, slope, negative, design.TEMP_NOMINAL) for level in levels])
    freq = model.frequency(vouts, np.full(vouts.shape, design.TEMP_NOMINAL))
    return int(levels[np.argmin(np.abs(freq - target_hz))])


def deviation_pct(frequencies):
    """Worst deviation in percent of the 27 C value, from {temp_c: Hz} checks."""
    temps = sorted(frequencies)
    freq = [frequencies[t] for t in temps]
    for temp, value in zip(temps, freq):
        if not np.isfinite(value) or value <= 0:
            raise TrimError(f"bad frequency {value!r} at {temp} C")
    return abs(worst_deviation(freq, temps)) * 100
