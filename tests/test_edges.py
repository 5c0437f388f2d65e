import importlib.util
from pathlib import Path

import numpy as np
import pytest

from mekref import edges

CASES = Path(__file__).resolve().parent / "cases"


def _cases_module():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


square = _cases_module().square


@pytest.fixture
def clock():
    time = np.arange(0, 100e-9, 5e-12)
    return time, square(time, 160e6, 0.4)


def test_frequency_of_a_known_clock(clock):
    time, value = clock
    rising = edges.crossings(time, value, 0.9)
    assert edges.frequency(rising) == pytest.approx(160e6, rel=1e-6)


def test_both_edges_are_not_counted_as_periods(clock):
    time, value = clock
    rising = edges.crossings(time, value, 0.9, "rise")
    falling = edges.crossings(time, value, 0.9, "fall")
    assert rising.size == falling.size == 16
    assert np.all(edges.periods(rising) == pytest.approx(6.25e-9, rel=1e-6))


def test_crossing_time_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.8])
    assert edges.crossings(time, value, 0.9)[0] == pytest.approx(1.5e-9)
    assert edges.crossings(time, value, 0.9, "fall").size == 0


def test_duty_of_a_known_clock(clock):
    time, value = clock
    rising = edges.crossings(time, value, 0.9)
    falling = edges.crossings(time, value, 0.9, "fall")
    assert edges.duty_pct(rising, falling) == pytest.approx(40.0, abs=0.01)


def test_swapped_edges_give_the_complement(clock):
    time, value = clock
    rising = edges.crossings(time, value, 0.9)
    falling = edges.crossings(time, value, 0.9, "fall")
    assert edges.duty_pct(falling, rising) == pytest.approx(60.0, abs=0.01)


def test_duty_fails_on_a_glitch(clock):
    time, value = clock
    rising = edges.crossings(time, value, 0.9)
    falling = edges.crossings(time, value, 0.9, "fall")
    glitched = np.sort(np.append(falling, rising[3] + 1e-9))
    with pytest.raises(edges.MeasurementError):
        edges.duty_pct(rising, glitched)


def test_truncated_waveform_counts_whole_periods_only(clock):
    time, value = clock
    keep = (time > 1.3e-9) & (time < 47.1e-9)
    rising = edges.crossings(time[keep], value[keep], 0.9)
    assert edges.frequency(rising) == pytest.approx(160e6, rel=1e-6)


def test_too_short_a_waveform_fails(clock):
    time, value = clock
    keep = time < 8e-9
    rising = edges.crossings(time[keep], value[keep], 0.9)
    with pytest.raises(edges.MeasurementError):
        edges.frequency(rising, least=2)


@pytest.mark.parametrize("broken", ["nan", "backwards", "length", "empty"])
def test_broken_waveforms_fail(clock, broken):
    time, value = clock
    time, value = time.copy(), value.copy()
    if broken == "nan":
        value[10] = np.nan
    elif broken == "backwards":
        time[10] = time[8]
    elif broken == "length":
        value = value[:-1]
    else:
        time, value = time[:0], value[:0]
    with pytest.raises(edges.MeasurementError):
        edges.crossings(time, value, 0.9)


def test_unknown_edge_name_fails(clock):
    time, value = clock
    with pytest.raises(edges.MeasurementError):
        edges.crossings(time, value, 0.9, "both")


@pytest.mark.parametrize("values", [[100.0, 102.0, 101.0], [102.0, 100.0, 101.0]])
def test_span_in_both_orders(values):
    assert edges.span_pct(values) == pytest.approx(2.0 / 101.0 * 100)


@pytest.mark.parametrize("values", [[100.0, 100.0, 104.0], [104.0, 100.0, 100.0]])
def test_deviation_picks_the_worst_in_both_orders(values):
    assert edges.deviation_pct(values) == pytest.approx(100 * (104 - 101.333333) / 101.333333)


@pytest.mark.parametrize("values", [[1.0], [1.0, -1.0], [1.0, np.nan]])
def test_span_and_deviation_refuse_bad_values(values):
    with pytest.raises(edges.MeasurementError):
        edges.span_pct(values)
    with pytest.raises(edges.MeasurementError):
        edges.deviation_pct(values)


def test_grouped_frequencies_follow_a_step():
    fast = np.arange(0, 16) * 6.25e-9
    slow = fast[-1] + np.arange(1, 19) * 6.5e-9
    rising = np.concatenate([fast, slow])
    marks = rising[[0, 16, 32]] + 1e-9
    result = edges.grouped_frequencies(rising, marks)
    assert result[0] == pytest.approx(16 / (14 * 6.25e-9 + 2 * 6.5e-9))
    assert result[1] == pytest.approx(1 / 6.5e-9)


def test_grouped_frequencies_fail_past_the_last_edge():
    rising = np.arange(0, 40) * 6.25e-9
    with pytest.raises(edges.MeasurementError):
        edges.grouped_frequencies(rising, [0.0, 100e-9, 300e-9])


def test_read_wrdata_gives_named_columns():
    wave = edges.read_wrdata(CASES / "two_clocks.dat", ["clk_out", "clk10"])
    rising = edges.crossings(wave["time"], wave["clk_out"], 0.9)
    assert edges.frequency(rising) == pytest.approx(160e6, rel=1e-4)


def test_read_wrdata_takes_one_time_column_and_names():
    paired = edges.read_wrdata(CASES / "two_clocks.dat", ["clk_out", "clk10"])
    single = edges.read_wrdata(CASES / "single_scale.dat", ["clk_out", "clk10"],
                               single_scale=True)
    assert single["time"].size == 200
    for name in ("time", "clk_out", "clk10"):
        assert np.allclose(single[name], paired[name][:200])


def test_read_wrdata_refuses_the_other_layout():
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / "single_scale.dat", ["clk_out", "clk10"])
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / "two_clocks.dat", ["clk_out", "clk10"],
                          single_scale=True)


def test_time_average_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert edges.time_average(time, 2 * time, 0.0, 4.0) == pytest.approx(4.0)
    with pytest.raises(edges.MeasurementError):
        edges.time_average(time, time, 1.5, 1.7)


@pytest.mark.parametrize("name, columns", [
    ("three_columns.dat", ["a", "b"]),
    ("two_clocks.dat", ["only_one"]),
    ("garbled.dat", ["a", "b"]),
    ("missing.dat", ["a"]),
])
def test_read_wrdata_refuses_bad_files(name, columns):
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / name, columns)
