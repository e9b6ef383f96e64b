#!/usr/bin/env python3
"""Equalizer figures from the sweep the deck wrote."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lane.trims import STATIC_TRIMS  # noqa: E402

DELAY_CODES = {process: trims["delay"] for process, trims in STATIC_TRIMS.items()}
# The deck takes the boost at every tap code at the typical delay code only; the least and greatest
# codes and the tap delay come at each process's own delay code.
CURVE_CODE = DELAY_CODES["tt"]
TAP_CODE_COUNT = 32
SWEEP_FILE = "equalizer_sweep.txt"
# A conversion the simulator returns as exactly zero is reported at this floor, in dB
CONVERSION_FLOOR_DB = -240.0


class SweepError(Exception):
    pass


def parse_sweep(text, matching=None):
    """Tap delays, b/a and boosts by code; the common-mode and offset lines go into matching when it is given"""
    delays = {}
    ratios = {}
    boosts = {}
    commons = {}
    offsets = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            finished = finished or fields[1:] == ["end"]
            continue
        try:
            if fields[0] == "delay" and len(fields) == 4:
                code = int(fields[1])
                delays[code] = float(fields[2])
                ratios[code] = float(fields[3])
            elif fields[0] == "boost" and len(fields) == 4:
                boosts[(int(fields[1]), int(fields[2]))] = float(fields[3])
            elif fields[0] == "common" and len(fields) == 5:
                commons[int(fields[1])] = tuple(float(value) for value in fields[2:])
            elif fields[0] == "offset" and len(fields) == 4:
                offsets[int(fields[1])] = (float(fields[2]), float(fields[3]))
            else:
                raise ValueError
        except ValueError:
            raise SweepError(f"line {number} is garbled: {line!r}") from None
    if not finished:
        raise SweepError("the sweep has no end marker, so the deck stopped early")
    values = list(delays.values()) + list(ratios.values()) + list(boosts.values())
    values += [value for group in list(commons.values()) + list(offsets.values()) for value in group]
    for value in values:
        if not math.isfinite(value):
            raise SweepError("the sweep holds a value that is not finite")
    for group in commons.values():
        if min(group) < 0:
            raise SweepError("a common-mode conversion is negative, so the deck wrote no magnitude")
    if matching is not None:
        matching["common"] = commons
        matching["offset"] = offsets
    return delays, ratios, boosts


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else CONVERSION_FLOOR_DB


def matching_figures(matching, delay_code):
    """Common-mode conversion at 800 MHz, worst of sigp and sign and both copies' outputs, and the output
    offset's move from tap code 0 to 31, at the process's delay code"""
    if delay_code not in matching.get("common", {}):
        raise SweepError(f"the common-mode conversion at delay code {delay_code} is missing")
    if delay_code not in matching.get("offset", {}):
        raise SweepError(f"the output offset at delay code {delay_code} is missing")
    inner, outer_low, outer_high = matching["common"][delay_code]
    offset_low, offset_high = matching["offset"][delay_code]
    return {
        "cm_to_diff_db": decibels(max(inner, outer_low, outer_high)),
        "cm_to_diff_input_db": decibels(inner),
        "cm_to_diff_output_db": decibels(max(outer_low, outer_high)),
        "offset_tap0_mv": offset_low,
        "offset_tap31_mv": offset_high,
        "offset_move_mv": abs(offset_high - offset_low),
    }


def figures(delays, ratios, boosts, delay_code):
    """Figures at the process's delay code; the largest step between neighbouring tap codes comes from the
    whole curve at CURVE_CODE."""
    if delay_code not in delays:
        raise SweepError(f"the tap delay at delay code {delay_code} is missing")
    for tap in (0, TAP_CODE_COUNT - 1):
        if (delay_code, tap) not in boosts:
            raise SweepError(f"boost at delay code {delay_code}, tap code {tap} is missing")
    curve = []
    for tap in range(TAP_CODE_COUNT):
        if (CURVE_CODE, tap) not in boosts:
            raise SweepError(f"boost at delay code {CURVE_CODE}, tap code {tap} is missing")
        curve.append(boosts[(CURVE_CODE, tap)])
    steps = [abs(upper - lower) for lower, upper in zip(curve, curve[1:])]
    return {
        "tap_delay_ui": delays[delay_code],
        "boost_min_db": boosts[(delay_code, 0)],
        "boost_max_db": boosts[(delay_code, TAP_CODE_COUNT - 1)],
        "ba_ratio_max": ratios[delay_code],
        "boost_step_max_db": max(steps),
    }


def main():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in DELAY_CODES:
        print(f"equalizer_post: unknown process {process!r}", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / SWEEP_FILE
    if not path.is_file():
        print(f"equalizer_post: {path} is missing", file=sys.stderr)
        return 1
    delay_code = DELAY_CODES[process]
    print(f"equalizer_post: process {process}, delay code {delay_code}")
    try:
        matching = {}
        delays, ratios, boosts = parse_sweep(path.read_text(), matching)
        results = figures(delays, ratios, boosts, delay_code)
        results.update(matching_figures(matching, delay_code))
    except SweepError as error:
        print(f"equalizer_post: {error}", file=sys.stderr)
        return 1
    for code in sorted(delays):
        print(f"equalizer_post: delay code {code:2d} gives {delays[code]:.3f} UI")
    print(f"equalizer_post: boost_step_max_db over the tap codes at delay code {CURVE_CODE}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
