#!/usr/bin/env python3
"""Phase interpolator sweep: steps, monotonicity and supply sensitivity."""
import os
import sys

import numpy as np

PERIOD = 1.25e-9
WINDOW = 5 * PERIOD
START = 5e-9
CODES = 64
SUPPLY_CODES = 9
SUPPLY_STEP = 0.02


class MeasureError(Exception):
    pass


def load(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unreadable data in {path}: {error}")
    if data.shape[1] < columns or data.shape[0] < 10:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time axis that does not increase")
    return data


def rising_crossings(time, value, level):
    above = value >= level
    index = np.where(~above[:-1] & above[1:])[0]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return time[index] + (level - value[index]) / slope


def falling_crossings(time, value, level):
    return rising_crossings(time, -value, -level)


def window_phases(time, reference, output, level, windows):
    """Delay of the last rising output edge in each window after the preceding reference edge."""
    ref_edges = rising_crossings(time, reference, 0.0)
    out_edges = rising_crossings(time, output, level)
    if len(ref_edges) < 2:
        raise MeasureError("no reference clock edges")
    spacing = np.diff(ref_edges)
    if abs(np.median(spacing) - PERIOD) > 2e-12:
        raise MeasureError(f"reference period {np.median(spacing) * 1e12:.1f} ps is not the expected one")
    phases = []
    for window in range(windows):
        end = START + (window + 1) * WINDOW
        settled = end - PERIOD
        edges = out_edges[(out_edges >= settled) & (out_edges < end)]
        if len(edges) != 1:
            raise MeasureError(f"window {window} has {len(edges)} output edges in its last clock period")
        earlier = ref_edges[ref_edges <= edges[0]]
        if len(earlier) == 0:
            raise MeasureError(f"window {window} has no reference edge before the output edge")
        phases.append(edges[0] - earlier[-1])
    return np.array(phases)


def wrap(delta):
    return (delta + PERIOD / 2) % PERIOD - PERIOD / 2


def steps_around(phases):
    """Steps between successive codes, the last one back to code 0 included."""
    if len(phases) != CODES + 1:
        raise MeasureError(f"expected {CODES + 1} phases, got {len(phases)}")
    steps = wrap(np.diff(phases))
    turns = np.sum(steps) / PERIOD
    monotonic = bool(np.all(steps > 0) and abs(turns - 1) < 0.01)
    return steps, monotonic


def supply_sensitivity(up, down):
    """Largest edge movement per volt over the codes run at both supplies."""
    if len(up) != len(down) or len(up) == 0:
        raise MeasureError("supply runs do not cover the same codes")
    return np.max(np.abs(wrap(up - down))) / (2 * SUPPLY_STEP)


def transition_times(starts, ends, limit):
    """Time from each start crossing to the first end crossing within limit."""
    times = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + limit)]
        if len(later):
            times.append(later[0] - start)
    return np.array(times)


def edge_times(time, output, vdd, start):
    """Median 20-80% rise and fall times and duty cycle after start."""
    keep = time >= start
    time, output = time[keep], output[keep]
    low, high = 0.2 * vdd, 0.8 * vdd
    rise = transition_times(rising_crossings(time, output, low), rising_crossings(time, output, high), PERIOD / 2)
    fall = transition_times(falling_crossings(time, output, high), falling_crossings(time, output, low), PERIOD / 2)
    if len(rise) < 4 or len(fall) < 4:
        raise MeasureError("too few output edges for edge rates")
    ups = rising_crossings(time, output, vdd / 2)
    downs = falling_crossings(time, output, vdd / 2)
    high_times = transition_times(ups[:-1], downs, PERIOD)
    if len(high_times) < 4:
        raise MeasureError("too few output pulses for the duty cycle")
    return np.median(rise), np.median(fall), np.median(high_times) / PERIOD


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd_text)

    print("interpolator_post: reading the code sweep", flush=True)
    sweep = load(os.path.join(folder, "interpolator_sweep.txt"), 3)
    phases = window_phases(sweep[:, 0], sweep[:, 1], sweep[:, 2], vdd / 2, CODES + 1)
    steps, monotonic = steps_around(phases)
    with open(os.path.join(folder, "interpolator_phase_table.csv"), "w") as table:
        table.write("code,delay_ps\n")
        for code in range(CODES):
            table.write(f"{code},{phases[code] * 1e12:.2f}\n")

    print("interpolator_post: reading the supply runs", flush=True)
    up = load(os.path.join(folder, "interpolator_vdd_up.txt"), 3)
    down = load(os.path.join(folder, "interpolator_vdd_down.txt"), 3)
    phases_up = window_phases(up[:, 0], up[:, 1], up[:, 2], (vdd + SUPPLY_STEP) / 2, SUPPLY_CODES)
    phases_down = window_phases(down[:, 0], down[:, 1], down[:, 2], (vdd - SUPPLY_STEP) / 2, SUPPLY_CODES)
    sensitivity = supply_sensitivity(phases_up, phases_down)

    rise, fall, duty = edge_times(sweep[:, 0], sweep[:, 2], vdd, START)

    print(f"monotonic = {int(monotonic)}")
    print(f"step_min_ps = {np.min(steps) * 1e12:.3f}")
    print(f"step_max_ps = {np.max(steps) * 1e12:.3f}")
    print(f"supply_ps_per_mv = {sensitivity * 1e9:.4f}")
    print(f"outp_rise_ps = {rise * 1e12:.1f}")
    print(f"outp_fall_ps = {fall * 1e12:.1f}")
    print(f"outp_duty_pct = {duty * 100:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"interpolator_post: {error}", file=sys.stderr)
        sys.exit(1)
