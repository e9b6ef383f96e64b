"""Training and loop runs on the lane model"""
import numpy as np

from harness import logic
from model import lane as lanemodel
from model import lock, samples
from model import peak_distortion as pda
from model import statistical_eye as stateye

SEED = 0x7A11
LOCK_PPMS = (200.0, -200.0)
LOCK_PHASES = 16
LOCK_WORDS = int(round(lock.RUN_TIME / lock.WORD_TIME))
VOTE_WORDS = 256
SLICERS = ("d0", "d1", "e0", "e1")
# Words between STATUS reads while the gain search runs, and the most it may take: GAIN_CAL's own time-out
GAIN_POLL_WORDS = 64
GAIN_CAL_WORDS = 4096
# The slicer's trim curve of the gain calibration plan, as the logic reads it (design review GR2)
TRIM_STEP = 3.1e-3
TRIM_KNEE = 160.0


class TrainingError(RuntimeError):
    pass


def open_logic(log=print):
    """Build the harness from source and load the logic with its training code."""
    build_dir = logic.build(log=log)
    return logic.RxLogic(build_dir / logic.LOGIC_LIBRARY)


def train(rx, lane, trims, log=print, seed=SEED):
    """Train the logic on the lane model at 0 ppm with PRBS7; the result carries the codes.

    A gain code in the trims is held and GAIN_CAL skipped, so that the training runs at the code its
    model was characterised at."""
    config = logic.TrainingConfig(delay=trims["delay"], degen=trims["degen"], band=trims["band"],
                                  gain_code=trims.get("gain"))
    source = samples.SampleSource(lane, "prbs7", 0.0, 0.0, seed=seed, latency_words=lane.latency_words)
    result = rx.train(source, config, trace=True)
    log(f"training: {result.outcome}, fail code {result.fail_code} ({result.fail_name}), {result.words} words, "
        f"PRBS errors {result.prbs_errors} of {result.prbs_words} words, eye {result.eye} steps at tap "
        f"{result.eye_tap}, loop latency {source.latency_words} words, gain code {result.gain}"
        + (" (held)" if config.gain_code is not None else ""))
    return result


def gain_lane(found, description="gain sweep"):
    """Lane model of the cal path alone, from the gain sweep's steps and offsets at tap codes 0 and 31.

    Its pulses are flat, so it serves GAIN_CAL and nothing after it. The other tap codes take the
    offsets on a line between codes 0 and 31, and the slicers the trim curve of the plan, with no offset."""
    steps, offsets = found["steps"], found["offsets"]
    grid = np.arange(0.0, 4 * lanemodel.UI, 1e-12)
    offset = np.interp(np.arange(lanemodel.TAP_CODES), [0, lanemodel.TAP_CODES - 1],
                       [float(np.mean(offsets[0])), float(np.mean(offsets[lanemodel.TAP_CODES - 1]))])
    return lanemodel.LaneModel(
        pulses={code: (grid, np.zeros_like(grid)) for code in range(lanemodel.TAP_CODES)},
        eq_offset_v=offset, slicer_offset_v={name: 0.0 for name in SLICERS}, trim_step_v=TRIM_STEP,
        phase_table_s=lanemodel.even_phase_table(), description=description, cal_step_v=dict(steps),
        trim_knee=TRIM_KNEE)


def pick_gain(rx, lane, log=print, seed=SEED):
    """Gain code that the logic's GAIN_CAL finds on a lane model from reset; GAIN_RANGE or a search that does
    not end raises."""
    source = samples.SampleSource(lane, "none", 0.0, 0.0, seed=seed, latency_words=lane.latency_words)
    rx.reset(source)
    rx.write(logic.REGISTERS["CONTROL"], logic.CONTROL_START)
    words, status = 0, rx.read(logic.REGISTERS["STATUS"])
    while status & 0xF == logic.STEPS["GAIN_CAL"] and words < GAIN_CAL_WORDS:
        rx.tick(GAIN_POLL_WORDS)
        words += GAIN_POLL_WORDS + 1
        status = rx.read(logic.REGISTERS["STATUS"])
    gain = (rx.read(logic.REGISTERS["CONTROL"]) >> logic.CONTROL_GAIN_SHIFT) & 0x3F
    if status & 0xF == logic.STEPS["GAIN_CAL"]:
        raise TrainingError(f"GAIN_CAL still ran after {words} words")
    if status & 0x20:
        fail = logic.FAIL_NAMES.get((status >> 6) & 7, "unknown")
        invalid = ", a reading at the end of the trim range" if status & logic.STATUS_GAIN_INVALID else ""
        raise TrainingError(f"GAIN_CAL ended in {fail}{invalid}, at gain code {gain}")
    ratio = float(lane.dc_ratio(gain))
    log(f"gain calibration on the {lane.description}: gain code {gain} after about {words} words, b/a at tap "
        f"code 31 {ratio:.3f} there")
    return gain


def result_codes(result, trims):
    """The codes a training left in the logic, with the static trims, whatever its outcome."""
    return {
        "tap": int(result.tap), "delay": trims["delay"], "degen": trims["degen"], "band": trims["band"],
        "gain": int(result.gain),
        "phase": int(result.data_code), "trim": {name: int(result.trims[name]) for name in SLICERS},
    }


def trained_codes(result, trims):
    """The codes the transistor lane runs with, from a training that ended done."""
    if not result.done:
        raise TrainingError(f"training ended {result.outcome} ({result.fail_name}), so it gave no codes")
    return result_codes(result, trims)


def describe(codes):
    trims = ", ".join(f"{name} {codes['trim'][name]:+d}" for name in SLICERS)
    return (f"tap {codes['tap']}, phase {codes['phase']} (edge {(codes['phase'] + 16) % 64}), trims {trims} "
            f"steps, delay {codes['delay']}, degen {codes['degen']}, band {codes['band']}, "
            f"gain {codes.get('gain', logic.GAIN_RESET)}")


def lock_run(rx, lane, codes, ppm, start_phase_s, seed, trace=False):
    """Sampling phases (UI) of a 30 us loop-only run in manual mode from one starting phase.

    With trace, STATUS is read once after the loop starts and the logic's trace is recorded over the run,
    so rx.trace() then holds STATUS a word.
    """
    source = samples.SampleSource(lane, "prbs7", ppm, start_phase_s, seed=seed, latency_words=lane.latency_words)
    rx.reset(source)
    rx.write(logic.REGISTERS["EQUALIZER"], codes["tap"] | (codes["delay"] << 5) | (codes["degen"] << 9))
    for name in SLICERS:
        steps = codes["trim"][name]
        rx.write(logic.REGISTERS[f"OFFSET_{name.upper()}"], abs(steps) | (0x40 if steps < 0 else 0))
    rx.write(logic.REGISTERS["PHASE"], (codes["band"] << 6) | rx.codes()["data_code"])
    gain = codes.get("gain", logic.GAIN_RESET)
    rx.write(logic.REGISTERS["CONTROL"], logic.CONTROL_MANUAL | logic.CONTROL_LOOP_ENABLE | logic.CONTROL_GAIN_LOAD
             | gain << logic.CONTROL_GAIN_SHIFT)
    if trace:
        rx.read(logic.REGISTERS["STATUS"])
        rx.start_trace(LOCK_WORDS)
    begin = len(source.phases_ui)
    rx.tick(LOCK_WORDS)
    phases = np.asarray(source.phases_ui[begin:begin + LOCK_WORDS])
    if phases.size < LOCK_WORDS:
        raise TrainingError(f"lock run gave {phases.size} words of {LOCK_WORDS}")
    return phases


def lock_sweep(rx, lane, codes, log=print):
    """Lock time from 16 starting phases at +200 and -200 ppm, with each run's settled dither."""
    runs = []
    for ppm in LOCK_PPMS:
        for index in range(LOCK_PHASES):
            start = index * lane.ui / LOCK_PHASES
            phases = lock_run(rx, lane, codes, ppm, start, SEED + 100 + index)
            time = lock.lock_time(phases)
            settled = lock.settled_point(phases)
            peak, rms, tail = lock.dither(phases)
            runs.append({"ppm": ppm, "start_ui": index / LOCK_PHASES, "lock_time_s": time, "settled_ui": settled,
                         "dither_peak_ui": peak, "dither_rms_ui": rms, "deviations": tail})
            never = " (never locked, run length)" if time >= lock.RUN_TIME else ""
            log(f"  lock {ppm:+.0f} ppm from {index}/{LOCK_PHASES} UI: {time * 1e6:.2f} us{never}, settled "
                f"{settled:.3f} UI, dither {peak:.3f} UI peak, {rms:.3f} UI rms")
    return runs


def timing_margin(lane, codes, runs, log=print):
    """Timing margin at 1e-12 at each run's settled point with its dither; the worst run and its terms."""
    tap = codes["tap"]
    time, main, tap_path = lane.path_pulses(tap)

    def output(main_sum, tap_sum):
        return lane.output(tap, main_sum, tap_sum)

    def slopes(main_sum, tap_sum):
        return lane.output_slopes(tap, main_sum, tap_sum)

    centre, eye = pda.path_eye_centre(time, main, tap_path, lane.ui, output)
    delays = lane.transition_delays_s
    offsets, rate = stateye.path_bathtub(time, main, tap_path, lane.ui, centre, output, slopes,
                                         step_slope=None if delays is None else lane.step_slope(tap), delays=delays)
    worst = None
    for run in runs:
        sampling = lock.centre_offset(run["settled_ui"], centre, lane.ui)
        margin = stateye.timing_margin(offsets, rate, sampling, run["deviations"])
        if worst is None or margin < worst[0]:
            worst = (margin, sampling, run)
    margin, sampling, run = worst

    # sum of terms for the log, from the small-signal pulse
    pulse = main + tap_path
    table = np.asarray(lane.phase_table_s)
    steps = np.mod(np.diff(np.concatenate([table, table[:1]])), lane.clock)
    width = stateye.eye_width(offsets, rate)
    # A 1 nV noise floor stands for none, which the error-rate integral can't take.
    quiet = stateye.bathtub(time, pulse, lane.ui, centre, noise_rms=1e-9, jitter_rms=0.0)
    slope = stateye.crossing_slope(time, pulse, lane.ui, centre)
    terms = stateye.margin_budget(stateye.eye_width(*quiet), slope, run["dither_peak_ui"], float(steps.max()),
                                  0.0, lane.ui)
    log(f"model eye at tap {codes['tap']}: peak distortion {eye * 1e3:.1f} mV at {centre * 1e12:.1f} ps after "
        f"launch; bathtub width at 1e-12 {width:.3f} UI (5 mV rms noise and 10 ps rms jitter)")
    log(f"timing margin {margin:.3f} UI at the settled point of the worst run ({run['ppm']:+.0f} ppm from "
        f"{run['start_ui']:.4f} UI), {sampling:+.3f} UI from the eye centre, dither {run['dither_peak_ui']:.3f} UI peak")
    log("margin terms (UI, small-signal pulse): " + ", ".join(f"{name} {value:+.3f}" for name, value in terms.items())
        + "; the supply term is not measured in this bench and is entered as 0")
    return {"timing_margin_ui": margin, "eye_height_mv": eye * 1e3, "centre_offset_ui": sampling,
            "bathtub_width_ui": width}


def baseline_wander(lane, codes, log=print):
    """Droop of the coupling capacitors over PRBS7's longest run at the trained tap code, printed.

    Peak-distortion analysis leaves the coupling capacitors' high-pass out, so this bounds it apart."""
    tap = codes["tap"]
    time, main, tap_path = lane.path_pulses(tap)
    centre, _ = pda.path_eye_centre(time, main, tap_path, lane.ui, lambda m, t: lane.output(tap, m, t))
    level = float(lane.output(tap, pda.settled_level(time, main, centre, lane.ui),
                              pda.settled_level(time, tap_path, centre, lane.ui)))
    wander = pda.baseline_wander(level, lane.ui)
    log(f"baseline wander of the coupling capacitors over PRBS7's run of {pda.PRBS7_LONGEST_RUN} equal bits: "
        f"{wander * 1e3:.3f} mV from a settled level of {level * 1e3:.1f} mV ({pda.COUPLING_TIME_CONSTANT * 1e6:.0f} us), "
        "left out of the peak-distortion eye")
    return wander


def word_value(bits):
    """A 16-bit word from its bits, bit 0 first in time."""
    bits = list(bits)
    if len(bits) != samples.WORD_BITS:
        raise TrainingError(f"a word of {len(bits)} bits")
    return sum(int(bit) << index for index, bit in enumerate(bits))


def transistor_words(received, edge_bits):
    """Data and edge words from the bits the transistor lane delivered, in time order."""
    count = len(received) // samples.WORD_BITS
    if count == 0 or len(edge_bits) < count * samples.WORD_BITS:
        raise TrainingError("too few bits for a word")
    data = [word_value(received[i * 16:(i + 1) * 16]) for i in range(count)]
    edge = [word_value(edge_bits[i * 16:(i + 1) * 16]) for i in range(count)]
    return data, edge


def model_words(lane, codes, words=VOTE_WORDS, seed=SEED):
    """Data and edge words of the lane model held at fixed codes."""
    source = samples.SampleSource(lane, "prbs7", 0.0, 0.0, seed=seed, latency_words=lane.latency_words)
    vector = [0, codes["tap"], codes["delay"], codes["degen"]] + [codes["trim"][name] for name in SLICERS]
    vector += [codes["phase"], (codes["phase"] + 16) % 64, codes["band"], 0, 0, codes.get("gain", logic.GAIN_RESET)]
    pairs = [source.word(vector) for _ in range(words + source.latency_words)]
    pairs = pairs[source.latency_words:]
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def balance(early, late):
    """Vote balance, (early - late) / (early + late); None without votes."""
    total = early + late
    return None if total == 0 else (early - late) / total
