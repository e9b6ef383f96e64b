"""ngspice runs for the lane benches"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\n"
FATAL = re.compile(r"(^error|\berror:|fatal|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|could not find)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def run(deck_text, folder, name, timeout=4 * 3600):
    """Write a deck into folder, run ngspice in batch on one thread, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    print(f"  ngspice {deck.name} ...", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran over {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    match = FATAL.search(text)
    if match:
        raise SimulationError(f"{deck.name}: '{match.group(0)}' in {log}")
    return text


def subckt_text(path, name):
    """One .subckt block from a SPICE file."""
    lines = Path(path).read_text().splitlines()
    out, inside = [], False
    for line in lines:
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            out.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise SimulationError(f"no subcircuit {name} in {path}")


def defines(text, name):
    return re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.I | re.M) is not None
