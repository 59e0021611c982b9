"""Figures of the regulator benches, from the records the decks write."""

from dataclasses import dataclass

import numpy as np

from . import design
from .measure import MeasurementError, _finite_arrays, edge_window, loop_gain, phase_margin, window_drift, window_mean

BAND = (1.22, 1.38)
VOUT_TOLERANCE = 0.025
CORE_TOLERANCE = 0.20
REGULATED = 0.025

# vspan holds within one setting of slope and polarity
SPAN_HOLD = 8e-6
SETTING_HOLDS = 19
SETTLE_HOLD = 0
LOAD_HOLD = 17

# Replica ring reads. The benches hold a stand-in for the ring's current until
# it starts, so 0.05 us is tried first. Without the stand-in VOUT dips by 3 to
# 10 mV at the 1 mA load and settles with a time constant of about 0.1 us,
# and 0.3 us is the settle tried next. 0.3 mV of drift is about 0.1% of
# frequency.
RING_SETTLES = (0.05e-6, 0.3e-6)
RING_PERIODS = 10
RING_FLOOR_HZ = 20e6
DRIFT_LIMIT = 0.3e-3

# The window is sized from the ring alone 10 mV below the design VOUT, because
# the regulated VOUT sits up to about 8 mV under it.
RING_ESTIMATE_BELOW = 0.01
RING_WINDOW_MARGIN = 1.1


def core_current_expected(temp_c, unit_ohm):
    thermal = design.BOLTZMANN * design.kelvin(temp_c) / design.CHARGE
    return thermal * np.log(8) / (design.R_P_UNITS * unit_ohm)


def mirrored_core_ratio(state, temp_c):
    """Core current mirrored into VPTAT, over V_T ln 8 / R_P."""
    try:
        copy_volts, unit_ohm = state["vpt"], state["ru"]
    except KeyError as missing:
        raise MeasurementError(f"state record lacks {missing}") from None
    if not unit_ohm > 0:
        raise MeasurementError(f"unit resistance {unit_ohm} ohm")
    copy = copy_volts / (design.R_PT_UNITS * unit_ohm)
    return float(copy / core_current_expected(temp_c, unit_ohm))


def check_state(state, temp_c):
    """Problems with the operating state, empty when VOUT and the core are right."""
    try:
        level, slope, negative = int(state["lev"]), int(state["slp"]), bool(state["neg"])
        vout = state["vout"]
    except KeyError as missing:
        return [f"state record lacks {missing}"]
    problems = []
    expected = design.vout(level, slope, negative, temp_c)
    if abs(vout - expected) > VOUT_TOLERANCE:
        problems.append(f"VOUT {vout:.4f} V, design equation {expected:.4f} V")
    return problems + check_core(state, temp_c)


def check_regulation(state, temp_c):
    """Problems with a regulating state whose VOUT may sit off the design equation.

    With mismatch the lift can move VOUT by more than the state tolerance, so
    the loop is judged by FB against VSET, scaled to VOUT by the divider's gain,
    and the level code by VSET against its tap, within half a level step.
    """
    try:
        feedback, setpoint, level = state["fb"], state["vset"], int(state["lev"])
    except KeyError as missing:
        return [f"state record lacks {missing}"]
    problems = []
    if not abs(design.GAIN * (feedback - setpoint)) <= VOUT_TOLERANCE:
        problems.append(f"FB {feedback:.4f} V against VSET {setpoint:.4f} V")
    tap = design.vset(level)
    if not abs(setpoint - tap) <= 0.5 * (design.vset(1) - design.vset(0)):
        problems.append(f"VSET {setpoint:.4f} V, level {level} tap {tap:.4f} V")
    return problems + check_core(state, temp_c)


def check_core(state, temp_c):
    """Problems with the PTAT core's current and its mirrored copy in VPTAT."""
    try:
        core_volts, copy_volts, unit_ohm = state["vrp"], state["vpt"], state["ru"]
    except KeyError as missing:
        return [f"state record lacks {missing}"]
    problems = []
    current = core_volts / (design.R_P_UNITS * unit_ohm)
    ideal = core_current_expected(temp_c, unit_ohm)
    if abs(current / ideal - 1) > CORE_TOLERANCE:
        problems.append(f"core current {current * 1e6:.3f} uA, V_T ln 8 / R_P {ideal * 1e6:.3f} uA")
    # The start-up injectors also feed R_P, so a core that never released them
    # shows the right drop on R_P; the mirrored copy in VPTAT shows the fault.
    ratio = mirrored_core_ratio(state, temp_c)
    if abs(ratio - 1) > CORE_TOLERANCE:
        problems.append(f"mirrored core current {ratio * ideal * 1e6:.3f} uA, V_T ln 8 / R_P {ideal * 1e6:.3f} uA")
    return problems


def aux_margins(sweeps, loops):
    """Worst phase margin of each loop over its cases, and of all loops.

    sweeps maps (case, loop) to (freq, driven, returned, probe), the records
    of a voltage and a current injection at the loop's break. Every loop must
    have at least one sweep.
    """
    worst = {}
    for (case, loop), (freq, driven, returned, probe) in sweeps.items():
        if loop not in loops:
            raise MeasurementError(f"unknown loop {loop!r} in case {case!r}")
        try:
            _, margin = phase_margin(freq, loop_gain(driven, returned, probe))
        except MeasurementError as error:
            raise MeasurementError(f"{loop} ({case}): {error}") from error
        worst[loop] = min(worst.get(loop, np.inf), margin)
    missing = [loop for loop in loops if loop not in worst]
    if missing:
        raise MeasurementError(f"no sweep for {', '.join(missing)}")
    figures = {f"{loop}_pm_deg": worst[loop] for loop in loops}
    figures["aux_pm_deg"] = min(worst.values())
    return figures


def _transfer_gain(freq, output, source, what):
    """Frequencies and gain magnitude of an AC output over its source, both records checked."""
    freq = np.asarray(freq, dtype=float)
    output, source = np.asarray(output, dtype=complex), np.asarray(source, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != output.shape or freq.shape != source.shape:
        raise MeasurementError(f"{what} records differ in shape")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequency must be positive and increase")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(source)) or np.any(source == 0):
        raise MeasurementError(f"no signal at the {what}'s input")
    return freq, np.abs(output / source)


def corner_frequency(freq, output, source, passband=0.02):
    """-3 dB frequency of a low-pass from the complex output over its source.

    The sweep must start in the passband, with a gain within passband of 1.
    """
    freq, gain = _transfer_gain(freq, output, source, "filter")
    if abs(gain[0] - 1) > passband:
        raise MeasurementError(f"gain {gain[0]:.4f} at {freq[0]:g} Hz; the sweep does not start in the passband")
    below = np.nonzero(gain < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the gain never falls by 3 dB in the sweep")
    k = below[0]
    log_f, log_g = np.log(freq[k - 1 : k + 1]), np.log(gain[k - 1 : k + 1])
    share = (np.log(1 / np.sqrt(2)) - log_g[0]) / (log_g[1] - log_g[0])
    return float(np.exp(log_f[0] + share * (log_f[1] - log_f[0])))


def undershoot(time, vout, step_time):
    """Drop of VOUT below its value at the start of the load step."""
    time, vout = _finite_arrays(time, vout)
    if not time[0] < step_time < time[-1]:
        raise MeasurementError("the step lies outside the record")
    before = np.interp(step_time, time, vout)
    return float(before - vout[time >= step_time].min())


def load_ramp_step(load, vout, width=10e-6, full=3e-3):
    """Largest span of VOUT over any width of load on a rising load ramp.

    load and vout are samples of one transient, with the load rising from
    about zero to at least full. The record is read from the last sample
    before the load leaves zero, so the settling of the hold ahead of the
    ramp is not counted. Each sample opens a window reaching width further
    along the load, and the figure is the largest max - min of VOUT inside
    a window.
    """
    load, vout = _finite_arrays(load, vout)
    rising = np.nonzero(load > 1e-6 * full)[0]
    if rising.size:
        start = max(rising[0] - 1, 0)
        load, vout = load[start:], vout[start:]
    if load.size < 3 or np.any(np.diff(load) < -1e-6 * full):
        raise MeasurementError("the load does not rise through the record")
    if load[0] > 0.01 * full or load[-1] < 0.99 * full:
        raise MeasurementError(f"the load spans {load[0]:.3g} to {load[-1]:.3g} A, not 0 to {full:g} A")
    if np.any(np.diff(load) > 0.5 * width):
        raise MeasurementError("the load moves by more than half a window between samples")
    ends = np.searchsorted(load, load + width, side="right")
    worst = 0.0
    for start, end in zip(range(load.size), ends):
        window = vout[start:end]
        worst = max(worst, float(window.max() - window.min()))
    return worst


def largest_gain(gain):
    """Largest magnitude of a loop gain over its sweep."""
    gain = np.asarray(gain, dtype=complex)
    if gain.ndim != 1 or gain.size == 0 or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is empty or holds NaN or infinite values")
    return float(np.abs(gain).max())


def peaking_db(freq, output, source):
    """Rise of a closed-loop response above its value at the lowest frequency, in dB."""
    _, gain = _transfer_gain(freq, output, source, "closed loop")
    if gain[0] == 0:
        raise MeasurementError("no closed-loop gain at the lowest frequency")
    return float(20 * np.log10(gain.max() / gain[0]))


def settle_time(time, signal, start, tolerance=0.02, tail=0.2):
    """Time after start until the signal stays within tolerance of its final value."""
    time, signal = _finite_arrays(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start lies outside the record")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(signal[last]))
    if final == 0 or np.ptp(signal[last]) > 0.5 * tolerance * abs(final):
        raise MeasurementError("the signal has not settled by the end of the record")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size:
        raise MeasurementError("the signal leaves its final band at the end of the record")
    return max(0.0, float(time[outside[-1] + 1] - start))


def psrr_db(freq, vout, vin, at=100e3):
    freq = np.asarray(freq, dtype=float)
    vout, vin = np.asarray(vout, dtype=complex), np.asarray(vin, dtype=complex)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    if np.any(vin == 0):
        raise MeasurementError("no ripple on VIN")
    ratio = np.abs(vout / vin)
    return float(-20 * np.log10(np.exp(np.interp(np.log(at), np.log(freq), np.log(ratio)))))


def vspan(records):
    """Output-range figures from (negative, slope, level, load, vout, design) records.

    Light-load records give the low end and the steps, heavy-load records the
    highest regulated VOUT. Each setting of slope and polarity is judged on
    its own and the worst setting is reported.
    """
    settings = {}
    for negative, slope, level, load, vout, expected in records:
        if not np.isfinite(vout):
            raise MeasurementError(f"VOUT is not a number at level {level}, slope {slope}")
        settings.setdefault((bool(negative), int(slope)), []).append((int(level), load, vout, expected))
    if not settings:
        raise MeasurementError("no vspan records")

    lows, highs, steps = [], [], []
    for key, rows in settings.items():
        light = sorted((level, vout) for level, load, vout, _ in rows if load == min(r[1] for r in rows))
        heavy = [(vout, expected) for level, load, vout, expected in rows if load == max(r[1] for r in rows)]
        if not light or not heavy:
            raise MeasurementError(f"setting {key} lacks a light or a heavy load record")
        lows.append(min(vout for _, vout in light))
        regulated = [vout for vout, expected in heavy if abs(vout - expected) <= REGULATED]
        highs.append(max(regulated) if regulated else -np.inf)
        for (level_a, vout_a), (level_b, vout_b) in zip(light, light[1:]):
            if level_b != level_a + 1:
                continue
            if max(vout_a, vout_b) >= BAND[0] and min(vout_a, vout_b) <= BAND[1]:
                steps.append(vout_b - vout_a)
    if not steps:
        raise MeasurementError("no level step falls in the band")
    return {
        "vout_low_v": max(lows),
        "vout_high_v": min(highs),
        "step_max_mv": 1e3 * max(steps),
        "step_min_mv": 1e3 * min(steps),
    }


def check_filter_running(time, open_volts, vdd):
    """Refuse a walk during which the PTAT filter's bypass conducted."""
    time, open_volts = _finite_arrays(time, open_volts)
    closed = np.nonzero(open_volts < 0.9 * vdd)[0]
    if closed.size:
        raise MeasurementError(f"the PTAT filter's bypass closed at {time[closed[0]] * 1e6:.1f} us")


def span_records(time, vout, bits, hold_index, hold, holds, vdd):
    """(negative, slope, level, load, vout) at the end of each code hold.

    bits are the driven code pins LEVEL5..0, SLOPE3..0, SLOPE_NEG. Each setting
    has SETTING_HOLDS holds; the first only lets VOUT settle and is not read,
    and the one at LOAD_HOLD carries the 3 mA load.
    """
    time, vout, hold_index = _finite_arrays(time, vout, hold_index)
    bits = [_finite_arrays(time, bit)[1] for bit in bits]
    if len(bits) != 11:
        raise MeasurementError("expected 11 code pins")
    if time[-1] < holds * hold * (1 - 1e-6):
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before the last hold")
    records = []
    for k in range(holds):
        # the last time point before the hold's end, because the simulator's
        # points can straddle a code edge and interpolation would mix two codes
        at = np.searchsorted(time, (k + 1) * hold - 0.2e-6, side="right") - 1
        if at < 0 or time[at] < k * hold:
            raise MeasurementError(f"hold {k} has no time point")
        high = [bit[at] > vdd / 2 for bit in bits]
        level = sum(int(b) << (5 - n) for n, b in enumerate(high[:6]))
        slope = sum(int(b) << (3 - n) for n, b in enumerate(high[6:10]))
        index = int(round(hold_index[at]))
        if index != k % SETTING_HOLDS:
            raise MeasurementError(f"hold {k} reads index {index}")
        if index == SETTLE_HOLD:
            continue
        load = 3e-3 if index == LOAD_HOLD else 0.0
        records.append((int(high[10]), slope, level, load, float(vout[at])))
    return records


@dataclass(frozen=True)
class RingRead:
    frequency: float
    begin: float
    end: float
    drift: float

    def describe(self):
        return (f"{self.frequency / 1e6:.2f} MHz over {self.end - self.begin:.4g} s from {self.begin:.4g} s, "
                f"VOUT drift {self.drift * 1e3:+.3f} mV")


def ring_read(time, frep, vout, threshold, start, periods=RING_PERIODS):
    """Frequency over whole ring periods from start, and VOUT's drift across them."""
    edges = edge_window(time, frep, threshold, start, periods)
    freq = periods / (edges[-1] - edges[0])
    if freq < RING_FLOOR_HZ:
        raise MeasurementError(f"ring at {freq / 1e6:.2f} MHz, below the {RING_FLOOR_HZ / 1e6:g} MHz floor, "
                               "counts as stopped")
    return RingRead(float(freq), float(edges[0]), float(edges[-1]), window_drift(time, vout, edges))


def drift_problems(read):
    if abs(read.drift) > DRIFT_LIMIT:
        return [f"VOUT drifted {read.drift * 1e3:+.3f} mV over the counting window, "
                f"above {DRIFT_LIMIT * 1e3:g} mV"]
    return []


def window_state(state, time, waves, read):
    """A state record with the given waveforms averaged over the read's counting window."""
    inside = dict(state)
    for name, wave in waves.items():
        inside[name] = window_mean(time, wave, read.begin, read.end)
    return inside
