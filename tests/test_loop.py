import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
import pytest

from girtrim.figures import peaking_db
from girtrim.measure import MeasurementError, loop_gain, phase_margin, read_complex

from test_figures import good_state
from test_stability import FREQ, injections, load_post, write_state

DECK = Path(__file__).parent / "cases" / "tian_loop.sp"


def run_deck(tmp_path, gsign=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "tian_loop.sp"
    deck.write_text(DECK.read_text().replace(".param gsign=1", f".param gsign={gsign}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    freq, (volt_driven, volt_return) = read_complex(tmp_path / "tian_v.txt", 2)
    _, (probe_current,) = read_complex(tmp_path / "tian_i.txt", 1)
    _, (returned,) = read_complex(tmp_path / "tian_rr.txt", 1)
    return freq, loop_gain(volt_driven, volt_return, probe_current), -returned


def test_probe_matches_the_return_ratio(tmp_path):
    freq, gain, return_ratio = run_deck(tmp_path)
    assert np.allclose(gain, return_ratio, rtol=1e-6, atol=1e-9)
    assert gain[0].real == pytest.approx(1e-3 * 100e3 * 0.2e-3 * (20e3 * 50e3 / 70e3), rel=1e-3)


def test_phase_margin_of_the_probe_loop(tmp_path):
    freq, gain, return_ratio = run_deck(tmp_path)
    expected = phase_margin(freq, return_ratio)
    ugf, margin = phase_margin(freq, gain)
    assert ugf == pytest.approx(expected[0], rel=1e-6)
    assert margin == pytest.approx(expected[1], abs=1e-4)
    assert 1e6 < ugf < 1e8
    assert 0 < margin < 90


def test_positive_feedback_fails(tmp_path):
    freq, gain, _ = run_deck(tmp_path, gsign=-1)
    with pytest.raises(MeasurementError):
        phase_margin(freq, gain)


def test_single_pole_margin_is_90_degrees():
    freq = np.logspace(0, 9, 901)
    gain = 1e4 / (1 + 1j * freq / 100.0)
    ugf, margin = phase_margin(freq, gain)
    assert ugf == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_two_pole_margin_both_orders():
    freq = np.logspace(0, 9, 1801)
    early = 1e4 / ((1 + 1j * freq / 100.0) * (1 + 1j * freq / 1e6))
    late = 1e4 / ((1 + 1j * freq / 100.0) * (1 + 1j * freq / 1e7))
    assert phase_margin(freq, early)[1] == pytest.approx(51.8, abs=0.5)
    assert phase_margin(freq, late)[1] == pytest.approx(84.3, abs=0.5)


def test_loop_that_never_crosses_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasurementError):
        phase_margin(freq, 1e4 / (1 + 1j * freq / 1e6))
    with pytest.raises(MeasurementError):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e6))


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1 2 3\n1 2\n")
    with pytest.raises(MeasurementError):
        read_complex(path, 1)


def test_phase_that_cannot_be_unwrapped_fails():
    freq = np.logspace(0, 9, 91)
    gain = 1e4 / (1 + 1j * freq / 100.0) * np.exp(1j * np.radians(120) * (freq > 1e4))
    with pytest.raises(MeasurementError):
        phase_margin(freq, gain)


def rhp_loop(freq, dc=1e4, open_pole=100.0, second_pole=1e7):
    """Return ratio with a right-half-plane pole, negative at DC."""
    return -dc / ((1 - 1j * freq / open_pole) * (1 + 1j * freq / second_pole))


def test_loop_with_an_open_unstable_inner_loop():
    freq = np.logspace(0, 9, 1801)
    for second_pole in (1e6, 1e7):
        crossing = brentq(lambda f: abs(rhp_loop(np.array([f]), second_pole=second_pole)[0]) - 1, 1e4, 1e8)
        expected = np.degrees(np.arctan(crossing / 100.0) - np.arctan(crossing / second_pole))
        ugf, margin = phase_margin(freq, rhp_loop(freq, second_pole=second_pole), open_unstable=True)
        assert ugf == pytest.approx(crossing, rel=2e-3)
        assert margin == pytest.approx(expected, abs=0.2)
    # 84.3 degrees with the second pole ten times above the crossing, 51.8 with it at the crossing
    assert phase_margin(freq, rhp_loop(freq, second_pole=1e7), open_unstable=True)[1] == pytest.approx(84.3, abs=0.5)
    assert phase_margin(freq, rhp_loop(freq, second_pole=1e6), open_unstable=True)[1] == pytest.approx(51.8, abs=0.5)


def test_open_unstable_loop_is_refused_by_default():
    freq = np.logspace(0, 9, 1801)
    with pytest.raises(MeasurementError):
        phase_margin(freq, rhp_loop(freq))


def test_wrong_sign_loop_reads_a_negative_margin(tmp_path):
    freq, gain, _ = run_deck(tmp_path, gsign=-1)
    _, margin = phase_margin(freq, gain, open_unstable=True)
    assert margin < -45
    wide = np.logspace(0, 9, 1801)
    two_pole = -1e4 / ((1 + 1j * wide / 100.0) * (1 + 1j * wide / 1e7))
    assert phase_margin(wide, two_pole, open_unstable=True)[1] == pytest.approx(84.3 - 180, abs=0.5)


def test_open_unstable_loop_with_no_sign_at_dc_fails():
    freq = np.logspace(0, 9, 1801)
    gain = 1e4j / (1 + 1j * freq / 1e6)
    with pytest.raises(MeasurementError):
        phase_margin(freq, gain, open_unstable=True)


def second_order(freq, damping, natural=5e6, dc=3.0):
    ratio = 1j * freq / natural
    return dc / (1 + 2 * damping * ratio + ratio**2)


def test_peaking_of_known_responses():
    freq = np.logspace(1, 8, 1401)
    for damping in (0.3, 0.42):
        expected = -20 * np.log10(2 * damping * np.sqrt(1 - damping**2))
        assert peaking_db(freq, second_order(freq, damping), np.ones_like(freq)) == pytest.approx(expected, abs=0.02)
    # the source is divided out, and a response that only falls does not peak
    assert peaking_db(freq, second_order(freq, 0.3), np.full(freq.size, 0.5)) == pytest.approx(4.85, abs=0.02)
    assert peaking_db(freq, 3.0 / (1 + 1j * freq / 1e6), np.ones_like(freq)) == 0.0
    # output and source swapped read a rise of tens of dB, not the peak
    assert peaking_db(freq, np.ones_like(freq), second_order(freq, 0.3)) > 40


def test_peaking_refuses_broken_records():
    freq = np.logspace(1, 8, 141)
    response = second_order(freq, 0.3)
    with pytest.raises(MeasurementError):
        peaking_db(freq[::-1], response, np.ones_like(freq))
    with pytest.raises(MeasurementError):
        peaking_db(freq, response[:-1], np.ones_like(freq))
    with pytest.raises(MeasurementError):
        peaking_db(freq, np.where(freq > 1e5, np.nan, response), np.ones_like(freq))
    with pytest.raises(MeasurementError):
        peaking_db(freq, response, np.zeros_like(freq))


def write_loop_run(folder, margins_pole, damping):
    """A loop bench run for both polarities from known loop gains and closed-loop responses."""
    freq = FREQ
    for tag in ("pos", "neg"):
        write_state(folder, tag, good_state(level=8 if tag == "pos" else 55, negative=int(tag == "neg")))
        (folder / f"sign_{tag}.txt").write_text("sign_gain = 3.04\n")
        for name, gain in (("loop", rhp_loop(freq, second_pole=margins_pole[tag])), ("boost", 0.1 / (1 + 1j * freq / 1e6))):
            _, driven, returned, probe = injections(gain)
            np.savetxt(folder / f"{name}v_{tag}.txt", np.column_stack(
                [freq, driven.real, driven.imag, freq, returned.real, returned.imag]))
            np.savetxt(folder / f"{name}i_{tag}.txt", np.column_stack([freq, probe.real, probe.imag]))
        closed = second_order(freq, damping[tag])
        np.savetxt(folder / f"closed_{tag}.txt", np.column_stack(
            [freq, closed.real, closed.imag, freq, np.ones_like(freq), np.zeros_like(freq)]))


def test_post_reads_the_worse_polarity_in_both_orders(tmp_path):
    post = load_post()
    for poles, damping in (({"pos": 1e6, "neg": 1e7}, {"pos": 0.3, "neg": 0.6}),
                           ({"pos": 1e7, "neg": 1e6}, {"pos": 0.6, "neg": 0.3})):
        write_loop_run(tmp_path, poles, damping)
        figures = post.loop(tmp_path, 27.0)
        assert figures["pm_deg"] == pytest.approx(51.8, abs=0.5)
        assert figures["peaking_db"] == pytest.approx(4.85, abs=0.05)
        assert figures["boost_gain"] == pytest.approx(0.1, rel=0.01)
        assert figures["sign_gain"] == pytest.approx(3.04)


def test_post_refuses_a_dead_regulator_or_a_missing_response(tmp_path):
    post = load_post()
    write_loop_run(tmp_path, {"pos": 1e7, "neg": 1e7}, {"pos": 0.6, "neg": 0.6})
    (tmp_path / "closed_neg.txt").unlink()
    with pytest.raises(MeasurementError):
        post.loop(tmp_path, 27.0)
    write_loop_run(tmp_path, {"pos": 1e7, "neg": 1e7}, {"pos": 0.6, "neg": 0.6})
    dead = good_state(level=55, negative=1)
    dead["vout"] = 0.0
    write_state(tmp_path, "neg", dead)
    assert post.loop(tmp_path, 27.0) is None
