"""Time responses from sampled transfer functions"""
import numpy as np

# The DC term is read this far below the first grid point at most, under the channel's skin corner.
LOW_FREQUENCY_LIMIT = 2e6


def dc_term(frequency, transfer):
    """Signed magnitude of a transfer at one low frequency, for the DC term of an FFT.

    The point must lie between the coupling capacitors' corner and the channel's skin corner,
    where the transfer is flat and real; its small phase there is the coupling and bulk delay."""
    frequency = float(np.ravel(frequency)[0]) if np.ndim(frequency) else float(frequency)
    value = complex(np.ravel(transfer)[0]) if np.ndim(transfer) else complex(transfer)
    if not (0 < frequency <= LOW_FREQUENCY_LIMIT):
        raise ValueError(f"the DC term needs a point at or below {LOW_FREQUENCY_LIMIT / 1e6:g} MHz, "
                         f"not {frequency / 1e6:g} MHz")
    if not np.isfinite(value):
        raise ValueError("the low-frequency transfer is not finite")
    return float(np.copysign(abs(value), value.real))


def pulse_from_ac(frequency, transfer, source_times, source_values, dc, oversample=32):
    """Return (time, output) for a PWL source through a sampled transfer function.

    frequency must be the uniform grid df, 2 df, ... and dc the transfer at zero frequency, taken
    from a low-frequency point (dc_term), because the first grid point already lies above the
    channel's skin corner. The response above the sweep is taken as zero. The output is periodic
    in 1/df, so the source must settle well inside that window."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    step = frequency[0]
    if step <= 0 or len(frequency) < 2:
        raise ValueError("frequency grid must start above zero")
    if np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise ValueError("frequency grid must be df, 2 df, 3 df, ...")
    if not np.isfinite(dc):
        raise ValueError("the DC term is not finite")
    points = oversample * 2 * (len(frequency) + 1)
    window = 1.0 / step
    time_axis = np.arange(points) * window / points
    if source_times[-1] >= window:
        raise ValueError("source runs past the FFT window")
    source = np.interp(time_axis, source_times, source_values)
    spectrum = np.fft.rfft(source)
    response = np.zeros(len(spectrum), dtype=complex)
    response[0] = dc
    response[1:len(transfer) + 1] = transfer
    return time_axis, np.fft.irfft(spectrum * response, n=points)
