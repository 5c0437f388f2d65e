import importlib.util
import json
from collections import namedtuple
from pathlib import Path

import pytest

from mekref import logic_bench, rtl

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic" / "test_logic.py"
Sample = namedtuple("Sample", "vc f_ring")


def _bench_module():
    spec = importlib.util.spec_from_file_location("logic_cases", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = _bench_module()


class Log:
    def error(self, message):
        pass


class Dut:
    _log = Log()


def bench_with(rows, flags=None):
    """A bench holding a trace of (outputs, vc, f_ring) rows, one a cycle, and the window
    flags of each cycle's reading ({index: (above, below)}, in-window elsewhere)."""
    bench = cases.Bench.__new__(cases.Bench)
    bench.dut = Dut()
    bench.failed = []
    bench.trace = []
    bench.flags = []
    for index, (out, vc, f_ring) in enumerate(rows):
        full = {"en": 1, "park": 0, "parklow": 0, "start": 0, "narrow": 1, "band": 1,
                "trim": 64, "lock": 0, "cal_error": 0}
        full.update(out)
        bench.trace.append((index * 1e-7, full, Sample(vc, f_ring), 27.0, 1.0))
        bench.flags.append((flags or {}).get(index, (0, 0)))
    return bench


def release(cycles=cases.START_CYCLES):
    return [({"start": 1, "park": 1}, 0.9, 320e6)] * cycles + [({}, 0.9, 320e6)] * 4


def searching(cycles, band=1, lock=0):
    return [({"band": band, "lock": lock}, 0.9, 320e6)] * cycles


def test_release_of_exactly_the_start_count_passes():
    bench = bench_with([({"en": 0}, 0.9, 320e6)] + release() + searching(40))
    assert bench.check_release() == 1
    assert bench.failed == []


@pytest.mark.parametrize("cycles", [cases.START_CYCLES - 1, cases.START_CYCLES + 1])
def test_release_of_another_count_fails(cycles):
    bench = bench_with([({"en": 0}, 0.9, 320e6)] + release(cycles) + searching(40))
    bench.check_release()
    assert any("start high" in message for message in bench.failed)


def test_start_raised_again_at_a_step_fails():
    rows = release() + searching(10) + [({"band": 1, "park": 1, "start": 1}, 0.5, 300e6)]
    bench = bench_with(rows + searching(10, band=2))
    bench.check_release()
    assert bench.failed


# two readings above before the up-step's park at 6, two below before the down-step's at 48,
# each reaching the logic two edges after its own cycle
CAUSES = {3: (1, 0), 4: (1, 0), 45: (0, 1), 46: (0, 1)}


def up_then_down():
    # up-step: park mid in band 1, band 2 from the next cycle; down-step: park low in band 1
    return (searching(5, band=1)
            + [({"band": 1}, 1.30, 330e6), ({"band": 1, "park": 1}, 0.9, 300e6)]
            + searching(40, band=2)
            + [({"band": 2}, 0.50, 300e6), ({"band": 1, "park": 1, "parklow": 1}, 0.72, 310e6)]
            + searching(40, band=1))


def test_steps_are_found_with_their_direction_and_the_vc_that_left():
    bench = bench_with(up_then_down(), CAUSES)
    steps = bench.steps()
    assert [(old, new) for _, old, new, _, _ in steps] == [(1, 2), (2, 1)]
    assert [vc for *_, vc in steps] == [1.30, 0.50]
    assert steps[0][3] == steps[0][0] - 1 and steps[1][3] == steps[1][0]


def test_band_reset_with_en_low_is_not_a_step():
    bench = bench_with(searching(5, band=2) + [({"en": 0, "band": 1}, 0.9, 320e6)] * 3)
    assert bench.steps() == []


def test_right_park_levels_pass():
    bench = bench_with(up_then_down(), CAUSES)
    bench.check_parks()
    assert bench.failed == []


def test_down_step_parked_mid_fails():
    rows = up_then_down()
    index = next(i for i, row in enumerate(rows) if row[0].get("parklow"))
    rows[index] = ({"band": 1, "park": 1}, 0.72, 310e6)
    bench = bench_with(rows, CAUSES)
    bench.check_parks()
    assert any("parked mid" in message for message in bench.failed)


def test_up_step_parked_low_fails():
    rows = up_then_down()
    rows[6] = ({"band": 1, "park": 1, "parklow": 1}, 0.9, 300e6)
    bench = bench_with(rows, CAUSES)
    bench.check_parks()
    assert any("parked low" in message for message in bench.failed)


def test_step_after_one_reading_beyond_fails():
    flags = dict(CAUSES)
    del flags[3]
    bench = bench_with(up_then_down(), flags)
    bench.check_parks()
    assert any("without 2 readings above" in message for message in bench.failed)


def test_step_after_a_loss_needs_the_full_loss_count():
    # locked in band 1 to cycle 9, lose seen at 10, park at 11, band 2 from 12
    rows = (searching(10, lock=1) + [({}, 0.9, 320e6), ({"park": 1}, 0.9, 320e6)]
            + searching(10, band=2))
    beyond = {index: (1, 0) for index in range(5, 9)}
    bench = bench_with(rows, beyond)
    bench.check_parks()
    assert bench.failed == []
    del beyond[5]
    bench = bench_with(rows, beyond)
    bench.check_parks()
    assert any("without 4 readings above" in message for message in bench.failed)


@pytest.mark.parametrize("wait, fails", [(37, False), (36, True), (38, True), (21, True)])
def test_lock_comes_exactly_after_the_ignored_samples_and_the_full_count(wait, fails):
    rows = searching(3) + [({"park": 1}, 0.9, 320e6)] + searching(wait - 1) + searching(5, lock=1)
    bench = bench_with(rows)
    bench.check_lock_count()
    assert bool(bench.failed) == fails


@pytest.mark.parametrize("wait, fails", [(37, True), (37 + 10, False)])
def test_a_reading_out_of_the_window_restarts_the_count(wait, fails):
    rows = searching(3) + [({"park": 1}, 0.9, 320e6)] + searching(wait - 1) + searching(5, lock=1)
    # the reading of cycle 3 + 4 + 9 is the tenth that counts
    bench = bench_with(rows, {3 + 4 + 9: (1, 0)})
    bench.check_lock_count()
    assert bool(bench.failed) == fails


def test_a_tolerated_reading_in_an_end_band_counts():
    rows = ([({"band": 0}, 0.7, 320e6)] * 3 + [({"park": 1, "band": 0}, 0.7, 320e6)]
            + [({"band": 0}, 0.7, 320e6)] * 36 + [({"band": 0, "lock": 1}, 0.7, 320e6)] * 5)
    bench = bench_with(rows, {10: (0, 1)})
    bench.check_lock_count()
    assert bench.failed == []


@pytest.mark.parametrize("errors", [(0.001, 0.003), (0.003, 0.001)])
def test_lock_early_counts_only_samples_beyond_the_limit(errors):
    rows = [({"lock": 1}, 0.9, 320e6 * (1 + error)) for error in errors]
    rows += [({"lock": 0}, 0.9, 330e6)]
    bench = bench_with(rows)
    bench.balance = lambda code, band: 320e6
    assert bench.lock_early() == 1


def test_mean_ring_of_the_last_cycles():
    bench = bench_with([({}, 0.9, 100e6), ({}, 0.9, 300e6), ({}, 0.9, 340e6)])
    assert bench.mean_ring(2) == pytest.approx(320e6)


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rtl.run("reset", tmp_path / "none.json", tmp_path / "run")


def test_garbled_parameter_set_fails(tmp_path):
    params = tmp_path / "tt.json"
    params.write_text(json.dumps({"corner": "tt", "temp": "hot"}))
    with pytest.raises(rtl.CaseError):
        rtl.run("power_up", params, tmp_path / "run")


def test_bench_without_signoff_header_exits_non_zero(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert logic_bench.main(["--dir", str(tmp_path)]) != 0


def test_failed_fit_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(logic_bench, "fit_one", lambda folder, *args: (1, 0.0))
    monkeypatch.setattr(logic_bench, "fit_conditions", lambda corner, header, netlist: ([], 27.0, 1.8))
    with pytest.raises(RuntimeError, match="the fit at tt failed"):
        logic_bench.fit_corners(tmp_path, "header.spice", "cells.spice")


def test_fits_at_ss_and_ff_take_their_own_conditions(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    lines = {}
    for corner in ("ss", "ff"):
        fets, passives, temp, vdd = logic_bench.CORNERS[corner]
        monkeypatch.setattr(logic_bench.kit, "model_folder", lambda name="ngspice": combined)
        monkeypatch.setattr(logic_bench.kit, "header",
                            lambda files, factors, temp, vdd: [f".temp {temp:g}", f".param vdd={vdd:g}",
                                                               *(str(path) for path in files)])
        lines[corner] = logic_bench.fit_conditions(corner, "header.spice", "cells.spice")
    ss, ff = lines["ss"], lines["ff"]
    assert ss[1:] == (125.0, 1.71) and ff[1:] == (-40.0, 1.89)
    assert any("res_high__cap_high.spice" in line for line in ss[0])
    assert any("res_low__cap_low.spice" in line for line in ff[0])
    assert ss[0][-1] == ".include cells.spice" and ff[0][-1] == ".include cells.spice"


def test_case_labels_keep_their_options():
    assert logic_bench.label("ref_offset", {"offset": 5e-4}, "ss") == "ref_offset[offset=0.0005]@ss"
    assert logic_bench.label("power_up", {}, "ff") == "power_up@ff"
    late = logic_bench.label("band_two", {"flag_delays_fs": logic_bench.EDGE_DELAYS_FS}, "tt")
    assert late == "band_two[flags_late_ns=0-1]@tt"
