"""Tests of the interpolator sweep measurement."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "interpolator_post.py"
spec = importlib.util.spec_from_file_location("interpolator_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
STEP = post.PERIOD / 64


def synthetic(phases, ramp=50e-12, step=5e-12, vdd=VDD):
    """Reference sine and a CMOS output whose rising edges sit at the given delay in each window."""
    stop = post.START + len(phases) * post.WINDOW
    time = np.arange(0, stop, step)
    reference = np.sin(2 * np.pi * time / post.PERIOD)
    points_t, points_v = [0.0], [0.0]
    last_fall = -1.0
    for window, phase in enumerate(phases):
        first = 0.0 if window == 0 else post.START + window * post.WINDOW
        end = post.START + (window + 1) * post.WINDOW
        cycle = np.floor(first / post.PERIOD)
        while True:
            rise = cycle * post.PERIOD + phase
            cycle += 1
            if rise >= end:
                break
            if rise < first or rise < last_fall + 2 * ramp or rise < ramp:
                continue
            last_fall = rise + post.PERIOD / 2
            points_t += [rise - ramp / 2, rise + ramp / 2, last_fall - ramp / 2, last_fall + ramp / 2]
            points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(stop)
    points_v.append(0.0)
    output = np.interp(time, points_t, points_v)
    return np.column_stack([time, reference, output, vdd - output])


def write(folder, name, data):
    header = "time v(cki_p,cki_n) v(outp) v(outn)"
    np.savetxt(folder / name, data, header=header, comments="")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def sweep_phases(steps, first=352e-12):
    phases = first + np.concatenate([[0.0], np.cumsum(steps)])
    return phases % post.PERIOD


def write_all(folder, phases, supply_shift=0.0):
    write(folder, "interpolator_sweep.txt", synthetic(phases))
    first = phases[: post.SUPPLY_CODES]
    write(folder, "interpolator_vdd_up.txt", synthetic(first + supply_shift, vdd=VDD + post.SUPPLY_STEP))
    write(folder, "interpolator_vdd_down.txt", synthetic(first - supply_shift, vdd=VDD - post.SUPPLY_STEP))


def test_even_steps(tmp_path):
    print("even steps of one 64th of the period")
    write_all(tmp_path, sweep_phases(np.full(64, STEP)), supply_shift=4e-12)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 1
    assert figures["step_min_ps"] == pytest.approx(19.53, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(19.53, abs=0.05)
    assert figures["supply_ps_per_mv"] == pytest.approx(0.2, abs=0.005)
    assert figures["outp_duty_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["outp_rise_ps"] == pytest.approx(30.0, abs=1.0)


def test_unequal_steps_and_wrap(tmp_path):
    print("wide wrap step from 63 back to 0")
    steps = np.full(64, (post.PERIOD - 53e-12 - 12e-12) / 62)
    steps[10] = 12e-12
    steps[63] = 53e-12
    write_all(tmp_path, sweep_phases(steps))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 1
    assert figures["step_min_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["step_max_ps"] == pytest.approx(53.0, abs=0.05)


def test_backward_step(tmp_path):
    print("one step backwards")
    steps = np.full(64, STEP)
    steps[20] = -STEP
    steps[21] = 3 * STEP
    write_all(tmp_path, sweep_phases(steps))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["step_min_ps"] == pytest.approx(-19.53, abs=0.05)


def test_two_turns_not_monotonic():
    print("every step doubled walks twice around")
    phases = sweep_phases(np.full(64, 2 * STEP))
    steps, monotonic = post.steps_around(phases)
    assert not monotonic


def test_supply_picks_worst_code_in_either_order():
    print("supply sensitivity takes the worst code")
    base = np.linspace(300e-12, 450e-12, 9)
    up = base.copy()
    up[2] += 10e-12
    up[6] += 2e-12
    assert post.supply_sensitivity(up, base) * 1e9 == pytest.approx(0.25)
    assert post.supply_sensitivity(base, up) * 1e9 == pytest.approx(0.25)
    reverse = base.copy()
    reverse[6] += 10e-12
    reverse[2] += 2e-12
    assert post.supply_sensitivity(reverse, base) * 1e9 == pytest.approx(0.25)


def test_missing_file_fails(tmp_path):
    print("missing supply run")
    phases = sweep_phases(np.full(64, STEP))
    write(tmp_path, "interpolator_sweep.txt", synthetic(phases))
    code, figures = run(tmp_path)
    assert code != 0
    assert "monotonic" not in figures


def test_garbled_file_fails(tmp_path):
    print("garbled sweep file")
    write_all(tmp_path, sweep_phases(np.full(64, STEP)))
    (tmp_path / "interpolator_sweep.txt").write_text("time v(outp)\n1e-9 0.3\nnot numbers\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_edge_fails(tmp_path):
    print("output stuck for one window")
    phases = sweep_phases(np.full(64, STEP))
    data = synthetic(phases)
    window = 30
    stuck = (data[:, 0] > post.START + window * post.WINDOW) & (data[:, 0] < post.START + (window + 1) * post.WINDOW)
    data[stuck, 2] = 0.0
    write(tmp_path, "interpolator_sweep.txt", data)
    write(tmp_path, "interpolator_vdd_up.txt", synthetic(phases[: post.SUPPLY_CODES]))
    write(tmp_path, "interpolator_vdd_down.txt", synthetic(phases[: post.SUPPLY_CODES]))
    code, figures = run(tmp_path)
    assert code != 0
