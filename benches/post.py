"""Figures from what a bench deck wrote into its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from girtrim import design, figures  # noqa: E402
from girtrim.measure import (MeasurementError, integrated_noise, loop_gain, phase_margin,  # noqa: E402
                             read_columns, read_complex)
from girtrim.spice import SpiceError, values  # noqa: E402


def state_ok(folder, tag, temp_c):
    state = values(folder / f"state_{tag}.txt")
    problems = figures.check_state(state, temp_c)
    for problem in problems:
        print(f"state ({tag}): {problem}", file=sys.stderr)
    return not problems


def noise(folder, temp_c):
    worst = 0.0
    for tag in ("pos", "neg"):
        if not state_ok(folder, tag, temp_c):
            return None
        freq, (density,) = read_columns(folder / f"noise_{tag}.txt", 1)
        worst = max(worst, integrated_noise(freq, density))
    return {"vout_noise_uv": worst * 1e6}


def psrr(folder, temp_c):
    worst = None
    for tag in ("pos", "neg", "postop", "negtop"):
        if not state_ok(folder, tag, temp_c):
            return None
        freq, (vout, vin) = read_complex(folder / f"psrr_{tag}.txt", 2)
        value = figures.psrr_db(freq, vout, vin)
        worst = value if worst is None else min(worst, value)
    return {"psrr_db": worst}


def step(folder, temp_c):
    worst = 0.0
    for tag in ("pos", "neg", "postop", "negtop"):
        if not state_ok(folder, tag, temp_c):
            return None
        time, (vout,) = read_columns(folder / f"step_{tag}.txt", 1)
        worst = max(worst, figures.undershoot(time, vout, 10e-6))
    return {"undershoot_mv": worst * 1e3}


def iq(folder, temp_c):
    worst = 0.0
    for tag in ("postop", "negtop"):
        if not state_ok(folder, tag, temp_c):
            return None
        time, (current,) = read_columns(folder / f"iq_{tag}.txt", 1)
        window = time >= 280e-6
        if window.sum() < 10:
            raise MeasurementError("too few points in the quiescent window")
        span = time[window][-1] - time[window][0]
        worst = max(worst, -float(np.trapezoid(current[window], time[window])) / span)
    return {"iq_ua": worst * 1e6}


def loop(folder, temp_c):
    margins, crossings, signs, boosts, peaks = [], [], [], [], []
    for tag in ("pos", "neg"):
        if not state_ok(folder, tag, temp_c):
            return None
        ugf, margin = phase_margin(*tian(folder, "loop", tag), open_unstable=True)
        margins.append(margin)
        crossings.append(ugf)
        signs.append(values(folder / f"sign_{tag}.txt")["sign_gain"])
        boosts.append(figures.largest_gain(tian(folder, "boost", tag)[1]))
        freq, (vout, vset) = read_complex(folder / f"closed_{tag}.txt", 2)
        peaks.append(figures.peaking_db(freq, vout, vset))
    return {"pm_deg": min(margins), "ugf_mhz": min(crossings) / 1e6, "sign_gain": min(signs),
            "boost_gain": max(boosts), "peaking_db": max(peaks)}


def loop_sweep(folder, temp_c):
    result = {}
    for index in range(SWEEP_LOADS):
        tag = str(index)
        if not state_ok(folder, tag, temp_c):
            continue
        ugf, margin = phase_margin(*tian(folder, "loop", tag), open_unstable=True)
        result[f"load_ma_{tag}"] = values(folder / f"state_{tag}.txt")["load"] * 1e3
        result[f"pm_deg_{tag}"] = margin
        result[f"ugf_mhz_{tag}"] = ugf / 1e6
    return result or None


# loads of the sweep deck, 0 to 3 mA in steps of 0.125 mA
SWEEP_LOADS = 25


def tian(folder, name, tag):
    """Frequencies and loop gain at one probe, from its voltage and current injections."""
    freq, (driven, returned) = read_complex(folder / f"{name}v_{tag}.txt", 2)
    probe_freq, (probe,) = read_complex(folder / f"{name}i_{tag}.txt", 1)
    if not np.array_equal(freq, probe_freq):
        raise MeasurementError(f"{name} ({tag}): the two injections differ in frequency")
    return freq, loop_gain(driven, returned, probe)


def ramp(folder, temp_c):
    if not state_ok(folder, "ramp", temp_c):
        return None
    _, (load, vout) = read_columns(folder / "ramp.txt", 2)
    return {"step_mv": figures.load_ramp_step(load, vout) * 1e3}


def stability(folder, temp_c):
    sweeps = {}
    for tag in ("pos", "neg"):
        for loop in AUX_LOOPS:
            if not all(state_ok(folder, f"{tag}_{loop}_{kind}", temp_c) for kind in ("v", "i")):
                return None
            freq, (driven, returned) = read_complex(folder / f"loopv_{tag}_{loop}.txt", 2)
            probe_freq, (probe,) = read_complex(folder / f"loopi_{tag}_{loop}.txt", 1)
            if not np.array_equal(freq, probe_freq):
                raise MeasurementError(f"{loop} ({tag}): the two injections differ in frequency")
            sweeps[tag, loop] = (freq, driven, returned, probe)
    return figures.aux_margins(sweeps, AUX_LOOPS)


# core forcing amplifier, the two converter OTAs and the DAC drain amplifier
AUX_LOOPS = ("core", "v2i", "v2i_flat", "dac")


def filter_corner(folder, temp_c):
    state = values(folder / "state.txt")
    problems = figures.check_core(state, temp_c)
    if state.get("open", 0.0) < BYPASS_OPEN * state.get("vin", np.inf):
        problems.append(f"bypass not open, its control at {state.get('open', float('nan')):.3f} V")
    for problem in problems:
        print(f"state: {problem}", file=sys.stderr)
    if problems:
        return None
    freq, (vfilt, vptat) = read_complex(folder / "filter.txt", 2)
    return {"corner_hz": figures.corner_frequency(freq, vfilt, vptat)}


# the filter's bypass switch is open when its control is near VIN
BYPASS_OPEN = 0.9


def startup(folder, temp_c):
    # The core's own figure stands even when the state is wrong, so that a core
    # that never starts fails its row; the settling time is then refused.
    result = {"core_ratio": figures.mirrored_core_ratio(values(folder / "state_end.txt"), temp_c)}
    if not state_ok(folder, "end", temp_c):
        return result
    time, (vin, core_volts, _) = read_columns(folder / "startup.txt", 3)
    final_vin = vin[-1]
    reached = time[vin >= 0.9 * final_vin]
    if reached.size == 0:
        raise MeasurementError("VIN never reaches 90%")
    result["settle_us"] = figures.settle_time(time, core_volts, reached[0]) * 1e6
    return result


def vspan(folder, temp_c):
    if not state_ok(folder, "span", temp_c):
        return None
    time, columns = read_columns(folder / "span.txt", 14)
    vout, bits, hold_index, bypass = columns[0], columns[1:12], columns[12], columns[13]
    figures.check_filter_running(time, bypass, float(os.environ["SIGNOFF_VDD"]))
    records = figures.span_records(time, vout, bits, hold_index, HOLD, HOLDS, float(os.environ["SIGNOFF_VDD"]))
    records = [(neg, slope, level, load, value, design.vout(level, slope, bool(neg), temp_c))
               for neg, slope, level, load, value in records]
    return figures.vspan(records)


def low_end(folder, temp_c):
    state = values(folder / "state_low.txt")
    problems = figures.check_regulation(state, temp_c)
    for problem in problems:
        print(f"state (low): {problem}", file=sys.stderr)
    if problems:
        return None
    if "vout" not in state:
        raise MeasurementError("state record lacks vout")
    return {"vout_v": state["vout"]}


HOLD = figures.SPAN_HOLD
# 16 slope codes in two polarities, each with its settling, band, load and level-0 holds
HOLDS = 32 * figures.SETTING_HOLDS


BENCHES = {"noise": noise, "psrr": psrr, "step": step, "iq": iq, "loop": loop, "loop_sweep": loop_sweep, "ramp": ramp,
           "stability": stability, "startup": startup, "vspan": vspan, "filter": filter_corner,
           "low_end": low_end}


def main():
    kind = sys.argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        result = BENCHES[kind](folder, temp_c)
    except (MeasurementError, SpiceError, OSError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    if result is None:
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
