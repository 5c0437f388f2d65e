import numpy as np
import pytest

from mekref import refpath
from mekref.edges import MeasurementError

PERIOD = 100e-9


def dump_current(periods=6, step=0.1e-9, charge=0.5e-12, steady=4.9e-6):
    """A steady current with a burst of charge drawn every period."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    peak = charge / 4e-9
    burst = np.interp(time % PERIOD, [0, 10e-9, 11e-9, 14e-9, 15e-9, PERIOD],
                      [0, 0, peak, peak, 0, 0])
    return time, steady - burst


def test_period_means_of_a_known_burst():
    time, current = dump_current()
    means = refpath.period_means(time, current, 0.0, PERIOD, 5)
    assert means == pytest.approx(np.full(5, 4.9e-6 - 5e-6), rel=1e-3)


def test_period_means_between_samples():
    # a ramp sampled at uneven times, windows that fall between samples
    time = np.sort(np.concatenate([[0.0, 1e-6], np.linspace(0, 1e-6, 37)[1:-1] + 3e-9]))
    means = refpath.period_means(time, 2e6 * time, 0.07e-6, PERIOD, 9)
    centres = 0.07e-6 + PERIOD * (np.arange(9) + 0.5)
    assert means == pytest.approx(2e6 * centres, rel=1e-9)


def test_period_means_outside_the_waveform_fail():
    time, current = dump_current(periods=3)
    with pytest.raises(MeasurementError):
        refpath.period_means(time, current, 0.0, PERIOD, 4)
    with pytest.raises(MeasurementError):
        refpath.period_means(time, current, 0.0, PERIOD, 0)


def test_balance_sign_and_size():
    # Iref above Icnv puts the balance above the clock
    assert refpath.balance(10e6, 49e-9, 4.9e-6) == pytest.approx(10.1e6)
    assert refpath.balance(10e6, -49e-9, 4.9e-6) == pytest.approx(9.9e6)


def test_balance_rejects_a_dead_converter():
    with pytest.raises(MeasurementError):
        refpath.balance(10e6, 1e-9, 0.0)
    with pytest.raises(MeasurementError):
        refpath.balance(10e6, np.nan, 4.9e-6)


def test_balance_from_two_runs_is_exact_for_a_mismatched_mirror():
    # Iout = 1.01 Iref - Q f with Q f read as Icnv: balance at 1.01 Iref / Q
    reference, charge = 5e-6, 0.5e-12

    def ratio(frequency):
        return (1.01 * reference - charge * frequency) / (charge * frequency)

    expected = 1.01 * reference / charge
    runs = [(9e6, ratio(9e6)), (10.5e6, ratio(10.5e6))]
    assert refpath.balance_from_two(*runs) == pytest.approx(expected, rel=1e-9)
    assert refpath.balance_from_two(*reversed(runs)) == pytest.approx(expected, rel=1e-9)


def test_balance_from_two_needs_distinct_runs():
    with pytest.raises(MeasurementError):
        refpath.balance_from_two((10e6, 0.01), (10e6, 0.01))
    with pytest.raises(MeasurementError):
        refpath.balance_from_two((9e6, -0.1), (10e6, 0.1))


def test_settled_value_waits_for_the_tail():
    periods = np.arange(40)
    tail = 10e6 * (1 + 0.02 * np.exp(-periods / 5.0))
    def settled(values):
        return refpath.settled_value(values, window=4, tolerance=5e-5)

    first = next(n for n in range(8, 41) if settled(tail[:n]) is not None)
    # two windows of four periods agree within 5e-5 once the tail is near 1e-4
    assert 30 <= first <= 40
    assert settled(tail[:first]) == pytest.approx(10e6, rel=2e-4)
    assert settled(tail[:7]) is None


def test_settled_value_through_a_dither():
    pattern = np.array([-0.43, 0.26, 0.13, -0.42, -0.19, 0.38, 0.14, -0.44,
                        0.23, 0.12, -0.41, 0.27, 0.14, -0.43, 0.25, 0.13])
    dither = 10e6 * (1 + 1e-2 * np.resize(pattern, 70))
    assert refpath.settled_value(dither[:16], window=8, tolerance=1e-4, spans=(1,)) is None
    value = refpath.settled_value(dither, window=8, tolerance=1e-4)
    assert value == pytest.approx(10e6 * (1 + 1e-2 * pattern.mean()), rel=2e-4)


def test_settled_value_rejects_garbled_estimates():
    with pytest.raises(MeasurementError):
        refpath.settled_value([10e6] * 7 + [np.nan])
    with pytest.raises(MeasurementError):
        refpath.settled_value([10e6] * 7 + [-1.0])


def linear_part(code_at_target):
    return lambda code: 10e6 * (1 + 0.00495 * (code - code_at_target))


def test_trim_search_finds_the_nearest_code():
    asked = []

    def balance_of(code):
        asked.append(code)
        return linear_part(58.3)(code)

    assert refpath.trim_search(balance_of) == 58
    assert asked[:7] == [64, 32, 48, 56, 60, 58, 59]


def test_trim_search_neighbour_check_both_ways():
    # the search ends on the code below the target, its upper neighbour can be closer
    assert refpath.trim_search(linear_part(57.4)) == 57
    assert refpath.trim_search(linear_part(57.6)) == 58


def test_trim_search_ends_at_the_range_ends():
    assert refpath.trim_search(linear_part(140)) == 127
    assert refpath.trim_search(linear_part(-20)) == 0


def test_pair_figures_known_tc_in_either_order():
    temps = [-40, 27, 125]
    resistances = [100e3 * (1 + 1e-4 * (t - 27)) for t in temps]
    span, tc = refpath.pair_figures(temps, resistances)
    assert span == pytest.approx(1.65, rel=2e-3)
    assert tc == pytest.approx(100, rel=2e-3)
    assert refpath.pair_figures(temps[::-1], resistances[::-1]) == pytest.approx((span, tc))
    falling = refpath.pair_figures(temps, resistances[::-1])
    assert falling[1] == pytest.approx(-100, rel=2e-3)


def test_pair_figures_need_matching_inputs():
    with pytest.raises(MeasurementError):
        refpath.pair_figures([-40, 27], [1e5])
    with pytest.raises(MeasurementError):
        refpath.pair_figures([27, 27], [1e5, 1.01e5])


BIAS = """* bias
.subckt other vdd vss
xr1 src vss sky130_fd_pr__res_generic_po w=1 l=9
.ends
.subckt bias vdd vss en vr iref
xrp0 src rp1 sky130_fd_pr__res_generic_po w=1 l=300 $ segment
xrp1 rmid rp1 sky130_fd_pr__res_generic_po w=1 l=300
xrs tap vss sky130_fd_pr__res_generic_po w=0.5 l=4.5
xrn rmid vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=27
xm1 d src vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias
"""


def test_pair_copy_follows_the_chain():
    lines = refpath.pair_copy(BIAS)
    assert lines[1] == "xrp0_pair pair_top pair_rp1 sky130_fd_pr__res_generic_po w=1 l=300"
    assert lines[2] == "xrp1_pair pair_rp1 pair_rmid sky130_fd_pr__res_generic_po w=1 l=300"
    assert lines[3] == "xrn_pair pair_rmid 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=27"
    assert len(lines) == 4


def test_pair_copy_fails_on_a_broken_or_missing_chain():
    with pytest.raises(refpath.SimulationError):
        refpath.pair_copy(BIAS.replace("xrn rmid vss", "xrn rmid open"))
    with pytest.raises(refpath.SimulationError):
        refpath.pair_copy(BIAS.replace(".subckt bias", ".subckt biasx"))


def test_read_figures():
    text = "trim trial 64: balance\ntrim_code = 57\ntemp_span_pct = 0.83\n"
    assert refpath.read_figures(text) == {"trim_code": 57, "temp_span_pct": 0.83}
    with pytest.raises(MeasurementError):
        refpath.read_figures("temp_span_pct = 0.8x3\n")
    with pytest.raises(MeasurementError):
        refpath.read_figures("temp_span_pct = nan\n")


ROWS = [("temp_span", "temp_span_pct", None, 2.5), ("trim_code", "trim_code", 8, 120)]


def test_judge_misses_and_excuses():
    results = {"tt": {"temp_span_pct": 1.0, "trim_code": 59},
               "ff": {"temp_span_pct": 4.4, "trim_code": 7}}
    misses, failing = refpath.judge(results, ROWS, "")
    assert sorted((m[0], m[1]) for m in misses) == [("ff", "temp_span"), ("ff", "trim_code")]
    assert len(failing) == 2

    pending = "mekref:spec:temp_span   the pair is not resized yet\n"
    misses, failing = refpath.judge(results, ROWS, pending)
    assert [(m[0], m[1]) for m in failing] == [("ff", "trim_code")]


def test_a_tool_reason_excuses_nothing():
    pending = "mekref:spec:temp_span   tool: ngspice drops the TC of res_xhigh_po\n"
    results = {"ss": {"temp_span_pct": 4.4, "trim_code": 60}}
    misses, failing = refpath.judge(results, ROWS, pending)
    assert len(failing) == 1
    assert refpath.excused("temp_span", "mekref:spec:*   not built\n")


def test_judge_fails_on_a_missing_figure():
    with pytest.raises(refpath.SimulationError):
        refpath.judge({"tt": {"trim_code": 59}}, ROWS, "")


def test_rows_and_corners_from_the_limits():
    rows = refpath.refpath_rows([refpath.LIMITS, refpath.CONFIG])
    names = {row[0]: row for row in rows}
    assert names["temp_span"][3] == 2.5
    assert names["supply_shift"][3] == 1.0
    assert "temp_span_stretch" not in names
    corners = refpath.corners_of(refpath.LIMITS)
    assert corners["ss"] == (125.0, 1.71)
    assert corners["ff"] == (-40.0, 1.89)


def ring_wave(frequency, stop=70e-9, step=10e-12, lead=30e-9, vdd=1.8):
    """A ring output that idles at half supply through its lead, then swings."""
    time = np.arange(0, stop, step)
    wave = np.where((time * frequency) % 1 < 0.5, vdd, 0.0)
    wave[time < 0.5 * lead] = vdd / 2 + 0.05 * np.sin(2 * np.pi * 3e9 * time[time < 0.5 * lead])
    return time, wave


def test_start_length_of_a_known_ring():
    time, wave = ring_wave(350e6)
    length = refpath.start_length(time, wave, 0.9, 30e-9)
    assert length == pytest.approx(20 * 32 / 350e6, rel=1e-3)
    assert refpath.start_length(time, wave, 0.9, 30e-9, cycles=10) == pytest.approx(length / 2)


def test_start_length_skips_the_lead():
    # the idle wobble before the settling time would read 3 GHz
    time, wave = ring_wave(270e6)
    assert refpath.start_length(time, wave, 0.9, 30e-9) == pytest.approx(640 / 270e6, rel=1e-3)


def test_start_length_fails_on_reversed_garbled_or_short_runs():
    time, wave = ring_wave(350e6)
    with pytest.raises(MeasurementError):
        refpath.start_length(time[::-1], wave[::-1], 0.9, 30e-9)
    garbled = wave.copy()
    garbled[4000] = np.nan
    with pytest.raises(MeasurementError):
        refpath.start_length(time, garbled, 0.9, 30e-9)
    with pytest.raises(MeasurementError):
        refpath.start_length(time, wave, 0.9, 60e-9)
    with pytest.raises(MeasurementError):
        refpath.start_length(time, np.full_like(time, 0.9), 0.9, 30e-9)


def test_ring_deck_parks_band_one_at_mid_window():
    text = refpath.ring_deck([".include models.spice"], 1.71)
    assert "vvc vc 0 0.855" in text
    assert "vband0 band0 0 1.71" in text and "vband1 band1 0 0" in text
    assert "xring vdd 0 vc band0 band1 ring_out ring" in text
