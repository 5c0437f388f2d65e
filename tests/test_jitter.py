import math

import numpy as np
import pytest

from mekref import edges, jitter
from mekref.model import Loop, Params
from test_model import linear_params

PERIOD = 1 / 320e6
SHARE = 0.02


def known_gamma(phase):
    return 0.1 + 0.3 * np.sin(phase) - 0.2 * np.cos(2 * phase)


def synthetic_kicks(kicks=32, gap=6, lead=30):
    """Edges of an unkicked and a kicked ring whose kicks leave the delays
    that known_gamma gives, with the kicked node's own edges."""
    times = (lead + (np.arange(kicks) + 0.5) * (gap + 1 / kicks)) * PERIOD
    cycles = np.arange(lead + kicks * (gap + 1) + gap)
    node = cycles * PERIOD
    reference = node + 0.4 * PERIOD
    kicked = reference.copy()
    phases = []
    for at in times:
        later = np.searchsorted(node, at)
        phase = 2 * math.pi * (at - node[later - 1]) / PERIOD
        delay = -known_gamma(phase) * SHARE * PERIOD / (2 * math.pi)
        # the output lags the kicked node, so an output edge just after a
        # kick does not move yet; the node moves from its next edge
        kicked[reference > at + PERIOD] += delay
        node = np.where(node > at, node + delay, node)
        phases.append(phase)
    return reference, kicked, node, times, np.array(phases)


def test_known_sensitivity_from_synthetic_kicks():
    reference, kicked, node, times, phases = synthetic_kicks()
    found_phases, delays = jitter.kick_response(reference, kicked, node, times, PERIOD)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    gamma = jitter.isf(delays, PERIOD, SHARE, 1.0)
    assert gamma == pytest.approx(known_gamma(phases), abs=1e-6)
    rms, dc = jitter.gamma_figures(found_phases, gamma)
    assert dc == pytest.approx(0.1, rel=0.02)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.045 + 0.02), rel=0.02)


def test_a_kick_that_delays_the_edges_has_a_negative_sensitivity():
    assert jitter.isf([1e-12], PERIOD, 1e-16, 1e-14)[0] < 0
    assert jitter.isf([-1e-12], PERIOD, 1e-16, 1e-14)[0] > 0


def test_a_lost_edge_fails():
    reference, kicked, node, times, _ = synthetic_kicks()
    lost = np.delete(kicked, np.searchsorted(kicked, times[5] + 4 * PERIOD))
    with pytest.raises(edges.MeasurementError):
        jitter.kick_response(reference, lost, node, times, PERIOD)


def test_a_kick_outside_the_node_edges_fails():
    reference, kicked, node, times, _ = synthetic_kicks()
    with pytest.raises(edges.MeasurementError):
        jitter.kick_response(reference, kicked, node[node < times[-1]], times, PERIOD)


def test_kicks_too_close_to_settle_fail():
    reference, kicked, node, times, _ = synthetic_kicks()
    with pytest.raises(edges.MeasurementError):
        jitter.kick_response(reference, kicked, node, times[:3] * 0.1, PERIOD)


def test_white_frequency_noise_accumulates_as_the_root_of_the_delay():
    # S_x = a / f^2 gives 2 pi^2 a tau
    a = 1e-12 ** 2 * 1e6
    grid = np.logspace(3, 10.5, 40000)
    for delay in (100e-9, 6.25e-9):
        found = jitter.accumulated_jitter(grid, a / grid ** 2, delay)
        assert found == pytest.approx(math.sqrt(2 * math.pi ** 2 * a * delay), rel=0.01)


def test_flat_timing_noise_reads_its_variance_twice():
    # white phase noise up to a band edge: each edge carries the variance
    # of the whole band, so a difference of two carries it twice
    grid = np.linspace(1e3, 1e9, 400001)
    density = np.where(grid < 1e8, 1e-30, 0.0)
    found = jitter.accumulated_jitter(grid, density, 100e-9)
    assert found == pytest.approx(math.sqrt(2 * 1e-30 * 1e8), rel=0.01)


def test_garbled_timing_density_fails():
    grid = np.logspace(3, 9, 100)
    with pytest.raises(edges.MeasurementError):
        jitter.accumulated_jitter(grid[::-1], np.ones(100), 1e-7)
    with pytest.raises(edges.MeasurementError):
        jitter.accumulated_jitter(grid, np.full(100, np.nan), 1e-7)
    with pytest.raises(edges.MeasurementError):
        jitter.accumulated_jitter(grid, np.ones(99), 1e-7)


def test_known_flicker_corner():
    frequency = np.logspace(3, 10, 71)
    density = 1e-24 * (1 + 2e6 / frequency)
    white, flicker = jitter.fit_flicker(frequency, density)
    assert white == pytest.approx(1e-24, rel=1e-6)
    assert flicker / white == pytest.approx(2e6, rel=1e-6)


def test_garbled_spectrum_fails():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(edges.MeasurementError):
        jitter.fit_flicker(frequency, np.full(71, -1e-24))
    with pytest.raises(edges.MeasurementError):
        jitter.fit_flicker(frequency[:3], np.ones(3))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        jitter.read_spectrum(tmp_path / "ring_noise0", 71)


def test_first_order_loop_shapes_as_known():
    model = Loop(Params(linear_params()))
    grid = np.array([1e3, 1e4, 1e8])
    high_pass, reference, dc, kvco, cycle = jitter.loop_responses(model, 64, 1, grid)
    gain = 0.5e-12 * 300e6 / (320e6 * 1.9e-12)
    assert kvco == pytest.approx(300e6, rel=1e-6)
    assert cycle == pytest.approx(100e-9, rel=1e-6)
    assert dc == pytest.approx(320e6 / 5e-6, rel=1e-3)
    assert abs(high_pass[0]) == pytest.approx(2 * math.pi * 1e3 * 100e-9 / gain, rel=1e-3)
    assert abs(reference[1]) == pytest.approx(dc, rel=1e-3)
    assert high_pass[2] == 1 and reference[2] == 0


def test_hold_noise_carries_the_known_kt_over_c():
    # a held white sequence keeps its variance, kvco^2 kT Cc / (Ch (Cc + Ch))
    model = Loop(Params(linear_params(hold=0.2e-12)))
    grid = np.linspace(1, 1e9, 2000001)
    density = jitter.hold_noise(model, 300e6, 100e-9, grid)
    variance = 1.380649e-23 * 300.15 * 1.9e-12 / (0.2e-12 * 2.1e-12)
    area = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    assert area == pytest.approx(300e6 ** 2 * variance, rel=0.01)
    assert density[0] == pytest.approx(2 * 300e6 ** 2 * variance * 100e-9, rel=1e-3)
