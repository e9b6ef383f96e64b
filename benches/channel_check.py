#!/usr/bin/env python3
"""Channel loss and pulse response check."""

import argparse
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import transmitter  # noqa: E402
from model.spectral import dc_term, pulse_from_ac  # noqa: E402,F401

BENCH_DIR = os.path.dirname(os.path.abspath(__file__))
REPO_DIR = os.path.dirname(BENCH_DIR)
CHANNEL_DECK = os.path.join(BENCH_DIR, "channel.sp")
PLOT_PATH = os.path.join(REPO_DIR, "doc", "plots", "channel_loss.png")

SDD21_TARGET_DB = -14.0
SDD21_TOLERANCE_DB = 0.3
PULSE_TOLERANCE = 0.03
PULSE_START = 0.5e-9
TRAN_STOP = 10e-9
CURSORS_BEFORE = 2
CURSORS_AFTER = 10
REPORT_FREQUENCIES = (100e6, 800e6, 1.6e9, 3e9)

SPICEINIT = "set num_threads=1\n"

TERMINATION = """\
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn rxp rxn channel
Rlp rxp 0 50
Rln rxn 0 50
"""

AC_DECK = """\
channel SDD21 sweep
.include {channel}
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
{termination}
.control
ac lin 500 10meg 5g
let sdd21 = 2*(v(rxp)-v(rxn))
set wr_vecnames
set wr_singlescale
wrdata {output} sdd21
ac lin 1 1meg 1meg
let sdd21 = 2*(v(rxp)-v(rxn))
wrdata {low_output} sdd21
.endc
.end
"""

TRAN_DECK = """\
channel pulse response
.include {channel}
Vsp sp 0 {source_p}
Vsn sn 0 {source_n}
{termination}
.control
tran 2p {stop} 0 2p
let vout = v(rxp)-v(rxn)
set wr_vecnames
set wr_singlescale
wrdata {output} vout
.endc
.end
"""


def read_wrdata(path, names, rows=2):
    """Read an ngspice wrdata file with a header row and the given column names.

    Raises ValueError on a wrong header, a short or non-numeric row, a non-finite
    value, fewer rows than asked, or a scale that does not increase.
    """
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no simulation output at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != list(names):
        raise ValueError(f"{path}: header is not {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric data ({error})") from None
    if data.ndim != 2 or data.shape[0] < rows or data.shape[1] != len(names):
        raise ValueError(f"{path}: expected rows of {len(names)} numbers")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: scale does not increase")
    return data


def read_ac(path, rows=2):
    """Return (frequency, complex SDD21) from the AC sweep output."""
    data = read_wrdata(path, ("frequency", "sdd21", "sdd21"), rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path):
    """Return (time, differential output) from the transient output."""
    data = read_wrdata(path, ("time", "vout"))
    return data[:, 0], data[:, 1]


def sdd21_db(frequency, sdd21, at):
    """Return |SDD21| in dB at a frequency inside the sweep."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(at, frequency, 20 * np.log10(np.abs(sdd21))))


def group_delay(frequency, sdd21, at):
    """Return the group delay in seconds at a frequency inside the sweep."""
    if not frequency[0] < at < frequency[-1]:
        raise ValueError(f"{at:g} Hz is outside the sweep")
    phase = np.unwrap(np.angle(sdd21))
    delay = -np.gradient(phase, frequency) / (2 * np.pi)
    return float(np.interp(at, frequency, delay))


def compare_pulses(reference_time, reference, test_time, test, ui,
                   before=CURSORS_BEFORE, after=CURSORS_AFTER):
    """Compare two pulse responses at the reference peak and at UI spacing around it.

    Errors are fractions of the reference peak. Returns a dict with the peak values,
    peak_error, peak_time_error (seconds), the worst cursor error and its cursor index.
    """
    peak_index = int(np.argmax(np.abs(reference)))
    peak = float(reference[peak_index])
    if peak == 0:
        raise ValueError("reference pulse is zero")
    peak_time = float(reference_time[peak_index])
    cursors = np.arange(-before, after + 1)
    times = peak_time + cursors * ui
    if times[0] < test_time[0] or times[-1] > test_time[-1]:
        raise ValueError("cursors fall outside the test waveform")
    if times[0] < reference_time[0] or times[-1] > reference_time[-1]:
        raise ValueError("cursors fall outside the reference waveform")
    errors = np.abs(np.interp(times, test_time, test)
                    - np.interp(times, reference_time, reference)) / abs(peak)
    test_peak_index = int(np.argmax(np.abs(test)))
    worst = int(np.argmax(errors))
    return {
        "reference_peak": peak,
        "test_peak": float(test[test_peak_index]),
        "peak_error": abs(float(test[test_peak_index]) - peak) / abs(peak),
        "peak_time_error": float(test_time[test_peak_index]) - peak_time,
        "cursor_error": float(errors[worst]),
        "worst_cursor": int(cursors[worst]),
    }


def single_bit_source(start=PULSE_START):
    """Return PWL (times, open-circuit differential volts) of one transmitter bit."""
    edge_times, edge_levels = transmitter.edge_profile()
    height = transmitter.SWING_OPEN_CIRCUIT
    times = np.concatenate(([0.0], start + edge_times, start + transmitter.UI + edge_times))
    values = np.concatenate(([0.0], height * edge_levels, height * (1 - edge_levels)))
    return times, values


def run_ngspice(deck, name, run_dir, output):
    """Write a deck into run_dir, run ngspice on it and return the output file path."""
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    output_path = os.path.join(run_dir, output)
    if os.path.exists(output_path):
        os.remove(output_path)
    deck_path = os.path.join(run_dir, name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir,
                            capture_output=True, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode}), see {name}.log")
    return output_path


def plot_loss(frequency, sdd21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loss = 20 * np.log10(np.abs(sdd21))
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.semilogx(frequency / 1e9, loss, color="tab:blue", linewidth=1.2)
    at_nyquist = sdd21_db(frequency, sdd21, 800e6)
    axis.plot([0.8], [at_nyquist], "o", color="tab:red")
    axis.annotate(f"{at_nyquist:.2f} dB at 800 MHz", (0.8, at_nyquist),
                  textcoords="offset points", xytext=(8, 6), fontsize=8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("SDD21 (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder for the decks and ngspice output")
    parser.add_argument("--plot", default=PLOT_PATH, help="loss plot to write")
    arguments = parser.parse_args(argv)
    run_dir = os.path.abspath(arguments.run_dir)

    # sweep SDD21
    print("channel_check: AC sweep 10 MHz to 5 GHz", flush=True)
    began = time.time()
    deck = AC_DECK.format(channel=CHANNEL_DECK, termination=TERMINATION, output="sdd21.txt",
                          low_output="sdd21_low.txt")
    # clear the low point of an earlier run, which run_ngspice does not know of
    if os.path.exists(os.path.join(run_dir, "sdd21_low.txt")):
        os.remove(os.path.join(run_dir, "sdd21_low.txt"))
    frequency, sdd21 = read_ac(run_ngspice(deck, "channel_ac", run_dir, "sdd21.txt"))
    low_frequency, low_sdd21 = read_ac(os.path.join(run_dir, "sdd21_low.txt"), rows=1)
    print(f"channel_check: AC done in {time.time() - began:.1f} s", flush=True)
    for at in REPORT_FREQUENCIES:
        print(f"sdd21_{at / 1e6:.0f}mhz_db = {sdd21_db(frequency, sdd21, at):.3f}")
    print(f"group_delay_800mhz_ns = {group_delay(frequency, sdd21, 800e6) * 1e9:.3f}")

    # simulate one bit
    print("channel_check: transient single-bit response", flush=True)
    began = time.time()
    source_times, source_values = single_bit_source()
    deck = TRAN_DECK.format(
        channel=CHANNEL_DECK, termination=TERMINATION, output="pulse.txt",
        stop=f"{TRAN_STOP:g}",
        source_p=transmitter.pwl_text(source_times, source_values / 2),
        source_n=transmitter.pwl_text(source_times, -source_values / 2))
    tran_time, tran_pulse = read_tran(run_ngspice(deck, "channel_pulse", run_dir, "pulse.txt"))
    print(f"channel_check: transient done in {time.time() - began:.1f} s", flush=True)

    # compare with the FFT of SDD21
    fft_time, fft_pulse = pulse_from_ac(frequency, sdd21 / 2, source_times, source_values,
                                        dc_term(low_frequency, low_sdd21 / 2))
    result = compare_pulses(tran_time, tran_pulse, fft_time, fft_pulse, transmitter.UI)
    peak_time = tran_time[int(np.argmax(tran_pulse))]
    print(f"pulse_peak_tran_v = {result['reference_peak']:.4f}")
    print(f"pulse_peak_fft_v = {result['test_peak']:.4f}")
    print(f"pulse_peak_time_ns = {peak_time * 1e9:.4f}")
    print(f"pulse_peak_error_pct = {100 * result['peak_error']:.2f}")
    print(f"pulse_peak_time_error_ps = {result['peak_time_error'] * 1e12:.1f}")
    print(f"pulse_cursor_error_pct = {100 * result['cursor_error']:.2f}"
          f" (worst at cursor {result['worst_cursor']:+d})")

    plot_loss(frequency, sdd21, arguments.plot)
    print(f"channel_check: wrote {arguments.plot}")

    # judge
    failures = []
    nyquist = sdd21_db(frequency, sdd21, 800e6)
    if abs(nyquist - SDD21_TARGET_DB) > SDD21_TOLERANCE_DB:
        failures.append(f"SDD21 at 800 MHz is {nyquist:.2f} dB, not "
                        f"{SDD21_TARGET_DB} +/- {SDD21_TOLERANCE_DB} dB")
    if result["peak_error"] > PULSE_TOLERANCE:
        failures.append("pulse peak differs from the FFT by more than 3%")
    if result["cursor_error"] > PULSE_TOLERANCE:
        failures.append("a pulse cursor differs from the FFT by more than 3% of the peak")
    for failure in failures:
        print(f"channel_check: FAIL {failure}")
    print("channel_check: " + ("FAIL" if failures else "PASS"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
