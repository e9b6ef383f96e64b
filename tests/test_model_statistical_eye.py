"""Statistical eye and bathtub tests"""
import numpy as np
import pytest
from scipy.stats import norm

from model import statistical_eye as se

UI = 625e-12
SIGMA = 10e-12


def rectangular(amplitude=0.2, span=25):
    """A pulse of exactly one UI, which leaves no ISI anywhere inside the bit."""
    time = np.arange(0, span * UI, 0.25e-12)
    return time, np.where(time < UI, amplitude, 0.0)


@pytest.fixture(scope="module")
def jitter_only():
    time, pulse = rectangular()
    return se.bathtub(time, pulse, UI, UI / 2, noise_rms=0.0, jitter_rms=SIGMA)


def gaussian_margin(rate, sigma=SIGMA):
    """Opening of a zero-ISI bit under Gaussian jitter, where half the neighbours differ."""
    return 1 - 2 * sigma * norm.isf(2 * rate) / UI


def test_isi_distribution_of_two_cursors():
    levels, probability = se.isi_distribution([0.01, -0.02], bin_v=1e-3)
    assert probability.sum() == pytest.approx(1.0)
    expected = {-0.03: 0.25, -0.01: 0.25, 0.01: 0.25, 0.03: 0.25}
    for level, weight in expected.items():
        assert probability[np.argmin(np.abs(levels - level))] == pytest.approx(weight)
    assert np.count_nonzero(probability) == 4
    with pytest.raises(ValueError):
        se.isi_distribution([0.01, np.nan])


def test_error_rate_without_isi_is_the_gaussian_tail():
    assert se.error_rate(0.035, [], noise_rms=5e-3) == pytest.approx(norm.sf(7.0), rel=1e-6)
    shifted = se.error_rate(0.035, [], threshold=5e-3, noise_rms=5e-3)
    assert shifted == pytest.approx(0.5 * (norm.sf(6.0) + norm.sf(8.0)), rel=1e-6)
    lowered = se.error_rate(0.035, [], threshold=-5e-3, noise_rms=5e-3)
    assert lowered == pytest.approx(shifted, rel=1e-6)


def test_error_rate_with_isi_takes_the_closer_level():
    rate = se.error_rate(0.035, [0.010], noise_rms=5e-3, bin_v=0.1e-3)
    assert rate == pytest.approx(0.5 * (norm.sf(5.0) + norm.sf(9.0)), rel=1e-3)


def test_margin_with_zero_isi_equals_the_gaussian_value(jitter_only):
    offsets, rate = jitter_only
    margin = se.timing_margin(offsets, rate, 0.0)
    print(f"zero-ISI margin {margin:.4f} UI, Gaussian {gaussian_margin(1e-12):.4f} UI")
    assert margin == pytest.approx(gaussian_margin(1e-12), abs=0.003)
    assert se.eye_width(offsets, rate) == pytest.approx(gaussian_margin(1e-12), abs=0.003)
    assert se.eye_width(offsets, rate, 1e-6) == pytest.approx(gaussian_margin(1e-6), abs=0.003)


def test_margin_doubles_the_distance_to_the_nearer_edge(jitter_only):
    offsets, rate = jitter_only
    late = se.timing_margin(offsets, rate, 0.1)
    early = se.timing_margin(offsets, rate, -0.1)
    assert late == pytest.approx(gaussian_margin(1e-12) - 0.2, abs=0.003)
    assert early == pytest.approx(late, abs=0.003)
    assert se.timing_margin(offsets, rate, 0.45) == 0.0


def test_margin_with_dither(jitter_only):
    offsets, rate = jitter_only
    spread = 0.05
    margin = se.timing_margin(offsets, rate, 0.0, dither_ui=[-spread, spread])
    expected = 1 - 2 * spread - 2 * SIGMA * norm.isf(4e-12) / UI
    assert margin == pytest.approx(expected, abs=0.004)
    late = se.timing_margin(offsets, rate, 0.0, dither_ui=[0.0, 0.1])
    early = se.timing_margin(offsets, rate, 0.0, dither_ui=[-0.1, 0.0])
    assert late == pytest.approx(expected - 0.1, abs=0.004)
    assert early == pytest.approx(late, abs=0.004)
    assert se.timing_margin(offsets, rate, 0.0, dither_ui=[0.0]) == pytest.approx(gaussian_margin(1e-12), abs=0.003)


def test_noise_closes_or_opens_a_flat_eye():
    time, pulse = rectangular(amplitude=0.030)
    offsets, rate = se.bathtub(time, pulse, UI, UI / 2, noise_rms=5e-3, jitter_rms=0.0)
    assert rate[np.argmin(np.abs(offsets))] == pytest.approx(norm.sf(6.0), rel=1e-3)
    assert se.timing_margin(offsets, rate, 0.0) == 0.0
    time, pulse = rectangular(amplitude=0.040)
    offsets, rate = se.bathtub(time, pulse, UI, UI / 2, noise_rms=5e-3, jitter_rms=0.0)
    assert se.timing_margin(offsets, rate, 0.0) == pytest.approx(1.0, abs=0.005)


def test_refuses_garbled_input(jitter_only):
    offsets, rate = jitter_only
    bad = rate.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        se.timing_margin(offsets, bad, 0.0)
    with pytest.raises(ValueError):
        se.timing_margin(offsets, rate[:-1], 0.0)
    with pytest.raises(ValueError):
        se.timing_margin(offsets, rate, 1.5)
    with pytest.raises(ValueError):
        se.timing_margin(offsets, rate, 0.0, dither_ui=[])
    time, pulse = rectangular()
    with pytest.raises(ValueError):
        se.bathtub(time[::-1], pulse, UI, UI / 2)
    with pytest.raises(ValueError):
        se.bathtub(time, pulse, UI, UI / 2, noise_rms=-1e-3)


def test_margin_budget_sums_its_terms():
    terms = se.margin_budget(0.65, slope_v_per_s=1e-3 / 1e-12, dither_peak_ui=0.06, step_s=19.5e-12,
                             supply_s=6e-12, ui=UI)
    q = norm.isf(1e-12)
    assert terms["random_jitter_ui"] == pytest.approx(-2 * q * 10e-12 / UI)
    assert terms["random_jitter_ui"] == pytest.approx(-0.225, abs=0.001)
    assert terms["noise_ui"] == pytest.approx(-2 * q * (np.hypot(10, 5) - 10) * 1e-12 / UI)
    assert terms["dither_ui"] == pytest.approx(-0.12)
    assert terms["half_step_ui"] == pytest.approx(-19.5 / 2 / 625)
    assert terms["supply_ui"] == pytest.approx(-6 / 625)
    parts = sum(value for name, value in terms.items() if name != "margin_ui")
    assert terms["margin_ui"] == pytest.approx(parts)
    assert terms["margin_ui"] == pytest.approx(0.253, abs=0.002)
    with pytest.raises(ValueError):
        se.margin_budget(0.65, 0.0, 0.06, 19.5e-12, 6e-12, UI)


def test_crossing_slope_of_a_ramped_pulse():
    time = np.arange(0, 25 * UI, 0.25e-12)
    rise = 100e-12
    pulse = np.interp(time, [0, rise, UI, UI + rise], [0, 0.2, 0.2, 0])
    # main cursor mid-bit; the lone edge crosses zero half a rise after the launch
    slope = se.crossing_slope(time, pulse, UI, UI / 2)
    assert slope == pytest.approx(2 * 0.2 / rise, rel=0.01)
    slower = np.interp(time, [0, 2 * rise, UI, UI + 2 * rise], [0, 0.2, 0.2, 0])
    assert se.crossing_slope(time, slower, UI, UI / 2) == pytest.approx(slope / 2, rel=0.01)
    with pytest.raises(ValueError):
        se.crossing_slope(time, -pulse, UI, UI / 2)


def test_path_bathtub_of_a_linear_output_is_the_sum_pulse_bathtub():
    print("two paths summed linearly give the one-pulse bathtub, and a halved tap path a wider one")
    time = np.arange(0, 40e-9, 1e-12)
    ui = 625e-12
    main = 0.3 * np.exp(-((time - 1.5e-9) / 0.4e-9) ** 2) + 0.02 * np.exp(-time / 8e-9) * (time > 1e-9)
    tap = -0.15 * np.exp(-((time - 1.5e-9 - ui) / 0.4e-9) ** 2)
    centre = 1.3e-9
    offsets, rate = se.bathtub(time, main + tap, ui, centre, span_ui=0.5, step=2e-12)

    def ones(main_sum, tap_sum):
        return np.ones_like(main_sum), np.ones_like(tap_sum)

    path_offsets, path_rate = se.path_bathtub(time, main, tap, ui, centre, np.add, ones, span_ui=0.5, step=2e-12)
    assert path_offsets == pytest.approx(offsets)
    assert np.log10(np.maximum(path_rate, 1e-40)) == pytest.approx(np.log10(np.maximum(rate, 1e-40)), abs=0.1)

    def halved(main_sum, tap_sum):
        return np.add(main_sum, 0.5 * np.asarray(tap_sum))

    def halved_slopes(main_sum, tap_sum):
        return np.ones_like(main_sum), np.full_like(tap_sum, 0.5)

    _, halved_rate = se.path_bathtub(time, main, tap, ui, centre, halved, halved_slopes, span_ui=0.5, step=2e-12)
    _, reference = se.bathtub(time, main + 0.5 * tap, ui, centre, span_ui=0.5, step=2e-12)
    assert np.log10(np.maximum(halved_rate, 1e-40)) == pytest.approx(np.log10(np.maximum(reference, 1e-40)), abs=0.1)
    assert se.eye_width(offsets, halved_rate) != pytest.approx(se.eye_width(offsets, rate), abs=0.01)


def test_path_bathtub_moves_with_a_uniform_transition_delay():
    print("every transition 20 ps late: the bathtub's edges at 1e-12 move 20 ps later, within 2 ps")
    from model import transitions
    time = np.arange(0, 40e-9, 1e-12)
    ui = 625e-12
    main = 0.3 * np.exp(-((time - 1.5e-9) / 0.4e-9) ** 2)
    tap = -0.1 * np.exp(-((time - 1.5e-9 - ui) / 0.4e-9) ** 2)
    centre = 1.35e-9

    def ones(main_sum, tap_sum):
        return np.ones_like(main_sum), np.ones_like(tap_sum)

    slope = transitions.step_slope(time, main + tap, ui)
    edges = []
    for delay in (0.0, 20e-12):
        offsets, rate = se.path_bathtub(time, main, tap, ui, centre, np.add, ones, span_ui=0.7, step=2e-12,
                                        step_slope=slope, delays=np.full(5, delay))
        open_points = offsets[rate < 1e-12]
        edges.append((open_points.min(), open_points.max()))
    assert (edges[1][0] - edges[0][0]) * ui == pytest.approx(20e-12, abs=2e-12)
    assert (edges[1][1] - edges[0][1]) * ui == pytest.approx(20e-12, abs=2e-12)
