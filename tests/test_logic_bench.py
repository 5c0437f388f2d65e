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


def bench_with(rows):
    """A bench holding a trace of (outputs, vc, f_ring) rows, one a cycle."""
    bench = cases.Bench.__new__(cases.Bench)
    bench.dut = Dut()
    bench.failed = []
    bench.trace = []
    for index, (out, vc, f_ring) in enumerate(rows):
        full = {"en": 1, "park": 0, "parklow": 0, "start": 0, "narrow": 1, "band": 1,
                "trim": 64, "lock": 0, "cal_error": 0}
        full.update(out)
        bench.trace.append((index * 1e-7, full, Sample(vc, f_ring), 27.0, 1.0))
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


def up_then_down():
    # up-step: park mid in band 1, band 2 from the next cycle; down-step: park low in band 1
    return (searching(5, band=1)
            + [({"band": 1}, 1.30, 330e6), ({"band": 1, "park": 1}, 0.9, 300e6)]
            + searching(40, band=2)
            + [({"band": 2}, 0.50, 300e6), ({"band": 1, "park": 1, "parklow": 1}, 0.72, 310e6)]
            + searching(40, band=1))


def test_steps_are_found_with_their_direction_and_the_vc_that_left():
    bench = bench_with(up_then_down())
    steps = bench.steps()
    assert [(old, new) for _, old, new, _, _ in steps] == [(1, 2), (2, 1)]
    assert [vc for *_, vc in steps] == [1.30, 0.50]
    assert steps[0][3] == steps[0][0] - 1 and steps[1][3] == steps[1][0]


def test_band_reset_with_en_low_is_not_a_step():
    bench = bench_with(searching(5, band=2) + [({"en": 0, "band": 1}, 0.9, 320e6)] * 3)
    assert bench.steps() == []


def test_right_park_levels_pass():
    bench = bench_with(up_then_down())
    bench.check_parks()
    assert bench.failed == []


def test_down_step_parked_mid_fails():
    rows = up_then_down()
    index = next(i for i, row in enumerate(rows) if row[0].get("parklow"))
    rows[index] = ({"band": 1, "park": 1}, 0.72, 310e6)
    bench = bench_with(rows)
    bench.check_parks()
    assert any("parked mid" in message for message in bench.failed)


def test_up_step_parked_low_fails():
    rows = up_then_down()
    rows[6] = ({"band": 1, "park": 1, "parklow": 1}, 0.9, 300e6)
    bench = bench_with(rows)
    bench.check_parks()
    assert any("parked low" in message for message in bench.failed)


@pytest.mark.parametrize("wait, fails", [(36, False), (21, True)])
def test_lock_needs_the_ignored_samples_and_the_full_count(wait, fails):
    rows = searching(3) + [({"park": 1}, 0.9, 320e6)] + searching(wait - 1) + searching(5, lock=1)
    bench = bench_with(rows)
    bench.check_lock_count()
    assert bool(bench.failed) == fails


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


def test_bench_without_parameter_sets_exits_non_zero(tmp_path):
    assert logic_bench.main(["--params", str(tmp_path), "--dir", str(tmp_path)]) != 0


def test_case_labels_keep_their_options():
    assert logic_bench.label("ref_offset", {"offset": 5e-4}, "ss") == "ref_offset[offset=0.0005]@ss"
    assert logic_bench.label("power_up", {}, "ff") == "power_up@ff"
