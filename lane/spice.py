"""ngspice runs for the lane benches"""
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\n"
FATAL = re.compile(r"(^error|\berror:|fatal|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|could not find|transient op started)", re.I | re.M)

# a singular matrix met during true gmin or source stepping, with nothing but blank lines before its completion
RECOVERED = re.compile(r"Warning: singular matrix:  ?check node \S+\s*\n(?:\s*\n)*"
                       r"Note: (?:True gmin|Source) stepping completed")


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
    problem = fatal(text)
    if problem:
        raise SimulationError(f"{deck.name}: '{problem}' in {log}")
    return text


def cpu_seconds():
    """CPU time of this process and of the finished child processes, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fatal(text):
    """The first line of an ngspice log that voids the run, or None.

    A singular-matrix warning inside gmin or source stepping that ngspice then reports completed is part of
    the operating-point search, not a failure; any other match voids the run."""
    recovered = [match.span() for match in RECOVERED.finditer(text)]
    for match in FATAL.finditer(text):
        if not any(start <= match.start() < end for start, end in recovered):
            return match.group(0)
    return None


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


def read_operating_point(path):
    """Node voltages of an ASCII raw file written by 'write' after an op.

    Device-internal nodes (names with '#') and branch currents are left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"can't read {path}: {error}") from error
    if "Plotname: Operating Point" not in lines or "Variables:" not in lines or "Values:" not in lines:
        raise SimulationError(f"{path} is not an ASCII raw file of an operating point")
    first, last = lines.index("Variables:"), lines.index("Values:")
    variables = [line.split() for line in lines[first + 1:last]]
    values = [line.split() for line in lines[last + 1:] if line.strip()]
    count = [line.split(":")[1] for line in lines[:first] if line.startswith("No. Variables:")]
    if not count or int(count[0]) != len(variables) or len(values) != len(variables):
        raise SimulationError(f"{path}: {len(values)} values for {len(variables)} variables")
    voltages = {}
    for index, (variable, value) in enumerate(zip(variables, values)):
        if len(variable) != 3 or int(variable[0]) != index or len(value) not in (1, 2):
            raise SimulationError(f"{path}: unreadable variable {index}")
        name, kind = variable[1], variable[2]
        try:
            number = float(value[-1])
        except ValueError as error:
            raise SimulationError(f"{path}: value of {name} is not a number") from error
        if kind == "voltage" and "#" not in name:
            if not (name.startswith("v(") and name.endswith(")")):
                raise SimulationError(f"{path}: voltage {name} is not named v(node)")
            voltages[name[2:-1]] = number
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages


def nodesets(voltages):
    """.nodeset lines that start the operating-point search at the given node voltages."""
    return [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]


# sources without breakpoints

def time_pwl(name, node, times, values, width=8):
    """A B source that follows a PWL waveform of time and holds its last value."""
    # pwl() extrapolates the last segment, so a flat point is added a microsecond on.
    times, values = list(times) + [times[-1] + 1e-6], list(values) + [values[-1]]
    pairs = [f"{t:.9g}, {v:.6g}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 V = pwl(time,"]
    for index in range(0, len(pairs), width):
        lines.append("+ " + ", ".join(pairs[index:index + width]) + ("," if index + width < len(pairs) else ")"))
    return lines


def pulse_points(line, stop):
    """Corners of a PULSE source line up to stop, as (name, node, times, values)."""
    words = line.replace("(", " ").replace(")", " ").split()
    if len(words) != 11 or words[3].upper() != "PULSE":
        raise ValueError(f"not a PULSE source: {line}")
    first, second, delay, rise, fall, width, period = (float(word) for word in words[4:])
    times, values = [0.0], [first]
    edge = delay
    while edge < stop:
        times += [edge, edge + rise, edge + rise + width, edge + rise + width + fall]
        values += [first, second, second, first]
        edge += period
    times.append(edge)
    values.append(first)
    return words[0], words[1], times, values
