"""Analytic lane for the logic bench"""
import numpy as np

from benches import transmitter
from model import lane as lanemodel

UI = lanemodel.UI
CLOCK = lanemodel.CLOCK

# one channel section, with the values of the channel deck
RDC = 0.25
LSEC = 1.25e-9
CSEC = 0.5e-12
RSKIN = 0.336
GDIEL = 22.4e-6
FCORNER = 10e6
BRANCHES = 6
SECTIONS = 16
BULK_DELAY = 0.6e-9
Z0 = 50.0
PAD_C = 200e-15
SOURCE_R = 50.0
TERMINATION_R = 50.0

# The unreachable channel is the same route made longer (-34.7 dB at 800 MHz). At 40 sections
# the tallest noise-free PRBS7 eye over all tap codes is 13.5 mV (code 24), under an EYE_MIN
# of 10 trim steps (20 mV). It is no longer, so that the middle code still gives the loop
# its crossings.
LONG_ROUTE_SECTIONS = 40

# equaliser at tt and degen 000, from the Equalizer document (Measured figures)
MAIN_GAIN = 0.75
OUTPUT_POLE = 2.2e9
TAP_DELAY = 0.9954 * UI

# Tap reach b/a against tap code at tt, delay code 7. The boost at 800 MHz of every tap code
# comes from `signoff sim signoff/rx.toml equalizer --corner tt -j 1` (equalizer_sweep.txt,
# 0.67 dB at code 0 to 27.09 dB at code 31). Each entry is the b/a whose ideal-delay
# equaliser |1 - (b/a) exp(-j w T)| / (1 - b/a) gives that boost over code 0's. The same run's
# DC ratio at code 31 is 0.933, a little above 0.909 here, because the real delay chain
# loses gain at 800 MHz.
TAP_RATIO = np.array([
    0.0000, 0.0781, 0.1403, 0.1943, 0.2455, 0.2908, 0.3338, 0.3732,
    0.4124, 0.4471, 0.4804, 0.5114, 0.5418, 0.5696, 0.5964, 0.6215,
    0.6473, 0.6700, 0.6921, 0.7129, 0.7336, 0.7526, 0.7712, 0.7887,
    0.8065, 0.8226, 0.8385, 0.8534, 0.8684, 0.8822, 0.8959, 0.9088,
])

# Chain cell gain against the gain code over its gain at code 32, from the sizing runs of the gain
# calibration (0.81 at code 0, 1.19 at code 63, 0.42 to 0.78 % a code). The tap path's gain goes as its
# eleventh power.
CHAIN_GAIN = 1 + 0.006 * (np.arange(lanemodel.GAIN_CODES) - lanemodel.GAIN_RESET)
CHAIN_CELLS = 11
# Output step at tap code 0 of the cal path's step at tt (55 to 83 mV over the corners)
CAL_STEP = 65e-3

# The fixed delay stands for the interpolator's insertion delay, which the loop sees only as a start phase.
PHASE_DELAY = 200e-12

# The channel's skin-effect tail still holds 0.6% of the DC level after 64 UI.
FFT_WINDOW = 256 * UI
FFT_STEP = UI / 128
PULSE_WINDOW = 64 * UI
PULSE_STEP = 1e-12


def series_impedance(frequency):
    """Series Z of one section: DC resistance, inductance and the skin branches."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    lskin = RSKIN / (2 * np.pi * FCORNER)
    impedance = RDC + omega * LSEC
    for branch in range(BRANCHES):
        resistance = RSKIN * 2 ** branch
        reactance = omega * lskin / 2 ** branch
        impedance = impedance + resistance * reactance / (resistance + reactance)
    return impedance


def shunt_admittance(frequency):
    """Shunt Y of one section: capacitance and the dielectric branches."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    cdiel = GDIEL / (2 * np.pi * FCORNER)
    admittance = omega * CSEC
    for branch in range(BRANCHES):
        resistance = 1 / (GDIEL * 4 ** branch)
        admittance = admittance + omega * cdiel / (1 + omega * cdiel * resistance)
    return admittance


def series_matrix(impedance):
    one = np.ones_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([0 * one, one], -1)], -2)


def shunt_matrix(admittance):
    one = np.ones_like(admittance)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([admittance, one], -1)], -2)


def line_matrix(frequency, delay, impedance):
    theta = 2 * np.pi * np.asarray(frequency, dtype=float) * delay
    cos, sin = np.cos(theta) + 0j, np.sin(theta) + 0j
    return np.stack([np.stack([cos, 1j * impedance * sin], -1),
                     np.stack([1j * sin / impedance, cos], -1)], -2)


def channel_matrix(frequency, sections=SECTIONS):
    """ABCD of one side from the transmit pad to the receive pad, coupling capacitor shorted."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2j * np.pi * frequency
    section = series_matrix(series_impedance(frequency)) @ shunt_matrix(shunt_admittance(frequency))
    ladder = np.linalg.matrix_power(section, sections)
    pad = shunt_matrix(omega * PAD_C)
    line = line_matrix(frequency, BULK_DELAY * sections / SECTIONS, Z0)
    return pad @ ladder @ line @ pad


def terminated_transfer(matrix, source=SOURCE_R, load=TERMINATION_R):
    """Load voltage over the open-circuit source voltage of a two-port between source and load resistors."""
    a, b = matrix[..., 0, 0], matrix[..., 0, 1]
    c, d = matrix[..., 1, 0], matrix[..., 1, 1]
    return load / (a * load + b + source * (c * load + d))


def channel_transfer(frequency, sections=SECTIONS):
    """Receive-pad voltage over the open-circuit source voltage, one side (half SDD21)."""
    return terminated_transfer(channel_matrix(frequency, sections))


def sdd21_db(frequency, sections=SECTIONS):
    return 20 * np.log10(np.abs(2 * channel_transfer(frequency, sections)))


def equaliser_transfer(frequency, tap_ratio, gain=MAIN_GAIN, delay=TAP_DELAY, pole=OUTPUT_POLE):
    """a x(t) - b x(t - T) through one output pole."""
    frequency = np.asarray(frequency, dtype=float)
    feed_forward = gain * (1 - tap_ratio * np.exp(-2j * np.pi * frequency * delay))
    return feed_forward / (1 + 1j * frequency / pole)


def boost_db(tap_ratio, at=800e6, **equaliser):
    """Equaliser gain at a frequency over its DC gain."""
    ratio = equaliser_transfer([at], tap_ratio, **equaliser)[0] / equaliser_transfer([0.0], tap_ratio, **equaliser)[0]
    return float(20 * np.log10(abs(ratio)))


def bit_source(time):
    """One +1 bit launched at t = 0 with the transmitter's edges, open-circuit volts."""
    edge_times, edge_levels = transmitter.edge_profile()
    amplitude = transmitter.SWING_OPEN_CIRCUIT / 2
    times = np.concatenate([[-1.0], edge_times, UI + edge_times, [FFT_WINDOW]])
    values = np.concatenate([[0.0], amplitude * edge_levels, amplitude * (1 - edge_levels), [0.0]])
    return np.interp(time, times, values)


def pulse(transfer_function, window=PULSE_WINDOW, step=PULSE_STEP):
    """Pulse response to one +1 bit through a transfer function, by FFT.

    The FFT window is periodic, so the bit is launched at t = 0 and the response must die out
    well inside FFT_WINDOW, which the channel's tail does without the coupling capacitors.
    """
    points = int(round(FFT_WINDOW / FFT_STEP))
    time = np.arange(points) * FFT_STEP
    frequency = np.fft.rfftfreq(points, FFT_STEP)
    spectrum = np.fft.rfft(bit_source(time))
    response = np.fft.irfft(spectrum * transfer_function(frequency), n=points)
    grid = np.arange(0.0, window, step)
    return grid, np.interp(grid, time, response)


def channel_pulse(sections=SECTIONS):
    """Pulse at the receive pads."""
    return pulse(lambda frequency: channel_transfer(frequency, sections))


def slicer_pulse(tap, sections=SECTIONS, tap_ratio=TAP_RATIO):
    """Pulse at the slicer input at one tap code."""
    ratio = float(tap_ratio[tap])
    return pulse(lambda frequency: channel_transfer(frequency, sections) * equaliser_transfer(frequency, ratio))


def cal_steps(tap_ratio, cal_step_v=CAL_STEP, chain_error=0.0):
    """Output step of the cal path at every tap code and gain code, a Vs (1 - b/a), where b/a at gain code g
    is tap_ratio ((1 + chain_error) CHAIN_GAIN[g]) ** 11."""
    chain = ((1 + chain_error) * CHAIN_GAIN) ** CHAIN_CELLS
    return {tap: cal_step_v * (1 - float(tap_ratio[tap]) * chain) for tap in range(lanemodel.TAP_CODES)}


def analytic_lane(sections=SECTIONS, eq_offset_v=0.0, slicer_offset_v=None, phase_delay_s=PHASE_DELAY,
                  noise_rms_v=lanemodel.NOISE_RMS, trim_step_v=lanemodel.TRIM_STEP, tap_ratio=TAP_RATIO,
                  chain_error=0.0, cal_step_v=CAL_STEP, trim_knee=None):
    """LaneModel of the analytic lane.

    eq_offset_v is the equaliser's output offset at tap code 0. The delay chain's output is
    given the opposite offset, which the crossed tap pair adds, so the offset grows as
    (1 + b/a) with tap code and moves between calibration codes. chain_error is the die's common
    error in chain cell gain, which scales b/a by (1 + chain_error) ** 11 at every gain code. The
    pulses hold at gain code 32.
    """
    tap_ratio = np.asarray(tap_ratio, dtype=float)
    if tap_ratio.shape != (lanemodel.TAP_CODES,):
        raise ValueError("tap_ratio needs one entry a tap code")
    if sections < 1:
        raise ValueError("the route needs at least one section")
    die_ratio = tap_ratio * (1 + chain_error) ** CHAIN_CELLS
    pulses = {tap: slicer_pulse(tap, sections, die_ratio) for tap in range(lanemodel.TAP_CODES)}
    offsets = {name: 0.0 for name in lanemodel.SLICERS}
    offsets.update(slicer_offset_v or {})
    name = "analytic lane" + ("" if sections == SECTIONS else f", route of {sections} sections")
    if chain_error:
        name += f", chain gain {chain_error:+.1%}"
    return lanemodel.LaneModel(
        pulses=pulses,
        eq_offset_v=eq_offset_v * (1 + tap_ratio),
        slicer_offset_v=offsets,
        trim_step_v=trim_step_v,
        phase_table_s=lanemodel.even_phase_table(phase_delay_s, CLOCK),
        noise_rms_v=noise_rms_v,
        ui=UI,
        description=name,
        cal_step_v=None if cal_step_v is None else cal_steps(tap_ratio, cal_step_v, chain_error),
        gain_reference=lanemodel.GAIN_RESET,
        trim_knee=trim_knee,
    )
