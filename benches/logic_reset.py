#!/usr/bin/env python3
"""Icarus reset test of the lane logic."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = Path("tests") / "logic" / "reset_unknown.sv"
TOP = "reset_unknown"
COUNT_LINE = re.compile(r"^unknown_outputs = (\d+)$")


class LogicResetError(RuntimeError):
    """The reset test could not be built, run or read."""


def parse_unknown_outputs(text):
    """Return the count from the single 'unknown_outputs = N' line of the testbench log."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("unknown_outputs"):
            continue
        match = COUNT_LINE.match(line)
        if not match:
            raise LogicResetError(f"garbled count line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise LogicResetError("no unknown_outputs line in the testbench log")
    if len(counts) > 1:
        raise LogicResetError(f"{len(counts)} unknown_outputs lines in the testbench log")
    return counts[0]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicResetError(f"{name} is not on PATH")
    return path


def _run(command, log):
    print("  " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise LogicResetError(f"{Path(command[0]).name} timed out") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicResetError(f"{Path(command[0]).name} failed with code {result.returncode}, see {log}")
    return result.stdout


def unknown_outputs(root, build_dir):
    """Build the reset testbench with Icarus, run it and return the count of unknown outputs."""
    root = Path(root)
    build_dir = Path(build_dir)
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")

    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise LogicResetError(f"no SystemVerilog sources in {root / 'rtl'}")
    testbench = root / TESTBENCH
    if not testbench.is_file():
        raise LogicResetError(f"missing testbench {testbench}")

    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / f"{TOP}.vvp"
    if image.exists():
        image.unlink()

    print(f"logic_reset: compiling {len(sources)} modules and {TESTBENCH}", flush=True)
    _run([iverilog, "-g2012", "-o", str(image), "-s", TOP, str(testbench), *map(str, sources)],
         build_dir / "iverilog.log")

    print("logic_reset: running the testbench", flush=True)
    output = _run([vvp, "-n", str(image)], build_dir / "vvp.log")
    return parse_unknown_outputs(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="project root")
    parser.add_argument("--build", default=None, help="build folder (default build/logic_reset)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    build_dir = Path(arguments.build) if arguments.build else root / "build" / "logic_reset"
    try:
        count = unknown_outputs(root, build_dir)
    except LogicResetError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
