"""Code words for the lane's static inputs"""


# Gain trim of the equaliser's chain at reset, and the code every bench without a search takes
GAIN_RESET = 32


def gray(value):
    return value ^ (value >> 1)


def bits(value, width):
    """Bits of value, most significant first."""
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit {width} bits")
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


def trim_word(offset_steps):
    """Slicer trim: sign bit then six magnitude bits."""
    magnitude = abs(offset_steps)
    if magnitude > 63:
        raise ValueError(f"trim {offset_steps} beyond 63 steps")
    return [1 if offset_steps < 0 else 0] + bits(magnitude, 6)
