"""Time responses from sampled transfer functions"""
import numpy as np


def pulse_from_ac(frequency, transfer, source_times, source_values, oversample=32):
    """Return (time, output) for a PWL source through a sampled transfer function.

    frequency must be the uniform grid df, 2 df, ... The response at DC is taken as the
    magnitude at the first point, and the response above the sweep as zero. The output is
    periodic in 1/df, so the source must settle well inside that window.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    step = frequency[0]
    if step <= 0 or len(frequency) < 2:
        raise ValueError("frequency grid must start above zero")
    if np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise ValueError("frequency grid must be df, 2 df, 3 df, ...")
    points = oversample * 2 * (len(frequency) + 1)
    window = 1.0 / step
    time_axis = np.arange(points) * window / points
    if source_times[-1] >= window:
        raise ValueError("source runs past the FFT window")
    source = np.interp(time_axis, source_times, source_values)
    spectrum = np.fft.rfft(source)
    response = np.zeros(len(spectrum), dtype=complex)
    response[0] = np.abs(transfer[0])
    response[1:len(transfer) + 1] = transfer
    return time_axis, np.fft.irfft(spectrum * response, n=points)
