#!/usr/bin/env python3
"""Decoupling sweep report"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane.bench import RIPPLE_BUDGET_MVPP  # noqa: E402

FIGURES = ("supply_ripple_mvpp", "bit_errors", "bits_compared", "cpu_seconds")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SweepError(RuntimeError):
    pass


def point_name(corner, scale):
    """signoff's name for a run of the lane bench at one scale, as in its run folder."""
    return f"{corner} decap_scale={float(scale)}"


def run_figures(log):
    """The bench's figures of one run, from the 'name = number' lines of its log.

    A run whose bench reported a failure of its own ('lane bench: ...') or stopped on an error fails."""
    failures = re.findall(r"(?m)^(lane bench: .*|Traceback .*)$", log)
    if failures:
        raise SweepError(f"the run failed: {failures[0]}")
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log):
        if name in FIGURES:
            found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"the run printed no {', '.join(missing)}")
    return found


def report(out, corner, scales):
    """One row of figures per scale, or SweepError for the first run that failed or lacks a figure."""
    rows = []
    for scale in scales:
        folder = Path(out) / "spec" / "lane" / re.sub(r"[^\w.+-]", "_", point_name(corner, scale))
        log = folder / "command.log"
        if not log.is_file():
            raise SweepError(f"no log {log}")
        try:
            rows.append({"scale": float(scale), **run_figures(log.read_text(errors="replace"))})
        except SweepError as error:
            raise SweepError(f"{log}: {error}") from None
    return rows


def table(rows, corner):
    lines = [f"decoupling sweep, lane bench at {corner}",
             f"{'scale':>6} {'ripple mVpp':>12} {'budget':>16} {'bit errors':>16} {'CPU s':>8}"]
    for row in rows:
        verdict = "within" if row["supply_ripple_mvpp"] <= RIPPLE_BUDGET_MVPP else "over"
        budget = f"{verdict} {RIPPLE_BUDGET_MVPP:.0f} mVpp"
        errors = f"{row['bit_errors']:.0f} of {row['bits_compared']:.0f}"
        lines.append(f"{row['scale']:>6.2f} {row['supply_ripple_mvpp']:>12.1f} {budget:>16} {errors:>16} "
                     f"{row['cpu_seconds']:>8.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scales", default="0.8,1.2")
    args = parser.parse_args()

    # Read each run's figures
    scales = args.scales.split(",")
    print(f"read the lane runs at decap_scale {', '.join(scales)} from {args.out}", flush=True)
    try:
        rows = report(args.out, args.corner, scales)
    except (SweepError, OSError) as error:
        print(f"decoupling sweep: {error}")
        return 1
    print(table(rows, args.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
