import json
import math

import numpy as np
import pytest

from mekref import edges, model_bench
from mekref.model import ConditionError, Loop, Params, ParamsError, cycle_charges

PERIOD = 100e-9
DUMP = 0.5e-12


def linear_params(kvco=300e6, cc=1.9e-12, filter_tau=1e-12, hold=1e-18,
                  conductance=0.0):
    """A loop with straight ring curves and ideal blocks at 1.8 V."""
    vc = [0.8, 0.9, 1.0]
    bands = [[320e6 + kvco * (v - 0.9) - 40e6 * (1 - band) for v in vc]
             for band in range(4)]
    curve = {"temp": 27, "vdd": 1.8, "vc": vc, "bands": bands}
    return {
        "generated_by": "tests/test_model.py",
        "corner": "tt", "temp": 27, "vdd": 1.8,
        "ring": {"curves": [curve], "input_capacitance": 0.0},
        "reference": {
            "codes": [0, 64, 127],
            "iref": [5e-6 * (1 + 0.005 * (code - 64)) for code in (0, 64, 127)],
            "ceff": 1e-12, "vr": 0.5,
            "drift": {"temp": [-40, 125], "temp_factor": [1, 1],
                      "vdd": [1.71, 1.89], "vdd_factor": [1, 1]}},
        "converter": {"filter_tau": filter_tau, "filter_delay": 0.0,
                      "start_s": 1e-6, "start_delay_s": 0.0,
                      "free_s": 5e-6, "free_delay_s": 1e-6, "initial": 0.0},
        "bias": {"start_s": 0.3e-6, "start_delay_s": 0.0},
        "comparator": {"cc": cc, "hold_capacitance": hold,
                       "conductance": conductance, "offset": 0.0},
        "window": {"narrow": [0.4, 0.6], "wide": [0.3, 0.7]},
        "park": {"mid": 0.5, "low": 0.4},
    }


def first_order_crossover_hz(gain):
    return 2 * math.asin(gain / 2) / (2 * math.pi * PERIOD)


def test_first_order_loop_gives_the_known_crossover():
    loop = Loop(Params(linear_params()))
    figures = loop.linear_figures(64, 1)
    gain = DUMP * 300e6 / (320e6 * 1.9e-12)
    assert figures["balance_mhz"] == pytest.approx(320.0, rel=1e-6)
    assert figures["bandwidth_khz"] == pytest.approx(
        first_order_crossover_hz(gain) / 1e3, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(
        90 - math.degrees(math.asin(gain / 2)), abs=0.05)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_known_overshoot_of_a_loop_with_too_much_gain():
    # gain 1.5 a cycle puts the closed-loop pole at -0.5, so the first
    # step overshoots by half
    kvco = 1.5 * 320e6 * 1.9e-12 / DUMP
    figures = Loop(Params(linear_params(kvco=kvco))).linear_figures(64, 1)
    assert figures["overshoot_pct"] == pytest.approx(50.0, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(
        90 - math.degrees(math.asin(0.75)), abs=0.05)


def test_twice_the_integrating_capacitor_halves_the_bandwidth():
    double = Loop(Params(linear_params(cc=3.8e-12))).linear_figures(64, 1)
    single = Loop(Params(linear_params())).linear_figures(64, 1)
    assert single["bandwidth_khz"] / double["bandwidth_khz"] == pytest.approx(2.0, rel=0.01)
    assert double["phase_margin_deg"] > single["phase_margin_deg"]


def test_hold_and_filter_cost_phase():
    plain = Loop(Params(linear_params())).linear_figures(64, 1)
    held = Loop(Params(linear_params(hold=0.19e-12))).linear_figures(64, 1)
    filtered = Loop(Params(linear_params(filter_tau=80e-9))).linear_figures(64, 1)
    assert held["bandwidth_khz"] == pytest.approx(plain["bandwidth_khz"] / 1.1, rel=0.01)
    assert filtered["phase_margin_deg"] < plain["phase_margin_deg"] - 5


def test_stepping_settles_on_the_balance():
    loop = Loop(Params(linear_params()))
    for _ in range(30):
        sample = loop.step(en=1, park=1, start=1, band=1, code=64)
    assert sample.vc == pytest.approx(0.9)
    for _ in range(200):
        sample = loop.step(en=1, park=0, start=0, band=1, code=80)
    assert sample.f_ring == pytest.approx(loop.balance_hz(80, 1), rel=1e-4)
    assert sample.f_ring == pytest.approx(320e6 * (1 + 0.005 * 16), rel=1e-4)
    assert sample.period == pytest.approx(32 / sample.f_ring)
    assert not sample.above and not sample.below


def test_window_flags_follow_vc_above_and_below():
    loop = Loop(Params(linear_params()))
    for _ in range(100):
        sample = loop.step(en=1, park=0, band=1, code=127)
    assert sample.above and not sample.below
    loop = Loop(Params(linear_params()))
    for _ in range(100):
        sample = loop.step(en=1, park=0, band=1, code=0)
    assert sample.below and not sample.above


def test_park_low_holds_the_lower_level():
    loop = Loop(Params(linear_params()))
    sample = loop.step(en=1, park=1, parklow=1)
    assert sample.vc == pytest.approx(0.4 * 1.8)
    sample = loop.step(en=0, park=0, parklow=1)
    assert sample.vc == pytest.approx(0.5 * 1.8)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "none.json")


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "temp": 27, "vdd": ')
    with pytest.raises(ParamsError):
        Params.load(path)


@pytest.mark.parametrize("section, key, value", [
    ("comparator", "cc", "1.9p"),
    ("comparator", "cc", -1e-12),
    ("reference", "iref", [5e-6]),
    ("window", "narrow", [0.6, 0.4]),
    ("converter", "filter_tau", None),
])
def test_a_wrong_entry_fails(section, key, value):
    data = linear_params()
    if value is None:
        del data[section][key]
    else:
        data[section][key] = value
    with pytest.raises(ParamsError):
        Params(data)


def test_saved_params_load_back(tmp_path):
    path = tmp_path / "tt.json"
    Params(linear_params()).save(path)
    loaded = Params.load(path)
    assert loaded.corner == "tt" and loaded.vdd == 1.8 and loaded.temp == 27
    assert json.loads(path.read_text())["generated_by"]


# measurements of the fit

def periodic_response(tau, delay, period=100e-9, cycles=8, points=400, charge=0.5e-12):
    """Converter current for dumps at every period through a delay and a pole."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    current = np.zeros_like(time)
    for dump in np.arange(-40, cycles) * period:
        late = time - dump - delay
        current += np.where(late >= 0, charge / tau * np.exp(-np.clip(late, 0, None) / tau), 0)
    return time, current, np.arange(cycles + 1) * period


@pytest.mark.parametrize("tau, delay", [(99e-9, 24e-9), (30e-9, 5e-9), (150e-9, 40e-9)])
def test_filter_fit_finds_a_known_pole_and_delay(tau, delay):
    time, current, dumps = periodic_response(tau, delay)
    fitted_tau, fitted_delay, period = model_bench.filter_fit(time, current, dumps)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert fitted_delay == pytest.approx(delay, abs=1e-9)
    assert period == pytest.approx(100e-9)


def test_filter_fit_needs_enough_dumps():
    time, current, dumps = periodic_response(50e-9, 10e-9)
    with pytest.raises(edges.MeasurementError):
        model_bench.filter_fit(time, current, dumps[:3])


def test_start_fit_of_a_delayed_exponential():
    times = np.linspace(0, 3e-6, 3001)
    delay, tau = 0.2e-6, 0.1e-6
    fractions = np.where(times < delay, 0.0, 1 - np.exp(-(times - delay) / tau))
    fitted_delay, settle = model_bench.start_fit(times, fractions, 0.002)
    assert settle == pytest.approx(delay + tau * math.log(500), abs=2e-9)
    assert fitted_delay == pytest.approx(delay, abs=5e-9)


def test_start_fit_fails_when_not_settled():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(edges.MeasurementError):
        model_bench.start_fit(times, 1 - np.exp(-times / 1e-6), 0.01)


def test_start_fit_of_an_overshoot_counts_the_last_excursion():
    times = np.linspace(0, 2e-6, 2001)
    fractions = 1 + 0.05 * np.exp(-times / 0.2e-6)
    _, settle = model_bench.start_fit(times, fractions, 0.01)
    assert settle == pytest.approx(0.2e-6 * math.log(5), abs=2e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_trip_level_between_two_decisions(rising):
    levels = np.linspace(0.70, 0.74, 21)
    if not rising:
        levels = levels[::-1]
    flags = levels > 0.7213 if rising else levels < 0.7213
    assert model_bench.trip_level(levels, flags, rising) == pytest.approx(0.7210, abs=1e-9)


def test_trip_level_fails_without_a_change():
    with pytest.raises(edges.MeasurementError):
        model_bench.trip_level(np.linspace(0.7, 0.74, 21), np.ones(21, bool), True)


def test_step_frequencies_and_capacitance_of_a_staircase():
    step = 10e-12
    time = np.arange(0, 90e-9, step)
    frequency = np.where(time < 30e-9, 200e6, np.where(time < 60e-9, 300e6, 400e6))
    phase = np.cumsum(frequency) * step
    wave = np.where(phase % 1 < 0.5, 1.8, 0.0)
    found = model_bench.step_frequencies(time, wave, 0.9, [0, 30e-9, 60e-9], 30e-9, 8e-9)
    assert found == pytest.approx([200e6, 300e6, 400e6], rel=0.01)

    # 80 fF charged by 0.18 V at each step, on a background of 1 uA
    current = np.full(time.size, 1e-6)
    for at in (30e-9, 60e-9):
        current[(time >= at) & (time < at + 1e-9)] += 80e-15 * 0.18 / 1e-9
    values = model_bench.step_capacitance(time, current, [30e-9, 60e-9], [0.18, 0.18])
    assert values == pytest.approx([80e-15, 80e-15], rel=0.02)


def test_printed_values_and_a_missing_one():
    text = "iref_64 = 5.0097e-06\nvr_64 = 0.5004\nother = 1 2\n"
    assert model_bench.printed(text, ["iref_64", "vr_64"]) == {
        "iref_64": 5.0097e-06, "vr_64": 0.5004}
    with pytest.raises(edges.MeasurementError):
        model_bench.printed(text, ["iref_64", "iref_0"])


def test_slope_and_cycle_means():
    time = np.linspace(0, 1e-6, 1001)
    assert model_bench.slope(time, 0.9 + 0.1e6 * time, 0.1e-6, 0.5e-6) == pytest.approx(0.1e6)
    current = np.where(time < 0.5e-6, 2e-6, 4e-6)
    means = model_bench.cycle_means(time, current, [0.0, 0.25e-6, 0.5e-6, 0.75e-6])
    assert means == pytest.approx([2e-6, 2e-6, 4e-6], rel=0.01)
    with pytest.raises(edges.MeasurementError):
        model_bench.slope(time, time, 2e-6, 3e-6)


def test_cycle_means_place_the_marks_between_samples():
    # a ramp sampled every 7 ns, so no mark falls on a sample
    time = np.arange(0, 1.001e-6, 7e-9)
    current = 1e-6 + 2.0 * time
    marks = [3e-9, 103e-9, 203e-9, 303e-9]
    means = model_bench.cycle_means(time, current, marks)
    expected = [1e-6 + 2.0 * (begin + end) / 2 for begin, end in zip(marks[:-1], marks[1:])]
    assert means == pytest.approx(expected, rel=1e-12)


def test_cycle_means_need_marks_inside_the_run():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(edges.MeasurementError):
        model_bench.cycle_means(time, np.ones_like(time), [0.5e-6, 1.5e-6])
    with pytest.raises(edges.MeasurementError):
        model_bench.cycle_means(time, np.ones_like(time), [0.5e-6, 0.4e-6])


def drift_bench(tmp_path, monkeypatch, stops):
    models = [".temp 27", f".include {model_bench.ROOT / 'circuits' / 'converter.spice'}"]
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    bench = model_bench.Bench(tmp_path, models, "tt", 1.8)

    def run(name, body, control, models=None):
        # a ramp sampled every 7 ns, so neither end of the window falls on a sample
        for index, stop in enumerate(stops):
            time = np.arange(0, stop + 1e-12, 7e-9)
            current = (index + 1) * 1e-6 + 2.0 * time
            np.savetxt(tmp_path / f"{name}_{index}", np.column_stack([time, current]))
        return ""

    monkeypatch.setattr(bench, "run", run)
    return bench


def test_converter_drift_averages_the_window_before_the_stop(tmp_path, monkeypatch):
    stop = model_bench.DRIFT_STOP
    bench = drift_bench(tmp_path, monkeypatch, [stop, stop])
    currents = bench.converter_drift("drift", bench.models, [(27, 1.8, 0.5), (27, 1.71, 0.475)])
    middle = stop - model_bench.DRIFT_WINDOW / 2
    assert currents == pytest.approx([1e-6 + 2.0 * middle, 2e-6 + 2.0 * middle], rel=1e-9)


def test_converter_drift_fails_a_run_that_ended_early(tmp_path, monkeypatch):
    stop = model_bench.DRIFT_STOP
    bench = drift_bench(tmp_path, monkeypatch, [stop, 0.9 * stop])
    with pytest.raises(edges.MeasurementError):
        bench.converter_drift("drift", bench.models, [(27, 1.8, 0.5), (27, 1.71, 0.475)])


@pytest.mark.parametrize("cold, hot, expected", [(1.05, 0.95, -40.0), (0.95, 1.05, 125.0)])
def test_fast_end_is_the_faster_temperature(cold, hot, expected):
    data = linear_params()
    nominal = data["ring"]["curves"][0]
    for temp, scale in ((-40, cold), (125, hot)):
        data["ring"]["curves"].append({
            "temp": temp, "vdd": 1.8, "vc": nominal["vc"],
            "bands": [[f * scale for f in band] for band in nominal["bands"]]})
    loop = Loop(Params(data))
    assert model_bench.fast_end(loop, 64, 1) == expected
    loop.temp = 125
    assert loop.ring_hz(0.9, 1) == pytest.approx(320e6 * hot)
    loop.temp = 0
    assert loop.ring_hz(0.9, 1) == pytest.approx(320e6 * (1 + (cold - 1) * 27 / 67))


def test_lock_bands_are_those_that_balance_inside_the_lock_window():
    # bands 0, 1 and 2 balance at 0.574, 0.5 and 0.426 vdd, band 3 at 0.352
    loop = Loop(Params(linear_params()))
    assert model_bench.lock_bands(loop, 64) == [0, 1, 2]
    assert loop.balance_vc(64, 1) == pytest.approx(0.9, abs=1e-6)


def test_worst_figures_take_each_figure_from_its_own_band():
    figures = {1: {"bandwidth_khz": 200, "phase_margin_deg": 60, "overshoot_pct": 3,
                   "kvco_mhz_per_v": 250, "jitter_acc_ps": 70, "jitter_period_ps": 6},
               2: {"bandwidth_khz": 150, "phase_margin_deg": 70, "overshoot_pct": 5,
                   "kvco_mhz_per_v": 200, "jitter_acc_ps": 80, "jitter_period_ps": 5}}
    worst = model_bench.worst_figures(figures)
    assert worst["bandwidth_khz"] == (200, 1)
    assert worst["phase_margin_deg"] == (60, 1)
    assert worst["overshoot_pct"] == (5, 2)
    assert worst["jitter_acc_ps"] == (80, 2)
    assert model_bench.worst_figures(dict(reversed(list(figures.items())))) == worst


def test_worst_figures_fail_on_a_missing_figure_or_band():
    with pytest.raises(RuntimeError):
        model_bench.worst_figures({})
    with pytest.raises(RuntimeError):
        model_bench.worst_figures({1: {"bandwidth_khz": 200}})


@pytest.mark.parametrize("low, accepted", [(0.998, True), (0.95, False)])
def test_a_ring_curve_may_dip_only_slightly(low, accepted):
    data = linear_params()
    band = data["ring"]["curves"][0]["bands"][0]
    band[1] = band[0] * low
    if accepted:
        Params(data)
    else:
        with pytest.raises(ParamsError):
            Params(data)


# a fit at one condition

def one_condition_params():
    data = linear_params()
    data["reference"]["drift"] = {"temp": [27], "temp_factor": [1.0],
                                  "vdd": [1.8], "vdd_factor": [1.0]}
    return data


def test_a_fit_at_one_condition_serves_that_condition():
    loop = Loop(Params(one_condition_params()))
    assert model_bench.nearest_code(loop, 320e6) == 64
    assert loop.balance_vc(64, 1) == pytest.approx(0.9, abs=1e-6)
    for _ in range(30):
        sample = loop.step(en=1, park=1, start=1, band=1, code=64)
    assert sample.vc == pytest.approx(0.9)


@pytest.mark.parametrize("temp, vdd", [(125, 1.8), (-40, 1.8), (27, 1.71), (27, 1.89)])
def test_a_fit_at_one_condition_refuses_another(temp, vdd):
    loop = Loop(Params(one_condition_params()))
    loop.temp, loop.vdd = temp, vdd
    with pytest.raises(ConditionError):
        loop.ring_hz(0.9, 1)
    with pytest.raises(ConditionError):
        loop.balance_hz(64)
    with pytest.raises(ConditionError):
        model_bench.lock_bands(loop, 64)
    with pytest.raises(ConditionError):
        loop.step(en=1, band=1, code=64)


def test_a_full_fit_refuses_a_condition_beyond_its_drift_runs():
    loop = Loop(Params(linear_params()))
    loop.temp = 125
    loop.balance_hz(64, 1)
    loop.temp = 150
    with pytest.raises(ConditionError):
        loop.balance_hz(64, 1)


def test_drift_that_leaves_out_the_fit_condition_fails():
    data = linear_params()
    data["reference"]["drift"]["temp"] = [-40, 0]
    with pytest.raises(ParamsError):
        Params(data)


class FakeDecks:
    """Bench methods that return fixed block figures and note the drift decks."""

    def __init__(self, monkeypatch):
        self.drift_decks = []
        self.converter_runs = []
        bench = model_bench.Bench
        monkeypatch.setattr(bench, "bias", self.bias)
        monkeypatch.setattr(bench, "primary_bias", lambda bench: self.primary_bias(bench))
        monkeypatch.setattr(bench, "comparator_dc", lambda self, current: {
            "conductance": 1e-9, "offset": 0.0})
        monkeypatch.setattr(bench, "comparator_hold", lambda self, current: {
            "cc": 2e-12, "hold": 0.2e-12, "share": 0.1, "park_mid": 0.5, "park_low": 0.4})
        monkeypatch.setattr(bench, "window", lambda self: {
            "narrow_low": 0.4, "narrow_high": 0.6, "wide_low": 0.3, "wide_high": 0.7})
        monkeypatch.setattr(bench, "ring", self.ring)
        monkeypatch.setattr(bench, "converter", lambda bench, *args, **options:
                            self.converter(bench, *args, **options))
        monkeypatch.setattr(bench, "converter_drift", lambda bench, name, models, conditions:
                            self.converter_drift(bench, name, models, conditions))

    def converter(self, bench, vr, start, length=None, dynamics=False):
        self.converter_runs.append((start, length, dynamics))
        modulation = ({"delay": 20e-9, "tau": 40e-9, "misfit": 0.1, "transfer": 0.01,
                       "measured": np.ones(3, complex), "fitted": np.ones(3, complex),
                       "margins": np.full(3, 100.0), "dump": 0.5e-12, "points": 0.7,
                       "cpu": 30.0} if dynamics else None)
        return {"final": 5e-6, "delay": 0.1e-6, "settle": 1e-6, "initial": 0.5,
                "filter": (100e-9, 20e-9, 100e-9) if start else None, "clock": 10e6,
                "modulation": modulation}

    @staticmethod
    def bias(bench):
        values = {}
        for code in model_bench.CODES:
            values[f"iref_{code}"] = -5e-6 * (1 + 0.005 * (code - 64))
            values[f"vr_{code}"] = 0.5
        for supply in bench.supplies:
            values[f"iref_v{round(supply * 100)}"] = -5e-6
            values[f"vr_v{round(supply * 100)}"] = 0.5
        return values, (0.05e-6, 0.7e-6)

    def primary_bias(self, bench):
        self.drift_decks.append("bias_primary")
        temps = sorted(set(model_bench.DRIFT_TEMPS) | {bench.temp})
        return temps, [5e-6] * len(temps), [0.5] * len(temps)

    def converter_drift(self, bench, name, models, conditions):
        self.drift_decks.append(name)
        return [5e-6] * len(conditions)

    @staticmethod
    def ring(bench, band):
        fractions = list(model_bench.RING_FRACTIONS)
        result = []
        for index, (temp, supply) in enumerate(bench.ring_conditions()):
            count = len(fractions) if index == 0 else model_bench.DRIFT_STEPS
            freqs = [(200e6 + 400e6 * fraction) * (1 + 0.1 * band) for fraction in fractions]
            result.append((temp, supply, fractions[:count], freqs[:count],
                           50e-15 if index == 0 else None))
        return result


@pytest.mark.parametrize("drift", [True, False])
def test_a_fit_without_drift_runs_no_drift_deck(monkeypatch, tmp_path, drift):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    decks = FakeDecks(monkeypatch)
    models = [".temp 27", f".include {model_bench.ROOT / 'circuits' / 'ring.spice'}"]
    params = model_bench.fit(tmp_path, models, "tt", 1.8, 27.0, drift=drift)

    saved = Params.load(tmp_path / "fit.json")
    conditions = [(curve.temp, curve.vdd) for curve in saved.curves]
    if drift:
        assert sorted(decks.drift_decks) == ["bias_primary", "converter_primary",
                                             "converter_supply"]
        assert conditions == [(27, 1.8), (-40, 1.8), (125, 1.8), (27, 1.71), (27, 1.89)]
        assert list(saved.ref_temps) == [-40, 27, 125]
        assert list(saved.ref_vdds) == [1.71, 1.8, 1.89]
        return
    assert decks.drift_decks == []
    assert conditions == [(27, 1.8)]
    drift_data = saved.data["reference"]["drift"]
    assert drift_data == {"temp": [27.0], "temp_factor": [1.0], "vdd": [1.8], "vdd_factor": [1.0]}
    loop = Loop(params)
    model_bench.nearest_code(loop, 320e6)
    loop.temp = 125
    with pytest.raises(ConditionError):
        model_bench.nearest_code(loop, 320e6)


def test_step_frequencies_with_a_dwell_for_each_step():
    step = 10e-12
    time = np.arange(0, 70e-9, step)
    frequency = np.where(time < 40e-9, 200e6, 400e6)
    phase = np.cumsum(frequency) * step
    wave = np.where(phase % 1 < 0.5, 1.8, 0.0)
    found = model_bench.step_frequencies(time, wave, 0.9, [0, 40e-9], [40e-9, 30e-9], 8e-9)
    assert found == pytest.approx([200e6, 400e6], rel=0.01)
    with pytest.raises(edges.MeasurementError):
        model_bench.step_frequencies(time, wave, 0.9, [0, 40e-9], [10e-9, 30e-9], 8e-9)


@pytest.mark.parametrize("dynamics", [True, False])
def test_the_filter_comes_from_the_modulation_in_a_dynamics_fit(monkeypatch, tmp_path, dynamics):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    decks = FakeDecks(monkeypatch)
    models = [".temp 27", f".include {model_bench.ROOT / 'circuits' / 'ring.spice'}"]
    params = model_bench.fit(tmp_path, models, "tt", 1.8, 27.0, drift=False, dynamics=dynamics)

    # band 1 runs at (200 + 400 x 0.5) x 1.1 = 440 MHz at the park level
    length = model_bench.START_CYCLES * 32 / 440e6
    assert sorted(decks.converter_runs, key=str) == sorted(
        [(True, pytest.approx(length, rel=1e-9), dynamics), (False, None, False)], key=str)
    expected = (20e-9, 40e-9) if dynamics else (20e-9, 100e-9)
    assert (params.filter_delay, params.filter_tau) == pytest.approx(expected)
    assert params.data["converter"]["start_length_s"] == pytest.approx(length, rel=1e-9)


# the clock modulation

STEADY = 100e-9
DUMP_CHARGE = 0.5e-12


def modulated_run(delay, tau, noise=0.0, seed=1):
    periods = model_bench.modulated_periods(STEADY)
    charges = cycle_charges(periods, DUMP_CHARGE, delay, tau, STEADY)
    charges += np.random.default_rng(seed).normal(0, noise * DUMP_CHARGE, charges.size)
    return periods, charges


def test_modulated_periods_put_each_tone_on_its_own_bin():
    lead, cycles = model_bench.MODULATION_LEAD, model_bench.MODULATION_CYCLES
    periods = model_bench.modulated_periods(STEADY)
    assert periods.size == lead + cycles
    assert list(periods[:lead]) == list(periods[-lead:])
    spectrum = np.abs(np.fft.rfft(periods[lead:] - STEADY))
    tones = list(model_bench.MODULATION_TONES)
    expected = model_bench.MODULATION_DEPTH * STEADY * cycles / 2
    assert spectrum[tones] == pytest.approx([expected] * len(tones), rel=1e-9)
    others = [bin for bin in range(spectrum.size) if bin not in tones]
    assert np.max(spectrum[others]) < 1e-9 * expected


def test_clock_source_edges_follow_the_periods():
    lines = model_bench.clock_source("vclk", "clk", [100e-9, 90e-9], first=20e-9, edge=0.2e-9)
    points = " ".join(line.lstrip("+ ") for line in lines[1:-1]).replace("{vdd}", "1").split()
    values = np.array(points, dtype=float).reshape(-1, 2)
    rising = values[1:, 0][0::4]
    assert rising == pytest.approx([20e-9, 120e-9])
    assert values[1:, 0][2::4] == pytest.approx([70e-9, 165e-9])
    assert np.all(np.diff(values[:, 0]) > 0)


def test_cycle_charges_hold_the_dump_on_a_steady_clock():
    periods = np.full(30, STEADY)
    assert cycle_charges(periods, DUMP_CHARGE, 30e-9, 200e-9, STEADY) == pytest.approx(
        np.full(30, DUMP_CHARGE), rel=1e-12)
    # what a longer cycle takes early, the next cycles give back
    periods[10] *= 1.05
    charges = cycle_charges(np.concatenate([periods, np.full(200, STEADY)]), DUMP_CHARGE,
                            30e-9, 200e-9, STEADY)
    assert charges[10] > DUMP_CHARGE
    assert np.sum(charges) == pytest.approx(charges.size * DUMP_CHARGE, rel=1e-12)


@pytest.mark.parametrize("delay, tau", [(31e-9, 60e-9), (31e-9, 255e-9), (60e-9, 20e-9)])
def test_modulation_fit_finds_a_known_pole(delay, tau):
    periods, charges = modulated_run(delay, tau)
    result = model_bench.modulation_fit(periods, charges, STEADY, delay)
    assert result["delay"] == delay
    assert result["tau"] == pytest.approx(tau, rel=1e-3)
    assert result["misfit"] < 1e-4 and result["transfer"] < 1e-5
    assert result["dump"] == pytest.approx(DUMP_CHARGE, rel=1e-9)


def test_modulation_fit_through_noise():
    periods, charges = modulated_run(31e-9, 60e-9, noise=1e-6)
    result = model_bench.modulation_fit(periods, charges, STEADY, 31e-9)
    assert result["tau"] == pytest.approx(60e-9, rel=0.05)
    assert np.all(result["margins"] > model_bench.TONE_RESOLVED)


def test_modulation_fit_fails_on_swapped_input():
    periods, charges = modulated_run(31e-9, 60e-9)
    with pytest.raises(edges.MeasurementError):
        model_bench.modulation_fit(charges, periods, STEADY, 31e-9)


def test_modulation_fit_fails_on_a_reversed_record():
    periods, charges = modulated_run(31e-9, 60e-9)
    with pytest.raises(edges.MeasurementError):
        model_bench.modulation_fit(periods[::-1], charges[::-1], STEADY, 31e-9)


def test_modulation_fit_fails_where_the_delay_cannot_hold_the_lag():
    # a lag of 120 ns cannot be met after a delay of 95 ns within the 5% asked
    periods, charges = modulated_run(31e-9, 90e-9)
    with pytest.raises(edges.MeasurementError):
        model_bench.modulation_fit(periods, charges, STEADY, 95e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "noise", "steady", "delay"])
def test_modulation_fit_fails_on_garbled_input(garble):
    periods, charges = modulated_run(31e-9, 60e-9)
    steady, delay = STEADY, 31e-9
    if garble == "nan":
        charges[40] = np.nan
    elif garble == "short":
        charges = charges[:-1]
    elif garble == "flat":
        periods = np.full(periods.size, STEADY)
    elif garble == "noise":
        charges = DUMP_CHARGE * (1 + np.random.default_rng(3).normal(0, 1e-3, charges.size))
    elif garble == "steady":
        steady = 0.0
    else:
        delay = -1e-9
    with pytest.raises(edges.MeasurementError):
        model_bench.modulation_fit(periods, charges, steady, delay)


def test_modulation_fit_fails_where_a_tone_is_lost():
    periods, charges = modulated_run(31e-9, 60e-9)
    lead = model_bench.MODULATION_LEAD
    record = charges[lead:] - DUMP_CHARGE
    spectrum = np.fft.rfft(record)
    spectrum[2] = 0
    charges[lead:] = DUMP_CHARGE + np.fft.irfft(spectrum, record.size)
    with pytest.raises(edges.MeasurementError):
        model_bench.modulation_fit(periods, charges, STEADY, 31e-9)


def converter_bench(tmp_path, monkeypatch, delay, tau, garble=None):
    """A bench whose converter run writes a current of dumps through a known
    delay and pole, one dump 9 ns after each clock edge of the deck's own source."""
    models = [".temp 27", f".include {model_bench.ROOT / 'circuits' / 'converter.spice'}"]
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    bench = model_bench.Bench(tmp_path, models, "tt", 1.8)

    def run(name, body, control, models=None):
        start = next(index for index, line in enumerate(body) if line.startswith("vclk"))
        points = []
        for line in body[start + 1:]:
            if not line.startswith("+ ") or line == "+ )":
                break
            points.append(line[2:].replace("{vdd}", "1.8").split())
        rising = np.array([float(point[0]) for point in points if len(point) == 8])
        stop = float(control[0].split()[2])
        if garble == "early":
            stop *= 0.9
        dumps = rising + 9e-9
        # a sample on each side of every step of the current, as ngspice's
        # breakpoints place them
        time = np.sort(np.concatenate([np.arange(0, stop + 0.25e-9, 0.5e-9),
                                       dumps + delay - 1e-15, dumps + delay + 1e-15]))
        current = np.zeros_like(time)
        ph1 = np.zeros_like(time)
        for dump in dumps:
            late = time - dump - delay
            current += np.where(late >= 0, DUMP_CHARGE / tau * np.exp(-np.clip(late, 0, None) / tau), 0)
            # edges of 2 ns, so the crossings fall between samples
            ph1 += 1.8 * (np.clip((time - dump) / 2e-9 + 0.5, 0, 1)
                          - np.clip((time - dump - 40e-9) / 2e-9 + 0.5, 0, 1))
        if garble == "swapped":
            current, ph1 = ph1, current
        np.savetxt(tmp_path / name, np.column_stack([time, current, time, ph1]))
        return ""

    monkeypatch.setattr(bench, "run", run)
    return bench


def test_converter_run_reads_the_modulation(tmp_path, monkeypatch):
    bench = converter_bench(tmp_path, monkeypatch, 30e-9, 60e-9)
    result = bench.converter(0.5, True, 1.8e-6, dynamics=True)
    modulation = result["modulation"]
    assert modulation["delay"] == pytest.approx(30e-9, abs=1e-9)
    assert modulation["tau"] == pytest.approx(60e-9, rel=0.02)
    assert modulation["transfer"] < 0.005
    assert result["final"] == pytest.approx(DUMP_CHARGE / STEADY, rel=1e-3)
    assert result["clock"] == pytest.approx(1 / STEADY, rel=1e-6)


@pytest.mark.parametrize("garble", ["early", "swapped"])
def test_converter_run_fails_on_a_garbled_run(tmp_path, monkeypatch, garble):
    bench = converter_bench(tmp_path, monkeypatch, 30e-9, 60e-9, garble)
    with pytest.raises(edges.MeasurementError):
        bench.converter(0.5, True, 1.8e-6, dynamics=True)
