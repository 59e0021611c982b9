"""Whole girtrim from a cold start at -20, 27 and 85 C, in both polarities.

Each run ramps VIN, the reference and the codes up in 1 us with the replica
held off, waits 260 us, and then runs the ring just long enough to count it.
The wait covers the slowest start of the core and the filter bypass, which
opens up to 238 us after VIN at ss_cold. The figure is the largest distance of
VOUT from the design equation, taken just before the ring starts and averaged
over the ring's counting window.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from girtrim import design, figures, spice  # noqa: E402
from girtrim.measure import MeasurementError  # noqa: E402

TEMPS = (-20.0, 27.0, 85.0)
CODES = {"pos": (8, 15, False), "neg": (55, 15, True)}
RING_START = 260e-6
RING_ON = RING_START + 1e-9


def one_run(where, temp_c, tag, codes, settle):
    name = f"system_{tag}_{temp_c:+.0f}".replace("+", "p").replace("-", "m")
    folder = where["dir"] / name
    expected = design.vout(*codes, temp_c)
    vring = expected - figures.RING_ESTIMATE_BELOW
    alone = spice.ring_alone(where, temp_c, vring, folder)
    start = RING_ON + settle
    stop = start + figures.RING_WINDOW_MARGIN * (figures.RING_PERIODS + 1) / alone.frequency
    run = f"{name}_s{settle * 1e9:.0f}"
    time, frep, vout, state_waves, state = spice.ring_run(
        where, temp_c, codes, folder, run, f"girtrim cold start, {tag}, {temp_c:g} C", alone, vring,
        f"tran 100n {stop:.6g}", ramp=1, trep=RING_START)
    before = np.interp(RING_START - 1e-6, time, vout)
    try:
        read = figures.ring_read(time, frep, vout, where["vdd"] / 2, start)
    except MeasurementError as error:
        return run, abs(before - expected), None, figures.check_state(state, temp_c) + [f"ring: {error}"]
    state = figures.window_state(state, time, state_waves, read)
    problems = figures.check_state(state, temp_c) + figures.drift_problems(read)
    return run, max(abs(before - expected), abs(state["vout"] - expected)), read, problems


def settled_run(where, temp_c, tag, codes):
    """A cold start read after the first settle, and again after the next when VOUT drifts."""
    for settle in figures.RING_SETTLES:
        result = one_run(where, temp_c, tag, codes, settle)
        read = result[2]
        if read is None or not figures.drift_problems(read):
            break
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    args = parser.parse_args()
    where = spice.corner()

    jobs = [(temp, tag, codes) for temp in TEMPS for tag, codes in CODES.items()]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: settled_run(where, *job), jobs))

    failed = False
    for name, error, read, problems in results:
        ring = read.describe() if read else "no ring read"
        print(f"{name}: VOUT error {error * 1e3:.2f} mV, ring {ring}", file=sys.stderr)
        for problem in problems:
            print(f"{name}: {problem}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    print(f"track_err_mv = {max(r[1] for r in results) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasurementError, OSError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
