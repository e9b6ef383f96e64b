#!/usr/bin/env python3
"""Lane bench at one corner"""
import argparse
import os
import re
import sys
from pathlib import Path

# Hold numpy's maths library to one thread before it loads, as the bench has one core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import transmitter  # noqa: E402
from harness import logic  # noqa: E402
from lane import characterise, codes, measure, spice, training  # noqa: E402
from lane.spice import time_pwl  # noqa: E402
# The bench clocks and the transmitter share one time origin, so the timing constants come from one place.
from lane.characterise import (CLOCK, IREF, START, UI, bench_supply, connect, includes, iref_source,  # noqa: E402
                               tie_nets, timed_clock_sources)
from lane.trims import static_trims  # noqa: E402
from model import lane as lanemodel  # noqa: E402
from model import lock  # noqa: E402
from model import peak_distortion as pda  # noqa: E402

SEED = 0x5A
# Reset is released at bit 8 and the divider's first word clock follows near bit 15.
STARTUP_BITS = 16
# Word clock edges fall 15.4 to 15.8 bits after each 16-bit boundary at every corner, so the first
# edge after bit 40 carries bits 16 to 31, with 8 bits of room for a later or earlier word clock.
LATENCY_BITS = 24
WORD_BITS = 16
COMPARED_WORDS = 16
# Any span of 16 word periods holds 16 word clock edges, and the word window ends 0.2 ns before the stop.
LANE_BITS = STARTUP_BITS + LATENCY_BITS + COMPARED_WORDS * WORD_BITS + 3
PRBS_PERIOD = 127
# The step cap stays under the slicer's aperture at its fastest corner (33.5 ps at ff_cold), so no
# step can cross a slicer clock edge whole. A 150 ps cap took more iterations than 50 ps, because
# its steps ran over clock edges and were rejected, and it moved slicer clock edges by up to 19 ps.
LANE_TMAX = 30e-12
# Bypass skips the evaluation of a device whose terminal voltages have not moved. It cut the
# transient by a fifth at tt and by 8 % at ff_cold, with the same data words, the eye within
# 1.1 mV and the energy within 1.3 %.
# reltol=2e-3 under the 30 ps cap took a 25 ns run at tt from 5956 to 4786 iterations, and its
# rejected time points from 287 to 19; the whole bench read no bit wrong at any corner, with the eye
# 1.9 to 3.7 mV lower and a third less CPU time. Looser settings under the old 50 ps cap (chgtol=1e-13, or
# reltol=2e-3 with trtol=10) let the step reach that cap straight across a slicer clock edge at
# ff_cold, where the StrongARMs resolved against 70 to 100 mV at their input, so 19 to 44 of 256
# bits were wrong with an open eye, and Newton took up to 15 iterations a point.
LANE_OPTIONS = "klu bypass=1 reltol=2e-3"
# The channel is a linear network, so its operating point needs no start. Under KLU each nodeset
# costs a search of every matrix column in every fixed-point iteration of the operating point.
UNSET_NODES = re.compile(r"^xchannel\.")
LANE_VECTORS = (
    ["v(txp)", "v(txn)", "v(pad_p)", "v(pad_n)", "v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.dclk)", "v(xlane.dclkb)",
     "v(xlane.eclk)", "v(xlane.eclkb)", "v(vdd_die)", "v(vss_die)", "i(vbench)", "v(word_clk)"]
    + [f"v({s}w{i})" for s in ("d0", "d1", "e0", "e1") for i in range(8)]
)
OP_RAW = "op.raw"
AGGRESSOR_START = 2e-9
AGGRESSOR_PERIOD = 10e-9
AGGRESSOR_MEAN = (20e-3 * 0.5e-9 / 2 + 20e-3 * 1e-12) / AGGRESSOR_PERIOD
# supply ripple budget at the die from the design review (DR4), printed, not a row
RIPPLE_BUDGET_MVPP = 20.0


# bench pieces

def reset_source(vdd, release):
    return [
        f"Vrst rst_src 0 PWL(0 {vdd} {release:.4e} {vdd} {release + 60e-12:.4e} 0)",
        "Rrst rst_src rst 50",
    ]


def lane_pins(codeset):
    """Static pin levels of the lane top for one set of codes."""
    groups = {
        "eq": [("cal", 0), ("calstep", 0), ("calneg", 0)]
        + [(f"tap{4 - i}", b) for i, b in enumerate(codes.bits(codeset["tap"], 5))]
        + [(f"delay{3 - i}", b) for i, b in enumerate(codes.bits(codeset["delay"], 4))]
        + [(f"degen{2 - i}", b) for i, b in enumerate(codes.bits(codeset["degen"], 3))]
        + [(f"gain{5 - i}", b) for i, b in enumerate(codes.bits(codeset.get("gain", codes.GAIN_RESET), 6))],
        "pi": [(f"dcode{5 - i}", b) for i, b in enumerate(codes.bits(codes.gray(codeset["phase"]), 6))]
        + [(f"ecode{5 - i}", b) for i, b in enumerate(codes.bits(codes.gray((codeset["phase"] + 16) % 64), 6))]
        + [(f"band{1 - i}", b) for i, b in enumerate(codes.bits(codeset["band"], 2))],
    }
    for slicer in ("d0", "d1", "e0", "e1"):
        word = codes.trim_word(codeset["trim"][slicer])
        groups[slicer] = [(f"{slicer}trim{6 - i}", b) for i, b in enumerate(word)]
    return groups


LANE_PORTS = (
    "pad_p pad_n cki_p cki_n ckq_p ckq_n rst iref_eq iref_pid iref_pie "
    "cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0 "
    "gain5 gain4 gain3 gain2 gain1 gain0 "
    + " ".join(f"{s}trim{i}" for s in ("d0", "d1", "e0", "e1") for i in range(6, -1, -1))
    + " " + " ".join(f"dcode{i}" for i in range(5, -1, -1))
    + " " + " ".join(f"ecode{i}" for i in range(5, -1, -1))
    + " band1 band0 word_clk "
    + " ".join(f"{s}w{i}" for s in ("d0", "d1", "e0", "e1") for i in range(7, -1, -1))
    + " vdd_die vss_die"
)


# lane run

def lane_sources(vdd, bits):
    """Transmitter and clocks of the lane run as B sources of time.

    A PWL or PULSE source sets a breakpoint at every corner, and ngspice cuts the step to a tenth
    after each, which took half the lane's time points. The B sources give the same waveforms
    without breakpoints, and the step control follows the circuit's own edges."""
    stop = START + (len(bits) + 2) * UI
    times, differential = transmitter.differential_waveform(bits, start=START)
    lines = time_pwl("Btxp", "txp_src", times, differential / 2)
    lines += time_pwl("Btxn", "txn_src", times, -differential / 2)
    lines += ["Rtxp txp_src txp 50", "Rtxn txn_src txn 50", "xchannel txp txn pad_p pad_n channel"]
    lines += timed_clock_sources(vdd, stop)
    return lines


def lane_circuit(env, vdd, codeset, bits):
    """The lane with its bench, without analysis lines."""
    lines = [f"* receive lane, PRBS7, corner {env['corner']}"] + includes(env)
    lines.append(f".include {ROOT / 'lane/rx_lane.sp'}")
    lines += bench_supply(vdd)
    lines += [f"xagg vdd_die vss_die aggressor start={AGGRESSOR_START:.4e}"]
    lines += lane_sources(vdd, bits)
    lines += reset_source(vdd, START + 4 * CLOCK)
    for node in ("iref_eq", "iref_pid", "iref_pie"):
        lines += iref_source(node)
    ties, nets = tie_nets(lane_pins(codeset))
    lines += ties
    lines.append(f"xlane {connect(LANE_PORTS, nets)} rx_lane")
    return lines


def operating_point_deck(env, vdd, codeset, bits):
    """The lane's operating point with the sparse solver, written as an ASCII raw file.

    Newton's method from zero fails on the lane at every corner run so far, so the search goes
    straight to gmin stepping (then source stepping), which ends at the same point and saves the
    hundred iterations of the failed first attempt."""
    lines = lane_circuit(env, vdd, codeset, bits)
    lines += [".option noopiter", ".control", "op", "set filetype=ascii", f"write {OP_RAW} all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_deck(env, vdd, codeset, bits, stop, start_point):
    """The lane's transient under KLU, started from the operating point of the sparse run.

    KLU solves the lane's matrix about three times faster than the sparse solver, but its own
    operating-point search from nothing leaves flops in other states or meets an out-of-range
    error at some corners, and it once fell back to a transient that left the 100 nF coupling
    capacitors uncharged. Every node outside the channel is set to the sparse run's
    solution, from which KLU's Newton iteration converges in 50 to 70 iterations without stepping."""
    lines = lane_circuit(env, vdd, codeset, bits)
    lines += spice.nodesets({node: value for node, value in start_point.items() if not UNSET_NODES.match(node)})
    vectors = " ".join(LANE_VECTORS)
    lines += [
        f".option {LANE_OPTIONS}",
        ".control",
        f"save {vectors}",
        f"tran 10p {stop:.4e} 0 {LANE_TMAX:.1e}",
        "rusage totiter traniter tranpoints accept rejected trantime",
        f"wrdata lane.dat {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lane_figures(data, bits, vdd, lane, tap, aggressor_mean, aperture=0.0):
    time = data["time"]
    stop = time[-1]
    # Compare only words whose bits were all sent after the start-up bits.
    compare_from = START + (STARTUP_BITS + LATENCY_BITS) * UI

    # words at the word clock
    buses = [[data[f"v({s}w{i})"] for i in range(8)] for s in ("d0", "d1", "e0", "e1")]
    edges, words = measure.words_at(time, data["v(word_clk)"], buses, vdd / 2, compare_from, stop - 0.2e-9)
    received, edge_bits = [], []
    for d0, d1, e0, e1 in words:
        for i in range(8):
            received += [d0[i], d1[i]]
            edge_bits += [e0[i], e1[i]]
    offset, errors = measure.align(received, bits, len(bits) - len(received))
    print(f"  {len(words)} words, {len(received)} bits, aligned at sent bit {offset}")

    # edge order
    edge_errors = 0
    for i in range(len(received) - 1):
        if received[i] == received[i + 1] and edge_bits[i] != received[i]:
            edge_errors += 1

    # eye at the slicers' sampling instants
    # A StrongARM decides one aperture after its clock crosses mid-supply, so the eye is read there,
    # with the aperture that the corner's slicer run measured.
    window = (compare_from, edges[-1])
    instants = sampling_instants(time, data["v(xlane.dclk)"], data["v(xlane.dclkb)"], vdd, window, aperture)
    eq = data["v(xlane.eqp)"] - data["v(xlane.eqn)"]
    values = measure.sample(time, eq, instants)
    index = np.round((instants - START) / UI).astype(int)
    shift, sign_errors = best_shift(values, bits, index)
    sampled_bits = np.array([bits[i - shift] for i in index])
    height = measure.eye_height(values, sampled_bits)
    width = measure.eye_width(time, eq, instants, sampled_bits, UI, 2e-12)

    # model on the same bits at the same instants
    launches = START + UI * np.arange(len(bits))
    symbols = 2 * np.asarray(bits) - 1
    model_values = lane.response(tap, launches, symbols, instants)
    model_height = measure.eye_height(model_values, sampled_bits)

    # zero crossings against the model's, by the run before each transition
    grid = np.arange(window[0], window[1], 1e-12)
    model_wave = lane.response(tap, launches, symbols, grid)
    lane_wave = np.interp(grid, time, eq)
    time_axis, main, tap_path = lane.path_pulses(tap)
    centre, _ = pda.path_eye_centre(time_axis, main, tap_path, UI, lambda m, t: lane.output(tap, m, t))
    medians, worst = measure.crossing_offsets(grid, lane_wave, model_wave, bits, launches, centre - UI / 2, UI)
    print("  zero crossings, transistor less model, median by the run before: "
          + ", ".join(f"{run}{'+' if run == measure.RUN_GROUPS else ''} bits {value * 1e12:+.1f} ps ({count})"
                      for run, (value, count) in medians.items()))

    # edge sampling instants against both outputs' crossings
    edge_instants = sampling_instants(time, data["v(xlane.eclk)"], data["v(xlane.eclkb)"], vdd, window, aperture)
    lane_crossings = np.concatenate([measure.crossings(grid, lane_wave, 0.0, True),
                                     measure.crossings(grid, lane_wave, 0.0, False)])
    model_crossings = np.concatenate([measure.crossings(grid, model_wave, 0.0, True),
                                      measure.crossings(grid, model_wave, 0.0, False)])
    edge_to_lane = measure.instants_from_crossings(edge_instants, lane_crossings, UI)
    edge_to_model = measure.instants_from_crossings(edge_instants, model_crossings, UI)
    print(f"  edge slicers sample a median {edge_to_lane * 1e12:+.1f} ps from the transistor output's crossings and "
          f"{edge_to_model * 1e12:+.1f} ps from the model's", flush=True)

    # eye traces for the plot
    offsets = np.arange(-UI, UI, 2e-12)
    traces = np.array([measure.sample(time, eq, np.clip(edge + offsets, time[0], time[-1])) for edge in instants])
    np.savez_compressed(Path(os.environ.get("SIGNOFF_DIR", ".")) / "eye.npz", offsets=offsets, traces=traces,
                        bits=sampled_bits, height=height, width=width)

    # pad, launch, supply
    pad = data["v(pad_p)"] - data["v(pad_n)"]
    # whole PRBS7 periods, so that the window adds only the pattern's own one bit in 127
    pad_mean = measure.mean_over_periods(time, pad, window[0], window[1], PRBS_PERIOD * UI)
    launch_values = measure.sample(time, data["v(txp)"] - data["v(txn)"], launches[launches < stop - UI] + UI * 0.9)
    high, low = measure.settled_levels(launch_values, bits[:len(launch_values)], 5)
    swing = float(np.median(high) - np.median(low))
    ripple = measure.peak_to_peak(time, data["v(vdd_die)"] - data["v(vss_die)"], window[0], window[1])
    periods = np.floor((window[1] - window[0]) / AGGRESSOR_PERIOD)
    energy_from = AGGRESSOR_START + np.ceil((window[0] - AGGRESSOR_START) / AGGRESSOR_PERIOD) * AGGRESSOR_PERIOD
    supply = -measure.mean_in(time, data["i(vbench)"], energy_from, energy_from + periods * AGGRESSOR_PERIOD)
    power = (supply - aggressor_mean) * vdd + 3 * IREF * vdd
    return {
        "bit_errors": errors,
        "bits_compared": len(received),
        "first_compared_bit": offset,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "energy_pj_per_bit": power * UI * 1e12,
        "model_eye_height_mv": model_height * 1e3,
        "eye_height_error_pct": abs(model_height - height) / height * 100 if height > 0 else None,
        "model_crossing_offset_ps": medians[worst][0] * 1e12,
        "edge_to_crossing_ps": edge_to_lane * 1e12,
        "model_edge_to_crossing_ps": edge_to_model * 1e12,
        "edge_order_errors": edge_errors,
        "eye_sign_errors": sign_errors,
        "pad_mean_mv": pad_mean * 1e3,
        "launch_swing_mvppd": swing * 1e3,
        "supply_ripple_mvpp": ripple * 1e3,
        "lane_power_mw": power * 1e3,
        "received": received,
        "edge_bits": edge_bits,
    }


def sampling_instants(time, clock, clock_bar, vdd, window, aperture):
    """Rising mid-supply crossings of both slicer clocks inside the window, each one aperture later."""
    edges = np.sort(np.concatenate([
        measure.crossings(time, clock, vdd / 2),
        measure.crossings(time, clock_bar, vdd / 2),
    ]))
    edges = edges[(edges > window[0]) & (edges < window[1])]
    if edges.size == 0:
        raise measure.MeasureError("no slicer clock edge inside the compared window")
    return edges + aperture


def best_shift(values, bits, index, span=16):
    """Bit shift that best matches the signs of the sampled values."""
    best = None
    for shift in range(0, span + 1):
        sent = np.array([bits[i - shift] if 0 <= i - shift < len(bits) else -1 for i in index])
        errors = int(np.count_nonzero((values > 0).astype(int) != sent))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


def corner_env(args):
    env = {
        "corner": os.environ.get("SIGNOFF_CORNER", args.corner),
        "process": os.environ.get("SIGNOFF_PROCESS", args.process),
        "vdd": float(os.environ.get("SIGNOFF_VDD", args.vdd or 0)),
        "header": os.environ.get("SIGNOFF_HEADER", args.header),
        "netlist": os.environ.get("SIGNOFF_NETLIST", args.netlist),
        "folder": os.environ.get("SIGNOFF_DIR", args.folder),
    }
    missing = [key for key, value in env.items() if not value]
    if missing:
        raise SystemExit(f"lane bench: missing {', '.join(missing)} (run under signoff or give the options)")
    return env


def model_figures(rx, lane, result, trims):
    """Model bench figures: training, lock from 16 phases at +-200 ppm, margin and eye."""
    codes_left = training.result_codes(result, trims)
    if not result.done:
        print(f"training did not end done, so the loop runs at the codes it left: {training.describe(codes_left)}")
    print(f"lock sweep from {training.LOCK_PHASES} phases at {', '.join(f'{ppm:+.0f}' for ppm in training.LOCK_PPMS)} "
          f"ppm, {lock.RUN_TIME * 1e6:.0f} us a run, at {training.describe(codes_left)}", flush=True)
    runs = training.lock_sweep(rx, lane, codes_left)
    training.baseline_wander(lane, codes_left)
    worst = max(runs, key=lambda run: run["lock_time_s"])
    print(f"worst lock {worst['lock_time_s'] * 1e6:.2f} us at {worst['ppm']:+.0f} ppm from {worst['start_ui']:.4f} UI "
          f"over {len(runs)} runs")
    margin = training.timing_margin(lane, codes_left, runs)
    return {
        "training_passed": int(result.done and result.prbs_errors == 0 and result.prbs_words > 0),
        "lock_time_us": worst["lock_time_s"] * 1e6,
        "timing_margin_ui": margin["timing_margin_ui"],
        "eye_height_mv": margin["eye_height_mv"],
        "centre_offset_ui": margin["centre_offset_ui"],
    }


def vote_balance(figures, lane, codeset):
    """The logic's own phase detector on the transistor words and on the model's at the same codes (RR3)."""
    data, edge = training.transistor_words(figures.pop("received"), figures.pop("edge_bits"))
    early, late = logic.votes(data, edge)
    model_data, model_edge = training.model_words(lane, codeset)
    model_early, model_late = logic.votes(model_data, model_edge)
    transistor, model = training.balance(early, late), training.balance(model_early, model_late)
    print(f"phase detector votes: transistor lane {early} early and {late} late over {len(data)} words "
          f"(balance {transistor if transistor is None else f'{transistor:+.2f}'}), model {model_early} early and "
          f"{model_late} late over {len(model_data)} words (balance {model if model is None else f'{model:+.2f}'})")
    figures["vote_balance"] = transistor
    figures["model_vote_balance"] = model


def print_cpu(stages):
    previous = 0.0
    for stage, total in stages.items():
        print(f"cpu {stage}: {total - previous:.1f} s")
        previous = total
    print(f"cpu_seconds = {previous:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=("model", "lane"), default="lane",
                        help="model: train and judge the model; lane: train, then run the transistor lane")
    parser.add_argument("--corner")
    parser.add_argument("--process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    args = parser.parse_args()
    env = corner_env(args)
    vdd = env["vdd"]
    folder = Path(env["folder"])
    trims = static_trims(env["process"])
    print(f"{args.stage} bench at {env['corner']} ({env['process']}, {vdd} V), static trims {trims}", flush=True)

    # find the gain code on the cal path's steps, then characterise the blocks at it
    stages = {}
    found = {}
    rx = training.open_logic()
    sweep = characterise.gain_sweep(env, vdd, trims, folder)
    trims = dict(trims, gain=training.pick_gain(rx, training.gain_lane(sweep, f"gain sweep at {env['corner']}")))
    stages["gain sweep"] = spice.cpu_seconds()
    parameters = characterise.characterise(env, vdd, trims, folder, found)
    lane = lanemodel.LaneModel(**parameters, cal_step_v=sweep["steps"], gain_reference=trims["gain"])
    print(f"model characterised at gain code {trims['gain']}, which the training holds", flush=True)
    print(f"model loop latency {lane.latency_words} words, from {found['loop_latency_s'] * 1e9:.2f} ns measured",
          flush=True)
    stages["characterisation"] = spice.cpu_seconds()

    # train the logic on the model
    print("train the logic on the model (PRBS7, 0 ppm)", flush=True)
    result = training.train(rx, lane, trims)
    stages["training"] = spice.cpu_seconds()

    if args.stage == "model":
        figures = model_figures(rx, lane, result, trims)
        stages["lock and margin"] = spice.cpu_seconds()
        print_cpu(stages)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    try:
        codeset = training.trained_codes(result, trims)
    except training.TrainingError as error:
        print(f"lane bench: {error}")
        return 1
    print(f"lane codes from training on the model: {training.describe(codeset)}", flush=True)
    bits = transmitter.prbs7(LANE_BITS, SEED)
    stop = START + LANE_BITS * UI
    print(f"run the transistor lane, {LANE_BITS} bits", flush=True)
    print("solve the lane's operating point (sparse solver)", flush=True)
    spice.run(operating_point_deck(env, vdd, codeset, bits), folder, "op")
    start_point = spice.read_operating_point(folder / OP_RAW)
    print(f"  {len(start_point)} node voltages", flush=True)
    stages["operating point"] = spice.cpu_seconds()
    log = spice.run(lane_deck(env, vdd, codeset, bits, stop, start_point), folder, "lane")
    stages["transient"] = spice.cpu_seconds()
    counts = dict(re.findall(r"^(Transient timepoints|Transient iterations|Rejected timepoints) = (\d+)", log, re.M))
    if counts:
        print("  " + ", ".join(f"{value} {name.lower()}" for name, value in counts.items()), flush=True)
    data = measure.read_wrdata(folder / "lane.dat", LANE_VECTORS)
    print(f"eye read {found['aperture_s'] * 1e12:.1f} ps after each slicer clock edge, the slicer's aperture",
          flush=True)
    figures = lane_figures(data, bits, vdd, lane, codeset["tap"], AGGRESSOR_MEAN, found["aperture_s"])
    vote_balance(figures, lane, codeset)
    stages["measurement"] = spice.cpu_seconds()
    print_cpu(stages)

    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    ripple = figures["supply_ripple_mvpp"]
    verdict = "within" if ripple <= RIPPLE_BUDGET_MVPP else "over"
    print(f"supply ripple at the die {ripple:.1f} mVpp, {verdict} the {RIPPLE_BUDGET_MVPP:.0f} mVpp budget (DR4)")
    failures = []
    if abs(figures["pad_mean_mv"]) > 5:
        failures.append(f"mean differential voltage at the pad {figures['pad_mean_mv']:.2f} mV, over 5 mV")
    if abs(figures["launch_swing_mvppd"] - 800) > 80:
        failures.append(f"launched swing {figures['launch_swing_mvppd']:.0f} mVppd, not 800 mVppd within 10%")
    if figures["bits_compared"] < COMPARED_WORDS * WORD_BITS:
        failures.append(f"{figures['bits_compared']} bits compared, under {COMPARED_WORDS} whole words")
    if figures["first_compared_bit"] < STARTUP_BITS:
        failures.append(f"compared bits start at bit {figures['first_compared_bit']}, inside the start-up")
    if figures["edge_order_errors"]:
        failures.append(f"{figures['edge_order_errors']} edge bits differ from the equal data bits around them")
    for failure in failures:
        print(f"lane bench: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
