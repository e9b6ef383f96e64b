#!/usr/bin/env python3
"""Gain calibration over mismatch dies"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

BA_LOW, BA_HIGH = 0.70, 0.98
BOOST_MIN_DB = 14.0
ROWS = {"cal_ba_tap31": "b/a", "cal_boost_tap31": "boost", "cal_dc_gain": "dc_gain"}
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class ReportError(RuntimeError):
    pass


def read_values(path):
    """{corner: {die: {figure: value}}} from signoff's values.csv"""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no values file at {path}")
    dies = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] not in ROWS:
                continue
            match = WHERE.match(line["where"] or "")
            if not match:
                raise ReportError(f"unparsed place {line['where']!r} in {path}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"unparsed value {line['value']!r} for {line['row']} at {line['where']}") from None
            if not math.isfinite(value):
                raise ReportError(f"{line['row']} at {line['where']} is not finite")
            figures = dies.setdefault(match.group(1), {}).setdefault(int(match.group(2)), {})
            name = ROWS[line["row"]]
            if name in figures:
                raise ReportError(f"{line['row']} at {line['where']} appears twice")
            figures[name] = value
    return dies


def distance_outside(ratio):
    """How far b/a lies outside its window, negative inside"""
    return max(BA_LOW - ratio, ratio - BA_HIGH)


def summary(dies, expected):
    """Worst die, spread and counts of one corner"""
    if len(dies) != expected or sorted(dies) != list(range(1, expected + 1)):
        raise ReportError(f"{len(dies)} dies where {expected} were drawn, numbered 1 to {expected}")
    for die, figures in dies.items():
        missing = set(ROWS.values()) - set(figures)
        if missing:
            raise ReportError(f"die {die} has no {', '.join(sorted(missing))}")
    ratios = [figures["b/a"] for figures in dies.values()]
    mean = sum(ratios) / len(ratios)
    worst = max(dies, key=lambda die: distance_outside(dies[die]["b/a"]))
    weakest = min(dies, key=lambda die: dies[die]["boost"])
    return {
        "dies": len(dies),
        "ba_min": min(ratios),
        "ba_max": max(ratios),
        "ba_mean": mean,
        "ba_sigma": math.sqrt(sum((r - mean) ** 2 for r in ratios) / (len(ratios) - 1)),
        "inside": sum(BA_LOW <= r <= BA_HIGH for r in ratios),
        "worst_die": worst,
        "worst_ba": dies[worst]["b/a"],
        "boost_min_db": dies[weakest]["boost"],
        "boost_min_die": weakest,
        "boost_under": sum(figures["boost"] < BOOST_MIN_DB for figures in dies.values()),
        "dc_gain_min": min(figures["dc_gain"] for figures in dies.values()),
        "dc_gain_negative": sum(figures["dc_gain"] <= 0 for figures in dies.values()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the signoff sim run")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--dies", type=int, default=50)
    args = parser.parse_args()
    try:
        dies = read_values(args.values)
        met = True
        for corner in args.corners.split(","):
            if corner not in dies:
                raise ReportError(f"no dies at {corner}")
            result = summary(dies[corner], args.dies)
            print(f"{corner}: {result['dies']} dies, b/a at tap code 31 after calibration {result['ba_min']:.3f} to "
                  f"{result['ba_max']:.3f} (mean {result['ba_mean']:.3f}, sigma {result['ba_sigma']:.3f}), "
                  f"{result['inside']} inside {BA_LOW} to {BA_HIGH}, worst die {result['worst_die']} at "
                  f"{result['worst_ba']:.3f}")
            print(f"{corner}: boost at tap code 31 at least {result['boost_min_db']:.2f} dB (die "
                  f"{result['boost_min_die']}), {result['boost_under']} dies under {BOOST_MIN_DB:.0f} dB; least DC "
                  f"gain {result['dc_gain_min']:.4f}, {result['dc_gain_negative']} dies at or below zero")
            met &= (result["inside"] == result["dies"] and not result["boost_under"]
                    and not result["dc_gain_negative"])
    except ReportError as error:
        print(f"mismatch gain report: {error}")
        return 2
    print("every die inside the aim" if met else "some die outside the aim")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
