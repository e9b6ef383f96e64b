#!/usr/bin/env python3
"""Interpolator quadrant crossings with divider and deserializers"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import quadrant_check as check  # noqa: E402
from handoff import read_header  # noqa: E402
from handoff_timing import prbs7  # noqa: E402
from lane import codes, measure, spice  # noqa: E402
from lane.characterise import CLOCK, IREF, START, timed_clock_sources  # noqa: E402
from lane.spice import time_pwl  # noqa: E402
from lane.trims import static_trims  # noqa: E402

WORD = check.WORD_PERIODS * CLOCK
RESET_RELEASE = START + 4 * CLOCK
LOGIC_RELEASE = RESET_RELEASE + CLOCK
# Start codes, each two steps below a quadrant boundary (15 to 16, 31 to 32, 47 to 48, 63 to 0)
BOUNDARY_STARTS = (14, 30, 46, 62)
STEPS = 4
# The word at the second word clock edge holds bits sampled during start-up, before the divider's reset ended,
# and once failed to match, so words are compared from the third edge on. That word's bits all precede the first step.
FIRST_WORD = 2
# The alignment run stops once the first word clock edge has passed.
ALIGN_STOP = RESET_RELEASE + 8 * CLOCK
# A new code moves the output about this long after the word clock edge that registers it.
CODE_EFFECT = 3e-9
# Slicer decisions trail the clock crossing by about this much at every corner.
APERTURE = 50e-12
DATA_SEED = 0x5A
DATA_COMMON = 1.35
DATA_SWING = 0.05
DATA_EDGE = 100e-12
CODE_EDGE = 100e-12
# Code routes from the logic, unequal so that the bits reach the interpolator skewed
CODE_ROUTES = (25e-15, 10e-15, 30e-15, 15e-15, 35e-15, 20e-15)
TMAX = 25e-12
STEP_MIN = 8e-12
STEP_MAX = 32e-12
LATENCY_TOLERANCE = 10e-12
RETURN_TOLERANCE = 3e-12
# Code changes must stay this far from a word clock edge, so that the logic's flops take them cleanly.
CHANGE_MARGIN = 2e-9
VECTORS = (["v(dclk)", "v(dclkb)", "v(xdiv.clk_local)", "v(word_clk)", "v(load)", "v(xpi.clk_reg)"]
           + [f"v(code{bit})" for bit in range(5, -1, -1)]
           + [f"v({stream}w{bit})" for stream in ("d0", "d1") for bit in range(8)])
DATA = "quadrant.dat"
CLOCK_NETS = {"dclk": "v(dclk)", "dclkb": "v(dclkb)", "divider_clk": "v(xdiv.clk_local)"}


class BenchError(RuntimeError):
    pass


# stimulus

def neighbourhood(start):
    """Code of each word: the start, four steps up, four down, and one more word at the start."""
    up = [(start + step) % 64 for step in range(1, STEPS + 1)]
    down = [(start + step) % 64 for step in range(STEPS - 1, -1, -1)]
    return [start] + up + down + [start]


def climb(start=0):
    """Code of each word: once round the circle upwards, once downwards, and one more word at the start."""
    up = [(start + step) % 64 for step in range(1, 65)]
    down = [(start - step) % 64 for step in range(1, 65)]
    return [start] + up + down + [start]


def code_offsets(sequence):
    """Codes of the sequence counted from its first, unwrapped across 63 to 0."""
    moves = [(later - earlier + 32) % 64 - 32 for earlier, later in zip(sequence[:-1], sequence[1:])]
    return np.concatenate([[0], np.cumsum(moves)]).astype(int)


def change_times(first_word_edge, count):
    """Times at which the logic's next code changes, half a word before the edge that takes it."""
    return [first_word_edge + (index - 0.5) * WORD for index in range(1, count)]


def sampling_instants(even_phase, odd_phase, stop, first_word_edge=None, sequence=(0,)):
    """Expected decision times of the even and odd data slicers, merged in time order.

    Each code moves the phase by a 64th of a period from CODE_EFFECT after the word clock edge that
    takes it, as a transmitter whose frequency the loop follows would place its bits."""
    offsets = code_offsets(list(sequence))
    times = []
    edge = START
    while edge < stop:
        shift = 0.0
        if first_word_edge is not None:
            index = int(np.floor((edge - first_word_edge - CODE_EFFECT) / WORD))
            shift = offsets[min(max(index, 0), len(offsets) - 1)] * CLOCK / 64
        times += [edge + even_phase + shift + APERTURE, edge + odd_phase + shift + APERTURE]
        edge += CLOCK
    return np.sort(np.array(times))


def data_waveform(bits, instants):
    """Differential level of each bit, changing halfway between the decisions that sample it."""
    middles = (instants[:-1] + instants[1:]) / 2
    times, levels = [0.0], [DATA_SWING * (2 * bits[0] - 1)]
    for index in range(1, min(len(bits), len(instants))):
        if bits[index] != bits[index - 1]:
            centre = middles[index - 1]
            times += [centre - DATA_EDGE / 2, centre + DATA_EDGE / 2]
            levels += [DATA_SWING * (2 * bits[index - 1] - 1), DATA_SWING * (2 * bits[index] - 1)]
    return times, levels


def code_sources(vdd, sequence, changes):
    """The logic's next code on each flop's D pin, Gray coded."""
    lines = []
    for bit in range(5, -1, -1):
        levels = [vdd * ((codes.gray(code) >> bit) & 1) for code in sequence]
        times, values = [0.0], [levels[0]]
        for index in range(1, len(sequence)):
            if levels[index] != levels[index - 1]:
                times += [changes[index - 1], changes[index - 1] + CODE_EDGE]
                values += [levels[index - 1], levels[index]]
        lines += time_pwl(f"Bnext{bit}", f"next{bit}_src", times, values)
        lines.append(f"Rnext{bit} next{bit}_src next{bit} 50")
    return lines


def deck(header, vdd, band, sequence, changes, instants, bits, stop, corner):
    lines = [f"* interpolator quadrant crossing, corner {corner}, codes {' '.join(str(code) for code in sequence)}",
             f".include {header}",
             f".include {spice.STDCELLS}"]
    lines += [f".include {ROOT / 'blocks' / name}.sp" for name in
              ("phase_interpolator", "clock_divider", "deserializer", "retimer", "slicer")]

    # feed supply, bias and clocks
    lines += [f"Vbench vdd 0 {vdd}",
              f"Iref vdd iref {IREF}", "Rref vdd iref 1meg", "Cref vdd iref 1p"]
    lines += timed_clock_sources(vdd, stop)

    # release the resets
    lines += [f"Vrst rst_src 0 PWL(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 60e-12:.4e} 0)",
              "Rrst rst_src rst 50",
              f"Vlogic_rst logic_rst_src 0 PWL(0 0 {LOGIC_RELEASE:.4e} 0 {LOGIC_RELEASE + 60e-12:.4e} {vdd})",
              "Rlogic_rst logic_rst_src logic_rst_n 50"]

    # tie the static pins
    lines.append("xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1")
    band_pins = " ".join("tie_hi" if bit else "tie_lo" for bit in codes.bits(band, 2))
    trim = " ".join(["tie_lo"] * 7)

    # register the code on word_clk
    lines += ["Cw_word_clk word_clk 0 30f",
              "xword_tree word_clk 0 0 vdd vdd logic_clk sky130_fd_sc_hd__clkbuf_4",
              "Cw_logic_clk logic_clk 0 15f"]
    lines += code_sources(vdd, sequence, changes)
    start_gray = codes.gray(sequence[0])
    for bit, route in zip(range(5, -1, -1), CODE_ROUTES):
        if (start_gray >> bit) & 1:
            lines.append(f"xcode{bit} logic_clk next{bit} logic_rst_n 0 0 vdd vdd code{bit}_q sky130_fd_sc_hd__dfstp_1")
        else:
            lines.append(f"xcode{bit} logic_clk next{bit} logic_rst_n 0 0 vdd vdd code{bit}_q sky130_fd_sc_hd__dfrtp_1")
        lines += [f"Rroute{bit} code{bit}_q code{bit} 150", f"Cw_code{bit} code{bit} 0 {route * 1e15:.0f}f"]

    # load the data interpolator
    lines.append("xpi cki_p cki_n ckq_p ckq_n code5 code4 code3 code2 code1 code0 "
                 f"{band_pins} dclk dclkb iref vdd 0 phase_interpolator")
    lines += ["Cw_dclk dclk 0 40f", "Cw_dclkb dclkb 0 20f"]

    # send serial data to the slicers
    times, levels = data_waveform(bits, instants)
    lines += time_pwl("Beqp", "eqp_src", times, [DATA_COMMON + level / 2 for level in levels])
    lines += time_pwl("Beqn", "eqn_src", times, [DATA_COMMON - level / 2 for level in levels])
    lines += ["Reqp eqp_src eqp 300", "Reqn eqn_src eqn 300", "Cw_eqp eqp 0 30f", "Cw_eqn eqn 0 30f"]

    # attach the lane's clocked blocks
    lines += [f"xd0 eqp eqn dclk d0 d0b {trim} vdd 0 slicer",
              f"xd1 eqp eqn dclkb d1 d1b {trim} vdd 0 slicer",
              "xrd0a d0 dclkb d0f vdd 0 retimer",
              "xrd0b d0f dclkb d0r vdd 0 retimer",
              "xrd1a d1 dclk d1f vdd 0 retimer",
              "xrd1b d1f dclkb d1r vdd 0 retimer",
              "xre0a tie_lo dclk e0f vdd 0 retimer",
              "xre0b e0f dclkb e0r vdd 0 retimer",
              "xre1 tie_lo dclkb e1r vdd 0 retimer",
              "xdiv dclk rst word_clk load vdd 0 clock_divider"]
    for stream in ("d0", "d1", "e0", "e1"):
        word = " ".join(f"{stream}w{bit}" for bit in range(7, -1, -1))
        lines.append(f"xs{stream} {stream}r dclk load {word} vdd 0 deserializer")

    vectors = " ".join(VECTORS)
    lines += [".option klu",
              ".control",
              f"save {vectors}",
              f"tran 10p {stop:.4e} 0 {TMAX:.1e}",
              "rusage totiter tranpoints accept rejected trantime",
              f"wrdata {DATA} {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# runs

def read_run(folder):
    return measure.read_wrdata(Path(folder) / DATA, VECTORS)


def simulate(text, folder, name, reuse):
    """Run a deck unless reuse is set and the folder already holds its data."""
    if reuse and (Path(folder) / DATA).is_file():
        print(f"  reading the data already in {folder}", flush=True)
        return
    spice.run(text, folder, name)


def alignment(header, vdd, band, folder, corner, code, reuse=False):
    """Phases of dclk and dclkb and the first word clock edge at one code, from a short run."""
    bits = prbs7(int(ALIGN_STOP / CLOCK) * 2 + 8, DATA_SEED)
    instants = sampling_instants(0.0, CLOCK / 2, ALIGN_STOP)
    simulate(deck(header, vdd, band, [code], [], instants, bits, ALIGN_STOP, corner), folder, "align", reuse)
    data = read_run(folder)
    time = data["time"]
    phases = {}
    for net in ("dclk", "dclkb"):
        edges = check.crossings(time, data[f"v({net})"], vdd / 2)
        edges = edges[edges > RESET_RELEASE]
        if len(edges) < 3:
            raise BenchError(f"alignment run: {net} has {len(edges)} rising edges after the reset")
        phases[net] = float((edges[-1] - START) % CLOCK)
    words = check.crossings(time, data["v(word_clk)"], vdd / 2)
    words = words[words > RESET_RELEASE]
    if len(words) == 0:
        raise BenchError("alignment run: no word clock edge")
    return phases["dclk"], phases["dclkb"], float(words[0])


def boundary_figures(data, vdd, sequence, changes, bits):
    time = data["time"]
    figures = {}
    word_edges = check.crossings(time, data["v(word_clk)"], vdd / 2)
    word_edges = word_edges[word_edges > RESET_RELEASE]
    if len(word_edges) < len(sequence) + 1:
        raise BenchError(f"{len(word_edges)} word clock edges for {len(sequence)} words")
    word_edges = word_edges[:len(sequence) + 1]
    figures["change_margin_ns"] = check.change_margin(changes, word_edges) * 1e9
    start, stop = word_edges[0], word_edges[-1]

    # count clock edges a word
    counts = []
    for net in ("dclk", "dclkb", "divider_clk"):
        edges = check.crossings(time, data[CLOCK_NETS[net]], vdd / 2)
        counts += list(check.edges_per_word(word_edges, edges))
    figures["edges_per_word_min"] = min(counts)
    figures["edges_per_word_max"] = max(counts)

    # measure divider latency and periods
    dclk_edges = check.crossings(time, data["v(dclk)"], vdd / 2)
    latency = check.divider_latency_error(word_edges, dclk_edges)
    periods = np.diff(word_edges) - WORD
    figures["latency_change_ps"] = float(np.max(np.abs(latency))) * 1e12
    figures["word_period_shift_ps"] = float(periods[np.argmax(np.abs(periods))]) * 1e12
    clock_periods = np.diff(check.window(dclk_edges, start, stop)) - CLOCK
    figures["clock_period_shift_ps"] = float(clock_periods[np.argmax(np.abs(clock_periods))]) * 1e12

    # read the phase steps
    phases = check.word_phases(word_edges, dclk_edges, START, CLOCK)
    steps = check.phase_steps(phases, sequence)
    figures["step_min_ps"] = float(np.min(steps)) * 1e12
    figures["step_max_ps"] = float(np.max(steps)) * 1e12
    figures["phase_return_ps"] = float(phases[-1] - phases[0]) * 1e12

    # time code arrival at the synchroniser
    register_edges = check.crossings(time, data["v(xpi.clk_reg)"], vdd / 2)
    arrivals = []
    for bit in range(6):
        trace = data[f"v(code{bit})"]
        for rising in (True, False):
            arrivals += list(check.crossings(time, trace, vdd / 2, rising))
    arrivals = [arrival for arrival in arrivals if arrival > LOGIC_RELEASE + CLOCK]
    expected = sum(bin(codes.gray(a) ^ codes.gray(b)).count("1") for a, b in zip(sequence[:-1], sequence[1:]))
    figures["code_changes"] = len(arrivals)
    figures["code_changes_expected"] = expected
    if arrivals:
        figures["code_to_register_clock_ps"] = check.change_margin(arrivals, register_edges) * 1e12

    # find short pulses and runts
    for net, vector in CLOCK_NETS.items():
        high, low = check.shortest_pulses(time, data[vector], vdd, start, stop)
        figures[f"{net}_high_min_ps"] = high * 1e12
        figures[f"{net}_low_min_ps"] = low * 1e12
    figures["runts"] = sum(check.runts(time, data[vector], vdd, start, stop) for vector in CLOCK_NETS.values())

    # place the words
    buses = [[data[f"v({stream}w{bit})"] for bit in range(8)] for stream in ("d0", "d1")]
    _, words = measure.words_at(time, data["v(word_clk)"], buses, vdd / 2, word_edges[FIRST_WORD] - 1e-12,
                                word_edges[-1] + 1e-12)
    serial = check.serial_words([word[0] for word in words], [word[1] for word in words])
    base, shifts = check.word_shifts(serial, bits)
    figures["words"] = len(serial)
    figures["first_word_bit"] = base
    figures["word_slips"] = sum(1 for shift in shifts if shift != 0)
    return figures


def judge(figures):
    """Reasons that a boundary run fails, empty when it passes."""
    problems = []
    if figures["edges_per_word_min"] != check.WORD_PERIODS or figures["edges_per_word_max"] != check.WORD_PERIODS:
        problems.append(f"clock edges a word run {figures['edges_per_word_min']} to {figures['edges_per_word_max']}")
    if figures["latency_change_ps"] > LATENCY_TOLERANCE * 1e12:
        problems.append(f"divider latency moves by {figures['latency_change_ps']:.1f} ps")
    for key in ("word_period_shift_ps", "clock_period_shift_ps"):
        if abs(figures[key]) > STEP_MAX * 1e12:
            problems.append(f"{key} {figures[key]:.1f} ps is more than a step")
    if figures["step_min_ps"] < STEP_MIN * 1e12 or figures["step_max_ps"] > STEP_MAX * 1e12:
        problems.append(f"steps run {figures['step_min_ps']:.1f} to {figures['step_max_ps']:.1f} ps")
    if abs(figures["phase_return_ps"]) > RETURN_TOLERANCE * 1e12:
        problems.append(f"phase returns {figures['phase_return_ps']:.1f} ps from its start")
    if figures["code_changes"] != figures["code_changes_expected"]:
        problems.append(f"{figures['code_changes']} code bit changes reach the interpolator, "
                        f"{figures['code_changes_expected']} scheduled")
    if figures["runts"]:
        problems.append(f"{figures['runts']} runt pulses")
    if figures["word_slips"]:
        problems.append(f"{figures['word_slips']} words off their boundary")
    if figures["change_margin_ns"] < CHANGE_MARGIN * 1e9:
        problems.append(f"a code change comes {figures['change_margin_ns']:.2f} ns from a word clock edge")
    return problems


def corner_name_process(name):
    process = name.split("_")[0]
    if process not in ("tt", "ss", "ff"):
        raise BenchError(f"no process in corner name {name}")
    return process


def plan(kind, starts):
    """Named code sequences of one corner."""
    if kind == "climb":
        return [("climb", climb(0))]
    return [(f"codes_{start}_{(start + STEPS) % 64}", neighbourhood(start)) for start in starts]


def run_corner(name, header_dir, out, runs, reuse=False):
    _, vdd = read_header(header_dir, name)
    header = (Path(header_dir) / f"{name}.spice").resolve()
    band = static_trims(corner_name_process(name))["band"]
    folder = Path(out) / name
    began = spice.cpu_seconds()

    # align the data to the sampling clocks
    code = runs[0][1][0]
    print(f"{name}: alignment run at code {code}, band code {band}, {vdd} V", flush=True)
    even, odd, first_edge = alignment(str(header), vdd, band, folder / "align", name, code, reuse)
    print(f"  dclk rises {even * 1e12:.0f} ps and dclkb {odd * 1e12:.0f} ps after the I clock, "
          f"first word clock edge at {first_edge * 1e9:.2f} ns", flush=True)

    results = {}
    for label, sequence in runs:
        shift = ((sequence[0] - code) % 64) * CLOCK / 64
        changes = change_times(first_edge, len(sequence))
        stop = first_edge + len(sequence) * WORD + 2e-9
        instants = sampling_instants(even + shift, odd + shift, stop, first_edge, sequence)
        bits = prbs7(len(instants), DATA_SEED)
        shown = " ".join(str(value) for value in sequence)
        print(f"{name}, {label}: codes {shown}, one a word, {stop * 1e9:.0f} ns", flush=True)
        before = spice.cpu_seconds()
        simulate(deck(str(header), vdd, band, sequence, changes, instants, bits, stop, name), folder / label,
                 "quadrant", reuse)
        figures = boundary_figures(read_run(folder / label), vdd, sequence, changes, bits)
        figures["cpu_seconds"] = spice.cpu_seconds() - before
        for key, value in figures.items():
            print(f"  {key} = {value:.4g}" if isinstance(value, float) else f"  {key} = {value}")
        problems = judge(figures)
        for problem in problems:
            print(f"  FAIL: {problem}")
        results[label] = (figures, problems)
    print(f"{name}: {spice.cpu_seconds() - began:.0f} CPU seconds", flush=True)
    return results


def summary(name, results):
    """Worst figures of a corner over its boundary runs."""
    rows = [figures for figures, _ in results.values()]
    worst = {
        "edges_per_word_min": min(row["edges_per_word_min"] for row in rows),
        "edges_per_word_max": max(row["edges_per_word_max"] for row in rows),
        "latency_change_ps": max(row["latency_change_ps"] for row in rows),
        "word_period_shift_ps": max((row["word_period_shift_ps"] for row in rows), key=abs),
        "clock_period_shift_ps": max((row["clock_period_shift_ps"] for row in rows), key=abs),
        "step_min_ps": min(row["step_min_ps"] for row in rows),
        "step_max_ps": max(row["step_max_ps"] for row in rows),
        "runts": sum(row["runts"] for row in rows),
        "word_slips": sum(row["word_slips"] for row in rows),
        "words": sum(row["words"] for row in rows),
    }
    margins = [row["code_to_register_clock_ps"] for row in rows if "code_to_register_clock_ps" in row]
    if margins:
        worst["code_to_register_clock_ps"] = min(margins)
    for net in CLOCK_NETS:
        for side in ("high", "low"):
            key = f"{net}_{side}_min_ps"
            worst[key] = min(row[key] for row in rows)
    print(f"{name}: worst over {len(rows)} runs")
    for key, value in worst.items():
        print(f"  {name}.{key} = {value:.4g}" if isinstance(value, float) else f"  {name}.{key} = {value}")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "ff_cold"])
    parser.add_argument("--schedule", choices=("climb", "boundaries"), default="climb",
                        help="once round the circle both ways, or four steps each way at each boundary")
    parser.add_argument("--starts", nargs="+", type=int, default=list(BOUNDARY_STARTS))
    parser.add_argument("--header-dir", default=str(ROOT / "build" / "headers"))
    parser.add_argument("--out", default=str(ROOT / "build" / "quadrants"))
    parser.add_argument("--reuse", action="store_true", help="measure the runs already in --out")
    arguments = parser.parse_args()

    failed = 0
    for name in arguments.corners:
        try:
            results = run_corner(name, arguments.header_dir, arguments.out,
                                 plan(arguments.schedule, arguments.starts), arguments.reuse)
        except (BenchError, check.CheckError, measure.MeasureError, spice.SimulationError,
                OSError, ValueError) as error:
            print(f"{name}: FAIL: {error}", flush=True)
            failed += 1
            continue
        summary(name, results)
        failed += sum(1 for _, problems in results.values() if problems)
    if failed:
        print(f"FAIL: {failed} runs failed")
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    sys.exit(main())
