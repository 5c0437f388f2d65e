import numpy as np
import pytest

from mekref import ring


def staircase(levels, dwell=40e-9, step=20e-12, vdd=1.8):
    """A ring output whose frequency is set by each level of the vc fraction."""
    time = np.arange(0, dwell * len(levels), step)
    index = np.minimum((time // dwell).astype(int), len(levels) - 1)
    fractions = np.array([fraction for fraction, _ in levels])[index]
    frequency = np.array([f for _, f in levels])[index]
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    out = np.where(phase % 1.0 < 0.5, vdd, 0.0)
    return {
        "time": time,
        "out": out,
        "frac": fractions,
        "vdd": np.full(time.size, vdd),
        "idd": np.full(time.size, -30e-6),
    }


def test_levels_give_each_frequency():
    data = staircase([(0.3, 250e6), (0.5, 320e6), (0.7, 400e6)])
    table = ring.levels(data)
    assert sorted(table) == [0.3, 0.5, 0.7]
    for fraction, expected in [(0.3, 250e6), (0.5, 320e6), (0.7, 400e6)]:
        assert table[fraction][0] == pytest.approx(expected, rel=2e-3)
        assert table[fraction][1] == pytest.approx(30e-6)


def test_crossing_interpolates_between_levels():
    table = {0.4: (300e6, 0.0), 0.6: (340e6, 0.0)}
    fraction, slope = ring.crossing(table, "test")
    assert fraction == pytest.approx(0.5)
    assert slope == pytest.approx(200e6)


def test_crossing_fails_when_the_target_is_outside():
    table = {0.4: (200e6, 0.0), 0.6: (240e6, 0.0)}
    with pytest.raises(ring.BenchError):
        ring.crossing(table, "test")


def test_a_missing_level_fails():
    with pytest.raises(ring.BenchError):
        ring.need({0.3: (1.0, 0.0)}, 0.7, "band 0")


def test_too_coarse_a_time_step_fails():
    data = staircase([(0.3, 250e6), (0.5, 320e6)], step=100e-12)
    with pytest.raises(ring.BenchError):
        ring.levels(data)


def test_drift_margin_is_the_gap_less_the_spread():
    assert ring.drift_margin([0.45, 0.50, 0.48], 1.8) == pytest.approx(1000 * 1.8 * (ring.GAP - 0.05))
    assert ring.drift_margin([0.50, 0.45], 1.8) == pytest.approx(ring.drift_margin([0.45, 0.50], 1.8))


def test_drift_margin_reads_fractions_of_each_run_supply():
    # a lock voltage fixed in volts moves against the ratiometric window
    fractions = [0.81 / 1.71, 0.81 / 1.89]
    assert ring.drift_margin(fractions, 1.8) == pytest.approx(
        1000 * 1.8 * (ring.GAP - (0.81 / 1.71 - 0.81 / 1.89)))


def test_drift_margin_needs_two_runs():
    with pytest.raises(ring.BenchError):
        ring.drift_margin([0.5], 1.8)
