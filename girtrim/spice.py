"""Decks and ngspice runs for the command benches."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import edge_window, read_columns, window_mean

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
ERROR = re.compile(r"^(Error|ERROR)|Simulation interrupted|Timestep too small|singular matrix", re.M)


class SpiceError(RuntimeError):
    pass


def corner():
    """The corner that signoff set for this command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
        "name": os.environ.get("SIGNOFF_CORNER", ""),
    }


def deck(title, body, where, temp_c, params):
    """A deck on the corner's models at its own temperature; params are .param values."""
    lines = [f"* {title}", f".include {where['header']}", f".temp {temp_c:g}"]
    lines += [f".param {name}={value:g}" if isinstance(value, (int, float)) else f".param {name}={value}"
              for name, value in params.items()]
    lines += [f".include {where['netlist']}", body, ".end", ""]
    return "\n".join(lines)


def run(text, name, folder):
    """Run one deck in folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        reason = log[first.start(): first.start() + 200] if first else f"exit {result.returncode}"
        raise SpiceError(f"{name}: {reason.strip()}")
    return log


def values(path):
    """Read 'name = value' lines that a deck printed to a file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*([\w().\[\]-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise SpiceError(f"{path}: no values")
    return found


def chip(codes, ramp=0, trep=5e-9, control=""):
    """Body of a whole-chip deck on benches/fixture.spice, loaded by about 1 mA.

    The load is a resistor, not a current source, so that it draws nothing
    while VIN is still down.
    """
    level, slope, negative = codes
    params = (f".param lev={level} slp={slope} neg={int(negative)} ramp={ramp} "
              f"tdel=1u tramp=1u trep={trep:g}")
    load = "xrload vout 0 0 sky130_fd_pr__res_high_po w=4 l=15"
    return "\n".join([params, ".include benches/fixture.spice", load,
                      ".control", "set num_threads=1", control, ".endc"])


STATE = """let lev = {level}
let slp = {slope}
let neg = {negative}
let last = length(v(vout)) - 1
let vout = v(vout)[last]
let vrp = v(xdut.xldo.xcore.b)[last] - v(xdut.xldo.xcore.e2)[last]
let vpt = v(xdut.xldo.xslope.vptat)[last]
let ru = -1/i(vru)[last]
print lev slp neg vout vrp vpt ru > {path}"""


def state_lines(codes, path):
    level, slope, negative = codes
    return STATE.format(level=level, slope=slope, negative=int(negative), path=path)


ALONE = """\
.include spice/replica.spice

vsup supply 0 {vring:g}
rsup supply vout 1
cdec vout 0 100p
vvin vin 0 {vdd:g}
vrep rep_src 0 pwl(0 0 {ring_on:g} 0 {rise:g} {vdd:g})
rrep rep_src en_rep 1k
xrep vin vout 0 en_rep frep replica
xcfrep frep 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1

.control
set num_threads=1
save v(frep) i(vsup)
tran {step:g} {stop:g}
rusage all
wrdata {wave} v(frep) i(vsup)
.endc
"""


@dataclass(frozen=True)
class RingAlone:
    frequency: float
    current: float


def ring_alone(where, temp_c, vring, folder, step=50e-12, periods=6):
    """The replica alone on a stiff supply: its frequency, to size a whole-chip window, and its mean current."""
    ring_on = 20e-9
    # 400 MHz/V above 1.07 V lies under the slowest ring characterised (ss_cold)
    slowest = 400e6 * max(vring - 1.07, 0.05)
    stop = 2 * ring_on + (periods + 1) / slowest
    folder = Path(folder)
    wave = folder / "alone.txt"
    body = ALONE.format(vring=vring, vdd=where["vdd"], ring_on=ring_on, rise=ring_on + 1e-9, step=step,
                        stop=stop, wave=wave)
    run(deck(f"ring alone at {vring:.3f} V, {temp_c:g} C", body, where, temp_c, {}), "alone", folder)
    time, (frep, current) = waves(wave, 2)
    edges = edge_window(time, frep, where["vdd"] / 2, 2 * ring_on, periods)
    wave.unlink()
    return RingAlone(periods / (edges[-1] - edges[0]), -window_mean(time, current, edges[0], edges[-1]))


# Until EN_REP rises, a stand-in draws the ring's own mean current from VOUT,
# so the regulator already carries the ring when it starts.
STAND_IN = "bstand vout 0 i = {current:.4g} * v(vout) / {vout:.4g} * (1 - v(en_rep) / {vdd:g})"


def stand_in(alone, vring, vdd):
    """The stand-in line for a ring alone that was run at vring."""
    return STAND_IN.format(current=alone.current, vout=vring, vdd=vdd)


def waves(path, columns):
    """A wrdata record with repeated time points dropped, as ngspice may repeat the last one."""
    time, records = read_columns(path, columns)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [record[keep] for record in records]


RING_WAVES = "v(frep) v(vout) v(xdut.xldo.xcore.b) v(xdut.xldo.xcore.e2) v(xdut.xldo.xslope.vptat)"


def ring_waves(path):
    """FREP, VOUT and the core's state records from a wrdata of RING_WAVES."""
    time, (frep, vout, base, emitter, vptat) = waves(path, 5)
    return time, frep, vout, {"vout": vout, "vrp": base - emitter, "vpt": vptat}


def ring_run(where, temp_c, codes, folder, name, title, alone, vring, tran, ramp, trep, before=()):
    """One whole-chip run that ends with the ring running, its stand-in ahead of it.

    Returns time, FREP, VOUT, the state's waves and the state record at the end.
    """
    folder = Path(folder)
    control = "\n".join([*before, tran, "rusage all",
                          f"wrdata {folder}/{name}.txt {RING_WAVES}",
                          state_lines(codes, f"{folder}/{name}_state.txt")])
    body = stand_in(alone, vring, where["vdd"]) + "\n" + chip(codes, ramp=ramp, trep=trep, control=control)
    run(deck(title, body, where, temp_c, {}), name, folder)
    time, frep, vout, state_waves = ring_waves(folder / f"{name}.txt")
    return time, frep, vout, state_waves, values(folder / f"{name}_state.txt")
