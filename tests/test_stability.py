import importlib.util
from pathlib import Path

import numpy as np
import pytest

from girtrim.figures import aux_margins
from girtrim.measure import MeasurementError

from test_figures import good_state

LOOPS = ("core", "v2i", "v2i_flat", "dac")
FREQ = np.logspace(0, 9, 1801)


def two_pole(second_pole):
    return 1e4 / ((1 + 1j * FREQ / 100.0) * (1 + 1j * FREQ / second_pole))


def injections(gain, ratio=0.5):
    """Probe records of a driver with output impedance ratio x Zb into a load Zb.

    The driver's own gain is gain x (1 + ratio), so the loop gain is gain.
    """
    own = gain * (1 + ratio)
    returned = 1 / (1 + own + ratio)
    driven = returned - 1
    through = 1 / (1 + (1 + own) / ratio)
    return FREQ, driven, returned, -through


def sweeps(gains):
    return {key: injections(gain) for key, gain in gains.items()}


def test_margins_of_known_loops():
    early, late = two_pole(1e6), two_pole(1e7)
    figures = aux_margins(sweeps({("pos", "core"): late, ("pos", "v2i"): early,
                                  ("pos", "v2i_flat"): late, ("pos", "dac"): late,
                                  ("neg", "dac"): early}), LOOPS)
    assert figures["core_pm_deg"] == pytest.approx(84.3, abs=0.5)
    assert figures["v2i_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["v2i_flat_pm_deg"] == pytest.approx(84.3, abs=0.5)
    # the worse polarity counts
    assert figures["dac_pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["aux_pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_loading_at_the_break_does_not_move_the_margin():
    gain = two_pole(1e6)
    for ratio in (1e-3, 0.5, 20.0):
        records = {("pos", loop): injections(gain, ratio) for loop in LOOPS}
        assert aux_margins(records, LOOPS)["aux_pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_positive_feedback_fails():
    gains = {("pos", loop): two_pole(1e6) for loop in LOOPS}
    gains["pos", "dac"] = -two_pole(1e6)
    with pytest.raises(MeasurementError, match="dac"):
        aux_margins(sweeps(gains), LOOPS)


def test_missing_or_unknown_loop_fails():
    gains = {("pos", loop): two_pole(1e6) for loop in LOOPS[:3]}
    with pytest.raises(MeasurementError, match="dac"):
        aux_margins(sweeps(gains), LOOPS)
    gains["pos", "error_amp"] = two_pole(1e6)
    gains["pos", "dac"] = two_pole(1e6)
    with pytest.raises(MeasurementError, match="error_amp"):
        aux_margins(sweeps(gains), LOOPS)


def load_post():
    path = Path(__file__).resolve().parents[1] / "benches" / "post.py"
    spec = importlib.util.spec_from_file_location("post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_state(folder, tag, state):
    folder.joinpath(f"state_{tag}.txt").write_text("".join(f"{name} = {value:.10e}\n"
                                                            for name, value in state.items()))


def write_run(folder, gains):
    for (tag, loop), gain in gains.items():
        for kind in ("v", "i"):
            write_state(folder, f"{tag}_{loop}_{kind}", good_state(level=8 if tag == "pos" else 55,
                                                                  negative=int(tag == "neg")))
        freq, driven, returned, probe = injections(gain)
        columns = [freq, driven.real, driven.imag, freq, returned.real, returned.imag]
        np.savetxt(folder / f"loopv_{tag}_{loop}.txt", np.column_stack(columns))
        np.savetxt(folder / f"loopi_{tag}_{loop}.txt", np.column_stack([freq, probe.real, probe.imag]))


def run_gains():
    return {(tag, loop): two_pole(1e7 if loop == "core" else 1e6) for tag in ("pos", "neg") for loop in LOOPS}


def test_post_reads_a_run(tmp_path):
    write_run(tmp_path, run_gains())
    figures = load_post().stability(tmp_path, 27.0)
    assert figures["core_pm_deg"] == pytest.approx(84.3, abs=0.5)
    assert figures["aux_pm_deg"] == pytest.approx(51.8, abs=0.5)


def test_post_refuses_a_dead_core(tmp_path):
    write_run(tmp_path, run_gains())
    # the core dead in one AC run's own operating point
    dead = good_state(level=55, negative=1)
    dead["vrp"] = dead["vpt"] = 1e-4
    write_state(tmp_path, "neg_dac_i", dead)
    assert load_post().stability(tmp_path, 27.0) is None


def test_post_fails_on_a_missing_or_garbled_sweep(tmp_path):
    write_run(tmp_path, run_gains())
    post = load_post()
    (tmp_path / "loopi_neg_v2i.txt").write_text("1 2\n3\n")
    with pytest.raises(MeasurementError):
        post.stability(tmp_path, 27.0)
    (tmp_path / "loopi_neg_v2i.txt").unlink()
    with pytest.raises(MeasurementError):
        post.stability(tmp_path, 27.0)
