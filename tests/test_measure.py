"""Tests of the waveform measurements."""

import numpy as np
import pytest

from siadel import measure

T = measure.PERIOD


def square(time, start, period=T, rise=30e-12, low=-0.25, high=0.25):
    """Trapezoid clock with its first rising crossing of zero at start."""
    phase = (time - start + rise / 2) % period
    value = np.where(phase < rise, low + (high - low) * phase / rise, high)
    down = (phase >= period / 2) & (phase < period / 2 + rise)
    value = np.where(down, high - (high - low) * (phase - period / 2) / rise, value)
    value = np.where(phase >= period / 2 + rise, low, value)
    return np.where(time < start - rise / 2, low, value)


def test_crossings_rise_and_fall():
    time = np.linspace(0, 4e-9, 40001)
    clock = square(time, 100e-12)
    rises = measure.crossings(time, clock)
    falls = measure.crossings(time, clock, edge="fall")
    assert rises[:2] == pytest.approx([100e-12, 740e-12], abs=0.2e-12)
    assert falls[0] == pytest.approx(420e-12, abs=0.2e-12)


def test_line_errors_known_delay():
    time = np.linspace(0, 6e-9, 60001)
    line_in = square(time, 200e-12)
    line_out = square(time, 200e-12 + 652e-12)
    edges, errors = measure.line_errors(time, line_in, line_out)
    assert errors == pytest.approx(np.full(len(errors), 12e-12), abs=0.2e-12)
    assert measure.static_error(np.resize(errors, 16)) == pytest.approx(12e-12, abs=0.2e-12)


def test_line_errors_short_line_is_negative_and_static_is_magnitude():
    time = np.linspace(0, 6e-9, 60001)
    _, errors = measure.line_errors(time, square(time, 200e-12), square(time, 200e-12 + 628e-12))
    assert np.mean(errors) == pytest.approx(-12e-12, abs=0.2e-12)
    assert measure.static_error(np.resize(errors, 16)) == pytest.approx(12e-12, abs=0.2e-12)


def test_line_errors_swapped_ends_fail():
    time = np.linspace(0, 6e-9, 60001)
    with pytest.raises(measure.MeasureError):
        measure.line_errors(time, square(time, 852e-12), square(time, 200e-12))


def test_lock_cycles_and_loop_gain_of_first_order_decay():
    gain = 0.1
    errors = -300e-12 * (1 - gain) ** np.arange(80)
    edges = 1e-9 + T * np.arange(80)
    assert measure.loop_gain(errors) == pytest.approx(gain, rel=1e-6)
    expected = np.nonzero(np.abs(errors) > 10e-12)[0][-1] + 1
    assert measure.lock_cycles(edges, errors, 0.0) == pytest.approx((1e-9 + T * expected) / T)


def test_loop_gain_faster_loop_reads_higher():
    slow = 200e-12 * 0.9 ** np.arange(60)
    fast = 200e-12 * 0.8 ** np.arange(60)
    assert measure.loop_gain(fast) > 1.9 * measure.loop_gain(slow) * 0.99


def test_unsettled_error_fails():
    errors = np.full(40, 30e-12)
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(T * np.arange(40), errors, 0.0)


def test_code_errors_ideal_and_one_bad_code_in_both_orders():
    clocks = T * np.arange(200)
    events = 3e-9 + np.arange(24) * (4e-9 + 26.7e-12)
    phase = ((events % T) / measure.LSB)
    codes = (np.floor(phase) + 17) % 64
    assert np.max(np.abs(measure.code_errors(events, clocks, codes))) <= 0.55
    for index in (3, 20):
        bad = codes.copy()
        bad[index] = (bad[index] + 3) % 64
        errors = measure.code_errors(events, clocks, bad)
        assert np.argmax(np.abs(errors)) == index
        assert np.max(np.abs(errors)) == pytest.approx(3, abs=0.6)


def test_code_errors_wrap_round_code_63_to_0():
    clocks = T * np.arange(50)
    events = np.array([5 * T + 635e-12, 7 * T + 641e-12 - T, 9 * T + 5e-12])
    codes = np.array([63, 0, 0])
    assert np.max(np.abs(measure.code_errors(events, clocks, codes))) < 1


def test_code_errors_missing_codes_fail():
    with pytest.raises(measure.MeasureError):
        measure.code_errors([1e-9, 2e-9], [0.0], [3])


def test_load_missing_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert measure.load(good, ["v(a)"])["v(a)"][1] == 2
    with pytest.raises(measure.MeasureError):
        measure.load(good, ["v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.load(garbled, ["v(a)"])
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.txt", ["v(a)"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(backwards, ["v(a)"])


def test_load_drops_repeated_times(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 2\n2e-9 4\n")
    wave = measure.load(repeated, ["v(a)"])
    assert list(wave["time"]) == [0, 1e-9, 2e-9]
    assert list(wave["v(a)"]) == [1, 2, 4]


def test_average_of_a_ramp_and_a_window_outside():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / 10e-9
    assert measure.average(time, ramp, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-6)
    assert measure.average(time, ramp, 6e-9, 10e-9) > 1.9 * measure.average(time, ramp, 0.0, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.average(time, ramp, 5e-9, 12e-9)


def test_wrap_covered():
    print("wrap bins: codes 62 and 0 count, a spread without them fails")
    assert measure.wrap_covered([14, 30, 46, 62]) == 1
    assert measure.wrap_covered([0, 16, 32, 48]) == 1
    with pytest.raises(measure.MeasureError):
        measure.wrap_covered([12, 28, 44, 59])
    with pytest.raises(measure.MeasureError):
        measure.wrap_covered([])


def test_locked_before():
    print("locked before power-down: the last 8 errors must stay within 10 ps")
    settled = np.array([40e-12, 20e-12, 9e-12, -8e-12, 6e-12, -4e-12, 3e-12, 2e-12, -1e-12, 1e-12, 0.5e-12])
    assert measure.locked_before(settled) == pytest.approx(9e-12)
    assert measure.locked_before(-settled) == pytest.approx(9e-12)
    with pytest.raises(measure.MeasureError):
        measure.locked_before(np.concatenate((settled, [12e-12])))
    with pytest.raises(measure.MeasureError):
        measure.locked_before(settled[:5])


def test_rises_from_start_and_after_restart():
    time = np.linspace(0.0, 10e-9, 1001)
    restarted = np.where((time > 3e-9) & (time < 6e-9), 0.0, 1.2)
    opened = measure.rises(time, restarted, 0.6)
    assert len(opened) == 2
    assert opened[0] == 0.0
    assert abs(opened[1] - 6e-9) < 0.02e-9
    woken = np.where(time < 4e-9, 0.0, 1.2)
    opened = measure.rises(time, woken, 0.6)
    assert len(opened) == 1 and abs(opened[0] - 4e-9) < 0.02e-9
    assert len(measure.rises(time, np.zeros_like(time), 0.6)) == 0


def settling_loop(sign, window, count=60, first=60e-12, gain=0.15):
    """Line edges, their errors and a wide-flag record in which every pulse beyond window is wide."""
    edges = 1e-9 + measure.PERIOD * np.arange(count)
    errors = sign * first * (1 - gain) ** np.arange(count)
    time = np.linspace(0.0, edges[-1] + 3 * measure.PERIOD, 20001)
    wide = np.zeros_like(time)
    for edge, error in zip(edges, errors):
        if abs(error) > window:
            ref = edge + measure.PERIOD
            wide[(time > ref) & (time < ref + abs(error) - window + 20e-12)] = 1.2
    return edges, errors, time, wide


def test_near_window_from_either_side_and_a_wider_window():
    for sign in (1, -1):
        edges, errors, time, wide = settling_loop(sign, 10e-12)
        inside = measure.window_decisions(edges, time, wide)
        window, last = measure.near_window(errors, inside)
        assert abs(errors[last]) > 10e-12 >= abs(errors[last + 1])
        assert 9e-12 < window < 11.5e-12
    edges, errors, time, wide = settling_loop(1, 20e-12)
    window, _ = measure.near_window(errors, measure.window_decisions(edges, time, wide))
    assert 18e-12 < window < 23e-12


def test_near_window_fails_without_a_crossing_or_a_record():
    edges, errors, time, wide = settling_loop(1, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_decisions(edges, time, np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        measure.window_decisions(edges, time[:1], wide[:1])
    with pytest.raises(measure.MeasureError):
        measure.near_window(errors, np.ones(len(errors), dtype=bool))
    with pytest.raises(measure.MeasureError):
        measure.near_window(errors[:14], measure.window_decisions(edges, time, wide)[:14])


def test_window_decisions_read_a_late_flag():
    edges, errors, time, wide = settling_loop(1, 10e-12, count=40)
    late = np.interp(time - 1.2 * T, time, wide, left=0.0)
    direct = measure.window_decisions(edges, time, wide)
    delayed = measure.window_decisions(edges, time, late, delay=1.7 * T)
    count = min(len(direct), len(delayed))
    assert np.array_equal(direct[:count], delayed[:count])
    assert not np.array_equal(direct[:count], measure.window_decisions(edges, time, late)[:count])


def swept_flag(early, late, step=1e-12, count=40, lag=1.1 * T):
    """ref edges, fb edges moving one step later a cycle, and a flag for every pair outside the window."""
    refs = 1e-9 + T * np.arange(count)
    offsets = -20e-12 + step * np.arange(count)
    time = np.linspace(0.0, refs[-1] + 3 * T, 40001)
    flag = np.zeros_like(time)
    for ref, offset in zip(refs, offsets):
        if not early < offset < late:
            flag[(time > ref + lag) & (time < ref + lag + T / 2)] = 1.2
    return refs, refs + offsets, time, flag


def test_offset_window_known_edges_and_an_offset_window():
    refs, fbs, time, flag = swept_flag(-10.2e-12, 10.2e-12)
    early, late = measure.offset_window(refs, fbs, time, flag, delay=T)
    assert early == pytest.approx(-10.5e-12, abs=0.01e-12)
    assert late == pytest.approx(10.5e-12, abs=0.01e-12)
    refs, fbs, time, flag = swept_flag(-4.2e-12, 15.2e-12)
    early, late = measure.offset_window(refs, fbs, time, flag, delay=T)
    assert early == pytest.approx(-4.5e-12, abs=0.01e-12)
    assert late == pytest.approx(15.5e-12, abs=0.01e-12)


def test_offset_window_fails_on_a_flag_always_low_or_high_or_an_open_side():
    refs, fbs, time, flag = swept_flag(-10.2e-12, 10.2e-12)
    with pytest.raises(measure.MeasureError):
        measure.offset_window(refs, fbs, time, np.zeros_like(flag), delay=T)
    with pytest.raises(measure.MeasureError):
        measure.offset_window(refs, fbs, time, np.full_like(flag, 1.2), delay=T)
    refs, fbs, time, flag = swept_flag(-30e-12, 10.2e-12)
    with pytest.raises(measure.MeasureError):
        measure.offset_window(refs, fbs, time, flag, delay=T)
    with pytest.raises(measure.MeasureError):
        measure.offset_window(refs, fbs[::-1], time, flag, delay=T)


def test_farthest_in_both_orders():
    assert measure.farthest([9.0, 14.0], 10.0) == 14.0
    assert measure.farthest([14.0, 9.0], 10.0) == 14.0
    assert measure.farthest([6.0, 12.0], 10.0) == 6.0
    assert measure.farthest([12.0, 6.0], 10.0) == 6.0
    with pytest.raises(measure.MeasureError):
        measure.farthest([], 10.0)
