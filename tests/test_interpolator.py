"""Tests of the interpolator bench's measurement"""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "interpolator.py"
spec = importlib.util.spec_from_file_location("interpolator", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
STEP = bench.PERIOD / 64
CURRENT = 3.5e-3
WINDOWS = bench.schedule()
TIMES = bench.change_times(WINDOWS)


def synthetic(phases, supply_shift=0.0, ramp=50e-12, step=5e-12, vdd=VDD, windows=WINDOWS, times=TIMES, latency=1.5,
              first_error=0.0):
    """Columns of a run whose output rises at each window's phase, later by supply_shift per volt above nominal.

    An edge carries the code present latency periods before it, as through the synchroniser, and a code's
    first edge is first_error late, as a code that has not settled. The supply steps READ_DELAY after the code."""
    stop = times[-1] + bench.READ_DELAY + bench.PERIOD
    time = np.arange(0, stop, step)
    reference = np.sin(2 * np.pi * time / bench.PERIOD)
    supply = np.full_like(time, vdd)
    for index, (code, offset) in enumerate(windows):
        held = (time >= times[index] + bench.READ_DELAY) & (time < times[index + 1] + bench.READ_DELAY)
        supply[held] = vdd + offset
    points_t, points_v = [0.0], [0.0]
    last_fall = -1.0
    last_index, code = -1, windows[0][0]
    for cycle in range(int(stop / bench.PERIOD) + 1):
        effect = cycle * bench.PERIOD + phases[code] - latency * bench.PERIOD
        index = int(np.clip(np.searchsorted(times, effect, side="right") - 1, 0, len(windows) - 1))
        code, offset = windows[index]
        supply_offset = np.interp(cycle * bench.PERIOD + phases[code], time, supply) - vdd
        rise = cycle * bench.PERIOD + phases[code] + supply_shift * supply_offset
        if index != last_index:
            rise += first_error
            last_index = index
        if rise < last_fall + 2 * ramp or rise < ramp or rise + bench.PERIOD / 2 + ramp >= stop:
            continue
        last_fall = rise + bench.PERIOD / 2
        points_t += [rise - ramp / 2, rise + ramp / 2, last_fall - ramp / 2, last_fall + ramp / 2]
        points_v += [0.0, 1.0, 1.0, 0.0]
    points_t.append(stop)
    points_v.append(0.0)
    output = np.interp(time, points_t, points_v) * supply
    current = np.full_like(time, -CURRENT)
    return np.column_stack([time, reference, output, supply - output, supply, current])


def sweep_phases(steps, first=352e-12):
    phases = first + np.concatenate([[0.0], np.cumsum(steps)])
    return phases[:64] % bench.PERIOD


def write(folder, data):
    header = "time v(cki_p,cki_n) v(outp) v(outn) v(vdd) i(vstep)"
    np.savetxt(folder / bench.DATA, data, header=header, comments="")


def measure(data):
    return bench.figures(data, VDD, WINDOWS, TIMES)


def test_even_steps():
    print("even steps of one 64th of the period")
    figures = measure(synthetic(sweep_phases(np.full(64, STEP)), supply_shift=4e-12 / 1e-3))
    assert figures["monotonic"] == 1
    assert figures["step_min_ps"] == pytest.approx(19.53, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(19.53, abs=0.05)
    assert figures["supply_ps_per_mv"] == pytest.approx(4.0, abs=0.02)
    assert figures["outp_duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["outp_rise_ps"] == pytest.approx(30.0, abs=1.0)
    assert figures["current_ma"] == pytest.approx(CURRENT * 1e3, rel=1e-3)
    assert figures["phases"][10] * 1e12 == pytest.approx(352 + 10 * 19.53, abs=0.1)


def test_unsettled_first_edge_not_read():
    print("the first edge of each code is 5 ps late and must not be read")
    steps = np.full(64, (bench.PERIOD - 53e-12 - 12e-12) / 62)
    steps[10] = 12e-12
    steps[63] = 53e-12
    figures = measure(synthetic(sweep_phases(steps), supply_shift=2e-12 / 1e-3, first_error=5e-12))
    assert figures["step_min_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(53.0, abs=0.05)
    assert figures["supply_ps_per_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["phases"][10] * 1e12 == pytest.approx(352 + 10 * steps[0] * 1e12, abs=0.1)


def test_unequal_steps_and_wrap():
    print("wide wrap step from 63 back to 0")
    steps = np.full(64, (bench.PERIOD - 53e-12 - 12e-12) / 62)
    steps[10] = 12e-12
    steps[63] = 53e-12
    figures = measure(synthetic(sweep_phases(steps)))
    assert figures["monotonic"] == 1
    assert figures["step_min_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(53.0, abs=0.05)


def test_backward_step():
    print("one step backwards")
    steps = np.full(64, STEP)
    steps[20] = -STEP
    steps[21] = 3 * STEP
    figures = measure(synthetic(sweep_phases(steps)))
    assert figures["monotonic"] == 0
    assert figures["step_min_ps"] == pytest.approx(-19.53, abs=0.05)


def test_reversed_sweep():
    print("phase falling with code, as with a swapped quadrant sign")
    figures = measure(synthetic(sweep_phases(np.full(64, -STEP))))
    assert figures["monotonic"] == 0
    assert figures["step_max_ps"] == pytest.approx(-19.53, abs=0.05)


def test_two_turns_not_monotonic():
    print("every step doubled walks twice around")
    phases = np.concatenate([sweep_phases(np.full(64, 2 * STEP)), [352e-12]])
    steps, monotonic = bench.steps_around(phases)
    assert not monotonic


def test_supply_picks_worst_code_in_either_order():
    print("supply sensitivity takes the worst code")
    base = np.linspace(300e-12, 450e-12, 5)
    up = base.copy()
    up[2] += 10e-12
    up[4] += 2e-12
    assert bench.supply_sensitivity(up, base) * 1e9 == pytest.approx(0.25)
    assert bench.supply_sensitivity(base, up) * 1e9 == pytest.approx(0.25)
    reverse = base.copy()
    reverse[4] += 10e-12
    reverse[2] += 2e-12
    assert bench.supply_sensitivity(reverse, base) * 1e9 == pytest.approx(0.25)


def test_supply_edge_read_at_its_own_half_supply():
    print("an output that follows the supply has no supply sensitivity of its own")
    figures = measure(synthetic(sweep_phases(np.full(64, STEP)), supply_shift=0.0))
    assert figures["supply_ps_per_mv"] == pytest.approx(0.0, abs=0.01)


def test_schedule_steps_one_gray_bit():
    print("the sweep changes one Gray bit a window, 63 to 0 included")
    sweep = [code for code, _ in WINDOWS[: bench.CODES + 1]]
    assert sweep == list(range(64)) + [0]
    for before, after in zip(sweep, sweep[1:]):
        assert bin(bench.codes.gray(before) ^ bench.codes.gray(after)).count("1") == 1


def test_windows_follow_the_code():
    print("each code changes at the same point of the output period, at least three periods apart")
    spans = np.diff(TIMES[1:])
    assert np.all(spans >= bench.PERIODS_PER_CODE * bench.PERIOD - 1e-13)
    assert np.all(spans < (bench.PERIODS_PER_CODE + 1) * bench.PERIOD)
    for time, (code, _) in zip(TIMES[1:], WINDOWS):
        offset = (time - bench.CODE_DELAY - code * bench.PERIOD / bench.CODES) % bench.PERIOD
        assert min(offset, bench.PERIOD - offset) < 1e-13


def test_band_code_follows_process_not_supply():
    print("band code in the deck for each process")
    for process, band in (("ss", 0), ("tt", 2), ("ff", 3)):
        assert bench.static_trims(process)["band"] == band
        text = bench.deck("header.spice", "cells.spice", 1.8, band, WINDOWS, TIMES)
        line = next(line for line in text.splitlines() if line.startswith("xdut"))
        pins = line.split()[11:13]
        assert pins == ["vdd" if bit else "0" for bit in bench.codes.bits(band, 2)], process


def test_supply_steps_a_period_after_the_code():
    print("supply steps follow the code by READ_DELAY, so each read edge sees its own window's supply")
    text = bench.deck("header.spice", "cells.spice", 1.8, 2, WINDOWS, TIMES)
    line = next(line for line in text.splitlines() if line.startswith("Vstep "))
    values = [float(value) for value in line[line.index("PWL(") + 4:-1].split()]
    corners = list(zip(values[0::2], values[1::2]))
    steps = [time for (time, level), (_, after) in zip(corners[1:], corners[2:]) if level != after]
    sweep_end = TIMES[bench.CODES + 1]
    assert steps[0] == pytest.approx(sweep_end + bench.READ_DELAY, abs=2e-13)
    assert len(steps) == 4
    for step in steps:
        edges = [time + bench.READ_DELAY for time in TIMES[1:]]
        assert min(abs(step - edge) for edge in edges) < 2e-13


def test_missing_edge_fails():
    print("output stuck low for one window")
    data = synthetic(sweep_phases(np.full(64, STEP)))
    window = 30
    # hold it low past the read edge so that the release makes no edge near it
    read = TIMES[window + 1] + bench.READ_DELAY
    stuck = (data[:, 0] > read - bench.PERIOD) & (data[:, 0] < read + 0.7e-9)
    data[stuck, 2] = 0.0
    with pytest.raises(bench.MeasureError, match="window 30"):
        measure(data)


def test_truncated_run_fails():
    print("run stopped before the supply windows")
    data = synthetic(sweep_phases(np.full(64, STEP)))
    data = data[data[:, 0] < TIMES[bench.CODES + 3]]
    with pytest.raises(bench.MeasureError):
        measure(data)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_PROCESS="tt",
                       SIGNOFF_HEADER=str(folder / "missing_header.spice"),
                       SIGNOFF_NETLIST=str(folder / "missing_cells.spice"))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True,
                           cwd=folder)


def test_missing_file_fails(tmp_path):
    print("missing data file")
    with pytest.raises(bench.MeasureError, match="missing"):
        bench.load(tmp_path / bench.DATA, 6)


def test_garbled_file_fails(tmp_path):
    print("garbled data file")
    (tmp_path / bench.DATA).write_text("time v(outp)\n1e-9 0.3\nnot numbers\n")
    with pytest.raises(bench.MeasureError):
        bench.load(tmp_path / bench.DATA, 6)


def test_bench_without_simulation_fails(tmp_path):
    print("bench run with no model files prints no figure and exits non-zero")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_unknown_process_fails(tmp_path):
    print("bench run for a process with no band code")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_PROCESS="sf",
                       SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
