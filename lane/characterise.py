"""Block characterisation for the lane model"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import transmitter  # noqa: E402
from lane import codes, measure, spice  # noqa: E402
from model import large_signal, peak_distortion, spectral, transitions  # noqa: E402

UI = 625e-12
CLOCK = 2 * UI
START = 2e-9
IREF = 50e-6
# A 50 ps cap moved the interpolator's edges by up to 2.5 ps and saved only 8 % of its run.
TMAX = 25e-12
# The slicer run gives the same thresholds and aperture with a 50 ps cap, in a quarter less time.
SLICER_TMAX = 50e-12
TAP_CODES = list(range(32))
# The offset follows the tap current, so it is taken at every fourth code and interpolated.
OFFSET_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
# The cal path's step is read at tap codes 0 and 31, as the gain search reads it, at every fourth gain code
# and code 63. b/a rises about 7 % a code, so a straight line over four codes errs by about 1 % at its middle.
GAIN_SWEEP_CODES = tuple(range(0, 64, 4)) + (63,)
GAIN_SWEEP_TAPS = (0, 31)
CHECK_TAP = 16
PULSE_LAUNCH = 3e-9
# The channel's skin-effect tail runs past 20 ns; 40 ns holds it and stays inside the FFT's 50 ns period.
PULSE_SPAN = 40e-9
CHECK_LAUNCH = 1e-9
CHECK_SPAN = 6e-9
GRID_STEP = 1e-12
AC_STEP = 20e6
AC_POINTS = 160
# DC term of the pulses, between the coupling capacitors' corner (near 15 kHz) and the skin corner (10 MHz)
LOW_FREQUENCY = 1e6
PHASE_CODES = list(range(64))
PHASE_PERIODS = 2.5
# Periods after a code change within which no output edge can carry the new code, for a code path
# of one or two synchroniser flops ahead of the weight register.
REACHES = (1.25, 2.25)
# An output edge has moved once it carries a tenth of the step, or 2 ps for small steps, clear of
# the 0.5 ps of numerical noise at a 25 ps time step. Steps under 5 ps are not checked.
LATENCY_SHARE = 0.1
LATENCY_FLOOR = 2e-12
LATENCY_JUMP = 5e-12
# The deserialiser's word, which the loop waits for after a moved sampling edge
WORD_TIME = 16 * UI
SLICER_SOURCE = 500.0
TRIM_CODE = 48
THRESHOLD_SPAN = 0.16
OFFSET_SPAN = 0.02
THRESHOLD_CYCLES = 40
FINE_CYCLES = 24
APERTURE_OFFSETS = np.arange(-20e-12, 100e-12 + 1e-15, 5e-12)
APERTURE_SWING = 0.15
APERTURE_RAMP = 250e-12
START_RAW = "start.raw"
# The static curves span the pads' largest swing on PRBS7 with room to spare.
PAD_PEAK = 0.36
# The tap path's curve is measured every second code over the trained range and interpolated between.
LINEARITY_CODES = (0, 2, 5, 8, 10, 12, 14, 16, 18, 20, 25, 31)
LINEARITY_SWING = 0.5
LINEARITY_SETTLE = 2e-9
LINEARITY_RAMP = 6e-9
LINEARITY_TAIL = 1.5e-9
LINEARITY_TMAX = 100e-12
LINEARITY_LEVELS = np.linspace(-0.9, 0.9, 91) * LINEARITY_SWING
LINEARITY_DELAYS = np.arange(0, LINEARITY_TAIL + 1e-15, 10e-12)
LINEARITY_STEP = 10e-12
# timing run: one PRBS7 period, crossings compared once the channel's tail has built up
TIMING_BITS = 127
TIMING_SEED = 0x3C
TIMING_SETTLE = 24
# nodes that take a nodeset from the start point
START_NODES = re.compile(r"^(xeq\.[^.]*|eqp|eqn|pad_p|pad_n)$")
# decoupling scale of the DR4 sweep in a signoff header
DECAP_SCALE = re.compile(r"^\.param\s+decap_scale\s*=", re.I | re.M)


class CharacteriseError(RuntimeError):
    pass


# bench pieces

def bench_supply(vdd):
    return [
        f"Vbench vdd_bench 0 {vdd}",
        "xpkg vdd_bench 0 vdd_die vss_die package",
    ]


def iref_source(node):
    return [
        f"I_{node} vdd_bench {node} {IREF}",
        f"R_{node} vdd_bench {node} 1meg",
        f"C_{node} vdd_bench {node} 1p",
    ]


def clock_sources(vdd):
    """Quadrature 800 MHz clocks, 0.4 Vpp a side around 1.3 V, 80 ps 20-80 %, 50 ohm a side."""
    low, high = 1.1, 1.5
    ramp = 80e-12 / 0.6
    lines = []
    for name, delay in (("cki", 0.0), ("ckq", CLOCK / 4)):
        start = START + delay - ramp / 2
        for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
            lines.append(
                f"V{name}_{side} {name}_{side}_src 0 PULSE({first} {second} {start:.4e} {ramp:.4e} {ramp:.4e} "
                f"{CLOCK / 2 - ramp:.4e} {CLOCK:.4e})"
            )
            lines.append(f"R{name}_{side} {name}_{side}_src {name}_{side} 50")
    return lines


def timed_clock_sources(vdd, stop):
    """The bench clocks as sources of time up to stop, each behind its 50 ohm."""
    lines = []
    for line in clock_sources(vdd):
        if line.startswith("V"):
            name, node, times, values = spice.pulse_points(line, stop)
            lines += spice.time_pwl("B" + name[1:], node, times, values)
        else:
            lines.append(line)
    return lines


def tie_nets(groups):
    """Kit tie cells, one a code group, and the tie net that each static pin takes."""
    lines, nets = [], {}
    for group, pins in groups.items():
        lines.append(f"xtie_{group} vss_die vss_die vdd_die vdd_die {group}_hi {group}_lo sky130_fd_sc_hd__conb_1")
        for pin, level in pins:
            nets[pin] = f"{group}_{'hi' if level else 'lo'}"
    return lines, nets


def connect(ports, nets):
    return " ".join(nets.get(port, port) for port in ports.split())


def includes(env, extra_cells=("sky130_fd_sc_hd__conb_1",)):
    netlist = Path(env["netlist"]).read_text()
    header = Path(env["header"])
    lines = [f".include {header}", f".include {env['netlist']}"]
    # Size the decoupling as drawn unless signoff sim --at decap_scale=... wrote the scale into the header.
    # The default is left out then, because ngspice loses another parameter of a deck that defines one twice.
    if not (header.is_file() and DECAP_SCALE.search(header.read_text())):
        lines.append(".param decap_scale=1")
    for cell in extra_cells:
        if not spice.defines(netlist, cell):
            lines.append(spice.subckt_text(spice.STDCELLS, cell).rstrip())
    lines += [
        f".include {ROOT / 'benches/channel.sp'}",
        f".include {ROOT / 'benches/package.sp'}",
    ]
    return lines


def pwl(times, values):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values)) + ")"


# front end

def front_end(env, vdd, trims, channel=True, code_source=f"Vcode code 0 {CHECK_TAP}", clocks=("vss_die",) * 4,
              gain_sources=False, tap_bits=None):
    """Channel, termination, equaliser and four idle slicers as in the lane, with the tap and cal pins on sources.

    The tap bits follow the level of vcode, so one alter sets the whole tap code; with code_source
    None they are sources of their own, at CHECK_TAP or at tap_bits (a value for each bit), which
    tap_alters sets. Without the channel the bench drives the pads itself. With gain_sources the
    gain bits are sources at the reset code, which gain_alters sets, and calstep and calneg are
    sources too; else they are tied to the
    trims' gain code (the reset code without one) with the step off."""
    lines = [f"* lane front end, corner {env['corner']}"] + includes(env) + bench_supply(vdd)
    lines += ["xdecap vdd_die vss_die decoupling scale={decap_scale}"]
    lines += iref_source("iref_eq")
    if channel:
        lines += [
            "Rtxp txp_src txp 50",
            "Rtxn txn_src txn 50",
            "xchannel txp txn pad_p pad_n channel",
        ]
    lines.append("xterm pad_p pad_n vdd_die vss_die rx_termination")
    pins = [(f"delay{3 - i}", b) for i, b in enumerate(codes.bits(trims["delay"], 4))]
    pins += [(f"degen{2 - i}", b) for i, b in enumerate(codes.bits(trims["degen"], 3))]
    if not gain_sources:
        pins += [(f"gain{5 - i}", b) for i, b in enumerate(codes.bits(trims.get("gain", codes.GAIN_RESET), 6))]
        pins += [("calstep", 0), ("calneg", 0)]
    ties, nets = tie_nets({"eq": pins})
    lines += ties

    # tap code and cal from the bench
    if code_source is None:
        lines.append("Vcal cal 0 0")
        levels = tap_bits or tap_levels(CHECK_TAP, vdd)
        lines += [f"Vtap{bit} tap{bit} 0 {levels[bit]}" for bit in range(5)]
    else:
        lines += [code_source, "Vcal cal 0 0"]
        for bit in range(5):
            level = f"floor(floor(v(code) + 0.5) / {2 ** bit}) - 2 * floor(floor(v(code) + 0.5) / {2 ** (bit + 1)})"
            lines.append(f"Btap{bit} tap{bit} 0 V = {vdd} * ({level})")
    if gain_sources:
        lines += ["Vcalstep calstep 0 0", "Vcalneg calneg 0 0"]
        lines += [f"Vgain{bit} gain{bit} 0 {level}" for bit, level in gain_levels(codes.GAIN_RESET, vdd).items()]

    static = connect("cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0 "
                     "gain5 gain4 gain3 gain2 gain1 gain0", nets)
    lines.append(f"xeq pad_p pad_n eqp eqn {static} iref_eq vdd_die vss_die equalizer")
    lines += ["Cw_eqp eqp vss_die 30f", "Cw_eqn eqn vss_die 30f"]
    for slicer in range(4):
        trim = " ".join(["eq_lo"] * 7)
        lines.append(f"xs{slicer} eqp eqn {clocks[slicer]} o{slicer} ob{slicer} {trim} vdd_die vss_die slicer")
    return lines


def start_point_deck(env, vdd, trims):
    """Operating point of the front end at the middle tap code, with the sparse solver."""
    lines = front_end(env, vdd, trims)
    lines += ["Vtxp txp_src 0 0", "Vtxn txn_src 0 0"]
    lines += [".control", "op", "set filetype=ascii", f"write {START_RAW} all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_levels(code, vdd):
    """Level of each tap bit's source at a tap code"""
    return {bit: vdd * ((code >> bit) & 1) for bit in range(5)}


def tap_alters(code, vdd):
    return [f"alter vtap{bit} dc = {level}" for bit, level in tap_levels(code, vdd).items()]


def gain_levels(code, vdd):
    """Level of each gain bit's source at a gain code"""
    return {bit: vdd * ((code >> bit) & 1) for bit in range(6)}


def gain_alters(code, vdd):
    return [f"alter vgain{bit} dc = {level}" for bit, level in gain_levels(code, vdd).items()]


def small_signal_deck(env, vdd, trims, start_point):
    """Transfer to the slicer input at every tap code, the equaliser's output offset with cal asserted
    at OFFSET_CODES, then the large-signal pulse at the check code.

    KLU starts each operating point from the sparse solver's solution at the middle code. Direct
    Newton fails on every operating point at ff_cold, so each search skips it. Gmin stepping is
    skipped too and source stepping finds the point: with the gain trim and step source drawn, gmin
    stepping overflowed a resistor's model at some codes at tt before source stepping rescued it,
    and source stepping alone gave the same transfer within 1e-5 in less time. Source stepping
    cannot start the pulse's transient, so that runs first, from the start point at the check
    code, with gmin stepping. The tap bits are sources of their own here, because with them
    following vcode's level through floor() the transient's first step failed at ss_cold. The
    transmitter sources carry the AC drive and the pulse together, so one deck load serves both."""
    times, values = pulse_source(CHECK_LAUNCH)
    lines = front_end(env, vdd, trims, code_source=None)
    lines += [
        f"Vtxp txp_src 0 dc 0 ac 0.5 {transmitter.pwl_text(times, values / 2)}",
        f"Vtxn txn_src 0 dc 0 ac -0.5 {transmitter.pwl_text(times, -values / 2)}",
    ]
    lines += start_nodesets(start_point)
    lines += [
        ".option klu noopiter",
        ".control",
        f"tran 10p {CHECK_LAUNCH + CHECK_SPAN:.4e} 0 {TMAX:.1e}",
        "wrdata pulse.dat v(eqp) v(eqn)",
        "destroy all",
        "option gminsteps=0",
    ]
    for code in TAP_CODES:
        lines += tap_alters(code, vdd)
        if code in OFFSET_CODES:
            lines += [
                f"alter vcal dc = {vdd}",
                "op",
                "let offset = v(eqp) - v(eqn)",
                "let common = (v(eqp) + v(eqn)) / 2",
                f'echo "eq_offset {code} $&offset $&common"',
                "destroy all",
                "alter vcal dc = 0",
            ]
        for name, sweep in ((f"ac_{code}", f"{AC_POINTS} {AC_STEP:.4e} {AC_POINTS * AC_STEP:.4e}"),
                            (f"low_{code}", f"1 {LOW_FREQUENCY:.4e} {LOW_FREQUENCY:.4e}")):
            lines += [
                f"ac lin {sweep}",
                "let h = v(eqp) - v(eqn)",
                "let h_re = real(h)",
                "let h_im = imag(h)",
                f"wrdata {name}.dat h_re h_im",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_sweep_deck(env, vdd, trims, start_point):
    """Equaliser output with cal and calstep asserted, the step positive and negative, at tap codes 0 and 31
    and every gain code of GAIN_SWEEP_CODES, with the pads at rest."""
    lines = front_end(env, vdd, trims, code_source=None, gain_sources=True)
    lines += ["Vtxp txp_src 0 0", "Vtxn txn_src 0 0"]
    lines += start_nodesets(start_point)
    # Source stepping alone, as in the small-signal deck: gmin stepping overflowed a resistor's model and
    # met a singular matrix at cmsense at ss_hot and ff_hot.
    lines += [".option klu noopiter gminsteps=0", ".control", f"alter vcal dc = {vdd}", f"alter vcalstep dc = {vdd}"]
    for gain in GAIN_SWEEP_CODES:
        lines += gain_alters(gain, vdd)
        for tap in GAIN_SWEEP_TAPS:
            lines += tap_alters(tap, vdd)
            for negative in (0, 1):
                lines += [
                    f"alter vcalneg dc = {vdd * negative}",
                    "op",
                    "let output = v(eqp) - v(eqn)",
                    f'echo "gain_step {gain} {tap} {negative} $&output"',
                    "destroy all",
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_steps(log):
    """Cal step and output offset at tap codes 0 and 31 for every gain code, from the gain sweep's log.

    The step is half the difference of the outputs with the step positive and negative, and the
    offset their mean; both are interpolated between the codes of GAIN_SWEEP_CODES."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("gain_step"):
            continue
        words = line.split()
        try:
            gain, tap, negative, output = int(words[1]), int(words[2]), int(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise CharacteriseError(f"unreadable gain step line '{line}'") from None
        key = (gain, tap, negative)
        if len(words) != 5 or key in found or negative not in (0, 1) or not np.isfinite(output):
            raise CharacteriseError(f"unreadable gain step line '{line}'")
        found[key] = output
    missing = [key for key in ((gain, tap, negative) for gain in GAIN_SWEEP_CODES for tap in GAIN_SWEEP_TAPS
                               for negative in (0, 1)) if key not in found]
    if missing:
        raise CharacteriseError(f"no gain step at (gain, tap, calneg) {missing[:4]}"
                                + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    stray = [key for key in found if key[0] not in GAIN_SWEEP_CODES or key[1] not in GAIN_SWEEP_TAPS]
    if stray:
        raise CharacteriseError(f"gain steps at (gain, tap, calneg) {stray[:4]} outside the sweep")
    every = np.arange(64)
    steps, offsets = {}, {}
    for tap in GAIN_SWEEP_TAPS:
        positive = np.array([found[(gain, tap, 0)] for gain in GAIN_SWEEP_CODES])
        negative = np.array([found[(gain, tap, 1)] for gain in GAIN_SWEEP_CODES])
        steps[tap] = np.interp(every, GAIN_SWEEP_CODES, (positive - negative) / 2)
        offsets[tap] = np.interp(every, GAIN_SWEEP_CODES, (positive + negative) / 2)
    if np.any(steps[0] <= 0):
        raise CharacteriseError("the cal step at tap code 0 is not positive at every gain code, so calneg "
                                "or the step source is the wrong way round")
    return {"steps": steps, "offsets": offsets}


def gain_sweep(env, vdd, trims, folder):
    """Stage one of the characterisation: the cal path's step over the gain codes at tap codes 0 and 31."""
    folder = Path(folder)
    begin = spice.cpu_seconds()
    print(f"characterise the gain calibration at {env['corner']}: operating point at tap code {CHECK_TAP}", flush=True)
    spice.run(start_point_deck(env, vdd, trims), folder, "start")
    start_point = spice.read_operating_point(folder / START_RAW)
    print(f"  cal step at tap codes {GAIN_SWEEP_TAPS} and {len(GAIN_SWEEP_CODES)} gain codes, "
          f"{4 * len(GAIN_SWEEP_CODES)} operating points", flush=True)
    log = spice.run(gain_sweep_deck(env, vdd, trims, start_point), folder, "gain_sweep")
    found = gain_steps(log)
    ratio = 1 - found["steps"][31] / found["steps"][0]
    print(f"  step at tap code 0 {found['steps'][0].min() * 1e3:.1f} to {found['steps'][0].max() * 1e3:.1f} mV, "
          f"b/a at tap code 31 {ratio[0]:.3f} at gain code 0, {ratio[codes.GAIN_RESET]:.3f} at "
          f"{codes.GAIN_RESET} and {ratio[63]:.3f} at 63", flush=True)
    found["cpu_s"] = spice.cpu_seconds() - begin
    print(f"  gain sweep: {found['cpu_s']:.1f} CPU s", flush=True)
    return found


def start_nodesets(start_point):
    """Nodesets on the equaliser's own nodes and its pads only.

    Each nodeset costs time in every Newton iteration, and the equaliser's bias loops are what the
    operating-point search needs help with. These 73 nodes take an operating point in about 0.4 s,
    against 0.5 s with the 157 nodes inside the equaliser's cells, 2 s with all 850 nodes of the
    front end, and 2.6 s from the sparse solver alone."""
    chosen = {node: value for node, value in start_point.items() if START_NODES.match(node)}
    if not chosen:
        raise CharacteriseError("the start point holds no equaliser node")
    return spice.nodesets(chosen)


def pulse_source(launch):
    """One +1 bit on a zero-differential baseline, with the transmitter's own edges."""
    edge_times, edge_levels = transmitter.edge_profile()
    amplitude = transmitter.SWING_OPEN_CIRCUIT / 2
    times = np.concatenate([[0.0], launch + edge_times, launch + UI + edge_times])
    values = np.concatenate([[0.0], amplitude * edge_levels, amplitude * (1 - edge_levels)])
    return times, values


def pulses_from_ac(folder):
    """Pulse response at the slicer input at every tap code, from the small-signal transfer.

    The DC term is the transfer at LOW_FREQUENCY, and each pulse runs PULSE_SPAN after its launch."""
    if PULSE_LAUNCH + PULSE_SPAN >= 1 / AC_STEP:
        raise CharacteriseError("the pulse window runs past the FFT's period")
    times, values = pulse_source(PULSE_LAUNCH)
    grid = np.arange(0, PULSE_SPAN, GRID_STEP)
    pulses = {}
    for code in TAP_CODES:
        data = measure.read_wrdata(Path(folder) / f"ac_{code}.dat", ["h_re", "h_im"], scale="frequency")
        if len(data["frequency"]) != AC_POINTS:
            raise CharacteriseError(f"ac_{code}.dat holds {len(data['frequency'])} points, not {AC_POINTS}")
        low = measure.read_wrdata(Path(folder) / f"low_{code}.dat", ["h_re", "h_im"], scale="frequency")
        if len(low["frequency"]) != 1 or abs(low["frequency"][0] - LOW_FREQUENCY) > 1e-6 * LOW_FREQUENCY:
            raise CharacteriseError(f"low_{code}.dat does not hold the one point at {LOW_FREQUENCY / 1e6:g} MHz")
        dc = spectral.dc_term(low["frequency"], low["h_re"] + 1j * low["h_im"])
        time_axis, pulse = spectral.pulse_from_ac(data["frequency"], data["h_re"] + 1j * data["h_im"], times, values,
                                                  dc)
        pulses[code] = (grid, np.interp(grid + PULSE_LAUNCH, time_axis, pulse))
    return pulses


def equaliser_offsets(log):
    """Output offset and common mode of the equaliser with cal asserted at every tap code, from the
    deck's log, interpolated between the codes it holds, which must include OFFSET_CODES."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("eq_offset"):
            continue
        words = line.split()
        try:
            code, offset, common = int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise CharacteriseError(f"unreadable offset line '{line}'") from None
        if len(words) != 4 or code in found or not (np.isfinite(offset) and np.isfinite(common)):
            raise CharacteriseError(f"unreadable offset line '{line}'")
        found[code] = (offset, common)
    missing = [code for code in OFFSET_CODES if code not in found]
    if missing:
        raise CharacteriseError(f"no equaliser offset at tap codes {missing}")
    stray = [code for code in found if code not in TAP_CODES]
    if stray:
        raise CharacteriseError(f"equaliser offset at tap codes {stray}, outside the code range")
    measured = sorted(found)
    offsets = np.interp(TAP_CODES, measured, [found[code][0] for code in measured])
    common = np.interp(TAP_CODES, measured, [found[code][1] for code in measured])
    return offsets, common


def transient_pulse(path):
    data = measure.read_wrdata(path, ["v(eqp)", "v(eqn)"])
    time_axis = data["time"]
    difference = data["v(eqp)"] - data["v(eqn)"]
    baseline = measure.mean_in(time_axis, difference, CHECK_LAUNCH - 0.5e-9, CHECK_LAUNCH)
    grid = np.arange(0, CHECK_SPAN, GRID_STEP)
    return grid, np.interp(grid + CHECK_LAUNCH, time_axis, difference) - baseline


# static curves at the lane's swing

def linearity_schedule():
    """Start of each code's segment, and the end of the run.

    A segment holds the pads at -LINEARITY_SWING, ramps them to +LINEARITY_SWING and back, and
    holds again for the longest delay the fit tries."""
    length = LINEARITY_SETTLE + 2 * LINEARITY_RAMP + LINEARITY_TAIL
    starts = [index * length for index in range(len(LINEARITY_CODES))]
    return starts, starts[-1] + length


def linearity_deck(env, vdd, trims, start_point):
    """Front end without its channel, the pads swept slowly through the lane's swing at a few tap codes.

    The ramps are slow beside the equaliser's bandwidth, so each path follows its static curve
    with its own delay, which the measurement takes out. The operating point starts from the
    equaliser's nodes at zero input, without which the extracted equaliser needed source stepping."""
    starts, stop = linearity_schedule()
    code_times, code_values, pad_times, pad_values = [0.0], [LINEARITY_CODES[0]], [0.0], [-LINEARITY_SWING]
    for index, start in enumerate(starts):
        if index:
            code_times += [start, start + 100e-12]
            code_values += [LINEARITY_CODES[index - 1], LINEARITY_CODES[index]]
        rise = start + LINEARITY_SETTLE
        pad_times += [rise, rise + LINEARITY_RAMP, rise + 2 * LINEARITY_RAMP]
        pad_values += [-LINEARITY_SWING, LINEARITY_SWING, -LINEARITY_SWING]
    # Each tap bit is a source of its own, since a B source on vcode's level stopped the run at ff_cold
    tap_bits = {bit: pwl(code_times, [vdd * ((code >> bit) & 1) for code in code_values]) for bit in range(5)}
    lines = front_end(env, vdd, trims, channel=False, code_source=None, tap_bits=tap_bits)
    lines += [f"Vpads pad_p pad_n {pwl(pad_times, pad_values)}"]
    lines += start_nodesets(start_point)
    lines += [
        ".option klu",
        ".control",
        f"tran 10p {stop:.4e} 0 {LINEARITY_TMAX:.1e}",
        "wrdata linearity.dat v(eqp) v(eqn) v(pad_p) v(pad_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def branch_curve(relative, pads, output, delay):
    """Output against the pads' level one delay earlier, on the rising and the falling ramp."""
    delayed = np.interp(relative - delay, relative, pads)
    rising_from = LINEARITY_SETTLE + delay
    falling_from = rising_from + LINEARITY_RAMP
    curves = []
    for begin, end in ((rising_from, falling_from), (falling_from, falling_from + LINEARITY_RAMP)):
        inside = (relative >= begin) & (relative <= end)
        levels, values = delayed[inside], output[inside]
        order = np.argsort(levels)
        levels, values = levels[order], values[order]
        if levels.size < 10 or levels[0] > LINEARITY_LEVELS[0] or levels[-1] < LINEARITY_LEVELS[-1]:
            raise CharacteriseError("a ramp of the static-curve run does not span the curve's levels")
        curves.append(np.interp(LINEARITY_LEVELS, levels, values))
    return curves


def path_curve(relative, pads, output):
    """Static curve of one path, at the delay that lays its rising and falling ramps over each other."""
    best = None
    for delay in LINEARITY_DELAYS:
        rising, falling = branch_curve(relative, pads, output, delay)
        mismatch = float(np.sqrt(np.mean((rising - falling) ** 2)))
        if best is None or mismatch < best[0]:
            best = (mismatch, delay, (rising + falling) / 2)
    mismatch, delay, curve = best
    return delay, mismatch, curve


def static_curves(path):
    """Static curves of the main path (code 0) and of each code's tap path, from the linearity run.

    A tap path is the output at its code less the output at code 0 at the same point of the
    segment. Returns {code: (delay_s, mismatch_v, outputs)} on LINEARITY_LEVELS."""
    data = measure.read_wrdata(path, ["v(eqp)", "v(eqn)", "v(pad_p)", "v(pad_n)"])
    time = data["time"]
    starts, stop = linearity_schedule()
    if time[-1] < stop - LINEARITY_STEP:
        raise CharacteriseError(f"the static-curve run ends at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    output = data["v(eqp)"] - data["v(eqn)"]
    pads = data["v(pad_p)"] - data["v(pad_n)"]
    length = stop / len(starts)
    relative = np.arange(0, length, LINEARITY_STEP)
    segments = {code: (np.interp(start + relative, time, pads), np.interp(start + relative, time, output))
                for code, start in zip(LINEARITY_CODES, starts)}
    main_pads, main_output = segments[LINEARITY_CODES[0]]
    curves = {LINEARITY_CODES[0]: path_curve(relative, main_pads, main_output)}
    for code in LINEARITY_CODES[1:]:
        code_pads, code_output = segments[code]
        curves[code] = path_curve(relative, code_pads, code_output - main_output)
    return curves


def path_maps(curves):
    """Large-signal maps of the main path and of every code's tap path, from the static curves.

    The tap path's curve at a code between the measured ones is interpolated in code."""
    main = large_signal.path_map(LINEARITY_LEVELS, curves[LINEARITY_CODES[0]][2], PAD_PEAK)
    measured = {code: curves[code][2] for code in LINEARITY_CODES[1:]}
    tap_curves = large_signal.interpolate_curves(measured, TAP_CODES[1:])
    return {"main": main, "tap": {code: large_signal.path_map(LINEARITY_LEVELS, curve, PAD_PEAK)
                                  for code, curve in tap_curves.items()}}


def compression(curve, level=PAD_PEAK):
    """Output of a static curve at a pad level over its small-signal line's."""
    slope = large_signal.small_signal_slope(LINEARITY_LEVELS, curve)
    return float((np.interp(level, LINEARITY_LEVELS, curve) - np.interp(0.0, LINEARITY_LEVELS, curve))
                 / (slope * level))


# interpolator

def phase_schedule():
    """Times at which each measured phase code is applied, and the end of the run.

    The first code holds from the operating point for two more periods, so that the bias settles."""
    hold = PHASE_PERIODS * CLOCK
    first = START + 2 * CLOCK + hold - 3 * CLOCK / 4
    changes = [0.0] + [first + index * hold for index in range(len(PHASE_CODES) - 1)]
    stop = changes[-1] + hold + max(REACHES) * CLOCK + 0.1e-9
    return changes, stop


def phase_deck(env, vdd, trims):
    """Interpolator with the edge clock's load in the lane, stepping through the measured codes."""
    lines = [f"* interpolator phase table, corner {env['corner']}"] + includes(env) + bench_supply(vdd)
    lines += ["xdecap vdd_die vss_die decoupling scale={decap_scale}"]
    lines += clock_sources(vdd)
    lines += iref_source("iref_pi")

    # Gray code pins, one code a hold
    changes, stop = phase_schedule()
    code_pins = []
    for bit in range(5, -1, -1):
        levels = [(codes.gray(code) >> bit) & 1 for code in PHASE_CODES]
        times, values = [0.0], [vdd * levels[0]]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                times += [changes[index], changes[index] + 60e-12]
                values += [vdd * levels[index - 1], vdd * levels[index]]
        lines.append(f"Vcode{bit} code{bit}_src 0 {pwl(times, values)}")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 100")
        code_pins.append(f"code{bit}")

    ties, nets = tie_nets({"band": [(f"band{1 - i}", b) for i, b in enumerate(codes.bits(trims["band"], 2))]})
    lines += ties
    band = connect("band1 band0", nets)
    lines.append(f"xpi cki_p cki_n ckq_p ckq_n {' '.join(code_pins)} {band} clk clkb iref_pi vdd_die vss_die "
                 "phase_interpolator")
    lines += ["Cw_clk clk vss_die 20f", "Cw_clkb clkb vss_die 20f"]
    for name, clock in (("s0", "clk"), ("s1", "clkb")):
        # a few trim steps of offset keep the idle slicers off their metastable point
        trim = "band_lo band_lo band_lo band_lo band_hi band_lo band_lo"
        lines.append(f"x{name} cmp cmn {clock} {name}p {name}n {trim} vdd_die vss_die slicer")
    lines += ["xcm cmp cmn vdd_die vss_die rx_termination"]
    lines.append("xdummy clk clkb vdd_die vss_die clock_load")
    lines += [
        ".option klu",
        ".control",
        f"tran 10p {stop:.4e} 0 {TMAX:.1e}",
        "wrdata phase.dat v(clk) v(clkb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_edges(edges, changes, reach):
    """The clock edge that stands for each code: the last one before the next code can reach the output.

    A new code passes the synchroniser flops and the weight register, each clocked just after an
    output falling edge, so with n flops in all no output edge moves until about n - 0.5 periods
    after the change, and never before reach = n - 0.75 periods. With codes 2.5 periods apart, the
    edge taken is then at least the second one to carry its code, which leaves under 1 % of the
    step from the previous code.

    Each code's first moved edge is found on the run. One that comes within reach of its change
    fails, because the edge taken for the code before may then carry it. A code whose first moved
    edge is the one taken is returned as unsettled, not failed, because a faulty interpolator
    settles slowly and must still reach the model. The delay from each change to its first moved edge
    is returned as well."""
    edges = np.sort(np.asarray(edges, dtype=float))
    ends = list(changes[1:]) + [changes[-1] + PHASE_PERIODS * CLOCK]
    chosen = []
    for index, end in enumerate(ends):
        limit = end + reach * CLOCK
        inside = np.nonzero((edges > limit - CLOCK) & (edges <= limit))[0]
        if inside.size != 1:
            raise CharacteriseError(f"{inside.size} clock edges in the period that stands for phase code "
                                    f"{PHASE_CODES[index]}, not one")
        chosen.append(int(inside[0]))

    # the first edge to move after each code change
    phases = np.mod(edges - START, CLOCK)
    unsettled, delays = [], []
    for index in range(1, len(chosen)):
        before = phases[chosen[index - 1]]
        jump = abs(float(wrap(phases[chosen[index]] - before)))
        if jump < LATENCY_JUMP:
            continue
        later = np.arange(chosen[index - 1] + 1, chosen[index] + 1)
        moved = later[np.abs(wrap(phases[later] - before)) > max(LATENCY_SHARE * jump, LATENCY_FLOOR)][0]
        code = PHASE_CODES[index]
        if edges[moved] <= changes[index] + reach * CLOCK:
            delay = (edges[moved] - changes[index]) / CLOCK
            raise CharacteriseError(f"phase code {code} reaches the output {delay:.2f} periods after it changes, "
                                    "so the previous code's edge may carry it")
        if moved == chosen[index]:
            unsettled.append(code)
        delays.append(edges[moved] - changes[index])
    if not delays:
        raise CharacteriseError("no phase code change moves the interpolator's output")
    return edges[chosen], unsettled, np.array(delays)


def wrap(value, period=CLOCK):
    """Value wrapped into [-period/2, period/2)."""
    return np.mod(np.asarray(value) + period / 2, period) - period / 2


def phase_table(measured_codes, phases):
    """Phase of all 64 codes in code order, from a run that measures every code once.

    Nothing is required to rise with code, because a faulty interpolator must reach the model as it is."""
    measured_codes = [int(code) for code in measured_codes]
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (len(measured_codes),):
        raise CharacteriseError(f"{phases.size} phases for {len(measured_codes)} measured codes")
    if len(set(measured_codes)) != len(measured_codes):
        raise CharacteriseError("a phase code is measured twice")
    missing = sorted(set(range(64)) - set(measured_codes))
    stray = sorted(set(measured_codes) - set(range(64)))
    if missing or stray:
        raise CharacteriseError(f"phase codes {missing} not measured, {stray} outside 0 to 63")
    table = np.zeros(64)
    table[measured_codes] = phases
    return np.mod(table, CLOCK)


def loop_latency(delay):
    """Loop latency from the code-to-edge delay: the delay plus the deserialiser's word, in seconds and in
    whole words, at least one."""
    if not (np.isfinite(delay) and delay >= 0):
        raise CharacteriseError(f"code-to-edge delay {delay} is not a time")
    latency = float(delay) + WORD_TIME
    # A hair of tolerance keeps a latency of exactly n words from rounding up to n + 1.
    return latency, max(1, math.ceil(latency / WORD_TIME - 1e-9))


def phase_steps(table):
    """Step from each code to the next, 63 to 0 included, taken the short way round."""
    table = np.asarray(table, dtype=float)
    return wrap(np.roll(table, -1) - table)


def phase_measurements(path, vdd):
    """Slicer clock phase after the I clock at each measured code, the clock's 20-80 % rise, how late the
    odd edge comes against half a period after the even one, the code reach that fits the run, the
    codes whose edge may not have settled, and the longest delay from a code change to the first
    edge that moved."""
    data = measure.read_wrdata(path, ["v(clk)", "v(clkb)"])
    time_axis, clock = data["time"], data["v(clk)"]
    changes, stop = phase_schedule()
    if time_axis[-1] < stop - 1e-12:
        raise CharacteriseError(f"{path} ends at {time_axis[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    edges = measure.crossings(time_axis, clock, vdd / 2)
    # Take the first reach that leaves every code settled, else the first that the run allows.
    fits, failures = [], []
    for reach in REACHES:
        try:
            fits.append((reach,) + code_edges(edges, changes, reach))
        except CharacteriseError as error:
            failures.append(f"reach {reach}: {error}")
    if not fits:
        raise CharacteriseError("no code latency fits the interpolator run; " + "; ".join(failures))
    # Drop a longer reach that some code beats at the shortest reach that fits. Its edges would carry
    # part of the next code, which its own check can't see, because it measures each code from them.
    earliest = fits[0][3].min()
    fits = fits[:1] + [fit for fit in fits[1:] if fit[0] * CLOCK < earliest]
    settled = [fit for fit in fits if not fit[2]]
    reach, chosen, unsettled, delays = (settled or fits)[0]
    delay = float(delays.max())
    phases = np.mod(chosen - START, CLOCK)

    # rise time and the odd sampling edge at the chosen edges
    low = measure.crossings(time_axis, clock, 0.2 * vdd)
    high = measure.crossings(time_axis, clock, 0.8 * vdd)
    rises = []
    for edge in chosen:
        before, after = low[low < edge], high[high > edge]
        if before.size == 0 or after.size == 0:
            raise CharacteriseError("a chosen clock edge has no 20 % or 80 % crossing")
        rises.append(after[0] - before[-1])
    # The odd edge half a period ahead of the chosen one carries the same code, and the run may end
    # before the one after it.
    odd = measure.crossings(time_axis, data["v(clkb)"], vdd / 2)
    duty = []
    for edge in chosen:
        earlier = odd[(odd < edge) & (odd > edge - CLOCK)]
        if earlier.size != 1:
            raise CharacteriseError(f"{earlier.size} odd clock edges in the period before a chosen even one")
        duty.append(CLOCK / 2 - (edge - earlier[0]))
    return phases, float(np.mean(rises)), np.array(duty), reach, unsettled, delay


# slicer

def slicer_segments(windows=None):
    """Parts of a slicer run: name, trim, first clock edge, cycle count and the ramp's ends.

    Without windows this is the first pass: the offset, both trim thresholds over the whole trim
    span, and the aperture. With windows (from fine_windows) it is the second pass, a fine ramp
    across each trim threshold's window. A ramp's ends are input volts, and the aperture sweep's
    are the delays of its input crossings after the nominal clock edges."""
    if windows is None:
        parts = [
            ("offset", 0, THRESHOLD_CYCLES, (-OFFSET_SPAN, OFFSET_SPAN)),
            ("raised", TRIM_CODE, THRESHOLD_CYCLES, (-THRESHOLD_SPAN, THRESHOLD_SPAN)),
            ("lowered", -TRIM_CODE, THRESHOLD_CYCLES, (-THRESHOLD_SPAN, THRESHOLD_SPAN)),
            ("aperture", 0, len(APERTURE_OFFSETS), APERTURE_OFFSETS),
        ]
    else:
        trims = (("raised", TRIM_CODE), ("lowered", -TRIM_CODE))
        parts = [(name, trim, FINE_CYCLES, windows[name]) for name, trim in trims]
    segments, first = [], 2
    for name, trim, cycles, ends in parts:
        segments.append({"name": name, "trim": trim, "first": first, "cycles": cycles, "ends": ends})
        first += cycles
    return segments, first


def slicer_edge(index):
    return START + index * CLOCK


def slicer_input(windows=None):
    """Differential input of a slicer run: slow ramps for the thresholds, then fast ramps for the aperture."""
    segments, _ = slicer_segments(windows)
    times, values = [0.0], [segments[0]["ends"][0]]
    for segment in segments:
        first, cycles = segment["first"], segment["cycles"]
        begin = slicer_edge(first) - CLOCK / 2 + 60e-12
        if segment["name"] != "aperture":
            low, high = segment["ends"]
            origin = slicer_edge(first) - CLOCK / 2
            end = slicer_edge(first + cycles) - CLOCK / 2
            slope = (high - low) / (cycles * CLOCK)
            times += [begin, end]
            values += [low + slope * (begin - origin), high]
            continue
        times.append(begin)
        values.append(-APERTURE_SWING)
        for cycle, offset in enumerate(segment["ends"]):
            edge = slicer_edge(first + cycle)
            crossing = edge + offset
            times += [crossing - APERTURE_RAMP / 2, crossing + APERTURE_RAMP / 2, edge + 450e-12, edge + 700e-12]
            values += [-APERTURE_SWING, APERTURE_SWING, APERTURE_SWING, -APERTURE_SWING]
    times, values = np.array(times), np.array(values)
    if np.any(np.diff(times) <= 0):
        raise CharacteriseError("slicer input points do not advance in time")
    return times, values


def slicer_deck(env, vdd, common_mode, rise, windows=None, output="slicer.dat"):
    """One slicer as in the lane (bus wire on its inputs, a retimer on its output) on a known input.

    The clock edge copies the interpolator's measured 20-80 % rise at the lane's load."""
    segments, cycles = slicer_segments(windows)
    stop = slicer_edge(cycles) + 0.1e-9
    # The bench supply drives the die directly, as in the slicer's own bench. Alone on the package,
    # one slicer's current spikes ring the supply and double the time points.
    lines = [f"* slicer trim and aperture, corner {env['corner']}"] + includes(env)
    lines += [f"Vdie vdd_die 0 {vdd}", "Vsdie vss_die 0 0"]

    # clock and its complement for the retimer
    # Both sources share one delay, because breakpoints of two sources half a period apart land a
    # rounding error from each other and stop the transient.
    ramp = rise / 0.6
    begin = START - ramp / 2
    for name, (first, second) in (("clk", (0, vdd)), ("clkb", (vdd, 0))):
        lines.append(f"V{name} {name}_src 0 PULSE({first} {second} {begin:.4e} {ramp:.4e} {ramp:.4e} "
                     f"{CLOCK / 2 - ramp:.4e} {CLOCK:.4e})")
        lines.append(f"R{name} {name}_src {name} 50")

    # input through the equaliser's output resistance
    times, values = slicer_input(windows)
    lines.append(f"Vinp inp_src 0 {pwl(times, common_mode + values / 2)}")
    lines.append(f"Vinn inn_src 0 {pwl(times, common_mode - values / 2)}")
    lines += [f"Rinp inp_src inp {SLICER_SOURCE:g}", f"Rinn inn_src inn {SLICER_SOURCE:g}"]
    lines += ["Cw_inp inp vss_die 30f", "Cw_inn inn vss_die 30f"]

    # trim pins, changed 0.6 ns ahead of the first edge of each part
    trim_pins = []
    for bit in range(6, -1, -1):
        times, levels = [0.0], [codes.trim_word(segments[0]["trim"])[6 - bit]]
        for segment in segments[1:]:
            level = codes.trim_word(segment["trim"])[6 - bit]
            if level != levels[-1]:
                change = slicer_edge(segment["first"]) - 0.6e-9
                times += [change, change + 50e-12]
                levels += [levels[-1], level]
        lines.append(f"Vtrim{bit} trim{bit}_src 0 {pwl(times, [vdd * level for level in levels])}")
        lines.append(f"Rtrim{bit} trim{bit}_src trim{bit} 100")
        trim_pins.append(f"trim{bit}")

    lines.append(f"xslicer inp inn clk outp outn {' '.join(trim_pins)} vdd_die vss_die slicer")
    lines.append("xretimer outp clkb retimed vdd_die vss_die retimer")
    lines += [
        ".control",
        f"tran 10p {stop:.4e} 0 {SLICER_TMAX:.1e}",
        f"wrdata {output} v(clk) v(outp) v(inp) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Ramp steps either side of a threshold flip where decisions may alternate
FLICKER_STEPS = 4


def ramp_threshold(inputs, decisions):
    """Input at which decisions on a rising ramp turn from 0 to 1.

    The count of zeros places the flip, so that one stray decision near it moves the answer by
    one ramp step at most."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size < 2 or inputs.size != decisions.size or np.any(np.diff(inputs) <= 0):
        raise CharacteriseError("a threshold ramp needs rising inputs, one decision each")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == decisions.size:
        raise CharacteriseError(f"the slicer never flips over {inputs[0] * 1e3:.1f} to {inputs[-1] * 1e3:.1f} mV")
    # Judge the ramp by its decisions that disagree with the counted flip, leaving out those within
    # FLICKER_STEPS of it, where the slicer's memory of its last decision makes it dither (ff_hot). A stray
    # decision elsewhere, even at a ramp end, is noise; an inverted output disagrees almost everywhere.
    index = np.arange(decisions.size)
    step = (index >= zeros).astype(int)
    strays = int(np.count_nonzero((decisions != step) & (np.abs(index - zeros) > FLICKER_STEPS)))
    if strays > max(2, decisions.size // 10):
        raise CharacteriseError("slicer decisions do not follow a rising input (output inverted)")
    return float((inputs[zeros - 1] + inputs[zeros]) / 2)


def trim_step(raised, lowered, code=TRIM_CODE):
    """Volts a trim step from the thresholds at +code and -code; a positive trim must raise the threshold."""
    step = (raised - lowered) / (2 * code)
    if step <= 0:
        raise CharacteriseError(f"trim {code:+d} gives {raised * 1e3:.1f} mV and {-code:+d} gives "
                                f"{lowered * 1e3:.1f} mV, so a positive trim lowers the threshold")
    return float(step)


def aperture_delay(delays, decisions):
    """Delay of the input's zero crossing after the clock edge at which the decision turns from 1 to 0."""
    delays = np.asarray(delays, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if delays.size < 2 or delays.size != decisions.size or np.any(np.diff(delays) <= 0):
        raise CharacteriseError("an aperture sweep needs later crossings, one decision each")
    ones = int(np.count_nonzero(decisions == 1))
    if ones == 0 or ones == decisions.size or decisions[0] != 1 or decisions[-1] != 0:
        raise CharacteriseError(f"the slicer's sampling instant lies outside {delays[0] * 1e12:.0f} to "
                                f"{delays[-1] * 1e12:.0f} ps of its clock edge")
    return float((delays[ones - 1] + delays[ones]) / 2)


def slicer_measurements(path, vdd, windows=None):
    """Thresholds and trim step from a slicer run, and from the first pass the offset and aperture delay."""
    data = measure.read_wrdata(path, ["v(clk)", "v(outp)", "v(inp)", "v(inn)"])
    time_axis = data["time"]
    segments, cycles = slicer_segments(windows)
    edges = measure.crossings(time_axis, data["v(clk)"], vdd / 2)
    source_times, source_values = slicer_input(windows)

    # clock crossing and decision of every cycle
    crossing, decision = {}, {}
    for index in range(segments[0]["first"], cycles):
        near = edges[np.abs(edges - slicer_edge(index)) < CLOCK / 4]
        if near.size != 1:
            raise CharacteriseError(f"{near.size} slicer clock edges near cycle {index}")
        crossing[index] = float(near[0])
        level = measure.sample(time_axis, data["v(outp)"], [near[0] + 0.9 * CLOCK])[0]
        decision[index] = int(level > vdd / 2)

    # thresholds on the slow ramps
    thresholds, ramp_steps = {}, {}
    for segment in segments:
        if segment["name"] == "aperture":
            continue
        span = range(segment["first"], segment["first"] + segment["cycles"])
        inputs = np.interp([crossing[index] for index in span], source_times, source_values)
        thresholds[segment["name"]] = ramp_threshold(inputs, [decision[index] for index in span])
        ramp_steps[segment["name"]] = float(np.mean(np.diff(inputs)))
    step = trim_step(thresholds["raised"], thresholds["lowered"])
    result = {"trim_step_v": step, "thresholds_v": thresholds, "ramp_steps_v": ramp_steps}
    if windows is not None:
        return result

    # Take the aperture from the zero crossings at the slicer's own pins. Decisions within a few ps of
    # the sampling instant are not monotonic in the crossing time (seen at ss_cold), so the count of
    # ones places it, as the count of zeros places a threshold.
    segment = segments[-1]
    difference = data["v(inp)"] - data["v(inn)"]
    rising = measure.crossings(time_axis, difference, 0.0)
    delays, decisions = [], []
    for cycle in range(segment["cycles"]):
        index = segment["first"] + cycle
        nominal = slicer_edge(index) + segment["ends"][cycle]
        near = rising[np.abs(rising - nominal) < APERTURE_RAMP / 2]
        if near.size == 0:
            raise CharacteriseError(f"no input crossing near aperture cycle {cycle}")
        delays.append(near[np.argmin(np.abs(near - nominal))] - crossing[index])
        decisions.append(decision[index])
    order = np.argsort(delays)
    slope = 2 * APERTURE_SWING / APERTURE_RAMP
    delays, decisions = np.array(delays)[order], np.array(decisions)[order]
    offset = thresholds["offset"]
    aperture = aperture_delay(delays, decisions) + offset / slope
    return dict(result, offset_v=offset, aperture_s=aperture)


def fine_windows(first_pass):
    """Second-pass input windows: two coarse ramp steps either side of each trim threshold."""
    windows = {}
    for name in ("raised", "lowered"):
        threshold, step = first_pass["thresholds_v"][name], first_pass["ramp_steps_v"][name]
        windows[name] = (threshold - 2 * step, threshold + 2 * step)
    return windows


# timing of the front end with its slicers clocked

def timing_schedule(centre, aperture):
    """Bits of the timing run, their launches, the first data clock edge and the run's end.

    The data slicers sample at the pulse's centre after each launch, as the trained lane does, and
    the edge slicers half a UI later."""
    bits = transmitter.prbs7(TIMING_BITS, TIMING_SEED)
    launches = START + UI * np.arange(len(bits))
    first_edge = START + centre - aperture
    stop = launches[-1] + centre + 2 * UI
    return bits, launches, first_edge, stop


def timing_deck(env, vdd, trims, start_point, tap, centre, aperture, rise):
    """Front end at one tap code on PRBS7, its four slicers clocked at 800 MHz as in the lane.

    Each clock pair is complementary, rail to rail with the interpolator's measured rise, through
    50 ohm. The static loads of the small-signal run leave out the clocked slicers' kickback and
    their input capacitance while they evaluate, which this run holds."""
    bits, launches, first_edge, stop = timing_schedule(centre, aperture)
    names = ("dclk", "dclkb", "eclk", "eclkb")
    lines = front_end(env, vdd, trims, code_source=f"Vcode code 0 {tap}", clocks=names)
    # Sources are B sources of time, since the breakpoints of four clocks and the data stop the
    # transient where they fall a rounding error apart.
    times, values = transmitter.differential_waveform(bits, start=START)
    lines += spice.time_pwl("Btxp", "txp_src", times, values / 2)
    lines += spice.time_pwl("Btxn", "txn_src", times, -values / 2)

    # clocks, data at the centre and edge half a UI later, odd slicers a UI after the even ones
    ramp = rise / 0.6
    for index, name in enumerate(names):
        edge = first_edge + (index % 2) * UI + (index // 2) * UI / 2 - CLOCK
        line = (f"V{name} {name}_src 0 PULSE(0 {vdd} {edge - ramp / 2:.4e} {ramp:.4e} {ramp:.4e} "
                f"{CLOCK / 2 - ramp:.4e} {CLOCK:.4e})")
        _, node, times, values = spice.pulse_points(line, stop)
        lines += spice.time_pwl(f"B{name}", node, times, values)
        lines.append(f"R{name} {name}_src {name} 50")
    lines += start_nodesets(start_point)
    # When Newton misses from the nodesets, go straight to source stepping, because gmin stepping from them
    # drove a poly resistor's body past its exponent's range at ff_cold
    lines += [
        ".option klu gminsteps=0",
        ".control",
        f"tran 10p {stop:.4e} 0 {TMAX:.1e}",
        "wrdata timing.dat v(eqp) v(eqn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_output(pulses, paths, tap, launches, symbols, instants):
    """The model's output at a tap code from the small-signal pulses and the paths' maps."""
    grid, main = pulses[0]
    tap_path = pulses[tap][1] - main
    main_sum = peak_distortion.response(grid, main, launches, symbols, instants)
    tap_sum = peak_distortion.response(grid, tap_path, launches, symbols, instants)
    return large_signal.path_output(paths, tap, main_sum, tap_sum)


def timing_offsets(path, pulses, paths, tap, centre, aperture):
    """Crossing offsets of the timing run against the model, by the run before each transition."""
    data = measure.read_wrdata(path, ["v(eqp)", "v(eqn)"])
    bits, launches, _, stop = timing_schedule(centre, aperture)
    if data["time"][-1] < stop - 1e-12:
        raise CharacteriseError(f"{path} ends at {data['time'][-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    grid = np.arange(launches[TIMING_SETTLE], stop, GRID_STEP)
    output = np.interp(grid, data["time"], data["v(eqp)"] - data["v(eqn)"])
    model = model_output(pulses, paths, tap, launches, 2.0 * np.asarray(bits) - 1.0, grid)
    return measure.crossing_offsets(grid, output, model, bits, launches, centre - UI / 2, UI)


# whole characterisation

def characterise(env, vdd, trims, folder, figures=None):
    """Block runs at one corner, returned as the fields of the lane model.

    The four slicers take the offset of the one slicer measured, since the corner runs carry no
    mismatch. A dict passed as figures receives the by-products: the transient check, the clock's
    rise and odd-edge error, the aperture, the measured codes, the code-to-edge delay and loop latency, and the CPU
    time of each stage."""
    folder = Path(folder)
    corner = env["corner"]
    stages = {}
    begin = spice.cpu_seconds()

    def stage_done(name, since):
        stages[name] = spice.cpu_seconds() - since
        print(f"  {name}: {stages[name]:.1f} CPU s", flush=True)
        return spice.cpu_seconds()

    print(f"characterise the front end at {corner}: operating point at tap code {CHECK_TAP}", flush=True)
    mark = spice.cpu_seconds()
    spice.run(start_point_deck(env, vdd, trims), folder, "start")
    start_point = spice.read_operating_point(folder / START_RAW)
    mark = stage_done("operating point", mark)

    print(f"characterise the front end at tap codes {TAP_CODES[0]} to {TAP_CODES[-1]} (small signal, cal), "
          f"and a transient pulse at tap code {CHECK_TAP}", flush=True)
    log = spice.run(small_signal_deck(env, vdd, trims, start_point), folder, "small_signal")
    pulses = pulses_from_ac(folder)
    eq_offsets, eq_common = equaliser_offsets(log)
    for code in (0, CHECK_TAP, TAP_CODES[-1]):
        grid, pulse = pulses[code]
        phase, eye = peak_distortion.best_phase(grid, pulse, UI, 2e-12)
        print(f"  tap {code}: pulse peak {pulse.max() * 1e3:.1f} mV, peak-distortion eye {eye * 1e3:.1f} mV "
              f"at {phase * 1e12:.0f} ps", flush=True)
    print(f"  equaliser offset with cal {eq_offsets.min() * 1e3:.3f} to {eq_offsets.max() * 1e3:.3f} mV, "
          f"output common mode {eq_common.min():.3f} to {eq_common.max():.3f} V", flush=True)

    # large-signal check of the small-signal pulse
    check_grid, check_pulse = transient_pulse(folder / "pulse.dat")
    small = np.interp(check_grid, *pulses[CHECK_TAP])
    peak_difference = float(check_pulse.max() - small.max())
    largest_difference = float(np.max(np.abs(check_pulse - small)))
    print(f"  tap {CHECK_TAP} transient peak {check_pulse.max() * 1e3:.1f} mV against {small.max() * 1e3:.1f} mV "
          f"small-signal ({peak_difference * 1e3:+.2f} mV), largest difference {largest_difference * 1e3:.2f} mV",
          flush=True)
    mark = stage_done("small signal and pulse check", mark)

    # large-signal gains of the two paths on PRBS7
    print(f"characterise the equaliser's static curves at tap codes {', '.join(map(str, LINEARITY_CODES))}, "
          f"pads swept over +-{LINEARITY_SWING:.2f} V", flush=True)
    spice.run(linearity_deck(env, vdd, trims, start_point), folder, "linearity")
    curves = static_curves(folder / "linearity.dat")
    paths = path_maps(curves)
    print(f"  at {PAD_PEAK:.2f} V on the pads the main path gives {compression(curves[0][2]):.3f} of its "
          "small-signal output, the tap path "
          + ", ".join(f"{compression(curves[code][2]):.3f} at code {code}" for code in LINEARITY_CODES[1:]), flush=True)
    print("  tap path delay " + ", ".join(f"{curves[code][0] * 1e12:.0f}" for code in LINEARITY_CODES[1:])
          + f" ps, main path {curves[LINEARITY_CODES[0]][0] * 1e12:.0f} ps; rising and falling ramps differ by "
          + f"{max(curve[1] for curve in curves.values()) * 1e3:.2f} mV rms at most", flush=True)
    mark = stage_done("static curves", mark)

    print(f"characterise the interpolator at {len(PHASE_CODES)} codes", flush=True)
    spice.run(phase_deck(env, vdd, trims), folder, "phase")
    clock_phases, rise, duty, reach, unsettled, code_delay = phase_measurements(folder / "phase.dat", vdd)
    latency, latency_words = loop_latency(code_delay)
    print(f"  slicer clock 20-80 % rise {rise * 1e12:.1f} ps, odd edge {duty.min() * 1e12:+.1f} to "
          f"{duty.max() * 1e12:+.1f} ps from half a period, codes reach the output after {reach} periods or more",
          flush=True)
    if unsettled:
        print(f"  phase codes {unsettled} were taken at the first edge to carry them and may not have settled",
              flush=True)
    print(f"  code change to moved edge {code_delay * 1e9:.2f} ns at most, so the loop latency with the "
          f"deserialiser's word is {latency * 1e9:.2f} ns, {latency_words} words", flush=True)
    mark = stage_done("phase table", mark)

    print("characterise one slicer: offset, trim step, aperture", flush=True)
    common_mode = float(eq_common[CHECK_TAP])
    spice.run(slicer_deck(env, vdd, common_mode, rise), folder, "slicer")
    slicer = slicer_measurements(folder / "slicer.dat", vdd)
    windows = fine_windows(slicer)
    spice.run(slicer_deck(env, vdd, common_mode, rise, windows, "slicer_fine.dat"), folder, "slicer_fine")
    fine = slicer_measurements(folder / "slicer_fine.dat", vdd, windows)
    thresholds = dict(slicer["thresholds_v"], **fine["thresholds_v"])
    print(f"  offset {slicer['offset_v'] * 1e3:+.2f} mV, trim step {fine['trim_step_v'] * 1e3:.3f} mV "
          f"(+{TRIM_CODE} at {thresholds['raised'] * 1e3:+.2f} mV, "
          f"-{TRIM_CODE} at {thresholds['lowered'] * 1e3:+.2f} mV), "
          f"{slicer['trim_step_v'] * 1e3:.3f} mV from the first pass; aperture {slicer['aperture_s'] * 1e12:+.1f} ps",
          flush=True)
    mark = stage_done("slicer", mark)

    # delays of the transitions after each run, with the clocked slicers' load
    time_grid, main = pulses[0]
    tap_path = pulses[CHECK_TAP][1] - main

    def check_output(main_sum, tap_sum):
        return large_signal.path_output(paths, CHECK_TAP, main_sum, tap_sum)

    centre, _ = peak_distortion.path_eye_centre(time_grid, main, tap_path, UI, check_output)
    print(f"characterise the front end's timing at tap code {CHECK_TAP}: {TIMING_BITS} bits of PRBS7, slicers clocked "
          "as in the lane", flush=True)
    spice.run(timing_deck(env, vdd, trims, start_point, CHECK_TAP, centre, slicer["aperture_s"], rise), folder, "timing")
    timing, _ = timing_offsets(folder / "timing.dat", pulses, paths, CHECK_TAP, centre, slicer["aperture_s"])
    delays = np.array([timing[run][0] for run in range(1, transitions.RUN_GROUPS + 1)])
    print("  zero crossings less the model's, median by the run before: "
          + ", ".join(f"{run}{'+' if run == measure.RUN_GROUPS else ''} bits {value * 1e12:+.1f} ps ({count})"
                      for run, (value, count) in timing.items())
          + "; the model delays its transitions by these", flush=True)
    mark = stage_done("front-end timing", mark)

    # phase table with the aperture
    table = phase_table(PHASE_CODES, clock_phases + slicer["aperture_s"])
    steps = phase_steps(table)
    falling = [code for code in range(64) if steps[code] <= 0]
    print(f"  phase table, slicer clock crossing plus the aperture: code 0 at {table[0] * 1e12:.1f} ps, "
          f"steps {steps.min() * 1e12:.1f} to {steps.max() * 1e12:.1f} ps", flush=True)
    if falling:
        print(f"  phase does not rise from codes {falling} to the next", flush=True)

    total = spice.cpu_seconds() - begin
    print(f"characterisation at {corner}: {total:.1f} CPU s in all", flush=True)
    if figures is not None:
        figures.update({
            "eq_common_v": eq_common,
            "check_tap": CHECK_TAP,
            "check_pulse": (check_grid, check_pulse),
            "check_peak_difference_v": peak_difference,
            "check_largest_difference_v": largest_difference,
            "static_curves": curves,
            "timing_offsets_s": timing,
            "measured_phase_codes": list(PHASE_CODES),
            "clock_phase_s": clock_phases,
            "clock_rise_s": rise,
            "odd_edge_error_s": duty,
            "code_reach_periods": reach,
            "unsettled_phase_codes": unsettled,
            "code_delay_s": code_delay,
            "loop_latency_s": latency,
            "aperture_s": slicer["aperture_s"],
            "slicer_thresholds_v": thresholds,
            "phase_steps_s": steps,
            "cpu_s": dict(stages, total=total),
        })
    return {
        "pulses": pulses,
        "paths": paths,
        "transition_delays_s": delays,
        "eq_offset_v": eq_offsets,
        "slicer_offset_v": {name: slicer["offset_v"] for name in ("d0", "d1", "e0", "e1")},
        "trim_step_v": fine["trim_step_v"],
        "phase_table_s": table,
        "latency_words": latency_words,
        "ui": UI,
        "description": f"characterised at {corner}",
    }
