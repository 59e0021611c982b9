"""Frequency from edge crossings and noise from .noise densities."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _finite_arrays(*arrays):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise MeasurementError("expected a non-empty 1-D record")
        if not np.all(np.isfinite(values)):
            raise MeasurementError("record holds NaN or infinite values")
        out.append(values)
    if len({values.size for values in out}) != 1:
        raise MeasurementError("records differ in length")
    return out


def crossings(time, signal, threshold, edge="rise"):
    """Times where the signal crosses the threshold, linearly interpolated."""
    time, signal = _finite_arrays(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")

    above = signal > threshold
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, threshold, edge="rise", start=None, periods=None):
    """Mean frequency over whole periods between interpolated crossings.

    Counting starts at the first crossing after start; with periods given,
    exactly that many periods are used and fewer is an error.
    """
    edges = crossings(time, signal, threshold, edge)
    if start is not None:
        edges = edges[edges >= start]
    if periods is not None:
        if edges.size < periods + 1:
            raise MeasurementError(f"{edges.size} edges, {periods + 1} needed")
        edges = edges[: periods + 1]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_window(time, signal, threshold, start, periods):
    """The first periods + 1 rising edges at or after start."""
    if periods < 2:
        raise MeasurementError("a window needs at least two periods")
    edges = crossings(time, signal, threshold, "rise")
    edges = edges[edges >= start]
    if edges.size < periods + 1:
        raise MeasurementError(f"{edges.size} rising edges after {start:g} s, {periods + 1} needed")
    return edges[: periods + 1]


def window_mean(time, signal, begin, end):
    """Time average of a signal from begin to end, with both ends interpolated."""
    time, signal = _finite_arrays(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError(f"window {begin:g} to {end:g} s lies outside the record")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - begin))


def window_drift(time, signal, edges):
    """Mean over the last period of a window of edges minus the mean over its first."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("a drift needs at least three rising edges in order")
    return window_mean(time, signal, edges[-2], edges[-1]) - window_mean(time, signal, edges[0], edges[1])


def duty_cycle(time, signal, threshold, start=None):
    rises = crossings(time, signal, threshold, "rise")
    falls = crossings(time, signal, threshold, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if rises.size < 2 or falls.size < 1:
        raise MeasurementError("too few edges for a duty cycle")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    highs = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    return float(np.mean(highs) / period)


def integrated_noise(freq, density, low=10.0, high=100e3):
    """RMS over [low, high] from a density in V/sqrt(Hz).

    The power density is integrated piecewise as a power law between points,
    which is exact for 1/f and white segments on a log grid.
    """
    freq, density = _finite_arrays(freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must increase")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"record covers {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")

    power = density ** 2
    log_f, log_p = np.log(freq), np.log(np.maximum(power, 1e-300))
    edges = np.unique(np.clip(np.concatenate(([low, high], freq)), low, high))
    p_edges = np.exp(np.interp(np.log(edges), log_f, log_p))

    total = 0.0
    for f0, f1, p0, p1 in zip(edges[:-1], edges[1:], p_edges[:-1], p_edges[1:]):
        if p0 <= 0 or p1 <= 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        slope = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def _wrdata(path, width):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] % width:
        raise MeasurementError(f"{path}: {data.shape[1]} columns is not a whole number of vectors")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite values")
    return data


def read_columns(path, columns):
    """Read an ngspice wrdata file: pairs of (scale, value) columns."""
    data = _wrdata(path, 2)
    if data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_complex(path, columns):
    """Read an ngspice wrdata file of complex vectors: (scale, re, im) per vector."""
    data = _wrdata(path, 3)
    if data.shape[1] != 3 * columns:
        raise MeasurementError(f"{path}: expected {3 * columns} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def loop_gain(volt_driven, volt_return, probe_current):
    """Loop gain at a wire break from a voltage and a current injection.

    The probe source sits between the driven node a (minus) and the return
    node b (plus). volt_driven and volt_return are v(a) and v(b) with the
    probe's AC voltage at 1; probe_current is ngspice's i(probe) with 1 A
    injected into node a instead. Middlebrook's two ratios are combined as
    T = (Tv Ti - 1) / (2 + Tv + Ti).
    """
    volt_driven, volt_return, probe_current = (np.asarray(x, dtype=complex)
                                               for x in (volt_driven, volt_return, probe_current))
    if not (volt_driven.shape == volt_return.shape == probe_current.shape) or volt_driven.ndim != 1:
        raise MeasurementError("loop records differ in shape")
    if np.any(volt_return == 0) or np.any(probe_current == 0):
        raise MeasurementError("zero return voltage or probe current; the probe is not in the loop")
    voltage_ratio = -volt_driven / volt_return
    through = -probe_current
    current_ratio = (1 - through) / through
    return (voltage_ratio * current_ratio - 1) / (2 + voltage_ratio + current_ratio)


def phase_margin(freq, gain, open_unstable=False):
    """Unity-gain frequency and phase margin in degrees of a negative-feedback loop.

    With open_unstable the loop may hold an inner positive loop whose gain
    exceeds one while this loop is open, which gives the return ratio one
    right-half-plane pole and a negative sign at DC. Its phase is then counted
    from -180 degrees, and the closed loop is stable when the margin is
    positive. A loop that is merely of the wrong sign also starts at -180
    degrees but loses phase from there, so its margin comes out negative.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("loop record is not a rising frequency sweep")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain holds NaN or infinite values")
    inverted = gain[0].real <= 0
    if inverted and not open_unstable:
        raise MeasurementError("loop gain is not positive at the lowest frequency; the feedback is not negative")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    if inverted and abs(gain[0].imag) > 0.5 * abs(gain[0].real):
        raise MeasurementError("loop gain is neither positive nor negative at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to 1 in the sweep")

    k = below[0]
    log_f = np.log(freq[k - 1 : k + 1])
    log_m = np.log(magnitude[k - 1 : k + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if inverted:
        phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    lowest = -540.0 if inverted else -360.0
    if not lowest < phase_at <= 0.0:
        raise MeasurementError(f"phase {phase_at:.1f} deg at crossover; the sweep is too coarse to unwrap it")
    return ugf, float(180.0 + phase_at)
