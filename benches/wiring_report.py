#!/usr/bin/env python3
"""Equaliser figures with and without the wiring's resistance"""

import argparse
import math
import re
import sys
from pathlib import Path

# Bounds between the run with resistance and the run with capacitance only
BA_BOUND = 0.05
BOOST_BOUND_DB = 1.0
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
EQUALIZER = ("ba_ratio_max", "boost_max_db", "tap_delay_ui")
CALIBRATED = ("gain_code", "ba_tap31", "boost_tap31_db")
SUPPLY = ("chain_ground_mean_mv", "chain_ground_worst_mv", "dac_ground_mv", "tail_rise_max_mv", "vdd_drop_max_mv")


class ReportError(Exception):
    pass


def read_figures(path, names):
    """The named figures a bench printed as 'name = value' in one run's log"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}: {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return found


def compare(resistance, capacitance, ba="ba_ratio_max", boost="boost_max_db"):
    """b/a error as a fraction and boost difference in dB, resistance against capacitance only"""
    if capacitance[ba] <= 0:
        raise ReportError("the capacitance-only b/a is not positive")
    ba_error = resistance[ba] / capacitance[ba] - 1
    boost_error = resistance[boost] - capacitance[boost]
    return ba_error, boost_error, abs(ba_error) <= BA_BOUND and abs(boost_error) <= BOOST_BOUND_DB


def verdict(corner, within, when):
    return (f"wiring {corner}: {'within' if within else 'OUTSIDE'} {100 * BA_BOUND:.0f} % and "
            f"{BOOST_BOUND_DB:.0f} dB {when}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build folder holding the rc and c runs of signoff sim")
    parser.add_argument("--corners", default="tt,ff_hot")
    args = parser.parse_args()
    folder = Path(args.folder)
    met = True
    try:
        for corner in args.corners.split(","):
            rc = read_figures(folder / "rc/spec/equalizer" / corner / "post.log", EQUALIZER)
            c = read_figures(folder / "c/spec/equalizer" / corner / "post.log", EQUALIZER)
            drop = read_figures(folder / "rc/spec/supply" / corner / "command.log", SUPPLY)
            ba_error, boost_error, within = compare(rc, c)
            met = met and within
            print(f"wiring {corner}: b/a at tap code 31 {rc['ba_ratio_max']:.3f} with resistance, "
                  f"{c['ba_ratio_max']:.3f} capacitance only ({100 * ba_error:+.1f} %)")
            print(f"wiring {corner}: boost at tap code 31 {rc['boost_max_db']:.2f} dB with resistance, "
                  f"{c['boost_max_db']:.2f} dB capacitance only ({boost_error:+.2f} dB)")
            print(f"wiring {corner}: tap delay {rc['tap_delay_ui']:.3f} UI with resistance, {c['tap_delay_ui']:.3f} UI")
            print(f"wiring {corner}: chain tails' ground {drop['chain_ground_mean_mv']:+.2f} mV from the replica's on "
                  f"average, {drop['chain_ground_worst_mv']:+.2f} mV at worst, tap DAC {drop['dac_ground_mv']:+.2f} mV")
            print(f"wiring {corner}: worst tail {drop['tail_rise_max_mv']:.2f} mV above the vss pin, "
                  f"worst vdd piece {drop['vdd_drop_max_mv']:.1f} mV below the vdd pin")
            print(verdict(corner, within, "at the reset gain code"))

            # Compare again after each netlist's own gain calibration
            rc_cal = read_figures(folder / "rc/spec/equalizer_cal" / corner / "command.log", CALIBRATED)
            c_cal = read_figures(folder / "c/spec/equalizer_cal" / corner / "command.log", CALIBRATED)
            ba_error, boost_error, within = compare(rc_cal, c_cal, "ba_tap31", "boost_tap31_db")
            met = met and within
            print(f"wiring {corner}: after calibration, gain code {rc_cal['gain_code']:.0f} with resistance and "
                  f"{c_cal['gain_code']:.0f} capacitance only, b/a at tap code 31 {rc_cal['ba_tap31']:.3f} and "
                  f"{c_cal['ba_tap31']:.3f} ({100 * ba_error:+.1f} %), boost {rc_cal['boost_tap31_db']:.2f} and "
                  f"{c_cal['boost_tap31_db']:.2f} dB ({boost_error:+.2f} dB)")
            print(verdict(corner, within, "after calibration"))
    except ReportError as error:
        print(f"wiring_report: {error}", file=sys.stderr)
        return 1
    print("wiring: met at every corner" if met else "wiring: not met")
    return 0 if met else 2


if __name__ == "__main__":
    sys.exit(main())
