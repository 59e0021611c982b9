"""Production trim on the transistors, then the frequency over temperature.

The die is read the way production reads it, at 27 and 85 C with the slope
code at 0, first at levels 50 and 60 and then at the two levels that the
procedure in girtrim.trim places around the die's operating range. The codes
come from the second pair, and the ring is then run with them at -20, 0, 27,
55 and 85 C.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from girtrim import design, figures, spice, trim  # noqa: E402
from girtrim.measure import MeasurementError  # noqa: E402

# EN_REP rises from 5 ns in 1 ns
TREP = 5e-9
RING_ON = TREP + 1e-9

# A 50 ps step read the ring 0.7% slow against a 10 ps step at tt, 1.30 V,
# 27 C. Other temperatures were not compared.
STEP = 50e-12


# Where Newton, gmin and source stepping all fail, ngspice falls back to a
# transient of 10 us, which left the core's copy in VPTAT 8% low at ss_cold and
# 27 C. The fallback runs long enough for the chip to settle (150 us, as the
# loop bench's power-up), and costs nothing when the first three succeed.
OP_FALLBACK = "optran 1 1 1 100n 150u 0"


def ring_frequency(where, temp_c, codes, tag):
    name = f"trim_{tag}_{temp_c:+.0f}".replace("+", "p").replace("-", "m")
    folder = where["dir"] / name
    expected = design.vout(*codes, temp_c)
    vring = expected - figures.RING_ESTIMATE_BELOW
    alone = spice.ring_alone(where, temp_c, vring, folder)

    for settle in figures.RING_SETTLES:
        run = f"{name}_s{settle * 1e9:.0f}"
        start = RING_ON + settle
        stop = start + figures.RING_WINDOW_MARGIN * (figures.RING_PERIODS + 1) / alone.frequency
        time, frep, vout, state_waves, state = spice.ring_run(
            where, temp_c, codes, folder, run, f"girtrim ring, {tag}, {temp_c:g} C", alone, vring,
            f"tran {STEP:g} {stop:.4g}", ramp=0, trep=TREP, before=[OP_FALLBACK])
        read = figures.ring_read(time, frep, vout, where["vdd"] / 2, start)
        print(f"trim: {run}: {read.describe()}", file=sys.stderr)
        state = figures.window_state(state, time, state_waves, read)
        problems = figures.check_state(state, temp_c)
        if problems:
            raise MeasurementError(f"{run}: " + "; ".join(problems))
        drift = figures.drift_problems(read)
        (folder / f"{run}.txt").unlink()
        if not drift:
            return read.frequency
    raise MeasurementError(f"{run}: {drift[0]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    args = parser.parse_args()
    where = spice.corner()

    readings = {}

    def read(levels):
        plan = [(temp, level) for temp in trim.MEASURE_TEMPS for level in levels if (temp, level) not in readings]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            measured = list(pool.map(lambda job: ring_frequency(where, job[0], (job[1], 0, False), f"L{job[1]}"),
                                     plan))
        readings.update(zip(plan, measured))

    read(trim.FIRST_LEVELS)
    levels = trim.placed_levels(readings)
    print(f"trim: first reading at levels {trim.FIRST_LEVELS[0]} and {trim.FIRST_LEVELS[1]}, "
          f"second at {levels[0]} and {levels[1]}", file=sys.stderr)
    read(levels)
    for (temp, level), freq in sorted(readings.items()):
        print(f"trim: level {level} at {temp:+.0f} C {freq / 1e6:.2f} MHz", file=sys.stderr)

    model = trim.fit(readings, levels=levels)
    codes, predicted = trim.solve(model)
    chosen = (codes.level, codes.slope, codes.negative)
    print(f"trim: codes level {codes.level}, slope {codes.slope}, negative {codes.negative}, "
          f"predicted {predicted * 100:.2f} %", file=sys.stderr)

    checks = [(temp, chosen, "check") for temp in trim.CHECK_TEMPS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: ring_frequency(where, *job), checks))
    frequencies = {temp: freq for (temp, _, _), freq in zip(checks, results)}
    for temp, freq in sorted(frequencies.items()):
        print(f"trim: {temp:+.0f} C {freq / 1e6:.2f} MHz", file=sys.stderr)

    print(f"freq_dev_pct = {trim.deviation_pct(frequencies):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasurementError, trim.TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
