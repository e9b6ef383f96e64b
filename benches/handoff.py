#!/usr/bin/env python3
"""Retiming and deserializer hand-off run"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from handoff_timing import (bit_errors, crossings, handoff_slack, lane_words,  # noqa: E402
                            match_words, prbs7, read_raw)
from handoff_window import measure_windows  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.25e-9
FIRST_EDGE = 1.0e-9
RESET_END = 4.6e-9
LIMIT_PS = 150.0

# sample phase in data clock periods after outp rises
STREAMS = {"d0": 0.0, "e0": 0.25, "d1": 0.5, "e1": 0.75}

# clock of each retimer in a stream's chain, first to last, as in the lane
RETIMERS = {"d0": ("outn", "outn"), "d1": ("outp", "outn"), "e0": ("outp", "outn"), "e1": ("outn",)}

# PRBS7 seeds of the serial data bits (d0, d1, d0, ...) and edge samples (e0, e1, e0, ...)
DATA_SEED = 0x7F
EDGE_SEED = 0x33

# Sample k of every stream enters the deserializers on outp edge k + 2, so the word read
# at the first word_clk edge after outp edge w holds samples w - 14 to w - 7.
WORD_LAG = 14
WORD_PERIODS = 8
MIN_WORDS = 4


BLOCK_FILES = [ROOT / "blocks" / f"{cell}.sp" for cell in ("retimer", "deserializer", "clock_divider")]


def cell_includes(pdk_root):
    """Kit cell library and the three block netlists."""
    library = f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return [library] + [str(path) for path in BLOCK_FILES]


def read_header(header_dir, name):
    """Model header of one corner as characterization/headers.py writes it, and its vdd."""
    path = Path(header_dir) / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no header {path}; run python3 characterization/headers.py "
                                f"--out {header_dir}")
    text = path.read_text()
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one .param vdd line, found {len(found)}")
    return text, float(found[0])


def stream_bits(bit_count):
    """Serial data and edge bits, and each stream's share of them (bit_count samples each)."""
    data = prbs7(2 * bit_count, DATA_SEED)
    edge = prbs7(2 * bit_count, EDGE_SEED)
    streams = {"d0": data[0::2], "d1": data[1::2], "e0": edge[0::2], "e1": edge[1::2]}
    return data, edge, streams


def stream_source(name, phase, bits, delay, vdd):
    """PWL slicer output: bit j appears delay after its sampling edge, 60 ps edges."""
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        middle = FIRST_EDGE + (index + phase) * PERIOD + delay
        points.append((middle - 30e-12, level * vdd))
        points.append((middle + 30e-12, bit * vdd))
        level = bit
    text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return f"V{name}_source {name}_source 0 pwl({text})"


def retimer_chain(stream):
    """(instance, D net, clock net, Q net) of each retimer of one stream, first to last."""
    clocks = RETIMERS[stream]
    nets = [stream] + [f"middle_{stream}"] * (len(clocks) - 1) + [f"retimed_{stream}"]
    return [(f"xretime_{stream}{'ab'[index]}", nets[index], clock_net, nets[index + 1])
            for index, clock_net in enumerate(clocks)]


def flop_list():
    """(hand-off, clock net, D net, kit cell) of every flop in the bench."""
    flops = []
    for stream in STREAMS:
        for index, (instance, data, _, _) in enumerate(retimer_chain(stream)):
            label = f"{stream} slicer to retimer" if index == 0 else f"{stream} retimer to retimer"
            flops.append((label, f"{instance}.clk_local", data, "retimer_flop"))
        deserializer = f"xdeserialize_{stream}"
        clock_net = f"{deserializer}.clk_local"
        flops.append((f"{stream} retimer to shift register", clock_net, f"retimed_{stream}",
                      "deserializer_flop"))
        for bit in range(7):
            flops.append((f"{stream} shift register", clock_net, f"{deserializer}.shift{bit + 1}",
                          "deserializer_flop"))
        for bit in range(8):
            flops.append((f"{stream} shift register to word", clock_net,
                          f"{deserializer}.next{bit}", "deserializer_flop"))

        # the logic is taken to capture with a kit flop straight on word_clk
        for bit in range(8):
            flops.append((f"{stream} word to logic", "word_clk", f"word_{stream}_{bit}", "dfxtp_1"))
    for data in ("stage3_n", "stage0", "stage1", "stage2"):
        flops.append(("divider ring", "xdivider.clk_local", f"xdivider.{data}",
                      "clock_divider_flop"))
    for data in ("stage2", "stage1_n"):
        flops.append(("divider load register", "xdivider.clk_local", f"xdivider.{data}",
                      "clock_divider_load_flop"))
    return flops


def wave(waves, net):
    """One saved net, or a failure that names it."""
    if net not in waves:
        raise RuntimeError(f"net {net} is not in the transient; the deck's .save lines and the "
                           "block netlists must agree")
    return waves[net]


def worst_by_handoff(slacks):
    """{hand-off: (worst setup, worst hold)} from (hand-off, setup, hold) of each flop.

    A flop whose D never changed on one side of its clock edges gives None
    there. Every hand-off must end with both a setup and a hold figure.
    """
    worst = {}
    for label, setup_slack, hold_slack in slacks:
        merged = []
        for old, new in zip(worst.get(label, (None, None)), (setup_slack, hold_slack)):
            merged.append(new if old is None else (old if new is None else min(old, new)))
        worst[label] = tuple(merged)
    for label, (setup_slack, hold_slack) in worst.items():
        if setup_slack is None or hold_slack is None:
            raise RuntimeError(f"{label}: no data edge to check")
    return worst


def read_words(waves, vdd, start):
    """Words at each word_clk rise after start, {stream: [[dout0..dout7], ...]}, and edge times."""
    time = waves["time"]
    edges = crossings(time, waves["word_clk"], vdd / 2, +1)
    edges = edges[edges >= start]
    words = {stream: [] for stream in STREAMS}
    unclean = 0
    for edge in edges:
        for stream in STREAMS:
            word = []
            for bit in range(8):
                level = np.interp(edge, time, waves[f"word_{stream}_{bit}"])
                if 0.1 * vdd < level < 0.9 * vdd:
                    unclean += 1
                word.append(int(level > vdd / 2))
            words[stream].append(word)
    return edges, words, unclean


def check_words(edge_indices, stream_words, data_bits, edge_bits):
    """Wrong words and bits of the 16-bit data and edge words at the designed latency.

    edge_indices gives, for each word, the outp edge just before its word_clk
    edge. Returns {"data": (wrong words, wrong bits, offset, best fit), "edge": ...}
    where offset is the serial bit expected in bit 0 of the first word and best
    fit is (offset, wrong words) of the offset that explains the words best.
    """
    if len(edge_indices) < MIN_WORDS:
        raise ValueError(f"only {len(edge_indices)} words, at least {MIN_WORDS} needed")
    steps = np.diff(edge_indices)
    if np.any(steps != WORD_PERIODS):
        raise ValueError(f"word_clk edges {WORD_PERIODS} periods apart expected, got {steps.tolist()}")
    data, edge = lane_words(stream_words)
    offset = 2 * (int(edge_indices[0]) - WORD_LAG)
    results = {}
    for kind, words, bits in (("data", data, data_bits), ("edge", edge, edge_bits)):
        wrong_bits = bit_errors(words, bits, offset)
        wrong_words = match_words(words, bits, [offset])[1]
        search = range(0, len(bits) - 16 * len(words) + 1)
        best = match_words(words, bits, search) if len(search) else None
        results[kind] = (wrong_words, wrong_bits, offset, best)
    return results


def run_case(name, header, vdd, delay, windows, run_dir, bit_count, reuse=False):
    """One transient at one slicer clock-to-Q delay; returns (worst slack by hand-off, errors, A)."""
    stop = FIRST_EDGE + (bit_count + 1) * PERIOD
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (run_dir / "corner.spice").write_text(
        header + f".param period={PERIOD} first_edge={FIRST_EDGE} reset_end={RESET_END} "
        f"stop_time={stop:.6g}\n")
    data_bits, edge_bits, bits = stream_bits(bit_count)
    (run_dir / "stimulus.spice").write_text(
        "\n".join(stream_source(stream, phase, bits[stream], delay, vdd)
                  for stream, phase in STREAMS.items()) + "\n")
    cells = [f".include {path}" for path in cell_includes(os.environ.get("PDK_ROOT", "/opt/pdk"))]
    (run_dir / "cells.spice").write_text("\n".join(cells) + "\n")
    shutil.copy(ROOT / "benches" / "handoff.sp", run_dir / "handoff.sp")

    # transient
    print(f"  {name}, slicer clock-to-Q {delay * 1e12:.0f} ps: transient of "
          f"{bit_count} bits per stream", flush=True)
    digests = [f"{path.name} {hashlib.sha1(path.read_bytes()).hexdigest()[:10]}" for path in BLOCK_FILES]
    print("    blocks " + ", ".join(digests), flush=True)
    began = clock.monotonic()
    if not (reuse and (run_dir / "handoff.raw").exists()):
        if (run_dir / "handoff.raw").exists():
            (run_dir / "handoff.raw").unlink()
        result = subprocess.run(["ngspice", "-b", "handoff.sp"], cwd=run_dir,
                                capture_output=True, text=True)
        (run_dir / "handoff.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not (run_dir / "handoff.raw").exists():
            raise RuntimeError(f"ngspice failed, see {run_dir / 'handoff.log'}")
        print(f"    transient took {(clock.monotonic() - began) / 60:.1f} min", flush=True)
    waves = read_raw(run_dir / "handoff.raw")
    time = waves["time"]
    start = RESET_END + 3 * PERIOD

    # slicer clock-to-Q as it reached the retimers
    clock_edges = {"outp": crossings(time, waves["outp"], vdd / 2, +1),
                   "outn": crossings(time, waves["outn"], vdd / 2, +1)}
    for stream, phase in STREAMS.items():
        reference = clock_edges["outp" if phase < 0.5 else "outn"]
        offset = (phase % 0.5) * PERIOD
        arrivals = crossings(time, waves[stream], vdd / 2)
        arrivals = arrivals[arrivals > start]
        if arrivals.size == 0:
            raise RuntimeError(f"{stream}: no data edge after reset")
        position = np.searchsorted(reference, arrivals - offset) - 1
        measured = arrivals - reference[position] - offset
        print(f"    {stream}: data arrives {measured.min() * 1e12:.0f} to "
              f"{measured.max() * 1e12:.0f} ps after its slicer clock edge")

    # hand-off slack
    slacks = []
    for label, clock_net, data_net, cell in flop_list():
        setup, hold = windows[cell]
        capture = crossings(time, wave(waves, clock_net), vdd / 2, +1)
        changes = crossings(time, wave(waves, data_net), vdd / 2)
        setup_slack, hold_slack, _ = handoff_slack(capture, changes, setup, hold, start)
        slacks.append((label, setup_slack, hold_slack))
    worst = worst_by_handoff(slacks)

    # words at word_clk
    edges, words, unclean = read_words(waves, vdd, FIRST_EDGE + 16 * PERIOD)
    edge_indices = np.floor((edges - FIRST_EDGE) / PERIOD + 1e-3).astype(int)
    errors = unclean
    if unclean:
        print(f"    {unclean} word bits between 10% and 90% of vdd at word_clk")
    for kind, (wrong_words, wrong_bits, offset, best) in check_words(
            edge_indices, words, data_bits, edge_bits).items():
        errors += wrong_words
        note = ""
        if wrong_words and best is not None:
            note = f", best fit at serial bit {best[0]} with {best[1]} wrong"
        print(f"    {kind} words: {len(edges)} read, {wrong_words} wrong ({wrong_bits} bits) at the "
              f"designed latency (bit 0 = serial bit {offset}){note}")

    # supply current
    window = time >= start
    current = -np.trapezoid(waves["i(vsupply)"][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"    supply current {current * 1e3:.3f} mA")
    return worst, errors, current


def main():
    parser = argparse.ArgumentParser(description="hand-off margins of retimer, deserializer, divider")
    parser.add_argument("--corners", nargs="+", default=["ss_hot", "ss_cold", "tt"])
    parser.add_argument("--delays-ps", nargs="+", type=float, default=[100.0, 300.0])
    parser.add_argument("--bits", type=int, default=64)
    parser.add_argument("--header-dir", default=str(ROOT / "build" / "headers"),
                        help="folder of <corner>.spice from characterization/headers.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "handoff"))
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the transients and flop windows already in --out")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = Path(arguments.out)
    worst_margin = None
    failed = False
    for name in arguments.corners:
        try:
            header, vdd = read_header(arguments.header_dir, name)
        except (OSError, ValueError) as problem:
            print(f"FAIL: {problem}")
            return 2

        # flop windows
        print(f"{name}: flop windows from a data sweep", flush=True)
        saved = out / name / "window" / "windows.json"
        if arguments.reuse and saved.is_file():
            windows = {cell: tuple(pair) for cell, pair in json.loads(saved.read_text()).items()}
        else:
            windows = measure_windows(out / name / "window", header, cell_includes(pdk_root), vdd)
            saved.write_text(json.dumps(windows, indent=1) + "\n")
        for cell, (setup, hold) in windows.items():
            print(f"  {cell}: setup {setup * 1e12:.0f} ps, hold {hold * 1e12:.0f} ps")

        # transients
        for delay_ps in arguments.delays_ps:
            run_dir = out / name / f"clock_to_q_{delay_ps:.0f}ps"
            worst, errors, _ = run_case(name, header, vdd, delay_ps * 1e-12, windows, run_dir,
                                        arguments.bits, arguments.reuse)
            case_worst = None
            print(f"    {'hand-off':34s} {'setup ps':>9s} {'hold ps':>9s}")
            for label, (setup_slack, hold_slack) in worst.items():
                print(f"    {label:34s} {setup_slack * 1e12:9.0f} {hold_slack * 1e12:9.0f}")
                slack = min(setup_slack, hold_slack) * 1e12
                case_worst = slack if case_worst is None else min(case_worst, slack)
            print(f"    worst slack {case_worst:.1f} ps", flush=True)
            worst_margin = case_worst if worst_margin is None else min(worst_margin, case_worst)
            if errors:
                print(f"    {errors} word errors")
                failed = True
    if worst_margin is None:
        print("FAIL: no case ran")
        return 1
    print(f"handoff_margin_ps = {worst_margin:.1f}")
    if worst_margin < LIMIT_PS:
        print(f"FAIL: a hand-off has less than {LIMIT_PS:.0f} ps")
        failed = True
    if failed:
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
