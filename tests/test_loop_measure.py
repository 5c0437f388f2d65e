import numpy as np
import pytest

from mekref import edges, loop

VDD = 1.8
BAND = 0
CODE = 58


def waves(stop=4e-6, slow_until=2.0e-6, offset=0.12, step=25e-12, lock_at=None,
          band=BAND, code=CODE, charge=0.48e-12, converter_error=0.0, frequency=None):
    time = np.arange(0, stop + step, step)
    high = lambda condition: np.where(condition, VDD, 0.0)

    # ring/2 at the preset offset, then at 160 MHz, unless a frequency is
    # given; the converter draws the same charge every clk10 cycle, short by
    # converter_error in the first ones
    if frequency is None:
        frequency = np.where(time < slow_until, 160e6 * (1 - offset), 160e6)
    else:
        frequency = frequency(time)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)]) + 0.3
    icnv = charge * frequency / 16 * np.where(time < 0.3e-6, 1 - converter_error, 1.0)
    wave = {
        "time": time,
        "clk_out": high(phase % 1.0 < 0.4),
        "ring_out": high((2 * phase) % 1.0 < 0.5),
        "clk10": high((phase / 16) % 1.0 < 0.5),
        "i_vdd": np.full(time.size, -0.5e-3),
        "vc": np.full(time.size, 0.9),
        "en": high(time >= 0),
        "park": high(time < 0),
        "parklow": high(time < 0),
        "start": high(time < 0),
        "narrow": high(time >= 0),
        "band0": high(np.full(time.size, band & 1) > 0),
        "band1": high(np.full(time.size, band >> 1) > 0),
        "lock": high(time >= (lock_at if lock_at is not None else stop)),
        "icnv": icnv,
    }
    for bit in range(7):
        wave[f"trim{bit}"] = high(np.full(time.size, (code >> bit) & 1) > 0)
    return wave


def test_figures_of_a_known_settling():
    wave = waves()
    figures, marks, per_period = loop.measure_settling(wave, VDD, 4e-6, BAND, CODE)
    first = edges.crossings(wave["time"], wave["clk10"], VDD / 2)[0]
    assert marks[0] == pytest.approx(first)
    assert figures["start_offset_pct"] == pytest.approx(12.0, rel=0.02)
    assert figures["hold_error_pct"] < 0.05
    assert figures["final_mhz"] == pytest.approx(160.0, rel=1e-3)
    assert figures["trim_error_pct"] < 0.05
    assert figures["settle_us"] == pytest.approx(2.0 - first * 1e6, abs=0.15)
    assert figures["lock_flag"] == 1
    assert per_period.size > 20


def lock_wave(start_error=0.01, rate=-0.01 / 1.2e-6, stop=1.2e-6):
    """The pin's frequency from start_error off 160 MHz, moving at rate a second,
    on a 5 ps grid, whose edge times read each cycle's frequency to 2e-5."""
    return waves(stop=stop, lock_at=np.inf, step=5e-12,
                 frequency=lambda time: 160e6 * (1 + start_error + rate * time))


def test_figures_of_a_known_lock_run():
    figures, marks, per_period, ring_counts, out_counts = loop.measure_lock(
        lock_wave(), VDD, 1.2e-6, BAND, CODE, 160e6)
    assert marks.size == loop.LOCK_CYCLES + 1 and per_period.size == loop.LOCK_CYCLES
    assert list(ring_counts) == [32] * loop.LOCK_CYCLES
    assert list(out_counts) == [16] * loop.LOCK_CYCLES
    assert figures["count_error"] == 0
    # each cycle reads the frequency at its middle, which the error leaves
    # at the rate: the share removed is the fall between the first cycle's
    # middle and the last's over the first cycle's error
    rate = 0.01 / 1.2e-6
    moved = rate * (marks[-2] + marks[-1] - marks[0] - marks[1]) / 2
    first = 0.01 - rate * (marks[0] + marks[1]) / 2
    assert figures["correction_pct"] == pytest.approx(100 * moved / first, rel=0.02)
    assert 50 < figures["correction_pct"] < 100
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-6)
    # the ramp moves the period by 0.08% within a clk10 cycle
    assert 0.05 < figures["period_spread_pct"] < 0.15


def test_a_correction_of_the_wrong_sign_reads_negative():
    figures = loop.measure_lock(lock_wave(rate=0.01 / 1.2e-6), VDD, 1.2e-6, BAND, CODE,
                                160e6)[0]
    assert figures["correction_pct"] < 0


def test_a_ring_cycle_lost_in_the_dividers_shows_in_the_count():
    wave = lock_wave()
    # the ring's second pulse of the third cycle, 3.1 to 4.7 ns after its mark, lost
    marks = edges.crossings(wave["time"], wave["clk10"], VDD / 2)
    third = (wave["time"] > marks[2] + 2.5e-9) & (wave["time"] < marks[2] + 5e-9)
    wave["ring_out"] = np.where(third, 0.0, wave["ring_out"])
    figures, _, _, ring_counts, _ = loop.measure_lock(wave, VDD, 1.2e-6, BAND, CODE, 160e6)
    assert figures["count_error"] == 1 and ring_counts[2] == 31


def test_a_lock_run_short_of_ten_cycles_fails():
    with pytest.raises(edges.MeasurementError, match="clk10 cycles"):
        loop.measure_lock(lock_wave(stop=0.9e-6), VDD, 0.9e-6, BAND, CODE, 160e6)


def test_a_lock_run_that_stopped_early_fails():
    wave = lock_wave()
    with pytest.raises(edges.MeasurementError, match="before"):
        loop.measure_lock(wave, VDD, 1.5e-6, BAND, CODE, 160e6)


def converter_figure(wave, running):
    marks = edges.crossings(wave["time"], wave["clk10"], VDD / 2)
    return loop.converter_start(wave["time"], wave["icnv"], marks, running)


def test_a_converter_at_its_running_current_passes():
    # 0.48 pC a cycle at the preset's clk10, 140.8 MHz / 16
    error, line = converter_figure(waves(), 0.48e-12 * 140.8e6 / 16)
    assert error < 0.2
    assert "uA over the first clk10 cycle" in line


def test_a_converter_short_of_its_current_shows():
    error, _ = converter_figure(waves(converter_error=0.05), 0.48e-12 * 140.8e6 / 16)
    assert error == pytest.approx(5.0, abs=0.3)


def test_a_converter_with_no_current_fails():
    wave = waves()
    wave["icnv"] = np.zeros(wave["time"].size)
    with pytest.raises(edges.MeasurementError):
        converter_figure(wave, 5e-6)


def test_trim_error_is_against_160_mhz():
    wave = waves(offset=0.0, frequency=lambda time: np.full(time.size, 161.6e6))
    figures, _, _ = loop.measure_settling(wave, VDD, 4e-6, BAND, CODE)
    assert figures["trim_error_pct"] == pytest.approx(1.0, rel=0.01)


def test_a_late_step_shows_in_the_hold_error():
    figures, _, _ = loop.measure_settling(waves(slow_until=3.7e-6, offset=0.01), VDD, 4e-6, BAND, CODE)
    assert figures["hold_error_pct"] > 0.5


def test_a_run_that_stopped_early_fails():
    with pytest.raises(edges.MeasurementError):
        loop.measure_settling(waves(stop=3e-6, lock_at=np.inf), VDD, 4e-6, BAND, CODE)


def test_a_run_that_stopped_at_lock_is_complete():
    figures, _, _ = loop.measure_settling(waves(stop=3.5e-6, lock_at=3.49e-6), VDD, 6e-6, BAND, CODE)
    assert figures["lock_flag"] == 1


def test_no_lock_reads_zero():
    wave = waves()
    wave["lock"] = np.zeros(wave["time"].size)
    figures, _, _ = loop.measure_settling(wave, VDD, 4e-6, BAND, CODE)
    assert figures["lock_flag"] == 0


def test_entry_is_the_start_of_the_run():
    wave = waves()
    assert loop.entry_time(wave, VDD, BAND, CODE) == wave["time"][0]


def test_a_glitch_at_the_start_fails():
    # the blocks take their reset levels from sources of their own until the
    # bridges hold the logic's, so nothing of the start may go unread
    wave = waves()
    wave["en"] = np.where(wave["time"] < 0.4e-9, 0.0, VDD)
    with pytest.raises(edges.MeasurementError, match="en"):
        loop.entry_time(wave, VDD, BAND, CODE)


@pytest.mark.parametrize("name, level", [("en", 0.0), ("start", VDD), ("park", VDD),
                                         ("parklow", VDD)])
def test_entry_needs_manual_entry_from_the_start(name, level):
    wave = waves()
    early = wave["time"] < 0.3e-6
    wave[name] = np.where(early & (wave["time"] > loop.HANDOVER), level, wave[name])
    with pytest.raises(edges.MeasurementError, match=name):
        loop.entry_time(wave, VDD, BAND, CODE)


def test_entry_needs_the_manual_band_and_code():
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(waves(band=2), VDD, BAND, CODE)
    with pytest.raises(edges.MeasurementError):
        loop.entry_time(waves(code=59), VDD, BAND, CODE)


def test_a_band_change_fails():
    wave = waves()
    wave["band1"] = np.where(wave["time"] >= 2.5e-6, VDD, wave["band1"])
    with pytest.raises(edges.MeasurementError, match="band1"):
        loop.entry_time(wave, VDD, BAND, CODE)


def test_controls_are_read_mid_cycle():
    wave = waves()
    wave["narrow"] = np.where(wave["time"] >= 3.05e-6, 0.0, VDD)
    marks = edges.crossings(wave["time"], wave["clk10"], VDD / 2)
    cycles = loop.controls_by_cycle(wave, VDD, marks)
    assert len(cycles) == marks.size - 1
    middles = 0.5 * (marks[:-1] + marks[1:])
    assert [cycle["narrow"] for cycle in cycles] == [int(middle < 3.05e-6) for middle in middles]
    assert all(cycle["en"] and not cycle["park"] and cycle["band"] == BAND for cycle in cycles)


def test_cycle_charges_integrate_between_marks():
    time = np.linspace(0, 1e-6, 1001)
    charges = loop.cycle_charges(time, np.full(time.size, 5e-6), np.array([0.1e-6, 0.2e-6, 0.5e-6]))
    assert charges == pytest.approx([0.5e-12, 1.5e-12])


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


def straight_params(cc=1.9e-12, filter_tau=1e-12, filter_delay=0.0, initial=1.0):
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
        "converter": {"filter_tau": filter_tau, "filter_delay": filter_delay,
                      "start_s": 1e-6, "start_delay_s": 0.0, "free_s": 5e-6,
                      "free_delay_s": 0.0, "initial": initial},
        "bias": {"start_s": 0.3e-6, "start_delay_s": 0.0},
        "comparator": {"cc": cc, "hold_capacitance": 1e-18, "conductance": 0.0,
                       "offset": 0.0},
        "window": {"narrow": [0.4, 0.6], "wide": [0.3, 0.7]},
        "park": {"mid": 0.5, "low": 0.4},
    })


def test_vc_for_inverts_the_ring_curve():
    from mekref.model import Loop

    model = Loop(straight_params())
    assert loop.vc_for(model, 1, 350e6) == pytest.approx(1.0, abs=1e-6)
    assert loop.vc_for(model, 2, 350e6) == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(ValueError):
        loop.vc_for(model, 1, 1e12)


def test_supply_that_takes_power_back_fails():
    wave = lock_wave()
    wave["i_vdd"] = -wave["i_vdd"]
    with pytest.raises(edges.MeasurementError, match="supply"):
        loop.measure_lock(wave, VDD, 1.2e-6, BAND, CODE, 160e6)


def running_states(cycles=80, band=1):
    return [{"en": 1, "park": 0, "parklow": 0, "start": 0, "narrow": 1, "band": band}] * cycles


def test_model_settling_follows_the_integrating_capacitor():
    states = running_states()
    slow, start, final = loop.model_settling(straight_params(cc=3.8e-12), states, 64, 288e6, 60)
    fast, _, _ = loop.model_settling(straight_params(cc=1.9e-12), states, 64, 288e6, 60)
    assert start == pytest.approx(288e6, rel=1e-6)
    assert final == pytest.approx(320e6, rel=0.002)
    assert slow / fast == pytest.approx(2.0, rel=0.2)


def test_a_preset_model_holds_its_balance():
    """Started at the balance in its running state, the model stays there; from
    rest, with the converter's filter empty and its bias off, it does not."""
    from mekref.model import Loop

    params = straight_params(filter_tau=30e-9, filter_delay=10e-9, initial=0.5)
    running = Loop(params)
    vc = running.balance_vc(64, 1)
    running.preset(vc, 1)
    steady = [running.step(band=1, code=64).f_ring for _ in range(50)]
    assert max(abs(f / steady[0] - 1) for f in steady) < 1e-4

    rest = Loop(params)
    rest.cc = rest.vc = vc
    moved = [rest.step(band=1, code=64).f_ring for _ in range(50)]
    assert max(abs(f / moved[0] - 1) for f in moved) > 0.01


def test_model_settling_starts_at_the_transistors_first_period():
    params = straight_params(filter_tau=30e-9, filter_delay=10e-9)
    settle, start, final = loop.model_settling(params, running_states(), 64, 320e6, 60)
    assert start == pytest.approx(320e6, rel=1e-6)
    assert settle == 0.0


def test_model_settling_needs_cycles():
    with pytest.raises(edges.MeasurementError):
        loop.model_settling(straight_params(), [], 64, 288e6, 60)


def test_the_run_covers_the_lock_count_and_a_settled_hold_window():
    assert loop.run_length(1e-6, 3.4e-6, 100e-9) == pytest.approx(3.4e-6)
    assert loop.run_length(2.5e-6, 3.4e-6, 100e-9) == pytest.approx(
        (loop.HOLD_PERIODS + 1) * 100e-9 + loop.SETTLE_MARGIN * 2.5e-6)


def test_the_plan_presets_vc_off_the_balance_inside_the_window():
    from mekref.model import Loop

    params = straight_params()
    plan = loop.plan_preset(params, 64)
    model = Loop(params)
    frequency = model.ring_hz(plan["vc"], plan["band"])
    assert frequency / plan["balance_hz"] - 1 == pytest.approx(
        plan["side"] * loop.PRESET_OFFSET, rel=1e-4)
    assert loop.balance_margin(model, plan["vc"], plan["band"]) > 0
    assert plan["lock_time"] >= (loop.RELEASE_CYCLES + loop.LOCK_SAMPLES) * 90e-9
    assert plan["length"] >= plan["lock_time"]


RAW = """Title: * preset
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	time	time
	1	v(vr)	voltage
	2	v(xconverter.x)	voltage
	3	v(m.xconverter.x0.msky130_fd_pr__pfet_01v8#body)	voltage
	4	v(clk10)	voltage
	5	i(vdd)	current
Values:
 0	0.000000e+00
	0.4
	0.5
	1.8
	0.0
	-1e-4
 1	1.000000e-09
	0.6
	0.7
	1.8
	1.8
	-1e-4
"""


def test_raw_file_and_snapshot(tmp_path):
    path = tmp_path / "preset.raw"
    path.write_text(RAW)
    names, values = loop.read_raw(path)
    assert names[2] == "v(xconverter.x)" and values.shape == (2, 6)
    nodes = loop.snapshot(names, values, 0.5e-9, ("xconverter",), ("vr",), ("clk10",))
    assert nodes == pytest.approx({"xdut.vr": 0.5, "xdut.xconverter.x": 0.6, "clk10": 0.9})
    with pytest.raises(edges.MeasurementError):
        loop.snapshot(names, values, 2e-9, ("xconverter",), (), ())


def binary_raw(values):
    """RAW's header and values as ngspice writes them with filetype=binary."""
    head = RAW.split("Values:")[0].replace("No. Points: 2", f"No. Points: {len(values)}")
    return head.encode() + b"Binary:\n" + np.asarray(values, dtype="<f8").tobytes()


def test_a_binary_raw_file_reads_as_the_ascii_one(tmp_path):
    rows = [[0.0, 0.4, 0.5, 1.8, 0.0, -1e-4], [1e-9, 0.6, 0.7, 1.8, 1.8, -1e-4]]
    (tmp_path / "ascii.raw").write_text(RAW)
    (tmp_path / "binary.raw").write_bytes(binary_raw(rows))
    names, values = loop.read_raw(tmp_path / "binary.raw")
    ascii_names, ascii_values = loop.read_raw(tmp_path / "ascii.raw")
    assert names == ascii_names
    assert values == pytest.approx(ascii_values)


def test_a_truncated_binary_raw_file_fails(tmp_path):
    path = tmp_path / "preset.raw"
    path.write_bytes(binary_raw([[0.0, 0.4, 0.5, 1.8, 0.0, -1e-4]] * 2)[:-8])
    with pytest.raises(edges.MeasurementError, match="bytes"):
        loop.read_raw(path)


def test_a_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "preset.raw"
    path.write_text(RAW[:-6])
    with pytest.raises(edges.MeasurementError):
        loop.read_raw(path)


def test_initial_lines_hold_the_preset_and_the_logic_levels():
    lines = loop.initial_lines({"xdut.xconverter.x": 0.5, "clk10": 0.1}, VDD, 0.85, 0b1000001, 2)
    values = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert values["xdut.vc"] == values["xdut.xcomparator.cc"] == 0.85
    assert values["xdut.xconverter.x"] == 0.5 and values["clk10"] == 0.1
    assert values["en"] == VDD and values["start"] == 0.0
    assert not any(name.endswith("_drive") for name in values)
    assert values["band1"] == VDD and values["band0"] == 0.0
    assert values["trim0"] == values["trim6"] == VDD and values["trim1"] == 0.0


def test_initial_lines_keep_the_lead_of_cc_over_vc():
    lines = loop.initial_lines({}, VDD, 0.85, 64, 1, cc_offset=0.004)
    values = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert values["xdut.vc"] == 0.85
    assert values["xdut.xcomparator.cc"] == pytest.approx(0.854)


def test_the_settling_top_swaps_the_ring_and_dividers_for_the_oscillator():
    top = loop.settling_top((loop.ROOT / "circuits" / "mekref.spice").read_text())
    lines = top.splitlines()
    assert lines[0].split()[1] == "mekref_settling" and "clk_out" not in lines[0].split()
    names = {line.split()[0] for line in lines[1:] if line.strip()}
    assert not names & set(loop.BEHAVIOURAL)
    assert "xoscillator vdd vss vc clk10 oscillator" in lines
    with pytest.raises(RuntimeError):
        loop.settling_top(top)


def test_the_oscillator_table_is_the_fitted_curve():
    from mekref.model import Loop

    params = straight_params()
    text = loop.oscillator_model(params, 1, VDD)
    cntl = [float(v) for v in text.split("cntl_array=[")[1].split("]")[0].split()]
    freq = [float(v) for v in text.split("freq_array=[")[1].split("]")[0].split()]
    model = Loop(params)
    assert cntl[0] == 0.0 and cntl[-1] == VDD and 0.9 in cntl
    for vc in (0.2, 0.7, 1.1, 1.6):
        assert float(np.interp(vc, cntl, freq)) == pytest.approx(model.ring_hz(vc, 1) / 32, rel=1e-6)
    assert f"init_phase={180 - 360 * loop.LEAD:g}" in text


def test_the_wrapper_takes_code_and_band(tmp_path):
    import shutil
    import subprocess

    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    logic = loop.build_logic(tmp_path, 77, 2)
    result = subprocess.run(["vvp", str(logic)], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=60)
    assert "manual entry from reset, code 77, band 2" in result.stdout


def test_a_settling_run_whose_supply_takes_power_back_fails():
    wave = waves()
    wave["i_vdd"] = -wave["i_vdd"]
    with pytest.raises(edges.MeasurementError, match="supply"):
        loop.measure_settling(wave, VDD, 4e-6, BAND, CODE)
