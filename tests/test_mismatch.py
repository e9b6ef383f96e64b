"""Mismatch run tests"""
import numpy as np
import pytest

import mismatch
import mismatch_report
from harness import logic

VDD = 1.8


def offset_log(skip=None, extra=""):
    lines = ["guard_offset 0.00740327"]
    for tap in mismatch.TAP_CODES:
        if tap != skip:
            lines.append(f"eq_offset {tap} {1e-3 * tap} 1.25 {1e-3 * tap + 2e-6} {0.75 - 0.02 * tap}")
    return "\n".join(lines) + "\n" + extra


def test_offsets_read_by_tap_code():
    print("offset lines give the cal offset, common mode, data-mode offset and gain at each tap code")
    offsets = mismatch.read_offsets(offset_log())
    assert offsets["cal"][7] == pytest.approx(7e-3)
    assert offsets["data"][7] == pytest.approx(7.002e-3)
    assert offsets["gain"][31] == pytest.approx(0.13)
    assert offsets["common"][0] == pytest.approx(1.25)
    assert mismatch.read_guard(offset_log()) == pytest.approx(7.40327e-3)


def test_offsets_missing_or_garbled_fail():
    print("a missing tap code, a garbled number, a short line and a repeated code all fail")
    with pytest.raises(mismatch.MismatchError, match=r"tap codes \[12\]"):
        mismatch.read_offsets(offset_log(skip=12))
    with pytest.raises(mismatch.MismatchError, match="unreadable"):
        mismatch.read_offsets(offset_log().replace("eq_offset 3 0.003", "eq_offset 3 0.0.03"))
    with pytest.raises(mismatch.MismatchError, match="unreadable"):
        mismatch.read_offsets(offset_log(extra="eq_offset 40 0 1 0 1\n"))
    with pytest.raises(mismatch.MismatchError, match="unreadable"):
        mismatch.read_offsets(offset_log(extra="eq_offset 5 0 1 0\n"))
    with pytest.raises(mismatch.MismatchError, match="unreadable"):
        mismatch.read_offsets(offset_log(extra="eq_offset 5 0 1 0 1\n"))
    with pytest.raises(mismatch.MismatchError, match="guard"):
        mismatch.read_guard("no guard here\n")


def test_guard_catches_a_new_mismatch_draw():
    print("a later pass must reproduce the first pass's offset at tap 0")
    mismatch.check_guard(7.40327e-3, 7.40327e-3, "fine")
    with pytest.raises(mismatch.MismatchError, match="did not keep"):
        mismatch.check_guard(7.40327e-3, 2.13e-3, "fine")


def synthetic_run(path, plan, thresholds, offset=0.004, gain=0.7, inverted=False):
    """wrdata of a pass whose slicer flips at known pin voltages, with the pins following the pads."""
    offsets = np.full(32, offset)
    gains = np.full(32, gain)
    values = mismatch.parameters(plan, offsets, gains)
    time = np.arange(0, mismatch.stop_time() + 50e-12, 5e-12)

    # rebuild the pads' PWL from the pass's parameters
    times, pads = [0.0, mismatch.edge_time(mismatch.SETTLE_CYCLES) - mismatch.CLOCK / 2], [0.0, 0.0]
    for segment in range(mismatch.SEGMENTS):
        low, high = values[f"pad_low{segment}"], values[f"pad_high{segment}"]
        for at, share in mismatch.ramp_points(segment):
            times.append(at)
            pads.append(low + (high - low) * share)
    pad = np.interp(time, times, pads)
    pins = offset + gain * pad
    edges = mismatch.edge_time(np.arange(-1, mismatch.SETTLE_CYCLES + mismatch.SEGMENTS * mismatch.CYCLES + 1))
    clock = np.where(np.mod(time - mismatch.edge_time(0), mismatch.CLOCK) < mismatch.CLOCK / 2, VDD, 0.0)
    output = np.zeros_like(time)
    for edge in edges:
        segment = min(max(int((edge - mismatch.edge_time(mismatch.SETTLE_CYCLES)) // (mismatch.CYCLES * mismatch.CLOCK)), 0),
                      mismatch.SEGMENTS - 1)
        decision = np.interp(edge - 10e-12, time, pins) > thresholds[segment]
        if inverted:
            decision = not decision
        output[(time >= edge + 50e-12) & (time < edge + mismatch.CLOCK + 50e-12)] = VDD * decision
    columns = np.column_stack([time, clock, output, 0.9 + pins / 2, 0.9 - pins / 2, 1.2 + pad / 2, 1.2 - pad / 2])
    with open(path, "w") as handle:
        handle.write("time v(dclk) v(o0) v(eqp) v(eqn) v(pad_p) v(pad_n)\n")
        np.savetxt(handle, columns)


def test_thresholds_of_a_known_slicer(tmp_path):
    print("a slicer that flips at +7.3, +103.1 and -88.4 mV at its pins is read within half a ramp step")
    plan = mismatch.fine_plan(mismatch.coarse_plan(), [0.0073, 0.1031, -0.0884])
    thresholds = [0.0073, 0.1031, -0.0884]
    synthetic_run(tmp_path / "fine.dat", plan, thresholds)
    found = mismatch.segment_thresholds(tmp_path / "fine.dat", VDD)
    for segment, value, expected in zip(plan.segments, found, thresholds):
        half_step = (segment.pins[1] - segment.pins[0]) / mismatch.CYCLES / 2
        assert abs(value - expected) <= half_step + 1e-6
    assert mismatch.trim_step(found[1], found[2]) == pytest.approx((0.1031 + 0.0884) / 96, rel=0.01)


def test_thresholds_fail_inverted_short_or_garbled(tmp_path):
    print("an inverted slicer, a run cut short and a garbled file fail")
    plan = mismatch.fine_plan(mismatch.coarse_plan(), [0.0073, 0.1031, -0.0884])
    synthetic_run(tmp_path / "inverted.dat", plan, [0.0073, 0.1031, -0.0884], inverted=True)
    with pytest.raises(mismatch.MismatchError, match="inverted"):
        mismatch.segment_thresholds(tmp_path / "inverted.dat", VDD)
    synthetic_run(tmp_path / "outside.dat", plan, [0.05, 0.1031, -0.0884])
    with pytest.raises(mismatch.MismatchError, match="never flips"):
        mismatch.segment_thresholds(tmp_path / "outside.dat", VDD)
    lines = (tmp_path / "inverted.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(mismatch.MismatchError, match="ends at"):
        mismatch.segment_thresholds(tmp_path / "short.dat", VDD)
    (tmp_path / "garbled.dat").write_text(lines[0] + "\n1e-12 0.0 x 0 0 0 0\n")
    with pytest.raises(mismatch.MismatchError, match="can't read"):
        mismatch.segment_thresholds(tmp_path / "garbled.dat", VDD)


def test_pad_windows_follow_offset_and_gain():
    print("a pin window of -10 to +30 mV with a 4 mV offset and a gain of 0.7 needs pads of -20 to +37.1 mV")
    low, high = mismatch.pad_window((-0.01, 0.03), 0.004, 0.7)
    assert low == pytest.approx(-0.02)
    assert high == pytest.approx(0.026 / 0.7)
    with pytest.raises(mismatch.MismatchError, match="too small"):
        mismatch.pad_window((-0.01, 0.03), 0.004, 0.05)
    with pytest.raises(mismatch.MismatchError, match="too small"):
        mismatch.pad_window((-0.01, 0.03), 0.004, -0.7)


def test_trim_step_and_residual_known_answers():
    print("+48 at +100 mV and -48 at -92 mV give 2 mV a step; 13 mV trimmed by 6 steps leaves +1 mV")
    assert mismatch.trim_step(0.100, -0.092) == pytest.approx(2e-3)
    with pytest.raises(mismatch.MismatchError, match="does not raise"):
        mismatch.trim_step(-0.092, 0.100)
    assert mismatch.residual(0.013, 6, 2e-3) == pytest.approx(0.001)
    assert mismatch.residual(-0.013, -6, 2e-3) == pytest.approx(-0.001)
    assert mismatch.residual(0.013, -6, 2e-3) == pytest.approx(0.025)


def test_worst_in_both_orders():
    print("the worst sample is the one farthest from zero, whatever the order")
    rows = [{"sample": 1, "residual_mv": 1.5}, {"sample": 2, "residual_mv": -4.0}, {"sample": 3, "residual_mv": 3.0}]
    assert mismatch_report.worst(rows, "residual_mv")["sample"] == 2
    assert mismatch_report.worst(rows[::-1], "residual_mv")["sample"] == 2
    rows = [{"sample": 1, "residual_mv": 4.5}, {"sample": 2, "residual_mv": -4.0}]
    assert mismatch_report.worst(rows, "residual_mv")["sample"] == 1
    assert mismatch_report.worst(rows[::-1], "residual_mv")["sample"] == 1
    with pytest.raises(mismatch_report.ReportError):
        mismatch_report.worst([], "residual_mv")


def test_cal_trim_from_trace():
    print("the d0 trim is read on the word after offset calibration ends")
    columns = len(logic.TRACE_COLUMNS)
    trace = np.zeros((6, columns), dtype=int)
    status, trim = logic.TRACE_COLUMNS.index("status"), logic.TRACE_COLUMNS.index("trim_d0")
    offset, signal = logic.STEPS["OFFSET"], logic.STEPS["SIGNAL"]
    trace[:, status] = [offset] * 3 + [signal] * 3
    trace[:, trim] = [0, -32, -40, -37, -22, -22]
    assert mismatch.cal_trim(trace) == -37
    trace[:, status] = signal
    with pytest.raises(mismatch.MismatchError, match="no whole offset"):
        mismatch.cal_trim(trace)


def test_sample_lane_takes_the_sample():
    print("the model lane carries the measured offsets, slicer threshold and trim step")
    offsets = np.linspace(-0.02, 0.03, 32)
    lane = mismatch.sample_lane(offsets, 0.0042, 1.9e-3)
    assert lane.eq_offset_v[31] == pytest.approx(0.03)
    assert lane.slicer_offset_v == {name: pytest.approx(0.0042) for name in mismatch.SLICERS}
    assert lane.trim_step_v == pytest.approx(1.9e-3)


RUN_LOG = """mismatch run at tt, seed 1
offset_cal_mv = -33.1
offset_trained_mv = -29.5
trim_step_mv = 1.95
cal_trim = -17
trained_tap = 10
trained_trim = -15
residual_mv = -0.25
residual_transistor_mv = -0.41
residual_cal_mv = 0.05
residual_cal_transistor_mv = 0.12
slicer_repeat_mv = 0.02
cal_data_difference_uv = 0.3
common_mode_span_mv = 1.2
gain_tap0 = 0.735
gain_tap31 = -0.66
gain_trained = -0.1
cpu_seconds = 300
"""


def write_sample(out, corner, sample, text):
    folder = out / "spec" / "mismatch" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_report_reads_and_judges_samples(tmp_path):
    print("two samples within 12 mV pass, and the worst is the larger in either order")
    write_sample(tmp_path, "tt", 1, RUN_LOG)
    write_sample(tmp_path, "tt", 2, RUN_LOG.replace("residual_mv = -0.25", "residual_mv = 3.5"))
    rows, problems = mismatch_report.report(tmp_path, ["tt"], 2)
    assert not problems and len(rows) == 2
    assert rows[0]["trained_tap"] == 10 and rows[0]["residual_transistor_mv"] == pytest.approx(-0.41)
    assert mismatch_report.worst(rows, "residual_mv")["sample"] == 2
    assert mismatch_report.worst(rows[::-1], "residual_mv")["sample"] == 2
    assert mismatch_report.misses(rows) == []
    assert "-0.41" in mismatch_report.table(rows)


def test_report_flags_a_miss_a_missing_sample_and_garbled_figures(tmp_path):
    print("a sample over 12 mV, a missing log, a failed run and garbled or repeated figures are all reported")
    write_sample(tmp_path, "tt", 1, RUN_LOG.replace("residual_transistor_mv = -0.41", "residual_transistor_mv = -12.5"))
    write_sample(tmp_path, "tt", 3, RUN_LOG + "mismatch run: training on the model ended failed\n")
    write_sample(tmp_path, "tt", 4, RUN_LOG.replace("trim_step_mv = 1.95", "trim_step_mv = 1.9.5"))
    write_sample(tmp_path, "tt", 5, RUN_LOG + "residual_mv = 0.1\n")
    write_sample(tmp_path, "tt", 6, RUN_LOG.replace("cal_trim = -17\n", ""))
    rows, problems = mismatch_report.report(tmp_path, ["tt"], 6)
    assert [row["sample"] for row in mismatch_report.misses(rows)] == [1]
    assert len(problems) == 5
    assert "sample 2: no log" in problems[0]
    assert "failed" in problems[1] and "not a number" in problems[2] and "twice" in problems[3]
    assert "cal_trim" in problems[4]


def test_report_exit_status(tmp_path, monkeypatch, capsys):
    print("the report exits 1 on a missing sample and 0 when every sample is within 12 mV")
    write_sample(tmp_path, "tt", 1, RUN_LOG)
    monkeypatch.setattr("sys.argv", ["mismatch_report.py", str(tmp_path), "--corners", "tt", "--samples", "2"])
    assert mismatch_report.main() == 1
    monkeypatch.setattr("sys.argv", ["mismatch_report.py", str(tmp_path), "--corners", "tt", "--samples", "1"])
    assert mismatch_report.main() == 0
    assert "every sample within" in capsys.readouterr().out
