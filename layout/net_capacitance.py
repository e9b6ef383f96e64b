#!/usr/bin/env python3
"""Extracted capacitance of the equaliser's matched nets"""

import argparse
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

# Pairs that must carry the same load, the first of them judged against MISMATCH_BOUND
PAIRS = (("sigp", "sign"), ("c11p", "c11n"), ("outp", "outn"), ("xfront_mainsp", "xfront_mainsn"))
SINGLE = ("nchain",)
MISMATCH_BOUND = 2.0


class CapacitanceError(RuntimeError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CapacitanceError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def totals(text):
    """Sum of every capacitor on each net in fF, coupling to other nets included"""
    if not re.search(r"^\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise CapacitanceError("the netlist holds no subcircuit")
    load = {}
    for count, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise CapacitanceError(f"line {count} is a capacitor without a value: {line!r}")
        first, second = fields[1], fields[2]
        value = number(fields[3]) * 1e15
        if value < 0:
            raise CapacitanceError(f"line {count} has a negative capacitance: {line!r}")
        if first == second:
            continue
        for net in (first, second):
            load[net] = load.get(net, 0.0) + value
    if not load:
        raise CapacitanceError("the netlist holds no capacitors")
    return load


def mismatch(first, second):
    """Difference as a percentage of the pair's mean"""
    return 200.0 * abs(first - second) / (first + second)


def report(load):
    rows = []
    for first, second in PAIRS:
        for net in (first, second):
            if net not in load:
                raise CapacitanceError(f"{net} carries no extracted capacitance")
        rows.append((first, second, load[first], load[second], mismatch(load[first], load[second])))
    for net in SINGLE:
        if net not in load:
            raise CapacitanceError(f"{net} carries no extracted capacitance")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/equalizer_merged.spice")
    args = parser.parse_args()
    print(f"net_capacitance: reading {args.netlist}")
    try:
        with open(args.netlist) as handle:
            load = totals(handle.read())
        rows = report(load)
    except (CapacitanceError, OSError) as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    for first, second, c_first, c_second, percent in rows:
        print(f"{first} = {c_first:.2f} fF, {second} = {c_second:.2f} fF, {percent:.2f} % apart")
    for net in SINGLE:
        print(f"{net} = {load[net]:.2f} fF")
    first, second, _, _, percent = rows[0]
    verdict = "within" if percent <= MISMATCH_BOUND else "outside"
    print(f"net_capacitance: {first} and {second} {verdict} {MISMATCH_BOUND:.0f} % of each other")
    return 0


if __name__ == "__main__":
    sys.exit(main())
