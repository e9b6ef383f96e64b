#!/usr/bin/env python3
"""Equaliser gain calibration bench"""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import codes, spice  # noqa: E402
from lane.trims import static_trims  # noqa: E402

# Slicer trim threshold V = TRIM_STEP * c / (1 + |c| / TRIM_KNEE) for code c in -TRIM_MAX..TRIM_MAX
TRIM_STEP = 3.1e-3
TRIM_KNEE = 160.0
TRIM_MAX = 63

GAIN_BITS = 6
TARGET = 0.867
CAL_TAP = 31
LOW_FREQUENCY = 1e6
BOOST_FREQUENCY = 800e6
# The chosen code's readings are taken again in the final run and must repeat to this, in volts.
GUARD_TOLERANCE = 1e-6
# A lock error beyond this at any reading means the lock sits in a latched state, not in regulation.
LOCK_LIMIT = 0.02
TRANSIENT_OP = re.compile(r"(?m)^Note: Transient op (started|finished successfully)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


class CalibrationError(RuntimeError):
    pass


# slicer readings

def trim_threshold(code):
    """Threshold of the slicer's trim code, in volts."""
    if not -TRIM_MAX <= code <= TRIM_MAX:
        raise CalibrationError(f"trim code {code} beyond +-{TRIM_MAX}")
    return TRIM_STEP * code / (1 + abs(code) / TRIM_KNEE)


def trim_code(volts):
    """Trim code whose threshold lies nearest to volts, as the offset search leaves it."""
    if not math.isfinite(volts):
        raise CalibrationError(f"unreadable slicer input {volts}")
    codes_ = range(-TRIM_MAX, TRIM_MAX + 1)
    return min(codes_, key=lambda code: (abs(trim_threshold(code) - volts), abs(code)))


def step_reading(plus, minus):
    """Output step read through the trim: threshold of the + reading less that of the - reading, and
    whether either reading ended at the end of the trim range."""
    high, low = trim_code(plus), trim_code(minus)
    saturated = abs(high) == TRIM_MAX or abs(low) == TRIM_MAX
    return trim_threshold(high) - trim_threshold(low), saturated


def ratio(m31, m0):
    """b/a at the tap code from the steps at that code and at tap code 0."""
    if not m0 > 0:
        raise CalibrationError(f"the step at tap code 0 reads {m0 * 1e3:.2f} mV, so the step has no positive gain")
    return 1 - m31 / m0


# search

def search(measure, target=TARGET, bits=GAIN_BITS):
    """Successive approximation on the gain code, most significant bit first from the reset code.

    measure(code) returns b/a at the calibration tap code. A bit is kept while b/a stays at or under
    the target, since a higher code raises b/a. One more trial then reads the neighbour of the answer
    not read yet (code 0 itself when no bit was kept), and the code nearer the target wins."""
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = measure(code)
        return readings[code]

    code = 0
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    for candidate in candidates:
        read(candidate)
    chosen = min(candidates, key=lambda candidate: (abs(readings[candidate] - target), candidate))
    return chosen, readings


# deck

def bits_source(name, node, control, width, vdd):
    lines = []
    for bit in range(width):
        level = (f"floor(floor(v({control}) + 0.5) / {2 ** bit}) - "
                 f"2 * floor(floor(v({control}) + 0.5) / {2 ** (bit + 1)})")
        lines.append(f"B{name}{bit} {node}{bit} 0 V = {vdd} * ({level})")
    return lines


def netlist(env, vdd, trims):
    """The equaliser with the lane's four slicers on its outputs, its codes on sources.

    Every run of a sample takes these lines unchanged, so each draws the same mismatch. Leaving the
    slicers out of the search's runs changed the equaliser's own draws (a 7 % larger step at tt, seed 1).
    KLU is left off, because its operating points fell back to a transient at tt with mismatch."""
    header, cells = env["header"], env["netlist"]
    lines = [f"* equaliser gain calibration, corner {env['corner']}", f".include {header}", f".include {cells}"]
    if not spice.defines(Path(cells).read_text(), "slicer"):
        lines.append(f".include {ROOT / 'blocks/slicer.sp'}")
    common = 0.694 * vdd
    lines += [
        "vsup vdd 0 {vdd}",
        "irefq vdd iref 50u", "rref vdd iref 1meg", "cref vdd iref 1p",
        f"vinp srcp 0 dc {common:.6g} ac 0.5", f"vinn srcn 0 dc {common:.6g} ac 0.5 180",
        "rinp srcp inp 50", "rinn srcn inn 50",
        "vcal cal 0 0", "vcalstep calstep 0 0", "vcalneg calneg 0 0",
        "vcode code 0 0", f"vgain gcode 0 {codes.GAIN_RESET}",
    ]
    lines += bits_source("tap", "tap", "code", 5, vdd)
    lines += bits_source("gain", "gain", "gcode", GAIN_BITS, vdd)
    statics = [(f"delay{3 - i}", b) for i, b in enumerate(codes.bits(trims["delay"], 4))]
    statics += [(f"degen{2 - i}", b) for i, b in enumerate(codes.bits(trims["degen"], 3))]
    lines += [f"v{pin} {pin} 0 {vdd * level:.6g}" for pin, level in statics]
    pins = ("inp inn outp outn cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 "
            "degen2 degen1 degen0 gain5 gain4 gain3 gain2 gain1 gain0 iref vdd 0")
    lines.append(f"xeq {pins} equalizer")

    # output bus and the four slicers, the evaluating pair held high and the other low, trims at 0
    lines += ["cwp outp 0 30f", "cwn outn 0 30f", f"vckhi ckhi 0 {vdd}", "vcklo cklo 0 0", "vtrim trimlo 0 0"]
    trim = " ".join(["trimlo"] * 7)
    for name, clock in (("d0", "ckhi"), ("d1", "cklo"), ("e0", "ckhi"), ("e1", "cklo")):
        lines.append(f"x{name} outp outn {clock} {name}p {name}n {trim} vdd 0 slicer")
    lines.append(".option noopiter")
    return lines


def lock_nodes(cells):
    """The lock amplifier's input nodes, named as the schematic's hierarchy or as the flat extraction."""
    flat = re.search(r"\bxbias_target\b", Path(cells).read_text()) is not None
    return tuple(f"xeq.xbias{'_' if flat else '.'}{node}" for node in ("target", "repoutn"))


def step_lines(tap, gain, vdd, lock=("xeq.xbias.target", "xeq.xbias.repoutn")):
    """Output with the + and - step at one tap and gain code, echoed as 'step TAP GAIN SIGN VOLTS'.

    Every slicer is held in precharge, which leaves its latch nothing to decide at the operating point."""
    lines = ["alter vckhi dc = 0", f"alter vcode dc = {tap}", f"alter vgain dc = {gain}", f"alter vcal dc = {vdd}",
             f"alter vcalstep dc = {vdd}"]
    for sign, level in (("plus", 0), ("minus", vdd)):
        lines += [f"alter vcalneg dc = {level}", "op", "let out = v(outp) - v(outn)",
                  f"let lock = v({lock[0]}) - v({lock[1]})",
                  f'echo "step {tap} {gain} {sign} $&out"', f'echo "lock {tap} {gain} {sign} $&lock"', "destroy all"]
    lines += ["alter vcal dc = 0", "alter vcalstep dc = 0", "alter vcalneg dc = 0"]
    return lines


def deck(env, vdd, trims, control):
    return "\n".join(netlist(env, vdd, trims) + [".control"] + control + [".endc", ".end"]) + "\n"


def run(text, folder, name):
    """Run a deck through lane.spice, where an operating point found by ngspice's transient fallback
    is allowed. The precharged slicers leave nothing bistable, and every reading's lock error is
    checked instead."""
    try:
        return spice.run(text, folder, name)
    except spice.SimulationError as error:
        if "transient op started" not in str(error).lower():
            raise
    log = (Path(folder) / f"{name}.log").read_text()
    problem = spice.fatal(TRANSIENT_OP.sub("", log))
    if problem:
        raise spice.SimulationError(f"{name}.sp: '{problem}' in {Path(folder) / name}.log")
    return log


def check_lock(log):
    """Every reading's lock error, which must hold within LOCK_LIMIT."""
    errors = [float(value) for value in re.findall(rf"(?m)^lock \d+ \d+ (?:plus|minus) ({NUMBER})\s*$", log)]
    if not errors or not all(math.isfinite(value) for value in errors):
        raise CalibrationError("no lock error in the log")
    worst = max(errors, key=abs)
    if abs(worst) > LOCK_LIMIT:
        raise CalibrationError(f"lock error {worst * 1e3:+.1f} mV, so the lock is latched, not in regulation")
    return worst


def read_steps(log):
    """Output voltages by (tap, gain, sign) from the step lines of a log."""
    check_lock(log)
    found = {}
    for match in re.finditer(rf"(?m)^step (\d+) (\d+) (plus|minus) ({NUMBER})\s*$", log):
        key = (int(match.group(1)), int(match.group(2)), match.group(3))
        value = float(match.group(4))
        if key in found or not math.isfinite(value):
            raise CalibrationError(f"step reading {key} repeated or unreadable")
        found[key] = value
    return found


def step(found, tap, gain):
    try:
        return found[(tap, gain, "plus")], found[(tap, gain, "minus")]
    except KeyError:
        raise CalibrationError(f"no step reading at tap code {tap}, gain code {gain}") from None


def final_lines(gain, vdd, lock):
    """At the chosen gain code: the step at the calibration tap again, and the response at tap codes 0
    and 31 at low frequency and at 800 MHz."""
    lines = step_lines(CAL_TAP, gain, vdd, lock) + [f"alter vckhi dc = {vdd}"]
    for tap in (0, CAL_TAP):
        lines += [f"alter vcode dc = {tap}",
                  f"ac lin 3 {LOW_FREQUENCY:.4e} {BOOST_FREQUENCY:.4e}",
                  "let h = v(outp) - v(outn)",
                  "let low_re = real(h[0])", "let low_im = imag(h[0])", "let high = mag(h[2])",
                  f'echo "ac {tap} $&low_re $&low_im $&high"', "destroy all"]
    return lines


def read_final(log):
    """Low-frequency response (complex) and 800 MHz magnitude at tap codes 0 and 31."""
    ac = {}
    for match in re.finditer(rf"(?m)^ac (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", log):
        values = [float(match.group(k)) for k in (2, 3, 4)]
        tap = int(match.group(1))
        if tap in ac or not all(math.isfinite(v) for v in values):
            raise CalibrationError(f"repeated or unreadable AC line '{match.group(0)}'")
        ac[tap] = (complex(values[0], values[1]), values[2])
    if sorted(ac) != [0, CAL_TAP]:
        raise CalibrationError(f"AC readings at tap codes {sorted(ac)}, not 0 and {CAL_TAP}")
    return ac


def summary(ac):
    """b/a at the calibration tap from AC at low frequency, the boost there at 800 MHz over low frequency,
    and the lesser DC gain of tap codes 0 and 31.

    Code 31 switches every DAC bit to the tap pair, so no other code gives the tap more current, and the
    DC gain a - b is least at code 31 or, if the tap's sign turns, at code 0."""
    main, _ = ac[0]
    low, high = ac[CAL_TAP]
    if abs(main) == 0 or abs(low) == 0:
        raise CalibrationError("zero response at low frequency")
    ba = 1 - (low / main).real
    boost = 20 * math.log10(high / abs(low))
    return ba, boost, min(main.real, low.real)


def main():
    env = {"corner": os.environ["SIGNOFF_CORNER"], "netlist": os.environ["SIGNOFF_NETLIST"],
           "header": os.environ["SIGNOFF_HEADER"]}
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    trims = static_trims(os.environ["SIGNOFF_PROCESS"])
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    begin = spice.cpu_seconds()
    print(f"gain calibration at {env['corner']}, seed {seed}, delay code {trims['delay']}, target b/a {TARGET}",
          flush=True)

    # Step at tap code 0, read once
    lock = lock_nodes(env["netlist"])
    log = run(deck(env, vdd, trims, step_lines(0, codes.GAIN_RESET, vdd, lock)), folder, "step_tap0")
    plus0, minus0 = step(read_steps(log), 0, codes.GAIN_RESET)
    m0, saturated0 = step_reading(plus0, minus0)
    print(f"  tap 0: output {plus0 * 1e3:+.2f} and {minus0 * 1e3:+.2f} mV, read as m0 = {m0 * 1e3:.2f} mV", flush=True)
    saturated = int(saturated0)
    outputs = {}

    # Search the gain code
    def measure(gain):
        nonlocal saturated
        text = run(deck(env, vdd, trims, step_lines(CAL_TAP, gain, vdd, lock)), folder, f"trial_{gain}")
        plus, minus = step(read_steps(text), CAL_TAP, gain)
        outputs[gain] = (plus, minus)
        m31, clipped = step_reading(plus, minus)
        saturated += int(clipped)
        value = ratio(m31, m0)
        print(f"  gain code {gain}: tap {CAL_TAP} output {plus * 1e3:+.2f} and {minus * 1e3:+.2f} mV, "
              f"m31 = {m31 * 1e3:.2f} mV, b/a read {value:.4f}", flush=True)
        return value

    chosen, readings = search(measure)
    print(f"  search kept gain code {chosen} after {len(readings)} trials", flush=True)

    # Judge the chosen code
    log = run(deck(env, vdd, trims, final_lines(chosen, vdd, lock)), folder, "final")
    again = step(read_steps(log), CAL_TAP, chosen)
    if max(abs(a - b) for a, b in zip(again, outputs[chosen])) > GUARD_TOLERANCE:
        raise CalibrationError(f"the final run reads {again} at gain code {chosen} against {outputs[chosen]}, "
                               "so it did not keep the sample's mismatch")
    ac = read_final(log)
    ba, boost, least = summary(ac)
    print(f"  DC gain {ac[0][0].real:.4f} at tap 0 and {ac[CAL_TAP][0].real:.4f} at tap {CAL_TAP}", flush=True)
    print(f"gain_code = {chosen}")
    print(f"ba_read = {readings[chosen]:.5f}")
    print(f"ba_tap31 = {ba:.5f}")
    print(f"boost_tap31_db = {boost:.4f}")
    print(f"dc_gain_min = {least:.5f}")
    print(f"saturated_readings = {saturated}")
    print(f"cpu_s = {spice.cpu_seconds() - begin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CalibrationError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
