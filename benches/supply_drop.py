#!/usr/bin/env python3
"""Equaliser supply drop at the operating point"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lane import codes as lane_codes, spice  # noqa: E402
from lane.trims import STATIC_TRIMS  # noqa: E402

OP_RAW = "supply_op.raw"
TAP_CODE = 31
NFET = "sky130_fd_pr__nfet_01v8"

# Devices biased from nchain, by the net on their far side
REPLICA = ("xbias_repsp", "xbias_repsn")
CHAIN = re.compile(r"xchain_xd(\d+)_src[pn]$")
DAC = re.compile(r"xfront_dacsrc\d$")


class DropError(Exception):
    pass


def base(node):
    """The schematic net of an extracted node: RC extraction names a net's other pieces NET__*"""
    return node.split("__")[0]


def parse_devices(text):
    """Kit devices of the equalizer subcircuit as (name, nodes, model, parameters)"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, seen = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == "equalizer":
            inside = seen = True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        if len(positional) < 2:
            raise DropError(f"device line {words[0]} is garbled")
        devices.append((words[0], positional[:-1], positional[-1], parameters))
    if not seen:
        raise DropError("the netlist has no equalizer subcircuit")
    if not devices:
        raise DropError("the equalizer subcircuit holds no device")
    return devices


def bias_groups(devices):
    """Supply-side nodes of every nfet whose gate is nchain, as group -> [(node, width)]"""
    groups = {}
    for name, nodes, model, parameters in devices:
        if model != NFET or len(nodes) != 4 or base(nodes[1]) != "nchain":
            continue
        drain, _, source, _ = nodes
        if base(source) != "vss":
            drain, source = source, drain
        if base(source) != "vss":
            raise DropError(f"{name} is biased from nchain but neither side is on vss")
        far = base(drain)
        chain = CHAIN.match(far)
        if far in REPLICA:
            group = "replica"
        elif chain:
            group = f"chain{int(chain.group(1)):02d}"
        elif DAC.match(far):
            group = "dac"
        else:
            group = far
        try:
            width = float(parameters["w"]) * float(parameters.get("m", 1))
        except (KeyError, ValueError):
            raise DropError(f"{name} has no readable width") from None
        groups.setdefault(group, []).append((source, width))
    if "replica" not in groups or not any(group.startswith("chain") for group in groups) or "dac" not in groups:
        raise DropError(f"the replica, chain or tap DAC tails are missing among {sorted(groups)}")
    return groups


def node_voltage(voltages, instance, node, supply):
    """A node of the instance, with its ports on the bench's own nets"""
    if node == "vss":
        return 0.0
    if node == "vdd":
        return supply
    key = f"{instance}.{node}".lower()
    if key not in voltages:
        raise DropError(f"the operating point has no voltage for {key}")
    return voltages[key]


def figures(devices, voltages, supply, instance="x1"):
    """Supply figures in mV: each tail group's ground against the replica's, and the worst drops"""
    groups = bias_groups(devices)
    grounds = {}
    for group, members in groups.items():
        total = sum(width for _, width in members)
        grounds[group] = sum(node_voltage(voltages, instance, node, supply) * width for node, width in members) / total
    replica = grounds["replica"]
    chain = {group: value - replica for group, value in grounds.items() if group.startswith("chain")}
    rises = [node_voltage(voltages, instance, node, supply) for members in groups.values() for node, _ in members]

    # Worst pieces of each rail, tails or not
    prefix = instance.lower() + "."
    vss = [value for key, value in voltages.items() if key.startswith(prefix + "vss__")]
    vdd = [value for key, value in voltages.items() if key.startswith(prefix + "vdd__")]
    worst_chain = max(chain, key=lambda group: abs(chain[group]))
    return {
        "replica_ground_mv": 1e3 * replica,
        "chain_ground_mean_mv": 1e3 * sum(chain.values()) / len(chain),
        "chain_ground_worst_mv": 1e3 * chain[worst_chain],
        "dac_ground_mv": 1e3 * (grounds["dac"] - replica),
        "tail_rise_max_mv": 1e3 * max(rises),
        "vss_rise_max_mv": 1e3 * max(vss + [0.0]),
        "vdd_drop_max_mv": 1e3 * (supply - min(vdd + [supply])),
    }, {group: 1e3 * (value - replica) for group, value in sorted(grounds.items())}


def deck(header, netlist, vdd, delay_code, gain_code=lane_codes.GAIN_RESET):
    lines = ["Equaliser supply drop at the operating point", f".include {header}", f".include {netlist}",
             f"vsup vdd 0 {vdd}", "iref vdd ref 50u", "rref vdd ref 1meg",
             f"vinp src 0 {0.694 * vdd:.6g}", "rinp src inp 50", "rinn src inn 50"]

    # Tap code 31 draws the most DAC current through the tap pair
    codes = {"cal": 0, "calstep": 0, "calneg": 0}
    codes.update({f"tap{4 - i}": bit for i, bit in enumerate(lane_codes.bits(TAP_CODE, 5))})
    codes.update({f"delay{3 - i}": bit for i, bit in enumerate(lane_codes.bits(delay_code, 4))})
    codes.update({f"degen{bit}": 0 for bit in range(3)})
    codes.update({f"gain{5 - i}": bit for i, bit in enumerate(lane_codes.bits(gain_code, 6))})
    for name, bit in codes.items():
        lines.append(f"v{name} {name} 0 {vdd * bit:.6g}")
    lines += ["x1 inp inn outp outn cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 "
              "degen2 degen1 degen0 gain5 gain4 gain3 gain2 gain1 gain0 ref vdd 0 equalizer",
              ".option noopiter klu", ".control", "op", "set filetype=ascii", f"write {OP_RAW} all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"supply_drop: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    if process not in STATIC_TRIMS:
        print(f"supply_drop: unknown process {process!r}", file=sys.stderr)
        return 1
    delay_code = STATIC_TRIMS[process]["delay"]
    print(f"supply_drop: operating point at tap code {TAP_CODE}, delay code {delay_code}, "
          f"gain code {lane_codes.GAIN_RESET}, vdd {vdd} V")
    try:
        spice.run(deck(header, netlist, vdd, delay_code), folder, "supply_drop")
        voltages = spice.read_operating_point(folder / OP_RAW)
        devices = parse_devices(Path(netlist).read_text())
        results, grounds = figures(devices, voltages, vdd)
    except (spice.SimulationError, DropError, OSError) as error:
        print(f"supply_drop: {error}", file=sys.stderr)
        return 1
    for group, value in grounds.items():
        print(f"supply_drop: {group} tails' ground {value:+.3f} mV from the replica's")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
