import numpy as np
import pytest

from mekref import edges, loop

VDD = 1.8
BAND = 0
CODE = 58


def waves(stop=4e-6, release=1.0e-6, slow_until=2.0e-6, offset=0.12, step=25e-12,
          lock_at=None, band=BAND, code=CODE, detour=None, detour_cycles=0):
    time = np.arange(0, stop + step, step)
    high = lambda condition: np.where(condition, VDD, 0.0)
    clk_phase = np.concatenate([[0.0], np.cumsum(np.full(time.size - 1, 170e6 * step))])

    # the logic's outputs move 0.4 ns after the clk10 edge
    marks = edges.crossings(time, high((clk_phase / 16 + 0.3 / 16) % 1.0 < 0.5), VDD / 2)
    enable = marks[marks >= 0.2e-6][0] + 0.4e-9
    count_end = marks[marks >= release][0] + 0.4e-9
    entry = marks[np.searchsorted(marks, count_end) + detour_cycles - 1] + 0.4e-9 \
        if detour_cycles else count_end

    frequency = np.where(time < entry, 170e6,
                         np.where(time < slow_until, 160e6 * (1 - offset), 160e6))
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)]) + 0.3
    counting = (time >= enable) & (time < count_end)
    current = np.where(time >= entry, band, np.where(time >= count_end, detour or 0, 1))
    wave = {
        "time": time,
        "clk_out": high(phase % 1.0 < 0.4),
        "clk10": high((phase / 16) % 1.0 < 0.5),
        "i_vdd": np.full(time.size, -0.5e-3),
        "vc": np.full(time.size, 0.9),
        "en": high(time >= enable),
        "park": high(counting),
        "parklow": high(time < 0),
        "start": high(counting),
        "narrow": high(time >= 0),
        "band0": high(current & 1 > 0),
        "band1": high(current >> 1 > 0),
        "lock": high(time >= (lock_at if lock_at is not None else stop)),
    }
    for bit in range(7):
        wave[f"trim{bit}"] = high(np.where(time >= 0.3e-6, (code >> bit) & 1, 0) > 0)
    return wave


def test_figures_of_a_known_settling():
    figures, marks, per_period = loop.measure(waves(), VDD, 4e-6, BAND, CODE)
    assert marks[0] == pytest.approx(1.0e-6, abs=0.11e-6)
    assert figures["start_offset_pct"] == pytest.approx(12.0, rel=0.02)
    assert figures["hold_error_pct"] < 0.05
    assert figures["final_mhz"] == pytest.approx(160.0, rel=1e-3)
    assert figures["trim_error_pct"] < 0.05
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(1.0, abs=0.15)
    assert figures["lock_flag"] == 1
    assert per_period.size > 20


def test_trim_error_is_against_160_mhz():
    wave = waves(offset=0.0)
    wave["clk_out"] = np.where((np.arange(wave["time"].size) * 25e-12 * 161.6e6 + 0.3) % 1.0 < 0.4,
                               VDD, 0.0)
    figures, _, _ = loop.measure(wave, VDD, 4e-6, BAND, CODE)
    assert figures["trim_error_pct"] == pytest.approx(1.0, rel=0.01)


def test_a_late_step_shows_in_the_hold_error():
    figures, _, _ = loop.measure(waves(slow_until=3.7e-6, offset=0.01), VDD, 4e-6, BAND, CODE)
    assert figures["hold_error_pct"] > 0.5


def test_a_run_that_stopped_early_fails():
    with pytest.raises(edges.MeasurementError):
        loop.measure(waves(stop=3e-6, lock_at=np.inf), VDD, 4e-6, BAND, CODE)


def test_a_run_that_stopped_at_lock_is_complete():
    figures, _, _ = loop.measure(waves(stop=3.5e-6, lock_at=3.49e-6), VDD, 6e-6, BAND, CODE)
    assert figures["lock_flag"] == 1


def test_no_lock_reads_zero():
    wave = waves()
    wave["lock"] = np.zeros(wave["time"].size)
    figures, _, _ = loop.measure(wave, VDD, 4e-6, BAND, CODE)
    assert figures["lock_flag"] == 0


def test_entry_is_the_clk10_edge_that_ends_the_start_count():
    wave = waves()
    marks = edges.crossings(wave["time"], wave["clk10"], VDD / 2)
    edge = marks[marks >= 1.0e-6][0]
    assert loop.entry_time(wave, VDD, BAND, CODE) == pytest.approx(edge, abs=1e-12)


def test_entry_after_a_detour_is_the_band_change():
    wave = waves(detour=3, detour_cycles=2)
    marks = edges.crossings(wave["time"], wave["clk10"], VDD / 2)
    edge = marks[marks >= 1.0e-6][2]
    assert loop.entry_time(wave, VDD, BAND, CODE) == pytest.approx(edge, abs=1e-12)
    figures, _, _ = loop.measure(wave, VDD, 4e-6, BAND, CODE)
    assert figures["start_offset_pct"] == pytest.approx(12.0, rel=0.02)


def test_entry_away_from_a_clk10_edge_fails():
    wave = waves()
    late = (wave["time"] >= 0.2e-6) & (wave["time"] < 1.05e-6)
    wave["start"] = wave["park"] = np.where(late, VDD, 0.0)
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(wave, VDD, BAND, CODE)


def test_entry_needs_start_and_park_together():
    wave = waves()
    wave["park"] = np.where((wave["time"] >= 0.2e-6) & (wave["time"] < 1.2e-6), VDD, 0.0)
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(wave, VDD, BAND, CODE)


def test_entry_needs_one_start_count():
    wave = waves()
    again = (wave["time"] >= 2e-6) & (wave["time"] < 2.2e-6)
    wave["start"] = np.maximum(wave["start"], np.where(again, VDD, 0.0))
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(wave, VDD, BAND, CODE)


def test_entry_needs_the_manual_band_and_code():
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(waves(band=2), VDD, BAND, CODE)
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(waves(code=59), VDD, BAND, CODE)


def test_a_second_band_change_fails():
    wave = waves()
    late = wave["time"] >= 2.5e-6
    wave["band1"] = np.where(late, VDD, wave["band1"])
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(wave, VDD, BAND, CODE)


def test_controls_are_read_mid_cycle():
    wave = waves()
    marks = edges.crossings(wave["time"], wave["clk10"], VDD / 2)
    cycles = loop.controls_by_cycle(wave, VDD, marks)
    assert len(cycles) == marks.size - 1
    enable = marks[marks >= 0.2e-6][0]
    release = marks[marks >= 1.0e-6][0]
    parked = [cycle["park"] for cycle in cycles]
    assert parked == [int(enable <= begin < release) for begin in marks[:-1]]
    assert sum(parked) == np.count_nonzero((marks >= enable) & (marks < release))
    assert cycles[0]["band"] == 1 and cycles[-1]["band"] == BAND
    assert all(cycle["start"] == cycle["park"] for cycle in cycles)
    assert not any(cycle["parklow"] for cycle in cycles)


def test_settle_time_of_a_known_step():
    frequencies = [300e6] * 5 + [320e6] * 20
    periods = [100e-9] * 25
    assert loop.settle_time(frequencies, periods) == pytest.approx(500e-9)


def test_settle_time_takes_the_last_excursion_in_either_order():
    periods = [100e-9] * 25
    small_last = [300e6] * 3 + [320e6] * 4 + [321e6] + [320e6] * 17
    large_last = [321e6] + [320e6] * 4 + [300e6] * 3 + [320e6] * 17
    assert loop.settle_time(small_last, periods) == pytest.approx(800e-9)
    assert loop.settle_time(large_last, periods) == pytest.approx(800e-9)


def test_settle_time_refuses_garbled_input():
    with pytest.raises(edges.MeasurementError):
        loop.settle_time([320e6] * 25, [100e-9] * 24)
    with pytest.raises(edges.MeasurementError):
        loop.settle_time([320e6] * 5, [100e-9] * 5)
    with pytest.raises(edges.MeasurementError):
        loop.settle_time([320e6] * 24 + [float("nan")], [100e-9] * 25)
    with pytest.raises(edges.MeasurementError):
        loop.settle_time([320e6] * 25, [100e-9] * 24 + [0.0])


def test_agreement_in_both_orders():
    assert loop.agreement_pct(1.1e-6, 1.0e-6) == pytest.approx(10.0)
    assert loop.agreement_pct(1.0e-6, 1.1e-6) == pytest.approx(100 / 11)
    assert loop.agreement_pct(2.0e-6, 1.0e-6) == pytest.approx(100.0)


def test_agreement_refuses_a_zero_time():
    with pytest.raises(edges.MeasurementError):
        loop.agreement_pct(0.0, 1e-6)
    with pytest.raises(edges.MeasurementError):
        loop.agreement_pct(1e-6, float("nan"))


def test_manual_entry_lands_at_the_end_of_the_start_count(tmp_path):
    writes = loop.register_writes(77, 2, 2, 0)
    enable = writes.index((loop.CONTROL, loop.ENABLE))
    manual = writes.index((loop.CONTROL, loop.ENABLE | loop.MANUAL))
    assert manual - enable == loop.START_CYCLES
    assert (loop.CODE, 77) in writes and (loop.BAND, 2) in writes
    assert len(writes) == manual + 1
    loop.write_hex(writes, tmp_path / "writes.hex")
    lines = (tmp_path / "writes.hex").read_text().split()
    assert len(lines) == loop.WRITE_LIMIT
    assert lines[enable] == "801" and lines[manual] == "803" and lines[3] == "000"


def test_the_band_follows_after_the_detour():
    writes = loop.register_writes(77, 0, 3, 2)
    manual = writes.index((loop.CONTROL, loop.ENABLE | loop.MANUAL))
    assert writes[2] == (loop.BAND, 3)
    assert writes[manual + 1] is None and writes[manual + 2] == (loop.BAND, 0)
    assert len(writes) == manual + 3


def test_register_writes_out_of_range_fail(tmp_path):
    with pytest.raises(ValueError):
        loop.write_hex([(loop.CODE, 256)], tmp_path / "writes.hex")
    with pytest.raises(ValueError):
        loop.write_hex([None] * (loop.WRITE_LIMIT + 1), tmp_path / "writes.hex")


def straight_params(cc=1.9e-12):
    """A model with straight ring curves, balancing at 320 MHz in band 1."""
    from mekref.model import Params

    vc = [0.5, 0.9, 1.3]
    bands = [[320e6 + 300e6 * (v - 0.9) + 60e6 * (band - 1) for v in vc] for band in range(4)]
    return Params({
        "corner": "tt", "temp": 27, "vdd": 1.8,
        "ring": {"curves": [{"temp": 27, "vdd": 1.8, "vc": vc, "bands": bands}],
                 "input_capacitance": 0.0},
        "reference": {
            "codes": [0, 64, 127], "iref": [5e-6] * 3, "ceff": 1e-12, "vr": 0.5,
            "drift": {"temp": [-40, 125], "temp_factor": [1, 1],
                      "vdd": [1.71, 1.89], "vdd_factor": [1, 1]}},
        "converter": {"filter_tau": 1e-12, "filter_delay": 0.0, "start_s": 1e-6,
                      "start_delay_s": 0.0, "free_s": 5e-6, "free_delay_s": 0.0,
                      "initial": 1.0},
        "bias": {"start_s": 0.3e-6, "start_delay_s": 0.0},
        "comparator": {"cc": cc, "hold_capacitance": 1e-18, "conductance": 0.0,
                       "offset": 0.0},
        "window": {"narrow": [0.4, 0.6], "wide": [0.3, 0.7]},
        "park": {"mid": 0.5, "low": 0.4},
    })


def manual_states(cycles=80):
    start = [{"en": 1, "park": 1, "parklow": 0, "start": 1, "narrow": 1, "band": 1}] * 14
    return start + [{"en": 1, "park": 0, "parklow": 0, "start": 0, "narrow": 1, "band": 1}] * cycles


def test_vc_for_inverts_the_ring_curve():
    from mekref.model import Loop

    model = Loop(straight_params())
    assert loop.vc_for(model, 1, 350e6) == pytest.approx(1.0, abs=1e-6)
    assert loop.vc_for(model, 2, 350e6) == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(ValueError):
        loop.vc_for(model, 1, 1e12)


def test_model_settling_follows_the_integrating_capacitor():
    states = manual_states()
    slow, start, final = loop.model_settling(straight_params(cc=3.8e-12), states, 14, 64,
                                             288e6, 60)
    fast, _, _ = loop.model_settling(straight_params(cc=1.9e-12), states, 14, 64, 288e6, 60)
    assert start == pytest.approx(288e6, rel=1e-6)
    assert final == pytest.approx(320e6, rel=0.002)
    assert slow / fast == pytest.approx(2.0, rel=0.2)


def test_model_settling_needs_an_entry_inside_the_run():
    with pytest.raises(edges.MeasurementError):
        loop.model_settling(straight_params(), manual_states(), 200, 64, 288e6, 60)


def test_the_run_covers_the_lock_count_and_a_settled_hold_window():
    assert loop.run_after_entry(0, 1e-6) == pytest.approx(loop.LOCK_SAMPLES * loop.CYCLE)
    assert loop.run_after_entry(8, 2e-6) == pytest.approx(
        (8 + loop.HOLD_PERIODS + 1) * loop.CYCLE + loop.SETTLE_MARGIN * 2e-6)


def test_supply_that_takes_power_back_fails():
    wave = waves()
    wave["i_vdd"] = -wave["i_vdd"]
    with pytest.raises(edges.MeasurementError, match="supply"):
        loop.measure(wave, VDD, 4e-6, BAND, CODE)
