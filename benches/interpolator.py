#!/usr/bin/env python3
"""Phase interpolator code sweep"""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import codes  # noqa: E402
from lane.trims import static_trims  # noqa: E402

PERIOD = 1.25e-9
CODES = 64
START = 5e-9
PERIODS_PER_CODE = 2
# A code reaches the current switches 1.5 periods after the output edge that it follows. Each window is read on the
# edge one period past its end, the second edge after its own switch and half a period before the next code's.
READ_DELAY = PERIOD
# A code changes this long after an I clock edge, plus the share of a period that the previous code moved the output.
CODE_DELAY = 0.6e-9
CODE_EDGE = 100e-12
TMAX = 15e-12
# Device bypass, which skips devices whose terminals have not moved, saves about a quarter of the CPU at the same
# time points. The tighter reltol keeps every step within 0.5 ps, and the smallest and largest within 0.15 ps, of a
# run without bypass at the default 1e-3.
# At the default chgtol of 1e-14 C the small digital nodes rejected about 600 time points a run, and at 1e-13 C none.
OPTIONS = "bypass=1 reltol=5e-4 chgtol=1e-13"
SUPPLY_STEP = 0.02
# Mid-quadrant codes have the smallest summing-node swing and move most with the supply. Codes 8 and 40 use all
# four pairs between them.
SUPPLY_CODES = (8, 40)
IREF = 50e-6
DATA = "interpolator.dat"
TABLE = "interpolator_phase_table.csv"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\nset wr_vecnames\n"
FATAL = ("error", "fatal", "aborted", "timestep too small", "singular matrix", "no such vector", "could not find")


class MeasureError(Exception):
    pass


# windows of the run

def schedule(supply_codes=SUPPLY_CODES):
    """Code and supply offset of each window: the sweep around the circle, then each supply code up and down."""
    windows = [(code % CODES, 0.0) for code in range(CODES + 1)]
    for code in supply_codes:
        windows += [(code, SUPPLY_STEP), (code, -SUPPLY_STEP)]
    return windows


def change_times(windows, periods=PERIODS_PER_CODE):
    """Start of each window and end of the last, each window at least periods long.

    Each code changes just after an output rising edge of the code before it, half a period from the edge that
    clocks the synchroniser, so that every code reaches the current switches with the same latency."""
    times = [0.0]
    start = START
    for code, _ in windows:
        target = CODE_DELAY + code * PERIOD / CODES
        wait = (target - start) % PERIOD
        time = start + (0.0 if PERIOD - wait < 1e-15 else wait)
        times.append(time)
        start = time + periods * PERIOD
    return times


def pwl(levels, times, edge=CODE_EDGE):
    """PWL text holding levels[i] from times[i] to times[i + 1]."""
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append(f"{times[index]:.6e} {levels[index - 1]:.6g}")
            points.append(f"{times[index] + edge:.6e} {levels[index]:.6g}")
    return "PWL(" + " ".join(points) + ")"


# deck

def deck(header, netlist, vdd, band, windows, times, tmax=TMAX):
    stop = times[-1] + READ_DELAY + PERIOD
    supply = pwl([offset for _, offset in windows], [time + READ_DELAY for time in times])
    lines = [
        "* Phase interpolator code sweep",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, stepped for the sensitivity windows one period after the code so that it spans the read edge",
        f"Vbench vdd_bench 0 {vdd}",
        f"Vstep vdd vdd_bench {supply}",
        "* the load's own supply, stepped alike, keeps its current out of the block's",
        f"Vstep_load vdd_load vdd_bench {supply}",
        "",
        "* quadrature clocks, 0.4 Vpp a side around 1.3 V, 80 ps 20-80 %, 50 ohm a side",
    ]
    ramp = 80e-12 / 0.6
    for name, delay in (("cki", 0.0), ("ckq", PERIOD / 4)):
        for side, (first, second) in (("p", (1.1, 1.5)), ("n", (1.5, 1.1))):
            lines.append(
                f"V{name}_{side} {name}_{side}_src 0 PULSE({first} {second} {delay:.6e} {ramp:.6e} {ramp:.6e} "
                f"{PERIOD / 2 - ramp:.6e} {PERIOD:.6e})"
            )
            lines.append(f"R{name}_{side} {name}_{side}_src {name}_{side} 50")

    lines += ["", "* Gray code, one code a window"]
    for bit in range(5, -1, -1):
        levels = [vdd * ((codes.gray(code) >> bit) & 1) for code, _ in windows]
        lines.append(f"Vcode{bit} code{bit}_src 0 {pwl(levels, times)}")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 100")

    lines += [
        "",
        "* bias, 50 uA with 1 Mohm and 1 pF of output impedance",
        f"Iref vdd_bench iref {IREF}",
        "Rref vdd_bench iref 1meg",
        "Cref vdd_bench iref 1p",
        "",
    ]
    band_pins = " ".join("vdd" if bit else "0" for bit in codes.bits(band, 2))
    lines.append(
        "xdut cki_p cki_n ckq_p ckq_n code5 code4 code3 code2 code1 code0 "
        f"{band_pins} outp outn iref vdd 0 phase_interpolator"
    )
    lines += [
        "",
        "* edge clocks as in the lane: wires, two slicers and the data side's dummy load",
        "Cw_outp outp 0 20f",
        "Cw_outn outn 0 20f",
        "xs0 eqp eqn outp s0p s0n 0 0 0 0 0 0 0 vdd_load 0 slicer",
        "xs1 eqp eqn outn s1p s1n 0 0 0 0 0 0 0 vdd_load 0 slicer",
        "xdummy outp outn vdd_load 0 clock_load",
        "",
        "* equaliser output, 1.35 V common mode and 20 mV apart, so the slicers decide every cycle",
        "Veqp eqp_src 0 1.36",
        "Veqn eqn_src 0 1.34",
        "Reqp eqp_src eqp 300",
        "Reqn eqn_src eqn 300",
        "",
        ".control",
        "option klu",
        f"option {OPTIONS}",
        f"tran 5p {stop:.6e} 0 {tmax:.3e}",
        f"wrdata {DATA} v(cki_p,cki_n) v(outp) v(outn) v(vdd) i(vstep)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(text, folder, name="interpolator"):
    """Run a deck in batch on one thread and return the CPU seconds that ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exit {result.returncode}, see {folder / name}.log")
    for line in log.lower().splitlines():
        if any(word in line for word in FATAL):
            raise MeasureError(f"ngspice: '{line.strip()}' in {folder / name}.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# measurement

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


def window_phases(time, reference, output, supply, times):
    """Delay of each window's read edge after the preceding reference edge.

    The read edge is the rising edge from three quarters of a period before READ_DELAY after the window's end to a
    quarter after. It is the second edge after the window's code reaches the current switches, and the next code
    reaches them half a period after it. The output is read at half of the supply present at the time."""
    ref_edges = rising_crossings(time, reference, 0.0)
    out_edges = rising_crossings(time, output - supply / 2, 0.0)
    if len(ref_edges) < 2:
        raise MeasureError("no reference clock edges")
    if abs(np.median(np.diff(ref_edges)) - PERIOD) > 2e-12:
        raise MeasureError(f"reference period {np.median(np.diff(ref_edges)) * 1e12:.1f} ps is not the expected one")
    count = len(times) - 1
    if time[-1] < times[-1] + READ_DELAY + PERIOD / 4:
        raise MeasureError(f"the run stops at {time[-1] * 1e9:.1f} ns, before window {count - 1} ends")
    phases = []
    for index in range(count):
        end = times[index + 1] + READ_DELAY
        edges = out_edges[(out_edges >= end - 3 * PERIOD / 4) & (out_edges < end + PERIOD / 4)]
        if len(edges) != 1:
            raise MeasureError(f"window {index} has {len(edges)} output edges near its read time")
        earlier = ref_edges[ref_edges <= edges[0]]
        if len(earlier) == 0:
            raise MeasureError(f"window {index} has no reference edge before the output edge")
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


def edge_times(time, output, vdd, start, stop):
    """Median 20-80 % rise and fall times and duty cycle between start and stop."""
    keep = (time >= start) & (time < stop)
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


def figures(data, vdd, windows, times):
    """Figures of one run from its columns: time, reference, outp, outn, supply, supply current."""
    time, reference, outp, supply = data[:, 0], data[:, 1], data[:, 2], data[:, 4]
    if len(times) != len(windows) + 1:
        raise MeasureError("window times do not match the windows")
    phases = window_phases(time, reference, outp, supply, times)
    sweep = CODES + 1
    steps, monotonic = steps_around(phases[:sweep])
    offsets = np.array([offset for _, offset in windows[sweep:]])
    if len(offsets) == 0 or len(offsets) % 2 or np.any(offsets[0::2] <= 0) or np.any(offsets[1::2] >= 0):
        raise MeasureError("the supply windows are not pairs of up and down")
    sensitivity = supply_sensitivity(phases[sweep::2], phases[sweep + 1::2])
    sweep_end = times[CODES + 1]
    rise, fall, duty = edge_times(time, outp, vdd, START, sweep_end)
    keep = (time >= START) & (time < sweep_end)
    current = abs(np.trapezoid(data[keep, 5], time[keep]) / (time[keep][-1] - time[keep][0]))
    return {
        "phases": phases[:CODES],
        "monotonic": int(monotonic),
        "step_min_ps": np.min(steps) * 1e12,
        "step_max_ps": np.max(steps) * 1e12,
        "supply_ps_per_mv": sensitivity * 1e9,
        "current_ma": current * 1e3,
        "outp_rise_ps": rise * 1e12,
        "outp_fall_ps": fall * 1e12,
        "outp_duty_pct": duty * 100,
    }


def write_table(path, phases):
    with open(path, "w") as table:
        table.write("code,delay_ps\n")
        for code, phase in enumerate(phases):
            table.write(f"{code},{phase * 1e12:.2f}\n")


def setting(args, name, variable):
    value = os.environ.get(variable) or getattr(args, name)
    if not value:
        raise MeasureError(f"{variable} is not set and --{name} is not given")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--process")
    parser.add_argument("--vdd")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    args = parser.parse_args()
    process = setting(args, "process", "SIGNOFF_PROCESS")
    vdd = float(setting(args, "vdd", "SIGNOFF_VDD"))
    header = setting(args, "header", "SIGNOFF_HEADER")
    netlist = setting(args, "netlist", "SIGNOFF_NETLIST")
    folder = Path(setting(args, "folder", "SIGNOFF_DIR"))
    band = static_trims(process)["band"]
    windows = schedule()
    print(f"interpolator: process {process}, {vdd} V, band code {band}, {len(windows)} code windows", flush=True)

    times = change_times(windows)
    cpu = run_ngspice(deck(header, netlist, vdd, band, windows, times), folder)
    print(f"interpolator: ngspice took {cpu:.0f} CPU seconds", flush=True)

    print("interpolator: measuring the sweep and the supply windows", flush=True)
    results = figures(load(folder / DATA, 6), vdd, windows, times)
    write_table(folder / TABLE, results.pop("phases"))
    for name in ("monotonic", "step_min_ps", "step_max_ps", "supply_ps_per_mv", "current_ma",
                 "outp_rise_ps", "outp_fall_ps", "outp_duty_pct"):
        print(f"{name} = {results[name]:.4g}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_seconds = {cpu + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"interpolator: {error}", file=sys.stderr)
        sys.exit(1)
