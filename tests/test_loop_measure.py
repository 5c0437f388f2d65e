import numpy as np
import pytest

from mekref import edges, loop


def waves(stop=4e-6, slow_until=1e-6, offset=0.12, step=25e-12):
    time = np.arange(0, stop + step, step)
    frequency = np.where(time < slow_until, 160e6 * (1 - offset), 160e6)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)]) + 0.3
    clk_out = np.where(phase % 1.0 < 0.4, 1.8, 0.0)
    clk10 = np.where((phase / 16) % 1.0 < 0.5, 1.8, 0.0)
    return {
        "time": time,
        "clk_out": clk_out,
        "clk10": clk10,
        "i_vdd": np.full(time.size, -0.5e-3),
        "vc": np.full(time.size, 0.9),
    }


def test_figures_of_a_known_settling():
    figures, _, per_period = loop.measure(waves(), 1.8, 4e-6)
    assert figures["start_offset_pct"] == pytest.approx(100 * 0.12 / 1.0, rel=0.02)
    assert figures["hold_error_pct"] < 0.05
    assert figures["final_mhz"] == pytest.approx(160.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(1.0, abs=0.15)
    assert per_period.size > 30


def test_a_late_step_shows_in_the_hold_error():
    figures, _, _ = loop.measure(waves(slow_until=3.7e-6, offset=0.01), 1.8, 4e-6)
    assert figures["hold_error_pct"] > 0.5


def test_a_run_that_stopped_early_fails():
    with pytest.raises(edges.MeasurementError):
        loop.measure(waves(stop=3e-6), 1.8, 4e-6)
