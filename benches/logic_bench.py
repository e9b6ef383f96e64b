#!/usr/bin/env python3
"""Logic bench"""
import argparse
import csv
import dataclasses
import os
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

# Pin BLAS to one thread before numpy loads. The model's small products run several times slower
# spread over threads, and the bench has one core.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from harness import logic  # noqa: E402
from lane import training  # noqa: E402
from lane.spice import cpu_seconds  # noqa: E402
from lane.trims import static_trims  # noqa: E402
from model import analytic, lock, samples  # noqa: E402

OUT_DIR = ROOT / "build" / "logic_bench"
TRACE_CSV = "training_trace.csv"
SEED = 0x10C1C
PROCESS = "tt"
EQ_OFFSET_V = 20e-3
LOCK_PPMS = (200.0, -200.0)
LOCK_PHASES = 16
LOCK_LIMIT_S = 20e-6
LOCK_WORDS = int(round(lock.RUN_TIME / lock.WORD_TIME))

# sequencer states in STATUS[3:0]
STATE_GAIN_CAL = logic.STEPS["GAIN_CAL"]
STATE_OFFSET = logic.STEPS["OFFSET"]
STATE_SIGNAL = logic.STEPS["SIGNAL"]
STATE_ACQUIRE = logic.STEPS["ACQUIRE"]
STATE_TAP = logic.STEPS["TAPS"]
STATE_DONE = logic.STEPS["DONE"]
TRAINING_PATH = list(range(STATE_GAIN_CAL, STATE_DONE + 1))

# A loop that has locked keeps its data code inside the lock window (0.125 UI either side) over the
# last words of acquisition, once the drift of the frequency offset is taken out. The logic's own lock
# flag is taken only with this, because a loop that slews can still balance its votes.
HELD_WORDS = 64
HELD_SPAN_CODES = 8
# The data code falls by this many codes a word for each ppm that the transmitter runs fast
CODES_PER_WORD_PPM = 16 * 32 * 1e-6

# A training at a large offset must end within this fraction of the 0 ppm eye, or in LOCK_TIMEOUT
OFFSET_EYE_TOLERANCE = 0.15
REFERENCE_CASE = "nominal, 0 ppm"

FAIL_NO_SIGNAL = 1
FAIL_LOCK_TIMEOUT = 2
FAIL_TAP_UNREACHABLE = 3
FAIL_CLOCK_PATTERN = 6
FAIL_GAIN_RANGE = 7
STATUS_LOCKED = 1 << 9

# Gain calibration: b/a at tap code 31 aimed at 1 - 34/256, the die's common chain gain error of each
# case, and the trim's curve that the logic reads the slicer through
GAIN_TARGET = 1 - 34 / 256
TRIM_KNEE = 160.0
CHAIN_ERRORS = {"die low": -0.06, "die high": 0.12, "die far low": -0.20, "die far high": 0.25}
SATURATING_OFFSET_V = 40e-3
SOFT_RESET_WORDS = 1500
HELD_GAIN = 40


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    lane: str
    pattern: str
    ppm: float
    expect: str
    after: str = None


CASES = (
    Case("nominal, 0 ppm", "nominal", "prbs7", 0.0, "done"),
    Case("nominal, +200 ppm", "nominal", "prbs7", 200.0, "done"),
    Case("nominal, -200 ppm", "nominal", "prbs7", -200.0, "done"),
    Case("nominal, +1000 ppm", "nominal", "prbs7", 1000.0, "done or lock timeout"),
    Case("nominal, -1000 ppm", "nominal", "prbs7", -1000.0, "done or lock timeout"),
    Case("unreachable channel", "long", "prbs7", 0.0, "unreachable"),
    Case("unreachable channel, +200 ppm", "long", "prbs7", 200.0, "unreachable"),
    Case("unreachable channel, -200 ppm", "long", "prbs7", -200.0, "unreachable"),
    Case("no input", "nominal", "none", 0.0, "no signal"),
    Case("constant 0", "nominal", "zeros", 0.0, "no signal"),
    Case("constant 1", "nominal", "ones", 0.0, "no signal"),
    Case("1010", "nominal", "1010", 0.0, "clock pattern"),
    Case("equaliser offset 20 mV", "offset", "prbs7", 0.0, "done"),
    Case("gain calibration, die low", "die low", "prbs7", 0.0, "gain nearest"),
    Case("gain calibration, die high, first trial saturated", "die high", "prbs7", 0.0, "gain nearest"),
    Case("gain calibration, under target at code 63", "die far low", "prbs7", 0.0, "gain range"),
    Case("gain calibration, over target at code 0", "die far high", "prbs7", 0.0, "gain range"),
    Case("gain calibration, saturated tap code 0 reading", "saturating", "prbs7", 0.0, "gain invalid"),
)
GAIN_LANES = ("die low", "die high", "die far low", "die far high", "saturating")

# Second trainings without a reset, on the nominal channel after each of these cases
RETRAIN_AFTER = ("no input", "constant 0", "constant 1", "1010", "unreachable channel", "nominal, 0 ppm")
RETRAINS = tuple(Case(f"nominal after {name}, no reset", "nominal", "prbs7", 0.0, "fresh done", after=name)
                 for name in RETRAIN_AFTER)
UNREACHABLE_CASES = tuple(case.name for case in CASES if case.expect == "unreachable")


def state_runs(trace):
    """(state, first word, last word) of each run of one sequencer state in a trace's STATUS column."""
    states = trace[:, logic.TRACE_COLUMNS.index("status")] & 0xF
    runs = []
    for word, state in enumerate(states):
        state = int(state)
        if runs and runs[-1][0] == state:
            runs[-1][2] = word
        else:
            runs.append([state, word, word])
    return [tuple(run) for run in runs]


def code_span(codes):
    """Codes covered by a run of data codes, unwrapped round the 64-code circle."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        return 0
    steps = (np.diff(codes) + 32) % 64 - 32
    path = np.concatenate([[0], np.cumsum(steps)])
    return int(path.max() - path.min())


def contains_path(states, path):
    """True when the list of states holds the path as a run of consecutive entries."""
    return any(states[index:index + len(path)] == path for index in range(len(states) - len(path) + 1))


def held_span(codes, ppm=0.0):
    """Codes covered by a run of data codes once the drift that the frequency offset needs is taken out."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        return 0.0
    steps = (np.diff(codes) + 32) % 64 - 32
    path = np.concatenate([[0], np.cumsum(steps)]) + ppm * CODES_PER_WORD_PPM * np.arange(codes.size)
    return float(path.max() - path.min())


def acquisition_passed(trace, ppm=0.0):
    """True when the trace steps from offset calibration through signal detect and acquisition into the
    tap step, with lock shown by the end of acquisition and the data code held over its last words."""
    runs = state_runs(trace)
    states = [run[0] for run in runs]
    path = [STATE_OFFSET, STATE_SIGNAL, STATE_ACQUIRE, STATE_TAP]
    for index in range(len(states) - len(path) + 1):
        if states[index:index + len(path)] == path:
            _, first, last = runs[index + 2]
            status = trace[first:last + 2, logic.TRACE_COLUMNS.index("status")]
            codes = trace[max(first, last + 1 - HELD_WORDS):last + 1, logic.TRACE_COLUMNS.index("data_code")]
            return bool(((status & STATUS_LOCKED) != 0).any()) and held_span(codes, ppm) <= HELD_SPAN_CODES
    return False


def fresh_training(trace):
    """True when the trace runs every step of a training from offset calibration to DONE."""
    if trace is None or trace.size == 0:
        return False
    return contains_path([run[0] for run in state_runs(trace)], TRAINING_PATH)


def unreachable_reported(result, eye_min, ppm=0.0):
    """1 for TAP_UNREACHABLE with the eye under EYE_MIN after offset calibration, signal detect and
    acquisition passed, else 0."""
    if result is None or result.trace is None or result.trace.size == 0:
        return 0
    reported = (result.outcome == "failed" and result.fail_code == FAIL_TAP_UNREACHABLE
                and result.eye < eye_min and acquisition_passed(result.trace, ppm))
    return int(reported)


def trained_clean(result):
    return result.done and result.prbs_errors == 0 and result.prbs_words > 0


def reading_step(lane):
    """b/a of one trim step of the tap code 31 reading near trim code 0, against m0 at the reset code."""
    return lane.trim_step_v / (2 * lane.cal_step(0, logic.GAIN_RESET))


def nearest_gain(lane):
    """Gain code whose b/a at tap code 31 lies nearest the target, and every code's distance from it."""
    distance = np.abs(lane.dc_ratio(np.arange(64)) - GAIN_TARGET)
    return int(np.argmin(distance)), distance


def gain_near(lane, code):
    """True for the nearest gain code, or its neighbour when their distances from the target differ by three
    reading steps or less, as each reading holds up to a step of quantisation and a fraction of one of noise."""
    nearest, distance = nearest_gain(lane)
    return code == nearest or (abs(code - nearest) == 1 and distance[code] - distance[nearest] <= 3 * reading_step(lane))


def gain_verdict(case, result, lane):
    """(ended as expected, what was seen) for a gain calibration case."""
    nearest, _ = nearest_gain(lane)
    ratio = float(lane.dc_ratio(result.gain))
    seen = (f"{result.outcome}, fail code {result.fail_code} ({result.fail_name}), gain code {result.gain} "
            f"(b/a {ratio:.3f} at tap 31, nearest code {nearest} at {float(lane.dc_ratio(nearest)):.3f}), "
            f"GAIN_INVALID {int(result.gain_invalid)}")
    if case.expect == "gain nearest":
        good = trained_clean(result) and gain_near(lane, result.gain)
    elif case.expect in ("gain range", "gain invalid"):
        good = (result.outcome == "failed" and result.fail_code == FAIL_GAIN_RANGE
                and result.gain == logic.GAIN_RESET and result.gain_invalid == (case.expect == "gain invalid"))
    else:
        raise BenchError(f"case {case.name} expects {case.expect!r}, which the bench does not know")
    return good, seen


def verdict(case, result, eye_min, reference_eye=None, lane=None):
    """(ended as expected, what was seen) for one training case; reference_eye is the 0 ppm eye, and lane
    the model that a gain case ran on."""
    if case.expect.startswith("gain"):
        if lane is None:
            raise BenchError(f"case {case.name} needs its lane")
        return gain_verdict(case, result, lane)
    seen = (f"{result.outcome}, fail code {result.fail_code} ({result.fail_name}), "
            f"PRBS errors {result.prbs_errors} of {result.prbs_words} words, eye {result.eye}")
    if case.expect == "done":
        good = trained_clean(result)
    elif case.expect == "fresh done":
        good = trained_clean(result) and fresh_training(result.trace)
    elif case.expect == "done or lock timeout":
        if reference_eye is None:
            raise BenchError(f"case {case.name} needs the 0 ppm eye")
        near = abs(result.eye - reference_eye) <= OFFSET_EYE_TOLERANCE * reference_eye
        timed_out = result.outcome == "failed" and result.fail_code == FAIL_LOCK_TIMEOUT
        good = (trained_clean(result) and near) or timed_out
        seen += f" against {reference_eye} at 0 ppm"
    elif case.expect == "no signal":
        good = result.outcome == "failed" and result.fail_code == FAIL_NO_SIGNAL
    elif case.expect == "clock pattern":
        good = result.outcome == "failed" and result.fail_code == FAIL_CLOCK_PATTERN
    elif case.expect == "unreachable":
        good = unreachable_reported(result, eye_min, case.ppm) == 1
    else:
        raise BenchError(f"case {case.name} expects {case.expect!r}, which the bench does not know")
    return good, seen


def write_trace(path, trace):
    """Data code, tap code and STATUS a word, for the plot of a training run."""
    columns = logic.TRACE_COLUMNS
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["word", "time_us", "data_code", "edge_code", "tap", "status", "state", "locked"])
        for word, row in enumerate(trace):
            status = int(row[columns.index("status")])
            writer.writerow([word, f"{word * lock.WORD_TIME * 1e6:.2f}", int(row[columns.index("data_code")]),
                             int(row[columns.index("edge_code")]), int(row[columns.index("tap")]), status,
                             status & 0xF, int(bool(status & STATUS_LOCKED))])


def build_lanes(log):
    log("lanes: analytic lane, nominal route, longer route and 20 mV equaliser offset")
    lanes = {
        "nominal": analytic.analytic_lane(),
        "long": analytic.analytic_lane(sections=analytic.LONG_ROUTE_SECTIONS),
        "offset": analytic.analytic_lane(eq_offset_v=EQ_OFFSET_V),
    }
    log(f"lanes: chain gain errors {', '.join(f'{name} {error:+.0%}' for name, error in CHAIN_ERRORS.items())}, "
        f"and a {SATURATING_OFFSET_V * 1e3:.0f} mV equaliser offset, each with the trim's curve")
    for name, error in CHAIN_ERRORS.items():
        lanes[name] = analytic.analytic_lane(chain_error=error, trim_knee=TRIM_KNEE)
    lanes["saturating"] = analytic.analytic_lane(eq_offset_v=SATURATING_OFFSET_V, trim_knee=TRIM_KNEE)
    return lanes


def training_config():
    trims = static_trims(PROCESS)
    return logic.TrainingConfig(delay=trims["delay"], degen=trims["degen"], band=trims["band"])


def describe(result):
    return (f"tap {result.tap}, data code {result.data_code}, trims "
            f"{result.trims['d0']}/{result.trims['d1']}/{result.trims['e0']}/{result.trims['e1']}, "
            f"{result.words} words")


def acquisition_words(trace):
    """Words of the first acquisition step in a trace, or None without one."""
    for state, first, last in state_runs(trace):
        if state == STATE_ACQUIRE:
            return last - first + 1
    return None


def run_training(rx, lanes, config, log):
    results = {}
    failures = []
    eye_min = None
    reference_eye = None
    for index, case in enumerate(CASES):
        begin = cpu_seconds()
        source = samples.SampleSource(lanes[case.lane], case.pattern, case.ppm, 0.0, seed=SEED + index)
        result = rx.train(source, config, trace=True)
        if eye_min is None:
            eye_min = rx.read(logic.REGISTERS["THRESHOLDS"]) & 0xFF
        if case.name == REFERENCE_CASE:
            reference_eye = result.eye
        good, seen = verdict(case, result, eye_min, reference_eye, lanes[case.lane])
        results[case.name] = result
        acquired = acquisition_words(result.trace)
        acquisition = "" if acquired is None else f", acquisition {acquired} words"
        log(f"case {case.name}: {seen}; {describe(result)}{acquisition}, {cpu_seconds() - begin:.1f} s; "
            f"expected {case.expect}: {'as expected' if good else 'NOT AS EXPECTED'}")
        if not good:
            failures.append(case.name)
    return results, failures, eye_min


def run_retraining(rx, lanes, config, eye_min, log):
    """Train on each earlier case's input, then on the nominal channel without a reset."""
    failures = []
    earlier = {case.name: case for case in CASES}
    for index, case in enumerate(RETRAINS):
        begin = cpu_seconds()
        first_case = earlier[case.after]
        first_seed = SEED + list(earlier).index(case.after)
        source = samples.SampleSource(lanes[first_case.lane], first_case.pattern, first_case.ppm, 0.0,
                                      seed=first_seed)
        first = rx.train(source, config, trace=True)
        first_good, first_seen = verdict(first_case, first, eye_min)
        source = samples.SampleSource(lanes[case.lane], case.pattern, case.ppm, 0.0, seed=SEED + 200 + index)
        second = rx.train(source, config, trace=True, reset=False)
        good, seen = verdict(case, second, eye_min)
        good = good and first_good
        log(f"case {case.name}: first {first_seen}; then {seen}; {describe(second)}, every step "
            f"{'run' if fresh_training(second.trace) else 'NOT run'}, {cpu_seconds() - begin:.1f} s; expected "
            f"{case.after} as before, then {case.expect}: {'as expected' if good else 'NOT AS EXPECTED'}")
        if not good:
            failures.append(case.name)
    return failures


def gain_column(trace):
    return trace[:, logic.TRACE_COLUMNS.index("gain")]


def run_gain_sequences(rx, lanes, config, log):
    """Gain code across a second start, a failed calibration, a soft reset in GAIN_CAL and a held code."""
    failures = []

    def report(name, good, seen, begin):
        log(f"case {name}: {seen}, {cpu_seconds() - begin:.1f} s; {'as expected' if good else 'NOT AS EXPECTED'}")
        if not good:
            failures.append(name)

    low = lanes["die low"]

    # second start without a reset: GAIN_CAL runs again from the kept code
    begin = cpu_seconds()
    first = rx.train(samples.SampleSource(low, "prbs7", 0.0, 0.0, seed=SEED + 300), config)
    second = rx.train(samples.SampleSource(low, "prbs7", 0.0, 0.0, seed=SEED + 301), config, trace=True, reset=False)
    codes = gain_column(second.trace)
    good = (trained_clean(first) and trained_clean(second) and fresh_training(second.trace)
            and int(codes[0]) == first.gain and gain_near(low, second.gain))
    report("gain code kept into a second start, die low", good,
           f"first {first.outcome} at gain code {first.gain}, second starts at {int(codes[0])} and ends "
           f"{second.outcome} at {second.gain}", begin)

    # a failed calibration keeps the trained code
    begin = cpu_seconds()
    failed = rx.train(samples.SampleSource(lanes["die far low"], "prbs7", 0.0, 0.0, seed=SEED + 302), config,
                      trace=True, reset=False)
    codes = gain_column(failed.trace)
    good = (failed.outcome == "failed" and failed.fail_code == FAIL_GAIN_RANGE and failed.gain == second.gain
            and int(codes[-1]) == second.gain)
    report("gain code kept across GAIN_RANGE", good,
           f"{failed.outcome} ({failed.fail_name}) with gain code {failed.gain} after {second.gain}", begin)

    # soft reset in GAIN_CAL: the search stops and the code it started from comes back
    begin = cpu_seconds()
    high = lanes["die high"]
    rx.reset(samples.SampleSource(high, "prbs7", 0.0, 0.0, seed=SEED + 303))
    rx.write(logic.REGISTERS["CONTROL"], logic.CONTROL_START)
    rx.tick(SOFT_RESET_WORDS)
    during = rx.read(logic.REGISTERS["STATUS"])
    searched = rx.codes()["gain"]
    rx.write(logic.REGISTERS["CONTROL"], logic.CONTROL_SOFT_RESET)
    rx.tick(2)
    after = rx.read(logic.REGISTERS["STATUS"])
    stopped = rx.codes()["gain"]
    resumed = rx.train(samples.SampleSource(high, "prbs7", 0.0, 0.0, seed=SEED + 304), config, reset=False)
    good = ((during & 0xF) == STATE_GAIN_CAL and (after & 0x7FF) == 0 and stopped == logic.GAIN_RESET
            and trained_clean(resumed) and gain_near(high, resumed.gain))
    report("soft reset in GAIN_CAL, die high", good,
           f"STATUS 0x{during:03x} at gain code {searched} after {SOFT_RESET_WORDS} words, 0x{after:03x} at gain "
           f"code {stopped} after the soft reset; the next start ends {resumed.outcome} at {resumed.gain}", begin)

    # a held code: loaded in manual mode, GAIN_CAL skipped
    begin = cpu_seconds()
    held_config = dataclasses.replace(config, gain_code=HELD_GAIN)
    held = rx.train(samples.SampleSource(lanes["nominal"], "prbs7", 0.0, 0.0, seed=SEED + 305), held_config,
                    trace=True)
    runs = state_runs(held.trace)
    states = {run[0] for run in runs}
    started = next((first for state, first, _ in runs if state != logic.STEPS["IDLE"]), len(held.trace))
    codes = gain_column(held.trace)[started:]
    good = (trained_clean(held) and STATE_GAIN_CAL not in states and held.gain == HELD_GAIN and codes.size > 0
            and bool(np.all(codes == HELD_GAIN)))
    report("held gain code, GAIN_CAL skipped", good,
           f"{held.outcome} at gain code {held.gain}, gain codes {sorted(set(codes.tolist()))} from the start on, "
           f"GAIN_CAL {'run' if STATE_GAIN_CAL in states else 'skipped'}", begin)
    return failures


def lock_run(rx, lane, tap, trims, ppm, start_phase_s, seed, gain=logic.GAIN_RESET):
    """Sampling phases of a 30 us loop-only run in manual mode from one starting phase, and the
    logic's STATUS a word over it."""
    static = static_trims(PROCESS)
    codes = {"tap": tap, "delay": static["delay"], "degen": static["degen"], "band": static["band"],
             "phase": 0, "trim": dict(trims), "gain": gain}
    phases = training.lock_run(rx, lane, codes, ppm, start_phase_s, seed, trace=True)
    return phases, rx.trace()[:, logic.TRACE_COLUMNS.index("status")]


def flag_time(status):
    """Time after which STATUS shows locked to the end of the run, or the run length if it never does."""
    unlocked = np.flatnonzero((np.asarray(status) & STATUS_LOCKED) == 0)
    if unlocked.size == 0:
        return 0.0
    return float((int(unlocked[-1]) + 1) * lock.WORD_TIME)


def run_lock(rx, lane, tap, trims, log, gain=logic.GAIN_RESET):
    failures = []
    worst = 0.0
    worst_flag = 0.0
    for ppm in LOCK_PPMS:
        for phase in range(LOCK_PHASES):
            name = f"lock, {ppm:+.0f} ppm, start phase {phase}/{LOCK_PHASES} UI"
            start = phase * lane.ui / LOCK_PHASES
            phases, status = lock_run(rx, lane, tap, trims, ppm, start, SEED + 100 + phase, gain)
            time = lock.lock_time(phases)
            flagged = flag_time(status)
            peak, _, _ = lock.dither(phases)
            good = time < LOCK_LIMIT_S and flagged < LOCK_LIMIT_S
            worst = max(worst, time)
            worst_flag = max(worst_flag, flagged)
            log(f"case {name}: lock time {time * 1e6:.2f} us, STATUS locked from {flagged * 1e6:.2f} us, "
                f"dither {peak:.3f} UI peak; {'as expected' if good else 'NOT AS EXPECTED'}")
            if not good:
                failures.append(name)
    log(f"lock: worst {worst * 1e6:.2f} us, STATUS locked from {worst_flag * 1e6:.2f} us at worst, over "
        f"{len(LOCK_PPMS) * LOCK_PHASES} runs (limit {LOCK_LIMIT_S * 1e6:.0f} us)")
    return failures


def reset_unknowns(out_dir, log):
    import logic_reset
    log("reset: Icarus run of rx_logic with unknown inputs (benches/logic_reset.py)")
    count = logic_reset.unknown_outputs(ROOT, out_dir / "reset")
    return int(count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    parser.add_argument("--build-dir", type=Path, default=logic.BUILD_DIR)
    args = parser.parse_args(argv)

    def log(text):
        print(text, flush=True)

    try:
        build_dir = logic.build(args.build_dir, log=log)
        rx = logic.RxLogic(build_dir / logic.LOGIC_LIBRARY)
        logic.PhaseDetector(build_dir / logic.DETECTOR_LIBRARY)
        lanes = build_lanes(log)
        config = training_config()
        log(f"training: static codes delay {config.delay}, degen {config.degen}, band {config.band} ({PROCESS})")
        results, failures, eye_min = run_training(rx, lanes, config, log)
        failures += run_retraining(rx, lanes, config, eye_min, log)
        failures += run_gain_sequences(rx, lanes, config, log)
        nominal = results[CASES[0].name]
        write_trace(args.out / TRACE_CSV, nominal.trace)
        log(f"trace: {len(nominal.trace)} words of the nominal 0 ppm training in {args.out / TRACE_CSV}")
        # Run the sweep on the tallest eye's tap and untrimmed slicers when training failed, so that
        # the loop is still judged.
        if nominal.done:
            tap, trims = nominal.tap, nominal.trims
            log(f"lock: tap {tap}, trims and gain code {nominal.gain} of the nominal 0 ppm training, manual mode "
                "with the loop enabled")
        else:
            tap, trims = nominal.eye_tap, {"d0": 0, "d1": 0, "e0": 0, "e1": 0}
            log(f"lock: nominal training did not end done, so tap {tap} (its tallest eye) and zero trims")
        failures += run_lock(rx, lanes["nominal"], tap, trims, log, nominal.gain)
        unknowns = reset_unknowns(args.out, log)
        reported = 1
        for case in CASES:
            if case.name not in UNREACHABLE_CASES:
                continue
            unreachable = results[case.name]
            held = acquisition_passed(unreachable.trace, case.ppm)
            reported = min(reported, unreachable_reported(unreachable, eye_min, case.ppm))
            log(f"unreachable, {case.ppm:+.0f} ppm: {unreachable.fail_name}, EYE {unreachable.eye} against EYE_MIN "
                f"{eye_min}, offset, signal detect and a held acquisition {'seen' if held else 'NOT seen'}")
    except Exception:
        traceback.print_exc()
        print("logic bench: could not run", flush=True)
        return 1

    for name in failures:
        log(f"failed case: {name}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknowns}")
    print(f"unreachable_reported = {reported}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
