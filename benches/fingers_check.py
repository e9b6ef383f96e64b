#!/usr/bin/env python3
"""Merged fingers against Magic's own netlist"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from fingers import FingerError, is_fet, number, parse_device  # noqa: E402

# A finger carrying less than FLOOR is judged against FLOOR, so off switches and varactors
# do not blow up the relative figure.
FLOOR = 1e-6
CURRENT_LIMIT = 1e-3
AREA_LIMIT = 1e-4

# Code states of the two operating points, so every switch conducts in one of them
# Gain codes 32 and 31 turn every trim switch on in one state or the other
STATES = {
    "tap31": {"cal": 0, "calstep": 0, "calneg": 0, "tap": 31, "delay": 5, "degen": 7, "gain": 32},
    "cal": {"cal": 1, "calstep": 1, "calneg": 1, "tap": 0, "delay": 10, "degen": 0, "gain": 31},
}
SINGLES = ("cal", "calstep", "calneg")
BUSES = {"tap": 5, "delay": 4, "degen": 3, "gain": 6}
IREF = 50e-6
INPUT_COMMON_MODE = 0.694

FATAL = ("error", "fatal", "aborted", "singular matrix", "no such vector", "could not find", "not available")
SPICEINIT = "set num_threads=1\n"


class CheckError(RuntimeError):
    pass


class Transistor:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model = name, nodes, model
        self.width = number(params["w"])
        self.length = number(params["l"])
        self.count = int(number(params.get("m", "1")))
        self.areas = {key: number(params[key]) for key in ("ad", "as", "pd", "ps")}

    @property
    def place(self):
        drain, gate, source, body = self.nodes
        return self.model, self.length, gate, body, tuple(sorted((drain, source)))

    @property
    def key(self):
        return self.place + (self.width,)


def read_netlist(text):
    """Top cell name, its ports and its transistors"""
    header = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise CheckError(f"expected one subcircuit, found {len(header)}")
    cell, ports = header[0][1], header[0][2:]
    transistors = []
    for line in text.splitlines():
        if not line[:1] in ("X", "x"):
            continue
        try:
            name, nodes, model, params = parse_device(line)
        except FingerError as error:
            raise CheckError(str(error)) from None
        if not is_fet(model):
            continue
        if len(nodes) != 4 or any(key not in params for key in ("w", "l", "ad", "as", "pd", "ps")):
            raise CheckError(f"{name} is not a whole transistor: {line.strip()}")
        transistors.append(Transistor(name, nodes, model, params))
    if not transistors:
        raise CheckError("the netlist holds no transistor")
    return cell, ports, transistors


def pair_up(raw, merged):
    """Each merged transistor's name with the names of the raw fingers it stands for"""
    # Fingers pair by their nets, model and length, and by width too only where the merged netlist
    # has two widths on the same nets. A merge that sums the widths then still pairs, and its
    # currents show the difference.
    places = defaultdict(list)
    for device in merged:
        places[device.place].append(device)
    fingers = defaultdict(list)
    for device in raw:
        if device.count != 1:
            raise CheckError(f"{device.name} in the raw netlist has m={device.count}")
        candidates = places.get(device.place, [])
        if len(candidates) > 1:
            candidates = [target for target in candidates if target.width == device.width]
        if len(candidates) != 1:
            raise CheckError(f"finger {device.name} has {len(candidates)} merged transistors")
        fingers[candidates[0].name].append(device.name)
    empty = [device.name for device in merged if not fingers[device.name]]
    if empty:
        raise CheckError(f"merged transistors with no finger: {', '.join(empty[:5])}")
    return {device.name: fingers[device.name] for device in merged}


def static_totals(transistors):
    """Gate width by gate net and model, and junction area and perimeter by net"""
    totals = defaultdict(float)
    for device in transistors:
        drain, gate, source, _ = device.nodes
        totals[("gate", gate, device.model, device.length)] += device.width * device.count
        for side, net in (("d", drain), ("s", source)):
            totals[("area", net)] += device.areas["a" + side] * device.count
            totals[("perimeter", net)] += device.areas["p" + side] * device.count
    return totals


def compare_static(raw, merged):
    """Worst relative difference of the totals, and its key"""
    raw_totals, merged_totals = static_totals(raw), static_totals(merged)
    if set(raw_totals) != set(merged_totals):
        extra = sorted(set(raw_totals) ^ set(merged_totals), key=str)
        raise CheckError(f"totals on different nets or gates: {extra[:5]}")
    worst = (0.0, None)
    for key, value in raw_totals.items():
        difference = abs(merged_totals[key] - value) / max(abs(value), 1e-9)
        if difference > worst[0]:
            worst = (difference, key)
    return worst


def deck(header, netlist, cell, ports, transistors, folder):
    """Two operating points, each printing every transistor's drain current and every node voltage"""
    known = {"inp", "inn", "outp", "outn", "iref", "vdd", "vss", *SINGLES}
    for bus, width in BUSES.items():
        known |= {f"{bus}{bit}" for bit in range(width)}
    if set(ports) != known:
        raise CheckError(f"unexpected ports of {cell}: {' '.join(ports)}")
    nodes = {port: port for port in ports}
    nodes["vdd"], nodes["vss"] = "vdda", "0"
    lines = [
        "Fingers check operating point",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "vmeas vdd vdda 0",
        f"iiref vdda iref {IREF}",
        f"vinp inp 0 {{{INPUT_COMMON_MODE}*vdd}}",
        f"vinn inn 0 {{{INPUT_COMMON_MODE}*vdd}}",
        "rlp outp 0 1g",
        "rln outn 0 1g",
    ]
    first = next(iter(STATES.values()))
    for port, level in levels(first).items():
        lines.append(f"v{port} {port} 0 {{{level}*vdd}}")
    lines.append(f"xdut {' '.join(nodes[port] for port in ports)} {cell}")
    lines += [".option noopiter", ".control", "option numdgt=12"]
    for index, (state, codes) in enumerate(STATES.items()):
        if index:
            for port, level in levels(codes).items():
                lines.append(f"alter v{port} dc = {level}*@vsup[dc]")
        lines.append("op")
        lines.append(f"print all > {folder}/volts_{state}.txt")
        lines.append(f"let supply = i(vmeas)")
        names = ["supply"]
        for device in transistors:
            inner = "m" + device.model
            vector = f"id_{device.name.lower()}"
            lines.append(f"let {vector} = @m.xdut.{device.name.lower()}.{inner}[id]")
            names.append(vector)
        for start in range(0, len(names), 50):
            redirect = ">" if start == 0 else ">>"
            lines.append(f"print {' '.join(names[start:start + 50])} {redirect} {folder}/currents_{state}.txt")
        lines.append(f"echo \"end\" >> {folder}/currents_{state}.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(codes):
    """Each code port's level as a fraction of vdd"""
    out = {name: codes[name] for name in SINGLES}
    for bus, width in BUSES.items():
        for bit in range(width):
            out[f"{bus}{bit}"] = (codes[bus] >> bit) & 1
    return out


LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(text, ended=False):
    """name = value lines; with ended, the file must close with its end marker"""
    values = {}
    lines = [line for line in text.splitlines() if line.strip()]
    if ended:
        if not lines or lines[-1].strip() != "end":
            raise CheckError("the values have no end marker, so the run stopped early")
        lines = lines[:-1]
    for line in lines:
        match = LINE.match(line)
        if not match:
            raise CheckError(f"garbled line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"garbled value in {line!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    if not values:
        raise CheckError("no values")
    return values


def compare_currents(groups, raw, merged):
    """Worst relative difference of a merged transistor's current from its fingers' sum"""
    # The kit's id follows the channel's own direction whichever way round a finger is written,
    # so the fingers' magnitudes add.
    worst = (-1.0, None, 0.0, 0.0)
    for name, fingers in groups.items():
        target = f"id_{name.lower()}"
        if target not in merged:
            raise CheckError(f"no current for {name} in the merged run")
        total = 0.0
        for finger in fingers:
            vector = f"id_{finger.lower()}"
            if vector not in raw:
                raise CheckError(f"no current for finger {finger} in the raw run")
            total += abs(raw[vector])
        difference = abs(abs(merged[target]) - total) / max(total, FLOOR)
        if difference > worst[0]:
            worst = (difference, name, total, merged[target])
    return worst


def compare_voltages(raw, merged):
    """Worst node voltage difference over the nodes both runs hold, for the record only, because a node that
    no current sets (the dump node at tap code 31) wanders by a fraction of a millivolt between any two runs"""
    nodes = [name for name in raw if name in merged and not name.startswith("@") and "#" not in name]
    if len(nodes) < 10:
        raise CheckError(f"only {len(nodes)} node voltages in common")
    worst = max(nodes, key=lambda node: abs(raw[node] - merged[node]))
    return abs(raw[worst] - merged[worst]), worst


def run(deck_text, folder, name):
    """Run one deck and return its CPU seconds"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / f"{name}.sp").write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exit {result.returncode}, see {folder / name}.log")
    for line in log.lower().splitlines():
        if any(word in line for word in FATAL):
            raise CheckError(f"ngspice: '{line.strip()}' in {folder / name}.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def check_corner(corner, header, netlists, parsed, groups, out):
    """Both netlists at one corner; returns the figures and whether they hold"""
    results = {}
    cpu = 0.0
    for kind, path in netlists.items():
        cell, ports, transistors = parsed[kind]
        folder = out / corner / kind
        print(f"fingers_check: {corner}, {kind} netlist ({len(transistors)} transistors)", flush=True)
        cpu += run(deck(header, path, cell, ports, transistors, folder), folder, "operating_point")
        results[kind] = {}
        for state in STATES:
            currents = folder / f"currents_{state}.txt"
            volts = folder / f"volts_{state}.txt"
            if not currents.is_file() or not volts.is_file():
                raise CheckError(f"{folder} lacks the {state} values")
            results[kind][state] = (read_values(currents.read_text(), ended=True), read_values(volts.read_text()))
    holds = True
    figures = {}
    for state in STATES:
        raw_currents, raw_volts = results["raw"][state]
        merged_currents, merged_volts = results["merged"][state]
        difference, name, total, value = compare_currents(groups, raw_currents, merged_currents)
        supply = (raw_currents["supply"], merged_currents["supply"])
        supply_difference = abs(supply[1] - supply[0]) / abs(supply[0])
        volt_difference, node = compare_voltages(raw_volts, merged_volts)
        print(f"fingers_check: {corner} {state}: worst current {100 * difference:.2g} % ({name}, fingers "
              f"{1e6 * total:.3f} uA, merged {1e6 * value:.3f} uA), worst node {1e3 * volt_difference:.4f} mV "
              f"({node}), supply {1e3 * supply[0]:.3f} mA raw and {1e3 * supply[1]:.3f} mA merged", flush=True)
        holds &= difference <= CURRENT_LIMIT and supply_difference <= CURRENT_LIMIT
        figures[state] = (difference, volt_difference, supply)
    return holds, figures, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default=str(ROOT / "build/extracted/equalizer_asdrawn.spice"))
    parser.add_argument("--merged", default=str(ROOT / "build/extracted/equalizer_merged.spice"))
    parser.add_argument("--header-dir", default=str(ROOT / "build/headers"))
    parser.add_argument("--corners", default="tt,ff_hot")
    parser.add_argument("--out", default=str(ROOT / "build/fingers_check"))
    args = parser.parse_args()

    # Read both netlists and pair every merged transistor with its fingers
    netlists = {"raw": Path(args.raw).resolve(), "merged": Path(args.merged).resolve()}
    parsed = {}
    for kind, path in netlists.items():
        if not path.is_file():
            raise CheckError(f"no {kind} netlist {path}")
        parsed[kind] = read_netlist(path.read_text())
    if parsed["raw"][:2] != parsed["merged"][:2]:
        raise CheckError("the two netlists differ in cell name or ports")
    groups = pair_up(parsed["raw"][2], parsed["merged"][2])
    print(f"fingers_check: {len(parsed['raw'][2])} fingers in {len(groups)} merged transistors", flush=True)

    # Compare gate widths and junctions net by net
    area_difference, area_key = compare_static(parsed["raw"][2], parsed["merged"][2])
    print(f"fingers_check: worst gate width or junction total {100 * area_difference:.5f} % ({area_key})", flush=True)
    holds = area_difference <= AREA_LIMIT

    # Operating points at each corner
    out = Path(args.out).resolve()
    cpu = 0.0
    for corner in [c for c in args.corners.split(",") if c]:
        header = Path(args.header_dir).resolve() / f"{corner}.spice"
        if not header.is_file():
            raise CheckError(f"no model header {header}, run make headers")
        corner_holds, _, corner_cpu = check_corner(corner, header, netlists, parsed, groups, out)
        holds &= corner_holds
        cpu += corner_cpu
    print(f"fingers_check: {cpu:.1f} CPU s in ngspice", flush=True)
    print(f"fingers_check: {'PASS' if holds else 'FAIL'} (limits {100 * CURRENT_LIMIT:g} % a current, "
          f"{100 * AREA_LIMIT:g} % a total)")
    return 0 if holds else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"fingers_check: {error}", file=sys.stderr)
        sys.exit(1)
