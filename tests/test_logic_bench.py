"""Logic bench judgements"""
import csv

import numpy as np
import pytest

import logic_bench as bench
from harness import logic

LOCKED = 1 << 9
EYE_MIN = 25
IDLE, GAIN_CAL, OFFSET, SIGNAL = (logic.STEPS[name] for name in ("IDLE", "GAIN_CAL", "OFFSET", "SIGNAL"))
ACQUIRE, TAPS, DONE, FAILED = (logic.STEPS[name] for name in ("ACQUIRE", "TAPS", "DONE", "FAILED"))


def trace_of(steps):
    """Trace rows from (state, words, extra STATUS bits) runs; the codes are left at zero."""
    rows = []
    for state, words, extra in steps:
        for _ in range(words):
            row = [0] * len(logic.TRACE_COLUMNS)
            row[logic.TRACE_COLUMNS.index("status")] = state | extra
            rows.append(row)
    return np.array(rows, dtype=np.int32)


UNREACHABLE_PATH = [(IDLE, 5, 0), (GAIN_CAL, 30, 0), (OFFSET, 40, 0), (SIGNAL, 20, 0), (ACQUIRE, 10, 0),
                    (ACQUIRE, 2, LOCKED), (TAPS, 30, LOCKED), (FAILED, 3, 0x20 | (3 << 6))]


def result_of(outcome="failed", fail_code=3, eye=3, prbs_errors=0, prbs_words=0, status=None, trace=None):
    if status is None:
        status = (0x20 | (fail_code << 6)) if outcome == "failed" else 0x10 | DONE
    return logic.TrainingResult(outcome=outcome, status=status, fail_code=fail_code, tap=20,
                                trims={"d0": 0, "d1": 0, "e0": 0, "e1": 0}, data_code=0, eye=eye, eye_tap=20,
                                prbs_errors=prbs_errors, prbs_words=prbs_words, words=110, budget=1000,
                                trace=trace)


def test_unreachable_reported_on_the_full_path():
    print("TAP_UNREACHABLE after offset, signal detect and a locked acquisition")
    result = result_of(trace=trace_of(UNREACHABLE_PATH))
    assert bench.unreachable_reported(result, EYE_MIN) == 1


@pytest.mark.parametrize("eye, expected", [(EYE_MIN - 1, 1), (EYE_MIN, 0), (EYE_MIN + 40, 0)])
def test_unreachable_needs_eye_under_eye_min(eye, expected):
    result = result_of(eye=eye, trace=trace_of(UNREACHABLE_PATH))
    assert bench.unreachable_reported(result, EYE_MIN) == expected


@pytest.mark.parametrize("fail_code", [1, 2, 4, 5])
def test_unreachable_needs_its_fail_code(fail_code):
    result = result_of(fail_code=fail_code, trace=trace_of(UNREACHABLE_PATH))
    assert bench.unreachable_reported(result, EYE_MIN) == 0


def test_unreachable_rejects_acquisition_without_lock():
    steps = [(IDLE, 5, 0), (OFFSET, 40, 0), (SIGNAL, 20, 0), (ACQUIRE, 12, 0), (TAPS, 30, 0),
             (FAILED, 3, 0x20 | (3 << 6))]
    assert bench.unreachable_reported(result_of(trace=trace_of(steps)), EYE_MIN) == 0


def test_unreachable_rejects_a_skipped_signal_detect():
    steps = [(IDLE, 5, 0), (OFFSET, 40, 0), (ACQUIRE, 12, LOCKED), (TAPS, 30, LOCKED), (FAILED, 3, 0x20 | (3 << 6))]
    assert bench.unreachable_reported(result_of(trace=trace_of(steps)), EYE_MIN) == 0


def test_unreachable_rejects_steps_out_of_order():
    steps = [(IDLE, 5, 0), (SIGNAL, 20, 0), (OFFSET, 40, 0), (ACQUIRE, 12, LOCKED), (TAPS, 30, LOCKED),
             (FAILED, 3, 0x20 | (3 << 6))]
    assert bench.unreachable_reported(result_of(trace=trace_of(steps)), EYE_MIN) == 0


def test_unreachable_rejects_a_missing_trace():
    assert bench.unreachable_reported(result_of(trace=None), EYE_MIN) == 0
    assert bench.unreachable_reported(None, EYE_MIN) == 0
    empty = np.zeros((0, len(logic.TRACE_COLUMNS)), dtype=np.int32)
    assert bench.unreachable_reported(result_of(trace=empty), EYE_MIN) == 0


def test_state_runs():
    runs = bench.state_runs(trace_of([(0, 2, 0), (1, 3, 0), (2, 1, LOCKED)]))
    assert runs == [(0, 0, 1), (1, 2, 4), (2, 5, 5)]


def case(expect):
    return bench.Case("test", "nominal", "prbs7", 0.0, expect)


def test_done_needs_zero_errors_over_checked_words():
    assert bench.verdict(case("done"), result_of("trained", 0, 90, 0, 1033), EYE_MIN)[0]
    assert not bench.verdict(case("done"), result_of("trained", 0, 90, 1, 1033), EYE_MIN)[0]
    assert not bench.verdict(case("done"), result_of("trained", 0, 90, 0, 0), EYE_MIN)[0]
    assert not bench.verdict(case("done"), result_of("budget exhausted", 0, 90, 0, 1033, status=3), EYE_MIN)[0]


def test_no_signal_needs_its_fail_code():
    assert bench.verdict(case("no signal"), result_of("failed", 1), EYE_MIN)[0]
    assert not bench.verdict(case("no signal"), result_of("failed", 3), EYE_MIN)[0]
    assert not bench.verdict(case("no signal"), result_of("trained", 0, 90, 0, 1033), EYE_MIN)[0]


def test_clock_pattern_needs_its_own_fail_code():
    assert bench.verdict(case("clock pattern"), result_of("failed", 6), EYE_MIN)[0]
    assert not bench.verdict(case("clock pattern"), result_of("failed", 3, eye=0), EYE_MIN)[0]
    assert not bench.verdict(case("clock pattern"), result_of("trained", 0, 90, 0, 1033), EYE_MIN)[0]
    assert not bench.verdict(case("clock pattern"), result_of("budget exhausted", 0, status=4), EYE_MIN)[0]


@pytest.mark.parametrize("eye, good", [(98, True), (84, True), (112, True), (83, False), (113, False)])
def test_offset_training_needs_an_eye_near_the_reference(eye, good):
    print(f"eye {eye} against 98 at 0 ppm")
    result = result_of("trained", 0, eye, 0, 1033)
    assert bench.verdict(case("done or lock timeout"), result, EYE_MIN, reference_eye=98)[0] == good


def test_offset_training_may_time_out_but_not_fail_the_channel():
    good = bench.verdict(case("done or lock timeout"), result_of("failed", 2, eye=0), EYE_MIN, 98)[0]
    assert good
    for fail_code in (1, 3, 4, 5, 6):
        result = result_of("failed", fail_code, eye=0)
        assert not bench.verdict(case("done or lock timeout"), result, EYE_MIN, 98)[0]
    assert not bench.verdict(case("done or lock timeout"), result_of("trained", 0, 98, 2, 1033), EYE_MIN, 98)[0]
    with pytest.raises(bench.BenchError):
        bench.verdict(case("done or lock timeout"), result_of("trained", 0, 98, 0, 1033), EYE_MIN)


FRESH_PATH = [(FAILED, 3, 0x20 | (1 << 6))] + [(state, 4, 0) for state in range(GAIN_CAL, DONE)] + [(DONE, 2, 0x10)]


def test_second_training_must_run_every_step():
    fresh = result_of("trained", 0, 90, 0, 1033, trace=trace_of(FRESH_PATH))
    assert bench.verdict(case("fresh done"), fresh, EYE_MIN)[0]
    # a stale DONE read straight after the start, as a training code that does not wait for busy returns
    stale = result_of("trained", 0, 0, 0, 1033, trace=trace_of([(DONE, 3, 0x10)]))
    assert not bench.verdict(case("fresh done"), stale, EYE_MIN)[0]
    skipped = result_of("trained", 0, 90, 0, 1033, trace=trace_of(FRESH_PATH[:3] + FRESH_PATH[4:]))
    assert not bench.verdict(case("fresh done"), skipped, EYE_MIN)[0]
    assert not bench.verdict(case("fresh done"), result_of("trained", 0, 90, 0, 1033), EYE_MIN)[0]


def test_flag_time_is_the_last_unlocked_word():
    assert bench.flag_time([LOCKED] * 5) == 0.0
    assert bench.flag_time([0, 0, LOCKED, 0, LOCKED, LOCKED]) == pytest.approx(4 * 10e-9)
    assert bench.flag_time([LOCKED, LOCKED, 0]) == pytest.approx(3 * 10e-9)


def test_unknown_expectation_fails():
    with pytest.raises(bench.BenchError):
        bench.verdict(case("maybe"), result_of(), EYE_MIN)


def test_trace_file(tmp_path):
    trace = trace_of([(3, 2, LOCKED)])
    trace[:, logic.TRACE_COLUMNS.index("data_code")] = [5, 6]
    trace[:, logic.TRACE_COLUMNS.index("edge_code")] = [21, 22]
    trace[:, logic.TRACE_COLUMNS.index("tap")] = [16, 17]
    path = tmp_path / "trace.csv"
    bench.write_trace(path, trace)
    rows = list(csv.DictReader(open(path)))
    assert len(rows) == 2
    assert rows[1]["word"] == "1" and rows[1]["time_us"] == "0.01"
    assert rows[1]["data_code"] == "6" and rows[1]["edge_code"] == "22" and rows[1]["tap"] == "17"
    assert rows[0]["state"] == "3" and rows[0]["locked"] == "1" and rows[0]["status"] == str(3 | LOCKED)


def test_cpu_seconds_counts_children():
    import subprocess
    before = bench.cpu_seconds()
    subprocess.run(["python3", "-c", "sum(range(3_000_000))"], check=True)
    assert bench.cpu_seconds() - before > 0.02


def test_code_span_unwraps_the_circle():
    assert bench.code_span([62, 63, 0, 1]) == 3
    assert bench.code_span([1, 0, 63, 62]) == 3
    assert bench.code_span([10, 12, 11]) == 2
    assert bench.code_span(list(range(0, 64)) + [0, 1]) == 65
    assert bench.code_span([]) == 0


def slewing_trace(step):
    trace = trace_of(UNREACHABLE_PATH)
    acquire = np.flatnonzero((trace[:, logic.TRACE_COLUMNS.index("status")] & 0xF) == ACQUIRE)
    trace[acquire, logic.TRACE_COLUMNS.index("data_code")] = (np.arange(acquire.size) * step) % 64
    return trace


def test_unreachable_rejects_a_slewing_loop_with_its_lock_flag():
    # 12 acquisition words at 1 code a word span 11 codes, more than the 8 of the lock window
    assert bench.unreachable_reported(result_of(trace=slewing_trace(1)), EYE_MIN) == 0
    assert bench.code_span(np.arange(12) % 64) > bench.HELD_SPAN_CODES


def test_unreachable_takes_the_drift_of_the_offset_out():
    # +2000 ppm needs about 1 code a word down, 11 codes over the 12 acquisition words
    trace = trace_of(UNREACHABLE_PATH)
    acquire = np.flatnonzero((trace[:, logic.TRACE_COLUMNS.index("status")] & 0xF) == ACQUIRE)
    drift = -2000 * bench.CODES_PER_WORD_PPM * np.arange(acquire.size)
    trace[acquire, logic.TRACE_COLUMNS.index("data_code")] = np.round(drift).astype(int) % 64
    assert bench.unreachable_reported(result_of(trace=trace), EYE_MIN, ppm=2000) == 1
    assert bench.unreachable_reported(result_of(trace=trace), EYE_MIN, ppm=0) == 0
    assert bench.held_span([10, 9, 8, 7], ppm=1 / bench.CODES_PER_WORD_PPM) == pytest.approx(0.0)


def test_unreachable_accepts_a_held_code_that_wraps():
    trace = trace_of(UNREACHABLE_PATH)
    acquire = np.flatnonzero((trace[:, logic.TRACE_COLUMNS.index("status")] & 0xF) == ACQUIRE)
    trace[acquire, logic.TRACE_COLUMNS.index("data_code")] = [62, 63, 0, 1, 0, 63, 62, 63, 0, 1, 2, 1]
    assert bench.unreachable_reported(result_of(trace=trace), EYE_MIN) == 1


class RatioLane:
    """b/a at tap code 31 against the gain code, a 65 mV step and 2 mV trim steps: a reading step of 0.0154."""

    trim_step_v = 2e-3

    def __init__(self, ratios):
        self.ratios = np.asarray(ratios, dtype=float)

    def dc_ratio(self, gain):
        return self.ratios[np.asarray(gain)]

    def cal_step(self, tap, gain):
        return 0.065


def ramp(start, step):
    return RatioLane(start + step * np.arange(64))


def gain_case(expect):
    return bench.Case("gain", "die low", "prbs7", 0.0, expect)


def gain_result(outcome="trained", fail_code=0, gain=32, invalid=False, prbs_errors=0):
    status = 0x10 | DONE if outcome == "trained" else 0x20 | (fail_code << 6) | FAILED
    status |= logic.STATUS_GAIN_INVALID if invalid else 0
    result = result_of(outcome, fail_code, 90, prbs_errors, 1033, status=status)
    result.gain = gain
    return result


@pytest.mark.parametrize("beyond, nearest", [(0.003, 31), (-0.003, 31), (0.007, 32), (-0.007, 30)])
def test_nearest_gain_either_side_of_the_target(beyond, nearest):
    # b/a 0.01 a code, with the target this far above code 31's b/a
    lane = ramp(bench.GAIN_TARGET - 0.31 - beyond, 0.01)
    assert bench.nearest_gain(lane)[0] == nearest


def test_gain_near_takes_a_neighbour_within_three_reading_steps():
    lane = ramp(bench.GAIN_TARGET - 31 * 0.05 - 0.02, 0.05)
    print(f"b/a 0.05 a code, code 31 at 0.02 under the target, code 32 0.03 over, reading step "
          f"{bench.reading_step(lane):.4f}")
    assert bench.reading_step(lane) == pytest.approx(2e-3 / 0.130)
    assert bench.gain_near(lane, 31) and bench.gain_near(lane, 32)
    assert not bench.gain_near(lane, 30) and not bench.gain_near(lane, 33)
    wide = ramp(bench.GAIN_TARGET - 31 * 0.09 - 0.02, 0.09)
    assert bench.gain_near(wide, 31) and not bench.gain_near(wide, 32)


def test_gain_nearest_verdict():
    lane = ramp(bench.GAIN_TARGET - 42 * 0.07, 0.07)
    assert bench.verdict(gain_case("gain nearest"), gain_result(gain=42), EYE_MIN, lane=lane)[0]
    assert not bench.verdict(gain_case("gain nearest"), gain_result(gain=44), EYE_MIN, lane=lane)[0]
    assert not bench.verdict(gain_case("gain nearest"), gain_result(gain=42, prbs_errors=3), EYE_MIN, lane=lane)[0]
    with pytest.raises(bench.BenchError):
        bench.verdict(gain_case("gain nearest"), gain_result(gain=42), EYE_MIN)


def test_gain_range_and_invalid_verdicts():
    lane = ramp(0.1, 0.001)
    range_fail = gain_result("failed", 7)
    invalid_fail = gain_result("failed", 7, invalid=True)
    assert bench.verdict(gain_case("gain range"), range_fail, EYE_MIN, lane=lane)[0]
    assert not bench.verdict(gain_case("gain range"), invalid_fail, EYE_MIN, lane=lane)[0]
    assert bench.verdict(gain_case("gain invalid"), invalid_fail, EYE_MIN, lane=lane)[0]
    assert not bench.verdict(gain_case("gain invalid"), range_fail, EYE_MIN, lane=lane)[0]
    assert not bench.verdict(gain_case("gain range"), gain_result("failed", 5), EYE_MIN, lane=lane)[0]
    assert not bench.verdict(gain_case("gain range"), gain_result("failed", 7, gain=40), EYE_MIN, lane=lane)[0]
    with pytest.raises(bench.BenchError):
        bench.verdict(gain_case("gain maybe"), range_fail, EYE_MIN, lane=lane)
