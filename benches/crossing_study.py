#!/usr/bin/env python3
"""Equaliser crossings at the lane's swing and at a quarter of it"""
import argparse
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import transmitter  # noqa: E402
from lane import characterise as ch  # noqa: E402
from lane import measure, spice  # noqa: E402
from lane.trims import static_trims  # noqa: E402
from model import peak_distortion as pda  # noqa: E402

SEED = 0x5A
BITS = 150
SETTLE_BITS = 20
SCALES = (1.0, 0.25)
# differential node pairs saved in each run, from the pads to the output
NODES = {"pads": ("pad_p", "pad_n"), "chain input": ("xeq.sigp", "xeq.sign"), "chain output": ("xeq.c11p", "xeq.c11n"),
         "output": ("eqp", "eqn")}
LEVEL = 0.1


def study_deck(env, vdd, trims, start_point, tap, scale):
    """Front end at one tap code on PRBS7 from the transmitter at a share of its swing."""
    bits = transmitter.prbs7(BITS, SEED)
    lines = ch.front_end(env, vdd, trims, code_source=f"Vcode code 0 {tap}")
    times, values = transmitter.differential_waveform(bits, start=ch.START,
                                                      swing=transmitter.SWING_OPEN_CIRCUIT * scale)
    lines += spice.time_pwl("Btxp", "txp_src", times, values / 2)
    lines += spice.time_pwl("Btxn", "txn_src", times, -values / 2)
    lines += ch.start_nodesets(start_point)
    vectors = " ".join(f"v({node})" for pair in NODES.values() for node in pair)
    stop = ch.START + (BITS + 2) * ch.UI
    lines += [".option klu", ".control", f"save {vectors}", f"tran 10p {stop:.4e} 0 {ch.TMAX:.1e}",
              f"wrdata study.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(path, grid):
    names = [f"v({node})" for pair in NODES.values() for node in pair]
    data = measure.read_wrdata(path, names)
    return {name: np.interp(grid, data["time"], data[f"v({p})"] - data[f"v({n})"]) for name, (p, n) in NODES.items()}


def groups_text(medians):
    return ", ".join(f"{run}{'+' if run == measure.RUN_GROUPS else ''} {value * 1e12:+.1f}"
                     for run, (value, _) in medians.items())


def level_delay(grid, full, quarter, bits, launches, level, least_run=4):
    """Median delay of the full-swing waveform against four times the quarter-swing one, at a level
    on the way through each transition after a run of least_run or more."""
    delays = []
    for index in range(SETTLE_BITS, len(bits) - 3):
        if bits[index] == bits[index - 1] or measure.run_before(bits, index) < least_run:
            continue
        rising = bool(bits[index])
        target = -level if rising else level
        scaled = measure.crossings(grid, 4 * quarter, target, rising)
        scaled = scaled[(scaled > launches[index]) & (scaled < launches[index] + 3 * ch.UI)]
        if scaled.size == 0:
            continue
        own = measure.crossings(grid, full, target, rising)
        own = own[np.abs(own - scaled[0]) < ch.UI / 2]
        if own.size:
            delays.append(own[0] - scaled[0])
    if not delays:
        raise measure.MeasureError(f"no transition after {least_run} equal bits passes {level} V")
    return float(np.median(delays))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tap", type=int, default=13)
    args = parser.parse_args()
    env = {"corner": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
           "vdd": float(os.environ["SIGNOFF_VDD"]), "header": os.environ["SIGNOFF_HEADER"],
           "netlist": os.environ["SIGNOFF_NETLIST"]}
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, trims = env["vdd"], static_trims(env["process"])
    print(f"crossing study at {env['corner']}, tap code {args.tap}, transmitter at full and a quarter swing", flush=True)

    # small-signal pulses
    spice.run(ch.start_point_deck(env, vdd, trims), folder, "start")
    start_point = spice.read_operating_point(folder / ch.START_RAW)
    spice.run(ch.small_signal_deck(env, vdd, trims, start_point), folder, "small_signal")
    pulses = ch.pulses_from_ac(folder)

    # front-end runs
    runs = {}
    bits = transmitter.prbs7(BITS, SEED)
    launches = ch.START + ch.UI * np.arange(BITS)
    symbols = 2.0 * np.asarray(bits) - 1.0
    grid = np.arange(launches[SETTLE_BITS], launches[-2], 1e-12)
    for tap in (args.tap, 0):
        for scale in SCALES:
            name = f"study_t{tap}_s{scale:g}"
            spice.run(study_deck(env, vdd, trims, start_point, tap, scale), folder, name)
            os.replace(folder / "study.dat", folder / f"{name}.dat")
            runs[tap, scale] = read_run(folder / f"{name}.dat", grid)
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}", flush=True)

    # crossings against the small-signal model, each path
    time, main_pulse = pulses[0]
    print("zero crossings less the small-signal model's, ps, by the run of equal bits before:")
    for scale in SCALES:
        cases = (("both paths", runs[args.tap, scale]["output"], pulses[args.tap][1]),
                 ("main path alone", runs[0, scale]["output"], main_pulse))
        for label, waveform, pulse in cases:
            centre, _ = pda.eye_centre(time, pulse, ch.UI)
            model = scale * pda.response(time, pulse, launches, symbols, grid)
            medians, _ = measure.crossing_offsets(grid, waveform, model, bits, launches, centre - ch.UI / 2, ch.UI,
                                                  nearest=True)
            print(f"  {label:16s} at {scale:g} of the swing: {groups_text(medians)}")

    # each stage at full swing against four times the quarter
    print("full swing over four times the quarter swing at the top half of each node's range, tap code "
          f"{args.tap}:")
    tap_path = {scale: runs[args.tap, scale]["output"] - runs[0, scale]["output"] for scale in SCALES}
    stages = [(name, runs[args.tap, 1.0][name], runs[args.tap, 0.25][name]) for name in NODES]
    stages.append(("tap path", tap_path[1.0], tap_path[0.25]))
    for name, full, quarter in stages:
        quarter = 4 * quarter
        top = np.abs(quarter) > 0.5 * np.abs(quarter).max()
        ratio = np.polyfit(quarter[top], full[top], 1)[0]
        print(f"  {name:13s} {ratio:.3f}")
    for name in ("chain input", "output"):
        level = LEVEL if name == "output" else 2 * LEVEL
        late = level_delay(grid, runs[0, 1.0][name], runs[0, 0.25][name], bits, launches, level)
        print(f"  {name} at tap code 0 passes {level:g} V {late * 1e12:+.1f} ps later at full swing after runs of "
              "four or more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
