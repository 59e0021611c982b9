import numpy as np
import pytest

from girtrim import design
from girtrim.figures import (check_filter_running, check_regulation, check_state, core_current_expected, mirrored_core_ratio, psrr_db,
                             settle_time, undershoot, vspan)
from girtrim.measure import MeasurementError
from girtrim.spice import SpiceError


def good_state(temp_c=27.0, level=55, slope=15, negative=1):
    unit = 4927.0
    return {"lev": level, "slp": slope, "neg": negative, "ru": unit,
            "vout": design.vout(level, slope, bool(negative), temp_c),
            "vrp": core_current_expected(temp_c, unit) * 5 * unit,
            "vpt": core_current_expected(temp_c, unit) * 92 * unit}


def test_state_passes_when_right_and_fails_when_dead():
    assert check_state(good_state(), 27.0) == []
    dead = good_state()
    dead["vout"], dead["vrp"], dead["vpt"] = 0.0, 0.0, 0.0
    assert len(check_state(dead, 27.0)) == 3


def test_state_catches_each_fault_alone():
    low = good_state()
    low["vout"] -= 0.03
    assert len(check_state(low, 27.0)) == 1
    weak = good_state()
    weak["vrp"] *= 0.75
    assert len(check_state(weak, 27.0)) == 1
    # a core held by its start-up injectors: right drop on R_P, a third of the current mirrored
    stuck = good_state()
    stuck["vpt"] *= 0.34
    assert len(check_state(stuck, 27.0)) == 1
    assert "mirrored" in check_state(stuck, 27.0)[0]
    high = good_state()
    high["vpt"] *= 1.25
    assert len(check_state(high, 27.0)) == 1
    assert check_state(good_state(85.0), 85.0) == []
    assert check_state(good_state(85.0), 27.0) != []
    broken = good_state()
    del broken["vrp"]
    assert check_state(broken, 27.0) != []
    no_copy = good_state()
    del no_copy["vpt"]
    assert check_state(no_copy, 27.0) != []


def regulating_state(offset_at_fb=0.0):
    state = good_state(level=0, slope=15, negative=0)
    state["vset"] = design.vset(0)
    state["fb"] = state["vset"] + offset_at_fb
    # a lift 35 mV high, which the state check proper would refuse
    state["vout"] += 0.035
    return state


def test_regulation_judges_fb_against_vset_and_not_the_lift():
    assert check_regulation(regulating_state(), 27.0) == []
    assert check_state(regulating_state(), 27.0) != []
    assert check_regulation(regulating_state(0.008), 27.0) == []
    assert check_regulation(regulating_state(-0.008), 27.0) == []
    assert len(check_regulation(regulating_state(0.009), 27.0)) == 1
    assert len(check_regulation(regulating_state(-0.009), 27.0)) == 1


def test_regulation_fails_on_a_dead_core_or_a_broken_record():
    dead = regulating_state()
    dead["vrp"], dead["vpt"] = 0.0, 0.0
    assert len(check_regulation(dead, 27.0)) == 2
    for key in ("fb", "vset", "vpt"):
        broken = regulating_state()
        del broken[key]
        assert check_regulation(broken, 27.0) != []
    garbled = regulating_state()
    garbled["fb"] = float("nan")
    assert check_regulation(garbled, 27.0) != []


def test_regulation_catches_the_wrong_level_code():
    step = design.vset(1) - design.vset(0)
    for shift in (step, -step):
        wrong = regulating_state()
        wrong["vset"] += shift
        wrong["fb"] += shift
        assert len(check_regulation(wrong, 27.0)) == 1
    near = regulating_state()
    near["vset"] += 0.4 * step
    near["fb"] += 0.4 * step
    assert check_regulation(near, 27.0) == []
    unread = regulating_state()
    del unread["lev"]
    assert check_regulation(unread, 27.0) != []


def test_mirrored_core_ratio():
    assert mirrored_core_ratio(good_state(), 27.0) == pytest.approx(1.0, rel=1e-9)
    half = good_state()
    half["vpt"] *= 0.5
    assert mirrored_core_ratio(half, 27.0) == pytest.approx(0.5, rel=1e-9)
    # read at the wrong temperature, the ideal current moves with kelvin
    assert mirrored_core_ratio(good_state(85.0), 27.0) == pytest.approx(358.15 / 300.15, rel=1e-6)
    dead = good_state()
    dead["vpt"] = 0.0
    assert mirrored_core_ratio(dead, 27.0) == 0.0
    for key in ("vpt", "ru"):
        broken = good_state()
        del broken[key]
        with pytest.raises(MeasurementError):
            mirrored_core_ratio(broken, 27.0)
    garbled = good_state()
    garbled["ru"] = float("nan")
    with pytest.raises(MeasurementError):
        mirrored_core_ratio(garbled, 27.0)


def test_undershoot_of_a_dip():
    time = np.linspace(0, 10e-6, 10001)
    vout = 1.3 - 0.08 * np.exp(-((time - 6e-6) / 0.3e-6) ** 2)
    assert undershoot(time, vout, 5e-6) == pytest.approx(0.08, rel=1e-3)
    assert undershoot(time, 1.3 + 0 * time, 5e-6) == 0.0
    with pytest.raises(MeasurementError):
        undershoot(time, vout, 20e-6)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 20001)
    current = 2e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 5e-6))
    expected = 10e-6 + 5e-6 * np.log(50) - 10e-6
    assert settle_time(time, current, 10e-6) == pytest.approx(expected, rel=1e-2)
    assert settle_time(time, current, 10e-6, tolerance=0.04) < expected


def test_settle_time_fails_on_a_dead_or_drifting_signal():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, 0 * time, 10e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, 1e-6 * time / 100e-6, 10e-6)


def test_psrr_at_100k():
    freq = np.logspace(3, 7, 41)
    vin = np.ones(freq.shape, dtype=complex)
    vout = 0.02 * (1 + 1j * freq / 1e6)
    assert psrr_db(freq, vout, vin) == pytest.approx(-20 * np.log10(0.02 * abs(1 + 0.1j)), abs=0.01)
    assert psrr_db(freq, vout * 2, vin) == pytest.approx(psrr_db(freq, vout, vin) - 6.02, abs=0.01)
    with pytest.raises(MeasurementError):
        psrr_db(freq[:5], vout[:5], vin[:5])


def span_records(offset_neg=0.0, offset_pos=0.0, skip=None):
    records = []
    for negative, offset in ((False, offset_pos), (True, offset_neg)):
        for level in range(48, 64):
            expected = design.vout(level, 0, negative, 27)
            vout = expected + offset
            if skip == (negative, level):
                vout += 0.02
            records.append((negative, 0, level, 0.0, vout, expected))
            records.append((negative, 0, level, 3e-3, min(vout, 1.60), expected))
        records.append((negative, 0, 0, 0.0, 0.514 + offset, 0.514))
    return records


def test_vspan_on_ideal_codes():
    figures = vspan(span_records())
    assert figures["vout_low_v"] == pytest.approx(0.5143, abs=1e-3)
    assert figures["vout_high_v"] == pytest.approx(1.4143, abs=1e-3)
    assert figures["step_max_mv"] == pytest.approx(14.286, abs=0.01)
    assert figures["step_min_mv"] == pytest.approx(14.286, abs=0.01)


def test_vspan_takes_the_worst_setting_in_both_orders():
    for neg_offset, pos_offset in ((0.01, -0.01), (-0.01, 0.01)):
        figures = vspan(span_records(neg_offset, pos_offset))
        assert figures["vout_low_v"] == pytest.approx(0.524, abs=1e-3)
        assert figures["vout_high_v"] == pytest.approx(1.4043, abs=1e-3)


def test_vspan_sees_a_non_monotonic_step():
    figures = vspan(span_records(skip=(True, 54)))
    assert figures["step_min_mv"] == pytest.approx(14.286 - 20, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(14.286 + 20, abs=0.01)


def test_vspan_fails_without_records():
    with pytest.raises(MeasurementError):
        vspan([])
    with pytest.raises(MeasurementError):
        vspan([(False, 0, 50, 0.0, float("nan"), 1.23)])


def span_waveform(codes, hold=8e-6, vdd=1.8, step=0.1e-6, first=0.0):
    """Code pins and VOUT as a deck would write them, one code a hold."""
    time = np.concatenate(([0.0], np.arange(first, len(codes) * hold + step / 2, step)[first > 0:]))
    k = np.minimum((time / hold).astype(int), len(codes) - 1)
    bits = []
    for shift in range(5, -1, -1):
        bits.append(vdd * np.array([(codes[i][2] >> shift) & 1 for i in k]))
    for shift in range(3, -1, -1):
        bits.append(vdd * np.array([(codes[i][1] >> shift) & 1 for i in k]))
    bits.append(vdd * np.array([codes[i][0] for i in k]))
    vout = np.array([design.vout(codes[i][2], codes[i][1], bool(codes[i][0]), 27) for i in k])
    return time, vout, bits, (k % 19).astype(float)


def test_span_records_decode_the_pins():
    from girtrim.figures import span_records
    codes = [(1, 7, 40 + max(j - 1, 0) if j < 17 else (55 if j == 17 else 0)) for j in range(19)]
    time, vout, bits, index = span_waveform(codes)
    records = span_records(time, vout, bits, index, 8e-6, 19, 1.8)
    # the settling hold is not read
    assert len(records) == 18
    assert records[0][:4] == (1, 7, 40, 0.0)
    assert records[3][:4] == (1, 7, 43, 0.0)
    assert records[16][:4] == (1, 7, 55, 3e-3)
    assert records[17][2] == 0
    assert records[5][4] == pytest.approx(design.vout(45, 7, True, 27))


def test_span_records_on_points_that_straddle_the_code_edges():
    from girtrim.figures import span_records
    codes = [(1, 7, 40 + max(j % 19 - 1, 0) if j % 19 < 17 else (55 if j % 19 == 17 else 0)) for j in range(38)]
    # 0.4 us points that fall 0.32 us before and 0.08 us after every edge
    time, vout, bits, index = span_waveform(codes, step=0.4e-6, first=0.0778e-6)
    records = span_records(time, vout, bits, index, 8e-6, 38, 1.8)
    assert records[35][:4] == (1, 7, 0, 0.0)
    assert records[20][:4] == (1, 7, 42, 0.0)
    assert records[20][4] == pytest.approx(design.vout(42, 7, True, 27))


def test_span_records_fail_on_a_short_or_shifted_record():
    from girtrim.figures import span_records
    codes = [(0, 3, 40 + j if j < 17 else 0) for j in range(19)]
    time, vout, bits, index = span_waveform(codes)
    with pytest.raises(MeasurementError):
        span_records(time[:-100], vout[:-100], [b[:-100] for b in bits], index[:-100], 8e-6, 19, 1.8)
    with pytest.raises(MeasurementError):
        span_records(time, vout, bits, (index + 1) % 19, 8e-6, 19, 1.8)
    with pytest.raises(MeasurementError):
        span_records(time, vout, bits[:10], index, 8e-6, 19, 1.8)


def test_filter_running_through_the_walk():
    time = np.linspace(0, 100e-6, 101)
    check_filter_running(time, np.full(time.size, 1.8), 1.8)
    dip = np.full(time.size, 1.8)
    dip[51:] = 0.0
    with pytest.raises(MeasurementError, match="51.0 us"):
        check_filter_running(time, dip, 1.8)
    with pytest.raises(MeasurementError):
        check_filter_running(time, np.full(time.size, 1.5), 1.8)
    with pytest.raises(MeasurementError):
        check_filter_running(time[:0], dip[:0], 1.8)


def write_low_state(folder, state):
    folder.joinpath("state_low.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in state.items()))


def test_low_end_post_reads_vout_and_refuses_a_lost_loop(tmp_path):
    from test_stability import load_post
    post = load_post()
    state = regulating_state()
    write_low_state(tmp_path, state)
    assert post.low_end(tmp_path, 27.0) == {"vout_v": pytest.approx(state["vout"], abs=1e-9)}
    write_low_state(tmp_path, regulating_state(0.02))
    assert post.low_end(tmp_path, 27.0) is None
    del state["vout"]
    write_low_state(tmp_path, state)
    with pytest.raises(MeasurementError):
        post.low_end(tmp_path, 27.0)
    tmp_path.joinpath("state_low.txt").write_text("vout = garbled\n")
    with pytest.raises(SpiceError):
        post.low_end(tmp_path, 27.0)
