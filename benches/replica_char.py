"""Replica frequency against VOUT and temperature, with the ring fed by the regulator."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from girtrim import design, figures, spice  # noqa: E402
from girtrim.measure import MeasurementError  # noqa: E402

TEMPS = (-20.0, 27.0, 85.0)
TARGETS = (1.12, 1.19, 1.26, 1.33, 1.40, 1.47)
NOMINAL_VOUT = 1.30

TREP = 20e-9
RING_ON = TREP + 1e-9
# 50 ps as in the trim bench: 0.7% slower than 10 ps at 1.30 V, tt, the same in both
STEP = 50e-12

COLUMNS = ("corner", "temp_c", "target_v", "level", "slope", "negative", "vout_design_v", "vout_stopped_v",
           "vout_v", "vout_drift_mv", "settle_us", "freq_mhz", "cpu_s", "ring_us")

# The regulator carries the trim bench's load of about 1 mA and the ring's
# stand-in, so the ring is read as the trim bench reads it. At no load the
# amplifier runs on its smallest bias, where VOUT recovers from a disturbance by
# only a few millivolts a microsecond.
BODY = """\
.include benches/fixture.spice
xrload vout 0 0 sky130_fd_pr__res_high_po w=4 l=15
{stand_in}

.control
set num_threads=1
save {waves} v(xdut.xldo.xcore.b) v(xdut.xldo.xcore.e2) v(xdut.xldo.xslope.vptat) i(vru)

* state with the ring stopped
op
let lev = {level}
let slp = {slope}
let neg = 0
let vout = v(vout)
let vrp = v(xdut.xldo.xcore.b) - v(xdut.xldo.xcore.e2)
let vpt = v(xdut.xldo.xslope.vptat)
let ru = -1/i(vru)
let frep = v(frep)
print lev slp neg vout vrp vpt ru frep > {name}_state.txt

* output only from the start of the window
tran {step:g} {stop:g} {start:g}
wrdata {name}.txt {waves}
rusage all
.endc
"""


class RunError(RuntimeError):
    pass


def codes(target, temp_c):
    """Level and slope code nearest the target at this temperature, slope 0 wherever the level reaches."""
    half_step = 0.5 / 70
    for slope in range(design.SLOPES):
        level = min(range(design.LEVELS), key=lambda code: abs(design.vout(code, slope, False, temp_c) - target))
        if abs(design.vout(level, slope, False, temp_c) - target) <= half_step:
            return level, slope
    raise RunError(f"no code reaches {target} V at {temp_c:g} C")


def chip_run(where, temp_c, target, level, slope, settle, window, folder, stand_in=""):
    """One whole-chip run with the ring counted from settle after it starts; returns the log and the run name."""
    name = f"{folder.name}_s{settle * 1e9:.0f}"
    start = RING_ON + settle
    params = {"vdd": where["vdd"], "vref": where["vref"], "lev": level, "slp": slope, "neg": 0,
              "ramp": 0, "tdel": 1e-6, "tramp": 1e-6, "trep": TREP}
    body = BODY.format(level=level, slope=slope, step=STEP, stop=start + window, start=start, name=name,
                       waves=spice.RING_WAVES, stand_in=stand_in)
    text = spice.deck(f"replica at {target:.2f} V, {temp_c:g} C", body, where, temp_c, params)
    return spice.run(text, name, folder), name


def check_state(log, folder, name, temp_c, vdd):
    if f"Doing analysis at TEMP = {temp_c:f}" not in log:
        raise RunError(f"{name}: ngspice did not run at {temp_c:g} C")
    if "Transient op" in log:
        raise RunError(f"{name}: the operating point converged only by the transient fallback")
    state = spice.values(folder / f"{name}_state.txt")
    problems = figures.check_state(state, temp_c)
    if state["frep"] > 0.05 * vdd:
        problems.append(f"FREP at {state['frep']:.3f} V with EN_REP low")
    if problems:
        raise RunError(f"{name}: " + "; ".join(problems))
    return state


def transient_cpu(log, name):
    cpu = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("Transient analysis time")]
    if len(cpu) != 1:
        raise RunError(f"{name}: no transient time in the log")
    return cpu[0]


def measure(where, temp_c, target, root):
    level, slope = codes(target, temp_c)
    expected = design.vout(level, slope, False, temp_c)
    tag = f"t{temp_c:+.0f}_v{1000 * target:.0f}"
    folder = root / tag
    vring = expected - figures.RING_ESTIMATE_BELOW
    alone = spice.ring_alone(where, temp_c, vring, folder)
    window = figures.RING_WINDOW_MARGIN * (figures.RING_PERIODS + 1) / alone.frequency
    stand_in = spice.stand_in(alone, vring, where["vdd"])

    for settle in figures.RING_SETTLES:
        log, name = chip_run(where, temp_c, target, level, slope, settle, window, folder, stand_in)
        stopped = check_state(log, folder, name, temp_c, where["vdd"])
        cpu = transient_cpu(log, name)
        time, frep, vout, state_waves = spice.ring_waves(folder / f"{name}.txt")
        read = figures.ring_read(time, frep, vout, where["vdd"] / 2, RING_ON + settle)
        print(f"{name}: {read.describe()}", file=sys.stderr, flush=True)
        problems = figures.check_state(figures.window_state(stopped, time, state_waves, read), temp_c)
        if problems:
            raise RunError(f"{name}: in the window, " + "; ".join(problems))
        drift = figures.drift_problems(read)
        vout_mean = figures.window_state({}, time, {"vout": vout}, read)["vout"]
        (folder / f"{name}.txt").unlink()
        if not drift:
            break
    if drift:
        raise RunError(f"{name}: {drift[0]}")

    return {"corner": where["name"], "temp_c": temp_c, "target_v": target, "level": level, "slope": slope,
            "negative": 0, "vout_design_v": round(expected, 5), "vout_stopped_v": round(stopped["vout"], 5),
            "vout_v": round(vout_mean, 5), "vout_drift_mv": round(1e3 * read.drift, 3),
            "settle_us": round(settle * 1e6, 3), "freq_mhz": round(read.frequency / 1e6, 4),
            "cpu_s": round(cpu, 2), "ring_us": round((RING_ON + settle + window - TREP) * 1e6, 4)}


def at_vout(rows, temp_c, vout):
    """Frequency at one VOUT, interpolated on log f between the measured points."""
    points = sorted((row["vout_v"], row["freq_mhz"]) for row in rows if row["temp_c"] == temp_c)
    volts = np.array([v for v, _ in points])
    if volts.size < 2 or not volts[0] <= vout <= volts[-1]:
        raise MeasurementError(f"{vout} V lies outside the runs at {temp_c:g} C")
    return float(np.exp(np.interp(vout, volts, np.log([f for _, f in points]))))


def summary(rows):
    cold, nominal, hot = (at_vout(rows, temp, NOMINAL_VOUT) for temp in TEMPS)
    delta = 0.05
    below, above = (at_vout(rows, design.TEMP_NOMINAL, NOMINAL_VOUT + sign * delta) for sign in (-1, 1))
    df_dv = 100 * (above - below) / (2e3 * delta) / nominal
    df_dt = 100 * (hot - cold) / (TEMPS[-1] - TEMPS[0]) / nominal
    ring = sorted((row for row in rows if row["temp_c"] == design.TEMP_NOMINAL),
                  key=lambda row: abs(row["target_v"] - NOMINAL_VOUT))
    return {
        "freq_1v30_27c_mhz": nominal,
        "df_dt_pct_per_c": df_dt,
        "df_dt_cold_pct_per_c": 100 * (nominal - cold) / (design.TEMP_NOMINAL - TEMPS[0]) / nominal,
        "df_dt_hot_pct_per_c": 100 * (hot - nominal) / (TEMPS[-1] - design.TEMP_NOMINAL) / nominal,
        "df_dv_pct_per_mv": df_dv,
        "flat_slope_mv_per_c": -df_dt / df_dv,
        "cpu_s_per_ring_us": ring[0]["cpu_s"] / ring[0]["ring_us"],
    }


def write_table(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temps", type=float, nargs="+", default=TEMPS)
    parser.add_argument("--targets", type=float, nargs="+", default=TARGETS)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    args = parser.parse_args()

    try:
        where = spice.corner()
    except spice.SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    root = where["dir"] / "runs"
    # slowest rings first, so the two workers finish together
    jobs = sorted((temp, target) for temp in args.temps for target in args.targets)
    jobs.sort(key=lambda job: job[1])

    # The table is written again after every run, so a time-out keeps the runs that finished.
    table = where["dir"] / f"replica_{where['name']}.csv"
    rows, failed = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(measure, where, temp, target, root): (temp, target) for temp, target in jobs}
        for future in as_completed(futures):
            temp, target = futures[future]
            try:
                rows.append(future.result())
            except Exception as error:  # every failure is reported, and the other runs go on
                failed.append(f"{target:.2f} V, {temp:g} C: {error}")
                print(f"failed run: {failed[-1]}", file=sys.stderr, flush=True)
            rows.sort(key=lambda row: (row["temp_c"], row["target_v"]))
            write_table(table, rows)

    for row in rows:
        print(f"{row['temp_c']:6.0f} C {row['vout_v']:.4f} V {row['freq_mhz']:9.3f} MHz", file=sys.stderr)

    if failed:
        print(f"{len(failed)} of {len(jobs)} runs failed", file=sys.stderr)
        return 1
    if set(args.temps) != set(TEMPS) or min(args.targets) > NOMINAL_VOUT - 0.05 or max(args.targets) < NOMINAL_VOUT + 0.05:
        return 0
    try:
        figures_found = summary(rows)
    except MeasurementError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    for name, value in figures_found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
