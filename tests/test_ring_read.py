import numpy as np
import pytest

from girtrim.figures import (DRIFT_LIMIT, RING_FLOOR_HZ, RING_PERIODS, drift_problems, ring_read,
                             window_state)
from girtrim.measure import MeasurementError, edge_window, window_drift, window_mean


def synthetic_ring(freq, ramp, stop=200e-9, step=10e-12, start_phase=0.3):
    """FREP as a steep sine at freq and VOUT rising at ramp volts a second from 1.30 V."""
    time = np.arange(0, stop, step)
    frep = 0.9 + 0.9 * np.tanh(4 * np.sin(2 * np.pi * (freq * time - start_phase)))
    vout = 1.30 + ramp * time
    return time, frep, vout


def test_read_gives_the_frequency_and_the_ramp():
    time, frep, vout = synthetic_ring(200e6, 1e4)
    read = ring_read(time, frep, vout, 0.9, 20e-9)
    assert read.frequency == pytest.approx(200e6, rel=1e-4)
    assert read.begin >= 20e-9
    assert read.end - read.begin == pytest.approx(RING_PERIODS / 200e6, rel=1e-4)
    # first and last period are nine periods apart: 10 mV/us over 45 ns
    assert read.drift == pytest.approx(1e4 * (RING_PERIODS - 1) / 200e6, rel=1e-3)


def test_falling_vout_gives_a_negative_drift():
    time, frep, vout = synthetic_ring(150e6, -2e4)
    read = ring_read(time, frep, vout, 0.9, 10e-9)
    assert read.frequency == pytest.approx(150e6, rel=1e-4)
    assert read.drift == pytest.approx(-2e4 * (RING_PERIODS - 1) / 150e6, rel=1e-3)


def test_drift_rule_refuses_a_window_in_either_direction():
    for ramp in (1e4, -1e4):
        time, frep, vout = synthetic_ring(200e6, ramp)
        problems = drift_problems(ring_read(time, frep, vout, 0.9, 20e-9))
        assert len(problems) == 1 and "drifted" in problems[0]
    time, frep, vout = synthetic_ring(200e6, 0.5 * DRIFT_LIMIT * 200e6 / (RING_PERIODS - 1))
    assert drift_problems(ring_read(time, frep, vout, 0.9, 20e-9)) == []


def test_ripple_at_the_ring_period_is_not_drift():
    time, frep, _ = synthetic_ring(200e6, 0.0)
    vout = 1.30 + 5e-3 * np.sin(2 * np.pi * 200e6 * time + 1.0)
    edges = edge_window(time, frep, 0.9, 20e-9, RING_PERIODS)
    assert abs(window_drift(time, vout, edges)) < 1e-6


def test_too_few_edges_fail():
    time, frep, vout = synthetic_ring(200e6, 0.0, stop=60e-9)
    with pytest.raises(MeasurementError):
        ring_read(time, frep, vout, 0.9, 20e-9)
    with pytest.raises(MeasurementError):
        edge_window(time, frep, 0.9, 0.0, 1)


def test_ring_below_the_floor_counts_as_stopped():
    slow = 0.5 * RING_FLOOR_HZ
    time, frep, vout = synthetic_ring(slow, 0.0, stop=(RING_PERIODS + 2) / slow, step=100e-12)
    with pytest.raises(MeasurementError, match="stopped"):
        ring_read(time, frep, vout, 0.9, 0.0)
    with pytest.raises(MeasurementError):
        ring_read(time, np.full(time.shape, 1.8), vout, 0.9, 0.0)


@pytest.mark.parametrize("cut", ["nan", "short", "backwards"])
def test_garbled_records_fail(cut):
    time, frep, vout = synthetic_ring(200e6, 0.0)
    if cut == "nan":
        vout[len(vout) // 2] = np.nan
    elif cut == "short":
        vout = vout[:-10]
    else:
        time = time[::-1].copy()
    with pytest.raises(MeasurementError):
        ring_read(time, frep, vout, 0.9, 20e-9)


def test_window_mean_and_its_bounds():
    time = np.linspace(0, 1.0, 11)
    assert window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert window_mean(time, time ** 2, 0.0, 1.0) == pytest.approx(1 / 3, rel=0.01)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.6, 0.4)
    with pytest.raises(MeasurementError):
        window_drift(time, time, [0.1, 0.2])


def test_window_state_averages_only_the_named_waves():
    time, frep, vout = synthetic_ring(200e6, 1e4)
    read = ring_read(time, frep, vout, 0.9, 20e-9)
    state = window_state({"ru": 4927.0, "vout": 0.0}, time, {"vout": vout}, read)
    assert state["ru"] == 4927.0
    assert state["vout"] == pytest.approx(1.30 + 1e4 * 0.5 * (read.begin + read.end), abs=1e-7)


def write_wrdata(path, time, columns):
    rows = np.column_stack([np.column_stack((time, column)) for column in columns])
    np.savetxt(path, rows)


def test_ring_waves_drop_a_repeated_point_and_form_the_core_drop(tmp_path):
    from girtrim.spice import ring_waves
    time = np.array([0.0, 1e-9, 2e-9, 2e-9])
    base, emitter = np.full(4, 0.60), np.full(4, 0.55)
    write_wrdata(tmp_path / "ring.txt", time, [np.zeros(4), np.full(4, 1.3), base, emitter, np.full(4, 1.0)])
    read_time, frep, vout, states = ring_waves(tmp_path / "ring.txt")
    assert read_time.size == 3 and frep.size == 3
    assert states["vrp"] == pytest.approx(np.full(3, 0.05))
    assert states["vout"] is vout


def test_ring_waves_refuse_a_record_with_a_vector_missing(tmp_path):
    from girtrim.spice import ring_waves
    time = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "ring.txt", time, [time] * 4)
    with pytest.raises(MeasurementError):
        ring_waves(tmp_path / "ring.txt")
    (tmp_path / "garbled.txt").write_text("0 0 0 1.3 0 0.6 0 0.55 0 1.0\n1e-9 1.8 1e-9 1.3 1e-9 nan 1e-9 0.55 1e-9 1.0\n")
    with pytest.raises(MeasurementError):
        ring_waves(tmp_path / "garbled.txt")
