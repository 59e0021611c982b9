"""Time 1 us of running ring on the whole girtrim at 27 C and 1.30 V, at the benches' 50 ps step."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import replica_char  # noqa: E402
from girtrim import spice  # noqa: E402
from girtrim.measure import MeasurementError, frequency  # noqa: E402

TEMP = 27.0
TARGET = 1.30
WINDOW = 1e-6


def main():
    where = spice.corner()
    level, slope = replica_char.codes(TARGET, TEMP)
    folder = where["dir"] / "ring_1us"
    wall = time.monotonic()
    log, name = replica_char.chip_run(where, TEMP, TARGET, level, slope, 0.0, WINDOW, folder)
    wall = time.monotonic() - wall
    replica_char.check_state(log, folder, name, TEMP, where["vdd"])

    cpu = replica_char.transient_cpu(log, name)
    times, (frep, _, _, _, _) = spice.waves(folder / f"{name}.txt", 5)
    (folder / f"{name}.txt").unlink()
    ring = frequency(times, frep, where["vdd"] / 2, start=replica_char.RING_ON)

    print(f"ring 1 us at {where['name']}, {TEMP:g} C, level {level}: {ring / 1e6:.1f} MHz, "
          f"{times.size} time points in the window", file=sys.stderr)
    print(f"ring_cpu_s = {cpu:.4g}")
    print(f"ring_wall_s = {wall:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, MeasurementError, replica_char.RunError, OSError) as error:
        print(f"ring_time: {error}", file=sys.stderr)
        sys.exit(1)
