import numpy as np
import pytest

from girtrim.figures import corner_frequency
from girtrim.measure import MeasurementError

from test_figures import good_state
from test_stability import load_post

FREQ = np.logspace(-2, 3, 101)


def low_pass(corner, freq=FREQ, amplitude=3e-4):
    source = amplitude * np.exp(1j * 0.3) / (1 + 1j * freq / 5e3)
    return source / (1 + 1j * freq / corner), source


def test_corner_of_a_single_pole():
    for corner in (0.6, 1.2, 4.0):
        assert corner_frequency(FREQ, *low_pass(corner)) == pytest.approx(corner, rel=0.01)


def test_second_order_corner():
    source = np.ones(FREQ.shape, dtype=complex)
    output = 1 / (1 + 1j * FREQ / 2.0) ** 2
    assert corner_frequency(FREQ, output, source) == pytest.approx(2.0 * np.sqrt(np.sqrt(2) - 1), rel=0.01)


def test_sweep_outside_the_passband_or_above_the_corner_fails():
    with pytest.raises(MeasurementError):
        corner_frequency(FREQ[60:], *low_pass(1.2, FREQ[60:]))
    with pytest.raises(MeasurementError):
        corner_frequency(FREQ[:20], *low_pass(1.2, FREQ[:20]))
    output, source = low_pass(1.2)
    with pytest.raises(MeasurementError):
        corner_frequency(FREQ, 0.9 * output, source)
    with pytest.raises(MeasurementError):
        corner_frequency(FREQ, output, 0 * source)


def write_run(folder, corner=1.2, open_volts=1.8, state=None):
    state = state or good_state()
    lines = {"vrp": state["vrp"], "vpt": state["vpt"], "ru": state["ru"], "open": open_volts, "vin": 1.8}
    folder.joinpath("state.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in lines.items()))
    output, source = low_pass(corner)
    np.savetxt(folder / "filter.txt", np.column_stack([FREQ, output.real, output.imag,
                                                       FREQ, source.real, source.imag]))


def test_post_reads_the_corner(tmp_path):
    write_run(tmp_path)
    assert load_post().filter_corner(tmp_path, 27.0)["corner_hz"] == pytest.approx(1.2, rel=0.01)


def test_post_refuses_a_closed_bypass_or_a_dead_core(tmp_path):
    post = load_post()
    write_run(tmp_path, open_volts=0.02)
    assert post.filter_corner(tmp_path, 27.0) is None
    dead = good_state()
    dead["vrp"] = dead["vpt"] = 1e-4
    write_run(tmp_path, state=dead)
    assert post.filter_corner(tmp_path, 27.0) is None


def test_post_fails_without_its_sweep(tmp_path):
    write_run(tmp_path)
    (tmp_path / "filter.txt").unlink()
    with pytest.raises(MeasurementError):
        load_post().filter_corner(tmp_path, 27.0)
