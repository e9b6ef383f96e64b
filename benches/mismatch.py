#!/usr/bin/env python3
"""Equaliser and data slicer mismatch run"""
import dataclasses
import os
import re
import sys
from pathlib import Path

for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

from harness import logic  # noqa: E402
from lane import characterise, codes, measure, spice, training  # noqa: E402
from lane.trims import static_trims  # noqa: E402
from model import analytic  # noqa: E402

UI = characterise.UI
CLOCK = characterise.CLOCK
START = characterise.START
TAP_CODES = characterise.TAP_CODES
CAL_TAP = 16

# Schedule of every transient: SEGMENTS ramps of CYCLES data clocks, after SETTLE_CYCLES
SEGMENTS = 3
CYCLES = 40
SETTLE_CYCLES = 2
TRIM_CODE = characterise.TRIM_CODE
# Coarse windows are in volts at the slicer pins and span about five times the offset of equaliser
# and slicer together. A fine window is two coarse ramp steps either side of the coarse threshold.
COARSE_SPAN = 0.11
NOMINAL_STEP = 2e-3
NOMINAL_GAIN = analytic.MAIN_GAIN
CHECK_SPAN = 0.01
# Decisions are read 0.9 clock after their edge, and the pins just ahead of it, before the kickback.
DECISION_DELAY = 0.9 * CLOCK
PIN_LEAD = 20e-12
CLOCK_RAMP = 50e-12
JUMP_LEAD = 550e-12
JUMP_TIME = 150e-12
TRIM_LEAD = 530e-12
# The passes share one netlist, since the mismatch drawn for a seed follows the order of the instances.
# Each pass repeats an operating point whose offset must agree to this within one sample.
GUARD_TOLERANCE = 1e-7
DC_STEP = 0.01
MODEL_SEED = 0xD9
SLICERS = training.SLICERS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MismatchError(RuntimeError):
    pass


@dataclasses.dataclass
class Segment:
    name: str
    trim: int
    pins: tuple  # (low, high) pin window in volts


@dataclasses.dataclass
class Plan:
    name: str
    tap: int
    segments: list


# schedule

def edge_time(index):
    return START + index * CLOCK


def first_edge(segment):
    return SETTLE_CYCLES + segment * CYCLES


def stop_time():
    return edge_time(SETTLE_CYCLES + SEGMENTS * CYCLES) + 0.1e-9


def ramp_points(segment):
    """Times of a segment's ramp ends and the share of the window reached at each.

    A ramp starts 550 ps ahead of its first data clock edge and the next one 150 ps after it ends, so
    that the jump between them falls clear of every slicer's clock edge. A jump that met the odd data
    clock's edge stopped the transient on a time step too small."""
    origin = edge_time(first_edge(segment)) - JUMP_LEAD
    end = edge_time(first_edge(segment) + CYCLES) - JUMP_LEAD
    begin = origin + JUMP_TIME if segment else origin
    return (begin, (begin - origin) / (end - origin)), (end, 1.0)


def pad_window(pins, offset, gain):
    """Pad levels that put the pins at the ends of a pin window."""
    if not gain > 0.5:
        raise MismatchError(f"equaliser gain {gain:.3f} at the ramp's tap code, too small to move the pins")
    low, high = pins
    return (low - offset) / gain, (high - offset) / gain


# deck

def parameters(plan, offsets, gains):
    """Values of one pass: tap code, pad windows and trim bits of each segment."""
    if len(plan.segments) != SEGMENTS:
        raise MismatchError(f"a pass holds {len(plan.segments)} segments, not {SEGMENTS}")
    values = {"tap_code": plan.tap}
    for index, segment in enumerate(plan.segments):
        low, high = pad_window(segment.pins, offsets[plan.tap], gains[plan.tap])
        values[f"pad_low{index}"] = low
        values[f"pad_high{index}"] = high
        for bit, level in zip(range(6, -1, -1), codes.trim_word(segment.trim)):
            values[f"trim{index}_{bit}"] = level
    return values


def netlist(env, vdd, trims):
    """Front end as in the lane without its channel, four slicers clocked as in the lane and d0 with
    its retimer. The passes of a sample share these lines, and the mismatch drawn for a seed follows
    the order of the instances."""
    lines = characterise.front_end(env, vdd, trims, channel=False, code_source="Vcode code 0 0",
                                   clocks=("dclk", "dclkb", "eclk", "eclkb"))
    lines = [line.replace(" eq_lo eq_lo eq_lo eq_lo eq_lo eq_lo eq_lo ", " " + " ".join(
        f"trim{bit}" for bit in range(6, -1, -1)) + " ") if line.startswith("xs0 ") else line for line in lines]
    if not any(line.startswith("xs0 ") and "trim6" in line for line in lines):
        raise MismatchError("the front end's slicer d0 has no trim pins to drive")
    lines.append("xretime o0 dclkb retimed vdd_die vss_die retimer")
    lines += [f"Rtrim{bit} trim{bit}_src trim{bit} 100" for bit in range(6, -1, -1)]
    lines.append("Vstatic pad_mid pad_n 0")

    # clocks as in the lane: data on the edge, edge slicers half a UI later, odd slicers a UI on
    stop = stop_time()
    for index, name in enumerate(("dclk", "dclkb", "eclk", "eclkb")):
        edge = edge_time(0) + (index % 2) * UI + (index // 2) * UI / 2 - CLOCK
        line = (f"V{name} {name}_src 0 PULSE(0 {vdd} {edge - CLOCK_RAMP / 2:.4e} {CLOCK_RAMP:.4e} "
                f"{CLOCK_RAMP:.4e} {CLOCK / 2 - CLOCK_RAMP:.4e} {CLOCK:.4e})")
        _, node, times, values = spice.pulse_points(line, stop)
        lines += spice.time_pwl(f"B{name}", node, times, values)
        lines.append(f"R{name} {name}_src {name} 50")
    return lines


def sources(values, vdd):
    """The pads' ramps and d0's trim pins of one pass.

    They are B sources of time, which set no breakpoint. A breakpoint of a PWL source between the
    clock edges stopped the transient on a time step too small in one sample at tt."""
    times, levels = [0.0, edge_time(SETTLE_CYCLES) - JUMP_LEAD - JUMP_TIME], [0.0, 0.0]
    for segment in range(SEGMENTS):
        low, high = values[f"pad_low{segment}"], values[f"pad_high{segment}"]
        for time, share in ramp_points(segment):
            times.append(time)
            levels.append(low + (high - low) * share)
    lines = spice.time_pwl("Bpads", "pad_p", times, levels)
    lines[0] = lines[0].replace("Bpads pad_p 0 ", "Bpads pad_p pad_mid ")

    # trim pins of d0, changed during the pads' jump ahead of each segment
    for bit in range(6, -1, -1):
        times, levels = [0.0], [vdd * values[f"trim0_{bit}"]]
        for segment in range(1, SEGMENTS):
            change = edge_time(first_edge(segment)) - TRIM_LEAD
            times += [change, change + 50e-12]
            levels += [levels[-1], vdd * values[f"trim{segment}_{bit}"]]
        lines += spice.time_pwl(f"Btrim{bit}", f"trim{bit}_src", times, levels)
    return lines


def control(plan, vdd, offsets_all):
    """Control lines: the guard operating point, in the first pass the offsets at every tap code,
    then the transient."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "alter vcode dc = 0", f"alter vcal dc = {vdd}", "op",
             "let guard = v(eqp) - v(eqn)", 'echo "guard_offset $&guard"', "destroy all", "alter vcal dc = 0"]
    if offsets_all:
        for tap in TAP_CODES:
            lines += [
                f"alter vcode dc = {tap}", f"alter vcal dc = {vdd}", "op",
                "let offset = v(eqp) - v(eqn)", "let common = (v(eqp) + v(eqn)) / 2",
                "set offset = $&offset", "set common = $&common", "destroy all", "alter vcal dc = 0",
                f"dc vstatic {-DC_STEP} {DC_STEP} {2 * DC_STEP}",
                "let output = v(eqp) - v(eqn)",
                "let data = (output[0] + output[1]) / 2",
                f"let gain = (output[1] - output[0]) / {2 * DC_STEP}",
                f'echo "eq_offset {tap} $offset $common $&data $&gain"', "destroy all",
            ]
    lines += [
        f"alter vcode dc = {plan.tap}",
        f"tran 10p {stop_time():.4e} 0 {characterise.SLICER_TMAX:.1e}",
        f"wrdata {plan.name}.dat v(dclk) v(o0) v(eqp) v(eqn) v(pad_p) v(pad_n)",
        ".endc",
    ]
    return lines


def deck(env, vdd, trims, plan, offsets, gains, offsets_all=False):
    body = netlist(env, vdd, trims) + sources(parameters(plan, offsets, gains), vdd)
    # Gear integration: with the trapezoidal rule one tt sample rang 400 mV at the equaliser's output
    # with no input step, and gear on the same deck gave the clean ramp.
    body += [".option klu noopiter method=gear"] + control(plan, vdd, offsets_all) + [".end"]
    return f"* mismatch run, {plan.name}, corner {env['corner']}\n" + "\n".join(body) + "\n"


# readings

def read_offsets(log):
    """Cal offset and common mode, data-mode offset and DC gain of the equaliser at every tap code, from a log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("eq_offset"):
            continue
        words = line.split()
        try:
            if len(words) != 6:
                raise ValueError
            tap = int(words[1])
            values = tuple(float(word) for word in words[2:])
        except ValueError:
            raise MismatchError(f"unreadable offset line '{line}'") from None
        if tap in found or tap not in TAP_CODES or not all(np.isfinite(values)):
            raise MismatchError(f"unreadable offset line '{line}'")
        found[tap] = values
    missing = [tap for tap in TAP_CODES if tap not in found]
    if missing:
        raise MismatchError(f"no equaliser offset at tap codes {missing}")
    table = np.array([found[tap] for tap in TAP_CODES])
    return {"cal": table[:, 0], "common": table[:, 1], "data": table[:, 2], "gain": table[:, 3]}


def read_guard(log):
    values = re.findall(rf"(?m)^guard_offset ({NUMBER})\s*$", log)
    if len(values) != 1:
        raise MismatchError(f"{len(values)} guard offsets in the log, not one")
    return float(values[0])


def check_guard(first, later, name):
    if abs(first - later) > GUARD_TOLERANCE:
        raise MismatchError(f"pass {name} gives an offset of {later * 1e3:.4f} mV at tap 0 with cal against "
                            f"{first * 1e3:.4f} mV in the first pass, so it did not keep the sample's mismatch")


def segment_thresholds(path, vdd):
    """Pin voltage at which d0 turns from 0 to 1 in each segment of a transient.

    The pads' threshold comes from the count of zeros on the ramp, and the pins' from a line fitted
    to the pins against the pads just ahead of each edge, which averages out the other slicers' kickback."""
    try:
        data = measure.read_wrdata(path, ["v(dclk)", "v(o0)", "v(eqp)", "v(eqn)", "v(pad_p)", "v(pad_n)"])
    except measure.MeasureError as error:
        raise MismatchError(str(error)) from None
    time = data["time"]
    if time[-1] < stop_time() - 1e-12:
        raise MismatchError(f"{path} ends at {time[-1] * 1e9:.2f} ns, before {stop_time() * 1e9:.2f} ns")
    edges = measure.crossings(time, data["v(dclk)"], vdd / 2)
    pins = data["v(eqp)"] - data["v(eqn)"]
    pads = data["v(pad_p)"] - data["v(pad_n)"]
    results = []
    for segment in range(SEGMENTS):
        at, levels, decisions = [], [], []
        for index in range(first_edge(segment), first_edge(segment) + CYCLES):
            near = edges[np.abs(edges - edge_time(index)) < CLOCK / 4]
            if near.size != 1:
                raise MismatchError(f"{near.size} data clock edges near cycle {index}")
            at.append(near[0] - PIN_LEAD)
            levels.append(measure.sample(time, pads, [near[0] - PIN_LEAD])[0])
            decisions.append(int(measure.sample(time, data["v(o0)"], [near[0] + DECISION_DELAY])[0] > vdd / 2))
        levels = np.array(levels)
        try:
            pad_threshold = ramp_threshold(levels, decisions)
        except MismatchError as error:
            raise MismatchError(f"segment {segment}: {error}") from None
        slope, intercept = np.polyfit(levels, measure.sample(time, pins, at), 1)
        results.append(float(intercept + slope * pad_threshold))
    return results


def ramp_threshold(levels, decisions):
    """Level at which decisions on a rising ramp turn from 0 to 1, placed by the count of zeros.

    Near a large trim code the decisions scatter over a few millivolts, as the other slicers kick the
    pins back while d0 decides, so the count places the middle of that band. Only the ends of the ramp
    are held to one answer: its first quarter must be mostly zeros and its last quarter mostly ones."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size < 8 or levels.size != decisions.size or np.any(np.diff(levels) <= 0):
        raise MismatchError("a threshold ramp needs rising levels, one decision each")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == decisions.size:
        raise MismatchError(f"the slicer never flips over {levels[0] * 1e3:.1f} to {levels[-1] * 1e3:.1f} mV")
    quarter = levels.size // 4
    if decisions[:quarter].mean() > 0.25 or decisions[-quarter:].mean() < 0.75:
        raise MismatchError("slicer decisions do not follow a rising input (output inverted or the flip "
                            "outside the ramp)")
    return float((levels[zeros - 1] + levels[zeros]) / 2)


def trim_step(raised, lowered, code=TRIM_CODE):
    """Volts a trim step from the thresholds at +code and -code; a positive trim must raise the threshold."""
    step = (raised - lowered) / (2 * code)
    if not step > 0:
        raise MismatchError(f"trim {code:+d} gives {raised * 1e3:.2f} mV and {-code:+d} gives {lowered * 1e3:.2f} mV, "
                            "so a positive trim does not raise the threshold")
    return float(step)


def residual(offset, trim, step):
    """Offset left after a trim code, in the offset's unit."""
    return offset - trim * step


# plans

def coarse_plan():
    segments = [Segment("zero", 0, (-COARSE_SPAN, COARSE_SPAN))]
    for name, trim in (("raised", TRIM_CODE), ("lowered", -TRIM_CODE)):
        centre = trim * NOMINAL_STEP
        segments.append(Segment(name, trim, (centre - COARSE_SPAN, centre + COARSE_SPAN)))
    return Plan("coarse", 0, segments)


def fine_plan(coarse, thresholds):
    """Windows of two coarse ramp steps either side of each coarse threshold."""
    segments = []
    for segment, threshold in zip(coarse.segments, thresholds):
        step = (segment.pins[1] - segment.pins[0]) / CYCLES
        segments.append(Segment(segment.name, segment.trim, (threshold - 2 * step, threshold + 2 * step)))
    return Plan("fine", coarse.tap, segments)


def check_plan(trained_trim, cal_trim, slicer_zero, step):
    """Thresholds at the trims the logic left: the trained trim, the one left by the cal search, and trim 0 again.

    The pads move the pins through the main path alone at tap code 0. At the trained code the tap
    path's DC gain can come near zero, where no pad level reaches the slicer's threshold."""
    segments = []
    for name, trim in (("trained", trained_trim), ("cal", cal_trim), ("zero", 0)):
        centre = slicer_zero + trim * step
        segments.append(Segment(name, trim, (centre - CHECK_SPAN, centre + CHECK_SPAN)))
    return Plan("check", 0, segments)


# model

def sample_lane(offsets, slicer_zero, step):
    """The logic bench's analytic lane with this sample's equaliser offsets, slicer threshold and trim step.

    The four slicers take the threshold of d0, the one slicer measured."""
    lane = analytic.analytic_lane(trim_step_v=step)
    return dataclasses.replace(lane, eq_offset_v=np.asarray(offsets, dtype=float),
                               slicer_offset_v={name: slicer_zero for name in SLICERS},
                               description="analytic lane with a mismatch sample's offsets")


def cal_trim(trace):
    """d0's trim when the sequencer leaves offset calibration."""
    state = trace[:, logic.TRACE_COLUMNS.index("status")] & 0xF
    inside = np.nonzero(state == logic.STEPS["OFFSET"])[0]
    if inside.size == 0 or inside[-1] + 1 >= len(state):
        raise MismatchError("the training trace holds no whole offset calibration")
    return int(trace[inside[-1] + 1, logic.TRACE_COLUMNS.index("trim_d0")])


def main():
    env = {"corner": os.environ["SIGNOFF_CORNER"], "netlist": os.environ["SIGNOFF_NETLIST"],
           "header": os.environ["SIGNOFF_HEADER"]}
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    folder = Path(os.environ["SIGNOFF_DIR"])
    trims = static_trims(os.environ["SIGNOFF_PROCESS"])
    begin = spice.cpu_seconds()
    print(f"mismatch run at {env['corner']}, seed {seed or 'none'}, static trims {trims}", flush=True)

    # Measure the offsets and the coarse thresholds at tap code 0
    coarse = coarse_plan()
    zeros = np.zeros(len(TAP_CODES))
    guess = np.full(len(TAP_CODES), NOMINAL_GAIN)
    log = spice.run(deck(env, vdd, trims, coarse, zeros, guess, offsets_all=True), folder, coarse.name)
    guard = read_guard(log)
    offsets = read_offsets(log)
    coarse_thresholds = segment_thresholds(folder / f"{coarse.name}.dat", vdd)
    print(f"  equaliser offset with cal {offsets['cal'].min() * 1e3:+.2f} to {offsets['cal'].max() * 1e3:+.2f} mV "
          f"over the tap codes, {offsets['cal'][CAL_TAP] * 1e3:+.3f} mV at code {CAL_TAP}; cal against data mode "
          f"{np.abs(offsets['cal'] - offsets['data']).max() * 1e6:.1f} uV at most; DC gain "
          f"{offsets['gain'][0]:.3f} (code 0) to {offsets['gain'][-1]:.3f} (code 31)", flush=True)
    print("  coarse thresholds at the slicer pins " + ", ".join(
        f"{segment.name} {value * 1e3:+.2f} mV" for segment, value in zip(coarse.segments, coarse_thresholds)),
        flush=True)

    # Refine the slicer's thresholds
    fine = fine_plan(coarse, coarse_thresholds)
    log = spice.run(deck(env, vdd, trims, fine, offsets["data"], offsets["gain"]), folder, fine.name)
    check_guard(guard, read_guard(log), fine.name)
    slicer_zero, raised, lowered = segment_thresholds(folder / f"{fine.name}.dat", vdd)
    step = trim_step(raised, lowered)
    print(f"  slicer d0 threshold {slicer_zero * 1e3:+.3f} mV at trim 0, {raised * 1e3:+.2f} mV at +{TRIM_CODE} and "
          f"{lowered * 1e3:+.2f} mV at -{TRIM_CODE}, so {step * 1e3:.4f} mV a step", flush=True)
    spent = spice.cpu_seconds() - begin
    print(f"  transistor measurement {spent:.1f} CPU s", flush=True)

    # Train the logic on the model with this sample's offsets
    rx = training.open_logic(log=lambda text: print(f"  {text}", flush=True))
    lane = sample_lane(offsets["cal"], slicer_zero, step)
    result = training.train(rx, lane, trims, log=lambda text: print(f"  {text}", flush=True),
                            seed=MODEL_SEED + seed)
    if not result.done:
        raise MismatchError(f"training on the model ended {result.outcome} ({result.fail_name})")
    tap, trained = int(result.tap), int(result.trims["d0"])
    searched = cal_trim(result.trace)
    offset_cal = offsets["cal"][CAL_TAP] - slicer_zero
    offset_trained = offsets["cal"][tap] - slicer_zero
    model_residual = residual(offset_trained, trained, step)
    print(f"  model: cal search left d0 at trim {searched:+d} at tap {CAL_TAP} (offset {offset_cal * 1e3:+.2f} mV, "
          f"{residual(offset_cal, searched, step) * 1e3:+.2f} mV left); trained tap {tap}, d0 re-centred at trim "
          f"{trained:+d} (offset {offset_trained * 1e3:+.2f} mV, {model_residual * 1e3:+.2f} mV left)", flush=True)
    mark = spice.cpu_seconds()

    # Check the trims the logic left on the transistors
    check = check_plan(trained, searched, slicer_zero, step)
    log = spice.run(deck(env, vdd, trims, check, offsets["data"], offsets["gain"]), folder, check.name)
    check_guard(guard, read_guard(log), check.name)
    at_trained, at_searched, at_zero = segment_thresholds(folder / f"{check.name}.dat", vdd)
    transistor_residual = offsets["data"][tap] - at_trained
    transistor_cal = offsets["cal"][CAL_TAP] - at_searched
    print(f"  transistors: d0 threshold {at_trained * 1e3:+.3f} mV at trim {trained:+d} against the equaliser's "
          f"{offsets['data'][tap] * 1e3:+.3f} mV at tap {tap}, so {transistor_residual * 1e3:+.2f} mV left; "
          f"{at_searched * 1e3:+.3f} mV at trim {searched:+d} against {offsets['cal'][CAL_TAP] * 1e3:+.3f} mV "
          f"with cal at tap {CAL_TAP}, so {transistor_cal * 1e3:+.2f} mV left; trim 0 again "
          f"{(at_zero - slicer_zero) * 1e3:+.3f} mV from the fine pass", flush=True)
    total = spice.cpu_seconds() - begin
    print(f"  check {spice.cpu_seconds() - mark:.1f} CPU s, {total:.1f} CPU s in all", flush=True)

    figures = {
        "offset_cal_mv": offset_cal * 1e3,
        "offset_trained_mv": offset_trained * 1e3,
        "trim_step_mv": step * 1e3,
        "cal_trim": searched,
        "trained_tap": tap,
        "trained_trim": trained,
        "residual_mv": model_residual * 1e3,
        "residual_transistor_mv": transistor_residual * 1e3,
        "residual_cal_mv": residual(offset_cal, searched, step) * 1e3,
        "residual_cal_transistor_mv": transistor_cal * 1e3,
        "slicer_repeat_mv": (at_zero - slicer_zero) * 1e3,
        "cal_data_difference_uv": float(np.abs(offsets["cal"] - offsets["data"]).max()) * 1e6,
        "common_mode_span_mv": float(np.ptp(offsets["common"])) * 1e3,
        "gain_tap0": offsets["gain"][0],
        "gain_tap31": offsets["gain"][-1],
        "gain_trained": offsets["gain"][tap],
        "cpu_seconds": total,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MismatchError, spice.SimulationError, logic.HarnessError, training.TrainingError) as error:
        print(f"mismatch run: {error}", flush=True)
        sys.exit(1)
