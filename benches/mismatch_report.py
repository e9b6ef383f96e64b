#!/usr/bin/env python3
"""Mismatch run report"""
import argparse
import re
import sys
from pathlib import Path

LIMIT_MV = 12.0
FIGURES = ("offset_cal_mv", "offset_trained_mv", "trim_step_mv", "cal_trim", "trained_tap", "trained_trim",
           "residual_mv", "residual_transistor_mv", "residual_cal_mv", "residual_cal_transistor_mv",
           "slicer_repeat_mv", "cal_data_difference_uv", "common_mode_span_mv", "gain_tap0", "gain_tap31",
           "gain_trained", "cpu_seconds")
JUDGED = ("residual_mv", "residual_transistor_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def run_figures(log):
    """The figures of one sample, from the 'name = number' lines of its log.

    A run that reported a failure of its own, stopped on an error, or printed a figure twice or
    not at all fails."""
    failures = re.findall(r"(?m)^(mismatch run: .*|Traceback .*)$", log)
    if failures:
        raise ReportError(f"the run failed: {failures[0]}")
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+) = (\S+)\s*$", log):
        if name not in FIGURES:
            continue
        if name in found:
            raise ReportError(f"the run printed {name} twice")
        if not re.fullmatch(NUMBER, value):
            raise ReportError(f"the run printed {name} = {value}, not a number")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ReportError(f"the run printed no {', '.join(missing)}")
    return found


def report(out, corners, samples):
    """Figures of every sample at every corner, and the problems of the runs that gave none."""
    rows, problems = [], []
    for corner in corners:
        for sample in range(1, samples + 1):
            log = Path(out) / "spec" / "mismatch" / f"{corner}_sample_{sample}" / "command.log"
            try:
                if not log.is_file():
                    raise ReportError("no log")
                rows.append({"corner": corner, "sample": sample, **run_figures(log.read_text(errors="replace"))})
            except ReportError as error:
                problems.append(f"{corner} sample {sample}: {error} ({log})")
    return rows, problems


def worst(rows, figure):
    """The row whose figure is farthest from zero, the first of equals."""
    if not rows:
        raise ReportError("no sample to take the worst of")
    return max(rows, key=lambda row: abs(row[figure]))


def misses(rows, limit=LIMIT_MV):
    return [row for row in rows if any(abs(row[figure]) > limit for figure in JUDGED)]


def table(rows):
    lines = [f"{'corner':<8} {'sample':>6} {'offset cal':>10} {'trained':>8} {'step':>6} {'cal trim':>8} "
             f"{'tap':>4} {'trim':>5} {'left model':>10} {'left trans.':>11} {'CPU s':>7}",
             f"{'':<8} {'':>6} {'mV':>10} {'mV':>8} {'mV':>6} {'':>8} {'':>4} {'':>5} {'mV':>10} {'mV':>11}"]
    for row in rows:
        lines.append(f"{row['corner']:<8} {row['sample']:>6} {row['offset_cal_mv']:>+10.2f} "
                     f"{row['offset_trained_mv']:>+8.2f} {row['trim_step_mv']:>6.3f} {row['cal_trim']:>+8.0f} "
                     f"{row['trained_tap']:>4.0f} {row['trained_trim']:>+5.0f} {row['residual_mv']:>+10.2f} "
                     f"{row['residual_transistor_mv']:>+11.2f} {row['cpu_seconds']:>7.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--samples", type=int, default=10)
    args = parser.parse_args()

    # Read every sample's figures
    corners = args.corners.split(",")
    print(f"read {args.samples} samples at {', '.join(corners)} from {args.out}", flush=True)
    rows, problems = report(args.out, corners, args.samples)
    if rows:
        print(table(rows))

    # Judge the residual offsets
    for figure in JUDGED:
        if rows:
            row = worst(rows, figure)
            print(f"worst {figure}: {row[figure]:+.2f} mV ({row['corner']} sample {row['sample']}), "
                  f"limit +-{LIMIT_MV:g} mV")
    for row in misses(rows):
        print(f"{row['corner']} sample {row['sample']} misses +-{LIMIT_MV:g} mV")
    for problem in problems:
        print(f"missing: {problem}")
    if rows:
        print(f"CPU time {sum(row['cpu_seconds'] for row in rows) / 60:.1f} min over {len(rows)} samples")
    failed = bool(problems or misses(rows))
    print(f"mismatch run: {'FAILED' if failed else 'every sample within'} +-{LIMIT_MV:g} mV"
          + (f", {len(problems)} samples missing" if problems else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
