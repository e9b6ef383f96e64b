#!/usr/bin/env python3
"""Model headers for each corner of the lane"""
import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVEL = {"typ": "typical", "high": "high", "low": "low"}


def header(corner, combined):
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    rescap = f"res_{LEVEL[res]}__cap_{LEVEL[cap]}"
    parameters = {"typ": "nom", "high": "high", "low": "low"}
    lines = [
        f"* {corner['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{parameters[res]}.spice",
        f".include {combined}/continuous/parameters_cap_{parameters[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(ROOT / "signoff/rx.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "build/headers"))
    args = parser.parse_args()
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise SystemExit(f"no model folder {combined}")
    corners = tomllib.loads(Path(args.limits).read_text())["corner"]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (out / f"{corner['name']}.spice").write_text(header(corner, combined))
        print(f"header {corner['name']}")


if __name__ == "__main__":
    main()
