"""Characterisation measurement tests"""
from pathlib import Path

import numpy as np
import pytest

from lane import characterise as ch
from lane import measure

CASES = Path(__file__).parent / "cases"
CLOCK = ch.CLOCK
VDD = 1.8


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def clock_wave(time, rising, rise):
    """CMOS clock with linear edges of the given 20-80 % time, rising at vdd/2 at each listed instant."""
    ramp = rise / 0.6
    wave = np.zeros_like(time)
    for edge in rising:
        up = np.clip((time - edge + ramp / 2) / ramp, 0, 1)
        down = np.clip((time - edge - CLOCK / 2 + ramp / 2) / ramp, 0, 1)
        wave += up - down
    return VDD * wave


# phase table

def linear_table(delay):
    return np.mod(delay + np.arange(64) * CLOCK / 64, CLOCK)


def test_phase_table_holds_every_measured_code_across_the_wrap():
    print("even table, 900 ps at code 0 so that it wraps inside a quadrant, measured in a shuffled order")
    expected = linear_table(900e-12)
    order = np.random.default_rng(3).permutation(64)
    table = ch.phase_table(order, expected[order] + CLOCK)
    assert table == pytest.approx(expected, abs=1e-16)
    assert ch.phase_steps(table) == pytest.approx(np.full(64, CLOCK / 64), abs=1e-16)


def test_the_run_measures_every_phase_code():
    assert sorted(ch.PHASE_CODES) == list(range(64))


def test_a_reversed_quadrant_reaches_the_table_without_an_error():
    print("quadrant 2 half a period off: two falling steps, no error")
    expected = linear_table(300e-12)
    expected[32:48] = np.mod(expected[32:48] + CLOCK / 2, CLOCK)
    table = ch.phase_table(ch.PHASE_CODES, expected[ch.PHASE_CODES])
    steps = ch.phase_steps(table)
    assert list(np.nonzero(steps <= 0)[0]) == [31, 47]
    assert steps[31] == pytest.approx(-CLOCK / 2 + CLOCK / 64, abs=1e-16)


def test_a_falling_table_keeps_its_falling_steps():
    print("phase falls with code, as with a Q select of the wrong sign: every step negative, no error")
    expected = np.mod(400e-12 - np.arange(64) * CLOCK / 64, CLOCK)
    table = ch.phase_table(ch.PHASE_CODES, expected[ch.PHASE_CODES])
    assert table == pytest.approx(expected, abs=1e-16)
    assert np.all(ch.phase_steps(table) < 0)


def test_a_missing_repeated_or_stray_phase_code_fails():
    table = linear_table(0)
    for codes in ([code for code in range(64) if code != 47], list(range(64)) + [5], list(range(63)) + [64]):
        print(f"{len(codes)} codes, {len(set(codes))} distinct: refused")
        with pytest.raises(ch.CharacteriseError):
            ch.phase_table(codes, table[np.mod(codes, 64)])
    with pytest.raises(ch.CharacteriseError):
        ch.phase_table(range(64), table[:63])


def synthetic_phase_run(path, table, rise=50e-12, odd_error=3e-12, latency=2.5, partial=1.0, late=()):
    """Interpolator output that takes each code's phase a latency after the code changes.

    The first edge to carry a code moves by the given share of the step and the next edges by all of
    it. Codes at the indices in late arrive a period later. Returns the longest delay from a code
    change to the first edge that carries the new code."""
    changes, stop = ch.phase_schedule()
    time = np.arange(0, stop + 0.05e-9, 1e-12)
    phase = table[ch.PHASE_CODES[0]]
    rising = [ch.START + phase]
    code_index, delays = 0, []
    while rising[-1] < stop:
        active = [index for index, change in enumerate(changes)
                  if change + (latency + (index in late)) * CLOCK < rising[-1] + CLOCK]
        newest = max(active, default=0)
        target = table[ch.PHASE_CODES[newest]]
        fresh = newest > code_index
        following = phase + (partial if fresh else 1.0) * float(ch.wrap(target - phase))
        rising.append(rising[-1] + CLOCK + following - phase)
        phase = following
        if fresh:
            code_index = newest
            delays.append(rising[-1] - changes[code_index])
    rising = np.array(rising)
    clock = clock_wave(time, rising, rise)
    odd = clock_wave(time, rising + CLOCK / 2 + odd_error, rise)
    write_wrdata(path, {"time": time, "v(clk)": clock, "v(clkb)": odd})
    return max(delays)


def test_phase_measurement_picks_settled_edges(tmp_path):
    print("synthetic interpolator output, one or two synchroniser flops, either side of the wrap")
    for delay, latency in ((200e-12, 1.3), (1150e-12, 1.7), (200e-12, 2.3), (1150e-12, 2.7), (700e-12, 2.5)):
        expected = linear_table(delay)
        synthetic_phase_run(tmp_path / "phase.dat", expected, latency=latency)
        phases, rise, duty, reach, unsettled, _ = ch.phase_measurements(tmp_path / "phase.dat", VDD)
        assert phases == pytest.approx(expected[ch.PHASE_CODES], abs=0.2e-12)
        assert rise == pytest.approx(50e-12, abs=1e-12)
        assert duty == pytest.approx(np.full(len(ch.PHASE_CODES), 3e-12), abs=0.3e-12)
        assert reach == (ch.REACHES[0] if latency < 2 else ch.REACHES[1])
        assert unsettled == []


def test_code_to_edge_delay_and_loop_latency_from_a_known_run(tmp_path):
    print("synthetic runs: each code moves the first edge 1.3 to 2.7 periods after it changes")

    def meets(delay, expected):
        return abs(delay - expected) < 0.5e-12

    for latency in (1.3, 1.7, 2.3, 2.7):
        expected = synthetic_phase_run(tmp_path / "phase.dat", linear_table(400e-12), latency=latency)
        assert latency * CLOCK < expected < (latency + 1.1) * CLOCK
        delay = ch.phase_measurements(tmp_path / "phase.dat", VDD)[5]
        print(f"  latency {latency} periods: {delay * 1e9:.3f} ns measured, {expected * 1e9:.3f} ns built in")
        assert meets(delay, expected)
        assert not meets(2 * delay, expected)
        latency_s, words = ch.loop_latency(delay)
        assert latency_s == pytest.approx(expected + 10e-9, abs=0.5e-12)
        assert words == 2

    print("  the same run read on the odd clock misses the built-in delay")
    data = measure.read_wrdata(tmp_path / "phase.dat", ["v(clk)", "v(clkb)"])
    write_wrdata(tmp_path / "swapped.dat", {"time": data["time"], "v(clk)": data["v(clkb)"],
                                            "v(clkb)": data["v(clk)"]})
    try:
        swapped = ch.phase_measurements(tmp_path / "swapped.dat", VDD)[5]
    except ch.CharacteriseError:
        swapped = None
    assert swapped is None or not meets(swapped, expected)


def test_late_codes_with_a_partial_first_edge_keep_the_shortest_reach(tmp_path):
    print("first edge takes half the step, three codes arrive a period late: shortest reach kept, "
          "late codes flagged, every other code read on its full step")
    late = (58, 60, 62)
    expected = linear_table(200e-12)
    built_in = synthetic_phase_run(tmp_path / "phase.dat", expected, latency=1.7, partial=0.5, late=late)
    phases, _, _, reach, unsettled, delay = ch.phase_measurements(tmp_path / "phase.dat", VDD)
    assert reach == ch.REACHES[0]
    assert unsettled == list(late)
    settled = [code for code in ch.PHASE_CODES if code not in late]
    assert phases[settled] == pytest.approx(expected[settled], abs=0.2e-12)
    assert delay == pytest.approx(built_in, abs=0.5e-12)
    assert delay > 2.7 * CLOCK


def test_loop_latency_in_whole_words():
    assert ch.loop_latency(0.0) == (pytest.approx(10e-9), 1)
    assert ch.loop_latency(2.5e-9) == (pytest.approx(12.5e-9), 2)
    assert ch.loop_latency(10e-9) == (pytest.approx(20e-9), 2)
    assert ch.loop_latency(10.1e-9)[1] == 3
    for delay in (-1e-12, float("nan")):
        with pytest.raises(ch.CharacteriseError):
            ch.loop_latency(delay)


def test_phase_measurement_of_a_faulty_quadrant_does_not_fail(tmp_path):
    print("synthetic interpolator with quadrant 2 moved 0.4 of a period: measured as it is, no error")
    expected = linear_table(600e-12)
    expected[32:48] = np.mod(expected[32:48] + 0.4 * CLOCK, CLOCK)
    synthetic_phase_run(tmp_path / "phase.dat", expected)
    phases = ch.phase_measurements(tmp_path / "phase.dat", VDD)[0]
    assert phases == pytest.approx(expected[ch.PHASE_CODES], abs=0.2e-12)
    table = ch.phase_table(ch.PHASE_CODES, phases)
    assert table == pytest.approx(expected, abs=0.2e-12)
    assert list(np.nonzero(ch.phase_steps(table) <= 0)[0]) == [47]


def test_phase_measurement_of_a_reversed_interpolator_does_not_fail(tmp_path):
    print("synthetic interpolator turning backwards as the code rises: measured as it is, with its latency")
    expected = np.mod(900e-12 - np.arange(64) * CLOCK / 64, CLOCK)
    built_in = synthetic_phase_run(tmp_path / "phase.dat", expected)
    phases, _, _, _, _, delay = ch.phase_measurements(tmp_path / "phase.dat", VDD)
    assert phases == pytest.approx(expected[ch.PHASE_CODES], abs=0.2e-12)
    assert delay == pytest.approx(built_in, abs=0.5e-12)


def test_phase_measurement_flags_codes_taken_before_they_settle(tmp_path):
    print("a latency between one and two synchroniser flops leaves some codes unsettled: flagged, not failed")
    for latency in (2.0, 3.0):
        synthetic_phase_run(tmp_path / "phase.dat", linear_table(200e-12), latency=latency)
        phases, _, _, _, unsettled, _ = ch.phase_measurements(tmp_path / "phase.dat", VDD)
        assert len(phases) == len(ch.PHASE_CODES)
        assert unsettled and set(unsettled) <= set(ch.PHASE_CODES[1:])


def test_phase_measurement_fails_on_a_short_garbled_or_missing_file(tmp_path):
    synthetic_phase_run(tmp_path / "phase.dat", linear_table(0))
    lines = (tmp_path / "phase.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ch.CharacteriseError):
        ch.phase_measurements(tmp_path / "short.dat", VDD)
    with pytest.raises(measure.MeasureError):
        ch.phase_measurements(CASES / "characterise_phase_garbled.dat", VDD)
    with pytest.raises(measure.MeasureError):
        ch.phase_measurements(tmp_path / "absent.dat", VDD)


def test_phase_measurement_fails_when_the_clock_stops(tmp_path):
    synthetic_phase_run(tmp_path / "phase.dat", linear_table(0))
    data = measure.read_wrdata(tmp_path / "phase.dat", ["v(clk)", "v(clkb)"])
    dead = data["time"] > 30e-9
    data["v(clk)"][dead] = 0.0
    write_wrdata(tmp_path / "dead.dat", {"time": data["time"], "v(clk)": data["v(clk)"], "v(clkb)": data["v(clkb)"]})
    with pytest.raises(ch.CharacteriseError):
        ch.phase_measurements(tmp_path / "dead.dat", VDD)


# slicer

def test_ramp_threshold_and_trim_step_from_known_flips():
    print("flips at +61 and -59 mV for trims of +32 and -32: 1.875 mV a step")
    ramp = np.linspace(-0.1, 0.1, 81)
    raised = ch.ramp_threshold(ramp, (ramp > 0.061).astype(int))
    lowered = ch.ramp_threshold(ramp, (ramp > -0.059).astype(int))
    assert raised == pytest.approx(0.06125, abs=1.3e-3)
    assert lowered == pytest.approx(-0.05875, abs=1.3e-3)
    assert ch.trim_step(0.06, -0.06, 32) == pytest.approx(1.875e-3)
    assert ch.trim_step(0.061, -0.059, 32) == pytest.approx(1.875e-3)
    assert ch.trim_step(0.096, -0.096) == pytest.approx(0.096 / ch.TRIM_CODE)


def test_a_swapped_trim_sign_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.trim_step(-0.06, 0.06)
    with pytest.raises(ch.CharacteriseError):
        ch.trim_step(0.01, 0.01)


def test_ramp_threshold_fails_without_a_flip_or_on_an_inverted_output():
    ramp = np.linspace(-0.02, 0.02, 81)
    with pytest.raises(ch.CharacteriseError):
        ch.ramp_threshold(ramp, np.zeros(81, dtype=int))
    with pytest.raises(ch.CharacteriseError):
        ch.ramp_threshold(ramp, np.ones(81, dtype=int))
    with pytest.raises(ch.CharacteriseError):
        ch.ramp_threshold(ramp, (ramp < 0.005).astype(int))


def test_ramp_threshold_takes_a_stray_decision_at_a_ramp_end():
    print("fine ramp of 24 decisions with the last one stray: the flip stays where the count puts it")
    ramp = np.linspace(-0.7e-3, 0.7e-3, 24)
    decisions = (ramp > 0.1e-3).astype(int)
    step = ramp[1] - ramp[0]
    decisions[-1] = 0
    assert ch.ramp_threshold(ramp, decisions) == pytest.approx(0.1e-3, abs=1.5 * step)
    decisions[0] = 1
    assert ch.ramp_threshold(ramp, decisions) == pytest.approx(0.1e-3, abs=1.5 * step)


def test_ramp_threshold_takes_a_dithering_flip():
    print("fine ramp at ff_hot whose decisions alternate within four steps of the flip (CI run R11)")
    ramp = np.linspace(-0.13533, -0.10466, 24)
    decisions = np.array([int(c) for c in "000000000000010010011111"])
    assert ch.ramp_threshold(ramp, decisions) == pytest.approx((ramp[16] + ramp[17]) / 2, abs=1e-9)
    print("the same alternation far from the flip, and the same ramp inverted, still fail")
    with pytest.raises(ch.CharacteriseError):
        ch.ramp_threshold(ramp, np.array([int(c) for c in "010010010000000000011111"]))
    with pytest.raises(ch.CharacteriseError):
        ch.ramp_threshold(ramp, 1 - decisions)


def test_aperture_from_a_known_flip():
    delays = np.arange(-60e-12, 100e-12 + 1e-15, 4e-12)
    assert ch.aperture_delay(delays, (delays < 21e-12).astype(int)) == pytest.approx(22e-12, abs=1e-15)
    print("decisions that flicker near the flip: the count of ones places it")
    flicker = (delays < 21e-12).astype(int)
    flicker[np.searchsorted(delays, 14e-12)] = 0
    flicker[np.searchsorted(delays, 26e-12)] = 1
    assert ch.aperture_delay(delays, flicker) == pytest.approx(22e-12, abs=1e-15)
    with pytest.raises(ch.CharacteriseError):
        ch.aperture_delay(delays, (delays > 21e-12).astype(int))
    with pytest.raises(ch.CharacteriseError):
        ch.aperture_delay(delays, np.ones(delays.size, dtype=int))


def synthetic_slicer_run(path, offset, step, aperture, clock_delay=30e-12, windows=None):
    """A slicer with a known threshold and sampling instant on the bench's own input."""
    segments, cycles = ch.slicer_segments(windows)
    stop = ch.slicer_edge(cycles) + 0.1e-9
    time = np.arange(0, stop, 2e-12)
    source_times, source_values = ch.slicer_input(windows)
    source = np.interp(time, source_times, source_values)
    rising = np.array([ch.slicer_edge(index) + clock_delay for index in range(cycles + 1)])
    clock = clock_wave(time, rising, 40e-12)
    trims = {}
    for segment in segments:
        for index in range(segment["first"], segment["first"] + segment["cycles"]):
            trims[index] = segment["trim"]
    output = np.zeros_like(time)
    for index in range(segments[0]["first"], cycles):
        instant = rising[index] + aperture
        decision = np.interp(instant, source_times, source_values) > offset + trims[index] * step
        output[(time >= rising[index] + 300e-12) & (time < rising[index] + CLOCK + 300e-12)] = VDD * decision
    write_wrdata(path, {"time": time, "v(clk)": clock, "v(outp)": output, "v(inp)": 1.3 + source / 2,
                        "v(inn)": 1.3 - source / 2})


def test_slicer_measurements_recover_offset_step_and_aperture(tmp_path):
    print("slicer at +3 mV offset, 1.7 mV a step, sampling 20 ps after its clock edge, coarse then fine")
    synthetic_slicer_run(tmp_path / "slicer.dat", 3e-3, 1.7e-3, 20e-12)
    result = ch.slicer_measurements(tmp_path / "slicer.dat", VDD)
    assert result["offset_v"] == pytest.approx(3e-3, abs=0.3e-3)
    assert result["trim_step_v"] == pytest.approx(1.7e-3, abs=0.09e-3)
    assert result["aperture_s"] == pytest.approx(20e-12, abs=2.5e-12)
    windows = ch.fine_windows(result)
    synthetic_slicer_run(tmp_path / "fine.dat", 3e-3, 1.7e-3, 20e-12, windows=windows)
    fine = ch.slicer_measurements(tmp_path / "fine.dat", VDD, windows)
    assert fine["thresholds_v"]["raised"] == pytest.approx(3e-3 + ch.TRIM_CODE * 1.7e-3, abs=0.7e-3)
    assert fine["trim_step_v"] == pytest.approx(1.7e-3, abs=0.015e-3)


def test_slicer_measurements_catch_a_reversed_trim(tmp_path):
    synthetic_slicer_run(tmp_path / "slicer.dat", 0.0, -2e-3, 20e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.slicer_measurements(tmp_path / "slicer.dat", VDD)


def test_slicer_measurements_fail_on_a_garbled_or_missing_file(tmp_path):
    synthetic_slicer_run(tmp_path / "slicer.dat", 0.0, 2e-3, 20e-12)
    lines = (tmp_path / "slicer.dat").read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        ch.slicer_measurements(tmp_path / "garbled.dat", VDD)
    with pytest.raises(measure.MeasureError):
        ch.slicer_measurements(tmp_path / "absent.dat", VDD)


# front end

def test_equaliser_offsets_from_the_log():
    print("32 offset lines among solver notes")
    offsets, common = ch.equaliser_offsets((CASES / "characterise_offsets.log").read_text())
    assert offsets == pytest.approx((np.arange(32) - 10) * 1e-5)
    assert common[31] == pytest.approx(1.35 - 31e-3)


def test_equaliser_offsets_fail_on_a_missing_or_garbled_line():
    text = (CASES / "characterise_offsets.log").read_text()
    with pytest.raises(ch.CharacteriseError):
        ch.equaliser_offsets(text.replace("eq_offset 16 ", "eq_offsat 16 "))
    with pytest.raises(ch.CharacteriseError):
        ch.equaliser_offsets(text.replace("eq_offset 5 -5.000000e-05", "eq_offset 5 -5.0OOOOOe-05"))
    with pytest.raises(ch.CharacteriseError):
        ch.equaliser_offsets(text + "eq_offset 3 0.0 1.3\n")
    with pytest.raises(ch.CharacteriseError):
        ch.equaliser_offsets(text + "eq_offset 32 0.0 1.3\n")


def test_equaliser_offsets_between_the_measured_codes():
    print("offsets at every fourth code, interpolated to all 32")
    text = "".join(f"eq_offset {code} {(code - 10) * 1e-5:.6e} {1.35 - code * 1e-3:.6f}\n" for code in ch.OFFSET_CODES)
    offsets, common = ch.equaliser_offsets(text)
    assert offsets == pytest.approx((np.arange(32) - 10) * 1e-5)
    assert common[17] == pytest.approx(1.35 - 17e-3)


def write_ac(folder, code, transfer, points=ch.AC_POINTS):
    frequency = ch.AC_STEP * np.arange(1, points + 1)
    values = transfer(frequency)
    write_wrdata(folder / f"ac_{code}.dat", {"frequency": frequency, "h_re": values.real, "h_im": values.imag})
    low = transfer(np.array([ch.LOW_FREQUENCY]))
    write_wrdata(folder / f"low_{code}.dat", {"frequency": np.array([ch.LOW_FREQUENCY]), "h_re": low.real,
                                              "h_im": low.imag})


def single_pole(gain, corner):
    return lambda frequency: gain / (1 + 1j * frequency / corner)


def test_pulse_area_takes_the_dc_gain_below_the_first_sweep_point(tmp_path):
    print("gain 0.4 behind a 30 MHz pole: the pulse's area is 0.4 of the bit's, where |H(20 MHz)| is 0.333")
    for code in ch.TAP_CODES:
        write_ac(tmp_path, code, single_pole(0.4, 30e6))
    grid, pulse = ch.pulses_from_ac(tmp_path)[5]
    amplitude = ch.transmitter.SWING_OPEN_CIRCUIT / 2
    area = pulse.sum() * ch.GRID_STEP
    assert area == pytest.approx(0.4 * amplitude * ch.UI, rel=0.01)


def test_pulse_window_holds_a_slow_tail(tmp_path):
    print("gain 0.4 behind a 20 MHz pole (8 ns): the tail 35 ns after launch follows the pole's decay")
    tau = 1 / (2 * np.pi * 20e6)
    for code in ch.TAP_CODES:
        write_ac(tmp_path, code, single_pole(0.4, 20e6))
    grid, pulse = ch.pulses_from_ac(tmp_path)[0]
    amplitude = ch.transmitter.SWING_OPEN_CIRCUIT / 2
    assert grid[-1] >= 39.9e-9
    # the bit's area, released at its centre, decays with the pole
    centre = ch.transmitter.edge_duration() / 2 + ch.UI / 2
    expected = 0.4 * amplitude * ch.UI / tau * np.exp(-(35e-9 - centre) / tau)
    assert np.interp(35e-9, grid, pulse) == pytest.approx(expected, rel=0.02)
    assert pulse.sum() * ch.GRID_STEP == pytest.approx(0.4 * amplitude * ch.UI, rel=0.01)


def test_pulses_from_ac_fail_without_the_low_frequency_point(tmp_path):
    for code in ch.TAP_CODES:
        write_ac(tmp_path, code, single_pole(0.4, 30e6))
    (tmp_path / "low_3.dat").unlink()
    with pytest.raises(measure.MeasureError):
        ch.pulses_from_ac(tmp_path)
    write_wrdata(tmp_path / "low_3.dat", {"frequency": np.array([20e6]), "h_re": np.array([0.3]),
                                          "h_im": np.array([0.0])})
    with pytest.raises(ch.CharacteriseError):
        ch.pulses_from_ac(tmp_path)


def test_pulses_from_ac_of_a_delayed_gaussian_transfer(tmp_path):
    print("gain 0.25, 1 ns delay, Gaussian roll-off at 2 GHz: 0.2 V peak about 1.37 ns after launch")

    def transfer(frequency):
        return 0.25 * np.exp(-((frequency / 2e9) ** 2)) * np.exp(-2j * np.pi * frequency * 1e-9)

    for code in ch.TAP_CODES:
        write_ac(tmp_path, code, transfer)
    pulses = ch.pulses_from_ac(tmp_path)
    grid, pulse = pulses[7]
    amplitude = ch.transmitter.SWING_OPEN_CIRCUIT / 2
    centre = 1e-9 + ch.transmitter.edge_duration() / 2 + ch.UI / 2
    assert pulse.max() == pytest.approx(0.995 * 0.25 * amplitude, rel=0.01)
    assert grid[np.argmax(pulse)] == pytest.approx(centre, abs=3e-12)
    assert abs(pulse[grid > 2.5e-9]).max() < 1e-3 * amplitude


def test_pulses_from_ac_fail_on_a_missing_or_short_sweep(tmp_path):
    for code in ch.TAP_CODES[:-1]:
        write_ac(tmp_path, code, lambda frequency: np.ones(frequency.size, dtype=complex))
    with pytest.raises(measure.MeasureError):
        ch.pulses_from_ac(tmp_path)
    write_ac(tmp_path, ch.TAP_CODES[-1], lambda frequency: np.ones(frequency.size, dtype=complex), points=100)
    with pytest.raises(ch.CharacteriseError):
        ch.pulses_from_ac(tmp_path)


def test_tap_code_sources_drive_each_bit_with_its_weight(tmp_path):
    print("the five tap sources decode vcode into tap4..tap0, most significant first")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__conb_1 vgnd vnb vpb vpwr hi lo\n.ends\n")
    env = {"corner": "tt", "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}
    lines = ch.front_end(env, VDD, {"delay": 7, "degen": 0})
    sources = {line.split()[1]: line.split("V = ", 1)[1] for line in lines if line.startswith("Btap")}
    assert sorted(sources) == [f"tap{bit}" for bit in range(5)]
    for code in range(32):
        for level in (code, code - 1e-9, code + 1e-9):
            values = {node: eval(text.replace("v(code)", repr(level)), {"floor": np.floor})
                      for node, text in sources.items()}
            assert [values[f"tap{bit}"] / VDD for bit in range(4, -1, -1)] == ch.codes.bits(code, 5)


# static curves at the lane's swing

def pad_wave(time):
    starts, stop = ch.linearity_schedule()
    wave = np.full_like(time, -ch.LINEARITY_SWING)
    for start in starts:
        rise = start + ch.LINEARITY_SETTLE
        up = (time - rise) / ch.LINEARITY_RAMP
        wave = np.where((up >= 0) & (up <= 1), -ch.LINEARITY_SWING + 2 * ch.LINEARITY_SWING * up, wave)
        wave = np.where((up > 1) & (up <= 2), ch.LINEARITY_SWING - 2 * ch.LINEARITY_SWING * (up - 1), wave)
    return wave


def tap_curve(code, level):
    return -0.02 * code * 0.3 * np.tanh(level / 0.3)


def write_linearity(path, main_delay=10e-12, tap_delay=625e-12, stop=None):
    starts, end = ch.linearity_schedule()
    time = np.arange(0, (stop or end) + 1e-12, 5e-12)
    pads = pad_wave(time)
    output = 0.8 * np.interp(time - main_delay, time, pads)
    for code, start in zip(ch.LINEARITY_CODES, starts):
        inside = (time >= start) & (time < start + end / len(starts))
        output[inside] += tap_curve(code, np.interp(time[inside] - tap_delay, time, pads))
    write_wrdata(path, {"time": time, "v(eqp)": 1.3 + output / 2, "v(eqn)": 1.3 - output / 2,
                        "v(pad_p)": 1.2 + pads / 2, "v(pad_n)": 1.2 - pads / 2})


def test_static_curves_recover_each_path_and_its_delay(tmp_path):
    print("main path 0.8 after 10 ps, tap paths -0.02 code tanh after 625 ps")
    write_linearity(tmp_path / "linearity.dat")
    curves = ch.static_curves(tmp_path / "linearity.dat")
    delay, mismatch, main = curves[0]
    assert delay == pytest.approx(10e-12, abs=6e-12)
    assert main == pytest.approx(0.8 * ch.LINEARITY_LEVELS, abs=2e-3)
    for code in ch.LINEARITY_CODES[1:]:
        delay, mismatch, outputs = curves[code]
        assert delay == pytest.approx(625e-12, abs=11e-12)
        assert mismatch < 2e-3
        assert outputs == pytest.approx(tap_curve(code, ch.LINEARITY_LEVELS), abs=2e-3)


def test_static_curves_fail_on_a_short_or_missing_run(tmp_path):
    write_linearity(tmp_path / "short.dat", stop=40e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.static_curves(tmp_path / "short.dat")
    with pytest.raises((measure.MeasureError, OSError)):
        ch.static_curves(tmp_path / "missing.dat")


def test_path_maps_of_linear_and_clipped_paths():
    print("a linear main path maps onto itself; a tap path clipped at 40 mV on the pads holds its clipped level")
    curves = {0: (0.0, 0.0, 0.8 * ch.LINEARITY_LEVELS)}
    for code in ch.LINEARITY_CODES[1:]:
        curves[code] = (625e-12, 0.0, -0.5 * code / 31 * np.clip(ch.LINEARITY_LEVELS, -0.04, 0.04))
    paths = ch.path_maps(curves)
    assert ch.large_signal.apply_map(paths["main"], [0.2, -0.3]) == pytest.approx([0.2, -0.3])
    assert sorted(paths["tap"]) == list(range(1, 32))
    slope = 0.5 * 20 / 31
    assert ch.large_signal.apply_map(paths["tap"][20], [slope * 0.02, slope * 0.2]) == pytest.approx(
        [slope * 0.02, slope * 0.04])
    assert ch.large_signal.apply_map(paths["tap"][20], [-slope * 0.2]) == pytest.approx([-slope * 0.04])
    assert ch.compression(curves[0][2]) == pytest.approx(1.0)
    assert ch.compression(curves[20][2]) == pytest.approx(0.04 / ch.PAD_PEAK)


def test_timing_offsets_read_each_run_groups_delay(tmp_path):
    print("a front end whose transitions come 3, 6, 9, 12 and 15 ps late by the run before: the timing run reads them")
    # Sharp edges and no tap keep each crossing on its own transition's step alone.
    grid = np.arange(0, 40e-9, 1e-12)
    main = np.interp(grid, [0, 0.5e-9, 0.65e-9, 0.5e-9 + ch.UI, 0.65e-9 + ch.UI], [0, 0, 0.2, 0.2, 0])
    tap = np.zeros_like(main)
    pulses = {code: (grid, main) for code in ch.TAP_CODES}
    span = np.array([-1.0, 1.0])
    paths = {"main": (span, span), "tap": {code: (span, span) for code in ch.TAP_CODES[1:]}}
    centre, _ = ch.peak_distortion.path_eye_centre(grid, main, tap, ch.UI, np.add)
    bits, launches, _, stop = ch.timing_schedule(centre, 0.0)
    symbols = 2.0 * np.asarray(bits) - 1.0

    # every transition's whole step moves by its run's delay
    step = np.zeros_like(grid)
    for start in range(0, grid.size, int(round(ch.UI / 1e-12))):
        step[start:] += (main + tap)[:grid.size - start]
    time = np.arange(0, stop + 0.2e-9, 1e-12)
    runs = ch.transitions.runs_before(symbols)
    output = symbols[0] * np.interp(time - launches[0], grid, step, left=0.0, right=step[-1])
    for index in range(1, len(bits)):
        change = symbols[index] - symbols[index - 1]
        if change:
            delay = 3e-12 * min(runs[index], 5)
            output += change * np.interp(time - launches[index] - delay, grid, step, left=0.0, right=step[-1])
    write_wrdata(tmp_path / "timing.dat", {"time": time, "v(eqp)": 1.3 + output / 2, "v(eqn)": 1.3 - output / 2})
    medians, worst = ch.timing_offsets(tmp_path / "timing.dat", pulses, paths, 16, centre, 0.0)
    assert [medians[run][0] for run in range(1, 6)] == pytest.approx([3e-12, 6e-12, 9e-12, 12e-12, 15e-12],
                                                                      abs=0.3e-12)
    assert worst == 5

    print("a run that stops early, or no run at all, fails")
    short = time < stop - 1e-9
    write_wrdata(tmp_path / "short.dat", {"time": time[short], "v(eqp)": 1.3 + output[short] / 2,
                                          "v(eqn)": 1.3 - output[short] / 2})
    with pytest.raises(ch.CharacteriseError):
        ch.timing_offsets(tmp_path / "short.dat", pulses, paths, 16, centre, 0.0)
    with pytest.raises(measure.MeasureError):
        ch.timing_offsets(tmp_path / "missing.dat", pulses, paths, 16, centre, 0.0)


# gain sweep

def gain_log():
    """Text of tests/cases/characterise_gain_steps.log: a 60 mV step at tap code 0 on a 2 mV offset, and at
    tap code 31 a step of 60 (1 - 0.0125 g) mV on a 5 mV offset, among solver notes."""
    lines = ["* made by gain_log() in tests/test_characterise.py, which a test compares with this file"]
    for gain in ch.GAIN_SWEEP_CODES:
        lines.append(f"Note: operating point at gain code {gain}")
        for tap, offset, step in ((0, 2e-3, 60e-3), (31, 5e-3, 60e-3 * (1 - 0.0125 * gain))):
            for negative in (0, 1):
                lines.append(f"gain_step {gain} {tap} {negative} {offset + (-step if negative else step):.6e}")
    return "\n".join(lines) + "\n"


GAIN_LOG = CASES / "characterise_gain_steps.log"


def test_gain_steps_case_matches_its_generator():
    assert GAIN_LOG.read_text() == gain_log()


def test_gain_steps_from_the_log():
    found = ch.gain_steps(GAIN_LOG.read_text())
    assert found["steps"][0] == pytest.approx(np.full(64, 60e-3))
    assert found["offsets"][0] == pytest.approx(np.full(64, 2e-3))
    assert found["offsets"][31] == pytest.approx(np.full(64, 5e-3))
    # code 10 lies between the measured codes 8 and 12, on a straight line; code 63 is measured
    assert found["steps"][31][10] == pytest.approx(60e-3 * (1 - 0.125))
    assert found["steps"][31][63] == pytest.approx(60e-3 * (1 - 0.0125 * 63))
    ratio = 1 - found["steps"][31] / found["steps"][0]
    assert ratio[40] == pytest.approx(0.5)


@pytest.mark.parametrize("change", [
    ("gain_step 20 31 1 ", "gain_stop 20 31 1 "),
    ("gain_step 20 31 1 -", "gain_step 20 31 1 x"),
    ("gain_step 63 0 0 ", "gain_step 63 0 2 "),
])
def test_gain_steps_fail_on_a_missing_or_garbled_line(change):
    text = GAIN_LOG.read_text()
    assert change[0] in text
    with pytest.raises(ch.CharacteriseError):
        ch.gain_steps(text.replace(change[0], change[1], 1))


def test_gain_steps_fail_on_a_repeated_or_stray_line():
    text = GAIN_LOG.read_text()
    with pytest.raises(ch.CharacteriseError):
        ch.gain_steps(text + "gain_step 20 0 0 6.2e-02\n")
    with pytest.raises(ch.CharacteriseError):
        ch.gain_steps(text + "gain_step 5 0 0 6.2e-02\n")
    with pytest.raises(ch.CharacteriseError):
        ch.gain_steps(text + "gain_step 20 16 0 6.2e-02\n")
    with pytest.raises(ch.CharacteriseError):
        ch.gain_steps("")


def test_gain_steps_fail_on_a_reversed_step():
    print("calneg the wrong way round: the tap code 0 step reads negative")
    text = GAIN_LOG.read_text()
    for gain in ch.GAIN_SWEEP_CODES:
        text = text.replace(f"gain_step {gain} 0 0 ", f"gain_step {gain} 0 X ").replace(
            f"gain_step {gain} 0 1 ", f"gain_step {gain} 0 0 ").replace(f"gain_step {gain} 0 X ", f"gain_step {gain} 0 1 ")
    with pytest.raises(ch.CharacteriseError, match="not positive"):
        ch.gain_steps(text)


def fake_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__conb_1 vgnd vnb vpb vpwr hi lo\n.ends\n")
    return {"corner": "tt", "header": str(tmp_path / "header.spice"), "netlist": str(netlist)}


def test_gain_sources_drive_each_bit_with_its_weight(tmp_path):
    print("the six gain sources start at the reset code 32, and gain_alters sets gain5..gain0 by weight")
    lines = ch.front_end(fake_env(tmp_path), VDD, {"delay": 7, "degen": 0}, gain_sources=True)
    sources = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Vgain")}
    assert sources == {f"gain{bit}": (VDD if bit == 5 else 0.0) for bit in range(6)}
    for code in (0, 1, 37, 63):
        alters = {line.split()[1]: float(line.split()[-1]) for line in ch.gain_alters(code, VDD)}
        assert [alters[f"vgain{bit}"] / VDD for bit in range(5, -1, -1)] == ch.codes.bits(code, 6)
    assert not any(line.startswith("Bgain") for line in lines)
    equaliser = next(line for line in lines if line.startswith("xeq"))
    assert " cal calstep calneg tap4 " in equaliser and " gain5 gain4 gain3 gain2 gain1 gain0 " in equaliser


def test_front_end_ties_the_trims_gain_code(tmp_path):
    lines = ch.front_end(fake_env(tmp_path), VDD, {"delay": 7, "degen": 0, "gain": 45})
    pins = next(line for line in lines if line.startswith("xeq")).split()[5:]
    assert pins[:3] == ["cal", "eq_lo", "eq_lo"]
    gain = pins[15:21]
    assert [1 if net == "eq_hi" else 0 for net in gain] == ch.codes.bits(45, 6)
    reset = next(line for line in ch.front_end(fake_env(tmp_path), VDD, {"delay": 7, "degen": 0})
                 if line.startswith("xeq")).split()[5:]
    assert [1 if net == "eq_hi" else 0 for net in reset[15:21]] == ch.codes.bits(32, 6)


def test_gain_sweep_deck_reads_both_signs_at_both_taps(tmp_path):
    start = {"xeq.tail": 0.4, "eqp": 1.3}
    deck = ch.gain_sweep_deck(fake_env(tmp_path), VDD, {"delay": 7, "degen": 0}, start)
    assert deck.count("\nop\n") == 4 * len(ch.GAIN_SWEEP_CODES)
    assert f"alter vcal dc = {VDD}" in deck and f"alter vcalstep dc = {VDD}" in deck
    assert deck.count(f"alter vgain0 dc = {VDD}") == sum(code & 1 for code in ch.GAIN_SWEEP_CODES)
    assert f"alter vtap4 dc = {VDD}" in deck and f"alter vcalneg dc = {VDD}" in deck
    assert "gminsteps=0" in deck and "Bgain" not in deck and "Btap" not in deck
    assert 'echo "gain_step 63 31 1 $&output"' in deck


def test_tap_bit_sources_at_a_code(tmp_path):
    print("code 16 sets bit 4 alone, code 5 bits 0 and 2, at the corner's supply")
    assert ch.tap_levels(16, 1.8) == {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0, 4: 1.8}
    assert ch.tap_levels(5, 1.71) == {0: 1.71, 1: 0.0, 2: 1.71, 3: 0.0, 4: 0.0}
    assert ch.tap_alters(31, 1.89) == [f"alter vtap{bit} dc = 1.89" for bit in range(5)]
    deck = ch.front_end(fake_env(tmp_path), VDD, {"delay": 7, "degen": 0}, code_source=None)
    print("with code_source None the deck has no vcode and no B source on a tap bit")
    assert f"Vtap4 tap4 0 {VDD}" in deck and not any(line.startswith(("Vcode", "Btap")) for line in deck)
