#!/usr/bin/env python3
"""Lane bench at one corner"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import transmitter  # noqa: E402
from lane import codes, measure, spice  # noqa: E402
from lane.trims import static_trims  # noqa: E402
from model import peak_distortion as pda  # noqa: E402
from model import spectral  # noqa: E402

UI = 625e-12
CLOCK = 2 * UI
START = 2e-9
SEED = 0x5A
STARTUP_BITS = 100
LATENCY_BITS = 32
LANE_BITS = 432
PRBS_PERIOD = 127
PULSE_SPAN = 14e-9
PULSE_LAUNCH = 3e-9
AC_TAP_CODES = list(range(0, 32, 2)) + [31]
AC_STEP = 20e6
AC_POINTS = 300
PHASE_PERIODS = 4
PHASE_CODES = list(range(0, 64, 8))
APERTURE = 0.0
IREF = 50e-6
TMAX = 25e-12
# The lane run takes a longer cap, because its clocks and flops set the step anyway and it runs 272 ns.
LANE_TMAX = 50e-12
OP_RAW = "op.raw"
AGGRESSOR_START = 2e-9
AGGRESSOR_PERIOD = 10e-9
AGGRESSOR_MEAN = (20e-3 * 0.5e-9 / 2 + 20e-3 * 1e-12) / AGGRESSOR_PERIOD
# supply ripple budget at the die from the design review (DR4), printed, not a row
RIPPLE_BUDGET_MVPP = 20.0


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


def reset_source(vdd, release):
    return [
        f"Vrst rst_src 0 PWL(0 {vdd} {release:.4e} {vdd} {release + 60e-12:.4e} 0)",
        "Rrst rst_src rst 50",
    ]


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


def lane_pins(codeset):
    """Static pin levels of the lane top for one set of codes."""
    groups = {
        "eq": [("cal", 0)]
        + [(f"tap{4 - i}", b) for i, b in enumerate(codes.bits(codeset["tap"], 5))]
        + [(f"delay{3 - i}", b) for i, b in enumerate(codes.bits(codeset["delay"], 4))]
        + [(f"degen{2 - i}", b) for i, b in enumerate(codes.bits(codeset["degen"], 3))],
        "pi": [(f"dcode{5 - i}", b) for i, b in enumerate(codes.bits(codes.gray(codeset["phase"]), 6))]
        + [(f"ecode{5 - i}", b) for i, b in enumerate(codes.bits(codes.gray((codeset["phase"] + 16) % 64), 6))]
        + [(f"band{1 - i}", b) for i, b in enumerate(codes.bits(codeset["band"], 2))],
    }
    for slicer in ("d0", "d1", "e0", "e1"):
        word = codes.trim_word(codeset["trim"][slicer])
        groups[slicer] = [(f"{slicer}trim{6 - i}", b) for i, b in enumerate(word)]
    return groups


LANE_PORTS = (
    "pad_p pad_n cki_p cki_n ckq_p ckq_n rst iref_eq iref_pid iref_pie "
    "cal tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0 "
    + " ".join(f"{s}trim{i}" for s in ("d0", "d1", "e0", "e1") for i in range(6, -1, -1))
    + " " + " ".join(f"dcode{i}" for i in range(5, -1, -1))
    + " " + " ".join(f"ecode{i}" for i in range(5, -1, -1))
    + " band1 band0 word_clk "
    + " ".join(f"{s}w{i}" for s in ("d0", "d1", "e0", "e1") for i in range(7, -1, -1))
    + " vdd_die vss_die"
)


def includes(env, extra_cells=("sky130_fd_sc_hd__conb_1",)):
    netlist = Path(env["netlist"]).read_text()
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    for cell in extra_cells:
        if not spice.defines(netlist, cell):
            lines.append(spice.subckt_text(spice.STDCELLS, cell).rstrip())
    lines += [
        f".include {ROOT / 'benches/channel.sp'}",
        f".include {ROOT / 'benches/package.sp'}",
    ]
    return lines


def transmitter_lines(bits):
    positive, negative = transmitter.pwl_sides(bits, 0.0, start=START)
    return [
        f"Vtxp txp_src 0 {positive}",
        f"Vtxn txn_src 0 {negative}",
        "Rtxp txp_src txp 50",
        "Rtxn txn_src txn 50",
        "xchannel txp txn pad_p pad_n channel",
    ]


# characterisation runs

def front_end(env, vdd, trims, tap_sources):
    """Channel, termination, equaliser and four idle slicers, as in the lane."""
    lines = [f"* lane front end, corner {env['corner']}"] + includes(env) + bench_supply(vdd)
    lines += ["xdecap vdd_die vss_die decoupling"]
    lines += iref_source("iref_eq")
    lines += [
        "Rtxp txp_src txp 50",
        "Rtxn txn_src txn 50",
        "xchannel txp txn pad_p pad_n channel",
        "xterm pad_p pad_n vdd_die vss_die rx_termination",
    ]
    pins = [("cal", 0)]
    pins += [(f"delay{3 - i}", b) for i, b in enumerate(codes.bits(trims["delay"], 4))]
    pins += [(f"degen{2 - i}", b) for i, b in enumerate(codes.bits(trims["degen"], 3))]
    if not tap_sources:
        pins += [(f"tap{4 - i}", b) for i, b in enumerate(codes.bits(trims["tap"], 5))]
    ties, nets = tie_nets({"eq": pins})
    lines += ties
    if tap_sources:
        lines += [f"Vtap{bit} tap{bit} 0 0" for bit in range(5)]
    static = connect("cal tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0", nets)
    lines.append(f"xeq pad_p pad_n eqp eqn {static} iref_eq vdd_die vss_die equalizer")
    lines += ["Cw_eqp eqp vss_die 30f", "Cw_eqn eqn vss_die 30f"]
    for slicer in range(4):
        trim = " ".join(["eq_lo"] * 7)
        lines.append(f"xs{slicer} eqp eqn vss_die o{slicer} ob{slicer} {trim} vdd_die vss_die slicer")
    return lines


def ac_deck(env, vdd, trims):
    """Small-signal response of the front end at every tap code."""
    lines = front_end(env, vdd, trims, tap_sources=True)
    lines += ["Vtxp txp_src 0 dc 0 ac 0.5", "Vtxn txn_src 0 dc 0 ac -0.5", ".control"]
    for code in AC_TAP_CODES:
        for bit in range(5):
            lines.append(f"alter vtap{bit} dc = {vdd * ((code >> bit) & 1)}")
        lines += [
            f"ac lin {AC_POINTS} {AC_STEP:.4e} {AC_POINTS * AC_STEP:.4e}",
            "let h = v(eqp) - v(eqn)",
            "let h_re = real(h)",
            "let h_im = imag(h)",
            f"wrdata ac_{code}.dat h_re h_im",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_pulses(env, vdd, trims, folder):
    """Pulse response at every tap code from the small-signal transfer, for the code choice."""
    spice.run(ac_deck(env, vdd, trims), folder, "ac")
    times, values = pulse_source(PULSE_LAUNCH)
    grid = np.arange(0, PULSE_SPAN, 1e-12)
    responses = {}
    for code in AC_TAP_CODES:
        data = measure.read_wrdata(Path(folder) / f"ac_{code}.dat", ["h_re", "h_im"], scale="frequency")
        time, pulse = spectral.pulse_from_ac(data["frequency"], data["h_re"] + 1j * data["h_im"], times, values)
        responses[code] = np.interp(grid + PULSE_LAUNCH, time, pulse)
    return grid, responses


def pulse_source(launch):
    """One +1 bit on a zero-differential baseline, with the transmitter's own edges."""
    edge_times, edge_levels = transmitter.edge_profile()
    amplitude = transmitter.SWING_OPEN_CIRCUIT / 2
    times = np.concatenate([[0.0], launch + edge_times, launch + UI + edge_times])
    values = np.concatenate([[0.0], amplitude * edge_levels, amplitude * (1 - edge_levels)])
    return times, values


def pulse_deck(env, vdd, trims):
    """Large-signal pulse through the front end at the chosen tap code."""
    times, values = pulse_source(PULSE_LAUNCH)
    lines = front_end(env, vdd, trims, tap_sources=False)
    lines += [
        f"Vtxp txp_src 0 {transmitter.pwl_text(times, values / 2)}",
        f"Vtxn txn_src 0 {transmitter.pwl_text(times, -values / 2)}",
        ".control",
        f"tran 10p {PULSE_LAUNCH + PULSE_SPAN:.4e} 0 {TMAX:.1e}",
        "wrdata pulse.dat v(eqp) v(eqn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_pulse(env, vdd, trims, folder):
    """Pulse response at the chosen tap code from a transient, for the model."""
    spice.run(pulse_deck(env, vdd, trims), folder, "pulse")
    data = measure.read_wrdata(Path(folder) / "pulse.dat", ["v(eqp)", "v(eqn)"])
    time = data["time"]
    diff = data["v(eqp)"] - data["v(eqn)"]
    baseline = measure.mean_in(time, diff, PULSE_LAUNCH - 0.5e-9, PULSE_LAUNCH)
    grid = np.arange(0, PULSE_SPAN, 1e-12)
    return grid, np.interp(grid + PULSE_LAUNCH, time, diff) - baseline


def phase_deck(env, vdd, trims):
    """Interpolator with the edge clocks' load in the lane, stepping through the measured codes."""
    lines = [f"* interpolator phase table, corner {env['corner']}"] + includes(env) + bench_supply(vdd)
    lines += ["xdecap vdd_die vss_die decoupling"]
    lines += clock_sources(vdd)
    lines += iref_source("iref_pi")
    step = PHASE_PERIODS * CLOCK
    stop = START + len(PHASE_CODES) * step + CLOCK
    code_pins = []
    for bit in range(5, -1, -1):
        levels = [(codes.gray(code) >> bit) & 1 for code in PHASE_CODES]
        points = ["0", str(vdd * levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                t = START + index * step - 3 * CLOCK / 4
                points += [f"{t:.4e}", str(vdd * levels[index - 1]), f"{t + 60e-12:.4e}", str(vdd * levels[index])]
        lines.append(f"Vcode{bit} code{bit}_src 0 PWL({' '.join(points)})")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 100")
        code_pins.append(f"code{bit}")
    ties, nets = tie_nets({"band": [(f"band{1 - i}", b) for i, b in enumerate(codes.bits(trims["band"], 2))]})
    lines += ties
    band = connect("band1 band0", nets)
    lines.append(f"xpi cki_p cki_n ckq_p ckq_n {' '.join(code_pins)} {band} clk clkb iref_pi vdd_die vss_die phase_interpolator")
    lines += ["Cw_clk clk vss_die 20f", "Cw_clkb clkb vss_die 20f"]
    for name, clock in (("s0", "clk"), ("s1", "clkb")):
        # a few trim steps of offset keep the idle slicers off their metastable point
        trim = "band_lo band_lo band_lo band_lo band_hi band_lo band_lo"
        lines.append(f"x{name} cmp cmn {clock} {name}p {name}n {trim} vdd_die vss_die slicer")
    lines += ["xcm cmp cmn vdd_die vss_die rx_termination"]
    lines.append("xdummy clk clkb vdd_die vss_die clock_load")
    lines += [
        ".control",
        f"tran 10p {stop:.4e} 0 {TMAX:.1e}",
        "wrdata phase.dat v(clk) v(cki_p) v(cki_n) v(vdd_die) v(vss_die)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", step


def phase_table(env, vdd, trims, folder):
    """Delay of the slicer clock edge after the I clock's rising crossing, for every code.

    The measured codes are interpolated, and the wrap from 63 to 0 closes the circle."""
    text, step = phase_deck(env, vdd, trims)
    spice.run(text, folder, "phase")
    data = measure.read_wrdata(Path(folder) / "phase.dat", ["v(clk)", "v(cki_p)", "v(cki_n)"])
    clock_edges = measure.crossings(data["time"], data["v(clk)"], vdd / 2)
    measured = []
    for index, code in enumerate(PHASE_CODES):
        window_end = START + (index + 1) * step
        inside = clock_edges[(clock_edges > window_end - 2 * CLOCK) & (clock_edges <= window_end)]
        if inside.size == 0:
            raise measure.MeasureError(f"no interpolator edge at code {code}")
        measured.append(float(np.mod(inside[-1] - START, CLOCK)))
    return interpolate_phases(PHASE_CODES, measured)


def interpolate_phases(measured_codes, phases):
    """Unwrap phases measured at increasing codes and interpolate them over all 64 codes."""
    unwrapped = np.unwrap(np.asarray(phases) * 2 * np.pi / CLOCK) * CLOCK / (2 * np.pi)
    if np.any(np.diff(unwrapped) <= 0):
        raise measure.MeasureError("interpolator phase does not rise with code")
    codes_closed = list(measured_codes) + [measured_codes[0] + 64]
    phases_closed = list(unwrapped) + [unwrapped[0] + CLOCK]
    if phases_closed[-1] <= phases_closed[-2]:
        raise measure.MeasureError("interpolator phase does not rise across the wrap")
    return np.mod(np.interp(np.arange(64), codes_closed, phases_closed), CLOCK)


# code choice

def choose_tap(grid, responses):
    """Tap code with the largest worst-case eye by peak-distortion analysis."""
    best = None
    for code, pulse in responses.items():
        phase, eye = pda.best_phase(grid, pulse, UI, 2e-12)
        if best is None or eye > best[2]:
            best = (code, phase, eye)
    return best


def nearest_code(table, phase):
    """Phase code whose slicer clock edge lands nearest the sampling instant, even or odd bit."""
    error = np.full(len(table), np.inf)
    for wanted in (phase - APERTURE, phase - APERTURE + UI):
        error = np.minimum(error, np.abs(np.mod(table - wanted + CLOCK / 2, CLOCK) - CLOCK / 2))
    return int(np.argmin(error))


# lane run

def lane_circuit(env, vdd, codeset, bits):
    """The lane with its bench, without analysis lines."""
    lines = [f"* receive lane, PRBS7, corner {env['corner']}"] + includes(env)
    lines.append(f".include {ROOT / 'lane/rx_lane.sp'}")
    lines += bench_supply(vdd)
    lines += [f"xagg vdd_die vss_die aggressor start={AGGRESSOR_START:.4e}"]
    lines += transmitter_lines(bits)
    lines += clock_sources(vdd)
    lines += reset_source(vdd, START + 4 * CLOCK)
    for node in ("iref_eq", "iref_pid", "iref_pie"):
        lines += iref_source(node)
    ties, nets = tie_nets(lane_pins(codeset))
    lines += ties
    lines.append(f"xlane {connect(LANE_PORTS, nets)} rx_lane")
    return lines


def operating_point_deck(env, vdd, codeset, bits):
    """The lane's operating point with the sparse solver, written as an ASCII raw file."""
    lines = lane_circuit(env, vdd, codeset, bits)
    lines += [".control", "op", "set filetype=ascii", f"write {OP_RAW} all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_deck(env, vdd, codeset, bits, stop, start_point):
    """The lane's transient under KLU, started from the operating point of the sparse run.

    KLU solves the lane's matrix about three times faster than the sparse solver, but its own
    operating-point search fails at some corners and falls back to a transient that leaves the
    100 nF coupling capacitors uncharged. Every node is set to the sparse run's solution, from
    which KLU's Newton iteration converges at once."""
    lines = lane_circuit(env, vdd, codeset, bits)
    lines += spice.nodesets(start_point)
    words = " ".join(f"v({s}w{i})" for s in ("d0", "d1", "e0", "e1") for i in range(8))
    lines += [
        ".option klu",
        ".control",
        f"tran 10p {stop:.4e} 0 {LANE_TMAX:.1e}",
        "wrdata lane.dat v(txp) v(txn) v(pad_p) v(pad_n) v(xlane.eqp) v(xlane.eqn) "
        "v(xlane.dclk) v(xlane.dclkb) v(vdd_die) v(vss_die) i(vbench) v(word_clk) " + words,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lane_figures(data, bits, vdd, grid, pulse, aggressor_mean):
    time = data["time"]
    stop = time[-1]
    # Compare only words whose bits were all sent after the start-up bits.
    compare_from = START + (STARTUP_BITS + LATENCY_BITS) * UI

    # words at the word clock
    buses = [[data[f"v({s}w{i})"] for i in range(8)] for s in ("d0", "d1", "e0", "e1")]
    edges, words = measure.words_at(time, data["v(word_clk)"], buses, vdd / 2, compare_from, stop - 0.2e-9)
    received, edge_bits = [], []
    for d0, d1, e0, e1 in words:
        for i in range(8):
            received += [d0[i], d1[i]]
            edge_bits += [e0[i], e1[i]]
    offset, errors = measure.align(received, bits, len(bits) - len(received))
    print(f"  {len(words)} words, {len(received)} bits, aligned at sent bit {offset}")

    # edge order
    edge_errors = 0
    for i in range(len(received) - 1):
        if received[i] == received[i + 1] and edge_bits[i] != received[i]:
            edge_errors += 1

    # eye at the slicer clock edges
    window = (compare_from, edges[-1])
    clock_edges = np.sort(np.concatenate([
        measure.crossings(time, data["v(xlane.dclk)"], vdd / 2),
        measure.crossings(time, data["v(xlane.dclkb)"], vdd / 2),
    ]))
    clock_edges = clock_edges[(clock_edges > window[0]) & (clock_edges < window[1])]
    eq = data["v(xlane.eqp)"] - data["v(xlane.eqn)"]
    values = measure.sample(time, eq, clock_edges)
    index = np.round((clock_edges - START) / UI).astype(int)
    shift, sign_errors = best_shift(values, bits, index)
    sampled_bits = np.array([bits[i - shift] for i in index])
    height = measure.eye_height(values, sampled_bits)
    width = measure.eye_width(time, eq, clock_edges, sampled_bits, UI, 2e-12)

    # model on the same bits at the same instants
    launches = START + UI * np.arange(len(bits))
    symbols = 2 * np.asarray(bits) - 1
    model_values = pda.response(grid, pulse, launches, symbols, clock_edges)
    model_height = measure.eye_height(model_values, sampled_bits)
    offsets = np.arange(-UI, UI, 2e-12)
    traces = np.array([measure.sample(time, eq, np.clip(edge + offsets, time[0], time[-1])) for edge in clock_edges])
    np.savez_compressed(Path(os.environ.get("SIGNOFF_DIR", ".")) / "eye.npz", offsets=offsets, traces=traces,
                        bits=sampled_bits, height=height, width=width)

    # pad, launch, supply
    pad = data["v(pad_p)"] - data["v(pad_n)"]
    # whole PRBS7 periods, so that the window adds only the pattern's own one bit in 127
    pad_mean = measure.mean_over_periods(time, pad, window[0], window[1], PRBS_PERIOD * UI)
    launch_values = measure.sample(time, data["v(txp)"] - data["v(txn)"], launches[launches < stop - UI] + UI * 0.9)
    high, low = measure.settled_levels(launch_values, bits[:len(launch_values)], 5)
    swing = float(np.median(high) - np.median(low))
    ripple = measure.peak_to_peak(time, data["v(vdd_die)"] - data["v(vss_die)"], window[0], window[1])
    periods = np.floor((window[1] - window[0]) / AGGRESSOR_PERIOD)
    energy_from = AGGRESSOR_START + np.ceil((window[0] - AGGRESSOR_START) / AGGRESSOR_PERIOD) * AGGRESSOR_PERIOD
    supply = -measure.mean_in(time, data["i(vbench)"], energy_from, energy_from + periods * AGGRESSOR_PERIOD)
    power = (supply - aggressor_mean) * vdd + 3 * IREF * vdd
    return {
        "bit_errors": errors,
        "bits_compared": len(received),
        "first_compared_bit": offset,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "energy_pj_per_bit": power * UI * 1e12,
        "model_eye_height_mv": model_height * 1e3,
        "eye_height_error_pct": abs(model_height - height) / height * 100 if height > 0 else None,
        "edge_order_errors": edge_errors,
        "eye_sign_errors": sign_errors,
        "pad_mean_mv": pad_mean * 1e3,
        "launch_swing_mvppd": swing * 1e3,
        "supply_ripple_mvpp": ripple * 1e3,
        "lane_power_mw": power * 1e3,
    }


def best_shift(values, bits, index, span=16):
    """Bit shift that best matches the signs of the sampled values."""
    best = None
    for shift in range(0, span + 1):
        sent = np.array([bits[i - shift] if 0 <= i - shift < len(bits) else -1 for i in index])
        errors = int(np.count_nonzero((values > 0).astype(int) != sent))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


def corner_env(args):
    env = {
        "corner": os.environ.get("SIGNOFF_CORNER", args.corner),
        "process": os.environ.get("SIGNOFF_PROCESS", args.process),
        "vdd": float(os.environ.get("SIGNOFF_VDD", args.vdd or 0)),
        "header": os.environ.get("SIGNOFF_HEADER", args.header),
        "netlist": os.environ.get("SIGNOFF_NETLIST", args.netlist),
        "folder": os.environ.get("SIGNOFF_DIR", args.folder),
    }
    missing = [key for key, value in env.items() if not value]
    if missing:
        raise SystemExit(f"lane bench: missing {', '.join(missing)} (run under signoff or give the options)")
    return env


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--process")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    args = parser.parse_args()
    env = corner_env(args)
    vdd = env["vdd"]
    folder = Path(env["folder"])
    trims = static_trims(env["process"])
    print(f"lane bench at {env['corner']} ({env['process']}, {vdd} V), static trims {trims}", flush=True)

    print("characterise the front end at every tap code (small signal)", flush=True)
    grid, responses = ac_pulses(env, vdd, trims, folder)
    tap, phase, eye = choose_tap(grid, responses)
    print(f"  tap {tap}: peak-distortion eye {eye * 1e3:.1f} mV (small signal)")
    trims["tap"] = tap
    print(f"characterise the front end at tap {tap} (transient pulse)", flush=True)
    grid, pulse = transient_pulse(env, vdd, trims, folder)
    phase, eye = pda.best_phase(grid, pulse, UI, 2e-12)
    print(f"  sampling {phase * 1e12:.1f} ps after launch, peak-distortion eye {eye * 1e3:.1f} mV", flush=True)
    print("characterise interpolator phase table", flush=True)
    table = phase_table(env, vdd, trims, folder)
    phase_code = nearest_code(table, phase)
    print(f"chosen: tap {tap}, phase code {phase_code} ({table[phase_code] * 1e12:.1f} ps)", flush=True)

    codeset = {
        "tap": tap, "delay": trims["delay"], "degen": trims["degen"], "band": trims["band"],
        "phase": phase_code, "trim": {"d0": 0, "d1": 0, "e0": 0, "e1": 0},
    }
    bits = transmitter.prbs7(LANE_BITS, SEED)
    stop = START + LANE_BITS * UI
    print(f"run the transistor lane, {LANE_BITS} bits", flush=True)
    print("solve the lane's operating point (sparse solver)", flush=True)
    spice.run(operating_point_deck(env, vdd, codeset, bits), folder, "op")
    start_point = spice.read_operating_point(folder / OP_RAW)
    print(f"  {len(start_point)} node voltages", flush=True)
    spice.run(lane_deck(env, vdd, codeset, bits, stop, start_point), folder, "lane")
    names = ["v(txp)", "v(txn)", "v(pad_p)", "v(pad_n)", "v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.dclk)",
             "v(xlane.dclkb)", "v(vdd_die)", "v(vss_die)", "i(vbench)", "v(word_clk)"]
    names += [f"v({s}w{i})" for s in ("d0", "d1", "e0", "e1") for i in range(8)]
    data = measure.read_wrdata(folder / "lane.dat", names)
    figures = lane_figures(data, bits, vdd, grid, pulse, AGGRESSOR_MEAN)

    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    ripple = figures["supply_ripple_mvpp"]
    verdict = "within" if ripple <= RIPPLE_BUDGET_MVPP else "over"
    print(f"supply ripple at the die {ripple:.1f} mVpp, {verdict} the {RIPPLE_BUDGET_MVPP:.0f} mVpp budget (DR4)")
    failures = []
    if abs(figures["pad_mean_mv"]) > 5:
        failures.append(f"mean differential voltage at the pad {figures['pad_mean_mv']:.2f} mV, over 5 mV")
    if abs(figures["launch_swing_mvppd"] - 800) > 80:
        failures.append(f"launched swing {figures['launch_swing_mvppd']:.0f} mVppd, not 800 mVppd within 10%")
    if figures["first_compared_bit"] < STARTUP_BITS:
        failures.append(f"compared bits start at bit {figures['first_compared_bit']}, inside the start-up")
    if figures["edge_order_errors"]:
        failures.append(f"{figures['edge_order_errors']} edge bits differ from the equal data bits around them")
    for failure in failures:
        print(f"lane bench: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
